"""The read deck with the other columns of the accessed row as merged slices, against the same read with each
of those columns in full and with static stubs, and against the macro model's read bench, run outside CI.

The far cells of both ports are read at TT 1.8 V 100 C on the committed clock with the hardest legal start, at
the bench's slew and load. Each deck's figures, size and cost are written to reports/column_slices.txt, with the
fewest bands whose every figure lies within the step rule's bound of the deck of every column in full."""
import argparse
import hashlib
import json
import math
from pathlib import Path

import numpy as np

from ixcor import characterise as chz
from ixcor import decks, macro, reference, signoff_bench
from ixcor.corners import parse_corner
from ixcor.layout import far_and_near
from ixcor.measure import crossing, final_transition, last_crossing, transition
from ixcor.netlist import spice_name
from ixcor.raw import read_raw
from ixcor.run import run_all, run_deck

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "reports" / "column_slices.txt"
CORNER = "TT_1p8V_100C"
SLEW, LOAD = signoff_bench.SLEW, signoff_bench.LOAD
FIGURES = ("access", "rise_transition", "fall_delay", "fall_transition", "time3")
NAMES = {"access": "access", "rise_transition": "rise tr.", "fall_delay": "reset", "fall_transition": "reset tr.",
         "time3": "Time3"}
BOUND_PS = 0.2
AFTER_NS = (1.0, 2.0)
STATIC, FULL = "static stubs", "every column in full"


class SliceReportError(Exception):
    pass


def merged(bands):
    return f"{bands} band" + ("s" if bands != 1 else "")


def differences(first, second, figures=FIGURES):
    """Each figure of `second` less that of `first`, in ps; a missing or garbled figure fails."""
    moved = {}
    for figure in figures:
        values = [run.get(figure) for run in (first, second)]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise SliceReportError(f"{figure} is {values[0]!r} and {values[1]!r}, not two finite figures")
        moved[figure] = 1000.0 * (values[1] - values[0])
    return moved


def largest(moved):
    """The figure that moved most, and by how much in ps."""
    if not moved:
        raise SliceReportError("no figure to compare")
    figure = max(moved, key=lambda name: (abs(moved[name]), name))
    return figure, moved[figure]


def choose_bands(results, bound=BOUND_PS):
    """The fewest bands whose every figure on every port lies within `bound` ps of the deck of every column in
    full, or None; `results` maps a port to its variants' figures by name."""
    counts = sorted({int(name.split()[0]) for variants in results.values() for name in variants
                     if name.split()[0].isdigit()})
    if not counts:
        raise SliceReportError("no merged deck to choose from")
    for count in counts:
        worst = [abs(largest(differences(variants[FULL], variants[merged(count)]))[1])
                 for variants in results.values()]
        if max(worst) <= bound:
            return count
    return None


def probes(port, bit):
    """The nets compared with the bench, by name."""
    sense = f"xbank0.xport_data{port}.xsense_amp_array{port}.xsa_d{bit}"
    return {f"sel{port}_0": f"xbank0.sel{port}_0", f"sel{port}_1": f"xbank0.sel{port}_1",
            f"p_en_bar{port}": f"p_en_bar{port}", f"s_en{port}": f"s_en{port}", "dint": f"{sense}.dint",
            "dint_bar": f"{sense}.dint_bar"}


def levels_after(raw, clock, vdd, fall_0, nets, prefix=""):
    """Each net's level 1 and 2 ns after the clock's 50 % rise that follows the first read's falling edge,
    the rising edge before the read of 1."""
    t = raw.time * 1e9
    edge = crossing(t, raw[clock], vdd / 2, "rise", fall_0)
    return {name: [float(np.interp(edge + after, t, raw[f"v({prefix}{spice_name(net)})"])) for after in AFTER_NS]
            for name, net in nets.items()}


def deck_job(bit, name, reduction, corner, timing, header, folder):
    def run():
        reduced = decks.on_ladders(reduction)
        text = decks.read_deck(bit, corner, SLEW, LOAD, timing, lines=reduced, saved=reference.full_saved(bit))
        digest = hashlib.sha256(text.encode()).hexdigest()
        place = folder / bit.label / name.replace(" ", "_")
        record = place / "result.json"
        if record.exists():
            kept = json.loads(record.read_text())
            if kept.get("deck") == digest:
                return kept
        outcome = run_deck(text, place)
        figures = chz.measure_read(outcome.raw, bit, corner, SLEW, LOAD, timing, header)
        if figures["fall_edge"] != "rising_edge":
            raise SliceReportError(f"{place}: the reset falls on the {figures['fall_edge']}, not the rising edge")
        raw = read_raw(outcome.raw)
        nets = levels_after(raw, f"clk{bit.port}", corner.vdd, timing.edges(SLEW)[1], probes(bit.port, bit.bit))
        result = dict(figures, nets=nets, deck=digest, full=len(reduced.full), stubs=len(reduced.stubs),
                      wire=len(reduced.elements), core_seconds=outcome.core_seconds, peak_mb=outcome.peak_mb)
        record.write_text(json.dumps(result, indent=1) + "\n")
        outcome.raw.unlink()
        return result
    return run


def bench_text(corner, folder):
    """The bench's own deck of the macro model, on the kit's models as signoff's header gives them, saving the
    compared nets of both ports' far bits."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f".lib {decks.model_library()} {decks.model_section(corner)}\n.option seed=1\n"
                      f".temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n")
    netlist = folder / f"{decks.MACRO}.sp"
    text, _, _ = macro.build()
    netlist.write_text(text)
    timing = signoff_bench.bench_timing(corner)
    deck = signoff_bench.deck_text(corner, header, netlist, signoff_bench.port_list(netlist), timing)
    saved = [f"v(x0.{spice_name(net)})" for port in (0, 1) for net in probes(port, far_bit(port).bit).values()]
    deck = deck.replace(".options method=gear", ".save " + " ".join(saved) + "\n.options method=gear", 1)
    if deck.count(".save ") != 2:
        raise SliceReportError("the bench's deck has no .save line before its options")
    return deck, timing


def far_bit(port):
    return far_and_near(port)[0]


def bench_figures(raw, corner, header, timing, port):
    """The far bit's figures in the bench, taken as the read decks take them."""
    t = raw.time * 1e9
    vdd = corner.vdd
    thresholds, derate = header.thresholds, header.slew_derate
    bit = far_bit(port)
    dout = raw[f"dout{port}_{bit.bit}"]
    clock = raw[f"clk{port}"]
    _, fall_0, rise_1, _, rise_2, _, _ = timing.edges(SLEW)
    where = f"bench, port {port}"
    chz.check_level(t, dout, rise_1, 0.0, vdd, "dout after the first read of 0", where)
    chz.check_level(t, dout, rise_2, vdd, vdd, "dout after the read of 1", where)
    clock_fall = crossing(t, clock, vdd * thresholds["input_threshold_pct_fall"] / 100, "fall", rise_1)
    clock_rise = crossing(t, clock, vdd * thresholds["input_threshold_pct_rise"] / 100, "rise", clock_fall)
    rise_at = last_crossing(t, dout, vdd * thresholds["output_threshold_pct_rise"] / 100, "rise", clock_fall,
                            clock_rise)
    low, high = (vdd * thresholds[f"slew_{end}_threshold_pct_rise"] / 100 for end in ("lower", "upper"))
    rise_slew = final_transition(t, dout, low, high, "rise", clock_fall, clock_rise) * derate
    time3 = (last_crossing(t, dout, 0.9 * vdd, "rise", clock_fall, clock_rise)
             - crossing(t, clock, 0.9 * vdd, "fall", rise_1))
    fall_at = crossing(t, dout, vdd * thresholds["output_threshold_pct_fall"] / 100, "fall", clock_rise)
    low, high = (vdd * thresholds[f"slew_{end}_threshold_pct_fall"] / 100 for end in ("lower", "upper"))
    fall_slew = transition(t, dout, low, high, "fall", clock_rise) * derate
    nets = levels_after(raw, f"clk{port}", vdd, fall_0, probes(port, bit.bit), "x0.")
    return dict(access=rise_at - clock_fall, rise_transition=rise_slew, fall_delay=fall_at - clock_rise,
                fall_transition=fall_slew, time3=time3, nets=nets)


def bench_job(corner, header, folder):
    def run():
        record = folder / "result.json"
        text, timing = bench_text(corner, folder)
        digest = hashlib.sha256(text.encode()).hexdigest()
        if record.exists():
            kept = json.loads(record.read_text())
            if kept.get("deck") == digest:
                return kept
        outcome = run_deck(text, folder, "read")
        raw = read_raw(outcome.raw)
        result = {str(port): bench_figures(raw, corner, header, timing, port) for port in (0, 1)}
        result.update(deck=digest, core_seconds=outcome.core_seconds, peak_mb=outcome.peak_mb)
        record.write_text(json.dumps(result, indent=1) + "\n")
        outcome.raw.unlink()
        return result
    return run


def size(result):
    return f"{result['full']} + {result['stubs']}"


def port_table(bit, variants):
    reference_run = variants[FULL]
    lines = [f"port {bit.port}, far cell {bit.label}: figures in ns, and below each merged or static deck its "
             "difference from the deck of every column in full in ps",
             "deck                   devices       wire   core-s  MB    " + "".join(f"{NAMES[f]:>11}" for f in FIGURES)]
    for name, result in variants.items():
        lines.append(f"{name:22} {size(result):13} {result['wire']:<6} {result['core_seconds']:<7.0f} "
                     f"{result['peak_mb']:<5.0f} " + "".join(f"{result[f]:>11.4f}" for f in FIGURES))
        if name != FULL:
            moved = differences(reference_run, result)
            lines.append(" " * 58 + "".join(f"{moved[f]:>+11.2f}" for f in FIGURES))
    return lines


def bench_table(port, bench, variants, chosen):
    names = [FULL, merged(chosen or decks.BANDS), STATIC]
    lines = [f"port {port}: figure       bench ns  " + "".join(f"{name:>22}" for name in names)]
    for figure in FIGURES:
        row = f"  {NAMES[figure]:18} {bench[figure]:<9.4f} "
        for name in names:
            value = variants[name][figure]
            row += f"{value:>12.4f} {100 * (value - bench[figure]) / bench[figure]:>+7.1f} %"
        lines.append(row)
    lines.append(f"port {port}: net, V at 1 and 2 ns after the rising edge before the read of 1")
    for net, values in bench["nets"].items():
        row = f"  {net:18} {values[0]:.3f} {values[1]:.3f}"
        for name in names:
            mine = variants[name]["nets"][net]
            row += f"{'':>10}{mine[0]:.3f} {mine[1]:.3f}"
        lines.append(row)
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bands", type=int, nargs="+", default=[1, 2, 4, 8])
    parser.add_argument("--build", default=str(ROOT / "build" / "column_slices"))
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--no-bench", action="store_true", help="leave the macro model's bench out")
    parser.add_argument("--run-id", required=True)
    args = parser.parse_args()

    corner = parse_corner(CORNER)
    header = chz.read_header(chz.shipped_liberty())
    timing = chz.read_timing(corner)
    folder = Path(args.build)
    bits = [far_bit(port) for port in (0, 1)]
    jobs, keys = [], []
    if not args.no_bench:
        jobs.append(bench_job(corner, header, folder / "bench"))
        keys.append(("bench", None))
    for bit in bits:
        reductions = {FULL: decks.read_reduction(bit, bands=None)}
        reductions.update({merged(count): decks.read_reduction(bit, bands=count) for count in args.bands})
        reductions[STATIC] = decks.read_reduction(bit, slices=False)
        for name, reduction in reductions.items():
            jobs.append(deck_job(bit, name, reduction, corner, timing, header, folder))
            keys.append((bit.port, name))
    outcomes = run_all(jobs, chz.PER_RUN_MB, args.workers, label="column slice decks")
    results = {}
    bench = None
    for (port, name), outcome in zip(keys, outcomes):
        if port == "bench":
            bench = outcome
        else:
            results.setdefault(port, {})[name] = outcome
    chosen = choose_bands(results)

    lines = [f"Column slices of the accessed row in the read deck, run {args.run_id}",
             f"Written by tests/cases/column_slices.py. Far cells of both ports at {corner.name}, slew {SLEW:g} ns, "
             f"load {LOAD:g} pF, on the committed clock of {timing.high:g} ns high and low with the hardest legal "
             "start. Devices are in full + stubs, wire counts the R and C elements, core-seconds and peak MB are "
             "each deck's own run on a machine shared with other simulations.", ""]
    for bit in bits:
        lines += port_table(bit, results[bit.port]) + [""]
    for bit in bits:
        for name, result in results[bit.port].items():
            if name != FULL:
                figure, moved = largest(differences(results[bit.port][FULL], result))
                lines.append(f"port {bit.port}, {name}: largest difference {moved:+.2f} ps ({NAMES[figure]})")
    if chosen:
        lines.append(f"chosen: {merged(chosen)}, the fewest whose every figure on both ports lies within "
                     f"{BOUND_PS:g} ps of the deck of every column in full")
    else:
        lines.append(f"no band count holds every figure on both ports within {BOUND_PS:g} ps of the deck of every "
                     "column in full")
    if bench is not None:
        lines += ["", f"Against the macro model's read bench: the bench's own deck (ixcor.signoff_bench) of the "
                  f"macro model written by ixcor.macro, with the compared nets saved, {bench['core_seconds']:.0f} "
                  f"core-seconds, peak {bench['peak_mb']:.0f} MB. Figures in ns with the difference from the bench; "
                  "the bench reads both ports at once, holds 0 in the even and 1 in the odd columns of the row, "
                  "where the read decks hold 1 in every other column, and starts with uic."]
        for bit in bits:
            lines += bench_table(bit.port, bench[str(bit.port)], results[bit.port], chosen)
    text = "\n".join(lines) + "\n"
    REPORT.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
