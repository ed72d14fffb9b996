# ----------------------------------------------------------------------------
# test_crossings.py  crossings table from signoff sim logs
# ----------------------------------------------------------------------------
import pytest

from ashdelta import crossings

MET = """\
ota1 slow_hot: cmc_level=0.75, gain_db=63.894, pm_deg=85.934, ugf_mhz=90.1
row ota1_gain, met on the schematic: 63.89435 dB (at least 60) at slow_hot
row ota1_phase_margin, met on the schematic: 85.9342 deg (at least 60) at slow_hot
Not a sign-off. Schematic of ota1, cmfb, tgate; runs in build/crossings/ota1/slow_hot/spec
exit status 0
"""

MISSED = """\
cmfb1 fast_wcs: recover_ns=95.2, kick_mv=105.8
row cmfb1_recovery, missed on the schematic: 95.2 ns (at most 90) at fast_wcs
exit status 1
"""

VOID = """\
ota2 slow_cold_3v6: ngspice: Error: no assignment found.; see run.log
row ota2_phase_margin, not measured: 1 of 1 runs gave no value: at slow_cold_3v6, ngspice: Error
exit status 1
"""

CONFIG = """\
include = "signoff/ashdelta.toml"

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 3.0
temp = 105
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {dvdd = 1.08}

[[corner]]
name = "fast_wcs"
process = "ff"
vdd = 3.6
temp = 105
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {dvdd = 1.32}
"""


# parsing
def test_met_rows_and_figures():
    run = crossings.parse_log(MET, "ota1", "slow_hot")
    assert run["exit"] == 0 and run["error"] is None
    assert run["figures"] == [("", {"cmc_level": "0.75", "gain_db": "63.894", "pm_deg": "85.934",
                                     "ugf_mhz": "90.1"})]
    assert run["rows"][0] == ("ota1_gain", "63.89435 dB", "at least 60", "met on the schematic", "slow_hot")
    assert run["rows"][1][0] == "ota1_phase_margin"


def test_missed_row_keeps_its_figure():
    run = crossings.parse_log(MISSED, "cmfb1", "fast_wcs")
    assert run["exit"] == 1
    assert run["rows"] == [("cmfb1_recovery", "95.2 ns", "at most 90", "missed on the schematic", "fast_wcs")]


def test_void_run_gives_its_error():
    run = crossings.parse_log(VOID, "ota2", "slow_cold_3v6")
    assert run["figures"] == []
    assert run["error"].startswith("ngspice: Error")
    assert run["rows"][0][3] == "not measured"


def test_sweep_gives_a_line_for_each_condition():
    log = ("lsup slow_hot dvdd=1.08 vdd=3.0: flips=1, delay_ns=1.49\n"
           "lsup slow_hot dvdd=1.32 vdd=3.6: flips=1, delay_ns=0.95\n"
           "row lsup_delay, met on the schematic: 1.49 ns (at most 10) at slow_hot dvdd=1.08 vdd=3.0; "
           "2 values from 0.95 to 1.49\n"
           "exit status 0\n")
    run = crossings.parse_log(log, "lsup", "slow_hot")
    assert [condition for condition, _ in run["figures"]] == ["dvdd=1.08 vdd=3.0", "dvdd=1.32 vdd=3.6"]
    assert run["figures"][1][1]["delay_ns"] == "0.95"
    assert run["rows"][0][1:3] == ("1.49 ns", "at most 10")
    text = crossings.main_figures(run["figures"])
    assert text == "dvdd=1.08 vdd=3.0: flips 1, delay_ns 1.49; dvdd=1.32 vdd=3.6: flips 1, delay_ns 0.95"


def test_other_bench_line_is_not_taken():
    with pytest.raises(crossings.LogError):
        crossings.parse_log(MET, "ota2", "slow_hot")


def test_log_without_exit_status_fails():
    with pytest.raises(crossings.LogError):
        crossings.parse_log(MET.replace("exit status 0\n", ""), "ota1", "slow_hot")


def test_garbled_log_fails():
    with pytest.raises(crossings.LogError):
        crossings.parse_log("exit status 0\n", "ota1", "slow_hot")


# table
def test_table_counts_and_lists_runs_not_done(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    folder = tmp_path / "runs"
    (folder / "ota1").mkdir(parents=True)
    (folder / "ota1" / "slow_hot.log").write_text(MET)
    (folder / "cmfb1").mkdir()
    (folder / "cmfb1" / "fast_wcs.log").write_text(MISSED)
    (folder / "ota2").mkdir()
    (folder / "ota2" / "slow_cold_3v6.log").write_text(VOID)
    (folder / "ota2" / "fast_wcs.log.part").write_text("ota2 fast_wcs")
    output = tmp_path / "crossings.rst"
    crossings.write(folder, output, "make crossings-blocks", config)
    text = output.read_text()

    words = " ".join(text.split())
    assert "3 verdicts: 2 met, 1 missed and 0 without a value." in words
    assert "cmfb1 fast_wcs cmfb1_recovery 95.2 ns at most 90 missed on the schematic" in words
    assert "ota2 fast_wcs did not finish" in words
    assert "wakeup slow_hot not run yet" in words
    assert "``make crossings-blocks``" in text
    # slow_cold_3v6 is no crossing of this configuration, so its log is not read
    assert "slow_cold_3v6" not in text


def test_config_without_crossings_fails(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text('include = "signoff/ashdelta.toml"\n')
    with pytest.raises(crossings.LogError):
        crossings.write(tmp_path, tmp_path / "out.rst", "make crossings", config)


# reference source impedance
def wakeup_log(cmean, condition=""):
    where = f"tt {condition}".strip()
    return (f"wakeup {where}: valid_us=6.5318, cmean={cmean}, active_mw=2.31\n"
            f"row corrected_mean, met on the schematic: {cmean} (at least 0.28, at most 0.32) at {where}\n"
            "exit status 0\n")


def reference_folder(tmp_path, typical, high=None):
    folder = tmp_path / "runs"
    (folder / "wakeup").mkdir(parents=True)
    (folder / "wakeup" / "tt.log").write_text(wakeup_log(typical))
    if high is not None:
        (folder / "wakeup" / "tt_ref_1k.log").write_text(wakeup_log(high, "ref_resistance=1000.0"))
    return folder


def reference_runs(folder):
    return {(bench, name): crossings.read_run(folder, bench, name, crossing)
            for bench, name, crossing in crossings.REFERENCE_RUNS}


def test_reference_case_met(tmp_path):
    folder = reference_folder(tmp_path, 0.3058, 0.3042)
    low_ohm, high_ohm, difference, verdict = crossings.reference_case(reference_runs(folder))
    assert (low_ohm, high_ohm) == (0.3058, 0.3042)
    assert difference == pytest.approx(-0.0016)
    assert verdict == "met on the schematic"


@pytest.mark.parametrize("high", [0.3030, 0.3084])
def test_reference_case_missed_either_way(tmp_path, high):
    folder = reference_folder(tmp_path, 0.3058, high)
    assert crossings.reference_case(reference_runs(folder))[3] == "missed on the schematic"


def test_reference_case_in_the_table(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    folder = reference_folder(tmp_path, 0.3058, 0.3042)
    output = tmp_path / "crossings.rst"
    crossings.write(folder, output, "make crossings-wakeup", config)
    words = " ".join(output.read_text().split())
    assert "0.3058 0.3042 -0.001600 0.002 met on the schematic" in words
    assert "wakeup tt_ref_1k corrected_mean 0.3042 at least 0.28, at most 0.32 met on the schematic" in words


def test_missing_reference_run_fails(tmp_path):
    folder = reference_folder(tmp_path, 0.3058)
    with pytest.raises(crossings.LogError, match="tt_ref_1k run: not run yet"):
        crossings.reference_case(reference_runs(folder))

    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    output = tmp_path / "crossings.rst"
    crossings.write(folder, output, "make crossings-wakeup", config)
    words = " ".join(output.read_text().split())
    assert "0.002 not judged, the tt_ref_1k run: not run yet" in words
    assert "wakeup tt_ref_1k not run yet" in words


def test_reference_run_without_cmean_fails(tmp_path):
    folder = reference_folder(tmp_path, 0.3058, 0.3042)
    (folder / "wakeup" / "tt_ref_1k.log").write_text(
        "wakeup tt ref_resistance=1000.0: valid_us=6.5318\nexit status 1\n")
    with pytest.raises(crossings.LogError, match="no cmean"):
        crossings.reference_case(reference_runs(folder))
