# ----------------------------------------------------------------------------
# test_wakeup_post.py  wake-up figures from a synthetic record
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from ashdelta import wakeup_post
from synthetic import PERIOD, modulator_waves, square

X = 0.3
RELEASE = 1e-6


def record(folder, cycles=120, valid_cycle=40, decision_delay=0.0):
    time, clk, bs, y1, _, _ = modulator_waves(X, cycles, start=RELEASE, points=400)
    late_bs = np.interp(time - decision_delay, time, bs)
    dvdd, avdd = 1.2, 3.3
    valid_at = RELEASE + (valid_cycle + 0.5) * PERIOD
    columns = {
        "pd": np.where(time < RELEASE - 0.5 * PERIOD, dvdd, 0.0),
        "valid": np.where(time > valid_at, dvdd, 0.0),
        "clk": clk * dvdd,
        "bs": bs * dvdd,
        "y1p": 1.5 + y1 / 2,
        "y1n": 1.5 - y1 / 2,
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
    }
    names = list(columns)
    table = np.column_stack([time] + [columns[name] for name in names])
    header = " ".join(["time"] + names)
    np.savetxt(folder / "wakeup.dat", table, header=header, comments=" ", fmt="%.10e")
    (folder / "run.log").write_text("Total analysis time (seconds) = 123.5\n")
    return dvdd, avdd


def test_figures_of_a_known_record(tmp_path):
    dvdd, avdd = record(tmp_path)
    figures = dict(wakeup_post.figures(tmp_path, dvdd, avdd))
    assert figures["valid_us"] == pytest.approx(41 * PERIOD * 1e6, abs=0.01)
    assert figures["cmean"] == pytest.approx(X, abs=1e-6)
    expected_mw = (3.3 * 1e-3 + 1.2 * 0.1e-3 + 2.3 * 50e-6 - 0.7 * 50e-6) * 1e3
    assert figures["active_mw"] == pytest.approx(expected_mw, rel=1e-3)
    assert figures["min_phase_ns"] == pytest.approx(0.44 * PERIOD * 1e9, abs=0.5)
    assert figures["q_after_phi2d_ns"] == pytest.approx(0.05 * PERIOD * 1e9 + 10 - 0.5, abs=0.5)
    assert figures["cpu_s"] == 123.5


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
