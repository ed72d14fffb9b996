# ----------------------------------------------------------------------------
# test_measure.py  known answers for the wake-up measurements
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from ashdelta import measure
from ashdelta.waves import WaveError
from synthetic import PERIOD, modulator_waves, square

FULL_SCALE = 1.6


# valid time
def test_valid_time_from_pd_fall_to_valid_rise():
    time = np.linspace(0, 10e-6, 10001)
    pd = np.where(time < 1e-6, 1.2, 0.0)
    valid = np.where(time > 7.25e-6, 1.2, 0.0)
    seconds, at = measure.valid_time(time, pd, valid, 0.6)
    assert seconds == pytest.approx(6.25e-6, abs=2e-9)
    assert at == pytest.approx(7.25e-6, abs=2e-9)


def test_valid_time_ignores_valid_before_release():
    time = np.linspace(0, 10e-6, 10001)
    pd = np.where(time < 2e-6, 1.2, 0.0)
    valid = np.where((time > 0.5e-6) & (time < 1e-6) | (time > 5e-6), 1.2, 0.0)
    seconds, _ = measure.valid_time(time, pd, valid, 0.6)
    assert seconds == pytest.approx(3e-6, abs=2e-9)


def test_valid_time_needs_a_falling_pd():
    time = np.linspace(0, 10e-6, 1001)
    rising_pd = np.where(time < 1e-6, 0.0, 1.2)
    valid = np.where(time > 5e-6, 1.2, 0.0)
    with pytest.raises(WaveError):
        measure.valid_time(time, rising_pd, valid, 0.6)


def test_valid_time_needs_valid():
    time = np.linspace(0, 10e-6, 1001)
    pd = np.where(time < 1e-6, 1.2, 0.0)
    with pytest.raises(WaveError):
        measure.valid_time(time, pd, np.zeros_like(time), 0.6)


# corrected mean
@pytest.mark.parametrize("x", [0.3, -0.45, 0.05])
def test_corrected_mean_of_an_ideal_loop_is_the_input(x):
    time, clk, bs, y1, _, _ = modulator_waves(x, 120)
    start = 1e-6 + 20.5 * PERIOD
    value, bit_mean, _ = measure.corrected_mean(time, clk, bs, y1, 0.5, start, FULL_SCALE)
    assert value == pytest.approx(x, abs=1e-9)
    assert abs(bit_mean - x) > 1e-4


def test_corrected_mean_window_and_decisions():
    x = 0.3
    time, clk, bs, y1, decisions, states = modulator_waves(x, 120)
    start = 1e-6 + 20.5 * PERIOD
    value, bit_mean, (first, last) = measure.corrected_mean(time, clk, bs, y1, 0.5, start, FULL_SCALE)
    sampling = PERIOD / 40
    assert first == pytest.approx(1e-6 + 21 * PERIOD, abs=sampling)
    assert last == pytest.approx(1e-6 + 85 * PERIOD, abs=sampling)
    assert bit_mean == pytest.approx(decisions[21:85].mean())

    # a window one cycle late, or the weight doubled, gives another answer
    shifted = decisions[22:86].mean() + (states[86] - states[22]) / 16
    assert shifted == pytest.approx(x)
    wrong_alignment = decisions[22:86].mean() + (states[85] - states[21]) / 16
    doubled = bit_mean + (states[85] - states[21]) / 8
    assert abs(wrong_alignment - x) > 0.01 or abs(doubled - x) > 0.01


def test_corrected_mean_sign_of_the_integrator():
    x = 0.3
    time, clk, bs, y1, _, _ = modulator_waves(x, 120)
    start = 1e-6 + 20.5 * PERIOD
    value, _, _ = measure.corrected_mean(time, clk, bs, -y1, 0.5, start, FULL_SCALE)
    assert abs(value - x) > 0.005


def test_corrected_mean_fails_on_a_short_record():
    time, clk, bs, y1, _, _ = modulator_waves(0.3, 80)
    with pytest.raises(WaveError):
        measure.corrected_mean(time, clk, bs, y1, 0.5, 1e-6 + 20.5 * PERIOD, FULL_SCALE)


# power
def test_average_power_of_two_supplies():
    time = np.linspace(0, 1e-6, 1001)
    avdd = np.full_like(time, 3.3)
    dvdd = np.full_like(time, 1.2)
    iavdd = np.where(time < 0.5e-6, 1e-3, 0.5e-3)
    idvdd = np.full_like(time, 0.1e-3)
    power = measure.average_power(time, [(avdd, iavdd), (dvdd, idvdd)], 0.25e-6, 0.75e-6)
    assert power == pytest.approx(3.3 * 0.75e-3 + 1.2 * 0.1e-3, rel=1e-3)


def test_average_power_window_outside_the_record():
    time = np.linspace(0, 1e-6, 101)
    supply = [(np.ones_like(time), np.ones_like(time))]
    with pytest.raises(WaveError):
        measure.average_power(time, supply, 0.5e-6, 2e-6)


# reference current
def test_average_of_sampling_pulses():
    # 2 ns pulses of 1 mA once every period average to 2 ns / period of it
    time = np.linspace(0, 20 * PERIOD, 400001)
    pulses = np.where((time % PERIOD) < 2e-9, 1e-3, 0.0)
    assert measure.average(time, pulses, 2 * PERIOD, 12 * PERIOD) == pytest.approx(1e-3 * 2e-9 / PERIOD, rel=2e-3)


def test_average_keeps_the_sign():
    time = np.linspace(0, 1e-6, 1001)
    assert measure.average(time, np.full_like(time, -4e-6), 0.1e-6, 0.9e-6) == pytest.approx(-4e-6)


@pytest.mark.parametrize("window", [(0.5e-6, 2e-6), (-1e-6, 0.5e-6), (0.6e-6, 0.4e-6)])
def test_average_window_outside_or_reversed(window):
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(WaveError):
        measure.average(time, np.ones_like(time), *window)


# phases
@pytest.mark.parametrize("narrow_first", [True, False])
def test_high_times_finds_the_narrowest(narrow_first):
    time = np.linspace(0, 2e-6, 200001)
    one = square(time, 200e-9, 90e-9 if narrow_first else 95e-9)
    two = square(time, 200e-9, 95e-9 if narrow_first else 90e-9, start=100e-9)
    narrowest = min(measure.high_times(time, wave, 0.5, 0, 2e-6).min() for wave in (one, two))
    assert narrowest == pytest.approx(90e-9, abs=0.1e-9)


def test_high_times_sees_a_runt():
    time = np.linspace(0, 1e-6, 100001)
    wave = square(time, 200e-9, 95e-9)
    wave[(time > 550e-9) & (time < 560e-9)] = 1.0
    assert measure.high_times(time, wave, 0.5, 0, 1e-6).min() == pytest.approx(10e-9, abs=0.2e-9)


@pytest.mark.parametrize("order", [(12e-9, 30e-9), (30e-9, 12e-9)])
def test_decision_margin_takes_the_least(order):
    time = np.linspace(0, 1e-6, 100001)
    phase = square(time, 200e-9, 95e-9, start=100e-9)
    falls = [100e-9 + 95e-9 + 200e-9, 100e-9 + 95e-9 + 400e-9]
    decision = np.zeros_like(time)
    decision[time > falls[0] + order[0]] = 1.0
    decision[time > falls[1] + order[1]] = 0.0
    margin = measure.decision_margin(time, phase, decision, 0.5, 0, 1e-6)
    assert margin == pytest.approx(12e-9 - 0.5e-9, abs=0.2e-9)


def test_decision_margin_is_negative_inside_the_phase():
    time = np.linspace(0, 1e-6, 100001)
    phase = square(time, 200e-9, 95e-9, start=100e-9)
    decision = np.where(time > 340e-9, 1.0, 0.0)
    assert measure.decision_margin(time, phase, decision, 0.5, 0, 1e-6) < 0


def test_drift_against_the_mean_after_valid():
    period = 1e-6
    time = np.linspace(0, 100e-6, 100001)
    value = np.where(time < 5e-6, 0.0, time * 1e3)
    # release at 5 us, VALID 16 periods later: 64 references from 22 to 85 us
    error, spread, converting = measure.drift(time, value, 5e-6, 21e-6, period)
    assert error == pytest.approx(5e-3 - 53.5e-3)
    assert converting == pytest.approx(53.5e-3)
    assert spread == pytest.approx(np.arange(22, 86).std() * 1e-3)
    assert measure.drift(time, -value, 5e-6, 21e-6, period)[0] == pytest.approx(53.5e-3 - 5e-3)


@pytest.mark.parametrize("run_cycles, first", [(0, 6), (1, 7), (2, 8)])
def test_drift_with_few_cycles_between_release_and_valid(run_cycles, first):
    # VALID follows the release by a few nanoseconds more than the run cycles
    period = 1e-6
    time = np.linspace(0, 100e-6, 100001)
    value = np.where(time < 5e-6, 0.0, time * 1e3)
    error, _, converting = measure.drift(time, value, 5e-6, 5.004e-6 + run_cycles * period, period)
    assert converting == pytest.approx((first + 31.5) * 1e-3)
    assert error == pytest.approx(5e-3 - (first + 31.5) * 1e-3)


def test_drift_averages_a_common_mode_that_follows_the_signal():
    # converting common mode 10 mV up and down on alternate cycles around
    # 1.5 V; the release reads 1.504 V
    period = 1e-6
    time = np.linspace(0, 100e-6, 200001)
    cycle = np.floor((time - 5e-6) / period + 0.5)
    value = np.where(time < 5.25e-6, 1.504, 1.5 + np.where(cycle % 2, 0.010, -0.010))
    error, spread, converting = measure.drift(time, value, 5e-6, 21e-6, period)
    assert error == pytest.approx(0.004, abs=1e-6)
    assert spread == pytest.approx(0.010, abs=1e-6)
    assert converting == pytest.approx(1.5, abs=1e-6)


def test_drift_needs_the_whole_window():
    time = np.linspace(0, 60e-6, 6001)
    with pytest.raises(WaveError):
        measure.drift(time, time, 5e-6, 21e-6, 1e-6)


def test_drift_needs_valid_after_release():
    time = np.linspace(0, 30e-6, 301)
    with pytest.raises(WaveError):
        measure.drift(time, time, 21e-6, 5e-6, 1e-6)


def halving(time, start, error, period):
    """An error that halves every period after start, and holds before it."""
    return error * 2.0 ** (-np.clip(time - start, 0, None) / period)


@pytest.mark.parametrize("error, cycles", [(4e-3, 2), (-7e-3, 3), (0.5e-3, 1), (100e-3, 7)])
def test_reset_cycles_of_a_halving_error(error, cycles):
    # phases from 1 us, release at 21 us, reads at 2, 3, ... 21 us
    period = 1e-6
    time = np.linspace(0, 30e-6, 30001)
    value = 1.5 + halving(time, 1e-6, error, period)
    assert measure.reset_cycles(time, value, 21e-6, 1.5e-6, period) == cycles


def test_reset_cycles_counts_from_the_last_excursion():
    period = 1e-6
    time = np.linspace(0, 30e-6, 30001)
    value = np.full_like(time, 1.5)
    value[(time > 9.5e-6) & (time < 10.5e-6)] = 1.503
    # reads at 2 ... 21 us; the one at 10 us is cycle 9
    assert measure.reset_cycles(time, value, 21e-6, 1.5e-6, period) == 10


def test_reset_cycles_still_moving_reads_the_last_cycle():
    period = 1e-6
    time = np.linspace(0, 30e-6, 30001)
    value = 1.5 + halving(time, 1e-6, 1.0, 10 * period)
    # 20 reset cycles read from 2 to 21 us, the last two 18 mV apart
    assert measure.reset_cycles(time, value, 21e-6, 1.5e-6, period) == 20


def test_reset_cycles_against_the_value_at_the_release():
    # settles by halving onto 1.506 V, 6 mV from where the mean ends up
    period = 1e-6
    time = np.linspace(0, 30e-6, 30001)
    value = 1.506 + halving(time, 1e-6, -0.1, period)
    assert measure.reset_cycles(time, value, 21e-6, 1.5e-6, period) == 7


def test_reset_cycles_need_a_phase_before_the_release():
    time = np.linspace(0, 30e-6, 30001)
    with pytest.raises(WaveError):
        measure.reset_cycles(time, time, 5e-6, 6e-6, 1e-6)


@pytest.mark.parametrize("leads", [(1.0e-9, 1.6e-9), (1.6e-9, 1.0e-9)])
def test_fall_lead_takes_the_least(leads):
    # phi1 falls at 95 ns in each 200 ns cycle, phi1d after it by a lead that
    # alternates between two values
    time = np.linspace(0, 2e-6, 400001)
    early = square(time, 200e-9, 95e-9)
    late = np.maximum(square(time, 400e-9, 95e-9 + leads[0]), square(time, 400e-9, 95e-9 + leads[1], start=200e-9))
    assert measure.fall_lead(time, early, late, 0.5, 0, 2e-6) == pytest.approx(1.0e-9, abs=0.02e-9)


def test_fall_lead_reads_a_swapped_order_below_zero():
    time = np.linspace(0, 2e-6, 400001)
    early = square(time, 200e-9, 96e-9)
    late = square(time, 200e-9, 95e-9)
    assert measure.fall_lead(time, early, late, 0.5, 0, 2e-6) == pytest.approx(-1.0e-9, abs=0.02e-9)


def test_fall_lead_needs_falls():
    time = np.linspace(0, 2e-6, 2001)
    with pytest.raises(WaveError):
        measure.fall_lead(time, np.zeros_like(time), np.zeros_like(time), 0.5, 0, 2e-6)
