# ----------------------------------------------------------------------------
# test_wakeup_post.py  wake-up figures from a synthetic record
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from ashdelta import wakeup_post
from ashdelta.waves import WaveError
from synthetic import PERIOD, modulator_waves, square

X = 0.3
RELEASE = 1e-6
Y1_CM_STEP = 4e-3
Y2_CM_STEP = -7e-3
VCM_STEP = 0.5e-3


USAGE_LOG = """Transient iterations = 212345
Accepted timepoints = 40123
Rejected timepoints = 1234
Total analysis time (seconds) = 123.5
"""


def record(folder, cycles=120, valid_cycle=40, decision_delay=0.0, run_cycles=16, halving_from=None):
    """A wake-up record; the common mode settles from the reset release, or halves each cycle from halving_from."""
    time, clk, bs, y1, _, _ = modulator_waves(X, cycles, start=RELEASE, points=400)
    late_bs = np.interp(time - decision_delay, time, bs)
    dvdd, avdd = 1.2, 3.3
    valid_at = RELEASE + (valid_cycle + 0.5) * PERIOD
    reset_at = valid_at - run_cycles * PERIOD
    if halving_from is None:
        settling = np.exp(-np.clip(time - reset_at, 0, None) / (10 * PERIOD))
    else:
        settling = 2.0 ** (-np.clip(time - halving_from, 0, None) / PERIOD)
    y1cm = 1.5 + Y1_CM_STEP * settling
    y2cm = 1.5 + Y2_CM_STEP * settling
    columns = {
        "pd": np.where(time < RELEASE - 0.5 * PERIOD, dvdd, 0.0),
        "valid": np.where(time > valid_at, dvdd, 0.0),
        "clk": clk * dvdd,
        "bs": bs * dvdd,
        "y1p": y1cm + y1 / 2,
        "y1n": y1cm - y1 / 2,
        "refp_src": np.full_like(time, 2.3),
        "refn_src": np.full_like(time, 0.7),
        "avdd_src": np.full_like(time, avdd),
        "dvdd_src": np.full_like(time, dvdd),
        "iavdd": np.full_like(time, 1e-3),
        "idvdd": np.full_like(time, 0.1e-3),
        "irefp": np.full_like(time, 50e-6),
        "irefn": np.full_like(time, -50e-6),
        "phi1": square(time, PERIOD, 0.45 * PERIOD, start=RELEASE) * avdd,
        "phi2": square(time, PERIOD, 0.44 * PERIOD, start=RELEASE + PERIOD / 2) * avdd,
        "phi2d": square(time, PERIOD, 0.45 * PERIOD, start=RELEASE + PERIOD / 2) * avdd,
        "q": late_bs * avdd,
        "enable": np.where(time > RELEASE + 0.5 * PERIOD, dvdd, 0.0),
        "y2p": y2cm + 0.1,
        "y2n": y2cm - 0.1,
        "vcm": 1.5 + VCM_STEP * settling,
        "rst": np.where(time < reset_at, avdd, 0.0),
        "pd_a": np.where(time < RELEASE - 0.5 * PERIOD, avdd - 0.2, 0.0),
        "phi1h": square(time, PERIOD, 0.45 * PERIOD, start=RELEASE) * avdd,
        "phi1d": square(time, PERIOD, 0.45 * PERIOD + 1.5e-9, start=RELEASE) * avdd,
    }
    names = list(columns)
    table = np.column_stack([time] + [columns[name] for name in names])
    header = " ".join(["time"] + names)
    np.savetxt(folder / "wakeup.dat", table, header=header, comments=" ", fmt="%.10e")
    (folder / "run.log").write_text(USAGE_LOG)
    return dvdd, avdd


def test_figures_of_a_known_record(tmp_path):
    dvdd, avdd = record(tmp_path)
    figures = dict(wakeup_post.figures(tmp_path, dvdd, avdd))
    assert figures["valid_us"] == pytest.approx(41 * PERIOD * 1e6, abs=0.01)
    assert figures["cmean"] == pytest.approx(X, abs=1e-6)
    expected_mw = (3.3 * 1e-3 + 1.2 * 0.1e-3 + 2.3 * 50e-6 - 0.7 * 50e-6) * 1e3
    assert figures["active_mw"] == pytest.approx(expected_mw, rel=1e-3)
    assert figures["iref_ua"] == pytest.approx(50.0, rel=1e-6)
    assert figures["min_phase_ns"] == pytest.approx(0.44 * PERIOD * 1e9, abs=0.5)
    assert figures["q_after_phi2d_ns"] == pytest.approx(0.05 * PERIOD * 1e9 + 10 - 0.5, abs=0.5)
    assert figures["phi1d_after_phi1_ns"] == pytest.approx(1.5, abs=0.05)
    assert figures["cpu_s"] == 123.5
    assert figures["time_points"] == 40123
    assert figures["rejected_points"] == 1234
    assert figures["iterations"] == 212345
    # 400 points a cycle over the 120 cycles, spread also over the 1 us before them
    assert figures["points_per_cycle"] == pytest.approx(400 * 120 * PERIOD / (RELEASE + 120 * PERIOD), rel=1e-3)


def test_state_at_reset_release(tmp_path):
    dvdd, avdd = record(tmp_path)
    figures = dict(wakeup_post.figures(tmp_path, dvdd, avdd))
    # read 5 ns before the release against the mean of the 64 cycles that
    # start 17 periods later, the first after VALID
    later = np.arange(17, 17 + 64) * PERIOD - 5e-9
    left = 1 - np.exp(-later / (10 * PERIOD)).mean()
    assert figures["y1_cm_error_mv"] == pytest.approx(4 * left, abs=0.01)
    assert figures["y2_cm_error_mv"] == pytest.approx(7 * left, abs=0.01)
    assert figures["vcm_error_mv"] == pytest.approx(0.5 * left, abs=0.005)
    assert figures["y1_cm_pd_v"] == pytest.approx(1.504, abs=1e-6)
    assert figures["y2_cm_pd_v"] == pytest.approx(1.493, abs=1e-6)
    assert figures["pd_shifted_min_v"] == pytest.approx(avdd - 0.2)
    assert figures["y2_cm_spread_mv"] == pytest.approx(7 * np.exp(-later / (10 * PERIOD)).std(), abs=0.01)


def test_reset_cycles_of_a_common_mode_halving_each_cycle(tmp_path):
    # The error halves each period from the PD release, and the first reset
    # cycle is read 1.5 periods later (5 ns before a falling CLK edge), so
    # 4 mV is within 1 mV at the second read and 7 mV at the third.
    dvdd, avdd = record(tmp_path, halving_from=RELEASE)
    figures = dict(wakeup_post.figures(tmp_path, dvdd, avdd))
    assert figures["y1_reset_cycles"] == 2
    assert figures["y2_reset_cycles"] == 3


def test_reset_cycles_of_a_common_mode_held_through_reset(tmp_path):
    # held 4 and 7 mV from the converting value all through reset
    dvdd, avdd = record(tmp_path)
    figures = dict(wakeup_post.figures(tmp_path, dvdd, avdd))
    assert figures["y1_reset_cycles"] == 1
    assert figures["y2_reset_cycles"] == 1


@pytest.mark.parametrize("run_cycles", [1, 2])
def test_state_with_a_short_run(tmp_path, run_cycles):
    dvdd, avdd = record(tmp_path, run_cycles=run_cycles)
    figures = dict(wakeup_post.figures(tmp_path, dvdd, avdd))
    later = np.arange(run_cycles + 1, run_cycles + 65) * PERIOD - 5e-9
    left = 1 - np.exp(-later / (10 * PERIOD)).mean()
    assert figures["y1_cm_error_mv"] == pytest.approx(4 * left, abs=0.01)
    assert figures["y2_cm_error_mv"] == pytest.approx(7 * left, abs=0.01)


def test_missing_usage_line_fails(tmp_path):
    dvdd, avdd = record(tmp_path)
    (tmp_path / "run.log").write_text(USAGE_LOG.replace("Accepted", "Accpted"))
    with pytest.raises(WaveError, match="Accepted timepoints"):
        wakeup_post.figures(tmp_path, dvdd, avdd)


def test_reset_never_released_fails(tmp_path):
    dvdd, avdd = record(tmp_path)
    path = tmp_path / "wakeup.dat"
    header, *rows = path.read_text().splitlines()
    column = header.split().index("rst")
    fixed = [" ".join(value if i != column else "3.3" for i, value in enumerate(row.split())) for row in rows]
    path.write_text("\n".join([header, *fixed]) + "\n")
    with pytest.raises(WaveError, match="reset is never released"):
        wakeup_post.figures(tmp_path, dvdd, avdd)


def test_decision_inside_phi2d_reads_negative(tmp_path):
    dvdd, avdd = record(tmp_path, decision_delay=PERIOD / 2)
    figures = dict(wakeup_post.figures(tmp_path, dvdd, avdd))
    assert figures["q_after_phi2d_ns"] < 0


def test_truncated_record_fails(tmp_path, monkeypatch, capsys):
    record(tmp_path)
    lines = (tmp_path / "wakeup.dat").read_text().splitlines()
    (tmp_path / "wakeup.dat").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert wakeup_post.main() == 1
    assert "error" in capsys.readouterr().err


def test_missing_log_fails(tmp_path, monkeypatch):
    record(tmp_path)
    (tmp_path / "run.log").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    with pytest.raises(OSError):
        wakeup_post.main()
