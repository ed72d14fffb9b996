# ----------------------------------------------------------------------------
# logic.mk  wake-up sequencer builds
# ----------------------------------------------------------------------------

STDCELL_DIR   ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIB   ?= $(STDCELL_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE ?= $(STDCELL_DIR)/spice/sg13g2_stdcell.spice

.PHONY: wake_seq
wake_seq: build/wake_seq.vvp build/wake_seq_cells.spice

# ----------------------------------------------------------------------------
# Icarus image for d_cosim
# ----------------------------------------------------------------------------
build/wake_seq.vvp: rtl/wake_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# ----------------------------------------------------------------------------
# synthesis to the kit's cells
# ----------------------------------------------------------------------------
# Blackbox stubs give write_spice the kit's SPICE pin order. Every cell ends
# in VDD VSS there, so the stubs leave them off and the netlist step below
# appends the supplies.
build/sg13g2_stubs.v: $(STDCELL_SPICE)
	@mkdir -p $(@D)
	awk 'toupper($$1) == ".SUBCKT" && $$(NF-1) == "VDD" && $$NF == "VSS" { \
	    n = NF - 2; printf "(* blackbox *) module %s(", $$2; \
	    for (i = 3; i <= n; i++) printf "%s%s", $$i, (i < n ? ", " : ""); \
	    printf ");\n"; \
	    for (i = 3; i <= n; i++) printf "  inout %s;\n", $$i; \
	    print "endmodule" }' $< > $@

WAKE_SEQ_SYNTH = read_slang rtl/wake_seq.sv; \
    hierarchy -top wake_seq; \
    synth -top wake_seq -flatten; \
    dfflibmap -liberty $(STDCELL_LIB); \
    opt; \
    abc -liberty $(STDCELL_LIB); \
    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
    opt_clean -purge; \
    stat -liberty $(STDCELL_LIB); \
    read_verilog -lib build/sg13g2_stubs.v; \
    write_spice $@

build/wake_seq_syn.spice: rtl/wake_seq.sv build/sg13g2_stubs.v $(STDCELL_LIB) mk/logic.mk
	TMPDIR=/tmp yosys -q -l build/wake_seq_syn.log -p '$(WAKE_SEQ_SYNTH)'

# The subcircuit gets its supplies, numbered nets get a prefix (a net 0 would
# be ground) and bus bits lose their dots. Each instance is checked against
# the kit's pin count, and any other line (a jumper source) fails the build.
# The CLK pin must feed exactly one gate, so a buffer ahead of the clock gate
# fails the build too.
build/wake_seq_cells.spice: build/wake_seq_syn.spice $(STDCELL_SPICE) mk/logic.mk
	awk 'FNR == NR { if (toupper($$1) == ".SUBCKT" && $$(NF-1) == "VDD" && $$NF == "VSS") pins[$$2] = NF - 4; next } \
	    FNR == 1 { print "* wake_seq synthesised to sg13g2 standard cells"; \
	               print ".subckt wake_seq clk pd clk_run enable reset_int valid dvdd dvss" } \
	    /^X/ { cell = $$NF; \
	           if (!(cell in pins) || pins[cell] != NF - 2) { print "bad cell " cell > "/dev/stderr"; bad = 1 } \
	           line = $$1; \
	           for (i = 2; i < NF; i++) { node = $$i; gsub(/\./, "_", node); \
	                                      if (node ~ /^[0-9]+$$/) node = "n" node; \
	                                      if (node == "clk") clk++; line = line " " node } \
	           print line " dvdd dvss " cell; next } \
	    /^\*/ || NF == 0 { next } \
	    { print "unexpected line: " $$0 > "/dev/stderr"; bad = 1 } \
	    END { print ".ends wake_seq"; \
	          if (clk != 1) { print "clk feeds " clk + 0 " cells" > "/dev/stderr"; bad = 1 } \
	          exit bad }' $(STDCELL_SPICE) $< > $@ || { rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# testbench and reset test, as signoff runs them
# ----------------------------------------------------------------------------
.PHONY: logic-bench
logic-bench:
	SIGNOFF_DIR=build/logic_bench bash benches/logic.sh
