# ----------------------------------------------------------------------------
# short_pd_doc.py  page of the short power-down run
# ----------------------------------------------------------------------------
import sys
import textwrap
import tomllib
from pathlib import Path

from . import short_pd_bench, wakeup_post
from .crossings import CONFIG, LogError, parse_log, rst_table

BENCH = "short_pd"
CORNER = "tt"

# figure, what it is, the wake-up figure whose rows it is held to
FIGURES = [
    ("first_valid_us", "valid time after the first release, us", "valid_us"),
    ("valid_fall_ns", "VALID falling after PD rises, ns", None),
    ("pd_length_us", "PD high during conversion, us", None),
    ("valid_us", "valid time after the second release, us", "valid_us"),
    ("y1_cm_error_mv", "first integrator common mode at the second reset release, mV", "y1_cm_error_mv"),
    ("y2_cm_error_mv", "second integrator common mode at the second reset release, mV", "y2_cm_error_mv"),
    ("vcm_error_mv", "VCM at the second reset release, mV", "vcm_error_mv"),
    ("y1_cm_pd_v", "first integrator common mode at the end of the short power-down, V", None),
    ("y2_cm_pd_v", "second integrator common mode at the end of the short power-down, V", None),
    ("cmean", "corrected mean after the second VALID", "cmean"),
    ("bit_mean", "bitstream mean over the same window", None),
    ("cpu_s", "CPU time of the run, s", None),
]


def wakeup_rows(config=CONFIG):
    """The wake-up rows of the configuration and the files it includes, by figure."""
    rows, pending = {}, [Path(config)]
    while pending:
        data = tomllib.loads(pending.pop().read_text())
        if "include" in data:
            pending.append(Path(data["include"]))
        for spec in data.get("spec", []):
            bench, _, figure = spec.get("figure", "").partition(".")
            if bench == "wakeup":
                rows.setdefault(figure, []).append(spec)
    return rows


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def verdict(spec, value):
    held = spec.get("min", -float("inf")) <= value <= spec.get("max", float("inf"))
    return ("met" if held else "missed") + (" (stretch)" if spec.get("stretch") else "")


def read(log):
    """Figures of the run, or the reason there are none."""
    if not log.exists():
        return None, "the run has not been made yet"
    try:
        run = parse_log(log.read_text(), BENCH, CORNER)
    except LogError as problem:
        return None, str(problem)
    if run["error"] or not run["figures"]:
        return None, run["error"] or "the run printed no figures"
    try:
        return {name: float(value) for name, value in run["figures"][0][1].items()}, None
    except ValueError as error:
        return None, f"a figure is not a number: {error}"


def write(log, output, command, config=CONFIG):
    figures, problem = read(Path(log))
    rows = wakeup_rows(config)
    period = wakeup_post.PERIOD
    asserted, released = short_pd_bench.pd_cycles()

    def paragraph(words):
        return textwrap.fill(words, 78)

    stimulus = [
        ("PD falls, first release", "0", "0"),
        ("PD rises during conversion", f"{asserted}", f"{asserted * period * 1e6:.3f}"),
        ("PD falls, second release", f"{released}", f"{released * period * 1e6:.3f}"),
    ]

    text = [
        ".. " + "-" * 76,
        f".. {Path(output).name}  short power-down during conversion",
        ".. " + "-" * 76,
        "",
        "====================",
        "Short power-down run",
        "====================",
        "",
        "1 Run",
        "=====",
        "",
        paragraph("The wake-up testbench's whole circuit starts from the operating point with PD "
                  "high and is released as in the wake-up run. PD is asserted again during "
                  "conversion, a few cycles after VALID, and released about 1 us later, so that "
                  "the second wake-up starts from the state of a short power-down rather than "
                  "from leakage. The run goes on until 65 cycles after the second VALID. The "
                  "second release comes a whole number of cycles after the first, so both "
                  "releases fall at the same clock phase. The PD edges are listed below."),
        "",
        rst_table(["event", "cycles after the first release", "time after it, us"], stimulus),
        "",
        paragraph("The run is made at tt (3.3 V, 27 C) outside CI, on the schematic with the "
                  "drawn first integrator from its extraction."),
        "",
        "2 Results",
        "=========",
        "",
    ]
    if figures is None:
        text += [paragraph(f"No figures are available, because {problem}."), ""]
    else:
        table = []
        for name, about, row_figure in FIGURES:
            if name not in figures:
                continue
            value = f"{figures[name]:.6g}"
            specs = rows.get(row_figure, []) if row_figure else []
            if not specs:
                table.append((about, value, "", "", ""))
            for spec in specs:
                table.append((about, value, spec["name"], limit_text(spec), verdict(spec, figures[name])))
        text += [
            paragraph("The figures of the run are given below. A figure that a wake-up row holds is "
                      "judged against that row's limit, taken here after the second release."),
            "",
            rst_table(["figure", "value", "row", "limit", "verdict"], table),
            "",
        ]
    text += [paragraph(f"This page was written by ``{command}`` from ``{log}``."), ""]
    Path(output).write_text("\n".join(text))
    return figures is not None


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m ashdelta.short_pd_doc LOG OUTPUT COMMAND", file=sys.stderr)
        return 2
    if not write(Path(argv[1]), Path(argv[2]), argv[3]):
        print(f"error: short power-down page: no figures in {argv[1]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
