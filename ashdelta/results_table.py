# ----------------------------------------------------------------------------
# results_table.py  characteristics table from a signoff run's values
# ----------------------------------------------------------------------------
import csv
import re
import sys
from pathlib import Path

CORNERS = ["tt", "slow", "fast"]
WHOLE = "extracted int1, rest schematic"

# row, parameter, limit, digits, source, bench
ROWS = [
    ("active_power", "active power, all supplies and references", "at most 4 mW at tt", 2, WHOLE, "wakeup"),
    ("powerdown_current", "power-down current, CLK running", "at most 2 uA", 3, WHOLE + ", kit-cell sequencer",
     "powerdown"),
    ("valid_time", "PD release to VALID", "at most 20 us (10 us stretch)", 2, WHOLE, "wakeup"),
    ("valid_time_project", "PD release to VALID", "at most 3.0 us (own)", 2, WHOLE, "wakeup"),
    ("corrected_mean", "corrected mean at x = 0.3, untrimmed", "0.28 to 0.32", 4, WHOLE, "wakeup"),
    ("model_agreement", "model's corrected mean less the transistors'", "within 0.01", 4,
     "model and " + WHOLE, "wakeup"),
    ("corrected_mean_typical", "corrected mean at x = 0.3 at tt", "0.298 to 0.302 (own)", 4, WHOLE, "wakeup"),
    ("model_error", "model's corrected mean less the transistors'", "within 0.003 (own)", 4,
     "model and " + WHOLE, "wakeup"),
    ("reference_current", "average current from VREFP while converting", "at most 15 uA (own)", 2, WHOLE,
     "wakeup"),
    ("sndr", "SNDR, -6 dBFS, lowest of 1, 5 and 13 kHz", "at least 68 dB (74 dB stretch)", 2,
     "model, block parameters of the corner", "sndr"),
    ("ota1_gain", "ota1 DC gain", "at least 60 dB", 1, "extracted", "ota1"),
    ("ota1_phase_margin", "ota1 phase margin, worst network", "at least 60 deg", 1, "extracted", "ota1"),
    ("ota2_phase_margin", "ota2 phase margin, worst network", "at least 45 deg", 1,
     "schematic ota2, extracted CMFB", "ota2"),
    ("ota2_range", "ota2 output range each side at 40 dB", "at least 0.9 V (own)", 2,
     "schematic ota2, extracted CMFB", "ota2_range"),
    ("cmfb1_recovery", "CMFB recovery, first OTA", "at most 90 ns", 1, "extracted int1", "cmfb1"),
    ("cmfb2_recovery", "CMFB recovery, second OTA", "at most 90 ns", 1,
     "schematic ota2, extracted CMFB", "cmfb2"),
    ("int1_settling", "first integrator settling to 0.1 %", "at most 90 ns", 1, "extracted int1", "settle"),
    ("bias_startup", "bias start after PD release or supply ramp", "at most 5 us, own 2 us", 2, "schematic",
     "startup"),
    ("bias_current", "bias output current", "5 to 20 uA (own)", 2, "schematic", "startup"),
    ("ota1_offset", "ota1 offset, worst of 20 seeds, share of full scale", "within 0.01 at tt", 4,
     "schematic, mismatch", "offsets"),
    ("comparator_offset", "comparator offset, worst of 20 seeds, share of full scale", "within 0.02 at tt", 4,
     "schematic, mismatch", "offsets"),
    ("phase_width", "narrowest phase, enable to VALID", "at least 90 ns (own)", 1, WHOLE, "wakeup"),
    ("decision_before_feedback", "phi2d falling to a decision edge", "at least 1 ns (own)", 2, WHOLE, "wakeup"),
    ("int1_state_at_release", "int1 common mode at release against conversion", "at most 10 mV (own)", 1,
     WHOLE, "wakeup"),
    ("int2_state_at_release", "int2 common mode at release against conversion", "at most 10 mV (own)", 1,
     WHOLE, "wakeup"),
    ("vcm_at_release", "VCM at release against conversion", "at most 1 mV (own)", 2, WHOLE, "wakeup"),
    ("int1_reset_cycles", "reset cycles of int1's common mode to 1 mV", "at most 6 (own)", 0, WHOLE, "wakeup"),
    ("int2_reset_cycles", "reset cycles of int2's common mode to 1 mV", "at most 6 (own)", 0, WHOLE, "wakeup"),
    ("sampling_order", "phi1d falling after the integrators' held phi1", "at least 0.5 ns (own)", 2, WHOLE,
     "wakeup"),
    ("time_points", "accepted time points of the wake-up run", "at most 40000 (own)", 0, WHOLE, "wakeup"),
    ("clkgen_gap", "non-overlap gap, -40 and 105 C", "at least 2 ns (own)", 2, "schematic", "clkgen"),
    ("clkgen_phase", "phase with the shifters' duty distortion, -40 and 105 C", "at least 90 ns (own)", 1,
     "schematic", "clkgen"),
    ("vcm_buffer_rout", "VCM buffer DC output resistance", "at most 2.5 kohm (own)", 2, "schematic",
     "vcm_buffer"),
    ("vcm_buffer_margin", "VCM buffer loop phase margin into 10 pF", "at least 45 deg (own)", 1, "schematic",
     "vcm_buffer"),
    ("vcm_buffer_settle", "VCM within 0.5 mV after PD release", "at most 1.17 us (own)", 2, "schematic",
     "vcm_buffer"),
    ("vcm_divider_current", "VCM divider current from VREFP", "at most 4 uA (own)", 2, "schematic",
     "vcm_buffer"),
    ("lsup_delay", "level shifter delay, worst of four supply pairs", "at most 10 ns (own)", 2, "schematic",
     "lsup"),
    ("lsup_duty", "CLK duty distortion in the shifter", "at most 2 ns (own)", 2, "schematic", "lsup"),
    ("ramp_current_avdd_first", "current after AVDD then DVDD ramps, PD high", "at most 2 uA (own)", 3,
     WHOLE + ", kit-cell sequencer", "ramp"),
    ("ramp_current_dvdd_first", "current after DVDD then AVDD ramps, PD high", "at most 2 uA (own)", 3,
     WHOLE + ", kit-cell sequencer", "ramp"),
    ("logic_bench", "sequencer testbench failures", "0", 0, "RTL, Icarus", "logic"),
    ("logic_reset", "outputs unknown after reset", "0", 0, "RTL and gates, Icarus", "logic"),
    ("flow_slack_slow", "sequencer slack, slow cells, 5 % derate", "at least 0 ns", 3, "routed layout", "flow"),
    ("flow_slack_fast", "sequencer slack, fast cells, 5 % derate", "at least 0 ns", 3, "routed layout", "flow"),
    ("flow_routed", "violations after detailed routing", "0", 0, "routed layout", "flow"),
    ("flow_clk_fanout", "cells on the CLK pin's net", "exactly 1 (own)", 0, "routed layout", "flow"),
    ("flow_decap_cells", "decap cells in the sequencer", "0 (own)", 0, "routed layout", "flow"),
]


def worst_by_corner(path):
    """The value furthest from passing at each corner, for each row, as values.csv gives it."""
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            words = re.split(r"[\s,]+", record["where"])
            corner = next((word for word in words if word in CORNERS), None)
            if corner is None:
                raise SystemExit(f"{path}: no corner in '{record['where']}'")
            values.setdefault((record["row"], corner), []).append(float(record["value"]))
    return values


def cell(values, row, corner, digits):
    found = values.get((row, corner))
    if not found:
        return ""
    # rows whose limit is a floor take the lowest value, the others the one
    # furthest from zero, which suits maxima and limits centred on zero
    return f"{max(found, key=abs) if row not in LOW_IS_WORSE else min(found):.{digits}f}"


LOW_IS_WORSE = {"ota1_gain", "ota1_phase_margin", "ota2_phase_margin", "ota2_range", "bias_current", "sndr",
                "phase_width", "decision_before_feedback", "flow_slack_slow", "flow_slack_fast",
                "flow_clk_fanout", "corrected_mean", "vcm_buffer_margin", "sampling_order", "clkgen_gap",
                "clkgen_phase"}


def rst(values, run):
    lines = [".. Generated by ashdelta/results_table.py from the values of one signoff run; do not edit.", "",
             f"The table below gives every row at each corner ({run}).", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 30 16 9 9 9 17 10", "",
             "   * - parameter", "     - limit", *[f"     - {c}" for c in CORNERS], "     - source",
             "     - bench"]
    for row, label, limit, digits, source, bench in ROWS:
        lines += [f"   * - {label}", f"     - {limit}"]
        lines += [f"     - {cell(values, row, c, digits)}" for c in CORNERS]
        lines += [f"     - {source}", f"     - {bench}"]
    return "\n".join(lines) + "\n"


def markdown(values, run):
    lines = [f"<!-- generated by ashdelta/results_table.py ({run}); do not edit -->",
             "| row | limit | tt | slow | fast | source | bench |", "|---|---|---|---|---|---|---|"]
    for row, label, limit, digits, source, bench in ROWS:
        cells = [cell(values, row, c, digits) for c in CORNERS]
        lines.append(f"| {row} | {limit} | {' | '.join(cells)} | {source} | {bench} |")
    return "\n".join(lines) + "\n"


def main(values_csv, rst_path, readme, run):
    values = worst_by_corner(values_csv)
    missing = [row for row, *_ in ROWS if not any((row, c) in values for c in CORNERS)]
    if missing:
        raise SystemExit(f"{values_csv}: no value of {', '.join(missing)}")
    Path(rst_path).write_text(rst(values, run))
    text = Path(readme).read_text()
    start, stop = "<!-- results start -->\n", "<!-- results end -->\n"
    if start not in text or stop not in text:
        raise SystemExit(f"{readme}: no results markers")
    head, rest = text.split(start)
    _, tail = rest.split(stop)
    Path(readme).write_text(head + start + markdown(values, run) + stop + tail)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: python3 -m ashdelta.results_table VALUES.CSV OUTPUT.RST README.MD RUN")
    sys.exit(main(*sys.argv[1:]))
