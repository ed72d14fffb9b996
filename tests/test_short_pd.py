# ----------------------------------------------------------------------------
# test_short_pd.py  short power-down figures from a synthetic record
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from ashdelta import blocks, short_pd_bench, short_pd_doc, short_pd_post
from ashdelta.waves import WaveError
from synthetic import PERIOD, modulator_waves, square

X = 0.3
RELEASE = 1e-6
FIRST_VALID = RELEASE + 40.5 * PERIOD
ASSERTED = FIRST_VALID + 6.2 * PERIOD
RELEASED = ASSERTED + 5 * PERIOD
SECOND_VALID = RELEASED + 34.5 * PERIOD
FALL_DELAY = 15e-9
SETTLING = 10 * PERIOD

# common-mode steps at each reset release, mV
FIRST_STEP = {"y1": 9.0, "y2": -12.0, "vcm": 3.0}
SECOND_STEP = {"y1": 4.0, "y2": -7.0, "vcm": 0.5}


def record(folder, valid_fall=ASSERTED + FALL_DELAY, cycles=160):
    time, clk, bs, y1, _, _ = modulator_waves(X, cycles, start=RELEASE, points=200)
    dvdd, avdd = 1.2, 3.3
    first_reset, second_reset = FIRST_VALID - 16 * PERIOD, SECOND_VALID - 16 * PERIOD

    def common_mode(name):
        first = FIRST_STEP[name] * 1e-3 * np.exp(-np.clip(time - first_reset, 0, None) / SETTLING)
        second = SECOND_STEP[name] * 1e-3 * np.exp(-np.clip(time - second_reset, 0, None) / SETTLING)
        return 1.5 + np.where(time < ASSERTED, first, second)

    high = (time < RELEASE) | ((time >= ASSERTED) & (time < RELEASED))
    valid = ((time > FIRST_VALID) & (time < valid_fall)) | (time > SECOND_VALID)
    reset = (time < first_reset) | ((time >= ASSERTED) & (time < second_reset))
    columns = {
        "pd": np.where(high, dvdd, 0.0),
        "valid": np.where(valid, dvdd, 0.0),
        "clk": clk * dvdd,
        "bs": bs * dvdd,
        "y1p": common_mode("y1") + y1 / 2,
        "y1n": common_mode("y1") - y1 / 2,
        "y2p": common_mode("y2") + 0.1,
        "y2n": common_mode("y2") - 0.1,
        "vcm": common_mode("vcm"),
        "rst": np.where(reset, avdd, 0.0),
        "enable": np.where(((time > RELEASE + PERIOD / 2) & (time < ASSERTED)) | (time > RELEASED + PERIOD / 2), dvdd, 0.0),
        "phi2": square(time, PERIOD, 0.44 * PERIOD, start=RELEASE + PERIOD / 2) * avdd,
        "refp_src": np.full_like(time, 2.3),
        "refn_src": np.full_like(time, 0.7),
    }
    names = list(columns)
    table = np.column_stack([time] + [columns[name] for name in names])
    np.savetxt(folder / "wakeup.dat", table, header=" ".join(["time"] + names), comments=" ", fmt="%.10e")
    (folder / "run.log").write_text("Total analysis time (seconds) = 4100.0\n")
    return dvdd, avdd


# measurement
def test_figures_of_the_second_release(tmp_path):
    dvdd, avdd = record(tmp_path)
    figures = dict(short_pd_post.figures(tmp_path, dvdd, avdd))
    assert figures["first_valid_us"] == pytest.approx((FIRST_VALID - RELEASE) * 1e6, abs=0.002)
    assert figures["valid_us"] == pytest.approx((SECOND_VALID - RELEASED) * 1e6, abs=0.002)
    assert figures["pd_length_us"] == pytest.approx(5 * PERIOD * 1e6, abs=0.002)
    assert figures["valid_fall_ns"] == pytest.approx(FALL_DELAY * 1e9, abs=1.5)
    assert figures["cmean"] == pytest.approx(X, abs=1e-6)
    assert figures["cpu_s"] == 4100.0

    # read 5 ns before the second release against the mean of the 64 cycles
    # that start 17 periods later, the first after the second VALID
    left = 1 - np.exp(-(np.arange(17, 17 + 64) * PERIOD - 5e-9) / SETTLING).mean()
    assert figures["y1_cm_error_mv"] == pytest.approx(4.0 * left, abs=0.01)
    assert figures["y2_cm_error_mv"] == pytest.approx(7.0 * left, abs=0.01)
    assert figures["vcm_error_mv"] == pytest.approx(0.5 * left, abs=0.005)
    assert figures["y1_cm_pd_v"] == pytest.approx(1.504, abs=1e-6)
    assert figures["y2_cm_pd_v"] == pytest.approx(1.493, abs=1e-6)


def test_valid_falling_before_pd_fails(tmp_path):
    dvdd, avdd = record(tmp_path, valid_fall=ASSERTED - 20e-9)
    with pytest.raises(WaveError, match="falls before PD"):
        short_pd_post.figures(tmp_path, dvdd, avdd)


def test_valid_held_through_power_down_fails(tmp_path):
    dvdd, avdd = record(tmp_path, valid_fall=np.inf)
    with pytest.raises(WaveError, match="does not fall while PD is asserted"):
        short_pd_post.figures(tmp_path, dvdd, avdd)


def test_record_without_second_power_down_fails(tmp_path):
    dvdd, avdd = record(tmp_path, cycles=45)
    with pytest.raises(WaveError, match="never asserted after VALID"):
        short_pd_post.figures(tmp_path, dvdd, avdd)


def test_garbled_record_fails(tmp_path, monkeypatch, capsys):
    record(tmp_path)
    path = tmp_path / "wakeup.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert short_pd_post.main() == 1
    assert "error" in capsys.readouterr().err


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert short_pd_post.main() == 1
    assert "wakeup.dat" in capsys.readouterr().err


# deck
WAKEUP_DECK = """\
wakeup: power-down release to valid and corrected mean, whole circuit
.param release = 0.5u
vpd pd_src 0 pwl(0 {dvdd} {release} {dvdd} {release + 1n} 0)
rpd pd_src pd 50
.control
tran 1n $&tstop 0 2n
.endc
.end
"""


def test_deck_gets_the_second_pulse_and_a_longer_run(monkeypatch):
    asked = []
    monkeypatch.setattr(short_pd_bench.wakeup_bench, "compose",
                        lambda *args, later_cycles=0: asked.append(later_cycles) or WAKEUP_DECK)
    monkeypatch.setattr(short_pd_bench.wakeup_bench, "to_valid", lambda: 14)
    lines = short_pd_bench.compose("folder", "header", "netlist").splitlines()
    assert lines[0].startswith("short_pd:")
    source = next(line for line in lines if line.startswith("vpd "))
    assert "{pd_again}" in source and "{pd_back + 1n} 0)" in source
    # asserted five cycles after VALID, released five later, and the run
    # lasts until 65 cycles after the second VALID
    assert ".param pd_again = {release + 19 * period}" in lines
    assert ".param pd_back = {release + 24 * period}" in lines
    assert asked == [24]


def test_deck_without_pd_source_fails(monkeypatch):
    monkeypatch.setattr(short_pd_bench.wakeup_bench, "compose",
                        lambda *args, later_cycles=0: WAKEUP_DECK.replace("vpd pd_src", "vpulse pd_src"))
    with pytest.raises(blocks.BlockError, match="0 lines starting with vpd"):
        short_pd_bench.compose("folder", "header", "netlist")


def test_page_gives_the_pd_edges_from_the_counts(tmp_path, monkeypatch):
    # VALID 14 cycles after the first release: PD rises 19 cycles after it
    # (3.711 us) and falls again at 24 (4.688 us)
    monkeypatch.setattr(short_pd_bench.wakeup_bench, "to_valid", lambda: 14)
    page = tmp_path / "short_powerdown.rst"
    short_pd_doc.write(tmp_path / "missing.log", page, "make short-pd")
    text = page.read_text()
    assert "19" in text and "3.711" in text and "24" in text and "4.688" in text
    assert "has not been made yet" in text
