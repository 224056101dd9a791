"""Port 1 of the macro model in a run of reads on a corner's committed clock, against dout1's reset tables; run
outside CI.

Port 1 reads row 0 on alternate mux inputs: address 1, whose word is the partner word (--partner, 0xf0f0f0f0
unless given), then address 0, whose word is 0xffffffff, and so on, ending with address 1. Every data bit of
the row is live, because the macro model keeps every column's data path in full. A bit whose partner holds 0
reads 0, 1, 0, ... as the read decks' far bit does, and a bit whose partner holds 1 reads 1 in every cycle;
with the partner word 0x00000000 every bit's next read switches to a partner holding 0. Port 0 is deselected
with its clock running, and every dout bit carries the table's load."""
import argparse
import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ixcor import characterise as chz
from ixcor import decks, macro, step
from ixcor.clock import committed_clock
from ixcor.corners import corner_plan, parse_corner
from ixcor.header import read_header
from ixcor.kit import Bit
from ixcor.measure import crossing, interpolate, last_crossing, transition
from ixcor.netlist import spice_name
from ixcor.raw import read_raw
from ixcor.reference import full_saved
from ixcor.run import run_deck
from ixcor.signoff_bench import bench_timing, port_list, start_levels

ROOT = Path(__file__).resolve().parents[2]
FAR = Bit(0, 0, 1)
ONES = 0xFFFFFFFF
PARTNER = 0xF0F0F0F0
SLEWS = (0.005,)
LOADS = (0.00689, 0.02756)
POLICIES = {"read": step.READ, "bench": step.BENCH}


class RunError(Exception):
    pass


def word(read, partner=PARTNER):
    """The word of read `read`: reads start on the partner word and alternate."""
    return partner if read % 2 == 0 else ONES


def clock_edges(warm, high, low, slew, reads):
    """Rising and falling ramp starts of `reads` cycles after `warm`, and the stop time, in ns."""
    ramp = slew / 0.8
    rises, falls = [], []
    time = warm
    for _ in range(reads):
        rises.append(time)
        falls.append(time + ramp + high)
        time = falls[-1] + ramp + low
    return rises, falls, time


def deck_text(corner, header, netlist, ports, slew, load, reads, policy, high, low, partner=PARTNER):
    vdd = corner.vdd
    warm = bench_timing(corner).warm
    rises, falls, stop = clock_edges(warm, high, low, slew, reads)
    ramp = slew / 0.8
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        points += [(rise, 0.0), (rise + ramp, vdd), (fall, vdd), (fall + ramp, 0.0)]
    points.append((stop, 0.0))
    clock = " ".join(f"{t:.6g}n {v:g}" for t, v in points)

    # address bit 0 of port 1 switches in the middle of each low phase, so read k has address k even
    level = vdd
    address = [(0.0, level)]
    for fall in falls[:-1]:
        middle = fall + ramp + low / 2
        address += [(middle, level), (middle + 0.05, vdd - level)]
        level = vdd - level
    address.append((stop, level))
    lines = [f"* ixcor run of reads on port 1 of the macro model, {corner.name}", f".include {header}",
             f".include {netlist}", f"vvccd1 vccd1 0 {vdd:g}", "vvssd1 vssd1 0 0",
             f"vclk0 clk0 0 pwl({clock})", f"vclk1 clk1 0 pwl({clock})",
             f"vcsb0 csb0 0 {vdd:g}", "vcsb1 csb1 0 0", f"vweb0 web0 0 {vdd:g}",
             "vaddr1_0 addr1_0 0 pwl(" + " ".join(f"{t:.6g}n {v:g}" for t, v in address) + ")"]
    for index in range(1, 8):
        lines.append(f"vaddr1_{index} addr1_{index} 0 0")
    for index in range(8):
        lines.append(f"vaddr0_{index} addr0_{index} 0 0")
    for index in range(4):
        lines.append(f"vwmask0_{index} wmask0_{index} 0 {vdd:g}")
    for index in range(32):
        lines.append(f"vdin0_{index} din0_{index} 0 0")
        lines.append(f"cdout0_{index} dout0_{index} 0 {load:g}p")
        lines.append(f"cdout1_{index} dout1_{index} 0 {load:g}p")
    lines.append(f"x0 {' '.join(decks.pin_name(p) for p in ports)} {decks.MACRO}")

    # row 0 holds 0xffffffff at address 0 (even columns) and the partner word at address 1; row 127 holds 0
    data = {(0, 2 * bit): True for bit in range(32)}
    data.update({(0, 2 * bit + 1): bool(partner >> bit & 1) for bit in range(32)})
    data.update({(127, column): False for column in range(64)})
    lines.append(".ic " + " ".join(f"v({node})={level:g}" for node, level in start_levels(netlist, vdd, data).items()))
    probes = [spice_name(net) for net in full_saved(FAR)]
    probes += [f"xbank0.sel1_{s}" for s in (0, 1) if f"xbank0.sel1_{s}" not in probes]
    saved = ["v(clk1)"] + [f"v(dout1_{b})" for b in range(32)]
    saved += [f"v(x0.{net})" for net in probes if not net.startswith(("clk", "dout"))]
    lines += [".save " + " ".join(dict.fromkeys(saved)), f".options {policy.options}",
              f".tran {policy.max_step / 10:g}n {stop:.6g}n 0 {policy.max_step:g}n uic", ".end"]
    return "\n".join(lines) + "\n"


def table_value(liberty, kind, slew, load):
    """dout1's rising_edge table of `kind` at (slew, load)."""
    groups = [g for g in read_header(liberty).cell.port("dout1").timings if kind in g.tables]
    if not groups:
        raise RunError(f"{liberty}: dout1 has no {kind} table")
    index_1, index_2 = groups[0].indexes[kind]
    return float(interpolate(index_1, index_2, groups[0].tables[kind], slew, load))


def measure(raw, corner, header, slew, reads, partner=PARTNER):
    """Each read's data just before the next rising edge (the last at the end), and after each read of 1 the
    reset of every bit at the next rising edge: its 50 % delay and its transition."""
    t = raw.time * 1e9
    vdd = corner.vdd
    thresholds, derate = header.thresholds, header.slew_derate
    clock = raw["clk1"]
    rises = [crossing(t, clock, vdd * thresholds["input_threshold_pct_rise"] / 100, "rise", 0.0)]
    for _ in range(reads - 1):
        fall = crossing(t, clock, vdd * thresholds["input_threshold_pct_fall"] / 100, "fall", rises[-1])
        rises.append(crossing(t, clock, vdd * thresholds["input_threshold_pct_rise"] / 100, "rise", fall))
    falls = [crossing(t, clock, vdd * thresholds["input_threshold_pct_fall"] / 100, "fall", r) for r in rises]
    falls_90 = [crossing(t, clock, 0.9 * vdd, "fall", r) for r in rises]
    judged = [rises[k + 1] - 0.01 for k in range(reads - 1)] + [float(t[-1])]

    errors = []
    for read, when in enumerate(judged):
        for bit in range(32):
            level = float(np.interp(when, t, raw[f"dout1_{bit}"])) / vdd
            expected = word(read, partner) >> bit & 1
            if (expected and level < 0.9) or (not expected and level > 0.1):
                errors.append(f"read {read} bit {bit}: {level * 100:.1f} % of the supply, expected {expected}")
    if errors:
        raise RunError(f"{raw.path}: wrong data: " + "; ".join(errors[:8]))

    ones = []
    for read in range(1, reads - 1, 2):
        edge, fall_edge = rises[read + 1], falls[read + 1]
        bits = {}
        for bit in range(32):
            dout = raw[f"dout1_{bit}"]
            fall_at = crossing(t, dout, vdd * thresholds["output_threshold_pct_fall"] / 100, "fall", edge)
            if fall_at > fall_edge:
                raise RunError(f"{raw.path}: dout1[{bit}] does not reset in the high phase after read {read}")
            bits[str(bit)] = dict(
                cell_fall=fall_at - edge,
                fall_transition=transition(t, dout, vdd * thresholds["slew_lower_threshold_pct_fall"] / 100,
                                           vdd * thresholds["slew_upper_threshold_pct_fall"] / 100, "fall", edge)
                * derate)
        dout = raw[f"dout1_{FAR.bit}"]
        time3 = last_crossing(t, dout, 0.9 * vdd, "rise", falls[read], rises[read + 1]) - falls_90[read]
        access = last_crossing(t, dout, vdd * thresholds["output_threshold_pct_rise"] / 100, "rise", falls[read],
                               rises[read + 1]) - falls[read]
        ones.append(dict(read=read, edge=edge, access=access, time3=time3, bits=bits))
    return ones


SELECT = "x0.xbank0.sel1_1"
LATCH = f"x0.xbank0.xport_data1.xsense_amp_array1.xsa_d{FAR.bit}.dint_bar"


def latch_probe(raw, corner, edge):
    """The nets through which the other bits reach the far bit's reset at the rising edge `edge` (ns): the
    select line of the partner column, which drives the column mux of every data bit, 0.8 ns after the edge
    and at its highest in the 2 ns after it, the 50 % fall of the sense enable, and the far bit's dint_bar,
    the gate of the NMOS that pulls dout down, 2 ns after the edge."""
    t = raw.time * 1e9
    select = raw[SELECT]
    window = (t >= edge) & (t <= edge + 2.0)
    if not window.any():
        raise RunError(f"{raw.path}: no time point in the 2 ns after the edge at {edge:.3f} ns")
    return dict(select_08=float(np.interp(edge + 0.8, t, select)), select_peak=float(select[window].max()),
                sense_fall=crossing(t, raw["x0.s_en1"], corner.vdd / 2, "fall", edge) - edge,
                dint_bar_20=float(np.interp(edge + 2.0, t, raw[LATCH])))


def summary(ones, partner=PARTNER):
    """After each read of 1: the far bit, and the fastest bit of each pattern (the reset's bus value)."""
    rows = []
    for entry in ones:
        row = dict(read=entry["read"], access=entry["access"], time3=entry["time3"])
        for name, pattern in (("alternating", 0), ("repeated", 1)):
            bits = [b for b in entry["bits"] if (partner >> int(b) & 1) == pattern]
            if not bits:
                continue
            for kind in ("cell_fall", "fall_transition"):
                values = [entry["bits"][b][kind] for b in bits]
                row[f"{name}_{kind}"] = min(values)
                row[f"{name}_{kind}_max"] = max(values)
        far = entry["bits"][str(FAR.bit)]
        row["far_cell_fall"], row["far_fall_transition"] = far["cell_fall"], far["fall_transition"]
        rows.append(row)
    return rows


def report_text(results, liberty):
    first = results[0]
    lines = [f"Port 1 of the macro model in a run of reads at {first['corner']}, run {first['run']}",
             "Written by tests/cases/read_run.py. Row 0 read on alternate mux inputs (the partner word, then "
             f"0xffffffff), {first['reads']} reads on the committed clock ({first['high']:g} ns high and low), port 0 "
             "deselected, every dout1 bit at the load, each reset taken at the rising edge after a read of 1. "
             "'alt' are the bits whose next read is the partner holding 0, as the read decks' far bit reads, and "
             "'rep' those that read 1 again; with the partner word 0x00000000 every bit is 'alt'. Bus values are "
             "the fastest bit, as the Liberty's reset is, and the errors are the table's against them. The first "
             "read of 1 follows the bench's start by one cycle. Tables interpolated from "
             f"{Path(liberty).name}. Times in ns.", ""]
    for result in results:
        lines.append(f"partner word 0x{result['partner']:08x}, slew {result['slew']:g} ns, load {result['load']:g} pF, "
                     f"{result['policy']} step policy ({result['options']}, {result['max_step']:g} ns); "
                     f"{result['points']} points, {result['core_seconds']:.0f} core-seconds")
        table = {kind: result[f"table_{kind}"] for kind in ("cell_fall", "fall_transition")}
        lines.append(f"  table: cell_fall {table['cell_fall']:.4f}, fall_transition {table['fall_transition']:.4f}")
        lines.append("  read  access  time3   far fall  far trans  alt fall (error)    alt trans (error)   "
                     "rep fall  rep trans")
        for row in result["rows"]:
            fall_error = (table["cell_fall"] - row["alternating_cell_fall"]) / row["alternating_cell_fall"] * 100
            slew_error = ((table["fall_transition"] - row["alternating_fall_transition"])
                          / row["alternating_fall_transition"] * 100)
            repeated = (f"{row['repeated_cell_fall']:.4f}    {row['repeated_fall_transition']:.4f}"
                        if "repeated_cell_fall" in row else "none")
            lines.append(f"  {row['read']:<5} {row['access']:.4f}  {row['time3']:.4f}  {row['far_cell_fall']:.4f}    "
                         f"{row['far_fall_transition']:.4f}     {row['alternating_cell_fall']:.4f} ({fall_error:+.1f} %)  "
                         f"{row['alternating_fall_transition']:.4f} ({slew_error:+.1f} %)  {repeated}")
        latch = result["latch"]
        lines.append(f"  reset after read {result['rows'][-1]['read']}: sel1_1 {latch['select_08']:.3f} V 0.8 ns after the "
                     f"edge, at most {latch['select_peak']:.3f} V; s_en1 falls through 50 % {latch['sense_fall']:.4f} ns "
                     f"after it; the far bit's dint_bar {latch['dint_bar_20']:.3f} V 2 ns after it")
        lines.append("")
    return "\n".join(lines)


def one_run(corner, folder, header, netlist, ports, slew, load, reads, policy_name, partner, run_id, clock,
            liberty):
    policy = POLICIES[policy_name]
    place = folder / f"s{slew:g}_l{load:g}_{policy_name}_{partner:08x}"
    record = place / "run.json"
    text = deck_text(corner, header, netlist, ports, slew, load, reads, policy, clock["high"], clock["low"],
                              partner)
    if record.exists():
        kept = json.loads(record.read_text())
        if kept.get("deck") == text:
            return kept
    outcome = run_deck(text, place, "read", progress=place / "progress.json")
    raw = read_raw(outcome.raw)
    ones = measure(raw, corner, read_header(chz.shipped_liberty()), slew, reads, partner)
    result = dict(run=run_id, corner=corner.name, slew=slew, load=load, reads=reads, policy=policy_name,
                  partner=partner, options=policy.options, max_step=policy.max_step, high=clock["high"],
                  low=clock["low"], points=raw.points, core_seconds=outcome.core_seconds, peak_mb=outcome.peak_mb,
                  ones=ones, rows=summary(ones, partner), latch=latch_probe(raw, corner, ones[-1]["edge"]),
                  deck=text,
                  table_cell_fall=table_value(liberty, "cell_fall", slew, load),
                  table_fall_transition=table_value(liberty, "fall_transition", slew, load))
    record.write_text(json.dumps(result, indent=1) + "\n")
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="TT_1p8V_100C")
    parser.add_argument("--build", default=str(ROOT / "build" / "read_run"),
                        help="the runs' folder; --report-only reads every run.json below it")
    parser.add_argument("--run-id")
    parser.add_argument("--reads", type=int, default=9, help="reads in the run, odd, at least 9")
    parser.add_argument("--slew", type=float, action="append")
    parser.add_argument("--load", type=float, action="append")
    parser.add_argument("--policy", action="append", choices=sorted(POLICIES))
    parser.add_argument("--partner", type=lambda text: int(text, 16), default=PARTNER,
                        help="the word at address 1, in hex (default f0f0f0f0)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--report-only", action="store_true",
                        help="write the report from every run.json under --build and run nothing")
    args = parser.parse_args()
    corner = parse_corner(args.corner)
    liberty = ROOT / "libs" / f"{decks.MACRO}_{corner.name}.lib"
    report = ROOT / "reports" / f"read_run_{corner.name}.txt"
    folder = Path(args.build)
    if args.report_only:
        results = []
        for path in sorted(folder.glob("**/run.json")):
            result = json.loads(path.read_text())
            # a run whose raw file is kept is measured again, so that the report follows this measurement
            raw_path = path.parent / "read.raw"
            if raw_path.exists():
                raw = read_raw(raw_path)
                result["ones"] = measure(raw, corner, read_header(chz.shipped_liberty()), result["slew"],
                                         result["reads"], result["partner"])
                result["rows"] = summary(result["ones"], result["partner"])
                result["latch"] = latch_probe(raw, corner, result["ones"][-1]["edge"])
                path.write_text(json.dumps(result, indent=1) + "\n")
            results.append(result)
        if not results:
            raise SystemExit(f"{folder}: no run.json")
        # fewest bits that read 1 again first
        results.sort(key=lambda r: (bin(r["partner"]).count("1"), r["policy"], r["slew"], r["load"]))
        report.write_text(report_text(results, liberty))
        print(report.read_text())
        return 0
    if not args.run_id:
        parser.error("a new run needs --run-id")
    if args.reads < 9 or args.reads % 2 == 0:
        parser.error("--reads must be odd and at least 9, so that four reads of 1 reset into a read of 0")
    if not 0 <= args.partner <= ONES:
        parser.error("--partner must be a 32-bit word")

    clock = committed_clock(corner_plan(), corner.name)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f".lib {decks.model_library()} {decks.model_section(corner)}\n.option seed=1\n"
                      f".temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n")
    netlist = folder / f"{decks.MACRO}.sp"
    text, _, _ = macro.build()
    netlist.write_text(text)
    ports = port_list(netlist)

    jobs = [(slew, load, policy) for policy in (args.policy or ["read"]) for slew in (args.slew or SLEWS)
            for load in (args.load or LOADS)]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: one_run(corner, folder, header, netlist, ports, job[0], job[1],
                                                    args.reads, job[2], args.partner, args.run_id, clock, liberty),
                                jobs))
    report.write_text(report_text(results, liberty))
    print(report.read_text())
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
