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
