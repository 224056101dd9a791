import json
import math
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import characterise as chz
from . import cycle
from . import decks, write
from .corners import Corner
from .header import read_header
from .layout import far_and_near
from .run import run_all, worker_count

PROCESS = "TT"
OUTCOMES = "span_TT.json"
STAGES = ("map", "quarter step", "port 1 rows", "cycle-time measurements")


class Cancelled(Exception):
    """Another clock measurement raised, so this one stops before its next run."""


@dataclass
class Setup:
    """Far cells, read deck lines, the shipped header and the grid's largest slew and load."""
    bits: dict
    lines: dict
    header: object
    slew: float
    load: float


def setup():
    header = read_header(chz.shipped_liberty())
    template = header.templates["CELL_TABLE"]
    bits = {port: far_and_near(port)[0] for port in (0, 1)}
    lines = {("read", port): decks.reduced_lines(bit)[0] for port, bit in bits.items()}
    return Setup(bits, lines, header, template.index_1[-1], template.index_2[-1])


def write_lines(bit):
    return write.write_lines(bit)[0]


@dataclass
class Span:
    supplies: list
    temperatures: list
    phases: list
    bits: dict
    slew: float
    load: float
    rows: dict = field(default_factory=dict)
    moved: list = field(default_factory=list)
    lowest: dict = field(default_factory=dict)
    clocks: dict = field(default_factory=dict)
    counts: dict = field(default_factory=lambda: {stage: [0, 0.0] for stage in STAGES})

    def row(self, supply, temperature, port=0):
        return self.rows[(port, supply, temperature)]

    def void_temperatures(self, supply):
        return [t for t in self.temperatures if self.row(supply, t).void]


def _grid(values, name, positive=False):
    values = [float(value) for value in values]
    if not values:
        raise ValueError(f"span: no {name} given")
    for value in values:
        if not math.isfinite(value) or (positive and value <= 0):
            raise ValueError(f"span: the {name} must be finite{' and positive' if positive else ''}, not {value!r}")
    if len(set(values)) != len(values):
        raise ValueError(f"span: the {name} repeat a value: {', '.join(f'{v:g}' for v in values)}")
    return values


def judge_row(row):
    """Bracket of a scanned row, or why it is void."""
    try:
        row.bracket = cycle.judge_scan(row.verdicts)
    except cycle.VoidClock:
        longest = max(row.verdicts)
        row.void = f"fails at {longest:g} ns" if not row.verdicts[longest] else "not monotonic"


def lowest_supply(result, temperature):
    """The lowest supply such that it and every higher supply of the grid have a clock."""
    lowest = None
    for supply in sorted(result.supplies, reverse=True):
        if result.row(supply, temperature).void:
            break
        lowest = supply
    return lowest


def _jobs(setup, points, folder):
    jobs = []
    for (port, supply, temperature), phase in points:
        corner = Corner(PROCESS, supply, temperature)
        bit = setup.bits[port]
        jobs += cycle.verdict_jobs(bit, corner, setup.slew, setup.load, [phase], Path(folder) / corner.name,
                                   setup.lines[("read", port)], prefix=f"{bit.label}_")
    return jobs


def _by_row(points, outcomes):
    """Phases and outcomes of each row, the rows in the order of `points`."""
    rows = {}
    for (key, phase), outcome in zip(points, outcomes):
        phases, found = rows.setdefault(key, ([], []))
        phases.append(phase)
        found.append(outcome)
    return rows.items()


def _count(result, stage, outcomes):
    result.counts[stage][0] += len(outcomes)
    result.counts[stage][1] += sum(cost for _, _, cost in outcomes)


def _record_rows(result, setup, points, outcomes, stage):
    for key, (phases, found) in _by_row(points, outcomes):
        if key not in result.rows:
            port, supply, temperature = key
            result.rows[key] = cycle.Scan(setup.bits[port].label, Corner(PROCESS, supply, temperature).name, {}, {})
        result.rows[key].record(phases, found)
        _count(result, stage, found)
    for key in dict.fromkeys(key for key, _ in points):
        judge_row(result.rows[key])


def _record_fine(result, points, outcomes):
    for key, (phases, found) in _by_row(points, outcomes):
        row = result.rows[key]
        port, supply, temperature = key
        for phase in row.record_fine(phases, found):
            result.moved.append({"port": port, "vdd": supply, "temp": temperature, "phase": phase,
                                 "coarse": row.verdicts[phase], "fine": row.fine[phase]})
        _count(result, "quarter step", found)


def _near(result, setup, keys, folder):
    """The phases of each row next to a change of verdict, as points, and their runs at a quarter step."""
    points, jobs = [], []
    for key in keys:
        port, supply, temperature = key
        corner = Corner(PROCESS, supply, temperature)
        bit = setup.bits[port]
        near, found = cycle.quarter_step_jobs(result.rows[key], bit, corner, setup.slew, setup.load,
                                              Path(folder) / corner.name, setup.lines[("read", port)],
                                              prefix=f"{bit.label}_")
        points += [(key, phase) for phase in near]
        jobs += found
    return points, jobs


def clock_point(corner, scan, setup, folder, workers=None, stop=None):
    """Time4 by bisection inside the scan's bracket, then Time1 to Time3 at the phase that the rule settles on."""
    folder = Path(folder)
    bit = setup.bits[0]
    clock = cycle.Clock(corner.name, {0: scan})

    def check():
        if stop is not None and stop.is_set():
            raise Cancelled(corner.name)

    runs, cost = cycle.bisect_time4(scan, bit, corner, setup.slew, setup.load, folder, setup.lines[("read", 0)],
                                    prefix=f"{bit.label}_", before=check)
    clock.runs += runs
    clock.core_seconds += cost
    fourth = {"Time4 port 0": scan.time4}

    rounds = cycle.rounds(clock, corner, folder, setup.header, setup.slew, setup.load, setup.lines, workers, (0,),
                          fourth, prefix=f"{bit.label}_")

    def measure(phase):
        check()
        return rounds(phase)

    start = cycle.first_phase(scan.time4)
    clock.phase, clock.rule = cycle.settle(measure, start, corner.name)
    return clock


def _measure_clocks(result, setup, points, folder, workers):
    # each bisection runs one deck at a time, so the points share the workers on threads
    total = worker_count(chz.PER_RUN_MB, workers)
    threads = max(1, min(len(points), total))
    share = max(1, total // threads)
    stop = threading.Event()
    print(f"span clocks: {len(points)} points on {threads} threads of {share} workers", file=sys.stderr, flush=True)

    def job(supply, temperature):
        corner = Corner(PROCESS, supply, temperature)
        try:
            clock = clock_point(corner, result.row(supply, temperature), setup, Path(folder) / corner.name,
                                share, stop)
        except BaseException:
            stop.set()
            raise
        print(f"span clocks: {corner.name} Time4 {result.row(supply, temperature).time4:.4g} ns, "
              f"phase {clock.phase:g} ns", file=sys.stderr, flush=True)
        return clock

    with ThreadPoolExecutor(max_workers=threads) as pool:
        futures = {point: pool.submit(job, *point) for point in points}
    errors = [future.exception() for future in futures.values() if future.exception() is not None]
    raised = [error for error in errors if not isinstance(error, Cancelled)]
    if raised:
        raise raised[0]
    for point, future in futures.items():
        clock = future.result()
        result.clocks[point] = clock
        result.counts["cycle-time measurements"][0] += clock.runs
        result.counts["cycle-time measurements"][1] += clock.core_seconds


def span(supplies, temperatures, phases, folder, workers=None):
    """The pass and fail map of port 0's far cell, its quarter-step check, port 1's rows at each
    temperature's lowest supply, and the clock of every point of a supply without a void temperature.

    A deck that ngspice cannot run raises DeckFailure. A verdict that moves at the quarter step leaves
    every clock unmeasured."""
    supplies = _grid(supplies, "supplies", positive=True)
    temperatures = _grid(temperatures, "temperatures")
    phases = sorted(_grid(cycle.PHASES if phases is None else phases, "phases", positive=True))
    folder = Path(folder)
    parts = setup()
    result = Span(supplies, temperatures, phases, {port: bit.label for port, bit in parts.bits.items()},
                  parts.slew, parts.load)

    # map
    keys = [(0, supply, temperature) for temperature in temperatures for supply in supplies]
    points = [(key, phase) for key in keys for phase in phases]
    outcomes = run_all(chz.stopping(_jobs(parts, points, folder)), chz.PER_RUN_MB, workers, "span map")
    _record_rows(result, parts, points, outcomes, "map")
    for temperature in temperatures:
        result.lowest[temperature] = lowest_supply(result, temperature)

    # quarter step of the map, with port 1 at each lowest supply
    near, jobs = _near(result, parts, keys, folder)
    rows = [(1, supply, temperature) for temperature, supply in result.lowest.items() if supply is not None]
    others = [(key, phase) for key in rows for phase in phases]
    jobs += _jobs(parts, others, folder)
    outcomes = run_all(chz.stopping(jobs), chz.PER_RUN_MB, workers, "span quarter step and port 1 rows")
    _record_fine(result, near, outcomes[:len(near)])
    _record_rows(result, parts, others, outcomes[len(near):], "port 1 rows")
    near, jobs = _near(result, parts, rows, folder)
    if near:
        outcomes = run_all(chz.stopping(jobs), chz.PER_RUN_MB, workers, "span quarter step of port 1")
        _record_fine(result, near, outcomes)
    save(result, folder / OUTCOMES)

    # clocks
    if result.moved:
        return result
    points = [(supply, temperature) for supply in supplies if not result.void_temperatures(supply)
              for temperature in temperatures]
    if points:
        parts.lines[("write", 0)] = write_lines(parts.bits[0])
        _measure_clocks(result, parts, points, folder, workers)
    return result


def _mhz(f_max):
    return f"{1e3 * f_max:.4g} MHz"


def _named(temperatures):
    named = [f"{t:g} C" for t in sorted(temperatures)]
    return named[0] if len(named) == 1 else ", ".join(named[:-1]) + " and " + named[-1]


def columns(result, supply):
    """Worst cycle time, constant clock, interior check and limiting time of one supply, as text and figures.

    A void temperature gives no figure over the temperatures that remain, and neither does a temperature
    whose clock was not measured."""
    voids = result.void_temperatures(supply)
    if voids:
        text = f"none, void at {_named(voids)}"
        return {"worst": text, "constant": text, "interior": text, "limiting": text, "figures": None}
    missing = [t for t in result.temperatures if (supply, t) not in result.clocks]
    if missing:
        text = f"not measured at {_named(missing)}"
        return {"worst": text, "constant": text, "interior": text, "limiting": text, "figures": None}
    rules = {t: result.clocks[(supply, t)].rule for t in result.temperatures}
    longest = max(rule.minimum_period for rule in rules.values())
    worst = [t for t in sorted(rules) if rules[t].minimum_period == longest]
    extremes = sorted({min(rules), max(rules)})
    constant = min(rules[t].f_max for t in extremes)
    slower = [t for t in extremes if rules[t].f_max == constant]
    inside = [t for t in sorted(rules) if extremes[0] < t < extremes[-1]]
    lower = [t for t in inside if rules[t].f_max < constant]
    if lower:
        interior = "lower f_max at " + ", ".join(f"{t:g} C ({_mhz(rules[t].f_max)})" for t in lower)
    elif inside:
        interior = "none lower than both extremes"
    else:
        interior = "no temperature inside the range"
    limiting = "; ".join(f"{rules[t].limiting} at {t:g} C, thesis figure {_mhz(rules[t].thesis_f_max)} "
                         f"limited by {rules[t].thesis_limiting}" for t in worst)
    figures = {"minimum_period": longest, "worst_at": worst, "constant_f_max_mhz": 1e3 * constant,
               "constant_at": slower, "lower_inside": lower,
               "limiting": {f"{t:g}": rules[t].limiting for t in worst},
               "thesis_f_max_mhz": {f"{t:g}": 1e3 * rules[t].thesis_f_max for t in worst}}
    return {"worst": f"{longest:.4g} ns at {_named(worst)}", "constant": f"{_mhz(constant)}, set at {_named(slower)}",
            "interior": interior, "limiting": limiting, "figures": figures}


def _count_of(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def _verdict(passed):
    return "pass" if passed else "fail"


def _row_text(row, label):
    cells = ["P" if row.verdicts[phase] else "F" for phase in sorted(row.verdicts)]
    if row.void:
        void, bracket = f"void, {row.void}", "-"
    else:
        failing, passing = row.bracket
        void, bracket = "no", f"{'none' if failing is None else f'{failing:g}'} / {passing:g}"
    return " | ".join([label, *cells, void, bracket])


def report(result, run_id):
    quarter = cycle.SCAN_STEP / 4
    lines = [f"Read clock of the port 0 far cell over supply and temperature, run {run_id}", "",
             f"Written by 'ixcor span'. The map runs the read deck of the port 0 far cell ({result.bits[0]}) at "
             f"{PROCESS} with a clock slew of {result.slew:g} ns and a load of {result.load:g} pF.",
             "Each run reads 0, 1 and 0 with the high phase of its column (ns) and a low phase of "
             f"{cycle.SCAN_LOW:g} ns at a step limit of {cycle.SCAN_STEP:g} ns,",
             "and is judged on its levels only (P right data, F wrong data). Every phase next to a change of "
             f"verdict is run again at a step limit of {quarter:g} ns",
             "and must give the same verdict. A row is void when its read fails at the longest phase or when "
             "pass and fail are not monotonic",
             "in the phase. The bracket is the longest failing and the shortest passing phase. At each "
             "temperature's lowest supply,",
             f"the port 1 far cell ({result.bits[1]}) is scanned the same way."]
    header = " | ".join(["supply V", *(f"{phase:g}" for phase in result.phases), "void", "bracket ns"])
    for temperature in sorted(result.temperatures):
        lines += ["", f"{temperature:g} C", header]
        for supply in sorted(result.supplies, reverse=True):
            lines.append(_row_text(result.row(supply, temperature), f"{supply:g}"))
        lowest = result.lowest.get(temperature)
        lines.append(f"lowest supply at which every longer phase passes: "
                     + ("none on the grid" if lowest is None else f"{lowest:g} V"))
        if lowest is not None and (1, lowest, temperature) in result.rows:
            lines.append(f"port 1 far cell ({result.bits[1]}) at {lowest:g} V:")
            lines.append(_row_text(result.row(lowest, temperature, 1), f"{lowest:g}"))

    checked = sum(len(row.fine) for row in result.rows.values())
    lines.append("")
    if result.moved:
        lines.append(f"A step limit of {quarter:g} ns moves the verdict at:")
        for moved in result.moved:
            lines.append(f"  {moved['vdd']:g} V {moved['temp']:g} C port {moved['port']}, {moved['phase']:g} ns: "
                         f"{_verdict(moved['coarse'])} at {cycle.SCAN_STEP:g} ns, "
                         f"{_verdict(moved['fine'])} at {quarter:g} ns")
        lines.append("The map does not hold at its step limit, so the cycle times are not measured.")
    elif checked:
        lines.append(f"At a step limit of {quarter:g} ns, {checked} runs next to a change of verdict give the same "
                     "verdicts.")
    else:
        lines.append(f"No phase is next to a change of verdict, so nothing is run at a step limit of {quarter:g} ns.")
    if not result.moved:
        lines += ["", f"Cycle time of the port 0 far cell per supply, FMAX_MARGIN {cycle.FMAX_MARGIN:g}",
                  "At every temperature of a supply without a void row, Time4 is bisected inside the map's bracket "
                  "(from 0 ns when the shortest",
                  "phase passes), and Time1 to Time3 are taken on the write and read decks with the hardest legal "
                  "start until the rule gives",
                  "back the phase they were taken at. The constant clock is the smaller f_max of the coldest and "
                  "the hottest temperature.",
                  "supply V | worst cycle time | constant clock | interior check | limiting time"]
        unmeasured = False
        for supply in sorted(result.supplies, reverse=True):
            found = columns(result, supply)
            unmeasured |= found["worst"].startswith("not measured")
            lines.append(" | ".join([f"{supply:g}", found["worst"], found["constant"], found["interior"],
                                     found["limiting"]]))
        if unmeasured:
            lines.append("The run stopped before it measured the clocks marked 'not measured', so those supplies "
                         "have no cycle time from it.")
        for (supply, temperature), clock in sorted(result.clocks.items(), key=lambda item: (-item[0][0], item[0][1])):
            scan = clock.scans[0]
            failing, passing = scan.bracket
            lines += ["", f"{supply:g} V {temperature:g} C: Time4 {scan.time4:.4g} ns, bisected between "
                          f"{failing or 0.0:g} and {passing:g} ns in {_count_of(len(scan.trials), 'run')}, committed "
                          f"phase {clock.phase:g} ns after {_count_of(len(clock.rounds), 'round')}"]
            lines += [f"  {line}" for line in clock.rule.lines()]

    lines += ["", "stage | runs | core-seconds"]
    for stage in STAGES:
        runs, cost = result.counts[stage]
        lines.append(f"{stage} | {runs} | {cost:.0f}")
    lines.append(f"total | {sum(r for r, _ in result.counts.values())} | "
                 f"{sum(c for _, c in result.counts.values()):.0f}")
    lines.append("The quarter step counts both ports. The cycle-time measurements count the Time4 bisections "
                 "and the rounds of Time1 to Time3.")
    return "\n".join(lines) + "\n"


def load(path):
    """The map of a saved span, without its clocks: rows, quarter-step verdicts, lowest supplies and counts."""
    try:
        data = json.loads(Path(path).read_text())
        result = Span(data["supplies"], data["temperatures"], data["phases"],
                      {int(port): bit for port, bit in data["bits"].items()}, data["slew"], data["load"])
        for row in data["rows"]:
            scan = cycle.Scan(row["bit"], Corner(PROCESS, row["vdd"], row["temp"]).name,
                              {float(p): v for p, v in row["verdicts"].items()},
                              {float(p): v for p, v in row["failures"].items()},
                              fine={float(p): v for p, v in row["quarter_step"].items()})
            judge_row(scan)
            if scan.void != row["void"]:
                raise ValueError(f"row {row['vdd']} V {row['temp']} C: saved void {row['void']!r}, "
                                 f"its verdicts give {scan.void!r}")
            result.rows[(row["port"], row["vdd"], row["temp"])] = scan
        result.lowest = {entry["temp"]: entry["vdd"] for entry in data["lowest"]}
        result.moved = list(data["moved"])
        for stage, counts in data["counts"].items():
            result.counts[stage] = [counts["runs"], counts["core_seconds"]]
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise chz.CharacterisationError(f"{path}: cannot read the span's outcomes ({error!r})") from error
    return result


def _phases(mapping):
    return {f"{phase:g}": value for phase, value in sorted(mapping.items())}


def save(result, path, run_id=None):
    rows = [{"port": port, "vdd": supply, "temp": temperature, "bit": row.bit, "verdicts": _phases(row.verdicts),
             "failures": _phases(row.failures), "quarter_step": _phases(row.fine), "void": row.void,
             "bracket": row.bracket}
            for (port, supply, temperature), row in result.rows.items()]
    clocks = []
    for (supply, temperature), clock in result.clocks.items():
        scan, rule = clock.scans[0], clock.rule
        clocks.append({"vdd": supply, "temp": temperature, "time4": scan.time4, "trials": scan.trials,
                       "phase": clock.phase, "rounds": clock.rounds, "times": rule.times,
                       "minimum_period": rule.minimum_period, "f_max_mhz": 1e3 * rule.f_max,
                       "limiting": rule.limiting, "thesis_f_max_mhz": 1e3 * rule.thesis_f_max,
                       "thesis_limiting": rule.thesis_limiting, "runs": clock.runs,
                       "core_seconds": clock.core_seconds})
    measured = not result.moved and all(
        (supply, t) in result.clocks for supply in result.supplies if not result.void_temperatures(supply)
        for t in result.temperatures)
    data = {"run": run_id, "process": PROCESS, "bits": result.bits, "slew": result.slew, "load": result.load,
            "low": cycle.SCAN_LOW, "step": cycle.SCAN_STEP, "quarter_step": cycle.SCAN_STEP / 4,
            "fmax_margin": cycle.FMAX_MARGIN, "supplies": result.supplies, "temperatures": result.temperatures,
            "phases": result.phases, "rows": rows,
            "lowest": [{"temp": t, "vdd": v} for t, v in result.lowest.items()], "moved": result.moved,
            "clocks": clocks,
            "columns": ([{"vdd": supply, **columns(result, supply)} for supply in result.supplies]
                        if measured else None),
            "counts": {stage: {"runs": runs, "core_seconds": cost} for stage, (runs, cost) in result.counts.items()}}
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(data, indent=1) + "\n")
