import argparse
import hashlib
import json
import math
import re
import sys
import time
from dataclasses import asdict, is_dataclass, replace
from pathlib import Path

import numpy as np

from ixcor import characterise, decks
from ixcor.corners import Corner
from ixcor.header import read_header
from ixcor.measure import MeasureError, crossing
from ixcor.netlist import spice_name
from ixcor.raw import RawError, read_raw
from ixcor.run import SimulationError, run_all, run_deck

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "review"
CORNER = Corner("TT", 1.8, 25)
FAR = decks.Bit(127, 63)
LOAD = 0.00689
WIRE = 0.02
SLEWS = (0.005, 0.04, 0.3)
FOLLOW_LEAD = 0.1
DISCHARGED = 0.1
SOURCES = ("ixcor/decks.py", "ixcor/characterise.py", "ixcor/measure.py", "decks/read.sp")
READS = ("read_0", "read_1", "read_0_again")
WRONG_DATA = characterise.FunctionError


class ReviewError(Exception):
    pass


def clock_plan(timing, slew):
    rise_0, fall_0, rise_1, fall_1, rise_2, fall_2, stop = timing.edges(slew)
    return dict(rise_0=rise_0, fall_0=fall_0, rise_1=rise_1, fall_1=fall_1, rise_2=rise_2, fall_2=fall_2,
                stop=stop)


def read_windows(plan):
    """Each read runs from the clock fall that launches it to the next one."""
    return dict(zip(READS, ((plan["fall_0"], plan["fall_1"]), (plan["fall_1"], plan["fall_2"]),
                            (plan["fall_2"], plan["stop"]))))


def single_card(text, card, what):
    pattern = re.compile(rf"^{re.escape(card)} ", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise ReviewError(f"{what}: expected one '{card}' line in the deck")
    return pattern


def insert_line(text, card, line, what):
    return single_card(text, card, what).sub(lambda match: f"{line}\n{match.group()}", text, count=1)


def extend_card(text, card, addition, what):
    return single_card(text, card, what).sub(lambda match: f"{card} {addition} ", text, count=1)


def port1_bitlines(bit):
    return [spice_name(f"xbank0.{line}_1_{column}") for column in (bit.column, bit.partner.column)
            for line in ("bl", "br")]


def port1_lines(bit, word_line):
    """Device lines of the deck with port 1's word line of the row on `word_line`, its precharge off
    and the port 1 bit lines of both read columns left as free nodes."""
    reduction = decks.read_reduction(bit)
    columns = "|".join(str(column) for column in (bit.column, bit.partner.column))
    idle = r"xbank0\.(bl|br)_1_\d+"
    if idle not in [pattern for pattern, _ in reduction.ties]:
        raise ReviewError(f"read reduction of {bit.label} no longer ties port 1's bit lines as '{idle}'")
    ties = [(rf"xbank0\.wl_1_{bit.row}", word_line),
            (r"p_en_bar1", "vdd"),
            (r"xbank0\.xport_data1\.(bl|br)_out_\d+", "vdd")]
    for pattern, level in reduction.ties:
        if pattern == idle:
            pattern = rf"xbank0\.(bl|br)_1_(?!(?:{columns})$)\d+"
        ties.append((pattern, level))
    return decks.on_ladders(replace(reduction, ties=ties))


def follow_source(bit, start):
    word_line = spice_name(f"xbank0.wl_0_{bit.row}")
    return f"bwl1 wl1_row 0 v = time > {start * 1e-9:.9g} ? v({word_line}) : 0"


def port1_deck(bit, slew, load, timing, follow=False):
    lines = port1_lines(bit, "wl1_row" if follow else "vdd")
    text = decks.read_deck(bit, CORNER, slew, load, timing, lines=lines)
    circuit = text.split("\n.ic ", 1)[0]
    nets = port1_bitlines(bit)
    for net in nets:
        if not re.search(rf"\s{re.escape(net)}\s", circuit):
            raise ReviewError(f"port 1 deck: bit line {net} is not in the device lines")
    saved = list(nets)
    if follow:
        # port 1's bit lines must still be precharged when the read of 1 starts, so the copy of
        # port 0's word line begins after the first read of 0 and just before the second clock fall
        word_line = spice_name(f"xbank0.wl_0_{bit.row}")
        if not re.search(rf"\s{re.escape(word_line)}\s", circuit):
            raise ReviewError(f"port 1 deck: port 0's word line {word_line} is not in the device lines")
        start = clock_plan(timing, slew)["fall_1"] - FOLLOW_LEAD
        text = insert_line(text, "cload", follow_source(bit, start), "port 1 follow")
        saved.append("wl1_row")
    text = extend_card(text, ".ic", " ".join(f"v({net})={CORNER.vdd:g}" for net in nets), "port 1 deck")
    return extend_card(text, ".save", " ".join(f"v({net})" for net in saved), "port 1 deck")


def add_wire(text, dout, load, wire):
    line = f"cload {dout} 0 {load:g}p"
    if not re.search(rf"^{re.escape(line)}$", text, re.MULTILINE):
        raise ReviewError(f"wire deck: no load line '{line}'")
    return text.replace(line, f"{line}\ncwire {dout} 0 {wire:g}p", 1)


def case_table():
    """Case key: deck name suffix, clock slew, deck kind, port 1 nets saved."""
    cases = {"base": ("", SLEWS[0], "plain", ())}
    cases["port1_row"] = ("_port1_row", SLEWS[0], "port1_row", tuple(port1_bitlines(FAR)))
    cases["port1_follow"] = ("_port1_follow", SLEWS[0], "port1_follow", tuple(port1_bitlines(FAR)) + ("wl1_row",))
    for slew in SLEWS[1:]:
        cases[f"slew_{slew:g}"] = ("", slew, "plain", ())
    cases["wire20f"] = ("_wire20f", SLEWS[0], "wire", ())
    return cases


def deck_name(key):
    suffix, slew, _, _ = case_table()[key]
    return f"{FAR.label}_s{slew:g}_c{LOAD:g}{suffix}"


def build_decks(timing, keys=None):
    """Deck text of every chosen case; a deck that cannot be built raises before any run."""
    cases = case_table()
    keys = list(keys or cases)
    lines, _, _ = decks.reduced_lines(FAR)
    texts = {}
    for key in keys:
        _, slew, kind, _ = cases[key]
        if kind == "plain":
            texts[key] = decks.read_deck(FAR, CORNER, slew, LOAD, timing, lines=lines)
        elif kind == "port1_row":
            texts[key] = port1_deck(FAR, slew, LOAD, timing)
        elif kind == "port1_follow":
            texts[key] = port1_deck(FAR, slew, LOAD, timing, follow=True)
        elif kind == "wire":
            text = decks.read_deck(FAR, CORNER, slew, LOAD, timing, lines=lines)
            texts[key] = add_wire(text, decks.pin_name(f"dout0[{FAR.bit}]"), LOAD, WIRE)
        if not texts[key].startswith("* "):
            raise ReviewError(f"{key}: deck does not start with its title line")
    return texts


def last_rise(time_ns, values, level, start, stop):
    """Last rise through `level` between start and stop."""
    last = start
    while True:
        try:
            after = crossing(time_ns, values, level, "rise", last)
        except MeasureError:
            return last
        if after >= stop:
            return last
        last = after


def below(time_ns, values, level):
    under = np.nonzero(values < level)[0]
    return float(time_ns[under[0]]) if under.size else None


def waveform_figures(raw_path, key, slew, timing, header, function_passed):
    """Figures the measurement of a read leaves out: clock edges, cell extremes per read, the dout
    dip after its rise, and the port 1 nets."""
    raw = read_raw(raw_path)
    t = raw.time * 1e9
    vdd = CORNER.vdd
    thresholds = header.thresholds
    plan = clock_plan(timing, slew)
    clock = raw["clk0"]
    dout = raw[decks.pin_name(f"dout0[{FAR.bit}]")]
    figures = {}

    falls = {}
    start = 0.0
    for read in READS:
        falls[read] = crossing(t, clock, vdd * thresholds["input_threshold_pct_fall"] / 100, "fall", start)
        start = falls[read]
    figures["clock_fall"] = falls

    cells = {}
    for read, (begin, end) in read_windows(plan).items():
        window = (t >= begin) & (t <= end)
        if not window.any():
            raise ReviewError(f"{key}: no sample between {begin:.3f} and {end:.3f} ns")
        cells[read] = dict(one_min=float(raw[decks.storage_node(FAR)][window].min()),
                           zero_max=float(raw[decks.storage_node(FAR.partner)][window].max()))
    figures["cells"] = cells

    if function_passed:
        high = vdd * thresholds["slew_upper_threshold_pct_rise"] / 100
        low = vdd * thresholds["slew_lower_threshold_pct_rise"] / 100
        rise_level = vdd * thresholds["input_threshold_pct_rise"] / 100
        clock_rise = crossing(t, clock, rise_level, "rise", falls["read_1"])
        top = crossing(t, dout, high, "rise", falls["read_1"])
        window = (t > top) & (t < clock_rise)
        if not window.any():
            raise ReviewError(f"{key}: no sample between the dout rise at {top:.3f} ns and the clock rise")
        figures["rise_upper_level"] = high
        figures["dout_dip_min"] = float(dout[window].min())
        start = crossing(t, dout, low, "rise", falls["read_1"])
        last = last_rise(t, dout, high, top, clock_rise)
        figures["rise_transition_last_crossing"] = (last - start) * header.slew_derate

    nets = {}
    for net in case_table()[key][3]:
        values = raw[net]
        nets[net] = dict(min=float(values.min()), max=float(values.max()),
                         first_below=below(t, values, DISCHARGED * vdd),
                         at_clock_fall={read: float(np.interp(at, t, values)) for read, at in falls.items()})
    if nets:
        figures["port1_nets"] = nets
        figures["port1_discharged_level"] = DISCHARGED * vdd
    if key == "port1_follow":
        figures["follow_start"] = plan["fall_1"] - FOLLOW_LEAD
    return figures


def measure(key, raw_path, timing, header):
    slew = case_table()[key][1]
    result = {}
    try:
        result.update(characterise.measure_read(raw_path, FAR, CORNER, slew, LOAD, timing, header))
        result["function"] = "pass"
    except WRONG_DATA as error:
        result["function"] = f"fail: {error}"
    result.update(waveform_figures(raw_path, key, slew, timing, header, result["function"] == "pass"))
    return result


def job(key, text, folder, timing, header, measure_only, stored):
    def run():
        name = deck_name(key)
        result = dict(name=name, slew=case_table()[key][1], load=LOAD, deck=deck_settings(text))
        try:
            if measure_only:
                raw_path = folder / name / "deck.raw"
                earlier = stored.get(key, {})
                result.update({cost: earlier.get(cost) for cost in ("core_seconds", "peak_mb", "wall_seconds")})
            else:
                outcome = run_deck(text, folder / name)
                raw_path = outcome.raw
                result.update(core_seconds=outcome.core_seconds, peak_mb=outcome.peak_mb,
                              wall_seconds=outcome.wall_seconds)
            result.update(measure(key, raw_path, timing, header))
        except (SimulationError, RawError, MeasureError, ReviewError, characterise.CharacterisationError) as error:
            result["error"] = str(error)
        return result
    return run


def passed(results, *keys):
    return all(results.get(key, {}).get("function") == "pass" for key in keys)


def change(new, old):
    return dict(ps=(new - old) * 1e3, percent=(new - old) / old * 100)


def extrapolation(results, figure):
    (s0, s1, s2) = SLEWS
    v0, v1, v2 = (results[key][figure] for key in ("base", f"slew_{s1:g}", f"slew_{s2:g}"))
    slope = (v1 - v0) / (s1 - s0)
    line = v1 + slope * (s2 - s1)
    return dict(slope_ps_per_ns=slope * 1e3, extrapolated_ps=line * 1e3, measured_ps=v2 * 1e3,
                overstated_ps=(line - v2) * 1e3, overstated_percent=(line - v2) / v2 * 100)


def comparisons(results, header):
    """Figures derived from the runs; each needs its runs to have passed the function check."""
    derived, missing = {}, []
    for key in ("port1_row", "port1_follow"):
        if passed(results, "base", key):
            derived[f"{key}_access"] = change(results[key]["access"], results["base"]["access"])
        else:
            missing.append(f"{key}_access")
    slews = ("base", f"slew_{SLEWS[1]:g}", f"slew_{SLEWS[2]:g}")
    if passed(results, *slews):
        derived["slew_access"] = extrapolation(results, "access")
        derived["slew_fall_delay"] = extrapolation(results, "fall_delay")
        derived["slew_fall_edges"] = [results[key]["fall_edge"] for key in slews]
    else:
        missing.append("slew")
    if passed(results, "base", "wire20f"):
        wire = {figure: change(results["wire20f"][figure], results["base"][figure])
                for figure in ("access", "rise_transition", "fall_delay", "fall_transition")}
        wire["access_ps_per_ff"] = wire["access"]["ps"] / (WIRE * 1e3)
        wire["total_load_ff"] = (LOAD + WIRE) * 1e3
        wire["load_index_end_ff"] = float(header.templates["CELL_TABLE"].index_2[-1]) * 1e3
        derived["wire"] = wire
    else:
        missing.append("wire")
    return derived, missing


def reference_budget(pin_classes=5, edges=2, kinds=2, bracket_runs=2, bracket_ps=16.0, resolution_ps=1.0,
                     hours_per_transient=5.0, concurrent=2, budget=30):
    """Transients of the full-netlist setup and hold searches against the gates' budget; no simulation."""
    searches = pin_classes * edges * kinds
    steps = math.ceil(math.log2(bracket_ps / resolution_ps))
    transients = searches * (bracket_runs + steps)
    return dict(searches=searches, bisection_steps=steps, transients_per_search=bracket_runs + steps,
                transients=transients, core_hours=transients * hours_per_transient,
                wall_hours=transients * hours_per_transient / concurrent, budget=budget,
                budget_core_hours=budget * hours_per_transient, times_budget=transients / budget,
                over_budget=transients - budget, searches_in_budget=budget // (bracket_runs + steps),
                inputs=dict(pin_classes=pin_classes, edges=edges, kinds=kinds, bracket_runs=bracket_runs,
                            bracket_ps=bracket_ps, resolution_ps=resolution_ps,
                            hours_per_transient=hours_per_transient, concurrent=concurrent))


def deck_settings(text):
    return {card: next((line for line in text.splitlines() if line.startswith(card + " ")), None)
            for card in (".options", ".tran")}


def source_digests():
    return {path: hashlib.sha256((ROOT / path).read_bytes()).hexdigest()[:16] for path in SOURCES}


def plain(value):
    return asdict(value) if is_dataclass(value) else value


def table(results, derived):
    runs = [key for key in results if "error" not in results[key]]
    rows = [("function", lambda r: r["function"].split(":")[0]),
            ("access (ps)", lambda r: f"{r['access'] * 1e3:.1f}"),
            ("rise transition (ps)", lambda r: f"{r['rise_transition'] * 1e3:.1f}"),
            ("fall edge", lambda r: r["fall_edge"]),
            ("fall delay (ps)", lambda r: f"{r['fall_delay'] * 1e3:.1f}"),
            ("fall transition (ps)", lambda r: f"{r['fall_transition'] * 1e3:.1f}"),
            ("dout dip (V)", lambda r: f"{r['dout_dip_min']:.3f}"),
            ("0 node peak, read 1 (V)", lambda r: f"{r['cells']['read_1']['zero_max']:.3f}"),
            ("1 node low, read 1 (V)", lambda r: f"{r['cells']['read_1']['one_min']:.3f}"),
            ("core-seconds", lambda r: f"{r['core_seconds']:.0f}" if r.get("core_seconds") is not None else "-")]
    width = max(13, *(len(key) for key in runs)) + 1
    lines = [f"{'':24}" + "".join(f"{key:>{width}}" for key in runs)]
    for label, cell in rows:
        values = []
        for key in runs:
            try:
                values.append(cell(results[key]))
            except KeyError:
                values.append("-")
        lines.append(f"{label:24}" + "".join(f"{value:>{width}}" for value in values))
    for key, result in results.items():
        if "error" in result:
            lines.append(f"{key}: error: {result['error'].splitlines()[0]}")
    for key in ("port1_row_access", "port1_follow_access"):
        if key in derived:
            lines.append(f"{key}: {derived[key]['ps']:+.1f} ps ({derived[key]['percent']:+.2f} %)")
    for key in ("slew_access", "slew_fall_delay"):
        if key in derived:
            item = derived[key]
            lines.append(f"{key}: slope {item['slope_ps_per_ns']:.1f} ps/ns, line {item['extrapolated_ps']:.1f} ps "
                         f"at {SLEWS[2]:g} ns, measured {item['measured_ps']:.1f} ps, "
                         f"overstated {item['overstated_ps']:.1f} ps ({item['overstated_percent']:.2f} %)")
    if "wire" in derived:
        wire = derived["wire"]
        shifts = [f"{figure} {wire[figure]['ps']:+.1f} ps ({wire[figure]['percent']:+.1f} %)"
                  for figure in ("access", "rise_transition", "fall_delay", "fall_transition")]
        lines.append(f"wire20f: {', '.join(shifts)}, {wire['access_ps_per_ff']:.1f} ps/fF")
    return "\n".join(lines)


def arguments(argv):
    parser = argparse.ArgumentParser(description="Review cases on the port 0 read deck of the far cell")
    parser.add_argument("cases", nargs="*", help=f"cases to run, of {', '.join(case_table())} (default all)")
    parser.add_argument("--run-id", help="run id written into results.json and naming the run folder")
    parser.add_argument("--check", action="store_true", help="build every deck and run no ngspice")
    parser.add_argument("--measure", action="store_true", help="measure the raw files of an earlier run again")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    options = parser.parse_args(argv)
    unknown = [key for key in options.cases if key not in case_table()]
    if unknown:
        parser.error(f"unknown case {', '.join(unknown)}, expected one of {', '.join(case_table())}")
    if not options.check and not options.run_id:
        parser.error("--run-id is needed unless --check is given")
    if options.run_id and not re.fullmatch(r"[A-Za-z0-9_.-]+", options.run_id):
        parser.error(f"run id {options.run_id!r} must be letters, digits, '_', '.' or '-'")
    if options.workers < 1:
        parser.error("--workers must be at least 1")
    return options


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    timing = characterise.read_timing(CORNER)
    chosen = options.cases or list(case_table())
    texts = build_decks(timing, chosen)
    if options.check:
        for key, text in texts.items():
            devices = sum(1 for line in text.splitlines() if line.startswith("X"))
            print(f"{deck_name(key):40} {devices:5} devices  {deck_settings(text)['.tran']}")
        print(f"{len(texts)} decks built")
        return 0

    header = read_header(characterise.shipped_liberty())
    folder = FOLDER / options.run_id
    path = FOLDER / "results.json"
    stored = json.loads(path.read_text()) if path.exists() else {}
    if stored.get("run_id") != options.run_id:
        if options.measure:
            raise SystemExit(f"{path} holds run {stored.get('run_id')}, not {options.run_id}")
        stored = {}
    start = time.monotonic()
    earlier = stored.get("runs", {})
    jobs = [job(key, texts[key], folder, timing, header, options.measure, earlier) for key in chosen]
    outcomes = run_all(jobs, characterise.PER_RUN_MB, options.workers, label="review runs")
    runs = dict(stored.get("runs", {}))
    runs.update(zip(chosen, outcomes))
    runs = {key: runs[key] for key in case_table() if key in runs}

    derived, missing = comparisons(runs, header)
    measured = [run.get("core_seconds") for run in runs.values() if run.get("core_seconds") is not None]
    elapsed = 0.0 if options.measure else time.monotonic() - start
    results = dict(
        run_id=options.run_id, folder=str(folder.relative_to(ROOT)), corner=CORNER.name, bit=FAR.label,
        partner=FAR.partner.label, load_pf=LOAD, wire_pf=WIRE, timing=plain(timing),
        clock_plans={f"{slew:g}": clock_plan(timing, slew) for slew in SLEWS},
        thresholds=dict(header.thresholds), slew_derate=header.slew_derate, sources=source_digests(),
        workers=options.workers, runs=runs, derived=derived, not_derived=missing,
        reference_budget=reference_budget(), core_seconds=sum(measured),
        peak_mb=max((run.get("peak_mb") or 0.0 for run in runs.values()), default=0.0),
        wall_seconds=stored.get("wall_seconds", 0.0) + elapsed)
    FOLDER.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(results, indent=1) + "\n")
    print(f"run {options.run_id}, {CORNER.name}, {FAR.label}, {runs[chosen[0]]['deck']['.tran']}")
    print(table(runs, derived))
    print(f"core-seconds {results['core_seconds']:.0f}, peak {results['peak_mb']:.0f} MB, "
          f"wall {results['wall_seconds']:.0f} s, results in {path.relative_to(ROOT)}")
    errors = [key for key, run in runs.items() if "error" in run]
    if errors:
        print(f"no figures from {', '.join(errors)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
