import pytest

from ixcor import characterise, decks
from ixcor.corners import Corner
from ixcor.header import read_header
from ixcor.run import run_all, run_deck

CORNER = Corner("TT", 1.8, 25)
BIT = decks.Bit(127, 63)
SLEW = 0.005
LOAD = 0.00689


@pytest.fixture(scope="module")
def two_steps(tmp_path_factory):
    """The far cell's read at the deck's own time step and at a four times smaller one."""
    header = read_header(characterise.shipped_liberty())
    lines, _, _ = decks.reduced_lines(BIT)
    coarse = characterise.read_timing(CORNER)
    fine = decks.Timing(coarse.warm, coarse.high, coarse.low, coarse.max_step / 4)
    folder = tmp_path_factory.mktemp("steps")

    def job(timing, name):
        def run():
            outcome = run_deck(decks.read_deck(BIT, CORNER, SLEW, LOAD, timing, lines=lines), folder / name)
            return characterise.measure_read(outcome.raw, BIT, CORNER, SLEW, LOAD, timing, header)
        return run

    return run_all([job(coarse, "coarse"), job(fine, "fine")], characterise.PER_RUN_MB, label="step check")


def test_delay_agrees_with_a_four_times_smaller_step(two_steps):
    coarse, fine = two_steps
    assert coarse["access"] == pytest.approx(fine["access"], rel=0.02)
    assert coarse["fall_delay"] == pytest.approx(fine["fall_delay"], rel=0.02)


def test_transition_agrees_with_a_four_times_smaller_step(two_steps):
    coarse, fine = two_steps
    assert coarse["rise_transition"] == pytest.approx(fine["rise_transition"], rel=0.02)
    assert coarse["fall_transition"] == pytest.approx(fine["fall_transition"], rel=0.02)


def test_edges_agree(two_steps):
    coarse, fine = two_steps
    assert coarse["fall_edge"] == fine["fall_edge"] == "rising_edge"
    assert coarse["access"] > 0 and coarse["fall_delay"] > 0


def test_read_deck_holds_the_two_cells_and_the_sense_amplifier():
    text = decks.read_deck(BIT, CORNER, SLEW, LOAD)
    for path in ("xbit_r127_c63.x3", "xbit_r127_c62.x3", "xsa_d31.x1008", "xxmux63.xmux_tx1"):
        assert f"$ xbank0." in text and path in text
    assert "cload dout0_31 0 0.00689p" in text


def test_port_1_deck_drives_port_1_and_holds_port_0_idle():
    bit = decks.Bit(0, 0, 1)
    text = decks.read_deck(bit, CORNER, SLEW, LOAD)
    assert "vclk clk1 0 pwl(" in text and "vcsb csb1 0 0" in text
    assert "web0" not in text.split(".ic")[0].split("cload")[0]
    assert "xsa_d0.x1008" in text and "xport_data1" in text
    assert "xbank0.wl_0_" not in text
    assert "cload dout1_0 0 0.00689p" in text
