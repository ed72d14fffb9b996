#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# logic.sh  sequencer testbench and reset test
# ----------------------------------------------------------------------------
set -euo pipefail

work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
cells=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell
liberty=$cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
mkdir -p "$work"

fail() {
    echo "logic: $*" >&2
    exit 1
}

# Runs a step with its output in a log, shown only when the step fails.
step() {
    local log=$work/$1.log
    shift
    local status=0
    "$@" > "$log" 2>&1 || status=$?
    if [ "$status" != 0 ]; then
        cat "$log" >&2
        fail "$(basename "$log" .log) ended with exit status $status"
    fi
}

# The one line "name = integer" of a log, or a failure.
figure() {
    local lines
    lines=$(grep -cE "^$1 = " "$2" || true)
    [ "$lines" = 1 ] || fail "$(basename "$2") holds $lines lines of $1"
    grep -E "^$1 = " "$2" | sed -nE "s/^$1 = ([0-9]+)$/\1/p" | grep . || fail "$(basename "$2"): unreadable $1 line"
}

for file in rtl/wake_seq.sv tb/wake_seq_tb.sv tb/wake_seq_reset_tb.sv "$liberty" \
            "$cells/verilog/sg13g2_stdcell.v" "$cells/verilog/sg13g2_udp.v"; do
    [ -f "$file" ] || fail "missing $file"
done

# ----------------------------------------------------------------------------
# gate netlist
# ----------------------------------------------------------------------------
# Same mapping as the co-simulated cells (mk/logic.mk), with the flops renamed
# so that the reset test can address them.
step synth env TMPDIR=/tmp yosys -q -p "
    read_slang rtl/wake_seq.sv;
    hierarchy -top wake_seq;
    synth -top wake_seq -flatten;
    dfflibmap -liberty $liberty;
    opt;
    abc -liberty $liberty;
    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO;
    opt_clean -purge;
    rename -enumerate -pattern flop% t:sg13g2_dfrbp*;
    rename wake_seq wake_seq_gates;
    write_verilog -noattr $work/wake_seq_gates.v"

# Only flops with D, CLK and RESET_B can be loaded by the reset test.
awk '$1 ~ /^sg13g2_/ && $3 == "(" {
         if ($1 ~ /^sg13g2_dfrbpq?_[12]$/) { print "`FLOP(" $2 ")"; flops++ }
         else if ($1 ~ /^sg13g2_(df|dl[hl]|sdf)/) { print "unsupported flop " $1 > "/dev/stderr"; bad = 1 }
     }
     END { if (flops == 0) { print "no flops in the netlist" > "/dev/stderr"; bad = 1 }; exit bad }' \
    "$work/wake_seq_gates.v" > "$work/flops.vh" || fail "flop list from wake_seq_gates.v"

# ----------------------------------------------------------------------------
# testbench against the reference model
# ----------------------------------------------------------------------------
step wake_seq_tb_compile iverilog -g2012 -o "$work/wake_seq_tb.vvp" tb/wake_seq_tb.sv rtl/wake_seq.sv
step wake_seq_tb vvp -n "$work/wake_seq_tb.vvp"

# ----------------------------------------------------------------------------
# reset test on the RTL and the gates
# ----------------------------------------------------------------------------
# The kit's cell models make Icarus print a "sorry" for each edge path with
# ifnone in their specify blocks. Without -gspecify Icarus keeps no path
# delays anyway, so those lines are left in the compile log.
step wake_seq_reset_tb_compile iverilog -g2012 -I "$work" -o "$work/wake_seq_reset_tb.vvp" \
    tb/wake_seq_reset_tb.sv rtl/wake_seq.sv "$work/wake_seq_gates.v" \
    "$cells/verilog/sg13g2_stdcell.v" "$cells/verilog/sg13g2_udp.v"
step wake_seq_reset_tb vvp -n "$work/wake_seq_reset_tb.vvp"

# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------
failures=$(figure failures "$work/wake_seq_tb.log")
unknown=$(figure x_after_reset "$work/wake_seq_reset_tb.log")

grep -E "^(mismatch|coverage|checks)" "$work/wake_seq_tb.log" || true
grep -E "^(unknown|samples)" "$work/wake_seq_reset_tb.log" || true
echo "failures = $failures"
echo "x_after_reset = $unknown"
