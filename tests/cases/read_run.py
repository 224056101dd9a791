"""Port 1 of a reduced macro netlist in a run of reads on a corner's committed clock, against dout1's reset tables or
the decks that take them; run outside CI.

Port 1 reads row 0 on alternate mux inputs: address 1, whose word is the partner word, then address 0, and so
on, ending with address 1 (--words WORD0/PARTNER, address 0's word and the partner word, ffffffff/f0f0f0f0 unless
given). Every data bit of the row is live, because both netlists keep every column's data path in full. The reset
is taken on the bits that hold 1 at address 0: a bit whose partner holds 0 reads 0, 1, 0, ... as the read
decks' far bit does, and a bit whose partner holds 1 reads 1 in every cycle; the bits that hold 0 at address 0
read 0 again or switch from 0 to 1, as their partner holds. Port 0 is deselected with its clock running, and
every dout bit carries the table's load.

--netlist macro runs the macro model that signoff simulates (rows 0 and 127 live, 64-cell sections), whose resets
are compared with dout1's tables in the Liberty; --netlist four_rows runs the macro's netlist with rows 0, 1, 126
and 127 live and the others frozen as their access devices storing 0, every word and bit line of the live rows in
sections of 8 cells, as the read decks' wire, whose resets are compared with the read decks and the reset decks
of port 1's far and near cells at the same point."""
import argparse
import json
from dataclasses import replace
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ixcor import characterise as chz
from ixcor import decks, macro, step
from ixcor.clock import committed_clock
from ixcor.corners import corner_plan, parse_corner
from ixcor.header import read_header
from ixcor.kit import Bit
from ixcor.layout import far_and_near
from ixcor.measure import crossing, interpolate, last_crossing, transition
from ixcor.netlist import spice_name
from ixcor.raw import read_raw
from ixcor.reference import full_saved, read_progress
from ixcor.run import Run, run_deck
from ixcor.signoff_bench import bench_timing, port_list, start_levels

ROOT = Path(__file__).resolve().parents[2]
FAR = Bit(0, 0, 1)
ONES = 0xFFFFFFFF
PARTNER = 0xF0F0F0F0
SLEWS = (0.005,)
LOADS = (0.00689, 0.02756)
POLICIES = {"read": step.READ, "bench": step.BENCH}
# the netlists: live rows, cells in one wire section, the title of their report and its file's stem
NETLISTS = {
    "macro": dict(rows=macro.ROWS_KEPT, section_cells=macro.SECTION_CELLS, title="the macro model",
                  stem="read_run"),
    "four_rows": dict(rows=(0, 1, 126, 127), section_cells=8, stem="read_run_four_rows",
                      title="the macro netlist with rows 0, 1, 126 and 127 live"),
}


class RunError(Exception):
    pass


def word(read, partner=PARTNER, word0=ONES):
    """The word of read `read`: reads start on the partner word and alternate with `word0`, address 0's word."""
    return partner if read % 2 == 0 else word0


def history(partner, word0=ONES):
    """How many bits go from 1 to 0, 1 to 1, 0 to 1 and 0 to 0 between a read of address 0 and the next."""
    counts = {"1 to 0": 0, "1 to 1": 0, "0 to 1": 0, "0 to 0": 0}
    for bit in range(32):
        counts[f"{word0 >> bit & 1} to {partner >> bit & 1}"] += 1
    return counts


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


def deck_text(corner, header, netlist, ports, slew, load, reads, policy, high, low, partner=PARTNER, word0=ONES,
              rows=macro.ROWS_KEPT, title="the macro model"):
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
    lines = [f"* ixcor run of reads on port 1 of {title}, {corner.name}", f".include {header}",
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

    # row 0 holds `word0` at address 0 (even columns) and the partner word at address 1; the other live rows hold 0
    data = {(0, 2 * bit): bool(word0 >> bit & 1) for bit in range(32)}
    data.update({(0, 2 * bit + 1): bool(partner >> bit & 1) for bit in range(32)})
    data.update({(row, column): False for row in rows if row != 0 for column in range(64)})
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


def measure(raw, corner, header, slew, reads, partner=PARTNER, word0=ONES):
    """Each read's data just before the next rising edge (the last at the end), and after each read of address 0
    the reset of every bit that holds 1 there at the next rising edge: its 50 % delay and its transition."""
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
            expected = word(read, partner, word0) >> bit & 1
            if (expected and level < 0.9) or (not expected and level > 0.1):
                errors.append(f"read {read} bit {bit}: {level * 100:.1f} % of the supply, expected {expected}")
    if errors:
        raise RunError(f"{raw.path}: wrong data: " + "; ".join(errors[:8]))

    ones = []
    for read in range(1, reads - 1, 2):
        edge, fall_edge = rises[read + 1], falls[read + 1]
        bits = {}
        for bit in (b for b in range(32) if word0 >> b & 1):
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
    """After each read of address 0: the far bit, and the fastest bit of each pattern among the bits that reset
    (the reset's bus value)."""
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


def percent(deck, run):
    return (deck - run) / run * 100


def _latch_line(result):
    latch = result["latch"]
    return (f"  reset after read {result['rows'][-1]['read']}: sel1_1 {latch['select_08']:.3f} V 0.8 ns after the "
            f"edge, at most {latch['select_peak']:.3f} V; s_en1 falls through 50 % {latch['sense_fall']:.4f} ns "
            f"after it; the far bit's dint_bar {latch['dint_bar_20']:.3f} V 2 ns after it")


def _four_rows_rows(result):
    """The decks' bus values at the run's point and each reset of the run against them."""
    lines = []
    for key, (_, _, name) in DECKS.items():
        deck = result["decks"][key]
        bits = ", ".join(f"{label} {figures['cell_fall']:.4f} and {figures['fall_transition']:.4f}"
                         for label, figures in sorted(deck["bits"].items()))
        lines.append(f"  {name}: cell_fall {deck['cell_fall']:.4f}, fall_transition {deck['fall_transition']:.4f} "
                     f"({bits})")
    lines.append("  read  access  time3   alt fall  (the decks' errors, in that order)  alt trans  (the decks' errors)"
                 "  rep fall  rep trans")
    decks = [result["decks"][key] for key in DECKS]
    for row in result["rows"]:
        fall, slew = row["alternating_cell_fall"], row["alternating_fall_transition"]
        repeated = (f"{row['repeated_cell_fall']:.4f}    {row['repeated_fall_transition']:.4f}"
                    if "repeated_cell_fall" in row else "none")
        falls = ", ".join(f"{percent(deck['cell_fall'], fall):+.1f}" for deck in decks)
        slews = ", ".join(f"{percent(deck['fall_transition'], slew):+.1f}" for deck in decks)
        lines.append(f"  {row['read']:<5} {row['access']:.4f}  {row['time3']:.4f}  {fall:.4f}    ({falls} %)  "
                     f"{slew:.4f}     ({slews} %)  {repeated}")
    lines.append(_latch_line(result))
    lines.append("")
    return lines


# the decks run at each four-row point: the other bits' history, whether the first low phase is the clock's low
# phase rather than the tables' long one, and the report's words
DECKS = {"ones": ("ones", False, "read decks (the other bits read 1 again)"),
         "switching": ("switching", False, "reset decks (the other bits switch from 0 to 1)"),
         "switching_plain": ("switching", True, "reset decks after a plain first low phase")}


def deck_bus(corner, slew, load, folder, name):
    """Port 1's reset from the decks DECKS[name] of its far and near cells at (slew, load) on the corner's committed
    clock: the fastest bit's cell_fall and fall_transition."""
    others, plain, _ = DECKS[name]
    header = read_header(chz.shipped_liberty())
    timing = chz.read_timing(corner)
    if plain:
        timing = replace(timing, first_low=None)
    bits = {}
    for bit in far_and_near(1):
        figures, wrong, _ = chz.run_read(bit, corner, slew, load, timing, header, Path(folder) / f"{bit.label}_{name}",
                                         others=others)
        if wrong:
            raise RunError(f"the {others} deck of {bit.label} at slew {slew:g} ns, load {load:g} pF read wrong data: "
                           f"{wrong}")
        if figures["fall_edge"] != "rising_edge":
            raise RunError(f"the {others} deck of {bit.label} resets on the {figures['fall_edge']}")
        bits[bit.label] = dict(cell_fall=figures["fall_delay"], fall_transition=figures["fall_transition"])
    return dict(bits=bits, cell_fall=min(b["cell_fall"] for b in bits.values()),
                fall_transition=min(b["fall_transition"] for b in bits.values()))


def _four_rows_intro(first):
    return [f"Port 1 of {NETLISTS['four_rows']['title']} in a run of reads at {first['corner']}, run {first['run']}",
            "Written by tests/cases/read_run.py. The kit's netlist of the macro with the periphery and every "
            "column's data path in full, rows 0, 1, 126 and 127 live and the other rows frozen as their access "
            "devices storing 0, the array model's wire on every bit line, the replica bit lines and the live rows' "
            "word lines in pi sections of 8 cells. Row 0 read on alternate mux inputs (address 1, the partner word, "
            f"then address 0), {first['reads']} reads on the committed clock ({first['high']:g} ns high and low), "
            "port 0 deselected, every dout1 bit at the load, each reset taken at the rising edge after a read of "
            "address 0 on the bits that hold 1 there. 'alt' are those whose partner holds 0, as the read decks' far "
            "bit, and 'rep' those whose partner holds 1; each run gives how many bits go from 1 to 0, 1 to 1, 0 to 1 "
            "and 0 to 0 from address 0 to the next read. The first read of address 0 follows the start by one cycle. "
            "At each run's point the read decks, from which dout1's reset tables were taken, and the reset decks "
            "of port 1's far and near cells run on the committed clock with the tables' start, whose first low "
            "phase is long (README, Cycle timing), and the reset decks again after a plain first low phase, as "
            "long as the clock's; bus values are the "
            "fastest bit, as the Liberty's reset is, and the errors are the decks' against the run's fastest 'alt' "
            "bit. Times in ns.", ""]


def report_text(results, liberty, netlist="macro"):
    first = results[0]
    if netlist == "four_rows":
        lines = _four_rows_intro(first)
    else:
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
        words = f"partner word 0x{result['partner']:08x}"
        if netlist == "four_rows":
            counts = history(result["partner"], result["word0"])
            words = (f"address 0 word 0x{result['word0']:08x}, partner word 0x{result['partner']:08x} ("
                     + ", ".join(f"{name}: {count}" for name, count in counts.items()) + ")")
        lines.append(f"{words}, slew {result['slew']:g} ns, load {result['load']:g} pF, "
                     f"{result['policy']} step policy ({result['options']}, {result['max_step']:g} ns); "
                     f"{result['points']} points, {result['core_seconds']:.0f} core-seconds")
        if netlist == "four_rows":
            lines += _four_rows_rows(result)
            continue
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
        lines.append(_latch_line(result))
        lines.append("")
    return "\n".join(lines)


def place_of(folder, slew, load, policy_name, words):
    """The run folder of one run of reads."""
    word0, partner = words
    stem = f"s{slew:g}_l{load:g}_{policy_name}_{partner:08x}"
    return folder / (stem if word0 == ONES else f"{stem}_{word0:08x}")


def finished_run(place, text):
    """A run of this deck in `place` that finished without a record, as when its measurement failed: its raw file
    and cost, so that hours of simulation are measured again rather than lost; None when there is none. A
    garbled progress file fails."""
    if not all((place / name).exists() for name in ("progress.json", "read.raw", "read.sp")):
        return None
    if (place / "read.sp").read_text() != text:
        return None
    progress = read_progress(place)
    if progress["state"] != "finished":
        return None
    return Run(place, place / "read.raw", progress["core_seconds"], progress["peak_mb"], progress["history"][-1][0])


def one_run(corner, folder, header, netlist, ports, slew, load, reads, policy_name, words, run_id, clock, liberty,
            setting):
    policy = POLICIES[policy_name]
    word0, partner = words
    place = place_of(folder, slew, load, policy_name, words)
    record = place / "run.json"
    text = deck_text(corner, header, netlist, ports, slew, load, reads, policy, clock["high"], clock["low"],
                     partner, word0, setting["rows"], setting["title"])
    if record.exists():
        kept = json.loads(record.read_text())
        if kept.get("deck") == text:
            return kept
    outcome = finished_run(place, text) or run_deck(text, place, "read", progress=place / "progress.json")
    raw = read_raw(outcome.raw)
    ones = measure(raw, corner, read_header(chz.shipped_liberty()), slew, reads, partner, word0)
    result = dict(run=run_id, corner=corner.name, slew=slew, load=load, reads=reads, policy=policy_name,
                  partner=partner, word0=word0, options=policy.options, max_step=policy.max_step,
                  high=clock["high"], low=clock["low"], points=raw.points, core_seconds=outcome.core_seconds,
                  peak_mb=outcome.peak_mb, ones=ones, rows=summary(ones, partner),
                  latch=latch_probe(raw, corner, ones[-1]["edge"]), deck=text)
    if setting is not NETLISTS["four_rows"]:
        result.update(table_cell_fall=table_value(liberty, "cell_fall", slew, load),
                      table_fall_transition=table_value(liberty, "fall_transition", slew, load))
    record.write_text(json.dumps(result, indent=1) + "\n")
    return result


def with_decks(records, corner, folder, jobs):
    """The decks of DECKS at each point of the four-row records (path, result) that lack them, each point run once,
    written into every record there."""
    wanted = sorted({(r["slew"], r["load"], name) for _, r in records for name in DECKS if name not in r.get("decks", {})})

    def run(key):
        slew, load, name = key
        return key, deck_bus(corner, slew, load, folder / "decks" / f"s{slew:g}_l{load:g}", name)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = dict(pool.map(run, wanted))
    for path, result in records:
        decks_run = result.setdefault("decks", {})
        for name in DECKS:
            if name not in decks_run:
                decks_run[name] = found[result["slew"], result["load"], name]
        path.write_text(json.dumps(result, indent=1) + "\n")


def word_pair(text):
    """WORD0/PARTNER in hex: address 0's word, which must hold 1 on the far bit, and the partner word at address
    1, which must hold 0 there, so that the far bit reads 0, 1, 0, ... as the read decks' far bit does."""
    try:
        word0, partner = (int(part, 16) for part in text.split("/"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not two hex words as WORD0/PARTNER") from None
    if not (0 <= word0 <= ONES and 0 <= partner <= ONES):
        raise argparse.ArgumentTypeError(f"{text!r}: each word must fit in 32 bits")
    if not (word0 >> FAR.bit & 1) or partner >> FAR.bit & 1:
        raise argparse.ArgumentTypeError(f"{text!r}: the far bit {FAR.bit} must hold 1 at address 0 and 0 at address 1")
    return word0, partner


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="TT_1p8V_100C")
    parser.add_argument("--netlist", choices=sorted(NETLISTS), default="macro")
    parser.add_argument("--build", help="the runs' folder (default build/read_run or build/read_run_four_rows); "
                        "--report-only reads every run.json below it")
    parser.add_argument("--run-id")
    parser.add_argument("--reads", type=int, default=9, help="reads in the run, odd, at least 7")
    parser.add_argument("--slew", type=float, action="append")
    parser.add_argument("--load", type=float, action="append")
    parser.add_argument("--policy", action="append", choices=sorted(POLICIES))
    parser.add_argument("--words", type=word_pair, action="append",
                        help=f"address 0's word and the partner word at address 1, in hex as WORD0/PARTNER "
                             f"(default ffffffff/{PARTNER:08x}); may be repeated")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--report-only", action="store_true",
                        help="write the report from every run.json under --build, running only the decks that a "
                             "four-row record lacks")
    args = parser.parse_args()
    corner = parse_corner(args.corner)
    setting = NETLISTS[args.netlist]
    liberty = ROOT / "libs" / f"{decks.MACRO}_{corner.name}.lib"
    report = ROOT / "reports" / f"{setting['stem']}_{corner.name}.txt"
    folder = Path(args.build) if args.build else ROOT / "build" / setting["stem"]
    if args.report_only:
        def remeasured(path):
            result = json.loads(path.read_text())
            # a run whose raw file is kept is measured again, so that the report follows this measurement
            raw_path = path.parent / "read.raw"
            if raw_path.exists():
                raw = read_raw(raw_path)
                result["ones"] = measure(raw, corner, read_header(chz.shipped_liberty()), result["slew"],
                                         result["reads"], result["partner"], result["word0"])
                result["rows"] = summary(result["ones"], result["partner"])
                result["latch"] = latch_probe(raw, corner, result["ones"][-1]["edge"])
            path.write_text(json.dumps(result, indent=1) + "\n")
            return path, result

        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            records = list(pool.map(remeasured, sorted(folder.glob("**/run.json"))))
        if not records:
            raise SystemExit(f"{folder}: no run.json")
        if args.netlist == "four_rows":
            with_decks(records, corner, folder, args.jobs)
        results = [result for _, result in records]
        # by the words' history, then fewest bits that read 1 again first
        results.sort(key=lambda r: (bin(r["word0"]).count("1") == 32, r["word0"], bin(r["partner"]).count("1"),
                                    r["policy"], r["slew"], r["load"]))
        report.write_text(report_text(results, liberty, args.netlist))
        print(report.read_text())
        return 0
    if not args.run_id:
        parser.error("a new run needs --run-id")
    if args.reads < 7 or args.reads % 2 == 0:
        parser.error("--reads must be odd and at least 7, so that three reads of address 0 reset into a read of "
                     "the partner")

    clock = committed_clock(corner_plan(), corner.name)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f".lib {decks.model_library()} {decks.model_section(corner)}\n.option seed=1\n"
                      f".temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n")
    netlist = folder / f"{decks.MACRO}.sp"
    text, _, _ = macro.build(rows=setting["rows"], section_cells=setting["section_cells"])
    netlist.write_text(text)
    ports = port_list(netlist)

    jobs = [(slew, load, policy, words) for policy in (args.policy or ["read"]) for slew in (args.slew or SLEWS)
            for load in (args.load or LOADS) for words in (args.words or [(ONES, PARTNER)])]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: one_run(corner, folder, header, netlist, ports, job[0], job[1],
                                                    args.reads, job[2], job[3], args.run_id, clock, liberty,
                                                    setting), jobs))
    if args.netlist == "four_rows":
        records = [(place_of(folder, *job[:3], job[3]) / "run.json", result) for job, result in zip(jobs, results)]
        with_decks(records, corner, folder, args.jobs)
    report.write_text(report_text(results, liberty, args.netlist))
    print(report.read_text())
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
