import math
import re
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from ixcor import signoff_bench, step
from ixcor import characterise as chz
from ixcor.characterise import CornerResult
from ixcor.corners import Corner
from ixcor.decks import Timing
from ixcor.measure import MeasureError
from ixcor.raw import RawError, read_raw
from ixcor.signoff_bench import KINDS, BenchError, address_source, bench_timing, deck_value, figures, port_list
from synthetic import clock_wave, write_raw, write_waves

CASES = Path(__file__).parent / "cases"
BENCH_LIBERTY = CASES / "bench_macro.lib"
CONFIG = Path(__file__).parents[1] / "signoff" / "ixcor.toml"
VDD = 1.8
CORNER = Corner("TT", VDD, 100)


def test_port_list_keeps_the_subcircuit_order(tmp_path):
    netlist = tmp_path / "macro.sp"
    netlist.write_text("* macro\n.subckt sky130_sram_1kbyte_1rw1r_32x256_8 din0[1] din0[0] clk0 vccd1 vssd1\n"
                       "x0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    assert port_list(netlist) == ["din0[1]", "din0[0]", "clk0", "vccd1", "vssd1"]


def test_netlist_without_the_macro_fails(tmp_path):
    netlist = tmp_path / "other.sp"
    netlist.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(BenchError, match="no .subckt sky130_sram_1kbyte_1rw1r_32x256_8"):
        port_list(netlist)


def test_steady_address_bit_is_a_level():
    assert address_source("addr0_3", 1, 1, (5.0, 12.0), 1.8) == "vaddr0_3 addr0_3 0 1.8"


@pytest.mark.parametrize("zero, one, levels", [(0, 1, ("0", "1.8", "1.8", "0")), (1, 0, ("1.8", "0", "0", "1.8"))])
def test_switching_address_bit_holds_zeros_ones_zeros(zero, one, levels):
    text = address_source("addr0_0", zero, one, (5.0, 12.0), 1.8)
    values = text.split("pwl(")[1].rstrip(")").split()
    assert values[1::2] == [levels[0], levels[0], levels[1], levels[2], levels[3]]
    assert values[0::2] == ["0", "5n", "5.05n", "12n", "12.05n"]


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert signoff_bench.main() == 2
    assert "environment is incomplete" in capsys.readouterr().err


def test_port_list_follows_an_include(tmp_path):
    macro = tmp_path / "macro.sp"
    macro.write_text(".subckt sky130_sram_1kbyte_1rw1r_32x256_8 clk0 vccd1 vssd1\n.ends\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* the cells of bench read\n.include "{macro}"\n')
    assert port_list(cells) == ["clk0", "vccd1", "vssd1"]


def test_include_without_the_macro_fails(tmp_path):
    other = tmp_path / "other.sp"
    other.write_text(".subckt other a\n.ends\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(f".include {other.name}\n")
    with pytest.raises(BenchError, match="cells.spice: no .subckt"):
        port_list(cells)


# figures on a synthetic bench: clock ramps of 0.2 ns starting at 1, 4, 8, 11, 15 and 18 ns on port 0,
# 0.05 ns later on port 1

CLOCK_SLEW = 0.16
TIMING = {0: Timing(1.0, 2.8, 3.8), 1: Timing(1.05, 2.8, 3.8)}
STOP = 22.0
# bench_macro.lib puts the clock's rising edge at 40 % and its falling edge at 60 %, both 0.08 ns into the ramp
CROSS = 0.08
FAR = {0: 31, 1: 0}
FAR_RISE = {0: (12.6, 0.5), 1: (12.9, 0.6)}
FAR_RESET = {0: (0.92, 0.4), 1: (1.17, 0.5)}

# far bits worked out from the wave corners, output thresholds 45 % and 55 %, slew thresholds 20 to 80 % and 75 to 25 %, derate 0.6
MEASURED = {
    0: {"cell_rise": 12.825 - 11.08, "rise_transition": 0.18, "cell_fall": 16.18 - 15.08, "fall_transition": 0.12},
    1: {"cell_rise": 13.17 - 11.13, "rise_transition": 0.216, "cell_fall": 16.525 - 15.13, "fall_transition": 0.15},
}
# bench_macro.lib at 0.005 ns and 0.00689 pF, a fifth of the way along its first row
TABLE = {
    0: {"cell_rise": 1.7, "rise_transition": 0.4, "cell_fall": 1.0, "fall_transition": 0.25},
    1: {"cell_rise": 2.1, "rise_transition": 0.45, "cell_fall": 1.2, "fall_transition": 0.2},
}


def dout_wave(rise, reset, zero_first, one, zero_last):
    (start, rise_span), (fall_start, fall_span) = rise, reset
    return [(0.0, zero_first), (start, zero_first), (start + rise_span, one), (fall_start, one),
            (fall_start + fall_span, zero_last), (STOP, zero_last)]


def bench_waves(fall_edge="rising_edge", ones=None, zeros_first=None, zeros_last=None):
    """Every bit reads 0, 1 and 0; `ones` and `zeros_*` map (port, bit) to a level other than the rails."""
    ones, zeros_first, zeros_last = ones or {}, zeros_first or {}, zeros_last or {}
    waves = {}
    for port in (0, 1):
        edges = TIMING[port].edges(CLOCK_SLEW)
        waves[f"v(clk{port})"] = clock_wave(TIMING[port], CLOCK_SLEW, VDD)
        fall_1 = edges[3] + CROSS
        reset_edge = (edges[4] if fall_edge == "rising_edge" else edges[5]) + CROSS
        for bit in range(32):
            if bit == FAR[port]:
                rise = FAR_RISE[port]
                after, fall_span = FAR_RESET[port]
            else:
                rise = (fall_1 + 0.8 + 0.02 * bit, 0.3)
                after, fall_span = 0.5 + 0.01 * bit, 0.3
            key = (port, bit)
            waves[f"v(dout{port}_{bit})"] = dout_wave(rise, (reset_edge + after, fall_span), zeros_first.get(key, 0.0),
                                                      ones.get(key, VDD), zeros_last.get(key, 0.0))
    return waves


def bench_raw(path, **levels):
    return write_waves(path, bench_waves(**levels), STOP)


def spec_passes(figure, value):
    row = next(row for row in tomllib.loads(CONFIG.read_text())["spec"] if row["figure"] == f"read.{figure}")
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def bench_figures(path, liberty=BENCH_LIBERTY, results=None):
    return figures(path, CORNER, liberty, results)


def without_reset(tmp_path):
    text, count = re.subn(r'        timing \(\) \{\n          related_pin : "clk\d";\n'
                          r'          timing_type : rising_edge;.*?\n        \}\n', "", BENCH_LIBERTY.read_text(),
                          flags=re.S)
    assert count == 2 and "cell_fall" not in text
    path = tmp_path / "bench_without_reset.lib"
    path.write_text(text)
    return path


# bus values of the read decks

SLEWS = [0.00125, 0.005, 0.04]
LOADS = [0.0017225, 0.00689, 0.02756]
BITS = ["p0_r127_c63", "p0_r0_c0", "p1_r0_c0", "p1_r127_c63"]
OTHER_POINT = dict(access=9.0, rise_transition=9.0, fall_delay=0.01, fall_transition=0.01)
OTHER_PORT = dict(access=8.0, rise_transition=8.0, fall_delay=0.02, fall_transition=0.02)


def deck_results(at_bench, edge="rising_edge", slews=SLEWS, bits=BITS):
    """Reads of every bit at every point; away from the bench's point, and on bits not in `at_bench`,
    rises are slower and falls faster than any of the given ones."""
    result = CornerResult("TT_1p8V_100C", VDD, 100.0, "made-up", list(slews), list(LOADS), list(bits))
    for bit in bits:
        for slew in slews:
            for load in LOADS:
                here = math.isclose(slew, 0.005) and math.isclose(load, 0.00689)
                values = at_bench.get(bit, OTHER_PORT) if here else OTHER_POINT
                result.reads.append(dict(bit=bit, slew=slew, load=load, fall_edge=edge, **values))
    return result


SLOW_RISE = dict(access=1.80, rise_transition=0.50, fall_delay=1.15, fall_transition=0.30)
FAST_FALL = dict(access=1.70, rise_transition=0.45, fall_delay=1.05, fall_transition=0.20)


@pytest.mark.parametrize("port", [0, 1])
@pytest.mark.parametrize("slow_first", [True, False])
def test_deck_value_is_the_slowest_rise_and_the_fastest_fall(port, slow_first):
    bits = [bit for bit in BITS if bit.startswith(f"p{port}_")]
    slow, fast = bits if slow_first else bits[::-1]
    results = deck_results({slow: SLOW_RISE, fast: FAST_FALL})
    assert deck_value(results, port, "cell_rise") == 1.80
    assert deck_value(results, port, "rise_transition") == 0.50
    assert deck_value(results, port, "cell_fall") == 1.05
    assert deck_value(results, port, "fall_transition") == 0.20


@pytest.mark.parametrize("slow_first", [True, False])
def test_a_port_with_reset_decks_takes_its_reset_from_them_and_its_rise_from_the_reads(slow_first):
    results = deck_results({"p1_r0_c0": SLOW_RISE, "p1_r127_c63": SLOW_RISE})
    bits = ["p1_r0_c0", "p1_r127_c63"] if slow_first else ["p1_r127_c63", "p1_r0_c0"]
    for bit, fall in zip(bits, (0.25, 0.22)):
        for read in results.reads:
            if read["bit"] == bit:
                results.resets.append(dict(read, fall_edge="rising_edge", fall_transition=fall, fall_delay=fall * 5,
                                           access=0.1))
    assert deck_value(results, 1, "fall_transition") == 0.22
    assert deck_value(results, 1, "cell_fall") == pytest.approx(1.10)
    assert deck_value(results, 1, "cell_rise") == 1.80
    # port 0 has no reset decks, so its reset comes from its reads
    assert deck_value(results, 0, "fall_transition") == 0.02


def test_deck_value_without_bits_of_the_port_fails():
    results = deck_results({"p0_r127_c63": SLOW_RISE}, bits=["p0_r127_c63"])
    with pytest.raises(BenchError, match="hold no bit of port 1"):
        deck_value(results, 1, "cell_rise")


def test_deck_value_without_the_bench_point_fails():
    results = deck_results({}, slews=[0.00125, 0.04])
    with pytest.raises(BenchError, match="hold no point at 0.005 ns, 0.00689 pF"):
        deck_value(results, 0, "cell_rise")


# function of every bit

@pytest.mark.parametrize("port", [0, 1])
@pytest.mark.parametrize("low, high", [(0, 31), (31, 0)])
@pytest.mark.parametrize("one_pct, zero_pct, passes", [(89.9, 10.1, False), (90.1, 9.9, True)])
@pytest.mark.parametrize("read", ["first", "last"])
def test_lowest_one_and_highest_zero(tmp_path, port, low, high, one_pct, zero_pct, passes, read):
    # a second bit lies half a percent inside each level, so that the figure is the extreme bit's
    ones = {(port, low): VDD * one_pct / 100, (port, 15): VDD * (one_pct + 0.5) / 100}
    zeros = {(port, high): VDD * zero_pct / 100, (port, 16): VDD * (zero_pct - 0.5) / 100}
    values = bench_figures(bench_raw(tmp_path / "bench.raw", ones=ones, **{f"zeros_{read}": zeros}))

    assert values[f"p{port}_ones_min_pct"] == pytest.approx(one_pct, abs=1e-9)
    assert values[f"p{port}_zeros_max_pct"] == pytest.approx(zero_pct, abs=1e-9)
    assert spec_passes(f"p{port}_ones_min_pct", values[f"p{port}_ones_min_pct"]) is passes
    assert spec_passes(f"p{port}_zeros_max_pct", values[f"p{port}_zeros_max_pct"]) is passes
    assert values[f"p{1 - port}_ones_min_pct"] == pytest.approx(100.0, abs=1e-9)
    assert values[f"p{1 - port}_zeros_max_pct"] == pytest.approx(0.0, abs=1e-9)


# far bits against the Liberty

@pytest.mark.parametrize("port", [0, 1])
@pytest.mark.parametrize("kind", KINDS)
def test_far_bit_against_the_liberty(tmp_path, port, kind):
    values = bench_figures(bench_raw(tmp_path / "bench.raw"))
    measured, table = MEASURED[port][kind], TABLE[port][kind]
    assert values[f"p{port}_{kind}_ns"] == pytest.approx(measured, abs=1e-9)
    assert values[f"p{port}_{kind}_error_pct"] == pytest.approx(abs(table - measured) / measured * 100, abs=1e-6)


@pytest.mark.parametrize("port", [0, 1])
def test_reset_left_out_is_compared_with_the_read_decks(tmp_path, port):
    # the read decks give the falling edge; the bench's reset starts the same time after it
    results = deck_results({BITS[0]: SLOW_RISE, BITS[1]: FAST_FALL, BITS[2]: SLOW_RISE, BITS[3]: FAST_FALL},
                           edge="falling_edge")
    values = bench_figures(bench_raw(tmp_path / "bench.raw", fall_edge="falling_edge"), without_reset(tmp_path),
                           results)
    for kind, deck in (("cell_fall", 1.05), ("fall_transition", 0.20)):
        measured = MEASURED[port][kind]
        assert values[f"p{port}_{kind}_ns"] == pytest.approx(measured, abs=1e-9)
        assert values[f"p{port}_{kind}_error_pct"] == pytest.approx(abs(deck - measured) / measured * 100, abs=1e-6)
    for kind in ("cell_rise", "rise_transition"):
        measured, table = MEASURED[port][kind], TABLE[port][kind]
        assert values[f"p{port}_{kind}_error_pct"] == pytest.approx(abs(table - measured) / measured * 100, abs=1e-6)


def test_reset_edge_comes_from_the_liberty(tmp_path):
    # the Liberty puts the reset on the rising edge, so a dout that falls after the falling edge is late
    path = bench_raw(tmp_path / "bench.raw", fall_edge="falling_edge")
    values = bench_figures(path)
    assert values["p0_cell_fall_ns"] == pytest.approx(19.18 - 15.08, abs=1e-9)


def test_reset_left_out_without_read_decks_fails(tmp_path):
    with pytest.raises(BenchError, match="dout0 has no cell_fall and no read decks give its edge"):
        bench_figures(bench_raw(tmp_path / "bench.raw"), without_reset(tmp_path))


def test_far_bit_that_never_rises_fails(tmp_path):
    waves = bench_waves()
    waves["v(dout0_31)"] = [(0.0, 0.0), (STOP, 0.0)]
    with pytest.raises(MeasureError, match="no rise crossing"):
        bench_figures(write_waves(tmp_path / "bench.raw", waves, STOP))


# missing, garbled or short raw files

def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "bench.raw"
    path.write_bytes(b"ngspice stopped\x00\x17\n")
    with pytest.raises(RawError, match="garbled header"):
        bench_figures(path)


def test_truncated_raw_fails(tmp_path):
    path = bench_raw(tmp_path / "bench.raw")
    path.write_bytes(path.read_bytes()[:-800])
    with pytest.raises(RawError, match="short file"):
        bench_figures(path)


def test_raw_of_a_run_stopped_in_the_third_read_fails(tmp_path):
    raw = read_raw(bench_raw(tmp_path / "full.raw"))
    kept = raw.time <= 17.0e-9
    signals = {name: raw[name][kept] for name in raw.names}
    with pytest.raises(MeasureError, match="no fall crossing"):
        bench_figures(write_raw(tmp_path / "bench.raw", signals))


def test_raw_without_a_bit_fails(tmp_path):
    waves = bench_waves()
    del waves["v(dout1_7)"]
    with pytest.raises(RawError, match="no variable 'dout1_7'"):
        bench_figures(write_waves(tmp_path / "bench.raw", waves, STOP))


def test_missing_raw_fails(tmp_path):
    with pytest.raises(RawError, match="raw file not found"):
        bench_figures(tmp_path / "bench.raw")


# the bench's report

def test_report_gives_table_bench_and_error_of_each_far_bit_table(tmp_path):
    values = bench_figures(bench_raw(tmp_path / "bench.raw"))
    text = signoff_bench.report_text(values, CORNER, "bench-x", BENCH_LIBERTY, 812.4, 2790.0)
    assert text.splitlines()[0] == f"Read bench of the macro model at {CORNER.name}, run bench-x"
    assert "812 core-seconds, peak 2790 MB" in text
    for port in (0, 1):
        for kind in KINDS:
            row = next(line for line in text.splitlines() if re.match(rf"{port}\s+{kind}\s", line))
            table, bench, error = (float(word) for word in row.split()[2:5])
            assert table == pytest.approx(TABLE[port][kind], abs=1e-4)
            assert bench == pytest.approx(MEASURED[port][kind], abs=1e-4)
            assert error == pytest.approx(abs(TABLE[port][kind] - MEASURED[port][kind]) / MEASURED[port][kind] * 100,
                                          abs=0.05)
    assert "port 1: lowest 1 100.0 %, highest 0 0.0 % of the supply" in text


def test_bench_clock_is_the_read_decks_with_a_longer_warm_up_and_its_own_step():
    for corner in (Corner("TT", 1.8, 100), Corner("TT", 1.8, 25)):
        decks_timing, timing = chz.read_timing(corner), bench_timing(corner)
        assert (timing.high, timing.low, timing.warm) == (decks_timing.high, decks_timing.low, 3 * decks_timing.warm)
        assert timing.first_low == decks_timing.first_low
    assert bench_timing(Corner("TT", 1.8, 100)).max_step is None


def test_bench_takes_its_step_policy_unless_told_otherwise(tmp_path):
    netlist = tmp_path / "macro.sp"
    netlist.write_text("RW0_0 xbank0.bl_0_5 xbank0.bl_0_5_s1 87.8\n")
    stop = TIMING[0].edges(0.005)[-1]
    text = signoff_bench.deck_text(Corner("TT", 1.8, 100), "header.sp", netlist, ["clk0"], TIMING[0])
    policy = step.BENCH
    assert f"\n.options {policy.options}\n" in text
    assert f"\n.tran {policy.max_step / 10:g}n {stop:.6g}n 0 {policy.max_step:g}n uic\n" in text
    finer = policy.finer(1)
    text = signoff_bench.deck_text(Corner("TT", 1.8, 100), "header.sp", netlist, ["clk0"],
                                   replace(TIMING[0], max_step=finer.max_step), finer.options)
    assert f"\n.options {finer.options}\n" in text
    assert f"\n.tran {finer.max_step / 10:g}n {stop:.6g}n 0 {finer.max_step:g}n uic\n" in text


def test_section_nodes_come_from_the_wire_resistors(tmp_path):
    netlist = tmp_path / "macro.sp"
    netlist.write_text("RW0_0 xbank0.bl_0_5 xbank0.bl_0_5_s1 87.8\nRW0_1 xbank0.bl_0_5_s1 xbank0.bl_0_5_s2 87.8\n"
                       "RW1_0 rbl_bl0 rbl_bl0_s1 87.8\nRW2_0 xbank0.wl_0_127 xbank0.wl_0_127_s1 100\n"
                       "CW0_0 xbank0.bl_0_5 vssd1 1e-15\nXF0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    assert signoff_bench.section_nodes(netlist) == ["rbl_bl0_s1", "xbank0.bl_0_5_s1", "xbank0.bl_0_5_s2",
                                                    "xbank0.wl_0_127_s1"]


def test_section_nodes_start_at_their_lines_level(tmp_path):
    netlist = tmp_path / "macro.sp"
    netlist.write_text("RW0_0 xbank0.bl_0_5 xbank0.bl_0_5_s1 87.8\nRW1_0 rbl_bl0 rbl_bl0_s1 87.8\n"
                       "RW2_0 xbank0.wl_0_127 xbank0.wl_0_127_s1 100\nRW3_0 xbank0.wl_1_0 xbank0.wl_1_0_s1 100\n")
    text = signoff_bench.deck_text(Corner("TT", 1.5, 25), "header.sp", netlist, ["clk0"], TIMING[0])
    initial = dict(entry.split("=") for entry in text.split("\n.ic ")[1].split("\n")[0].split())
    assert {node: initial[f"v(x0.{node})"] for node in signoff_bench.section_nodes(netlist)} == {
        "rbl_bl0_s1": "1.5", "xbank0.bl_0_5_s1": "1.5", "xbank0.wl_0_127_s1": "0", "xbank0.wl_1_0_s1": "0"}


def test_section_nodes_follow_an_include(tmp_path):
    # signoff's cells.spice only includes the macro model, whose sections must still start at their levels
    macro = tmp_path / "macro.sp"
    macro.write_text("RW0_0 xbank0.bl_0_5 xbank0.bl_0_5_s1 87.8\nRW2_0 xbank0.wl_0_127 xbank0.wl_0_127_s1 100\n")
    cells = tmp_path / "run" / "cells.spice"
    cells.parent.mkdir()
    cells.write_text(f'* the cells of bench read\n.include "{macro}"\n')
    assert signoff_bench.section_nodes(cells) == ["xbank0.bl_0_5_s1", "xbank0.wl_0_127_s1"]
    text = signoff_bench.deck_text(Corner("TT", 1.8, 100), "header.sp", cells, ["clk0"], TIMING[0])
    assert "v(x0.xbank0.bl_0_5_s1)=1.8" in text and "v(x0.xbank0.wl_0_127_s1)=0" in text


def test_a_netlist_without_wire_sections_fails(tmp_path):
    macro = tmp_path / "macro.sp"
    macro.write_text("XF0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(f".include {macro}\n")
    with pytest.raises(signoff_bench.BenchError, match="no wire section"):
        signoff_bench.section_nodes(cells)
