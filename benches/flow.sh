#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# flow.sh  wake-up sequencer through the OpenROAD flow
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
mkdir -p "$work"
work=$(cd "$work" && pwd)

config=$root/flow/wake_seq/config.mk
sdc=$root/flow/wake_seq/constraint.sdc
results=$work/results/ihp-sg13g2/wake_seq/base
logs=$work/logs/ihp-sg13g2/wake_seq/base

export TMPDIR=/tmp

# Yosys touches a history file under the home folder at every start.
export XDG_STATE_HOME=$work/state

orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=1)

fail() {
    echo "flow: $*" >&2
    exit 1
}

# value of NAME in FILE, exactly one numeric line
read_figure() {
    local name=$1 file=$2 lines
    lines=$(grep -E "^$name = -?[0-9]+(\.[0-9]+)?$" "$file" || true)
    [ -n "$lines" ] && [ "$(wc -l <<< "$lines")" -eq 1 ] || fail "no single $name in $file"
    echo "${lines##* = }"
}

# ----------------------------------------------------------------------------
# flow up to the finished design
# ----------------------------------------------------------------------------
# The flow does not notice a changed configuration, so every run starts from
# empty folders. Its final report saves images through the GUI, which hangs
# when one of their scripts fails, so the whole flow gets a time limit.
rm -rf "$work/objects" "$work/logs" "$work/reports" "$work/results"
(cd "$work" && timeout -k 30 900 "${orfs[@]}" finish) > "$work/flow.log" 2>&1 \
    || fail "flow stopped, see $work/flow.log"
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
    [ -s "$file" ] || fail "missing $file"
done

# ----------------------------------------------------------------------------
# detailed routing
# ----------------------------------------------------------------------------
route_violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
value = json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]
if isinstance(value, bool) or not isinstance(value, int):
    sys.exit(f"unparsed drc_errors: {value!r}")
print(value)
PY
) || fail "no violation count in $logs/5_2_route.json"

# ----------------------------------------------------------------------------
# slack and cells, one corner at a time
# ----------------------------------------------------------------------------
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    libs=$(cd "$work" && "${orfs[@]}" --no-print-directory "print-$variable" 2>/dev/null \
        | sed -n "s/^$variable: //p")
    [ -n "$libs" ] || fail "no $variable from the flow"
    (cd "$work" && FLOW_LIBS="$libs" FLOW_RESULTS="$results" FLOW_SDC="$sdc" \
        timeout -k 30 120 openroad -no_init -no_splash -threads 1 -exit "$root/benches/flow_report.tcl") \
        > "$work/report_$corner.log" 2>&1 || fail "report failed, see $work/report_$corner.log"
done

slack_slow=$(read_figure slack_ns "$work/report_slow.log")
slack_fast=$(read_figure slack_ns "$work/report_fast.log")
clk_fanout=$(read_figure clk_fanout "$work/report_slow.log")
decap_cells=$(read_figure decap_cells "$work/report_slow.log")

echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
echo "route_violations = $route_violations"
echo "clk_fanout = $clk_fanout"
echo "decap_cells = $decap_cells"
