"""Full-netlist runs against the reduced decks at the same corner, slew, load and clock, run outside CI.

Reads the full_run.json of each finished run of `ixcor reference` and the progress.json of each unfinished one,
runs the reduced deck of each finished point and writes the report."""
import argparse
import importlib.util
import json
import re
from dataclasses import replace
from pathlib import Path

from ixcor import characterise as chz
from ixcor import cycle, decks, reference
from ixcor.corners import parse_corner
from ixcor.header import read_header
from ixcor.raw import read_raw
from ixcor.run import run_all, run_deck

ROOT = Path(__file__).resolve().parents[2]

spec = importlib.util.spec_from_file_location("bench_reference", Path(__file__).parent / "bench_reference.py")
bench_reference = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_reference)
REPORT = ROOT / "reports" / "full_netlist.txt"
FIGURES = ("access", "rise_transition", "fall_delay", "fall_transition")
BOUND_PCT = 5.0
BOUND_PS = 2.0
LEVEL_MV = 20.0
HALF_PCT = 1.0
# a net parts when it stays 5 % of the supply away from the other deck's for 0.1 ns
PART_SHARE = 0.05
PART_HOLD_NS = 0.1


def bit_of(label):
    match = re.fullmatch(r"p(\d)_r(\d+)_c(\d+)", label)
    if not match:
        raise SystemExit(f"garbled bit label {label!r}")
    return decks.Bit(int(match[2]), int(match[3]), int(match[1]))


def reduced_table(run, folder, header):
    corner = parse_corner(run["corner"])
    bit = bit_of(run["bit"])
    # the same clock and start as the full run, on the read decks' own step limit
    timing = replace(decks.Timing(**run["timing"]), max_step=cycle.table_timing(1.0, 1.0).max_step)
    figures, wrong, outcome = chz.run_read(bit, corner, run["slew"], run["load"], timing, header, folder,
                                           decks.reduced_lines(bit)[0], start="idle")
    if wrong:
        raise SystemExit(f"the reduced deck's read failed: {wrong}")
    return figures, outcome.core_seconds


def reduced_reset(run, folder, header, full_settings=False):
    """The reduced deck on the full run's clock, saving the full run's nets, measured as the full run is.

    With `full_settings` the deck integrates with the full run's options and step limit instead of its own,
    so that the comparison measures the reduction alone."""
    corner = parse_corner(run["corner"])
    bit = bit_of(run["bit"])
    timing = decks.Timing(**run["timing"])
    options = run["options"]
    if not full_settings:
        timing = replace(timing, max_step=cycle.table_timing(1.0, 1.0).max_step)
        options = decks.READ_OPTIONS
    lines = decks.reduced_lines(bit)[0]
    text = decks.read_deck(bit, corner, run["slew"], run["load"], timing, lines=lines, options=options,
                           saved=reference.full_saved(bit), start="idle")
    outcome = run_deck(text, folder)
    figures = reference.measure_through_reset(outcome.raw, bit, corner, run["slew"], timing, header)
    return figures, outcome.core_seconds, outcome.raw


def reset_lines(run, figures, raw_path, full_folder, misses, bench=None, more=()):
    """The comparison of one full run cut after its reset with the reduced deck on the same clock, with each
    further deck of `more` (label, figures, raw file) on that clock, and with the macro model's bench on that
    clock where `bench` (its bench_run.json and raw file) is given."""
    vdd = parse_corner(run["corner"]).vdd
    bit = bit_of(run["bit"])
    decks_compared = [("reduced deck", figures, read_raw(raw_path), 0.0)]
    decks_compared += [(label, found, read_raw(path), 0.0) for label, found, path in more]
    if bench is not None:
        found, bench_raw = bench
        if run["bit"] not in found["ports"]:
            raise SystemExit(f"the bench run {found['run']} holds no figures of {run['bit']}")
        decks_compared.append(("macro model", found["ports"][run["bit"]], bench_raw, found["shift_ns"]))
    names = "".join(f"   {name[:14]:14}  difference        " for name, *_ in decks_compared)
    lines = [f"  figure            full netlist{names}"]
    for name in FIGURES + ("time3",):
        full = run["figures"][name]
        line = f"  {name:17} {full:.4f} ns   "
        for label, found, *_ in decks_compared:
            own = found[name]
            difference = own - full
            percent = 100 * difference / full
            missed = abs(percent) > BOUND_PCT and abs(difference) * 1000 > BOUND_PS
            line += f"  {own:.4f} ns       {1000 * difference:+7.1f} ps {percent:+6.2f} %{' !' if missed else '  '}"
            if missed:
                misses.append(f"{run['bit']} {label} {name} {percent:+.2f} %")
        lines.append(line)
    for label, found, *_ in decks_compared:
        rows = [(name, run["figures"][name], found[name]) for name in FIGURES + ("time3",)]
        lines.append(f"  largest difference of the {label}: {reference.largest_difference(rows)[0]}")
    lines.append(f"  at the measured read's falling edge (bound {LEVEL_MV:g} mV), full netlist then each deck:")
    for name, full in run["figures"]["levels_at_fall"].items():
        line = f"    {name:9} {full:.3f} V"
        for _, found, *_ in decks_compared:
            own = found["levels_at_fall"][name]
            apart = abs(own - full) * 1000 > LEVEL_MV
            line += f"   {own:.3f} V {1000 * (own - full):+7.1f} mV{' apart' if apart else '      '}"
        lines.append(line)
    lines.append(f"  50 % times after the falling edge (bound {HALF_PCT:g} %), full netlist then each deck:")
    for name, full in run["figures"]["half_times"].items():
        line = f"    {name:9} {full:.4f} ns"
        for _, found, *_ in decks_compared:
            own = found["half_times"][name]
            percent = 100 * (own - full) / full
            line += f"   {own:.4f} ns {percent:+6.2f} %{' apart' if abs(percent) > HALF_PCT else '      '}"
        lines.append(line)
    full_raw = read_raw(Path(full_folder) / "deck.raw")
    for label, _, own_raw, shift in decks_compared:
        nets = [net for net in reference.full_saved(bit) if f"v({net})" in full_raw and f"v({net})" in own_raw]
        left = [net for net in reference.full_saved(bit) if net not in nets]
        end = min(float(full_raw.time[-1]) * 1e9, float(own_raw.time[-1]) * 1e9 - shift)
        parted = reference.first_parting(full_raw, own_raw, nets, PART_SHARE * vdd, 0.0, end, PART_HOLD_NS, shift)
        lines.append(f"  {label}: first net that stays {1000 * PART_SHARE * vdd:g} mV apart from the full netlist's for "
                     f"{PART_HOLD_NS:g} ns: " + (f"{parted[0]} at {parted[1]:.3f} ns" if parted else "none"))
        if left:
            lines.append(f"    not compared, no node of the {label}: {', '.join(left)}")
    return lines


def reduced_verdict(run, folder):
    corner = parse_corner(run["corner"])
    bit = bit_of(run["bit"])
    timing = cycle.scan_timing(run["timing"]["high"])
    passed, failure, cost = cycle.read_verdict(bit, corner, run["slew"], run["load"], timing, folder,
                                               decks.reduced_lines(bit)[0], start="idle")
    return ("pass" if passed else f"fail: {failure}"), cost


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="*", help="full_run.json files of finished runs of ixcor reference")
    parser.add_argument("--unfinished", nargs="*", default=[],
                        help="folders of runs of ixcor reference that did not finish")
    parser.add_argument("--starts", nargs="*", default=[],
                        help="folders of runs of ixcor reference whose cost to --start-ns is compared")
    parser.add_argument("--start-ns", type=float, default=5.0)
    parser.add_argument("--bench", help="folder of a run of tests/cases/bench_reference.py on the same clock")
    parser.add_argument("--build", default=str(ROOT / "build" / "full_report"))
    parser.add_argument("--run-id", required=True)
    parser.add_argument("--report", default=str(REPORT))
    args = parser.parse_args()

    header = read_header(chz.shipped_liberty())
    runs = [json.loads(Path(path).read_text()) for path in args.runs]
    bench = None
    if args.bench:
        found = json.loads((Path(args.bench) / "bench_run.json").read_text())
        bench = found, bench_reference.Renamed(read_raw(Path(args.bench) / "read.raw"))
    folder = Path(args.build)

    def table(run):
        # the table's clock plan has the long first low phase, the map's has none
        return run["timing"]["first_low"] is not None

    def reset(run):
        return run["figures"] is not None and "levels_at_fall" in run["figures"]

    def job(index, run):
        if reset(run):
            return lambda: reduced_reset(run, folder / f"reset_{index}", header)
        if table(run):
            return lambda: reduced_table(run, folder / f"table_{index}", header)
        return lambda: reduced_verdict(run, folder / f"verdict_{index}")

    def same_settings(index, run):
        return lambda: reduced_reset(run, folder / f"reset_{index}_full_settings", header, full_settings=True)

    jobs = [job(i, r) for i, r in enumerate(runs)] + [same_settings(i, r) for i, r in enumerate(runs) if reset(r)]
    done = run_all(jobs, chz.PER_RUN_MB, max(len(jobs), 1), label="reduced decks") if jobs else []
    reduced, settled = done[:len(runs)], iter(done[len(runs):])
    same = {i: next(settled) for i, r in enumerate(runs) if reset(r)}
    lines = [f"Full netlist of the macro against the reduced decks, run {args.run_id}",
             "Written by tests/cases/full_report.py from the runs of 'ixcor reference' named below. The full netlist is",
             "the whole macro flat on bound cards with the read decks' wire sections on every word and bit line. Each",
             "run takes the operating point of the macro without the sections, then starts its transient from an",
             "operating point with .nodeset on every cell's, word line's and bit line's stated level and on those",
             "voltages (start nodeset), or from the same levels with .ic and uic (start uic). The far cell of the",
             "named port reads 0 (its partner), 1 and 0; a run cut after the reset of the read of 1 ends there.",
             ""]
    misses = []
    for index, (path, run, (figures, cost, *raw)) in enumerate(zip(args.runs, runs, reduced)):
        timing = run["timing"]
        lines.append(f"{run['corner']}, slew {run['slew']:g} ns, load {run['load']:g} pF, high phase "
                     f"{timing['high']:g} ns, low phase {timing['low']:g} ns, step limit {timing['max_step']:g} ns, "
                     f"options {run['options']}, start {run['start']}, {run['bit']}")
        lines.append(f"  full netlist: {run['points']} points, {run['core_seconds']:.0f} core-seconds "
                     f"(operating point {run['operating_point_seconds']:.0f}), peak {run['peak_mb']:.0f} MB, "
                     f"supply current at the first rising edge {run['supply_ua_at_first_edge']:.1f} uA")
        lines.append(f"  reduced deck: {cost:.0f} core-seconds")
        if not table(run):
            same = run["verdict"].split(":")[0] == figures.split(":")[0]
            lines.append(f"  verdict: full netlist {run['verdict']}; reduced deck {figures}; "
                         f"{'the same' if same else 'different'}")
            if not same:
                misses.append(f"{run['corner']} {timing['high']:g} ns verdict")
            lines.append("")
            continue
        if run["verdict"] is not None:
            lines.append(f"  verdict: full netlist {run['verdict']}")
            misses.append(f"{run['corner']} read")
            lines.append("")
            continue
        if reset(run):
            lines.append(f"  cut after the reset of the read of 1 at {run['stop_ns']:g} ns; "
                         f"{sum(1 for line in (Path(path).parent / 'deck.sp').open() if line.startswith('RW'))} "
                         "wire sections")
            if bench is not None:
                found = bench[0]
                lines.append(f"  macro model: run {found['run']}, {found['points']} points, "
                             f"{found['core_seconds']:.0f} core-seconds, peak {found['peak_mb']:.0f} MB, its clock "
                             f"{found['shift_ns']:g} ns later")
            alike, alike_cost, alike_raw = same[index]
            lines.append(f"  reduced deck on the full netlist's options and step limit (the reduction alone): "
                         f"{alike_cost:.0f} core-seconds")
            lines += reset_lines(run, figures, raw[0], Path(path).parent, misses, bench,
                                 more=[("same settings", alike, alike_raw)])
            lines.append("")
            continue
        lines.append("  figure            full netlist   reduced deck   difference")
        for name in FIGURES:
            full, own = run["figures"][name], figures[name]
            difference = own - full
            percent = 100 * difference / full
            missed = abs(percent) > BOUND_PCT and abs(difference) * 1000 > BOUND_PS
            lines.append(f"  {name:17} {full:.4f} ns     {own:.4f} ns     {1000 * difference:+.1f} ps "
                         f"({percent:+.2f} %){'  misses' if missed else ''}")
            if missed:
                misses.append(f"{run['corner']} {name} {percent:+.2f} %")
        lines.append("")
    for folder in args.unfinished:
        lines.append(reference.unfinished_line(folder))
    if args.starts:
        lines.append(f"Starts compared, side by side on one machine: core-seconds to {args.start_ns:g} ns of simulated time")
        for folder in args.starts:
            progress = reference.read_progress(folder)
            kind = "nodeset" if "\n.nodeset " in (Path(folder) / "deck.sp").read_text() else "uic"
            spent = reference.cost_at(progress, args.start_ns)
            point = progress["operating_point_seconds"]
            before = reference.cost_at(progress, 0.0)
            lines.append(f"  {Path(folder).name}: start {kind}, operating point without sections {point:.0f} s, "
                         + (f"{spent:.0f} core-seconds to {args.start_ns:g} ns, of which {before:.0f} before the "
                            "first progress entry of its transient" if spent is not None else
                            f"did not reach {args.start_ns:g} ns ({progress['state']})"))
    if args.unfinished:
        lines.append("")
    if not runs:
        verdict = "no run finished, so nothing is compared against it"
    elif misses:
        verdict = f"missed by {', '.join(misses)}"
    else:
        verdict = "every figure and verdict of the finished runs within it"
    lines.append(f"bound: {BOUND_PCT:g} % or {BOUND_PS:g} ps, whichever is larger; {verdict}")
    text = "\n".join(lines) + "\n"
    Path(args.report).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
