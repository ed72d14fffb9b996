# ----------------------------------------------------------------------------
# short_pd_post.py  figures of the short power-down run
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, wakeup_post
from .waves import WaveError, crossings, read_wrdata

COLUMNS = ["pd", "valid", "clk", "bs", "y1p", "y1n", "y2p", "y2n", "vcm", "rst", "enable", "phi2",
           "refp_src", "refn_src"]


def second_power_down(time, pd, valid, threshold, first_valid_at):
    """PD's second rise, VALID's fall after it and PD's second fall."""
    asserted = crossings(time, pd, threshold, rising=True)
    asserted = asserted[asserted > first_valid_at]
    if asserted.size == 0:
        raise WaveError("PD is never asserted after VALID")
    asserted_at = asserted[0]

    released = crossings(time, pd, threshold, rising=False)
    released = released[released > asserted_at]
    if released.size == 0:
        raise WaveError("PD is not released after its second assertion")
    released_at = released[0]

    falls = crossings(time, valid, threshold, rising=False)
    falls = falls[falls > first_valid_at]
    if falls.size == 0 or falls[0] > released_at:
        raise WaveError("VALID does not fall while PD is asserted")
    if falls[0] < asserted_at:
        raise WaveError("VALID falls before PD is asserted")
    rises = crossings(time, valid, threshold, rising=True)
    if np.any((rises > falls[0]) & (rises < released_at)):
        raise WaveError("VALID rises while PD is asserted")
    return asserted_at, falls[0], released_at


def figures(folder, dvdd, avdd):
    waves = read_wrdata(folder / "wakeup.dat", COLUMNS)
    time = waves["time"]
    digital = dvdd / 2
    analog = avdd / 2

    first_s, first_at = measure.valid_time(time, waves["pd"], waves["valid"], digital)
    asserted_at, fall_at, released_at = second_power_down(time, waves["pd"], waves["valid"], digital, first_at)

    # The record from the second assertion on holds one PD fall, the second release.
    after = time > asserted_at
    valid_s, valid_at = measure.valid_time(time[after], waves["pd"][after], waves["valid"][after], digital)

    full_scale = float((waves["refp_src"] - waves["refn_src"]).mean())
    y1 = waves["y1p"] - waves["y1n"]
    cmean, bit_mean, _ = measure.corrected_mean(time, waves["clk"], waves["bs"], y1, digital, valid_at, full_scale)

    return [("first_valid_us", first_s * 1e6), ("pd_length_us", (released_at - asserted_at) * 1e6),
            ("valid_fall_ns", (fall_at - asserted_at) * 1e9), ("valid_us", valid_s * 1e6),
            *wakeup_post.release_state(time, waves, analog, released_at,
                                       wakeup_post.first_phase(time, waves, digital, analog, released_at), valid_at),
            ("cmean", cmean), ("bit_mean", bit_mean), ("cpu_s", wakeup_post.cpu_seconds(folder / "run.log"))]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        results = figures(folder, float(os.environ["SIGNOFF_DVDD"]), float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError, OSError) as error:
        print(f"error: short power-down figures: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
