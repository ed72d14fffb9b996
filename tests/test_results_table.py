# ----------------------------------------------------------------------------
# test_results_table.py  characteristics table from signoff values
# ----------------------------------------------------------------------------
import pytest

from ashdelta import results_table


def write_values(path, extra=()):
    lines = ["row,where,value,unit,netlist"]
    for row, *_ in results_table.ROWS:
        lines.append(f"{row},tt,1.0,,schematic")
    lines += list(extra)
    path.write_text("\n".join(lines) + "\n")


def test_worst_of_each_corner(tmp_path):
    values = tmp_path / "values.csv"
    write_values(values, ["ota1_offset,tt seed 3,-0.0078,,schematic", "ota1_offset,tt seed 4,0.005,,schematic",
                          "ota1_gain,slow,63.3,dB,extracted", "ota1_gain,slow,61.0,dB,extracted",
                          "settle_x,fast,2,,schematic"])
    found = results_table.worst_by_corner(values)
    assert results_table.cell(found, "ota1_offset", "tt", 4) == "1.0000"
    assert results_table.cell(found, "ota1_gain", "slow", 1) == "61.0"
    found[("ota1_offset", "tt")] = [0.005, -0.0078]
    assert results_table.cell(found, "ota1_offset", "tt", 4) == "-0.0078"
    found[("ota1_offset", "tt")] = [-0.0078, 0.005]
    assert results_table.cell(found, "ota1_offset", "tt", 4) == "-0.0078"
    assert results_table.cell(found, "sndr", "fast", 2) == ""


def test_tables_written(tmp_path):
    values = tmp_path / "values.csv"
    write_values(values)
    readme = tmp_path / "README.md"
    readme.write_text("intro\n<!-- results start -->\nold\n<!-- results end -->\nafter\n")
    results_table.main(values, tmp_path / "results.rst", readme, "run X")
    text = readme.read_text()
    assert "old" not in text and "| sndr |" in text and text.endswith("after\n")
    assert "run X" in (tmp_path / "results.rst").read_text()


def test_missing_row_or_corner_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nsndr,tt,69.1,dB,schematic\n")
    readme = tmp_path / "README.md"
    readme.write_text("<!-- results start -->\n<!-- results end -->\n")
    with pytest.raises(SystemExit):
        results_table.main(values, tmp_path / "results.rst", readme, "run X")
    values.write_text("row,where,value,unit,netlist\nsndr,nokit,69.1,dB,schematic\n")
    with pytest.raises(SystemExit):
        results_table.worst_by_corner(values)
