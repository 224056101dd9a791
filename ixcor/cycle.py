import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import characterise as chz
from . import decks, step, write
from .clock import LONG_LOW, table_timing
from .corners import CLOCK_GRAIN
from .layout import far_and_near
from .raw import read_raw
from .run import run_all

FMAX_MARGIN = 0.2
PHASES = tuple(float(2 ** k) for k in range(9))
SCAN_LOW = 64.0
SCAN_STEP = 0.05
SCAN_OPTIONS = "method=gear"
BISECTION_TOLERANCE = 0.01
BISECTION_LIMIT = 12
TIMES = ("Time1", "Time2", "Time3", "Time4")


class CycleError(chz.CharacterisationError):
    pass


class VoidClock(chz.FunctionError):
    """No high phase of the scan gives a clock: a fail at the longest phase, or pass and fail out of order."""

    def __init__(self, message, verdicts):
        self.verdicts = dict(verdicts)
        super().__init__(f"{message}; phases tried: {pattern(verdicts)}")


def pattern(verdicts):
    return ", ".join(f"{phase:g} ns {'pass' if passed else 'fail'}" for phase, passed in sorted(verdicts.items()))


def round_up(value, grain=CLOCK_GRAIN):
    """`value` rounded up to a whole number of `grain`, with float noise below a billionth of a grain dropped."""
    if not (math.isfinite(value) and value > 0):
        raise CycleError(f"cannot round {value!r} to a clock phase")
    count = math.ceil(value / grain - 1e-9)
    return round(count * grain, 9)


def limiting(times):
    """Name of the longest time; a missing or non-positive time raises."""
    if not times:
        raise CycleError("no time to take the clock from")
    for name, value in times.items():
        if value is None or not math.isfinite(value) or value <= 0:
            raise CycleError(f"{name} is {value!r}, not a measured time")
    return max(times, key=lambda name: times[name])


@dataclass
class Rule:
    """The clock that the times allow: minimum_period = 2 (1 + margin) max(times), each phase half of it."""
    times: dict
    margin: float = FMAX_MARGIN
    limiting: str = field(init=False)
    minimum_period: float = field(init=False)
    min_pulse_width: float = field(init=False)
    f_max: float = field(init=False)
    thesis_f_max: float = field(init=False)
    thesis_limiting: str = field(init=False)

    def __post_init__(self):
        if not (math.isfinite(self.margin) and self.margin >= 0):
            raise CycleError(f"FMAX_MARGIN must be a non-negative number, not {self.margin!r}")
        self.limiting = limiting(self.times)
        self.minimum_period = 2 * (1 + self.margin) * self.times[self.limiting]
        self.min_pulse_width = self.minimum_period / 2
        self.f_max = 1 / self.minimum_period
        # the thesis's own figure leaves out Time4, which has no counterpart there
        thesis = {name: value for name, value in self.times.items() if not name.startswith("Time4")}
        self.thesis_limiting = limiting(thesis)
        self.thesis_f_max = 1 / (2 * (1 + self.margin) * thesis[self.thesis_limiting])

    @property
    def phase(self):
        """The committed high and low phase: min_pulse_width rounded up to the clock grain."""
        return round_up(self.min_pulse_width)

    def lines(self):
        named = ", ".join(f"{name} {value:.4g} ns" for name, value in self.times.items())
        return [f"times: {named}",
                f"limiting: {self.limiting}; minimum_period {self.minimum_period:.4g} ns, min_pulse_width "
                f"{self.min_pulse_width:.4g} ns (FMAX_MARGIN {self.margin:g}), f_max {1e3 * self.f_max:.4g} MHz, "
                f"committed phase {self.phase:g} ns",
                f"thesis figure from Time1 to Time3: f_max {1e3 * self.thesis_f_max:.4g} MHz, "
                f"limited by {self.thesis_limiting}"]


def judge_scan(verdicts):
    """The longest failing and the shortest passing phase of a scan (None when every phase passes).

    A fail at the longest phase, or a fail after a pass, voids the corner."""
    if not verdicts:
        raise CycleError("no phase was scanned")
    phases = sorted(verdicts)
    if not verdicts[phases[-1]]:
        raise VoidClock(f"the read fails at the longest high phase, {phases[-1]:g} ns", verdicts)
    first_pass = next(phase for phase in phases if verdicts[phase])
    later_fail = [phase for phase in phases if phase > first_pass and not verdicts[phase]]
    if later_fail:
        raise VoidClock(f"pass and fail are not monotonic in the high phase: a pass at {first_pass:g} ns, "
                        f"a fail at {later_fail[0]:g} ns", verdicts)
    failing = [phase for phase in phases if not verdicts[phase]]
    return (failing[-1] if failing else None), first_pass


def bisect(judge, failing, passing, tolerance=BISECTION_TOLERANCE, limit=BISECTION_LIMIT):
    """The shortest passing phase between a failing and a passing one, to `tolerance` of it or `limit` trials.

    `judge(phase)` gives True for a pass. Returns the passing end and the trials as (phase, verdict)."""
    if not (0 <= failing < passing):
        raise CycleError(f"bisection needs a failing phase below the passing one, not {failing!r} and {passing!r}")
    trials = []
    while passing - failing > tolerance * passing and len(trials) < limit:
        middle = (failing + passing) / 2
        passed = judge(middle)
        trials.append((middle, passed))
        if passed:
            passing = middle
        else:
            failing = middle
    return passing, trials


def scan_timing(high, step=SCAN_STEP):
    return decks.Timing(1.0, high, SCAN_LOW, step)


def read_verdict(bit, corner, slew, load, timing, folder, lines=None, options=SCAN_OPTIONS, start="held"):
    """Whether the reads of 0, 1 and 0 give the right levels on this clock: (passed, failure, core-seconds).

    Only wrong data is a fail; a deck that does not run or measure raises DeckFailure."""
    text = decks.read_deck(bit, corner, slew, load, timing, lines=lines, options=options, start=start)

    def levels(raw_path):
        chz.check_read_levels(read_raw(raw_path), bit, corner, slew, timing, str(raw_path))

    _, wrong, outcome = chz.run_measured(text, folder, levels)
    if wrong:
        return False, wrong.split(": ", 1)[-1], outcome.core_seconds
    return True, None, outcome.core_seconds


def verdict_jobs(bit, corner, slew, load, phases, folder, lines=None, step=SCAN_STEP, prefix=""):
    """A read_verdict job for each high phase, each run in its own folder under `folder`."""
    def job(phase):
        def run():
            name = f"{prefix}h{phase:g}" + ("" if step == SCAN_STEP else f"_step{step:g}")
            return read_verdict(bit, corner, slew, load, scan_timing(phase, step), Path(folder) / name, lines)
        return run
    return [job(phase) for phase in phases]


@dataclass
class Scan:
    """The nine-phase scan and the bisection of Time4 for one bit at one corner."""
    bit: str
    corner: str
    verdicts: dict
    failures: dict
    fine: dict = field(default_factory=dict)
    time4: float | None = None
    bracket: tuple | None = None
    trials: list = field(default_factory=list)
    void: str | None = None
    runs: int = 0
    core_seconds: float = 0.0

    def boundary(self):
        """Phases next to a change of verdict."""
        phases = sorted(self.verdicts)
        near = set()
        for low, high in zip(phases, phases[1:]):
            if self.verdicts[low] != self.verdicts[high]:
                near |= {low, high}
        return sorted(near)

    def record(self, phases, outcomes):
        """The read_verdict outcomes of `phases` at the scan's step limit."""
        for phase, (passed, failure, cost) in zip(phases, outcomes):
            self.verdicts[phase] = passed
            if failure:
                self.failures[phase] = failure
            self.runs += 1
            self.core_seconds += cost

    def record_fine(self, phases, outcomes):
        """The read_verdict outcomes of `phases` at a quarter of the step limit; returns the phases whose
        verdict they change."""
        for phase, (passed, _, cost) in zip(phases, outcomes):
            self.fine[phase] = passed
            self.runs += 1
            self.core_seconds += cost
        return [phase for phase in phases if self.fine[phase] != self.verdicts[phase]]

    def judge(self):
        """The bracket of the verdicts, or why they give no clock."""
        try:
            self.bracket = judge_scan(self.verdicts)
        except VoidClock as error:
            self.void = str(error)


def quarter_step_jobs(result, bit, corner, slew, load, folder, lines=None, prefix=""):
    """The phases of a scan next to a change of verdict and their read_verdict jobs at a quarter of the
    step limit."""
    near = result.boundary()
    return near, verdict_jobs(bit, corner, slew, load, near, folder, lines, SCAN_STEP / 4, prefix)


def scan(bit, corner, slew, load, folder, lines=None, workers=None, phases=PHASES, label=None):
    """Read verdicts at each high phase with a long low phase, then the same at a four times smaller step
    limit at every phase next to a change of verdict, which must agree."""
    folder = Path(folder)
    label = label or f"{corner.name} {bit.label} scan"
    result = Scan(bit.label, corner.name, {}, {})
    outcomes = run_all(chz.stopping(verdict_jobs(bit, corner, slew, load, phases, folder, lines)), chz.PER_RUN_MB,
                       workers, label)
    result.record(phases, outcomes)

    near, jobs = quarter_step_jobs(result, bit, corner, slew, load, folder, lines)
    fine = run_all(chz.stopping(jobs), chz.PER_RUN_MB, workers, f"{label} at a quarter step")
    moved = result.record_fine(near, fine)
    if moved:
        raise CycleError(f"{corner.name} {bit.label}: a four times smaller step limit changes the verdict at "
                         + ", ".join(f"{p:g} ns ({'pass' if result.verdicts[p] else 'fail'} at "
                                     f"{SCAN_STEP:g} ns, {'pass' if result.fine[p] else 'fail'} at "
                                     f"{SCAN_STEP / 4:g} ns)" for p in moved))
    result.judge()
    return result


def bisect_time4(result, bit, corner, slew, load, folder, lines=None, prefix="", before=None):
    """Time4 by bisection inside the bracket of a scan, kept on the scan with its trials. `before`, when
    given, is called ahead of each run. Returns the bisection's runs and core-seconds."""
    runs, spent = 0, 0.0

    def judge(phase):
        nonlocal runs, spent
        if before is not None:
            before()
        passed, _, cost = read_verdict(bit, corner, slew, load, scan_timing(phase),
                                       Path(folder) / f"{prefix}bisect_h{phase:.6g}", lines)
        runs += 1
        spent += cost
        return passed

    # a scan that passes at its shortest phase is bisected down from it; no high phase at all reads nothing
    failing, passing = result.bracket
    result.time4, result.trials = bisect(judge, failing or 0.0, passing)
    return runs, spent


def time4(bit, corner, slew, load, folder, lines=None, workers=None):
    """Scan and bisection of Time4; a void scan is returned with its reason and no Time4."""
    result = scan(bit, corner, slew, load, folder, lines, workers)
    if result.void:
        return result
    runs, cost = bisect_time4(result, bit, corner, slew, load, folder, lines)
    result.runs += runs
    result.core_seconds += cost
    return result


FIRST_ROUND = 10.0
ROUNDS = 6


def duty_timing(phase, max_step=None):
    """Every phase equal: the clock at minimum_period with 50% duty."""
    return decks.Timing(1.0, phase, phase, max_step)


@dataclass
class Clock:
    """The measured clock of a corner: each port's Time4 scan, the rounds of Time1 to Time3, the rule."""
    corner: str
    scans: dict
    rounds: list = field(default_factory=list)
    rule: Rule | None = None
    phase: float | None = None
    functional: list = field(default_factory=list)
    void: str | None = None
    runs: int = 0
    core_seconds: float = 0.0

    @property
    def time4(self):
        """The longest Time4 over the ports and its port."""
        port = max(self.scans, key=lambda p: self.scans[p].time4)
        return self.scans[port].time4, port


def _far_bits(ports):
    return {port: far_and_near(port)[0] for port in ports}


def _short(failure, folder):
    """A deck's failure named by its run folder under `folder` rather than by the raw file's whole path."""
    path, _, what = failure.partition(": ")
    deck = Path(path)
    try:
        return f"{deck.parent.relative_to(folder)}: {what}"
    except ValueError:
        return failure


def cycle_times(corner, high, low, folder, header, slew, load, lines, workers=None, ports=(0, 1)):
    """Time1 and Time2 on port 0's write deck and Time3 on each port's read deck, with the hardest legal
    start. Returns the times and the function failures."""
    bits = _far_bits(ports)
    timing = table_timing(high, low)
    folder = Path(folder)

    def read_job(port):
        def run():
            figures, wrong, outcome = chz.run_read(bits[port], corner, slew, load, timing, header,
                                                   folder / f"read_p{port}", lines[("read", port)])
            return ({f"Time3 port {port}": figures["time3"]} if figures else {}), wrong, outcome.core_seconds
        return run

    def write_job():
        figures, wrong, outcome = write.run_write(bits[0], corner, slew, timing, folder / "write_p0",
                                                  lines[("write", 0)])
        times = {"Time1": figures["time1"], "Time2": figures["time2"]} if figures else {}
        return times, wrong, outcome.core_seconds

    jobs = ([write_job] if 0 in ports else []) + [read_job(port) for port in ports]
    outcomes = run_all(chz.stopping(jobs), chz.PER_RUN_MB, workers, f"{corner.name} Time1 to Time3 at {high:g} ns")
    times, failures = {}, []
    for found, wrong, _ in outcomes:
        times.update(found)
        if wrong:
            failures.append(_short(wrong, folder))
    return times, failures, len(jobs), sum(o[2] for o in outcomes)


def functional_run(corner, phase, folder, slew, load, lines, workers=None, ports=(0, 1)):
    """Reads of both levels on each port and port 0's writes of both levels at 50% duty with `phase`
    high and low. Returns the failures, the run count and the core-seconds."""
    bits = _far_bits(ports)
    timing = duty_timing(phase)
    folder = Path(folder)

    def read_job(port):
        def run():
            passed, failure, cost = read_verdict(bits[port], corner, slew, load, timing, folder / f"read_p{port}",
                                                 lines[("read", port)], options=decks.READ_OPTIONS)
            return failure, cost
        return run

    def write_job():
        _, wrong, outcome = write.run_write(bits[0], corner, slew, timing, folder / "write_p0", lines[("write", 0)])
        return wrong, outcome.core_seconds

    jobs = ([write_job] if 0 in ports else []) + [read_job(port) for port in ports]
    outcomes = run_all(chz.stopping(jobs), chz.PER_RUN_MB, workers, f"{corner.name} functional run at {phase:g} ns")
    return [failure for failure, _ in outcomes if failure], len(jobs), sum(cost for _, cost in outcomes)


def deck_lines(ports=(0, 1)):
    bits = _far_bits(ports)
    lines = {("read", port): decks.reduced_lines(bit)[0] for port, bit in bits.items()}
    if 0 in ports:
        lines[("write", 0)] = write.write_lines(bits[0])[0]
    return lines


def first_phase(time4):
    """Where the rounds of Time1 to Time3 start: the phase that Time4 alone asks for, and at least 10 ns,
    so that the first round finishes its reads and writes and the rule then shortens it."""
    return round_up(max((1 + FMAX_MARGIN) * time4, FIRST_ROUND))


def settle(measure, phase, name, rounds=ROUNDS):
    """The committed phase: Time1 to Time3 are measured at a phase until the rule gives that phase back.

    `measure(phase)` gives the Rule of the times taken at that phase, or None when a read or write does
    not finish within it, which doubles the phase. A phase whose own times allow it is kept once the next
    step would only repeat or lengthen it. Returns the phase and its Rule."""
    tried = {}
    for _ in range(rounds):
        rule = measure(phase)
        tried[phase] = rule
        if rule is not None and rule.phase == phase:
            return phase, rule
        allowed = sorted(p for p, r in tried.items() if r is not None and r.phase <= p)
        following = rule.phase if rule is not None else round_up(2 * phase)
        if allowed and (following in tried or following > allowed[0]):
            return allowed[0], tried[allowed[0]]
        if following in tried:
            break
        phase = following
    raise CycleError(f"{name}: the clock phase did not settle in {len(tried)} rounds: "
                     + ", ".join(f"{p:g} ns {'fails' if r is None else f'gives {r.phase:g} ns'}"
                                 for p, r in tried.items()))


def rounds(clock, corner, folder, header, slew, load, lines, workers, ports, fourth, prefix=""):
    """A measure function for settle: Time1 to Time3 at a phase with the given Time4s into a Rule, each
    round kept in `clock` with its cost, and None when a read or write does not finish within the phase."""
    def measure(phase):
        number = len(clock.rounds)
        times, failures, runs, cost = cycle_times(corner, phase, phase, Path(folder) / f"{prefix}round{number}_h{phase:g}",
                                                  header, slew, load, lines, workers, ports)
        clock.runs += runs
        clock.core_seconds += cost
        if failures:
            clock.rounds.append({"phase": phase, "failures": failures})
            return None
        times.update(fourth)
        rule = Rule(times)
        clock.rounds.append({"phase": phase, "times": times, "rule_phase": rule.phase})
        return rule
    return measure


def measure_clock(corner, folder, header, workers=None, ports=(0, 1)):
    """Time4 of each port's far cell by scan and bisection, then Time1 to Time3 with the hardest legal start
    at the phase that the rule gives, until the phase holds, then the functional run at that phase."""
    folder = Path(folder)
    template = header.templates["CELL_TABLE"]
    slew, load = template.index_1[-1], template.index_2[-1]
    bits = _far_bits(ports)
    lines = deck_lines(ports)
    share = None if workers is None else max(1, workers // len(ports))

    with ThreadPoolExecutor(max_workers=len(ports)) as pool:
        futures = {port: pool.submit(time4, bits[port], corner, slew, load, folder / f"time4_p{port}",
                                     lines[("read", port)], share) for port in ports}
        scans = {port: future.result() for port, future in futures.items()}
    clock = Clock(corner.name, scans)
    clock.runs = sum(s.runs for s in scans.values())
    clock.core_seconds = sum(s.core_seconds for s in scans.values())
    voids = [f"port {port}: {s.void}" for port, s in scans.items() if s.void]
    if voids:
        clock.void = "; ".join(voids)
        return clock

    fourth = {f"Time4 port {port}": s.time4 for port, s in scans.items()}
    measure = rounds(clock, corner, folder, header, slew, load, lines, workers, ports, fourth)
    clock.phase, clock.rule = settle(measure, first_phase(max(fourth.values())), corner.name)

    failures, runs, cost = functional_run(corner, clock.phase, folder / f"functional_h{clock.phase:g}", slew, load,
                                          lines, workers, ports)
    clock.runs += runs
    clock.core_seconds += cost
    clock.functional = failures
    if failures:
        clock.void = f"the functional run at {clock.phase:g} ns high and low fails: " + "; ".join(failures)
    return clock


def scan_lines(port, result):
    lines = [f"port {port} far cell {result.bit}: {pattern(result.verdicts)}"]
    if result.fine:
        lines.append(f"  at a step limit of {SCAN_STEP / 4:g} ns: {pattern(result.fine)}")
    if result.void:
        lines.append(f"  void: {result.void}")
    else:
        trials = ", ".join(f"{phase:.4g} ns {'pass' if passed else 'fail'}" for phase, passed in result.trials)
        lines.append(f"  bisection: {trials or 'no trial'}; Time4 {result.time4:.4g} ns")
    return lines


def clock_report(clock, run_id, slew, load):
    """Text of a corner's clock measurement."""
    lines = [f"Clock of {clock.corner}, run {run_id}",
             f"Written by 'ixcor corner {clock.corner}'. Far cells at clock slew {slew:g} ns and load {load:g} pF.",
             "",
             f"Time4 scan: high phases of 1 to 256 ns, each after and before a low phase of {SCAN_LOW:g} ns, "
             f"step limit {SCAN_STEP:g} ns ({SCAN_OPTIONS}), the phases next to a change of verdict again at a "
             f"quarter of it; bisection to {100 * BISECTION_TOLERANCE:g}% or {BISECTION_LIMIT} trials."]
    for port, result in sorted(clock.scans.items()):
        lines += scan_lines(port, result)
    if clock.rounds:
        lines += ["", "Time1 to Time3 with the hardest legal start (a long low phase, then high and low phases "
                  f"of the phase tried; read decks {step.READ.label}, write deck {step.WRITE.label}):"]
        for entry in clock.rounds:
            if "failures" in entry:
                lines.append(f"  {entry['phase']:g} ns: " + "; ".join(entry["failures"]))
            else:
                times = ", ".join(f"{name} {value:.4g} ns" for name, value in entry["times"].items())
                lines.append(f"  {entry['phase']:g} ns: {times}; the rule gives {entry['rule_phase']:g} ns")
    if clock.rule is not None:
        lines += [""] + clock.rule.lines()
    if clock.phase is not None:
        verdict = "pass" if not clock.functional else "fails: " + "; ".join(clock.functional)
        lines.append(f"functional run at {clock.phase:g} ns high and low (period {2 * clock.phase:g} ns, "
                     f"50% duty), reads of both levels on each port and writes of both levels: {verdict}")
    lines.append("")
    if clock.void:
        lines.append(f"void: {clock.void}")
    else:
        lines.append(f"committed clock: high {clock.phase:g} ns, low {clock.phase:g} ns")
    lines.append(f"{clock.runs} runs, {clock.core_seconds:.0f} core-seconds")
    return "\n".join(lines) + "\n"


@dataclass
class ClockCheck:
    """CI's check of a committed clock, without the scan."""
    corner: str
    committed: dict
    around: dict = field(default_factory=dict)
    times: dict = field(default_factory=dict)
    rule: Rule | None = None
    functional: list = field(default_factory=list)
    access: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)
    runs: int = 0
    core_seconds: float = 0.0
    # ps by which the read after a long high phase is slower than the table's start, when it is, and its problem
    slower_start: float | None = None
    start_problem: str | None = None


def long_high_timing(high, low, max_step=None):
    """The hardest start's plan with every high phase long: the same read after a full precharge."""
    start = table_timing(high, low, max_step)
    return decks.Timing(start.warm, max(LONG_LOW, 2 * high), low, max_step, first_low=start.first_low)


def _sample_reads(results, bits, slew, load):
    """Each far bit's read at the largest slew and load from a corner's results, taken on the committed clock."""
    found = {}
    for port, bit in bits.items():
        reads = [read for read in results.reads if read["bit"] == bit.label and math.isclose(read["slew"], slew)
                 and math.isclose(read["load"], load)]
        if len(reads) != 1 or "time3" not in reads[0]:
            raise CycleError(f"{results.corner}: no read of {bit.label} with Time3 at slew {slew:g} ns, load {load:g} pF "
                             "in the corner's results")
        found[port] = reads[0]
    return found


def check_clock(corner, committed, folder, header, workers=None, ports=(0, 1), results=None):
    """The read at the committed Time4 plus and minus 1% (pass above, fail below), Time1 to Time3 afresh at the
    committed phases, the functional run, and the read of one table entry after a long high phase, which must
    not be slower. A fresh (1 + FMAX_MARGIN) * max(Time1..Time4) above the committed phase is a problem."""
    folder = Path(folder)
    template = header.templates["CELL_TABLE"]
    slew, load = template.index_1[-1], template.index_2[-1]
    bits = _far_bits(ports)
    lines = deck_lines(ports)
    high, low, fourth, port4 = committed["high"], committed["low"], committed["time4"], committed["time4_port"]
    result = ClockCheck(corner.name, dict(committed))
    if port4 not in bits:
        raise CycleError(f"{corner.name}: the committed Time4 is of port {port4}, which is not checked")

    def verdict(phase, timing, name, port, options=SCAN_OPTIONS):
        def run():
            return ("verdict", name, read_verdict(bits[port], corner, slew, load, timing, folder / name,
                                                  lines[("read", port)], options=options))
        return run

    def read(timing, name, port):
        def run():
            figures, wrong, outcome = chz.run_read(bits[port], corner, slew, load, timing, header, folder / name,
                                                   lines[("read", port)])
            return ("read", name, (figures, wrong, outcome.core_seconds))
        return run

    def write_job(timing, name):
        def run():
            figures, wrong, outcome = write.run_write(bits[0], corner, slew, timing, folder / name,
                                                      lines[("write", 0)])
            return ("write", name, (figures, wrong, outcome.core_seconds))
        return run

    jobs = [verdict(fourth * 1.01, scan_timing(fourth * 1.01), "time4_above", port4),
            verdict(fourth * 0.99, scan_timing(fourth * 0.99), "time4_below", port4)]
    hardest = table_timing(high, low)
    # the corner's own table reads at this point are the same decks, so they are taken when given
    if results is None:
        jobs += [read(hardest, f"hardest_p{port}", port) for port in ports]
    else:
        if results.corner != corner.name:
            raise CycleError(f"results of {results.corner} cannot check the clock of {corner.name}")
        sample = _sample_reads(results, bits, slew, load)
    jobs.append(read(long_high_timing(high, low), "long_high_p0", 0))
    jobs += [verdict(high, duty_timing(high), f"functional_p{port}", port, decks.READ_OPTIONS) for port in ports]
    if 0 in ports:
        jobs += [write_job(hardest, "write_p0"), write_job(duty_timing(high), "functional_write_p0")]
    outcomes = run_all(chz.stopping(jobs), chz.PER_RUN_MB, workers, f"{corner.name} clock check")
    found = {name: value for _, name, value in outcomes}
    result.runs = len(outcomes)
    result.core_seconds = sum(value[-1] for value in found.values())
    if results is not None:
        found.update({f"hardest_p{port}": (read, None, 0.0) for port, read in sample.items()})

    above, below = found["time4_above"], found["time4_below"]
    result.around = {"above": above[:2], "below": below[:2]}
    if not above[0]:
        result.problems.append(f"the read at the committed Time4 plus 1% ({fourth * 1.01:.4g} ns) fails: {above[1]}")
    if below[0]:
        result.problems.append(f"the read at the committed Time4 less 1% ({fourth * 0.99:.4g} ns) passes, "
                               "so Time4 is shorter than committed")

    for port in ports:
        figures, wrong, _ = found[f"hardest_p{port}"]
        if wrong:
            result.problems.append(f"the read of port {port} at the committed clock fails: {wrong}")
        else:
            result.times[f"Time3 port {port}"] = figures["time3"]
            result.access[f"port {port} after the committed high phase"] = figures["access"]
    if 0 in ports:
        figures, wrong, _ = found["write_p0"]
        if wrong:
            result.problems.append(f"the write of port 0 at the committed clock fails: {wrong}")
        else:
            result.times.update(Time1=figures["time1"], Time2=figures["time2"])
    figures, wrong, _ = found["long_high_p0"]
    if wrong:
        result.problems.append(f"the read of port 0 after a long high phase fails: {wrong}")
    else:
        result.access["port 0 after a long high phase"] = figures["access"]
        hardest_access = result.access.get("port 0 after the committed high phase")
        if hardest_access is not None and figures["access"] > hardest_access:
            result.slower_start = (figures["access"] - hardest_access) * 1000
            result.start_problem = (f"the read after a long high phase is slower ({figures['access']:.4g} ns) than "
                                    f"the table's start ({hardest_access:.4g} ns)")
            result.problems.append(result.start_problem)

    result.functional = [value[1] for name, value in found.items() if name.startswith("functional_p") and not value[0]]
    wrong = found.get("functional_write_p0", (None, None))[1]
    if wrong:
        result.functional.append(wrong)
    result.problems += [f"the functional run at {high:g} ns fails: {failure}" for failure in result.functional]

    times = dict(result.times)
    times[f"Time4 port {port4}"] = fourth
    if {"Time1", "Time2"} <= set(times) and all(f"Time3 port {port}" in times for port in ports):
        result.rule = Rule(times)
        fresh = (1 + FMAX_MARGIN) * times[result.rule.limiting]
        if fresh > min(high, low):
            result.problems.append(f"a fresh (1 + FMAX_MARGIN) * {result.rule.limiting} of {fresh:.4g} ns "
                                   f"exceeds the committed phase of {min(high, low):g} ns")
    return result


def check_report(result, run_id):
    committed = result.committed
    lines = [f"Clock check of {result.corner}, run {run_id}",
             f"Written by 'ixcor clock {result.corner}'. Committed clock: high {committed['high']:g} ns, low "
             f"{committed['low']:g} ns, Time4 {committed['time4']:.4g} ns (port {committed['time4_port']}, "
             f"run {committed.get('run', 'unnamed')}).", ""]
    for side, (passed, failure) in result.around.items():
        lines.append(f"read at Time4 {'plus' if side == 'above' else 'less'} 1%: {'pass' if passed else 'fail'}"
                     + (f" ({failure})" if failure else ""))
    for name, value in result.access.items():
        lines.append(f"access of {name}: {value:.4g} ns")
    if result.rule is not None:
        lines += result.rule.lines()
    lines.append("functional run: " + ("pass" if not result.functional else "; ".join(result.functional)))
    lines.append("")
    lines += [f"problem: {problem}" for problem in result.problems] or ["no problem"]
    lines.append(f"{result.runs} runs, {result.core_seconds:.0f} core-seconds")
    return "\n".join(lines) + "\n"


def save_clock(clock, path, run_id=None):
    """The clock measurement's figures and costs as JSON, for the benchmark."""
    scans = {str(port): {"bit": scan.bit, "verdicts": {f"{p:g}": v for p, v in scan.verdicts.items()},
                         "fine": {f"{p:g}": v for p, v in scan.fine.items()}, "time4": scan.time4,
                         "trials": scan.trials, "void": scan.void, "runs": scan.runs,
                         "core_seconds": scan.core_seconds}
             for port, scan in clock.scans.items()}
    data = {"corner": clock.corner, "run": run_id or "unnamed", "scans": scans, "rounds": clock.rounds, "phase": clock.phase,
            "functional": clock.functional, "void": clock.void, "runs": clock.runs,
            "core_seconds": clock.core_seconds,
            "scan_runs": sum(s["runs"] for s in scans.values()),
            "scan_core_seconds": sum(s["core_seconds"] for s in scans.values())}
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(data, indent=1) + "\n")
