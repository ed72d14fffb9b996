# ----------------------------------------------------------------------------
# test_area.py  device footprints and the hierarchy walk
# ----------------------------------------------------------------------------
import json

import pytest

from ashdelta import area

NETLIST = """* two levels
.subckt leaf a b avss
xn a b avss avss sg13_hv_nmos w=4u l=1u ng=2
xc a b cap_cmim w=10u
+ l=5u
.ends leaf
.subckt top a b avss
x1 a b avss leaf
x2 a b avss leaf
xr a b avss rppd w=1u l=9u b=0 $ 9 squares
c1 a avss 10f
.ends top
"""


def write(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    return area.read_subcircuits([path])


def test_footprints_of_known_devices():
    assert area.footprint("sg13_hv_nmos", {"w": "4u", "l": "1u", "ng": "2"}) == pytest.approx(2 * 4 * 2.6)
    assert area.footprint("cap_cmim", {"w": "10u", "l": "5u"}) == pytest.approx(13 * 8)
    assert area.footprint("rppd", {"w": "1u", "l": "9u"}) == pytest.approx(2 * 10)
    assert area.micrometres("0.45u") == pytest.approx(0.45)
    assert area.micrometres("2e-6") == pytest.approx(2.0)


def test_hierarchy_counts_each_instance(tmp_path):
    subcircuits = write(tmp_path)
    leaf = 2 * 4 * 2.6 + 13 * 8
    assert area.device_area("leaf", subcircuits) == pytest.approx(leaf)
    assert area.device_area("top", subcircuits) == pytest.approx(2 * leaf + 20)
    assert area.estimate("top", subcircuits, {"leaf": 500.0}, 3.0) == pytest.approx(1000 + 60)


def test_unknown_model_and_bad_length_fail(tmp_path):
    with pytest.raises(area.AreaError):
        area.footprint("nokit_nmos", {"w": "1u", "l": "1u"})
    with pytest.raises(area.AreaError):
        area.micrometres("wide")
    with pytest.raises(area.AreaError):
        area.device_area("missing", write(tmp_path))
    with pytest.raises(area.AreaError):
        area.read_subcircuits([tmp_path / "absent.spice"])


def test_sequencer_area_from_the_synthesis_log():
    log = "   Chip area for module '\\wake_seq': 702.172800\n"
    assert area.cell_area(log) == pytest.approx(702.1728)
    with pytest.raises(area.AreaError):
        area.cell_area("   Chip area for module '\\other': 5.0\n")


def report(tmp_path, name, figures):
    path = tmp_path / f"{name}.json"
    path.write_text(json.dumps({"figures": figures}))
    return path


def test_drawn_areas_from_several_reports(tmp_path):
    first = report(tmp_path, "int1", {"int1.area_um2": 39141, "ota1.area_um2": 4782.7,
                                      "cmfb.area_um2": 3609.9, "tgate.area_um2": 85.41, "int1.other": 3})
    second = report(tmp_path, "int2", {"int2.area_um2": 20000.5, "ota2.area_um2": 2500, "tgate.area_um2": 85.41})
    drawn = area.drawn_areas([first, second])
    assert drawn == {"int1": 39141.0, "ota1": 4782.7, "cmfb": 3609.9, "tgate": 85.41,
                     "int2": 20000.5, "ota2": 2500.0}
    assert area.drawn_areas([second, first]) == drawn


def test_reports_that_disagree_fail(tmp_path):
    first = report(tmp_path, "int1", {"int1.area_um2": 39141, "ota1.area_um2": 4782.7,
                                      "cmfb.area_um2": 3609.9, "tgate.area_um2": 85.41})
    second = report(tmp_path, "int2", {"int1.area_um2": 43797, "int2.area_um2": 20000.5})
    with pytest.raises(area.AreaError):
        area.drawn_areas([first, second])
    with pytest.raises(area.AreaError):
        area.drawn_areas([second, first])


def test_missing_or_garbled_report_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{figures")
    with pytest.raises(area.AreaError):
        area.drawn_areas([garbled])
    with pytest.raises(area.AreaError):
        area.drawn_areas([tmp_path / "absent.json"])
    no_cmfb = report(tmp_path, "int1", {"int1.area_um2": 39141, "ota1.area_um2": 4782.7, "tgate.area_um2": 85.41})
    with pytest.raises(area.AreaError):
        area.drawn_areas([no_cmfb])
