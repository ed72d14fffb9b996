# ----------------------------------------------------------------------------
# test_wakeup_bench.py  run length from the sequencer counts
# ----------------------------------------------------------------------------
import pytest

from ashdelta import blocks, wakeup_bench

CASES = blocks.ROOT / "tests" / "cases"


def test_cycles_to_valid_from_the_counts():
    # N_RST 16 and N_RUN 15, after the two synchroniser cycles
    assert wakeup_bench.to_valid(sequencer=CASES / "wake_seq_run15.sv") == 33
    assert wakeup_bench.to_valid(10, sequencer=CASES / "wake_seq_run15.sv") == 43


@pytest.mark.parametrize("case", ["wake_seq_garbled.sv", "wake_seq_no_run.sv", "wake_seq_commented.sv"])
def test_cycles_to_valid_need_both_counts(case):
    with pytest.raises(ValueError):
        wakeup_bench.to_valid(sequencer=CASES / case)


def test_sequencer_image_named_without_a_path(tmp_path, monkeypatch):
    # ngspice lowers the case of the d_cosim path, so capitals in the run
    # folder must not reach it
    folder = tmp_path / "Run.AbC"
    folder.mkdir()
    header = tmp_path / "header.spice"
    header.write_text(".param dvdd = 1.2\n")
    copied = []
    monkeypatch.setattr(wakeup_bench.shutil, "copyfile", lambda source, target: copied.append(target))
    deck = wakeup_bench.compose(folder, header, tmp_path / "netlist.spice")
    assert copied == [folder / "wake_seq.vvp"]
    lines = [line for line in deck.splitlines() if "sim_args" in line]
    assert len(lines) == 1
    assert 'sim_args=["wake_seq.vvp"]' in lines[0]
    assert "Run.AbC" not in lines[0]
