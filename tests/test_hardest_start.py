import shutil

import pytest

import synthetic
from ixcor import characterise as chz
from ixcor import decks, write
from ixcor.characterise import CharacterisationError, DeckFailure, FunctionError, measure_read
from ixcor.corners import Corner
from ixcor.decks import Bit, Timing
from ixcor.header import read_header
from ixcor.raw import RawError
from ixcor.run import Run

BIT = Bit(127, 63)
VDD = 1.8
SLEW = 0.04
RAMP = SLEW / 0.8
TIMING = Timing(1.0, 3.0, 3.0, 0.005, first_low=10.0)
RISE_0, FALL_0, RISE_1, FALL_1, RISE_2, FALL_2, STOP = TIMING.edges(SLEW)
DOUT_RISE = FALL_1 + 1.2
SPAN = 0.5


def raw_file(path, partner_low=0.05, sense=True, dout=None):
    """A read after a long first low phase; the partner's bl runs down to `partner_low` V within it."""
    dout = dout or [(0.0, 0.0), (DOUT_RISE, 0.0), (DOUT_RISE + SPAN, VDD), (RISE_2 + 0.3, VDD),
                    (RISE_2 + 0.5, 0.0), (STOP, 0.0)]
    sense_wave = [(0.0, 0.0), (FALL_1 + 0.8, 0.0), (FALL_1 + 0.85, VDD), (RISE_2 + 0.1, VDD), (RISE_2 + 0.15, 0.0)]
    if sense:
        sense_wave += [(FALL_2 + 0.8, 0.0), (FALL_2 + 0.85, VDD)]
    sense_wave.append((STOP, sense_wave[-1][1]))
    waves = {
        "v(clk0)": synthetic.clock_wave(TIMING, SLEW, VDD),
        f"v({decks.pin_name('dout0[31]')})": dout,
        "v(s_en0)": sense_wave,
        f"v({decks.storage_node(BIT)})": synthetic.level(VDD, STOP),
        f"v({decks.storage_node(BIT.partner)})": synthetic.level(0.0, STOP),
        f"v({decks.bitline(BIT.partner, 'bl')})": [(0.0, VDD), (FALL_0 + 0.5, VDD), (FALL_0 + 2.0, partner_low),
                                                    (RISE_1 + 0.5, partner_low), (RISE_1 + 1.0, VDD), (STOP, VDD)],
        f"v({decks.bitline(BIT.partner, 'br')})": synthetic.level(VDD, STOP),
        f"v({decks.bitline(BIT, 'bl')})": synthetic.level(VDD, STOP),
        f"v({decks.bitline(BIT, 'br')})": synthetic.level(VDD, STOP),
    }
    return synthetic.write_waves(path, waves, STOP)


@pytest.fixture(scope="module")
def header():
    return read_header(chz.shipped_liberty())


def measured(path, header):
    return measure_read(path, BIT, Corner("TT", VDD, 25), SLEW, 0.00689, TIMING, header)


def test_time3_runs_from_the_clock_fall_to_dout_at_ninety_percent(header, tmp_path):
    figures = measured(raw_file(tmp_path / "read.raw"), header)
    # clock through 90% a tenth into its falling ramp, dout through 90% nine tenths into its rise
    expected = DOUT_RISE + 0.9 * SPAN - (FALL_1 + 0.1 * RAMP)
    assert figures["time3"] == pytest.approx(expected, abs=1e-6)
    assert figures["access"] == pytest.approx(DOUT_RISE + 0.5 * SPAN - (FALL_1 + 0.5 * RAMP), abs=1e-6)


@pytest.mark.parametrize("low, runs_down", [(0.179, True), (0.181, False)])
def test_long_low_phase_must_run_a_bit_line_down(header, tmp_path, low, runs_down):
    path = raw_file(tmp_path / "read.raw", partner_low=low)
    if runs_down:
        measured(path, header)
    else:
        with pytest.raises(CharacterisationError, match="longer first low phase"):
            measured(path, header)


def test_missing_bit_line_fails(header, tmp_path):
    path = raw_file(tmp_path / "read.raw")
    text = path.read_bytes().replace(decks.bitline(BIT.partner, "bl").encode(), b"xbank0.bl_0_99")
    path.write_bytes(text)
    with pytest.raises(RawError, match="no variable 'xbank0.bl_0_62'"):
        measured(path, header)


def test_reset_with_a_sense_enable_that_never_comes_cannot_be_measured(header, tmp_path):
    with pytest.raises(CharacterisationError, match="s_en0 does not rise after the falling clock edge") as caught:
        measured(raw_file(tmp_path / "read.raw", sense=False), header)
    assert not isinstance(caught.value, FunctionError)


def fake_run(monkeypatch, source):
    def run_deck(text, folder):
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, folder / "deck.raw")
        return Run(folder, folder / "deck.raw", 1.0, 10.0, 1.0)
    monkeypatch.setattr(chz, "run_deck", run_deck)


def test_a_sense_enable_that_never_comes_stops_the_command(header, tmp_path, monkeypatch):
    fake_run(monkeypatch, raw_file(tmp_path / "read.raw", sense=False))
    with pytest.raises(DeckFailure, match="s_en0 does not rise") as caught:
        chz.run_read(BIT, Corner("TT", VDD, 25), SLEW, 0.00689, TIMING, header, tmp_path / "run",
                     decks.Reduced([], []))
    assert caught.value.folder == tmp_path / "run"


def test_a_sense_enable_in_time_measures(header, tmp_path, monkeypatch):
    fake_run(monkeypatch, raw_file(tmp_path / "read.raw"))
    figures, wrong, _ = chz.run_read(BIT, Corner("TT", VDD, 25), SLEW, 0.00689, TIMING, header, tmp_path / "run",
                                     decks.Reduced([], []))
    assert wrong is None and figures["fall_edge"] == "rising_edge"


# the write deck's first read runs the written cell's bl down

WRITE_CELL = decks.storage_node(BIT)
WRITE_LINE = decks.bitline(BIT, "bl")


def write_raw(path, low=None, without=None):
    """A write deck's raw file: the far cell read as 0, written to 1 and to 0; its bl runs down to `low` V
    in the first low phase."""
    ramp = 0.4
    cell = [(0.0, 0.0), (FALL_1 + 1.0, 0.0), (FALL_1 + 1.0 + ramp, VDD), (FALL_2 + 1.0, VDD),
            (FALL_2 + 1.0 + ramp, 0.0), (STOP, 0.0)]
    cells = {WRITE_CELL: cell, decks.storage_node(BIT.partner): synthetic.level(VDD, STOP),
             "xbank0.xbitcell_array.xreplica_col_0.xrbc_129.q": synthetic.level(0.0, STOP)}
    # the classes' cells: the read ones keep their 1, the written ones take the 0 with the far cell
    cells.update({node: synthetic.level(VDD, STOP) for _, node, _ in write.row_cells(BIT)[2:]})
    cells.update({node: [(0.0, VDD), (FALL_2 + 1.0, VDD), (FALL_2 + 1.0 + ramp, 0.0), (STOP, 0.0)]
                  for _, node, _ in write.written_cells(BIT)})
    if low is not None:
        cells[WRITE_LINE] = [(0.0, VDD), (FALL_0 + 0.5, VDD), (FALL_0 + 2.0, low), (RISE_1 + 0.5, low),
                             (RISE_1 + 1.0, VDD), (STOP, VDD)]
    path = synthetic.write_write_raw(path, BIT, TIMING, SLEW, VDD, cells)
    if without:
        path.write_bytes(path.read_bytes().replace(without.encode(), b"xbank0.bl_0_99"))
    return path


def measured_write(path):
    return write.measure_write(path, BIT, Corner("TT", VDD, 100), SLEW, TIMING)


def test_write_deck_saves_the_bit_lines_of_the_written_column():
    text = write.write_deck(BIT, Corner("TT", VDD, 100), SLEW, TIMING, lines=decks.Reduced([], []))
    assert "\n.save v(xbank0.bl_0_63) v(xbank0.br_0_63)\n" in text


@pytest.mark.parametrize("low, runs_down", [(0.179, True), (0.181, False)])
def test_long_low_phase_of_the_write_deck_must_run_a_bit_line_down(tmp_path, low, runs_down):
    path = write_raw(tmp_path / "write.raw", low)
    if runs_down:
        assert measured_write(path)["time1"] > 0
    else:
        with pytest.raises(CharacterisationError, match="bit lines of p0_r127_c63's column at 0.181 V") as caught:
            measured_write(path)
        assert not isinstance(caught.value, FunctionError)


def test_write_deck_whose_bit_line_stays_high_fails(tmp_path):
    path = write_raw(tmp_path / "write.raw", VDD)
    with pytest.raises(CharacterisationError, match="longer first low phase"):
        measured_write(path)


def test_write_deck_without_its_bit_line_fails(tmp_path):
    path = write_raw(tmp_path / "write.raw", without=WRITE_LINE)
    with pytest.raises(RawError, match="no variable 'xbank0.bl_0_63'"):
        measured_write(path)
