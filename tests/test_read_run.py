import importlib.util
import json
from pathlib import Path
from types import SimpleNamespace

import pytest
from synthetic import write_waves

from ixcor import reference
from ixcor.corners import parse_corner
from ixcor.raw import RawError, read_raw

SCRIPT = Path(__file__).parent / "cases" / "read_run.py"
spec = importlib.util.spec_from_file_location("read_run", SCRIPT)
read_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(read_run)

CORNER = parse_corner("TT_1p8V_100C")
VDD = 1.8
SLEW = 0.005
READS = 9
HEADER = SimpleNamespace(slew_derate=1.0, thresholds={
    "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50, "output_threshold_pct_rise": 50,
    "output_threshold_pct_fall": 50, "slew_lower_threshold_pct_rise": 10, "slew_upper_threshold_pct_rise": 90,
    "slew_lower_threshold_pct_fall": 10, "slew_upper_threshold_pct_fall": 90})


def _waves(partner=read_run.PARTNER, delay=None, ramp=None, word0=read_run.ONES):
    """A run of reads: each read's data 3 ns after its falling edge, each 1 reset `delay(bit)` after the next
    rising edge's start in a straight ramp of `ramp(bit)`."""
    delay = delay or (lambda bit: 1.4)
    ramp = ramp or (lambda bit: 0.25)
    rises, falls, stop = read_run.clock_edges(3.0, 4.9, 4.9, SLEW, READS)
    edge = SLEW / 0.8
    clock = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        clock += [(rise, 0.0), (rise + edge, VDD), (fall, VDD), (fall + edge, 0.0)]
    clock.append((stop, 0.0))
    waves = {"v(clk1)": clock}
    for bit in range(32):
        level, wave = 0.0, [(0.0, 0.0)]
        for read in range(READS):
            # every 1 resets at the next rising edge, and a read of 1 rises after the falling edge
            if level:
                start = rises[read] + edge / 2 + delay(bit) - ramp(bit) / 2
                wave += [(start, VDD), (start + ramp(bit), 0.0)]
            level = VDD * (read_run.word(read, partner, word0) >> bit & 1)
            if level:
                start = falls[read] + 3.0
                wave += [(start, 0.0), (start + 0.05, VDD)]
        wave.append((stop, level))
        waves[f"v(dout1_{bit})"] = wave
    return waves, stop


def _measure(tmp_path, waves, stop):
    raw = read_raw(write_waves(tmp_path / "run.raw", waves, stop))
    return read_run.measure(raw, CORNER, HEADER, SLEW, READS)


def test_each_reset_after_a_read_of_one_is_taken_at_the_next_rising_edge(tmp_path):
    ones = _measure(tmp_path, *_waves())
    assert [entry["read"] for entry in ones] == [1, 3, 5, 7]
    far = ones[-1]["bits"]["0"]
    assert far["cell_fall"] == pytest.approx(1.4, abs=2e-3)
    assert far["fall_transition"] == pytest.approx(0.8 * 0.25, abs=2e-3)


def test_the_bus_value_is_the_fastest_bit_of_each_pattern_in_either_order(tmp_path):
    for slow, fast in ((0, 1), (1, 0)):
        ramps = {slow: 0.40, fast: 0.30}
        ones = _measure(tmp_path, *_waves(ramp=lambda bit: ramps.get(bit, 0.5)))
        row = read_run.summary(ones)[0]
        assert row["alternating_fall_transition"] == pytest.approx(0.8 * 0.30, abs=2e-3)
        assert row["alternating_fall_transition_max"] == pytest.approx(0.8 * 0.5, abs=2e-3)
        assert row["repeated_fall_transition"] == pytest.approx(0.8 * 0.5, abs=2e-3)


def test_a_read_with_wrong_data_fails(tmp_path):
    waves, stop = _waves()
    # bit 4 of the partner word holds 1, so a 0 read there is wrong
    waves["v(dout1_4)"] = [(0.0, 0.0), (stop, 0.0)]
    with pytest.raises(read_run.RunError, match="read 0 bit 4"):
        _measure(tmp_path, waves, stop)


def test_a_reset_after_the_falling_edge_fails(tmp_path):
    waves, stop = _waves(partner=0, delay=lambda bit: 5.5 if bit == 2 else 1.4)
    raw = read_raw(write_waves(tmp_path / "run.raw", waves, stop))
    with pytest.raises(read_run.RunError):
        read_run.measure(raw, CORNER, HEADER, SLEW, READS, partner=0)


def test_a_missing_bit_fails(tmp_path):
    waves, stop = _waves()
    del waves["v(dout1_9)"]
    with pytest.raises(RawError, match="dout1_9"):
        _measure(tmp_path, waves, stop)


def _latch_waves(peaks=(1.85, 1.90)):
    """The select line rising from 0 at 10.0 ns to 1.6 V at 11.0 ns, then two peaks, the sense enable falling
    from 1.8 V at 10.9 ns to 0 at 11.1 ns, and dint_bar rising from 0 at 11.0 ns to 1.2 V at 11.5 ns."""
    return {"v(x0.xbank0.sel1_1)": [(0.0, 0.0), (10.0, 0.0), (11.0, 1.6), (11.2, peaks[0]), (11.4, 1.6),
                                    (11.6, peaks[1]), (11.8, 1.6), (20.0, 1.6)],
            "v(x0.s_en1)": [(0.0, 1.8), (10.9, 1.8), (11.1, 0.0), (20.0, 0.0)],
            f"v({read_run.LATCH})": [(0.0, 0.0), (11.0, 0.0), (11.5, 1.2), (20.0, 1.2)]}


def test_the_latch_probe_gives_the_hand_values_and_the_highest_select_in_either_order(tmp_path):
    for peaks in ((1.85, 1.90), (1.90, 1.85)):
        raw = read_raw(write_waves(tmp_path / "latch.raw", _latch_waves(peaks), 20.0))
        probe = read_run.latch_probe(raw, CORNER, 10.0)
        assert probe["select_08"] == pytest.approx(0.8 * 1.6, abs=1e-6)
        assert probe["select_peak"] == pytest.approx(1.90, abs=1e-6)
        assert probe["sense_fall"] == pytest.approx(1.0, abs=1e-6)
        assert probe["dint_bar_20"] == pytest.approx(1.2, abs=1e-6)
    # the peak at 11.6 ns lies just past the 2 ns after an edge at 9.5 ns
    raw = read_raw(write_waves(tmp_path / "latch.raw", _latch_waves((1.85, 1.90)), 20.0))
    assert read_run.latch_probe(raw, CORNER, 9.5)["select_peak"] == pytest.approx(1.85, abs=1e-6)


def test_the_latch_probe_fails_without_the_sense_enable_or_after_the_run(tmp_path):
    waves = _latch_waves()
    del waves["v(x0.s_en1)"]
    raw = read_raw(write_waves(tmp_path / "latch.raw", waves, 20.0))
    with pytest.raises(RawError, match="s_en1"):
        read_run.latch_probe(raw, CORNER, 10.0)
    raw = read_raw(write_waves(tmp_path / "latch.raw", _latch_waves(), 20.0))
    with pytest.raises(read_run.RunError, match="no time point"):
        read_run.latch_probe(raw, CORNER, 20.5)


def test_only_the_bits_that_hold_1_at_address_0_reset_and_the_others_are_split_by_their_partner(tmp_path):
    # 0x0f0f0f0f at address 0 and 0xf0f0f0f0 at address 1: the low nibbles go from 1 to 0, the high ones from 0 to 1
    waves, stop = _waves(partner=0xF0F0F0F0, word0=0x0F0F0F0F, ramp=lambda bit: 0.2 + bit / 100)
    raw = read_raw(write_waves(tmp_path / "run.raw", waves, stop))
    ones = read_run.measure(raw, CORNER, HEADER, SLEW, READS, partner=0xF0F0F0F0, word0=0x0F0F0F0F)
    assert sorted(map(int, ones[0]["bits"])) == [b for b in range(32) if 0x0F0F0F0F >> b & 1]
    row = read_run.summary(ones, 0xF0F0F0F0)[0]
    assert row["alternating_fall_transition"] == pytest.approx(0.8 * 0.20, abs=2e-3)
    assert row["alternating_fall_transition_max"] == pytest.approx(0.8 * 0.47, abs=2e-3)
    assert "repeated_fall_transition" not in row
    assert read_run.history(0xF0F0F0F0, 0x0F0F0F0F) == {"1 to 0": 16, "1 to 1": 0, "0 to 1": 16, "0 to 0": 0}
    assert read_run.history(0x00000000, 0x0F0F0F0F) == {"1 to 0": 16, "1 to 1": 0, "0 to 1": 0, "0 to 0": 16}


def test_a_bit_that_should_read_0_at_address_0_and_reads_1_fails(tmp_path):
    waves, stop = _waves(partner=0xF0F0F0F0)
    raw = read_raw(write_waves(tmp_path / "run.raw", waves, stop))
    with pytest.raises(read_run.RunError, match="read 1 bit 4"):
        read_run.measure(raw, CORNER, HEADER, SLEW, READS, partner=0xF0F0F0F0, word0=0x0F0F0F0F)


@pytest.mark.parametrize("text, words", [("0f0f0f0f/f0f0f0f0", (0x0F0F0F0F, 0xF0F0F0F0)),
                                         ("ffffffff/00000000", (0xFFFFFFFF, 0))])
def test_a_word_pair_is_read_in_hex(text, words):
    assert read_run.word_pair(text) == words


@pytest.mark.parametrize("text, words", [("0f0f0f0f", "two hex words"), ("0f0f0f0f/zz", "two hex words"),
                                         ("1ffffffff/0", "fit in 32 bits"), ("0f0f0f0e/0", "far bit 0"),
                                         ("ffffffff/00000001", "far bit 0")])
def test_a_garbled_word_pair_fails(text, words):
    with pytest.raises(read_run.argparse.ArgumentTypeError, match=words):
        read_run.word_pair(text)


def test_the_deck_states_the_words_on_row_0_and_0_on_the_other_live_rows(tmp_path):
    netlist = tmp_path / "macro.sp"
    netlist.write_text(f".subckt {read_run.decks.MACRO} vccd1 vssd1\nrw1 xbank0.bl_1_0 xbank0.bl_1_0_s1 1\n.ends\n")
    text = read_run.deck_text(CORNER, tmp_path / "header.spice", netlist, ["vccd1", "vssd1"], SLEW, 0.00689, READS,
                              read_run.step.READ, 4.9, 4.9, partner=0xF0F0F0F0, word0=0x0F0F0F0F,
                              rows=(0, 1, 126, 127), title="four rows")
    initial = next(line for line in text.splitlines() if line.startswith(".ic "))
    cell = "v(x0.xbank0.xbitcell_array.xbitcell_array.xbit_r{}_c{}.q)={:g}"
    # bit 0: 1 at address 0 (column 0), 0 at address 1 (column 1); bit 4 the other way round
    for row, column, level in ((0, 0, 1.8), (0, 1, 0), (0, 8, 0), (0, 9, 1.8), (1, 0, 0), (126, 9, 0), (127, 63, 0)):
        assert cell.format(row, column, level) in initial
    assert "xbit_r2_c" not in initial
    assert text.splitlines()[0] == "* ixcor run of reads on port 1 of four rows, TT_1p8V_100C"


def _decks(monkeypatch, falls, edge="rising_edge", wrong=None):
    """A stand-in run_read whose figures come from falls[(label, others)] = (cell_fall, fall_transition)."""
    def run_read(bit, corner, slew, load, timing, header, folder, lines=None, start="held", others="ones"):
        cell_fall, fall_transition = falls[bit.label, others]
        figures = dict(access=3.0, rise_transition=0.5, fall_edge=edge, fall_delay=cell_fall,
                       fall_transition=fall_transition, time3=4.0, points=10)
        return figures, wrong, None
    monkeypatch.setattr(read_run.chz, "run_read", run_read)


@pytest.mark.parametrize("far_fast", [True, False])
def test_the_decks_bus_value_is_the_fastest_of_the_far_and_near_bits_in_either_order(tmp_path, monkeypatch, far_fast):
    fast, slow = (0.40, 1.50), (0.45, 1.40)
    _decks(monkeypatch, {("p1_r0_c0", "switching"): fast if far_fast else slow,
                         ("p1_r127_c63", "switching"): slow if far_fast else fast})
    bus = read_run.deck_bus(CORNER, SLEW, 0.02756, tmp_path, "switching")
    assert (bus["cell_fall"], bus["fall_transition"]) == (0.40, 1.40)
    assert sorted(bus["bits"]) == ["p1_r0_c0", "p1_r127_c63"]


def test_a_deck_that_reads_wrong_data_or_resets_on_the_falling_edge_fails(tmp_path, monkeypatch):
    falls = {("p1_r0_c0", "ones"): (1.6, 0.5), ("p1_r127_c63", "ones"): (1.7, 0.6)}
    _decks(monkeypatch, falls, wrong="dout after the read of 1 is 0.000 V")
    with pytest.raises(read_run.RunError, match="read wrong data: dout after the read of 1"):
        read_run.deck_bus(CORNER, SLEW, 0.02756, tmp_path, "ones")
    _decks(monkeypatch, falls, edge="falling_edge")
    with pytest.raises(read_run.RunError, match="resets on the falling_edge"):
        read_run.deck_bus(CORNER, SLEW, 0.02756, tmp_path, "ones")


def test_the_four_row_report_gives_each_decks_error_against_the_fastest_alternating_bit():
    row = dict(read=5, access=3.76, time3=4.05, alternating_cell_fall=1.60, alternating_fall_transition=0.50,
               far_cell_fall=1.60, far_fall_transition=0.50)
    decks = {"ones": dict(cell_fall=1.68, fall_transition=0.55, bits={"p1_r0_c0": dict(cell_fall=1.68,
                                                                                        fall_transition=0.55)}),
             "switching": dict(cell_fall=1.56, fall_transition=0.45, bits={"p1_r0_c0": dict(cell_fall=1.56,
                                                                                            fall_transition=0.45)}),
             "switching_plain": dict(cell_fall=1.64, fall_transition=0.48, bits={"p1_r0_c0": dict(cell_fall=1.64,
                                                                                                  fall_transition=0.48)})}
    result = dict(corner="TT_1p8V_100C", run="made-up", reads=7, high=4.9, word0=0x0F0F0F0F, partner=0xF0F0F0F0,
                  slew=SLEW, load=0.02756, policy="read", options="o", max_step=0.005, points=1, core_seconds=1.0,
                  rows=[row], decks=decks,
                  latch=dict(select_08=1.2, select_peak=1.8, sense_fall=0.96, dint_bar_20=1.2))
    text = read_run.report_text([result], "unused.lib", "four_rows")
    assert "1 to 0: 16, 1 to 1: 0, 0 to 1: 16, 0 to 0: 0" in text
    # (1.68 - 1.60) / 1.60 = +5.0 %, -2.5 %, +2.5 %; (0.55 - 0.50) / 0.50 = +10.0 %, -10.0 %, -4.0 %
    line = next(line for line in text.splitlines() if line.startswith("  5 "))
    assert "(+5.0, -2.5, +2.5 %)" in line and "(+10.0, -10.0, -4.0 %)" in line
    assert "reset decks (the other bits switch from 0 to 1): cell_fall 1.5600, fall_transition 0.4500" in text


def test_the_decks_run_once_a_point_and_fill_every_record_there(tmp_path, monkeypatch):
    calls = []

    def deck_bus(corner, slew, load, folder, name):
        calls.append((slew, load, name))
        return dict(cell_fall=slew + load, fall_transition=load, bits={})

    monkeypatch.setattr(read_run, "deck_bus", deck_bus)
    done = {name: dict(cell_fall=9.0, fall_transition=9.0, bits={}) for name in read_run.DECKS}
    records = [(tmp_path / "a.json", dict(slew=0.005, load=0.02756)), (tmp_path / "b.json", dict(slew=0.005, load=0.02756)),
               (tmp_path / "c.json", dict(slew=0.005, load=0.015)), (tmp_path / "d.json", dict(slew=0.04, load=0.015,
                                                                                              decks=dict(done)))]
    read_run.with_decks(records, CORNER, tmp_path, 2)
    assert sorted(calls) == sorted((0.005, load, name) for load in (0.015, 0.02756) for name in read_run.DECKS)
    assert records[1][1]["decks"]["switching"]["fall_transition"] == 0.02756
    assert records[2][1]["decks"]["ones"]["fall_transition"] == 0.015
    assert records[3][1]["decks"] == done
    assert (tmp_path / "c.json").exists()


@pytest.mark.parametrize("state, same_deck, raw, found", [("finished", True, True, True), ("failed", True, True, False),
                                                          ("running", True, True, False),
                                                          ("finished", False, True, False),
                                                          ("finished", True, False, False)])
def test_a_finished_run_without_a_record_is_measured_again_not_run(tmp_path, state, same_deck, raw, found):
    (tmp_path / "read.sp").write_text("deck" if same_deck else "another deck")
    if raw:
        (tmp_path / "read.raw").write_bytes(b"raw")
    (tmp_path / "progress.json").write_text(json.dumps(dict(state=state, reached_ns=71.7, stop_ns=None,
                                                            core_seconds=6260.5, peak_mb=2882.2,
                                                            history=[[60.0, 1.0, 59.0], [6314.7, 71.7, 6260.5]])))
    run = read_run.finished_run(tmp_path, "deck")
    if not found:
        assert run is None
        return
    assert (run.raw, run.core_seconds, run.peak_mb, run.wall_seconds) == (tmp_path / "read.raw", 6260.5, 2882.2,
                                                                          6314.7)


def test_no_progress_file_means_no_finished_run(tmp_path):
    (tmp_path / "read.sp").write_text("deck")
    (tmp_path / "read.raw").write_bytes(b"raw")
    assert read_run.finished_run(tmp_path, "deck") is None


def test_a_garbled_progress_file_of_a_finished_looking_run_fails(tmp_path):
    (tmp_path / "read.sp").write_text("deck")
    (tmp_path / "read.raw").write_bytes(b"raw")
    (tmp_path / "progress.json").write_text('{"state": "finished"')
    with pytest.raises(reference.ReferenceError, match="cannot read the run's progress"):
        read_run.finished_run(tmp_path, "deck")
