import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest
from synthetic import write_waves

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


def _waves(partner=read_run.PARTNER, delay=None, ramp=None):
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
            level = VDD * (read_run.word(read, partner) >> bit & 1)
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
