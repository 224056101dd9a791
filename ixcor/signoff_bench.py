import math
import os
import sys
from pathlib import Path

import numpy as np

from . import characterise as chz
from . import decks, step
from .corners import Corner
from .header import read_header
from .ladder import line_level, section_line
from .measure import MeasureError, crossing, final_transition, interpolate, last_crossing, transition
from .raw import RawError, read_raw
from .run import SimulationError, run_deck

SLEW = 0.005
LOAD = 0.00689
ROW_OF = {0: 127, 1: 0}
KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


class BenchError(Exception):
    pass


def port_list(netlist, depth=0):
    """The macro's ports, in the order of its .subckt line, following .include lines."""
    netlist = Path(netlist)
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == decks.MACRO:
            return words[2:]
        if len(words) == 2 and words[0].lower() == ".include" and depth < 4:
            included = Path(words[1].strip("\"'"))
            try:
                return port_list(included if included.is_absolute() else netlist.parent / included, depth + 1)
            except BenchError:
                continue
    raise BenchError(f"{netlist}: no .subckt {decks.MACRO}")


def address_source(name, zero, one, switches, vdd):
    """An address bit that holds the zeros' address, then the ones', then the zeros' again."""
    if zero == one:
        return f"v{name} {name} 0 {vdd * zero:g}"
    first, second = switches
    return (f"v{name} {name} 0 pwl(0 {vdd * zero:g} {first:.6g}n {vdd * zero:g} {first + 0.05:.6g}n {vdd * one:g} "
            f"{second:.6g}n {vdd * one:g} {second + 0.05:.6g}n {vdd * zero:g})")


def bench_timing(corner):
    """The read decks' clock plan on the corner's committed clock, with a longer warm-up in which the
    logic settles from 0 V, and the bench's step policy."""
    timing = chz.read_timing(corner)
    return decks.Timing(timing.warm * 3, timing.high, timing.low, None, first_low=timing.first_low)


def _section_lines(netlist, depth=0):
    netlist = Path(netlist)
    for line in netlist.read_text().splitlines():
        words = line.split()
        if line[:2].upper() == "RW":
            yield words
        elif len(words) == 2 and words[0].lower() == ".include" and depth < 4:
            included = Path(words[1].strip("\"'"))
            yield from _section_lines(included if included.is_absolute() else netlist.parent / included, depth + 1)


def section_nodes(netlist):
    """Nodes of the wire sections in the macro model, from its resistor lines, following .include lines:
    signoff hands the bench a netlist that only includes the macro model."""
    nodes = {word for words in _section_lines(netlist) for word in words[1:3] if section_line(word)}
    if not nodes:
        raise BenchError(f"{netlist}: no wire section, so the bench cannot start its lines at their levels")
    return sorted(nodes)


def start_levels(netlist, vdd, data):
    """The bench's stated levels: the cells of `data` ((row, column) -> holds 1), every wire section at its line's
    level, the bit lines precharged and every sense amplifier's latch reset."""
    initial = {}
    for (row, column), one in data.items():
        node = f"x0.xbank0.xbitcell_array.xbitcell_array.xbit_r{row}_c{column}"
        initial[f"{node}.q"] = vdd if one else 0.0
        initial[f"{node}.q_bar"] = 0.0 if one else vdd
    for node in section_nodes(netlist):
        initial[f"x0.{node}"] = line_level(node, vdd)
    for port in (0, 1):
        for bit in range(32):
            sense = f"x0.xbank0.xport_data{port}.xsense_amp_array{port}.xsa_d{bit}"
            initial[f"{sense}.dint"] = 0.0
            initial[f"{sense}.dint_bar"] = vdd
        for column in range(64):
            for line in ("bl", "br"):
                initial[f"x0.xbank0.{line}_{port}_{column}"] = vdd
    return initial


def deck_text(corner, header, netlist, ports, timing, options=step.BENCH.options):
    """Port 0 reads addresses 254, 255 and 254, and port 1 reads 1, 0 and 1, from data set by .ic."""
    vdd = corner.vdd
    max_step = step.BENCH.max_step if timing.max_step is None else timing.max_step
    rise_0, fall_0, rise_1, fall_1, rise_2, fall_2, stop = timing.edges(SLEW)
    switches = (fall_0 + timing.low_0 / 2, fall_1 + timing.low / 2)
    clock = " ".join(f"{t:.6g}n {v:g}" for t, v in decks.clock_points(timing, SLEW, vdd))
    lines = [f"* ixcor read bench of the macro model, {corner.name}", f".include {header}", f".include {netlist}",
             f"vvccd1 vccd1 0 {vdd:g}", "vvssd1 vssd1 0 0",
             f"vclk0 clk0 0 pwl({clock})", f"vclk1 clk1 0 pwl({clock})",
             "vcsb0 csb0 0 0", "vcsb1 csb1 0 0", f"vweb0 web0 0 {vdd:g}"]
    for index in range(8):
        lines.append(address_source(f"addr0_{index}", (254 >> index) & 1, (255 >> index) & 1, switches, vdd))
        lines.append(address_source(f"addr1_{index}", (1 >> index) & 1, 0, switches, vdd))
    for index in range(4):
        lines.append(f"vwmask0_{index} wmask0_{index} 0 {vdd:g}")
    for index in range(32):
        lines.append(f"vdin0_{index} din0_{index} 0 0")
        lines.append(f"cdout0_{index} dout0_{index} 0 {LOAD:g}p")
        lines.append(f"cdout1_{index} dout1_{index} 0 {LOAD:g}p")
    lines.append(f"x0 {' '.join(decks.pin_name(p) for p in ports)} {decks.MACRO}")

    # rows 127 and 0 hold 1 at the odd and even columns, which ports 0 and 1 read second
    data = {(row, column): column % 2 == ones for row, ones in ((127, 1), (0, 0)) for column in range(64)}
    lines.append(".ic " + " ".join(f"v({node})={level:g}" for node, level in start_levels(netlist, vdd, data).items()))
    saved = ["v(clk0)", "v(clk1)"] + [f"v(dout{p}_{b})" for p in (0, 1) for b in range(32)]
    # the operating point of the whole macro model takes longer than the reads, so the run starts
    # from these levels and every other node at 0 V, and the first low phase lets the logic settle
    lines += [".save " + " ".join(saved), f".options {options}",
              f".tran {max_step / 10:g}n {stop:.6g}n 0 {max_step:g}n uic", ".end"]
    return "\n".join(lines) + "\n"


def deck_value(results, port, kind):
    """The bus value of one table of the read decks at the bench's grid point; a reset table of a port with reset
    decks comes from those, as the Liberty's would."""
    key = {"cell_rise": "access", "rise_transition": "rise_transition", "cell_fall": "fall_delay",
           "fall_transition": "fall_transition"}[kind]
    bits = [label for label in results.bits if label.startswith(f"p{port}_")]
    if not bits:
        raise BenchError(f"the read decks of {results.corner} hold no bit of port {port}")
    resets = kind in ("cell_fall", "fall_transition") and bool(results.reset_bits(bits))
    try:
        row = next(i for i, value in enumerate(results.slews) if math.isclose(value, SLEW))
        column = next(i for i, value in enumerate(results.loads) if math.isclose(value, LOAD))
    except StopIteration:
        raise BenchError(f"the read decks of {results.corner} hold no point at {SLEW} ns, {LOAD} pF") from None
    return float(chz.worst([results.table(bit, key, resets) for bit in bits], kind)[row, column])


def figures(raw_path, corner, liberty, results=None):
    """Function of every bit and the far bits' delays and transitions against the Liberty."""
    raw = read_raw(raw_path)
    t = raw.time * 1e9
    vdd = corner.vdd
    library = read_header(liberty)
    thresholds = library.thresholds
    result = {}
    # the clock edges are taken at the Liberty's input thresholds, as the read decks take them
    clock_rise = vdd * thresholds["input_threshold_pct_rise"] / 100
    clock_fall = vdd * thresholds["input_threshold_pct_fall"] / 100
    for port in (0, 1):
        clock = raw[f"clk{port}"]
        rise_0 = crossing(t, clock, clock_rise, "rise", 0.0)
        fall_0 = crossing(t, clock, clock_fall, "fall", rise_0)
        rise_1 = crossing(t, clock, clock_rise, "rise", fall_0)
        fall_1 = crossing(t, clock, clock_fall, "fall", rise_1)
        rise_2 = crossing(t, clock, clock_rise, "rise", fall_1)
        fall_2 = crossing(t, clock, clock_fall, "fall", rise_2)
        # the reads are judged just before the edge that ends each of them
        ones = [float(np.interp(rise_2 - 0.01, t, raw[f"dout{port}_{b}"])) for b in range(32)]
        zeros = [float(np.interp(rise_1 - 0.01, t, raw[f"dout{port}_{b}"])) for b in range(32)]
        zeros += [float(raw[f"dout{port}_{b}"][-1]) for b in range(32)]
        result[f"p{port}_ones_min_pct"] = min(ones) / vdd * 100
        result[f"p{port}_zeros_max_pct"] = max(zeros) / vdd * 100

        far = decks.Bit(ROW_OF[port], 63 if port == 0 else 0, port)
        dout = raw[f"dout{port}_{far.bit}"]
        timings = library.cell.port(f"dout{port}").timings
        edges = {kind: group.timing_type for group in timings for kind in group.tables}
        if "cell_fall" in edges:
            fall_edge = edges["cell_fall"]
        elif results is not None:
            bits = [label for label in results.bits if label.startswith(f"p{port}_")]
            fall_edge = results.fall_edge(bits, bool(results.reset_bits(bits)))
        else:
            raise BenchError(f"{liberty}: dout{port} has no cell_fall and no read decks give its edge")
        fall_start = rise_2 if fall_edge == "rising_edge" else fall_2
        # each rise is taken at its last passage before the next rising edge, as the read decks take it
        rise_at = last_crossing(t, dout, vdd * thresholds["output_threshold_pct_rise"] / 100, "rise", fall_1, rise_2)
        fall_at = crossing(t, dout, vdd * thresholds["output_threshold_pct_fall"] / 100, "fall", fall_start)
        low_rise, high_rise = (vdd * thresholds[f"slew_{end}_threshold_pct_rise"] / 100 for end in ("lower", "upper"))
        low_fall, high_fall = (vdd * thresholds[f"slew_{end}_threshold_pct_fall"] / 100 for end in ("lower", "upper"))
        measured = {
            "cell_rise": rise_at - fall_1,
            "rise_transition": final_transition(t, dout, low_rise, high_rise, "rise", fall_1, rise_2)
            * library.slew_derate,
            "cell_fall": fall_at - fall_start,
            "fall_transition": transition(t, dout, low_fall, high_fall, "fall", fall_start) * library.slew_derate,
        }
        for kind in KINDS:
            groups = [g for g in timings if kind in g.tables]
            if groups:
                index_1, index_2 = groups[0].indexes[kind]
                table = interpolate(index_1, index_2, groups[0].tables[kind], SLEW, LOAD)
            else:
                # a table left out of the Liberty is compared with the read decks that CI ran
                table = deck_value(results, port, kind)
            result[f"p{port}_{kind}_ns"] = measured[kind]
            result[f"p{port}_{kind}_table_ns"] = table
            result[f"p{port}_{kind}_error_pct"] = abs(table - measured[kind]) / measured[kind] * 100
    return result


def report_text(values, corner, run_id, liberty, core_seconds, peak_mb):
    """The bench's figures as a short report."""
    lines = [f"Read bench of the macro model at {corner.name}, run {run_id}",
             f"Written by python3 -m ixcor.signoff_bench under signoff; {core_seconds:.0f} core-seconds, "
             f"peak {peak_mb:.0f} MB.",
             f"Far bits at slew {SLEW:g} ns and load {LOAD:g} pF against {Path(liberty).name}, or against the "
             "read decks where the Liberty leaves a table out.", "",
             "port  table            table ns  bench ns  error"]
    for port in (0, 1):
        for kind in KINDS:
            lines.append(f"{port:<5} {kind:16} {values[f'p{port}_{kind}_table_ns']:<9.4f} "
                         f"{values[f'p{port}_{kind}_ns']:<9.4f} {values[f'p{port}_{kind}_error_pct']:.1f} %")
    lines.append("")
    for port in (0, 1):
        lines.append(f"port {port}: lowest 1 {values[f'p{port}_ones_min_pct']:.1f} %, highest 0 "
                     f"{values[f'p{port}_zeros_max_pct']:.1f} % of the supply")
    return "\n".join(lines) + "\n"


def main():
    try:
        corner = Corner(os.environ.get("SIGNOFF_PROCESS", "tt").upper(), float(os.environ["SIGNOFF_VDD"]),
                        float(os.environ["SIGNOFF_TEMP"]))
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except (KeyError, ValueError) as error:
        print(f"ixcor bench: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 2
    liberty = Path("libs") / f"{decks.MACRO}_{corner.name}.lib"
    timing = bench_timing(corner)
    try:
        outcome = run_deck(deck_text(corner, header, netlist, port_list(netlist), timing), folder, "read")
        results = chz.CornerResult.load(Path("build/corners") / corner.name / "results.json")
        values = figures(outcome.raw, corner, liberty, results)
    except (SimulationError, MeasureError, RawError, BenchError, OSError, KeyError, ValueError,
            chz.CharacterisationError) as error:
        print(f"ixcor bench: {error}", file=sys.stderr)
        return 1
    print(f"ixcor bench: {outcome.core_seconds:.0f} core-seconds, peak {outcome.peak_mb:.0f} MB", file=sys.stderr)
    run_id = os.environ.get("IXCOR_RUN_ID", "unnamed")
    (folder / "read_bench.txt").write_text(report_text(values, corner, run_id, liberty, outcome.core_seconds,
                                                       outcome.peak_mb))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
