# ----------------------------------------------------------------------------
# short_pd_bench.py  power-down asserted for 1 us during conversion
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from . import blocks, short_pd_post, wakeup_bench
from .waves import WaveError

TITLE = "short_pd: power-down asserted for about 1 us during conversion, whole circuit"

# PD is asserted again five cycles after VALID and released five cycles
# later, a whole number of cycles after the first release, so the second
# VALID follows its release at the same clock phase and the two valid times
# can be compared directly.
ASSERTED_AFTER_VALID = 5
ASSERTED_FOR = 5

PD_SOURCE = ("vpd pd_src 0 pwl(0 {dvdd} {release} {dvdd} {release + 1n} 0 "
             "{pd_again} 0 {pd_again + 1n} {dvdd} {pd_back} {dvdd} {pd_back + 1n} 0)")


def only_line(lines, first_word):
    found = [i for i, line in enumerate(lines) if line.split()[:1] == [first_word]]
    if len(found) != 1:
        raise blocks.BlockError(f"the wake-up deck holds {len(found)} lines starting with {first_word}, one expected")
    return found[0]


def pd_cycles():
    """Cycles from the first release to PD asserted again and to the second release."""
    asserted = wakeup_bench.to_valid() + ASSERTED_AFTER_VALID
    return asserted, asserted + ASSERTED_FOR


def compose(folder, header, netlist):
    """The wake-up deck with the second power-down and a run longer by the cycles between releases."""
    asserted, released = pd_cycles()
    lines = wakeup_bench.compose(folder, header, netlist, later_cycles=released).splitlines()
    lines[0] = TITLE

    # second PD pulse
    source = only_line(lines, "vpd")
    lines[source:source + 1] = [f".param pd_again = {{release + {asserted} * period}}",
                                f".param pd_back = {{release + {released} * period}}", PD_SOURCE]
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
