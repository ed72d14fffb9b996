# ----------------------------------------------------------------------------
# measure.py  valid time, corrected mean and active power
# ----------------------------------------------------------------------------
import numpy as np

from .waves import WaveError, crossings, sample

WINDOW = 64
INTEGRATOR_WEIGHT = 0.25


def valid_time(time, pd, valid, threshold):
    """Seconds from PD falling to VALID rising, both taken at the threshold."""
    releases = crossings(time, pd, threshold, rising=False)
    if releases.size == 0:
        raise WaveError("PD never falls")
    release = releases[0]
    rises = crossings(time, valid, threshold, rising=True)
    rises = rises[rises > release]
    if rises.size == 0:
        raise WaveError("VALID never rises after PD falls")
    return rises[0] - release, rises[0]


def corrected_mean(time, clk, bs, y1, threshold, start, full_scale, setup=5e-9):
    """Bitstream mean over the 64 cycles after start, plus the first integrator's change over 16.

    y1 is the first integrator's differential output in volts, sampled at the
    rising CLK edges that end the phi2 before the window and the window's last
    phi2. The decision of edge k is read from BS just before edge k + 1.
    """
    edges = crossings(time, clk, threshold, rising=True)
    edges = edges[edges > start]
    if edges.size < WINDOW + 1:
        raise WaveError(f"{edges.size} rising CLK edges after the start, {WINDOW + 1} needed")
    edges = edges[:WINDOW + 1]
    decisions = np.where(sample(time, bs, edges[1:] - setup) > threshold, 1.0, -1.0)
    first, last = sample(time, y1, [edges[0], edges[-1]]) / full_scale
    step = (last - first) / (INTEGRATOR_WEIGHT * WINDOW)
    return decisions.mean() + step, decisions.mean(), (edges[0], edges[-1])


def average(time, value, start, stop):
    """Time average of a sampled value over [start, stop]."""
    if not start < stop or start < time[0] or stop > time[-1]:
        raise WaveError("the averaging window lies outside the record")
    # The record's own time points are kept, because the sampling current
    # comes in spikes far narrower than any even grid over the window.
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    return np.trapezoid(np.interp(points, time, value), points) / (stop - start)


def average_power(time, supplies, start, stop):
    """Mean of the sum of volts times amperes drawn, over [start, stop]."""
    return average(time, sum(volts * amperes for volts, amperes in supplies), start, stop)


def high_times(time, value, threshold, start, stop):
    """Widths of the high pulses that both begin and end inside [start, stop]."""
    rises = crossings(time, value, threshold, rising=True)
    falls = crossings(time, value, threshold, rising=False)
    rises = rises[(rises >= start) & (rises <= stop)]
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size and later[0] <= stop:
            widths.append(later[0] - rise)
    if not widths:
        raise WaveError("no whole high pulse in the window")
    return np.array(widths)


def decision_margin(time, phase, decision, threshold, start, stop):
    """Least time from a delayed phi2 falling to the next edge of the decision.

    An edge of the decision while the phase is high counts as the negative of
    the time for which the phase had already been high, so any such edge reads
    below zero.
    """
    phase_rises = crossings(time, phase, threshold, rising=True)
    phase_falls = crossings(time, phase, threshold, rising=False)
    edges = np.sort(np.concatenate([crossings(time, decision, threshold, rising=True),
                                    crossings(time, decision, threshold, rising=False)]))
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size == 0:
        raise WaveError("the decision never changes in the window")
    margins = []
    for edge in edges:
        last_rise = phase_rises[phase_rises < edge]
        last_fall = phase_falls[phase_falls < edge]
        if last_fall.size == 0:
            continue
        if last_rise.size and last_rise[-1] > last_fall[-1]:
            margins.append(-(edge - last_rise[-1]))
        else:
            margins.append(edge - last_fall[-1])
    if not margins:
        raise WaveError("no decision edge follows a phase")
    return min(margins)


def converting(time, value, instant, valid_at, period, cycles=WINDOW):
    """Samples at instant + k periods over the cycles that follow VALID.

    The instant and VALID both follow falling CLK edges, so the samples fall
    at the same phase of every cycle. The first is the first one after VALID,
    whatever the number of cycles between the two.
    """
    if valid_at < instant:
        raise WaveError("VALID comes before the instant it is compared with")
    first = int(np.floor((valid_at - instant) / period)) + 1
    instants = instant + (first + np.arange(cycles)) * period
    if instants[-1] > time[-1]:
        raise WaveError(f"the record ends before {cycles} converting cycles after VALID")
    return sample(time, value, instants)


def fall_lead(time, early, late, threshold, start, stop):
    """Least time by which each fall of late in [start, stop] follows the nearest fall of early.

    A fall of late ahead of the nearest fall of early reads below zero.
    """
    early_falls = crossings(time, early, threshold, rising=False)
    late_falls = crossings(time, late, threshold, rising=False)
    late_falls = late_falls[(late_falls >= start) & (late_falls <= stop)]
    if late_falls.size == 0 or early_falls.size == 0:
        raise WaveError("no fall of either signal in the window")
    nearest = np.abs(late_falls[:, None] - early_falls[None, :]).argmin(axis=1)
    return float(np.min(late_falls - early_falls[nearest]))


def drift(time, value, release, valid_at, period, cycles=WINDOW):
    """Value at the reset release less its converting value, the spread and the converting value.

    The converting value is the mean at the same phase over the cycles after
    VALID, because the common mode moves with the differential output from
    one cycle to the next.
    """
    later = converting(time, value, release, valid_at, period, cycles)
    return sample(time, value, [release])[0] - later.mean(), later.std(), later.mean()


def reset_cycles(time, value, release, first_phase, period, tolerance=1e-3):
    """Reset cycles after which value stays within tolerance of its value at the release.

    value is read at release - k periods, the same phase of every reset cycle
    that ends after first_phase, and cycle 1 is the earliest of them. The
    value at the release is the reference, because the common mode in reset
    settles a few millivolts from its converting mean, which the state at
    release holds on its own. A value still moving at the release reads as
    the last reset cycle.
    """
    count = int(np.floor((release - first_phase) / period)) + 1
    if count < 1:
        raise WaveError("no reset cycle between the first phase and the release")
    instants = release - period * np.arange(count - 1, -1, -1)
    values = sample(time, value, instants)
    outside = np.nonzero(np.abs(values - values[-1]) > tolerance)[0]
    return 1 if outside.size == 0 else int(outside[-1]) + 2
