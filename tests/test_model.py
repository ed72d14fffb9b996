# ----------------------------------------------------------------------------
# test_model.py  behavioural model against closed forms
# ----------------------------------------------------------------------------
import json
import math
from pathlib import Path

import numpy as np
import pytest

from ashdelta import model, sndr_bench, spectrum
from ashdelta.model import IDEAL, Integrator, Parameters, Terms, settle

CASES = Path(__file__).parent / "cases"


# ----------------------------------------------------------------------------
# ideal loop
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("x", [0.3, -0.55, 0.0])
def test_ideal_corrected_mean_is_exact(x):
    assert model.corrected_mean(Parameters(), IDEAL, x, seed=3) == pytest.approx(x, abs=1e-12)


def test_ideal_loop_follows_difference_equations():
    bits, states = model.simulate(Parameters(), IDEAL, model.constant(0.48), 40, 1, seed=1)
    y1, y2, decision = 0.0, 0.0, 1.0
    for k in range(40):
        decision = 1.0 if y2 > 0 else -1.0
        y1, y2 = y1 + 0.25 * (0.48 - 1.6 * decision), y2 + y1 - 0.5 * 1.6 * decision
        assert bits[0, k] == decision
        assert states[0, k] == pytest.approx(y1, abs=1e-12)


# ----------------------------------------------------------------------------
# corrected-mean window
# ----------------------------------------------------------------------------
def edge_source(run_cycles, window=64):
    """Half of full scale before the window, zero inside it, minus half after."""
    def source(index, offset):
        level = np.where(index <= run_cycles, 0.5, np.where(index <= run_cycles + window, 0.0, -0.5))
        return np.broadcast_to(level * model.REFERENCE, offset.shape)
    return source


def test_window_encloses_the_decisions_after_valid():
    _, run_cycles = model.sequencer_counts()
    source = edge_source(run_cycles)
    assert model.corrected_mean(Parameters(), IDEAL, 0.0, seed=1, source=source) == pytest.approx(0.0, abs=1e-12)

    bits, states = model.simulate(Parameters(), IDEAL, source, run_cycles + 66, 1, seed=1)
    early = model.window_mean(bits[0], states[0], run_cycles - 1, 64)
    late = model.window_mean(bits[0], states[0], run_cycles + 1, 64)
    assert early == pytest.approx(0.5 / 64, abs=1e-12)
    assert late == pytest.approx(-0.5 / 64, abs=1e-12)


def test_window_follows_the_sequencer_count():
    _, run_cycles = model.sequencer_counts()
    shorter = CASES / "wake_seq_run15.sv"
    assert model.sequencer_counts(shorter) == (16, 15)
    value = model.corrected_mean(Parameters(), IDEAL, 0.0, seed=1, sequencer=shorter,
                                 source=edge_source(run_cycles))
    assert value == pytest.approx(0.5 / 64 * (run_cycles - 15), abs=1e-12)


@pytest.mark.parametrize("case", ["wake_seq_no_run.sv", "wake_seq_garbled.sv", "wake_seq_commented.sv",
                                  "absent.sv"])
def test_unreadable_sequencer_count_fails(case):
    with pytest.raises((ValueError, OSError)):
        model.sequencer_counts(CASES / case)
    with pytest.raises((ValueError, OSError)):
        model.corrected_mean(Parameters(), IDEAL, 0.3, seed=1, sequencer=CASES / case)


def test_window_outside_the_record_fails():
    bits, states = model.simulate(Parameters(), IDEAL, model.constant(0.3), 40, 1, seed=1)
    with pytest.raises(ValueError):
        model.window_mean(bits[0], states[0], 0, 40)


# A listed miss: this model reads 70.38 dB at seed 1 (single records 69.98 to
# 71.05 dB), and about 69.9 dB from 32 records, against 69.7 +- 0.3 dB.
@pytest.mark.xfail(strict=True, reason="listed miss: 70.38 dB from 8 records at seed 1 against 69.7 +- 0.3 dB")
def test_ideal_loop_with_ktc_floor(capsys):
    """The ideal loop with kT/C of Cs1 = 0.45 pF at 105 C, 8 records at 5 kHz."""
    params = Parameters(temp_c=105.0, cs1_f=0.45e-12)
    terms = replace_terms(IDEAL, ktc=True)
    frequency = spectrum.coherent_frequency(5e3, model.FS, sndr_bench.LENGTH)
    phases = np.random.default_rng(1).uniform(0, 2 * math.pi, 8)
    bits, _ = model.simulate(params, terms, model.sine(sndr_bench.AMPLITUDE, [frequency] * 8, phases),
                             sndr_bench.LENGTH, 8, seed=1)
    averaged = spectrum.averaged_sndr_db(bits, model.FS, frequency, model.BAND, length=sndr_bench.LENGTH)
    single = spectrum.record_sndr_db(bits, model.FS, frequency, model.BAND, length=sndr_bench.LENGTH)
    with capsys.disabled():
        print(f"\nideal loop with kT/C, 5 kHz: {averaged:.2f} dB from 8 records; "
              f"single records {min(single):.2f} to {max(single):.2f} dB")
    assert averaged == pytest.approx(69.7, abs=0.3)


def replace_terms(terms, **changes):
    from dataclasses import replace
    return replace(terms, **changes)


# ----------------------------------------------------------------------------
# finite gain
# ----------------------------------------------------------------------------
def linear_ota(gain):
    u = np.linspace(-1, 1, 2001)
    return u, gain * u


def test_finite_gain_step_matches_closed_form():
    cint, cs, gain = 2e-12, 0.5e-12, 100.0
    stage = Integrator(cint, cs, *linear_ota(gain), True, np.inf, 0.0, 91e-9, False)
    y, u = stage.start(1)
    y, u = stage.step(y, u, cs * 0.4)
    expected = (cs / cint) * 0.4 / (1 + (cint + cs) / (gain * cint))
    assert y[0] == pytest.approx(expected, rel=1e-6)
    assert u[0] == pytest.approx(expected / gain, rel=1e-6)


def test_finite_gain_leaks_by_the_pole():
    cint, cs, gain = 2e-12, 0.5e-12, 50.0
    stage = Integrator(cint, cs, *linear_ota(gain), True, np.inf, 0.0, 91e-9, False)
    y, u = np.array([0.5]), np.array([0.5 / gain])
    y_next, _ = stage.step(y, u, 0.0)
    pole = (1 + 1 / gain) / (1 + (cint + cs) / (gain * cint))
    assert y_next[0] == pytest.approx(pole * 0.5, rel=1e-9)
    assert pole < 1


def test_output_range_clips_at_the_curve():
    u = np.linspace(-0.1, 0.1, 2001)
    stage = Integrator(2e-12, 0.5e-12, u, np.clip(1e3 * u, -0.7, 0.7) + u, True, np.inf, 0.0, 91e-9, False)
    y, u_state = stage.start(1)
    for _ in range(20):
        y, u_state = stage.step(y, u_state, 0.5e-12 * 0.8)
    assert 0.7 < y[0] < 0.9


# ----------------------------------------------------------------------------
# settling
# ----------------------------------------------------------------------------
def test_linear_settling():
    assert settle(0.1, 1e9, 5e-9, 20e-9) == pytest.approx(0.1 * (1 - math.exp(-4)), rel=1e-12)


def test_slewing_then_settling():
    slew, tau, time = 1e8, 5e-9, 40e-9
    step = 2.0
    slewing = step / slew - tau
    expected = step - slew * tau * math.exp(-(time - slewing) / tau)
    assert settle(step, slew, tau, time) == pytest.approx(expected, rel=1e-12)
    assert settle(-step, slew, tau, time) == pytest.approx(-expected, rel=1e-12)


def test_step_too_long_to_finish_slewing():
    assert settle(10.0, 1e8, 5e-9, 40e-9) == pytest.approx(4.0, rel=1e-12)


# ----------------------------------------------------------------------------
# comparator and jitter
# ----------------------------------------------------------------------------
def test_comparator_offset_moves_the_decision():
    params = Parameters(comp_offset_v=0.3)
    terms = replace_terms(IDEAL, comparator=True)
    bits, _ = model.simulate(params, terms, model.constant(0.0), 1, 1, seed=1)
    assert bits[0, 0] == 1.0
    params = Parameters(comp_offset_v=-0.3)
    bits, _ = model.simulate(params, terms, model.constant(0.0), 1, 1, seed=1)
    assert bits[0, 0] == -1.0


def test_jitter_error_power():
    """Jitter alone on a bin-centred sine: error power (2 pi f A sigma)^2 / 2."""
    frequency = spectrum.coherent_frequency(13e3, model.FS, 4096)
    source = model.sine(0.8, [frequency], [0.0])
    index = np.arange(4096)
    offset = np.random.default_rng(5).standard_normal((1, 4096)) * 1e-9
    error = source(index, offset) - source(index, np.zeros((1, 4096)))
    expected = (2 * math.pi * frequency * 0.8 * 1e-9) ** 2 / 2
    assert np.mean(error ** 2) == pytest.approx(expected, rel=0.1)


# ----------------------------------------------------------------------------
# ota1 noise against a hand estimate
# ----------------------------------------------------------------------------
def test_ota1_noise_against_hand_estimate():
    """Output noise of ota1 in its phi2 network against 2 kT gamma n / (beta C_L).

    The figures are typed in from a run of the noise deck and of the ota1
    bench at tt. For the input pair alone (n = 1, gamma = 2/3) the
    differential output noise is 2 kT gamma / (beta C_L), from the input
    density 2 x 4 kT gamma / gm over the closed-loop bandwidth beta gm / (4 C_L).
    The folding sinks and the PMOS sources of a folded cascode add about
    (gm_sink + gm_source) / gm_in, which puts n between 3 and 8.
    """
    case = json.loads((CASES / "ota1_noise_tt.json").read_text())
    kt = model.BOLTZMANN * (case["temp_c"] + 273.15)
    beta = case["cint_f"] / (case["cint_f"] + case["cs_f"])
    load = case["cout_f"] + (1 - beta) * case["cint_f"]
    pair_alone = 2 * kt * (2 / 3) / (beta * load)
    density = 2 * 4 * kt * (2 / 3) / case["gm_s"]
    bandwidth = beta * case["gm_s"] / (4 * load)
    assert density * bandwidth / beta ** 2 == pytest.approx(pair_alone, rel=1e-9)
    assert 3 < case["out_noise_v2"] / pair_alone < 8
