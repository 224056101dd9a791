import json

import numpy as np
import pytest

from ixcor import characterise as chz
from ixcor import decks, reference
from ixcor.corners import Corner
from ixcor.raw import RawError
from ixcor.raw import read_raw
from synthetic import clock_wave, level, write_raw, write_waves

CORNER = Corner("TT", 1.8, 100)
VDD = 1.8
BIT = decks.Bit(127, 63)
SLEW = 0.005
TIMING = decks.Timing(2.0, 5.0, 5.0, 0.01, first_low=8.0)
SENSE = "xbank0.xport_data0.xsense_amp_array0.xsa_d31"


@pytest.fixture(scope="module")
def header():
    return chz.read_header(chz.shipped_liberty())


def waves(rise=(2.75, 3.70), fall=(0.30, 0.50), read_one=True, partner_end=0.0):
    """A full run cut after the reset of the read of 1: dout rises linearly over `rise` (ns after the
    falling edge) and falls over `fall` (ns after the next rising edge), or never when `fall` is None."""
    _, fall_0, rise_1, fall_1, rise_2, fall_2, _ = TIMING.edges(SLEW)
    stop = fall_2
    dout = [(0.0, 0.0), (stop, 0.0)]
    if read_one and fall is None:
        dout = [(0.0, 0.0), (fall_1 + rise[0], 0.0), (fall_1 + rise[1], VDD), (stop, VDD)]
    elif read_one:
        dout = [(0.0, 0.0), (fall_1 + rise[0], 0.0), (fall_1 + rise[1], VDD), (rise_2 + fall[0], VDD),
                (rise_2 + fall[1], 0.0), (stop, 0.0)]
    return stop, {
        "v(clk0)": clock_wave(TIMING, SLEW, VDD),
        "v(dout0_31)": dout,
        "v(s_en0)": [(0.0, 0.0), (fall_1 + 3.5, 0.0), (fall_1 + 3.7, VDD), (rise_2 + 0.1, VDD),
                     (rise_2 + 0.2, 0.0), (stop, 0.0)],
        f"v({decks.storage_node(BIT)})": level(VDD, stop),
        f"v({decks.storage_node(BIT.partner)})": [(0.0, 0.0), (stop - 0.1, 0.0), (stop, partner_end)],
        f"v({decks.bitline(BIT.partner, 'bl')})": [(0.0, VDD), (fall_0 + 0.2, VDD), (fall_0 + 0.7, 0.0),
                                                    (rise_1 + 0.1, 0.0), (rise_1 + 0.6, VDD), (stop, VDD)],
        f"v({decks.bitline(BIT.partner, 'br')})": level(VDD, stop),
        f"v({decks.bitline(BIT, 'bl')})": level(1.70, stop),
        f"v({decks.bitline(BIT, 'br')})": [(0.0, 1.68), (fall_1 + 1.0, 1.68), (fall_1 + 5.0, 0.08), (stop, 0.08)],
        f"v({SENSE}.dint)": level(1.21, stop),
        f"v({SENSE}.dint_bar)": level(1.80, stop),
    }


def test_the_figures_of_a_read_cut_after_its_reset(tmp_path, header):
    stop, signals = waves()
    raw = write_waves(tmp_path / "deck.raw", signals, stop)
    figures = reference.measure_through_reset(raw, BIT, CORNER, SLEW, TIMING, header)
    # the clock's 50% point is half its ramp after the edge starts; dout's 50% is its ramp's middle
    ramp = SLEW / 0.8
    assert figures["access"] == pytest.approx(2.75 + 0.95 / 2 - ramp / 2, abs=1e-6)
    assert figures["rise_transition"] == pytest.approx(0.8 * 0.95, abs=1e-6)
    assert figures["fall_delay"] == pytest.approx(0.40 - ramp / 2, abs=1e-6)
    assert figures["fall_transition"] == pytest.approx(0.8 * 0.20, abs=1e-6)
    assert figures["fall_edge"] == "rising_edge"
    # Time3: the clock's 90% on its fall to dout's 90%
    assert figures["time3"] == pytest.approx(2.75 + 0.9 * 0.95 - 0.1 * ramp, abs=1e-6)
    assert figures["levels_at_fall"] == pytest.approx({"bl": 1.70, "br": 1.68, "dint": 1.21, "dint_bar": 1.80})
    # br falls 1.6 V in 4 ns from 1.68 V, so it passes 0.9 V 1.95 ns into its ramp
    assert figures["half_times"]["br"] == pytest.approx(1.0 + 4.0 * 0.78 / 1.6 - ramp / 2, abs=1e-6)
    assert figures["half_times"]["s_en"] == pytest.approx(3.6 - ramp / 2, abs=1e-6)


def test_a_read_that_gives_0_fails(tmp_path, header):
    stop, signals = waves(read_one=False)
    raw = write_waves(tmp_path / "deck.raw", signals, stop)
    with pytest.raises(chz.FunctionError, match="dout after the read of 1"):
        reference.measure_through_reset(raw, BIT, CORNER, SLEW, TIMING, header)


def test_a_reset_that_ends_after_the_deck_fails(tmp_path, header):
    stop, signals = waves(fall=None)
    raw = write_waves(tmp_path / "deck.raw", signals, stop)
    with pytest.raises(chz.FunctionError, match="dout after the reset"):
        reference.measure_through_reset(raw, BIT, CORNER, SLEW, TIMING, header)


def test_a_partner_that_loses_its_data_fails(tmp_path, header):
    stop, signals = waves(partner_end=VDD)
    raw = write_waves(tmp_path / "deck.raw", signals, stop)
    with pytest.raises(chz.FunctionError, match="cell p0_r127_c62"):
        reference.measure_through_reset(raw, BIT, CORNER, SLEW, TIMING, header)


def _finished_run(folder, stop):
    run = reference.FullRun(CORNER.name, BIT.label, SLEW, 0.00689, TIMING.__dict__, reference.OPTIONS, "nodeset",
                            stop, 100, 10.0, 600.0, 1.0)
    (folder / "full_run.json").write_text(json.dumps(reference.asdict(run)))


def test_a_finished_run_is_measured_again_from_its_folder(tmp_path):
    stop, signals = waves()
    write_waves(tmp_path / "deck.raw", signals, stop)
    _finished_run(tmp_path, stop)
    result = reference.measure_full(tmp_path, BIT, CORNER, "reset")
    assert result.verdict is None and result.figures["fall_edge"] == "rising_edge"
    assert json.loads((tmp_path / "full_run.json").read_text())["figures"]["access"] == result.figures["access"]


def test_a_wrong_read_is_a_verdict_not_a_deck_failure(tmp_path):
    stop, signals = waves(read_one=False)
    write_waves(tmp_path / "deck.raw", signals, stop)
    _finished_run(tmp_path, stop)
    result = reference.measure_full(tmp_path, BIT, CORNER, "reset")
    assert result.figures is None and result.verdict.startswith("fail: dout after the read of 1")


def test_a_truncated_raw_file_stops_as_a_deck_failure(tmp_path):
    stop, signals = waves()
    raw = write_waves(tmp_path / "deck.raw", signals, stop)
    raw.write_bytes(raw.read_bytes()[:-1000])
    _finished_run(tmp_path, stop)
    with pytest.raises(chz.DeckFailure, match="short file"):
        reference.measure_full(tmp_path, BIT, CORNER, "reset")


def test_a_garbled_run_record_fails_with_its_name(tmp_path):
    (tmp_path / "full_run.json").write_text("{\"corner\": ")
    with pytest.raises(reference.ReferenceError, match="full_run.json: cannot read the run"):
        reference.measure_full(tmp_path, BIT, CORNER, "reset")


def _progress(folder, state="running", history=((60.0, None, 50.0), (120.0, 1.0, 110.0), (180.0, 3.0, 170.0))):
    entry = dict(state=state, reached_ns=history[-1][1], stop_ns=30.0, core_seconds=history[-1][2], peak_mb=650.0,
                 wall_seconds=history[-1][0], history=[list(item) for item in history])
    (folder / "progress.json").write_text(json.dumps(entry))


def test_an_unfinished_run_is_reported_at_its_last_time_and_cost(tmp_path):
    _progress(tmp_path)
    (tmp_path / "deck.sp").write_text("* full\nM1 a b c d card\nM2 a b c d card\nRW0_0 a b 1\nCW0_0 a 0 1f\n.end\n")
    line = reference.unfinished_line(tmp_path)
    assert "still running" in line and "3.0 ns of 30.0 ns" in line and "170 core-seconds" in line
    assert "2 transistors and 1 wire sections" in line


def test_a_run_that_ended_early_says_so(tmp_path):
    _progress(tmp_path, state="failed")
    (tmp_path / "deck.sp").write_text("* full\n.end\n")
    assert "ended before its stop time" in reference.unfinished_line(tmp_path)


def test_a_finished_run_is_not_reported_as_unfinished(tmp_path):
    _progress(tmp_path, state="finished")
    (tmp_path / "deck.sp").write_text("* full\n.end\n")
    with pytest.raises(reference.ReferenceError, match="the run finished"):
        reference.unfinished_line(tmp_path)


def test_the_cost_at_a_time_is_interpolated_between_progress_entries(tmp_path):
    _progress(tmp_path)
    progress = reference.read_progress(tmp_path)
    assert reference.cost_at(progress, 2.0) == pytest.approx(140.0)
    assert reference.cost_at(progress, 3.0) == pytest.approx(170.0)
    assert reference.cost_at(progress, 3.5) is None


@pytest.mark.parametrize("text", ["", "{\"state\": \"running\"}", "[1, 2]",
                                  json.dumps(dict(state="stopped", reached_ns=1, stop_ns=2, core_seconds=3,
                                                  peak_mb=4, history=[]))])
def test_a_missing_or_garbled_progress_fails_with_its_name(tmp_path, text):
    (tmp_path / "progress.json").write_text(text)
    with pytest.raises(reference.ReferenceError, match="progress.json"):
        reference.read_progress(tmp_path)


def test_a_run_without_progress_fails(tmp_path):
    with pytest.raises(reference.ReferenceError, match="progress.json"):
        reference.read_progress(tmp_path)


def test_a_measured_run_is_filed_in_the_cache_under_its_deck(tmp_path):
    from ixcor import cache

    stop, signals = waves()
    write_waves(tmp_path / "deck.raw", signals, stop)
    (tmp_path / "deck.sp").write_text("* full deck\n.nodeset v(a)=1\n.tran 1p 30n\n.end\n")
    _finished_run(tmp_path, stop)
    result = reference.measure_full(tmp_path, BIT, CORNER, "reset")
    path = reference.store_run(tmp_path, result, BIT, "reset", "TT_1p8V_100C-reset-20261221", tmp_path / "cache")
    stimulus = reference.stimulus_of(result, BIT, "reset")
    assert stimulus["clock"] == [5.0, 5.0] and stimulus["pin"] == "dout0"
    key = cache.deck_key((tmp_path / "deck.sp").read_text(), stimulus)
    assert path.name == f"{key}.json"
    assert cache.lookup(key, stimulus, tmp_path / "cache")["figures"]["access"] == result.figures["access"]


def test_a_run_without_figures_is_not_cached(tmp_path):
    stop, signals = waves(read_one=False)
    write_waves(tmp_path / "deck.raw", signals, stop)
    (tmp_path / "deck.sp").write_text("* full deck\n.end\n")
    _finished_run(tmp_path, stop)
    result = reference.measure_full(tmp_path, BIT, CORNER, "reset")
    with pytest.raises(reference.ReferenceError, match="no figures to cache"):
        reference.store_run(tmp_path, result, BIT, "reset", "run", tmp_path / "cache")
    assert not (tmp_path / "cache").exists()


def _pair(tmp_path, part_a, part_b):
    """Two raw files of nets a and b that agree until `part_a` and `part_b` ns and then move 0.1 V apart."""
    time = np.linspace(0.0, 10.0, 101)
    first = {"time": time * 1e-9, "v(a)": np.zeros_like(time), "v(b)": np.ones_like(time)}
    second = {"time": time * 1e-9, "v(a)": np.where(time > part_a, 0.1, 0.0),
              "v(b)": np.where(time > part_b, 0.9, 1.0)}
    return (read_raw(write_raw(tmp_path / "first.raw", first)), read_raw(write_raw(tmp_path / "second.raw", second)))


@pytest.mark.parametrize("part_a, part_b, net, at", [(3.0, 6.0, "a", 3.1), (6.0, 3.0, "b", 3.1)])
def test_the_first_parting_net_is_named_in_both_orders(tmp_path, part_a, part_b, net, at):
    first, second = _pair(tmp_path, part_a, part_b)
    assert reference.first_parting(first, second, ["a", "b"], 0.02, 0.0, 10.0) == (net, pytest.approx(at))
    assert reference.first_parting(second, first, ["b", "a"], 0.02, 0.0, 10.0) == (net, pytest.approx(at))


def test_waveforms_within_the_tolerance_do_not_part(tmp_path):
    first, second = _pair(tmp_path, 3.0, 6.0)
    assert reference.first_parting(first, second, ["a", "b"], 0.11, 0.0, 10.0) is None
    assert reference.first_parting(first, second, ["a", "b"], 0.02, 0.0, 2.5) is None


def test_a_net_missing_from_one_file_fails(tmp_path):
    first, second = _pair(tmp_path, 3.0, 6.0)
    with pytest.raises(reference.ReferenceError, match="no waveform of c"):
        reference.first_parting(first, second, ["a", "c"], 0.02, 0.0, 10.0)


@pytest.mark.parametrize("rows", [[("access", 3.0, 3.1), ("rise_transition", 0.8, 0.6)],
                                  [("rise_transition", 0.8, 0.6), ("access", 3.0, 3.1)]])
def test_the_largest_difference_is_picked_in_both_orders(rows):
    assert reference.largest_difference(rows)[0] == "rise_transition"


def test_no_figure_to_compare_fails():
    with pytest.raises(reference.ReferenceError, match="no figure"):
        reference.largest_difference([])


def test_a_difference_shorter_than_the_hold_is_no_parting():
    time = np.linspace(0.0, 10.0, 1001)
    first = np.zeros_like(time)
    # a 50 ps spike at 2 ns, then a lasting step at 6 ns
    second = np.where((time > 2.0) & (time < 2.05), 0.5, 0.0) + np.where(time > 6.0, 0.5, 0.0)
    assert reference.parting_time(time, first, time, second, 0.1, 0.0, 10.0) == pytest.approx(2.01)
    assert reference.parting_time(time, first, time, second, 0.1, 0.0, 10.0, hold=0.1) == pytest.approx(6.01)
    assert reference.parting_time(time, first, time, second, 0.1, 0.0, 10.0, hold=20.0) is None


def test_a_bench_run_is_measured_through_its_renamed_nets(tmp_path, header):
    import importlib.util
    from pathlib import Path
    spec = importlib.util.spec_from_file_location("bench_reference", Path(__file__).parent / "cases" / "bench_reference.py")
    bench_reference = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench_reference)

    stop, signals = waves()
    plain = reference.measure_through_reset(write_waves(tmp_path / "deck.raw", signals, stop), BIT, CORNER, SLEW,
                                            TIMING, header)
    inner = {name if name in ("v(clk0)", "v(dout0_31)") else name.replace("v(", "v(x0.", 1): wave
             for name, wave in signals.items()}
    view = bench_reference.Renamed(read_raw(write_waves(tmp_path / "bench.raw", inner, stop)))
    assert reference.measure_through_reset(view, BIT, CORNER, SLEW, TIMING, header) == plain
    del inner["v(x0.s_en0)"]
    view = bench_reference.Renamed(read_raw(write_waves(tmp_path / "short.raw", inner, stop)))
    with pytest.raises(RawError, match="s_en0"):
        reference.measure_through_reset(view, BIT, CORNER, SLEW, TIMING, header)


def test_a_second_file_on_a_later_clock_is_shifted_back(tmp_path):
    time = np.linspace(0.0, 10.0, 101)
    first = {"time": time * 1e-9, "v(a)": np.where(time > 3.0, 1.0, 0.0)}
    later = {"time": time * 1e-9, "v(a)": np.where(time > 4.0, 1.0, 0.0)}
    first, later = (read_raw(write_raw(tmp_path / "first.raw", first)), read_raw(write_raw(tmp_path / "later.raw", later)))
    assert reference.first_parting(first, later, ["a"], 0.02, 0.0, 9.0, shift_b=1.0) is None
    assert reference.first_parting(first, later, ["a"], 0.02, 0.0, 9.0, shift_b=0.9)[0] == "a"
    assert reference.first_parting(first, later, ["a"], 0.02, 0.0, 9.0)[1] == pytest.approx(3.0, abs=0.11)
