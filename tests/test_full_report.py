import importlib.util
from pathlib import Path

import pytest

from ixcor import reference
from test_full_measure import BIT, CORNER, SLEW, TIMING, waves
from synthetic import write_waves

SCRIPT = Path(__file__).parent / "cases" / "full_report.py"
spec = importlib.util.spec_from_file_location("full_report", SCRIPT)
full_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(full_report)


def _figures(path, signals, stop, header):
    raw = write_waves(path, signals, stop)
    return reference.measure_through_reset(raw, BIT, CORNER, SLEW, TIMING, header), raw


def _shifted(signals, shift):
    return {name: [(0.0, wave[0][1])] + [(t + shift, v) for t, v in wave] for name, wave in signals.items()}


def _inner(signals):
    return {name if name in ("v(clk0)", "v(dout0_31)") else name.replace("v(", "v(x0.", 1): wave
            for name, wave in signals.items()}


@pytest.fixture(scope="module")
def header():
    from ixcor import characterise as chz
    return chz.read_header(chz.shipped_liberty())


def test_the_three_decks_are_set_side_by_side_and_each_miss_named(tmp_path, header):
    stop, full_signals = waves()
    full, _ = _figures(tmp_path / "deck.raw", full_signals, stop, header)
    run = dict(corner=CORNER.name, bit=BIT.label, figures=full)
    # the reduced deck's rise takes 0.3 ns longer, well past 5 %; the bench agrees and runs 1 ns later
    _, slow = waves(rise=(2.75, 4.00))
    own, own_raw = _figures(tmp_path / "own.raw", slow, stop, header)
    bench_timing = reference.replace(TIMING, warm=TIMING.warm + 1.0)
    later = _inner(_shifted(full_signals, 1.0))
    bench_raw = full_report.bench_reference.Renamed(full_report.read_raw(write_waves(tmp_path / "bench.raw", later,
                                                                                     stop + 1.0)))
    bench = reference.measure_through_reset(bench_raw, BIT, CORNER, SLEW, bench_timing, header)
    found = dict(run="bench", ports={BIT.label: bench}, shift_ns=1.0)
    misses = []
    lines = full_report.reset_lines(run, own, own_raw, tmp_path, misses, (found, bench_raw))
    text = "\n".join(lines)
    assert [miss.rsplit(" ", 2)[0] for miss in misses] == [f"{BIT.label} reduced deck rise_transition",
                                                            f"{BIT.label} reduced deck time3"]
    assert misses[0].endswith(f"{100 * (1.25 - 0.95) / 0.95:+.2f} %")
    assert "largest difference of the reduced deck: rise_transition" in text
    assert "macro model: first net that stays 90 mV apart from the full netlist's for 0.1 ns: none" in text
    assert "reduced deck: first net that stays 90 mV apart from the full netlist's for 0.1 ns: v(dout0_31)" not in text
    assert "reduced deck: first net that stays 90 mV apart from the full netlist's for 0.1 ns: dout0_31" in text


def test_a_bench_run_without_the_bit_fails(tmp_path, header):
    stop, signals = waves()
    full, raw = _figures(tmp_path / "deck.raw", signals, stop, header)
    run = dict(corner=CORNER.name, bit=BIT.label, figures=full)
    with pytest.raises(SystemExit, match="holds no figures"):
        full_report.reset_lines(run, full, raw, tmp_path, [], (dict(run="bench", ports={}, shift_ns=1.0), raw))


def test_a_further_deck_stands_beside_the_reduced_deck_with_its_own_misses(tmp_path, header):
    stop, full_signals = waves()
    full, full_raw = _figures(tmp_path / "deck.raw", full_signals, stop, header)
    run = dict(corner=CORNER.name, bit=BIT.label, figures=full)
    _, slow = waves(rise=(2.75, 4.00))
    own, own_raw = _figures(tmp_path / "own.raw", slow, stop, header)
    misses = []
    # the further deck is the full netlist's own waveform, so it misses nothing; then the orders swap
    lines = full_report.reset_lines(run, own, own_raw, tmp_path, misses, more=[("same settings", full, full_raw)])
    text = "\n".join(lines)
    assert "largest difference of the same settings" in text
    assert not [miss for miss in misses if "same settings" in miss]
    assert [miss for miss in misses if "reduced deck rise_transition" in miss]
    misses = []
    full_report.reset_lines(run, full, full_raw, tmp_path, misses, more=[("same settings", own, own_raw)])
    assert [miss.rsplit(" ", 2)[0] for miss in misses] == [f"{BIT.label} same settings rise_transition",
                                                            f"{BIT.label} same settings time3"]
