# ----------------------------------------------------------------------------
# test_waves.py  wrdata reading and edge finding
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from ashdelta.waves import WaveError, crossings, read_wrdata, sample

GOOD = """ time            v(a)            i(vdd)
 0.00000000e+00  0.00000000e+00  1.0e-3
 1.00000000e-09  5.00000000e-01  1.0e-3
 2.00000000e-09  1.00000000e+00  2.0e-3
"""


def write(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    waves = read_wrdata(write(tmp_path, GOOD), ["v(a)", "i(vdd)"])
    assert waves["v(a)"][1] == 0.5
    assert waves["i(vdd)"][2] == 2e-3
    assert waves["time"][-1] == 2e-9


@pytest.mark.parametrize("text", [
    GOOD.replace("5.00000000e-01", "5.0000x000e-01"),
    GOOD.rsplit("\n", 2)[0] + "\n 3.0e-09  1.0\n",
    GOOD.replace(" time ", " t "),
    GOOD.replace("2.00000000e-09", "0.50000000e-09"),
    GOOD.splitlines()[0] + "\n",
    "",
    GOOD.replace("1.0e-3\n", "nan\n", 1),
])
def test_garbled_or_truncated_input_fails(tmp_path, text):
    with pytest.raises(WaveError):
        read_wrdata(write(tmp_path, text), ["v(a)", "i(vdd)"])


def test_missing_column_or_file_fails(tmp_path):
    with pytest.raises(WaveError):
        read_wrdata(write(tmp_path, GOOD), ["v(b)"])
    with pytest.raises(WaveError):
        read_wrdata(tmp_path / "absent.dat", ["v(a)"])


def test_crossings_by_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert crossings(time, wave, 0.25, rising=True) == pytest.approx([0.25])
    assert crossings(time, wave, 0.25, rising=False) == pytest.approx([2.75])


def test_sample_inside_the_record_only():
    time = np.array([0.0, 1.0])
    wave = np.array([0.0, 2.0])
    assert sample(time, wave, [0.25]) == pytest.approx([0.5])
    with pytest.raises(WaveError):
        sample(time, wave, [1.5])
