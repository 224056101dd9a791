"""The reset decks: the read decks with the other bits' cells on the accessed row holding the complement of the read's
cells, so that they switch from 0 to 1 where the read's bit resets."""
import re

import pytest

from ixcor import decks
from ixcor.corners import Corner
from ixcor.kit import DeckError

ARRAY = "xbank0.xbitcell_array.xbitcell_array"


def level(levels, node):
    return next(value for pattern, value in levels if re.fullmatch(pattern, node))


@pytest.mark.parametrize("bit, own, other", [(decks.Bit(127, 63, 0), 61, 60), (decks.Bit(0, 0, 1), 2, 3)])
def test_the_other_bits_hold_0_on_the_read_cells_mux_input_and_1_on_its_partners(bit, own, other):
    levels = decks.read_reduction(bit, slices=False, others="switching").levels
    row = f"{ARRAY}.xbit_r{bit.row}_c"
    assert (level(levels, f"{row}{own}.q"), level(levels, f"{row}{own}.q_bar")) == ("0", "vdd")
    assert (level(levels, f"{row}{other}.q"), level(levels, f"{row}{other}.q_bar")) == ("vdd", "0")
    # a two-digit column of the read cell's parity holds 0 too; other rows and the dummy rows keep the read decks' levels
    assert level(levels, f"{row}{own + 10 if own < 50 else own - 10}.q") == "0"
    other_row = 5
    assert level(levels, f"{ARRAY}.xbit_r{other_row}_c{own}.q") == "vdd"
    assert level(levels, f"xbank0.xbitcell_array.xdummy_row_0.xbit_r0_c{own}.q") == "vdd"
    ones = decks.read_reduction(bit, slices=False).levels
    assert level(ones, f"{row}{own}.q") == "vdd"


def test_an_unknown_history_fails():
    with pytest.raises(DeckError, match="no history 'alternate' of the other bits"):
        decks.other_levels(decks.Bit(0, 0, 1), "alternate")


def test_the_slices_of_the_reset_deck_hold_the_complement_and_merge_into_one_class():
    bit = decks.Bit(0, 0, 1)
    reduction = decks.read_reduction(bit, others="switching")
    slices, classes = reduction.fold.classes(decks.macro_devices(), reduction)
    assert {piece.data for piece in slices.values()} == {(0, 1)}
    assert len(classes) == 1 and len(classes[0].members) == 31 and not classes[0].swapped


def test_the_reset_deck_states_the_complement_and_keeps_the_read_cells():
    bit = decks.Bit(0, 0, 1)
    text = decks.read_deck(bit, Corner("TT", 1.8, 100), 0.005, 0.00689, decks.Timing(), others="switching")
    initial = " ".join(line for line in text.splitlines() if line.startswith((".ic ", ".nodeset ")))
    assert f"v({ARRAY}.xbit_r0_c0.q)=1.8" in initial
    assert f"v({ARRAY}.xbit_r0_c1.q)=0" in initial
    assert f"v({ARRAY}.xbit_r0_c2.q)=0" in initial
    assert f"v({ARRAY}.xbit_r0_c3.q)=1.8" in initial
    assert "* the other data bits' cells on row 0 hold 0 on the read cell's mux input" in text
    ones = decks.read_deck(bit, Corner("TT", 1.8, 100), 0.005, 0.00689, decks.Timing())
    assert "the other data bits' cells" not in ones
    assert f"v({ARRAY}.xbit_r0_c2.q)=1.8" in ones
