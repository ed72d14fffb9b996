# ----------------------------------------------------------------------------
# test_blocks.py  decks composed as signoff runs them
# ----------------------------------------------------------------------------
from ashdelta import blocks

DECK = "tests/cases/parameter_deck.spice"
HEADER = blocks.ROOT / "tests/cases/parameter_header.spice"


def test_header_parameter_follows_the_deck_default():
    lines = blocks.compose(DECK, HEADER, "cells.spice", []).splitlines()
    assert lines[:3] == ["parameter: a deck parameter that --at can override", f".include {HEADER}",
                         ".include cells.spice"]
    default = lines.index(".param ref_resistance = 100")
    override = lines.index(".param ref_resistance=1000.0")
    assert default < override < lines.index(".end") == len(lines) - 1
    assert ".temp 27" not in lines


def test_control_lines_stay_inside_the_control_block():
    lines = blocks.compose(DECK, HEADER, "cells.spice", [], control=["print v(out)"]).splitlines()
    assert lines.index("print v(out)") == lines.index(".endc") - 1
    assert lines.index(".param vdd=3.3") > lines.index(".endc")
