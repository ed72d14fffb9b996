# ----------------------------------------------------------------------------
# layout.mk  first integrator GDS and its picture
# ----------------------------------------------------------------------------
MAGIC      ?= magic
MAGICRC    ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

LAYOUT_CELLS := int1 ota1 cmfb tgate
LAYOUT_GDS   := $(LAYOUT_CELLS:%=build/gds/%.gds)

.PHONY: layout layout-png

# Magic leaves a script error at its prompt and exits 0, so the old GDS is
# removed first and every cell is checked afterwards.
layout:
	@mkdir -p build/gds build/magic
	rm -f $(LAYOUT_GDS)
	cd build/magic && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/build.tcl < /dev/null > layout.log 2>&1
	@for gds in $(LAYOUT_GDS); do \
	    test -s $$gds || { echo "$$gds not written; see build/magic/layout.log"; exit 1; }; \
	done

layout-png: layout
	$(PYTHON_EXE) -m ashdelta.layout_png build/gds/int1.gds doc/int1_layout.png

# ----------------------------------------------------------------------------
# extraction with fingers merged
# ----------------------------------------------------------------------------
# Magic writes one MOS a finger (216 in int1, against 80 once merged). The
# merged netlist keeps every wire capacitance and puts each set of parallel
# fingers back into one multi-finger device.
SIGNOFF ?= signoff

.PHONY: extracted

extracted: layout
	@mkdir -p build/merged
	$(SIGNOFF) extract signoff/int1.toml $(LAYOUT_CELLS)
	@for cell in $(LAYOUT_CELLS); do \
	    python3 -m ashdelta.fingers build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# ----------------------------------------------------------------------------
# macro area
# ----------------------------------------------------------------------------
.PHONY: area

area: wake_seq
	python3 -m ashdelta.area build/signoff/int1/report.json build/wake_seq_syn.log
