# ----------------------------------------------------------------------------
# blocks.py  block simulations that give the model its parameters
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23

# ngspice log lines that void a run
FAILURES = [
    re.compile(r"^\s*error", re.IGNORECASE | re.MULTILINE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"Transient op started"),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"time reversal", re.IGNORECASE),
]


class BlockError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# decks through the corner's header and netlist
# ----------------------------------------------------------------------------
def flatten(path, listed, seen=None):
    """Lines of a SPICE file with its includes inlined, less those of listed cells."""
    seen = set() if seen is None else seen
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = Path(words[1].strip("\"'"))
            if target.stem in listed:
                continue
            if not target.is_absolute():
                target = (Path(path).parent / target) if (Path(path).parent / target).exists() else ROOT / target
            target = target.resolve()
            if target in seen:
                continue
            seen.add(target)
            lines += flatten(target, listed, seen)
        else:
            lines.append(line)
    return lines


def compose(deck, header, netlist, listed, save=(), control=(), paths=None):
    """A deck as signoff would run it: header, netlist, the deck less listed cells.

    save lines go ahead of the deck's .control block and control lines just
    before its .endc, so that a bench can be reused with more output. paths
    maps a text of the deck to the file that the run must use in its place.
    """
    lines = flatten(ROOT / deck, set(listed))
    title, body = lines[0], lines[1:]
    text = [title, f".include {header}", f".include {netlist}"]
    for old, new in (paths or {}).items():
        body = [line.replace(old, str(new)) for line in body]
    text += [line.replace("$ROOT", str(ROOT)) for line in body]
    if save or control:
        opening = next(i for i, line in enumerate(text) if line.strip().lower() == ".control")
        closing = max(i for i, line in enumerate(text) if line.strip().lower() == ".endc")
        text = text[:opening] + list(save) + text[opening:closing] + list(control) + text[closing:]

    # The header's parameters are repeated after the deck, as signoff does for
    # a deck bench, because ngspice keeps the last value and a parameter set
    # by --at must override the deck's own default.
    parameters = [line for line in Path(header).read_text().splitlines() if line.lower().startswith(".param")]
    ending = max((i for i, line in enumerate(text) if line.strip().lower() == ".end"), default=len(text))
    text = text[:ending] + parameters + text[ending:]
    return "\n".join(text) + "\n"


def run_command(main, label, errors):
    """Exit status of a bench command's main, with its expected errors as one line each."""
    try:
        return main()
    except errors as error:
        print(f"error: {label}: {error}", file=sys.stderr)
        return 1


def run_deck(name, text, folder, minutes=20):
    """Runs one deck with ngspice in folder and returns its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise BlockError(f"{name}: no result in {minutes} minutes") from error
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exit status {result.returncode}, see {log}")
    for pattern in FAILURES:
        found = pattern.search(output)
        if found:
            raise BlockError(f"{name}: '{found.group(0).strip()}' in {log}")
    return output


def printed(log, name):
    """The last value that a deck printed as name = number."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if not found:
        raise BlockError(f"no printed value of {name}")
    value = float(found[-1])
    if not math.isfinite(value):
        raise BlockError(f"{name} is not finite")
    return value


def read_columns(path, names):
    """Columns of a wrdata file with one scale and named vectors."""
    path = Path(path)
    try:
        header, *rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, ValueError) as error:
        raise BlockError(f"{path}: {error}") from error
    missing = [name for name in names if name not in header]
    if missing or not rows or any(len(row) != len(header) for row in rows):
        raise BlockError(f"{path}: columns {missing} missing or rows of the wrong length")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: a value is not finite")
    return {name: data[:, header.index(name)] for name in names}


# ----------------------------------------------------------------------------
# capacitors of the netlist
# ----------------------------------------------------------------------------
CAP_LINE = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$", re.IGNORECASE)


def subckt_lines(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BlockError(f"no .subckt {name}")
    return match.group(0).splitlines()


def capacitors(text, cell, pairs):
    """cap_cmim geometries of a cell between each pair of nets, as (w, l) lists."""
    found = {pair: [] for pair in pairs}
    for line in subckt_lines(text, cell):
        match = CAP_LINE.match(line.strip())
        if not match:
            continue
        nets = (match.group(1).lower(), match.group(2).lower())
        size = dict(re.findall(r"(\w+)\s*=\s*([0-9.]+)u", match.group(3)))
        for pair in pairs:
            if nets in (pair, pair[::-1]):
                found[pair].append((float(size["w"]), float(size["l"])))
    empty = [pair for pair, sizes in found.items() if not sizes]
    if empty:
        raise BlockError(f"{cell}: no cap_cmim between {empty}")
    return found


def capacitor_deck(geometries):
    lines = ["model: cap_cmim capacitance at the corner"]
    for index, (width, length) in enumerate(geometries):
        lines += [f"xc{index} n{index} 0 cap_cmim w={width}u l={length}u",
                  f"v{index} n{index} 0 dc 0 ac 1"]
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    lines += [f"let c{index} = mag(i(v{index})) / (2 * pi * 1e6)" for index in range(len(geometries))]
    lines += [f"print c{index}" for index in range(len(geometries))]
    lines += [".endc", ".end"]
    return lines


# ----------------------------------------------------------------------------
# reading each block run
# ----------------------------------------------------------------------------
def transfer_curve(folder, column):
    """OTA output against input from the fine and coarse sweeps, monotonic."""
    fine = read_columns(folder / "ota_fine.dat", ["u", column])
    coarse = read_columns(folder / "ota_coarse.dat", ["u", column])
    outside = np.abs(coarse["u"]) > fine["u"].max()
    u = np.concatenate([fine["u"], coarse["u"][outside]])
    y = np.concatenate([fine[column], coarse[column][outside]])
    order = np.argsort(u)
    u, y = u[order], y[order]
    if np.any(np.diff(y) < 0):
        raise BlockError(f"the {column} transfer curve is not monotonic")
    return u, y


def ota_noise(log, name="xota"):
    """Mean square output noise of one instance's devices, from the noise2 plot."""
    totals = dict((key, float(value)) for key, value in
                  re.findall(r"^onoise_total_(\S+)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE))
    if not totals:
        raise BlockError("no per-device noise in the noise run")
    # A device's line sums its components (thermal, flicker, junctions), whose
    # names extend it, so only lines that no other line extends are added.
    components = [key for key in totals if not any(other.startswith(key + "_") for other in totals)
                  and name in key]
    if not components:
        raise BlockError(f"no noise contribution of {name}")
    return sum(totals[key] ** 2 for key in components)


def settling(time, wave, start, stop):
    """Slew rate and linear time constant of a step that starts at start."""
    inside = (time >= start) & (time <= stop)
    time, wave = time[inside], wave[inside]
    final = wave[-1]
    step = final - wave[0]
    if abs(step) < 0.05:
        raise BlockError(f"step of {step:.3g} V too small to read settling")
    grid = np.arange(time[0], time[-1], 0.1e-9)
    value = np.interp(grid, time, wave)
    slope = np.abs(np.gradient(value, grid))
    slew = float(np.convolve(slope, np.ones(10) / 10, mode="same").max())
    error = np.abs(value - final) / abs(step)
    tail = (error < 0.1) & (error > 2e-3)
    first = np.argmax(tail)
    window = slice(first, first + np.argmax(~tail[first:]) if np.any(~tail[first:]) else None)
    if np.count_nonzero(tail[window]) < 5:
        raise BlockError("too few points in the settling tail")
    fit = np.polyfit(grid[window], np.log(error[window]), 1)
    if fit[0] >= 0:
        raise BlockError("the settling tail does not decay")
    return slew, -1.0 / fit[0]


# ----------------------------------------------------------------------------
# all block runs of one corner
# ----------------------------------------------------------------------------
LISTED = ["int1", "ota1", "ota2", "cmfb", "tgate", "comparator", "bias", "clkgen", "dacsel",
          "lsup", "lspd", "lsdn"]
SETTLE_START = 4.5 * 195.3125e-9


def corner_parameters(folder, header=None, netlist=None, temp=None, jobs=4):
    """Runs the block decks of one corner in folder and returns the model's parameters."""
    header = Path(header or os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(netlist or os.environ["SIGNOFF_NETLIST"]).resolve()
    temp = float(os.environ["SIGNOFF_TEMP"] if temp is None else temp)
    folder = Path(folder) / "model"
    netlist_text = Path(netlist).read_text()

    # capacitors, from the netlist for int1 and the schematic for int2
    int1 = capacitors(netlist_text, "int1", [("topp", "botp"), ("sumn", "outp")])
    int2 = capacitors((ROOT / "cells/int2.spice").read_text(), "int2",
                      [("tapp", "bapp"), ("tbpp", "bbpp"), ("sumn", "outp")])
    geometries = sorted({size for sizes in [*int1.values(), *int2.values()] for size in sizes})

    decks = {
        "caps": "\n".join([*capacitor_deck(geometries)[:1], f".include {header}",
                           *capacitor_deck(geometries)[1:]]) + "\n",
        "ota_dc": compose("benches/model/ota_dc.spice", header, netlist, LISTED),
        "ota1_noise": compose("benches/model/ota1_noise.spice", header, netlist, LISTED),
        "settle": compose("benches/settle.spice", header, netlist, LISTED,
                          save=[".save v(y2p) v(y2n)"],
                          control=["let y2 = v(y2p) - v(y2n)", "set wr_singlescale", "set wr_vecnames",
                                   "wrdata settle_wave.dat y1 y2"]),
        "comparator": compose("benches/model/comparator.spice", header, netlist, LISTED),
    }
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        # Beside a whole-circuit run on a shared machine the settle deck
        # took more than 20 minutes of wall time, so these get 45.
        futures = {name: pool.submit(run_deck, name, text, folder, 45) for name, text in decks.items()}
        logs = {name: future.result() for name, future in futures.items()}

    farads = {size: printed(logs["caps"], f"c{index}") for index, size in enumerate(geometries)}

    def total(sizes):
        return sum(farads[size] for size in sizes)

    u1, y1 = transfer_curve(folder, "y1")
    u2, y2 = transfer_curve(folder, "y2")
    wave = read_columns(folder / "settle_wave.dat", ["time", "y1", "y2"])
    hold = SETTLE_START + 900e-9
    slew1, tau1 = settling(wave["time"], wave["y1"], SETTLE_START, hold)
    slew2, tau2 = settling(wave["time"], wave["y2"], SETTLE_START, hold)
    ota_out = ota_noise(logs["ota1_noise"])

    cs1, cint1 = total(int1[("topp", "botp")]), total(int1[("sumn", "outp")])
    beta = cint1 / (cint1 + cs1)
    return {
        "temp_c": temp,
        "cs1_f": cs1, "cint1_f": cint1,
        "cs2a_f": total(int2[("tapp", "bapp")]), "cs2b_f": total(int2[("tbpp", "bbpp")]),
        "cint2_f": total(int2[("sumn", "outp")]),
        "ota1_u": u1, "ota1_y": y1, "ota2_u": u2, "ota2_y": y2,
        # summing-node noise sampled at the end of phi2, input-referred per cycle
        "ota1_noise_v2": beta ** 2 * ota_out, "ota1_out_noise_v2": ota_out,
        "slew1_v_per_s": slew1, "tau1_s": tau1, "slew2_v_per_s": slew2, "tau2_s": tau2,
        "comp_offset_v": printed(logs["comparator"], "offset_mv") * 1e-3,
        "comp_hyst_v": printed(logs["comparator"], "hyst_mv") * 1e-3,
    }
