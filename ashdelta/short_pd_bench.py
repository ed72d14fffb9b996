# ----------------------------------------------------------------------------
# short_pd_bench.py  power-down asserted for 1 us during conversion
# ----------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

from . import blocks, short_pd_post, wakeup_bench
from .waves import WaveError

TITLE = "short_pd: power-down asserted for about 1 us during conversion, whole circuit"
PERIOD = 195.3125e-9

# The second release comes a whole number of cycles after the first, so the
# second VALID follows its release at the same clock phase and the two valid
# times can be compared directly.
ASSERTED_AFTER = 39
RELEASED_AFTER = 44

PD_SOURCE = ("vpd pd_src 0 pwl(0 {dvdd} {release} {dvdd} {release + 1n} 0 "
             "{pd_again} 0 {pd_again + 1n} {dvdd} {pd_back} {dvdd} {pd_back + 1n} 0)")
PD_TIMES = [f".param pd_again = {{release + {ASSERTED_AFTER} * period}}",
            f".param pd_back = {{release + {RELEASED_AFTER} * period}}"]

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not found:
        raise blocks.BlockError(f"'{text}' is not a number")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def only_line(lines, first_word):
    found = [i for i, line in enumerate(lines) if line.split()[:1] == [first_word]]
    if len(found) != 1:
        raise blocks.BlockError(f"the wake-up deck holds {len(found)} lines starting with {first_word}, one expected")
    return found[0]


def compose(folder, header, netlist):
    """The wake-up deck with the second power-down and a run longer by the cycles between releases."""
    lines = wakeup_bench.compose(folder, header, netlist).splitlines()
    lines[0] = TITLE

    # second PD pulse
    source = only_line(lines, "vpd")
    lines[source:source + 1] = [*PD_TIMES, PD_SOURCE]

    # run on until 65 cycles after the second VALID
    run = only_line(lines, "tran")
    words = lines[run].split()
    if len(words) < 3:
        raise blocks.BlockError(f"no stop time in '{lines[run]}'")
    stop = spice_number(words[2]) + RELEASED_AFTER * PERIOD
    words[2] = f"{stop * 1e6:.4f}u"
    lines[run] = " ".join(words)
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    dvdd, avdd = float(os.environ["SIGNOFF_DVDD"]), float(os.environ["SIGNOFF_VDD"])

    blocks.run_deck("run", compose(folder, header, netlist), folder, 140)
    for name, value in short_pd_post.figures(folder, dvdd, avdd):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    errors = (blocks.BlockError, WaveError, KeyError, ValueError, OSError)
    sys.exit(blocks.run_command(main, "short power-down bench", errors))
