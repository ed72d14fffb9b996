# ----------------------------------------------------------------------------
# synthetic.py  known waveforms for the measurement tests
# ----------------------------------------------------------------------------
import numpy as np

PERIOD = 1 / 5.12e6
EDGE = 1e-9


def square(time, period, high, start=0.0, level=1.0):
    """A clock with 1 ns edges, rising at start + k period, high for the given time."""
    phase = np.mod(time - start, period)
    rise = np.clip(phase / EDGE, 0, 1)
    fall = np.clip((phase - high) / EDGE, 0, 1)
    wave = level * (rise - fall)
    return np.where(time < start, 0.0, wave)


def ideal_loop(x, cycles, y1=0.0, y2=0.0):
    """The second-order loop with weights 0.25/0.25 and 1/0.5, one step a cycle.

    Returns the decision made at each rising edge and y1 just before it.
    """
    decisions, states = [], []
    for _ in range(cycles):
        decision = 1.0 if y2 >= 0 else -1.0
        decisions.append(decision)
        states.append(y1)
        y1, y2 = y1 + 0.25 * (x - decision), y2 + y1 - 0.5 * decision
    return np.array(decisions), np.array(states)


def modulator_waves(x, cycles, full_scale=1.6, start=1e-6, points=40):
    """CLK, BS and the first integrator's output of an ideal loop.

    The decision of edge k appears on BS 10 ns after the edge, and y1 moves
    during the following phi2 (the second half of the cycle).
    """
    decisions, states = ideal_loop(x, cycles)
    time = np.linspace(0, start + cycles * PERIOD, cycles * points + 1)
    clk = square(time, PERIOD, PERIOD / 2, start=start)
    index = np.floor((time - start) / PERIOD).astype(int)
    inside = (index >= 0) & (index < cycles)
    phase = np.mod(time - start, PERIOD)
    bs = np.zeros_like(time)
    y1 = np.zeros_like(time)
    for k in range(cycles):
        here = inside & (index == k)
        previous = decisions[k - 1] if k else -1.0
        bs[here] = np.where(phase[here] < 10e-9, previous, decisions[k]) > 0
        after = states[k] + 0.25 * (x - decisions[k])
        weight = np.clip((phase[here] - PERIOD / 2) / (PERIOD / 4), 0, 1)
        y1[here] = states[k] + weight * (after - states[k])
    return time, clk, bs.astype(float), y1 * full_scale, decisions, states
