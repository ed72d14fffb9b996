# ----------------------------------------------------------------------------
# area.py  macro area from drawn cells and schematic estimates
# ----------------------------------------------------------------------------
import json
import re
import sys
from pathlib import Path

from .fingers import MOS, FingerError, number

CAPACITOR = "cap_cmim"
RESISTOR = "rppd"

# per-device allowances, um
MOS_DIFFUSION = 0.8
MOS_EDGE = 1.0
CAP_SPACING = 3.0
RES_SPACING = 1.0

# cells that every area run must find drawn
DRAWN = ("int1", "ota1", "cmfb", "tgate")


class AreaError(ValueError):
    pass


def micrometres(text):
    """A SPICE length such as 18.3u, in um."""
    try:
        return number(text) * 1e6
    except FingerError as error:
        raise AreaError(str(error)) from error


def read_subcircuits(paths):
    """Instance lines of every subcircuit, as (model, parameters) pairs."""
    subcircuits, current = {}, None
    for path in paths:
        try:
            lines = Path(path).read_text().splitlines()
        except OSError as error:
            raise AreaError(f"{path}: {error}") from error
        joined = []
        for line in lines:
            line = line.split("$")[0].rstrip()
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                joined.append(line)
        for line in joined:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                subcircuits[current] = []
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                subcircuits[current].append((nodes[-1].lower(), parameters))
    return subcircuits


def footprint(model, parameters):
    """Drawn area of one device in um2, before routing."""
    width = micrometres(parameters["w"])
    length = micrometres(parameters["l"])
    if model in MOS:
        fingers = int(parameters.get("ng", "1"))
        return fingers * (width / fingers + 2 * MOS_EDGE) * (length + 2 * MOS_DIFFUSION)
    if model == CAPACITOR:
        return (width + CAP_SPACING) * (length + CAP_SPACING)
    if model == RESISTOR:
        return (width + RES_SPACING) * (length + RES_SPACING)
    raise AreaError(f"no footprint for {model}")


def device_area(name, subcircuits):
    """Sum of device footprints in a subcircuit and everything it holds."""
    return estimate(name, subcircuits, {}, 1.0)


def estimate(name, subcircuits, drawn, routing):
    """Area of a subcircuit in um2: drawn cells as drawn, the rest as device area times routing."""
    if name in drawn:
        return drawn[name]
    if name not in subcircuits:
        raise AreaError(f"no subcircuit {name}")
    total = 0.0
    for model, parameters in subcircuits[name]:
        if model in subcircuits:
            total += estimate(model, subcircuits, drawn, routing)
        else:
            total += footprint(model, parameters) * routing
    return total


def cell_area(log):
    """Yosys's chip area of wake_seq, in um2, from its synthesis log."""
    found = re.findall(r"Chip area for module '\\wake_seq': ([0-9.]+)", log)
    if not found:
        raise AreaError("no chip area of wake_seq in the synthesis log")
    return float(found[-1])


def drawn_areas(reports):
    """Area of every drawn cell, in um2, from the figures of signoff reports."""
    drawn = {}
    for report in reports:
        try:
            figures = json.loads(Path(report).read_text())["figures"]
        except (OSError, ValueError, KeyError) as error:
            raise AreaError(f"{report}: {error}") from error
        for key, value in figures.items():
            if key.endswith(".area_um2"):
                cell = key[: -len(".area_um2")]
                if cell in drawn and drawn[cell] != float(value):
                    raise AreaError(f"{cell}: {drawn[cell]} and {value} um2 in two reports")
                drawn[cell] = float(value)
    missing = [cell for cell in DRAWN if cell not in drawn]
    if missing:
        raise AreaError(f"no drawn area of {', '.join(missing)}")
    return drawn


def main(argv=None):
    """Prints the macro's estimated area from the drawn cells' areas in signoff reports."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python3 -m ashdelta.area REPORT_JSON [REPORT_JSON ...] YOSYS_LOG", file=sys.stderr)
        return 2
    try:
        drawn = drawn_areas(argv[:-1])
        subcircuits = read_subcircuits(sorted(Path("cells").glob("*.spice")))
        # The sequencer is kit cells placed at 60 % utilisation.
        sequencer = cell_area(Path(argv[-1]).read_text()) / 0.6
        routing = drawn["ota1"] / device_area("ota1", subcircuits)
        cells = dict(drawn, wake_seq=sequencer)
        total = estimate("ashdelta", subcircuits, cells, routing)
    except (OSError, KeyError, ValueError) as error:
        print(f"error: area: {error}", file=sys.stderr)
        return 1
    print(f"routing_factor = {routing:.3g}")
    for cell in sorted(drawn):
        print(f"{cell}_drawn_um2 = {drawn[cell]:.0f}")
    for cell in ("int2", "comparator", "bias", "clkgen", "lsup", "wake_seq"):
        if cell not in drawn:
            print(f"{cell}_estimated_um2 = {estimate(cell, subcircuits, cells, routing):.0f}")
    print(f"macro_estimated_um2 = {total:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
