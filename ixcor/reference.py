import json
import re

import numpy as np
from dataclasses import asdict, dataclass, replace
from pathlib import Path
from string import Template

from . import cache, decks
from .binding import bound_lines, model_text
from .clock import table_timing
from . import characterise as chz
from .ladder import ladders, line_level
from .measure import MeasureError, crossing, final_transition, last_crossing, transition
from .netlist import Device, read_netlist, spice_name
from .raw import RawError, read_operating_point, read_raw
from .run import SimulationError, run_deck

# the periphery settles from the start before the first rising edge; the supply current at that
# edge is reported
WARM_NS = 2.0
# gear at ngspice's default tolerances, with KLU for the flat macro
OPTIONS = "method=gear klu"
# step limit of a full read, in ns
FULL_STEP = 0.01


# ns after the rising edge that ends the read of 1 at which a deck cut after the reset stops: the reset
# fall of TT 1.8 V 100 C ends about 2.1 ns after that edge in the read deck (1.76 ns delay, 0.38 ns
# transition, reports/read_bench_TT_1p8V_100C.txt)
RESET_NS = 3.0


class ReferenceError(Exception):
    pass


def reset_stop(timing, slew):
    """The stop time of a deck cut after the reset of the read of 1: RESET_NS after the rising edge that
    ends that read, before the next falling edge."""
    edges = replace(timing, warm=WARM_NS).edges(slew)
    if RESET_NS >= edges[5] - edges[4]:
        raise ReferenceError(f"a high phase of {edges[5] - edges[4]:.3f} ns is shorter than the {RESET_NS:g} ns "
                             "that a deck cut after the reset needs")
    return edges[4] + RESET_NS


def full_timing(plan, name, max_step=FULL_STEP):
    """The clock plan of a corner's full runs: its reference clock with the hardest legal start, never the
    committed clock, so that a committed clock that moves within the reference clock keeps the cache."""
    reference = plan[name]["reference"]
    if reference is None:
        raise ReferenceError(f"corners.toml: [[corner]] {name} has no reference clock for full runs")
    return replace(table_timing(reference["high"], reference["low"], max_step), warm=WARM_NS)


def macro_ports():
    netlist = read_netlist(decks.macro_netlist_path())
    return netlist.subckts[decks.MACRO.lower()].ports


def cell_levels(bit, vdd, devices):
    """The stated level of every storage node of the array: the read's two cells, and every other cell
    as the read deck's reduction states it, so that the full netlist holds the reduced deck's data."""
    rules = [(re.compile(pattern), level) for pattern, level in decks.read_reduction(bit).levels]
    storage = sorted({n for d in devices for n in d.nodes if re.fullmatch(r".*\.q(_bar)?", n)})
    levels = {}
    for node in storage:
        for pattern, level in rules:
            if pattern.fullmatch(node):
                levels[spice_name(node)] = vdd if level == "vdd" else 0.0
                break
        else:
            raise ReferenceError(f"no stated level for the storage node {node}")
    for node, level in decks.read_initial(bit, vdd).items():
        levels[spice_name(node)] = level
    return levels


def operating_point(raw_path):
    """Voltages of the macro's own nodes at the operating point; a device's inner nodes are left out."""
    values = {}
    for name, value in read_operating_point(raw_path).items():
        match = re.fullmatch(r"v\((.*)\)", name)
        node = match[1] if match else name
        if "#" not in node and node != "0":
            values[node] = value
    if not values:
        raise ReferenceError(f"{raw_path}: the operating point holds no node voltage")
    return values


def _node_lines(card, levels, per_line=16):
    # a long .ic or .nodeset line is split, because ngspice reads every such card of a deck
    entries = [f"v({node})={level:g}" for node, level in levels.items()]
    return "\n".join(f"{card} " + " ".join(entries[i:i + per_line]) for i in range(0, len(entries), per_line))


def full_saved(bit):
    """The far bit's read path, which every deck compared with the full netlist saves: the word line,
    the replica path, both ports' precharge enables and column selects, the bit lines, the sense
    amplifier's inputs and latch, and dout."""
    port, other = bit.port, 1 - bit.port
    sense = f"xbank0.xport_data{port}.xsense_amp_array{port}.xsa_d{bit.bit}"
    nets = list(decks.read_saved(bit))
    nets += [f"xbank0.wl_{port}_{bit.row}", f"xbank0.rbl_wl{port}", f"rbl_bl{port}",
             f"p_en_bar{port}", f"p_en_bar{other}"]
    nets += [f"xbank0.sel{p}_{s}" for p in (port, other) for s in (0, 1)]
    nets += [f"xbank0.xport_data{port}.bl_out_{bit.bit}", f"xbank0.xport_data{port}.br_out_{bit.bit}",
             f"{sense}.dint", f"{sense}.dint_bar"]
    return [spice_name(net) for net in nets]


START_KINDS = ("nodeset", "uic")


def full_deck(bit, corner, slew, load, timing, model, options=None, start=None, group=None, stop=None,
              start_kind="nodeset"):
    """The whole macro flat on bound cards, with the read decks' pi sections on every word and bit line, reading
    the bit as the read deck does, with both clocks running and the other port deselected.

    Without `start` the deck finds the operating point of the macro as the clock's first value holds it,
    without the wire sections, which carry no current at that point but keep ngspice's operating point
    from converging. With `start`, the node voltages of that operating point, the deck runs the transient
    from an operating point found with `.nodeset` on every cell's stated level, every section node at its
    line's level and every other node at its voltage in `start`; `start_kind` "uic" instead starts the
    transient from those levels with `.ic` and `uic`. The transient ends at `stop` (ns), else at the end
    of the clock plan."""
    if start_kind not in START_KINDS:
        raise ReferenceError(f"no start {start_kind!r}; the starts are {', '.join(START_KINDS)}")
    options = options or OPTIONS
    timing = replace(timing, warm=WARM_NS)
    vdd = corner.vdd
    flat = decks.macro_devices()
    if start is None:
        moved, found = flat, {}
    else:
        moved, found = ladders(flat, model, group=group or decks.SECTION_CELLS)
    supplies = {"vccd1": "vdd", "vssd1": "0"}
    renamed = [Device(d.path, [supplies.get(n, spice_name(n)) for n in d.nodes], d.model, d.params)
               for d in moved]
    library = decks.library(corner)
    lines, cards = bound_lines(renamed, library, "M")
    wires = [line for number, net in enumerate(sorted(found)) for line in found[net].elements(number)]

    # stimulus: the read deck's, both clocks alike, the other port deselected at every rising edge
    clock = " ".join(f"{t:.6g}n {v:g}" for t, v in decks.clock_points(timing, slew, vdd))
    clocks = [f"vclk{p} clk{p} 0 pwl({clock})" for p in (0, 1)]
    controls = decks.read_controls(bit, vdd, slew, timing)
    driven = {line.split()[1] for line in controls + clocks}
    other = 1 - bit.port
    for port in macro_ports():
        name = spice_name(port)
        if port in supplies or name in driven or port.startswith("dout"):
            continue
        level = vdd if port in (f"csb{other}", "web0") else 0.0
        controls.append(f"v{name} {name} 0 {level:g}")

    if start is None:
        analysis = ".op"
    else:
        levels = cell_levels(bit, vdd, flat)
        for net, ladder in found.items():
            level = line_level(net, vdd)
            for node in [net] + ladder.taps:
                levels.setdefault(spice_name(node), level)
        for node, level in start.items():
            levels.setdefault(node, level)
        missing = sorted({n for d in flat for n in d.nodes if n not in supplies and spice_name(n) not in start})
        if missing:
            raise ReferenceError(f"the operating point has no voltage of {len(missing)} nodes, such as {missing[0]}")
        far_end = found[f"xbank0.wl_{bit.port}_{bit.row}"].taps[-1]
        saved = " ".join(f"v({net})" for net in full_saved(bit) + [spice_name(far_end)])
        end = timing.edges(slew)[-1] if stop is None else stop
        card, suffix = (".ic", " uic") if start_kind == "uic" else (".nodeset", "")
        analysis = "\n".join([_node_lines(card, levels), f".save {saved} i(vvdd)",
                               f".tran {timing.max_step / 10:g}n {end:.6g}n 0 {timing.max_step:g}n{suffix}"])
    template = Template((decks.DECK_DIR / "full.sp").read_text())
    text = template.substitute(
        port=bit.port, cell=bit.label, bit=bit.bit, corner=corner.name, models=model_text(cards, library),
        temp=f"{corner.temp:g}", options=options, vdd=f"{vdd:g}", clocks="\n".join(clocks),
        controls="\n".join(controls), dout=decks.pin_name(f"dout{bit.port}[{bit.bit}]"), load=f"{load:g}p",
        devices="\n".join(lines), wires="\n".join(wires), analysis=analysis)
    return text, timing


def measure_through_reset(raw_path, bit, corner, slew, timing, header):
    """Figures of a full-netlist read that ends in the high phase after the read of 1: the access, the
    rise transition and Time3 of that read, and the reset fall after the rising edge, after checking
    that the first read gave 0, the read of 1 gave 1, the reset returned dout to 0 and both cells kept
    their data. The deck ends before any later sense enable, so the fall is on the rising edge. The far
    bit's lines and latch at the measured read's falling edge and the 50% times of br and s_en come with
    the figures. `raw_path` may also be a raw file already read, or a view of one that renames its nets."""
    raw = read_raw(raw_path) if isinstance(raw_path, (str, Path)) else raw_path
    t = raw.time * 1e9
    vdd = corner.vdd
    deck = str(raw.path)
    dout = raw[decks.pin_name(f"dout{bit.port}[{bit.bit}]")]
    clock = raw[f"clk{bit.port}"]
    thresholds, derate = header.thresholds, header.slew_derate
    _, _, rise_1, _, rise_2, _, _ = timing.edges(slew)
    end = float(t[-1])

    chz.check_level(t, dout, rise_1, 0.0, vdd, "dout after the first read of 0", deck)
    if timing.first_low is not None:
        chz.check_run_down(t, raw, bit.partner, vdd, rise_1, deck)
    chz.check_level(t, dout, rise_2, vdd, vdd, "dout after the read of 1", deck)
    chz.check_level(t, dout, end, 0.0, vdd, "dout after the reset", deck)
    chz.check_level(t, raw[decks.storage_node(bit)], end, vdd, vdd, f"cell {bit.label}", deck)
    chz.check_level(t, raw[decks.storage_node(bit.partner)], end, 0.0, vdd, f"cell {bit.partner.label}", deck)

    clock_fall = crossing(t, clock, vdd * thresholds["input_threshold_pct_fall"] / 100, "fall", rise_1)
    clock_rise = crossing(t, clock, vdd * thresholds["input_threshold_pct_rise"] / 100, "rise", clock_fall)
    rise_at = last_crossing(t, dout, vdd * thresholds["output_threshold_pct_rise"] / 100, "rise", clock_fall,
                            clock_rise)
    rise_slew = final_transition(t, dout, vdd * thresholds["slew_lower_threshold_pct_rise"] / 100,
                                 vdd * thresholds["slew_upper_threshold_pct_rise"] / 100, "rise", clock_fall,
                                 clock_rise) * derate
    time3 = (last_crossing(t, dout, 0.9 * vdd, "rise", clock_fall, clock_rise)
             - crossing(t, clock, 0.9 * vdd, "fall", rise_1))
    fall_at = crossing(t, dout, vdd * thresholds["output_threshold_pct_fall"] / 100, "fall", clock_rise)
    fall_slew = transition(t, dout, vdd * thresholds["slew_lower_threshold_pct_fall"] / 100,
                           vdd * thresholds["slew_upper_threshold_pct_fall"] / 100, "fall", clock_rise) * derate

    sense = f"xbank0.xport_data{bit.port}.xsense_amp_array{bit.port}.xsa_d{bit.bit}"
    lines = {"bl": decks.bitline(bit, "bl"), "br": decks.bitline(bit, "br"), "dint": f"{sense}.dint",
             "dint_bar": f"{sense}.dint_bar"}
    at_fall = {name: float(np.interp(clock_fall, t, raw[spice_name(net)])) for name, net in lines.items()}
    halves = {"br": crossing(t, raw[spice_name(lines["br"])], vdd / 2, "fall", clock_fall) - clock_fall,
              "s_en": crossing(t, raw[f"s_en{bit.port}"], vdd / 2, "rise", clock_fall) - clock_fall}
    return dict(access=rise_at - clock_fall, rise_transition=rise_slew, fall_edge="rising_edge",
                fall_delay=fall_at - clock_rise, fall_transition=fall_slew, time3=time3, points=raw.points,
                levels_at_fall=at_fall, half_times=halves)


@dataclass
class FullRun:
    """One transient of the full netlist: the read's figures or its verdict, and its cost."""
    corner: str
    bit: str
    slew: float
    load: float
    timing: dict
    options: str
    start: str
    stop_ns: float
    points: int
    core_seconds: float
    peak_mb: float
    supply_ua_at_first_edge: float
    operating_point_seconds: float = 0.0
    figures: dict | None = None
    verdict: str | None = None


# seconds between two writes of a full run's progress
PROGRESS_SECONDS = 60.0


def run_full(bit, corner, slew, load, timing, folder, kind="table", options=None, stop=None, start_kind="nodeset"):
    """Writes, runs and measures one full-netlist read. `kind` "table" takes the read's figures, "reset"
    those of a deck that `stop` ends after the reset of the read of 1, "verdict" only whether the three
    reads gave the right data, "progress" nothing (a cost comparison). The run writes progress.json in its
    folder while it runs."""
    from . import array_model

    folder = Path(folder)
    model = array_model.current()
    text, _ = full_deck(bit, corner, slew, load, timing, model, options)
    try:
        point = run_deck(text, folder / "operating_point")
        start = operating_point(point.raw)
        text, timing = full_deck(bit, corner, slew, load, timing, model, options, start, stop=stop,
                                 start_kind=start_kind)
        end = timing.edges(slew)[-1] if stop is None else stop
        outcome = run_deck(text, folder, progress=folder / "progress.json", interval=PROGRESS_SECONDS, stop_ns=end)
        raw = read_raw(outcome.raw)
    except (SimulationError, RawError) as error:
        raise chz.DeckFailure(folder, error) from error
    first_edge = timing.edges(slew)[0] * 1e-9
    index = int(abs(raw.time - first_edge).argmin())
    supply = float(-raw["i(vvdd)"][index]) * 1e6
    result = FullRun(corner.name, bit.label, slew, load, asdict(timing), options or OPTIONS, start_kind, end,
                     raw.points, outcome.core_seconds, outcome.peak_mb, supply,
                     operating_point_seconds=point.core_seconds)
    (folder / "full_run.json").write_text(json.dumps(asdict(result), indent=1, default=str) + "\n")
    return measure_full(folder, bit, corner, kind)


def measure_full(folder, bit, corner, kind):
    """Measures a finished full run again from its raw file and full_run.json."""
    folder = Path(folder)
    try:
        data = json.loads((folder / "full_run.json").read_text())
        result = FullRun(**data)
    except (OSError, ValueError, TypeError) as error:
        raise ReferenceError(f"{folder / 'full_run.json'}: cannot read the run ({error})") from error
    timing = decks.Timing(**result.timing)
    header = chz.read_header(chz.shipped_liberty())
    raw_path = folder / "deck.raw"
    result.figures, result.verdict = None, None
    if kind == "progress":
        return result
    try:
        if kind == "table":
            result.figures = chz.measure_read(raw_path, bit, corner, result.slew, result.load, timing, header)
        elif kind == "reset":
            result.figures = measure_through_reset(raw_path, bit, corner, result.slew, timing, header)
        else:
            chz.check_read_levels(read_raw(raw_path), bit, corner, result.slew, timing, str(raw_path))
            result.verdict = "pass"
    except chz.FunctionError as error:
        result.verdict = f"fail: {str(error).split(': ', 1)[-1]}"
    except (RawError, MeasureError, chz.CharacterisationError) as error:
        raise chz.DeckFailure(folder, error) from error
    (folder / "full_run.json").write_text(json.dumps(asdict(result), indent=1, default=str) + "\n")
    return result


def read_progress(folder):
    """The progress that run_deck wrote for a full run: state, simulated and planned time in ns,
    core-seconds and peak memory, and the run's operating point seconds when its log gives them."""
    path = Path(folder) / "progress.json"
    try:
        entry = json.loads(path.read_text())
        progress = {key: entry[key] for key in ("state", "reached_ns", "stop_ns", "core_seconds", "peak_mb", "history")}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ReferenceError(f"{path}: cannot read the run's progress ({error})") from error
    if progress["state"] not in ("running", "finished", "failed"):
        raise ReferenceError(f"{path}: unknown state {progress['state']!r}")
    point = Path(folder) / "operating_point" / "deck.log"
    found = re.search(r"Total analysis time \(seconds\) = (\S+)", point.read_text()) if point.exists() else None
    progress["operating_point_seconds"] = float(found[1]) if found else None
    return progress


def cost_at(progress, at_ns):
    """Core-seconds that a run had spent when it reached `at_ns` of simulated time, interpolated between
    its progress entries; None when it never got there."""
    entries = [(reached, seconds) for _, reached, seconds in progress["history"] if reached is not None]
    for (before, spent_before), (after, spent_after) in zip(entries, entries[1:]):
        if before <= at_ns <= after:
            if after == before:
                return spent_before
            return spent_before + (spent_after - spent_before) * (at_ns - before) / (after - before)
    if entries and entries[0][0] >= at_ns:
        return entries[0][1]
    return None


def deck_size(folder):
    """The transistors and wire sections of a full run's deck, as a phrase for a report."""
    transistors = sections = 0
    with open(Path(folder) / "deck.sp") as deck:
        for line in deck:
            transistors += line.startswith("M")
            sections += line.startswith("RW")
    return f"{transistors} transistors and {sections} wire sections; "


def unfinished_line(folder):
    """One report line for a full run that did not finish: how far it got and at what cost."""
    progress = read_progress(folder)
    if progress["state"] == "finished":
        raise ReferenceError(f"{folder}: the run finished")
    reached = "no transient time" if progress["reached_ns"] is None else f"{progress['reached_ns']:.1f} ns"
    point = progress["operating_point_seconds"]
    start = f"operating point without sections {point:.0f} s; " if point is not None else ""
    state = "ended before its stop time" if progress["state"] == "failed" else "still running when this was written"
    size = deck_size(folder)
    return (f"{Path(folder).name}: {state}; {size}{start}{reached} of {progress['stop_ns']:.1f} ns simulated after "
            f"{progress['core_seconds']:.0f} core-seconds, peak {progress['peak_mb']:.0f} MB, so no figure or verdict")


def stimulus(corner_name, slew, load, bit, kind, high, low):
    """The stimulus parameters of a full run, as the cache keys them."""
    return dict(corner=corner_name, slew=slew, load=load, port=bit.port, pin=f"dout{bit.port}", edge=kind,
                clock=[high, low])


def stimulus_of(result, bit, kind):
    """The stimulus parameters of a finished full run; the clock is the run's own."""
    return stimulus(result.corner, result.slew, result.load, bit, kind, result.timing["high"], result.timing["low"])


def store_run(folder, result, bit, kind, run, cache_folder=None):
    """Files a measured full run in the cache under its deck and stimulus."""
    if not result.figures:
        raise ReferenceError(f"{folder}: the run has no figures to cache ({result.verdict or 'not measured'})")
    stimulus = stimulus_of(result, bit, kind)
    key = cache.deck_key((Path(folder) / "deck.sp").read_text(), stimulus)
    return cache.store(key, stimulus, result.figures, run, result.points, result.core_seconds, result.peak_mb,
                       cache_folder)


def parting_time(time_a, values_a, time_b, values_b, tolerance, start, end, hold=0.0):
    """First time between `start` and `end` (ns) from which two waveforms differ by more than `tolerance`
    for at least `hold` ns, on the samples of both; None when they never do. A difference shorter than
    `hold`, such as one edge a few ps earlier than the other, is no parting."""
    grid = np.union1d(time_a, time_b)
    grid = grid[(grid >= start) & (grid <= end)]
    if grid.size == 0:
        raise ReferenceError(f"no sample of either waveform between {start:g} and {end:g} ns")
    apart = np.abs(np.interp(grid, time_a, values_a) - np.interp(grid, time_b, values_b)) > tolerance
    begin = None
    for at, differs in zip(grid, apart):
        if not differs:
            begin = None
            continue
        begin = at if begin is None else begin
        if at - begin >= hold:
            return float(begin)
    return None


def first_parting(raw_a, raw_b, nets, tolerance, start, end, hold=0.0, shift_b=0.0):
    """The net whose waveforms in two raw files part first, with the time; None when none parts. Every net
    must be in both files. The second file's clock runs `shift_b` ns later, and times are the first's."""
    times = {}
    for net in nets:
        name = f"v({net})"
        for raw in (raw_a, raw_b):
            if name not in raw:
                raise ReferenceError(f"{raw.path}: no waveform of {net} to compare")
        at = parting_time(raw_a.time * 1e9, raw_a[name], raw_b.time * 1e9 - shift_b, raw_b[name], tolerance, start,
                          end, hold)
        if at is not None:
            times[net] = at
    if not times:
        return None
    net = min(times, key=lambda item: (times[item], item))
    return net, times[net]


def largest_difference(rows):
    """The compared figure whose difference is largest in relative terms; `rows` holds (name, first, second)."""
    if not rows:
        raise ReferenceError("no figure to compare")
    return max(rows, key=lambda row: abs(row[2] - row[1]) / abs(row[1]) if row[1] else float("inf"))


def deck_key_of(bit, corner, slew, load, timing, model, kind, stop=None):
    """The cache key of a full run as the deck that ixcor reference writes today would give it, without
    running its operating point: the start voltages are left out of the key."""
    start = {spice_name(n): 0.0 for d in decks.macro_devices() for n in d.nodes}
    text, timing = full_deck(bit, corner, slew, load, timing, model, start=start, stop=stop)
    parameters = stimulus(corner.name, slew, load, bit, kind, timing.high, timing.low)
    return cache.deck_key(text, parameters), parameters
