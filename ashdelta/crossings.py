# ----------------------------------------------------------------------------
# crossings.py  table of the corner crossings runs
# ----------------------------------------------------------------------------
import re
import sys
import textwrap
import tomllib
from pathlib import Path

CONFIG = Path("crossings/ashdelta_crossings.toml")
BLOCK_BENCHES = ["ota1", "ota2", "ota2_range", "cmfb1", "cmfb2", "settle", "startup", "lsup", "comparator",
                 "clkgen", "powerdown", "vcm_buffer"]
BENCHES = BLOCK_BENCHES + ["wakeup"]

# The wake-up at tt through 100 ohm and through 1 kohm references, each logged
# under its own name but printed by signoff under the corner tt.
REFERENCE_RUNS = [("wakeup", "tt", "tt"), ("wakeup", "tt_ref_1k", "tt")]
REFERENCE_LIMIT = 0.002

# Raw measures that the benches print on the way to their figures
UNIT_SUFFIXES = ("_ns", "_us", "_mv", "_v", "_ua", "_na", "_mw", "_db", "_deg", "_mhz", "_fs", "_kohm")
COUNTS = ("flips", "stopped", "sel_overlap", "cmean", "model_error")

ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*)$")
ROW_VALUE = re.compile(r"^(\S+)( [^ (]+)? \((.+?)\) at (.+)$")


class LogError(Exception):
    pass


def read_corners(config):
    corners = tomllib.loads(config.read_text()).get("corner", [])
    if not corners:
        raise LogError(f"{config}: no crossings")
    return corners


def parse_log(text, bench, crossing):
    """One run's figures, rows and verdict from the output of signoff sim."""
    lines = text.splitlines()
    status = [line for line in lines if line.startswith("exit status ")]
    if not status:
        raise LogError(f"{bench} at {crossing}: no exit status, the run did not finish")
    exit_status = int(status[-1].split()[-1])

    # one line a run, or one for each condition of an at sweep
    head = re.compile(rf"^{re.escape(bench)} {re.escape(crossing)}( [^:]*)?: (.*)$")
    figures, error = [], None
    heads = [found.groups() for found in map(head.match, lines) if found]
    if not heads:
        raise LogError(f"{bench} at {crossing}: the log has no line for this run")
    for condition, body in heads:
        if "=" in body and not body.startswith("ngspice"):
            values = {}
            for item in body.split(", "):
                name, _, value = item.partition("=")
                values[name.strip()] = value.strip()
            figures.append(((condition or "").strip(), values))
        elif error is None:
            error = body

    rows = []
    for line in lines:
        found = ROW_LINE.match(line)
        if not found:
            continue
        name, verdict, detail = found.groups()
        value = ROW_VALUE.match(detail)
        if value:
            figure = value.group(1) + (value.group(2) or "")
            rows.append((name, figure, value.group(3), verdict, value.group(4)))
        else:
            rows.append((name, "", "", verdict, detail))

    if not figures and error is None:
        raise LogError(f"{bench} at {crossing}: no figures and no error in the log")
    return {"figures": figures, "rows": rows, "error": error, "exit": exit_status}


def read_run(folder, bench, name, crossing=None):
    log = folder / bench / f"{name}.log"
    if log.exists():
        try:
            return parse_log(log.read_text(), bench, crossing or name)
        except LogError as problem:
            return {"state": "unreadable log", "error": str(problem)}
    if (folder / bench / f"{name}.log.part").exists():
        return {"state": "did not finish", "error": "the run was stopped before it wrote its log"}
    return {"state": "not run yet", "error": ""}


def corrected_mean(run, name):
    if "state" in run:
        raise LogError(f"the {name} run: {run['state']}")
    for _, values in run["figures"]:
        if "cmean" in values:
            try:
                return float(values["cmean"])
            except ValueError as error:
                raise LogError(f"the {name} run: {error}") from error
    raise LogError(f"the {name} run printed no cmean")


def reference_case(runs):
    """Corrected mean through 1 kohm references against 100 ohm, with its verdict."""
    (_, typical, _), (_, high, _) = REFERENCE_RUNS
    low_ohm = corrected_mean(runs[("wakeup", typical)], typical)
    high_ohm = corrected_mean(runs[("wakeup", high)], high)
    difference = high_ohm - low_ohm
    verdict = "met" if abs(difference) <= REFERENCE_LIMIT else "missed"
    if any(row[3].endswith("on the schematic") for row in runs[("wakeup", high)]["rows"]):
        verdict += " on the schematic"
    return low_ohm, high_ohm, difference, verdict


def main_figures(figures):
    parts = []
    for condition, values in figures:
        kept = ", ".join(f"{name} {value}" for name, value in values.items()
                         if name.endswith(UNIT_SUFFIXES) or name in COUNTS)
        parts.append(f"{condition}: {kept}" if condition else kept)
    return "; ".join(parts)


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def passives(corner):
    kinds = {corner.get(key, "typ") for key in ("res", "cap", "hbt")}
    return kinds.pop() if len(kinds) == 1 else "/".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))


def write(folder, output, command, config=CONFIG):
    corners = read_corners(config)
    names = [corner["name"] for corner in corners]
    runs = {(bench, name): read_run(folder, bench, name) for bench in BENCHES for name in names}
    for bench, name, crossing in REFERENCE_RUNS:
        runs[(bench, name)] = read_run(folder, bench, name, crossing)
    listed = [(bench, name) for bench in BENCHES for name in names]
    listed += [(bench, name) for bench, name, _ in REFERENCE_RUNS]

    corner_rows = [(corner["name"], corner["process"], f"{corner['vdd']:g}",
                    f"{corner.get('params', {}).get('dvdd', 1.2):g}", f"{corner['temp']:g}",
                    passives(corner)) for corner in corners]

    row_rows, figure_rows, problem_rows = [], [], []
    counts = {"met": 0, "missed": 0, "other": 0}
    for bench, name in listed:
        run = runs[(bench, name)]
        if "state" in run:
            problem_rows.append((bench, name, run["state"], run["error"]))
            continue
        for row, figure, limit, verdict, where in run["rows"]:
            row_rows.append((bench, name, row, figure, limit, verdict))
            if verdict.startswith("met"):
                counts["met"] += 1
            elif verdict.startswith("not measured"):
                counts["other"] += 1
            else:
                counts["missed"] += 1
        if run["figures"]:
            figure_rows.append((bench, name, main_figures(run["figures"])))
        if run["error"] or run["exit"] != 0:
            problem_rows.append((bench, name, f"exit status {run['exit']}", run["error"] or ""))

    # reference impedance
    try:
        low_ohm, high_ohm, difference, verdict = reference_case(runs)
        reference_row = (f"{low_ohm:.6g}", f"{high_ohm:.6g}", f"{difference:+.6f}", f"{REFERENCE_LIMIT:g}", verdict)
    except LogError as problem:
        reference_row = ("", "", "", f"{REFERENCE_LIMIT:g}", f"not judged, {problem}")

    def paragraph(words):
        return textwrap.fill(words, 78)

    text = [
        ".. " + "-" * 76,
        f".. {output.name}  corner crossings outside CI",
        ".. " + "-" * 76,
        "",
        "================",
        "Corner crossings",
        "================",
        "",
        "1 Crossings",
        "===========",
        "",
        paragraph("Each block's bench and the whole-circuit wake-up are run once, outside CI, at "
                  "the crossings that the supply, temperature and process ranges allow. The "
                  "wake-up is also run at tt with two reference source impedances. The "
                  "drawn first integrator and its cells are simulated from their extraction, "
                  "and every other block from its schematic, so a verdict reads \"met\" "
                  "where the bench holds only extracted cells and \"met on the schematic\" "
                  "where it holds any schematic. The clkgen bench's rows set the temperature "
                  "to -40 C and 105 C, so at each crossing that bench runs at both in place of "
                  "the crossing's own. The crossings are listed below."),
        "",
        rst_table(["crossing", "MOS", "AVDD, V", "DVDD, V", "temperature, C", "passives"], corner_rows),
        "",
        "2 Rows",
        "======",
        "",
        paragraph("The table below gives each row that a bench's figures are held to, with "
                  "signoff's verdict at that crossing. A row that CI judges at tt alone is "
                  f"judged here as well. The runs gave {sum(counts.values())} verdicts: "
                  f"{counts['met']} met, {counts['missed']} missed and {counts['other']} "
                  "without a value."),
        "",
        rst_table(["bench", "crossing", "row", "figure", "limit", "verdict"], row_rows)
        if row_rows else "No run has finished yet.",
        "",
        "3 Other figures",
        "===============",
        "",
        paragraph("Every figure with a unit that the same runs print is listed below, including "
                  "those held to a row."),
        "",
        rst_table(["bench", "crossing", "figures"], figure_rows)
        if figure_rows else "No run has finished yet.",
        "",
        "4 Reference source impedance",
        "============================",
        "",
        paragraph("The wake-up at tt is run with each reference driven through 1 kohm "
                  "(``--at ref_resistance=1000``, run tt_ref_1k) and through the testbench's "
                  "100 ohm (run tt) on the same circuit. Because the references must carry "
                  "sampling charge only, the corrected mean through 1 kohm must stay within "
                  f"{REFERENCE_LIMIT:g} of the 100 ohm value. The comparison is given below."),
        "",
        rst_table(["cmean, 100 ohm", "cmean, 1 kohm", "difference", "limit", "verdict"], [reference_row]),
        "",
        "5 Runs that failed or were not run",
        "==================================",
        "",
        "The runs below gave no figure, ended with an error or are not run yet.",
        "",
        rst_table(["bench", "crossing", "state", "reason"], problem_rows)
        if problem_rows else "Every run finished.",
        "",
        paragraph(f"This page was written by ``{command}`` from the logs in ``{folder}``."),
        "",
    ]
    output.write_text("\n".join(text))


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m ashdelta.crossings FOLDER OUTPUT COMMAND", file=sys.stderr)
        return 2
    write(Path(argv[1]), Path(argv[2]), argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
