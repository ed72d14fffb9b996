# ----------------------------------------------------------------------------
# wakeup_bench.py  whole-circuit wake-up with the model's corrected mean
# ----------------------------------------------------------------------------
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import blocks, model, wakeup_post
from .waves import WaveError

DECK = "benches/wakeup.spice"
IMAGE = "build/wake_seq.vvp"
INPUT = 0.3
SEED = 1


def to_valid(later_cycles=0, sequencer=model.SEQUENCER):
    """Clock cycles from the release to VALID's falling CLK edge, plus later_cycles."""
    reset_cycles, run_cycles = model.sequencer_counts(sequencer)
    return 2 + reset_cycles + run_cycles + later_cycles


def compose(folder, header, netlist, later_cycles=0):
    """The whole-circuit deck of one corner, with the run's own sequencer image.

    The run lasts until 65 cycles after the VALID that comes later_cycles
    after the first.
    """
    # The run gets its own copy of the sequencer image, which d_cosim loads.
    # ngspice lowers the case of the model's strings, so an absolute path
    # with capitals (as mktemp makes) is not found. ngspice starts in the run
    # folder, so the image is named there without a path.
    image = Path(folder) / "wake_seq.vvp"
    shutil.copyfile(blocks.ROOT / IMAGE, image)
    deck = blocks.compose(DECK, header, netlist, blocks.LISTED, paths={f"$ROOT/{IMAGE}": image.name})

    # ngspice keeps the last value of a parameter, so this overrides the deck's own.
    lines = deck.splitlines()
    ending = max(i for i, line in enumerate(lines) if line.strip().lower() == ".end")
    lines.insert(ending, f".param to_valid = {to_valid(later_cycles)}")
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    dvdd, avdd = float(os.environ["SIGNOFF_DVDD"]), float(os.environ["SIGNOFF_VDD"])

    deck = compose(folder, header, netlist)

    # The block runs for the model go alongside the whole-circuit run.
    with ThreadPoolExecutor(max_workers=2) as pool:
        circuit = pool.submit(blocks.run_deck, "run", deck, folder, 85)
        figures = pool.submit(blocks.corner_parameters, folder, header, netlist)
        circuit.result()
        params = model.Parameters.from_blocks(figures.result())

    results = dict(wakeup_post.figures(folder, dvdd, avdd))
    predicted = model.corrected_mean(params, model.Terms(), INPUT, SEED)
    results["model_cmean"] = predicted
    results["model_error"] = predicted - results["cmean"]
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    errors = (blocks.BlockError, WaveError, KeyError, ValueError, OSError)
    sys.exit(blocks.run_command(main, "wakeup bench", errors))
