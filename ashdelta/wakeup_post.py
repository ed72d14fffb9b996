# ----------------------------------------------------------------------------
# wakeup_post.py  figures of the whole-circuit wake-up run
# ----------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .waves import WaveError, read_wrdata, sample

# Currents are those drawn from each source, so positive when it supplies.
COLUMNS = ["pd", "valid", "clk", "bs", "y1p", "y1n", "refp_src", "refn_src", "avdd_src", "dvdd_src",
           "iavdd", "idvdd", "irefp", "irefn", "phi1", "phi2", "phi2d", "q", "enable",
           "y2p", "y2n", "vcm", "rst", "pd_a", "phi1h", "phi1d"]
PERIOD = 1 / 5.12e6
SETTLED_BEFORE = 5e-9


# rusage lines of the run's log, and the figure that each gives
USAGE = [("time_points", "Accepted timepoints"), ("rejected_points", "Rejected timepoints"),
         ("iterations", "Transient iterations"), ("cpu_s", "Total analysis time (seconds)")]


def usage_line(log, text, label):
    """The number of the last line 'label = number' of a log."""
    found = re.findall(rf"^{re.escape(label)} = ([0-9.eE+-]+)\s*$", text, flags=re.MULTILINE)
    if not found:
        raise WaveError(f"{log}: no line '{label} = '")
    return float(found[-1])


def run_usage(log):
    """ngspice's time point and iteration counts and analysis time from the run's log."""
    text = log.read_text()
    return [(name, usage_line(log, text, label)) for name, label in USAGE]


def cpu_seconds(log):
    """ngspice's own analysis time from the run's log."""
    return usage_line(log, log.read_text(), "Total analysis time (seconds)")


def points_per_cycle(time, valid_at):
    """Accepted time points a clock cycle from VALID to the end of the record."""
    cycles = (time[-1] - valid_at) / PERIOD
    if cycles < 1:
        raise WaveError("the record ends less than a cycle after VALID")
    return np.count_nonzero(time > valid_at) / cycles


def figures(folder, dvdd, avdd):
    waves = read_wrdata(folder / "wakeup.dat", COLUMNS)
    time = waves["time"]
    digital = dvdd / 2
    analog = avdd / 2

    valid_s, valid_at = measure.valid_time(time, waves["pd"], waves["valid"], digital)
    full_scale = float((waves["refp_src"] - waves["refn_src"]).mean())
    y1 = waves["y1p"] - waves["y1n"]
    cmean, bit_mean, (start, stop) = measure.corrected_mean(time, waves["clk"], waves["bs"], y1,
                                                            digital, valid_at, full_scale)

    supplies = [(waves["avdd_src"], waves["iavdd"]), (waves["dvdd_src"], waves["idvdd"]),
                (waves["refp_src"], waves["irefp"]), (waves["refn_src"], waves["irefn"])]
    power = measure.average_power(time, supplies, start, stop)
    reference_current = measure.average(time, waves["irefp"], start, stop)

    enable_at = measure.crossings(time, waves["enable"], digital, rising=True)
    if enable_at.size == 0:
        raise WaveError("enable never rises")
    narrowest = min(measure.high_times(time, waves[name], analog, enable_at[0], valid_at).min()
                    for name in ("phi1", "phi2"))
    margin = measure.decision_margin(time, waves["phi2d"], waves["q"], analog, valid_at, stop)
    sample_order = measure.fall_lead(time, waves["phi1h"], waves["phi1d"], analog, valid_at, stop)

    pd_at = valid_at - valid_s
    pd_low = waves["pd_a"][time < pd_at].min()

    return [("valid_us", valid_s * 1e6), ("cmean", cmean), ("bit_mean", bit_mean), ("active_mw", power * 1e3),
            ("iref_ua", reference_current * 1e6), ("min_phase_ns", narrowest * 1e9), ("q_after_phi2d_ns", margin * 1e9),
            ("phi1d_after_phi1_ns", sample_order * 1e9),
            *release_state(time, waves, analog, pd_at, first_phase(time, waves, digital, analog, pd_at), valid_at),
            ("pd_shifted_min_v", pd_low), *run_usage(folder / "run.log"),
            ("points_per_cycle", points_per_cycle(time, valid_at))]


def first_phase(time, waves, digital, analog, after):
    """The first rise of phi2 after the first rise of the enable after the given time."""
    enable_at = measure.crossings(time, waves["enable"], digital, rising=True)
    enable_at = enable_at[enable_at > after]
    if enable_at.size == 0:
        raise WaveError("enable never rises")
    phase_at = measure.crossings(time, waves["phi2"], analog, rising=True)
    phase_at = phase_at[phase_at > enable_at[0]]
    if phase_at.size == 0:
        raise WaveError("no phase follows the enable")
    return phase_at[0]


def release_state(time, waves, analog, pd_at, phases_from, valid_at):
    """Integrator and VCM state at the first reset release after pd_at, and before pd_at.

    Each integrator's common mode is also counted in reset cycles: those after
    which it stays within 1 mV of its value at the release.
    """
    release_at = measure.crossings(time, waves["rst"], analog, rising=False)
    release_at = release_at[release_at > pd_at]
    if release_at.size == 0:
        raise WaveError("the integrator reset is never released")
    if release_at[0] > valid_at:
        raise WaveError("VALID rises before the integrator reset is released")
    y1cm = (waves["y1p"] + waves["y1n"]) / 2
    y2cm = (waves["y2p"] + waves["y2n"]) / 2

    # The release comes with the falling CLK edge, so the state is read at the
    # end of the phi1 before it, clear of the switching.
    settled = release_at[0] - SETTLED_BEFORE
    y1_error, y1_spread, _ = measure.drift(time, y1cm, settled, valid_at, PERIOD)
    y2_error, y2_spread, _ = measure.drift(time, y2cm, settled, valid_at, PERIOD)
    vcm_error, _, _ = measure.drift(time, waves["vcm"], settled, valid_at, PERIOD)
    y1_cycles = measure.reset_cycles(time, y1cm, settled, phases_from, PERIOD)
    y2_cycles = measure.reset_cycles(time, y2cm, settled, phases_from, PERIOD)
    y1cm_pd, y2cm_pd = sample(time, y1cm, pd_at - 1e-9)[0], sample(time, y2cm, pd_at - 1e-9)[0]
    return [("y1_cm_error_mv", abs(y1_error) * 1e3), ("y2_cm_error_mv", abs(y2_error) * 1e3),
            ("vcm_error_mv", abs(vcm_error) * 1e3), ("y1_cm_spread_mv", y1_spread * 1e3),
            ("y2_cm_spread_mv", y2_spread * 1e3), ("y1_reset_cycles", y1_cycles), ("y2_reset_cycles", y2_cycles),
            ("y1_cm_pd_v", y1cm_pd), ("y2_cm_pd_v", y2cm_pd)]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        dvdd = float(os.environ["SIGNOFF_DVDD"])
        avdd = float(os.environ["SIGNOFF_VDD"])
        results = figures(folder, dvdd, avdd)
    except (KeyError, ValueError) as error:
        print(f"error: wakeup figures: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
