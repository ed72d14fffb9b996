# ----------------------------------------------------------------------------
# test_fingers.py  merging of extracted finger devices
# ----------------------------------------------------------------------------
import pytest

from ashdelta import fingers

EXTRACTION = """* cell, extracted by Magic
.subckt cell a b g avdd avss
X0 a g b avss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=3u l=0.45u pre_layout=0
X1 b g a avss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=3u l=0.45u pre_layout=0
X2 a g b avss sg13_hv_nmos ad=2p pd=6u as=1p ps=4u w=3u l=0.45u pre_layout=0
X3 a g b avss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=3u l=1u pre_layout=0
X4 a a a avdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.4u pre_layout=0
X5 a b cap_cmim l=18.3u w=18.3u
Cw0 a b 1.5e-15
.ends cell"""


def test_parallel_fingers_merge_in_either_orientation():
    lines = fingers.merge(EXTRACTION.splitlines())
    mos = [line for line in lines if "sg13_hv" in line]
    assert len(mos) == 3
    merged = mos[0].split()
    assert merged[1:6] == ["a", "g", "b", "avss", "sg13_hv_nmos"]
    values = dict(word.split("=") for word in merged[6:])
    assert fingers.number(values["w"]) == pytest.approx(9e-6)
    assert values["ng"] == "3"
    assert fingers.number(values["ad"]) == pytest.approx(4e-12)
    assert fingers.number(values["as"]) == pytest.approx(4e-12)
    assert fingers.number(values["ps"]) == pytest.approx(14e-6)
    assert values["l"] == "0.45u"


def test_other_lengths_dummies_and_capacitors_stay():
    lines = fingers.merge(EXTRACTION.splitlines())
    assert any(" l=1u " in line and "ng=1" in line for line in lines)
    assert any(line.startswith("X4 a a a avdd") for line in lines)
    assert "X5 a b cap_cmim l=18.3u w=18.3u" in lines
    assert "Cw0 a b 1.5e-15" in lines
    assert lines[-1] == ".ends cell"


def test_garbled_extraction_fails():
    with pytest.raises(fingers.FingerError):
        fingers.merge(EXTRACTION.splitlines()[:-1])
    broken = EXTRACTION.replace("w=3u l=0.45u pre_layout=0\nX1", "l=0.45u pre_layout=0\nX1")
    with pytest.raises(fingers.FingerError):
        fingers.merge(broken.splitlines())
    with pytest.raises(fingers.FingerError):
        fingers.number("three")
