"""Time1 and Time2 of port 0's far cell on the write deck and on the macro model that signoff runs, on one clock,
run outside CI.

The macro model writes 1 and then 0 into all 32 bits of the far cell's address with every mask bit set, after a
read of 0, as the macro does, while the write deck keeps the drivers and cells that its reduction keeps."""
import argparse
import importlib.util
import json
from pathlib import Path

from ixcor import decks, reference, signoff_bench, step, write
from ixcor.clock import table_timing
from ixcor.corners import corner_plan, parse_corner
from ixcor.raw import read_raw
from ixcor.run import run_all, run_deck

ROOT = Path(__file__).resolve().parents[2]
BIT = decks.Bit(127, 63, 0)
SLEW = signoff_bench.SLEW
BOUND_PCT = 5.0
BOUND_PS = 2.0

spec = importlib.util.spec_from_file_location("bench_reference", Path(__file__).parent / "bench_reference.py")
bench_reference = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_reference)


def steps(levels, times, vdd):
    """A PWL source that holds levels[0] and moves to each next level with a 50 ps ramp at each time."""
    points = [f"0 {vdd * levels[0]:g}"]
    for at, before, after in zip(times, levels, levels[1:]):
        if after != before:
            points.append(f"{at:.6g}n {vdd * before:g} {at + 0.05:.6g}n {vdd * after:g}")
    return f"pwl({' '.join(points)})"


def row_cells():
    """The accessed row's cells of the macro model other than the far cell: those of the other address, which
    keep their 1, and those written with the far cell, which hold 1 before the writes."""
    kept, written = [], []
    for column in range(64):
        if column == BIT.column:
            continue
        node = f"xbank0.xbitcell_array.xbitcell_array.xbit_r{BIT.row}_c{column}.q"
        (written if column % 2 == BIT.column % 2 else kept).append((f"r{BIT.row}_c{column}", node, "vdd"))
    return kept, written


def bench_write_deck(corner, header, netlist, timing):
    """Port 0 reads the far cell's address, then writes 1 and 0 into all its 32 bits; port 1 is deselected."""
    vdd = corner.vdd
    ports = signoff_bench.port_list(netlist)
    *_, stop = timing.edges(SLEW)
    switches = write.switch_times(timing, SLEW)
    clock = " ".join(f"{t:.6g}n {v:g}" for t, v in decks.clock_points(timing, SLEW, vdd))
    lines = [f"* ixcor write bench of the macro model, {corner.name}", f".include {header}", f".include {netlist}",
             f"vvccd1 vccd1 0 {vdd:g}", "vvssd1 vssd1 0 0",
             f"vclk0 clk0 0 pwl({clock})", f"vclk1 clk1 0 pwl({clock})",
             "vcsb0 csb0 0 0", f"vcsb1 csb1 0 {vdd:g}", f"vweb0 web0 0 {steps((1, 0, 0), switches, vdd)}"]
    for index in range(8):
        lines.append(f"vaddr0_{index} addr0_{index} 0 {vdd * ((BIT.address >> index) & 1):g}")
        lines.append(f"vaddr1_{index} addr1_{index} 0 0")
    for index in range(4):
        lines.append(f"vwmask0_{index} wmask0_{index} 0 {vdd:g}")
    for index in range(32):
        lines.append(f"vdin0_{index} din0_{index} 0 {steps((0, 1, 0), switches, vdd)}")
        lines.append(f"cdout0_{index} dout0_{index} 0 {signoff_bench.LOAD:g}p")
        lines.append(f"cdout1_{index} dout1_{index} 0 {signoff_bench.LOAD:g}p")
    lines.append(f"x0 {' '.join(decks.pin_name(p) for p in ports)} {decks.MACRO}")

    # the accessed row holds 1 but for the far cell, as the write deck's reduction states it
    data = {(BIT.row, column): column != BIT.column for column in range(64)}
    initial = signoff_bench.start_levels(netlist, vdd, data)
    lines.append(".ic " + " ".join(f"v({node})={level:g}" for node, level in initial.items()))
    kept, written = row_cells()
    cells = [decks.storage_node(BIT)] + [node for _, node, _ in kept + written]
    saved = ["v(clk0)"] + [f"v(x0.{node})" for node in cells]
    saved += [f"v(x0.{decks.bitline(cell, line)})" for cell in (BIT, BIT.partner) for line in ("bl", "br")]
    lines += [".save " + " ".join(saved), ".options method=gear",
              f".tran {timing.max_step / 10:g}n {stop:.6g}n 0 {timing.max_step:g}n uic", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="TT_1p8V_100C")
    parser.add_argument("--header", required=True, help="header.spice that signoff wrote for the read bench")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "macro" / f"{decks.MACRO}.sp"),
                        help="the macro model, written by python3 -m ixcor.macro")
    parser.add_argument("--build", default=str(ROOT / "build" / "bench_write"))
    parser.add_argument("--run-id", required=True)
    args = parser.parse_args()

    corner = parse_corner(args.corner)
    clock = reference.full_timing(corner_plan(), corner.name)
    own = table_timing(clock.high, clock.low)
    # the bench starts from stated levels with every other node at 0 V, so it keeps its longer warm-up
    bench = decks.Timing(signoff_bench.bench_timing(corner).warm, own.high, own.low, step.BENCH.max_step,
                         first_low=own.first_low)
    folder = Path(args.build)

    def bench_job():
        text = bench_write_deck(corner, Path(args.header).resolve(), Path(args.netlist).resolve(), bench)
        outcome = run_deck(text, folder / "bench", "write")
        raw = bench_reference.Renamed(read_raw(outcome.raw))
        figures = write.measure_write(raw, BIT, corner, SLEW, bench, cells=row_cells())
        return figures, outcome.core_seconds, outcome.peak_mb

    def deck_job():
        outcome = run_deck(write.write_deck(BIT, corner, SLEW, own), folder / "deck")
        return write.measure_write(outcome.raw, BIT, corner, SLEW, own), outcome.core_seconds, outcome.peak_mb

    (bench_figures, bench_cost, bench_mb), (deck_figures, deck_cost, deck_mb) = run_all(
        [bench_job, deck_job], 3000, 2, label="write bench and write deck")
    lines = [f"Write of port 0's far cell on the write deck and on the macro model at {corner.name}, run {args.run_id}",
             "Written by tests/cases/bench_write.py. Both read 0 from the far cell, write 1 and write 0 on a clock of "
             f"{clock.high:g} ns high and {clock.low:g} ns low, at slew {SLEW:g} ns. The macro model writes all 32 bits",
             "of the address with every mask bit set; the write deck keeps the drivers and cells of its reduction.", "",
             "figure   write deck   macro model   difference"]
    misses = []
    for name in ("time1", "time2"):
        own_value, bench_value = deck_figures[name], bench_figures[name]
        difference = own_value - bench_value
        percent = 100 * difference / bench_value
        missed = abs(percent) > BOUND_PCT and abs(difference) * 1000 > BOUND_PS
        misses += [name] if missed else []
        lines.append(f"{name:8} {own_value:.4f} ns    {bench_value:.4f} ns     {1000 * difference:+.1f} ps "
                     f"({percent:+.2f} %){'  misses' if missed else ''}")
    lines += ["", f"write deck {deck_cost:.0f} core-seconds, peak {deck_mb:.0f} MB; macro model {bench_cost:.0f} "
              f"core-seconds, peak {bench_mb:.0f} MB",
              f"bound: {BOUND_PCT:g} % or {BOUND_PS:g} ps, whichever is larger; "
              + (f"missed by {', '.join(misses)}" if misses else "both within it")]
    text = "\n".join(lines) + "\n"
    (ROOT / "reports" / f"bench_write_{corner.name}.txt").write_text(text)
    (folder / "bench_write.json").write_text(json.dumps(dict(bench=bench_figures, deck=deck_figures), indent=1) + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
