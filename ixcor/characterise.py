import json
import math
import threading
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from . import decks, step
from .clock import committed_clock, table_timing
from .corners import CORNERS, corner_plan
from .header import read_header
from .layout import far_and_near
from .measure import MeasureError, crossing, final_transition, last_crossing, transition
from .raw import RawError, read_raw
from .run import SimulationError, run_all, run_deck

PER_RUN_MB = 1500
SHIPPED = "TT_1p8V_25C"


class CharacterisationError(Exception):
    pass


class FunctionError(CharacterisationError):
    """A read that measured wrong data. It voids the corner."""


class DeckFailure(CharacterisationError):
    """A deck that ngspice could not run or whose raw file could not be measured. It stops the command."""

    def __init__(self, folder, cause):
        self.folder = Path(folder)
        detail = str(cause)
        for name in ("deck.sp", "deck.raw"):
            detail = detail.removeprefix(f"{self.folder / name}: ")
        self.detail = detail
        super().__init__(f"deck {self.folder} failed: {detail}")

    @property
    def summary(self):
        return str(self).splitlines()[0]


def shipped_liberty():
    return decks.kit_root() / "libs.ref" / "sky130_sram_macros" / "lib" / f"{decks.MACRO}_{SHIPPED}.lib"


@dataclass
class ReadFigures:
    """What one read deck gave: delays and transitions in ns, the fall's edge, and the cost."""
    bit: str
    slew: float
    load: float
    access: float
    rise_transition: float
    fall_edge: str
    fall_delay: float
    fall_transition: float
    core_seconds: float
    peak_mb: float
    points: int


def check_level(time_ns, values, at, expect, vdd, what, deck):
    value = float(np.interp(at, time_ns, values))
    if not math.isfinite(value):
        raise CharacterisationError(f"{deck}: {what} is {value} at {at:.3f} ns, the raw file is garbled")
    if abs(value - expect) > 0.1 * vdd:
        raise FunctionError(f"{deck}: {what} is {value:.3f} V at {at:.3f} ns, expected {expect:g} V")


def check_run_down(t, raw, cell, vdd, at, deck):
    """The long first low phase must run a bit line of the column that the first read opens (`cell`'s)
    down to 10% of vdd, so that the measured cycles start after a full discharge and a precharge of one
    high phase."""
    lowest = min(float(np.interp(at, t, raw[decks.bitline(cell, line)])) for line in ("bl", "br"))
    if not math.isfinite(lowest):
        raise CharacterisationError(f"{deck}: the bit lines are {lowest} at {at:.3f} ns, the raw file is garbled")
    if lowest > 0.1 * vdd:
        raise CharacterisationError(f"{deck}: the long low phase left the bit lines of {cell.label}'s column at "
                                    f"{lowest:.3f} V or more at {at:.3f} ns, above 10% of vdd; the clock plan "
                                    "needs a longer first low phase")


def check_read_levels(raw, bit, corner, slew, timing, deck, after_first=None):
    """dout just before the edge that ends each read's phase (0, 1, 0) and both cells at the end of the deck.

    `after_first`, when given, is called between the first read's level and the others."""
    t = raw.time * 1e9
    vdd = corner.vdd
    dout = raw[decks.pin_name(f"dout{bit.port}[{bit.bit}]")]
    _, _, rise_1, _, rise_2, _, stop = timing.edges(slew)
    check_level(t, dout, rise_1, 0.0, vdd, "dout after the first read of 0", deck)
    if after_first is not None:
        after_first()
    check_level(t, dout, rise_2, vdd, vdd, "dout after the read of 1", deck)
    check_level(t, dout, stop, 0.0, vdd, "dout after the read of 0", deck)
    check_level(t, raw[decks.storage_node(bit)], stop, vdd, vdd, f"cell {bit.label}", deck)
    check_level(t, raw[decks.storage_node(bit.partner)], stop, 0.0, vdd, f"cell {bit.partner.label}", deck)


def measure_read(raw_path, bit, corner, slew, load, timing, header):
    """Figures of one read deck, after checking that both reads gave the right data."""
    raw = read_raw(raw_path)
    t = raw.time * 1e9
    vdd = corner.vdd
    dout = raw[decks.pin_name(f"dout{bit.port}[{bit.bit}]")]
    clock = raw[f"clk{bit.port}"]
    thresholds = header.thresholds
    derate = header.slew_derate
    rise_0, fall_0, rise_1, fall_1, rise_2, fall_2, stop = timing.edges(slew)
    deck = str(raw_path)

    # dout can drift past a level before the latch fires and dip back, so each rise is taken at its
    # last passage before the next rising edge; a late 1 also fails the level check at that edge, and
    # it is looked for ahead of that check so the error names the edge
    rise_level = vdd * thresholds["output_threshold_pct_rise"] / 100
    clock_fall = clock_rise = clock_fall_2 = None

    def after_first_read():
        nonlocal clock_fall, clock_rise, clock_fall_2
        if timing.first_low is not None:
            check_run_down(t, raw, bit.partner, vdd, rise_1, deck)
        clock_fall = crossing(t, clock, vdd * thresholds["input_threshold_pct_fall"] / 100, "fall", rise_1)
        clock_rise = crossing(t, clock, vdd * thresholds["input_threshold_pct_rise"] / 100, "rise", clock_fall)
        clock_fall_2 = crossing(t, clock, vdd * thresholds["input_threshold_pct_fall"] / 100, "fall", clock_rise)
        try:
            last_crossing(t, dout, rise_level, "rise", clock_fall, clock_rise)
        except MeasureError:
            try:
                late = crossing(t, dout, rise_level, "rise", clock_fall)
            except MeasureError:
                late = None
            if late is not None and late > clock_rise:
                raise FunctionError(f"{deck}: dout rose at {late:.3f} ns, after the next rising clock edge "
                                    f"at {clock_rise:.3f} ns")

    # function: 0, 1 and 0 after the three reads, both cells kept
    check_read_levels(raw, bit, corner, slew, timing, deck, after_first_read)
    rise_at = last_crossing(t, dout, rise_level, "rise", clock_fall, clock_rise)

    low = vdd * thresholds["slew_lower_threshold_pct_rise"] / 100
    high = vdd * thresholds["slew_upper_threshold_pct_rise"] / 100
    rise_slew = final_transition(t, dout, low, high, "rise", clock_fall, clock_rise) * derate

    # Time3 of the cycle timing runs between the 90 percent levels of clock and dout
    time3 = (last_crossing(t, dout, 0.9 * vdd, "rise", clock_fall, clock_rise)
             - crossing(t, clock, 0.9 * vdd, "fall", rise_1))

    fall_level = vdd * thresholds["output_threshold_pct_fall"] / 100
    fall_at = crossing(t, dout, fall_level, "fall", rise_at)
    if fall_at < clock_rise:
        raise CharacterisationError(f"{deck}: dout fell at {fall_at:.3f} ns, before the rising clock edge")
    # a fall before the second sense enable is the precharge's reset, launched by the rising edge.
    # Without that sense enable the last read of 0 never latched, so the edge is unknown and the
    # deck cannot be measured.
    try:
        sense = crossing(t, raw[f"s_en{bit.port}"], vdd / 2, "rise", clock_fall_2)
    except MeasureError as error:
        raise CharacterisationError(f"{deck}: s_en{bit.port} does not rise after the falling clock edge at "
                                    f"{clock_fall_2:.3f} ns, so the edge of the reset fall is unknown "
                                    f"({error})") from error
    if fall_at < sense:
        edge, start = "rising_edge", clock_rise
    else:
        edge, start = "falling_edge", clock_fall_2
    low = vdd * thresholds["slew_lower_threshold_pct_fall"] / 100
    high = vdd * thresholds["slew_upper_threshold_pct_fall"] / 100
    fall_slew = transition(t, dout, low, high, "fall", start) * derate
    return dict(access=rise_at - clock_fall, rise_transition=rise_slew, fall_edge=edge,
                fall_delay=fall_at - start, fall_transition=fall_slew, time3=time3, points=raw.points)


def worst(values, kind):
    """The bus value from per-bit values: the slowest bit for a rise, which feeds setup checks
    downstream, and the fastest for the reset fall, which feeds hold checks."""
    if not values:
        raise CharacterisationError(f"no bit measured for {kind}")
    stacked = np.array(list(values))
    if kind in ("cell_rise", "rise_transition"):
        return stacked.max(axis=0)
    if kind in ("cell_fall", "fall_transition"):
        return stacked.min(axis=0)
    raise CharacterisationError(f"no worst-bit rule for {kind}")


def read_timing(corner, corners=None):
    """The tables' clock plan: the corner's committed clock in corners.toml, with the hardest legal start."""
    clock = committed_clock(corner_plan(corners or CORNERS), corner.name)
    return table_timing(clock["high"], clock["low"])


@dataclass
class CornerResult:
    corner: str
    vdd: float
    temp: float
    run_id: str
    slews: list
    loads: list
    bits: list
    reads: list = field(default_factory=list)
    # the reset decks' reads, whose other bits switch from 0 to 1, of the ports whose reset is written
    resets: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)
    core_seconds: float = 0.0
    read_core_seconds: float = 0.0
    peak_mb: float = 0.0
    deck_devices: dict = field(default_factory=dict)

    def table(self, bit, key, resets=False):
        """A table of `key` for `bit` from the reads, or from the reset decks' reads with `resets`."""
        rows = []
        for slew in self.slews:
            rows.append([self._read(bit, slew, load, resets)[key] for load in self.loads])
        return np.array(rows)

    def _read(self, bit, slew, load, resets=False):
        for read in self.resets if resets else self.reads:
            if read["bit"] == bit and math.isclose(read["slew"], slew) and math.isclose(read["load"], load):
                return read
        deck = "reset deck" if resets else "read"
        raise CharacterisationError(f"{self.corner}: no {deck} of {bit} at slew {slew} ns, load {load} pF")

    def reset_bits(self, bits):
        """Those of `bits` that have reset decks."""
        return [bit for bit in bits if any(read["bit"] == bit for read in self.resets)]

    def fall_edge(self, bits=None, resets=False):
        edges = {read["fall_edge"] for read in (self.resets if resets else self.reads)
                 if bits is None or read["bit"] in bits}
        if len(edges) != 1:
            raise CharacterisationError(f"{self.corner}: dout falls on different clock edges across the grid: {sorted(edges)}")
        return edges.pop()

    def save(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
            return cls(**data)
        except (OSError, ValueError, TypeError) as error:
            raise CharacterisationError(f"{path}: cannot read corner results ({error})") from error


def function_report(result, timing):
    """The reads of a corner that measured wrong data, with the clock they ran on."""
    runs = len(result.reads) + len(result.resets) + len(result.errors)
    policy = step.READ if timing.max_step is None else step.Policy(step.READ.options, timing.max_step)
    lines = [f"Function check of {result.corner}, run {result.run_id}",
             f"Written by 'ixcor corner {result.corner}'. {len(result.errors)} of {runs} reads measured wrong data, "
             f"on a clock of {timing.high:g} ns high and {timing.low:g} ns low ({policy.label}); the verdicts hold for "
             "that clock only.", ""]
    lines += [f"  {error}" for error in result.errors]
    return "\n".join(lines) + "\n"


def grid(header, points=None):
    template = header.templates["CELL_TABLE"]
    slews, loads = list(template.index_1), list(template.index_2)
    if points:
        for i, j in points:
            if not (0 <= i < len(slews) and 0 <= j < len(loads)):
                raise CharacterisationError(f"grid point ({i}, {j}) is outside the {len(slews)} by {len(loads)} "
                                            "grid of CELL_TABLE")
        return slews, loads, [(slews[i], loads[j]) for i, j in points]
    return slews, loads, [(s, c) for s in slews for c in loads]


def run_measured(text, folder, measure):
    """One deck run and measured by `measure(raw path)`: its figures, or the function failure that voids
    the point, and the run.

    A deck that ngspice cannot run, or whose raw file cannot be measured, raises DeckFailure."""
    try:
        outcome = run_deck(text, folder)
        figures = measure(outcome.raw)
    except FunctionError as error:
        return None, str(error), outcome
    except (SimulationError, RawError, MeasureError, CharacterisationError) as error:
        raise DeckFailure(folder, error) from error
    outcome.raw.unlink()
    return figures, None, outcome


def run_read(bit, corner, slew, load, timing, header, folder, lines=None, start="held", others="ones"):
    """One read deck run and measured, as run_measured gives it; `others` is the other bits' history
    (decks.OTHERS)."""
    text = decks.read_deck(bit, corner, slew, load, timing, lines=lines, start=start, others=others)
    return run_measured(text, folder, lambda raw: measure_read(raw, bit, corner, slew, load, timing, header))


def stopping(jobs):
    """Jobs for run_all that return None without running once one of them has raised."""
    stop = threading.Event()

    def guarded(job):
        def run():
            if stop.is_set():
                return None
            try:
                return job()
            except Exception:
                stop.set()
                raise
        return run

    return [guarded(job) for job in jobs]


def characterise(corner, folder, bits=None, points=None, workers=None, run_id=None, timing=None, reset_ports=()):
    """Read decks of every bit at every grid point, and pin capacitances, into one CornerResult. The bits of
    `reset_ports` also run reset decks, whose other bits switch from 0 to 1 where the read's bit resets, at every
    point; their reset tables come from these.

    A read that measured wrong data voids the corner and is kept in `errors`; any other failure of a deck
    raises DeckFailure with its run folder."""
    from .pins import PinError, measure_capacitances

    header = read_header(shipped_liberty())
    slews, loads, chosen = grid(header, points)
    if bits is None:
        bits = [cell for port in (0, 1) for cell in far_and_near(port)]
    folder = Path(folder)
    run_id = run_id or f"{corner.name}-{time.strftime('%Y%m%d-%H%M%S')}"
    result = CornerResult(corner.name, corner.vdd, corner.temp, run_id, slews, loads, [b.label for b in bits])
    timing = timing or read_timing(corner)

    unknown = sorted(set(reset_ports) - {bit.port for bit in bits})
    if unknown:
        raise CharacterisationError(f"reset decks asked for port {unknown}, which has no bit read")
    lines = {}
    for bit in bits:
        text, full, stubs = decks.reduced_lines(bit)
        lines[bit, "ones"] = text
        result.deck_devices[bit.label] = {"full": full, "stubs": stubs}
        if bit.port in reset_ports:
            lines[bit, "switching"], _, _ = decks.reduced_lines(bit, others="switching")

    def job(bit, slew, load, others):
        def run():
            name = f"{bit.label}_s{slew:g}_c{load:g}" + ("_reset" if others == "switching" else "")
            figures, wrong, outcome = run_read(bit, corner, slew, load, timing, header, folder / name,
                                               lines[bit, others], others=others)
            deck = "reset deck " if others == "switching" else ""
            if wrong:
                return {"error": f"{deck}{bit.label} slew {slew:g} ns load {load:g} pF: {wrong}",
                        "core_seconds": outcome.core_seconds, "peak_mb": outcome.peak_mb}
            figures.update(bit=bit.label, slew=slew, load=load, core_seconds=outcome.core_seconds,
                           peak_mb=outcome.peak_mb, others=others)
            return figures
        return run

    jobs = [job(bit, slew, load, "ones") for bit in bits for slew, load in chosen]
    jobs += [job(bit, slew, load, "switching") for bit in bits if bit.port in reset_ports for slew, load in chosen]
    outcomes = run_all(stopping(jobs), PER_RUN_MB, workers, label=f"{corner.name} reads")
    for outcome in outcomes:
        if "error" in outcome:
            result.errors.append(outcome["error"])
        elif outcome["others"] == "switching":
            result.resets.append(outcome)
        else:
            result.reads.append(outcome)

    try:
        capacitance, cost = measure_capacitances(corner, folder / "pins", workers)
    except (SimulationError, RawError, MeasureError, PinError) as error:
        raise DeckFailure(folder / "pins", error) from error
    result.capacitance = capacitance
    result.read_core_seconds = sum(o["core_seconds"] for o in outcomes)
    result.core_seconds = result.read_core_seconds + cost["core_seconds"]
    result.peak_mb = max([o["peak_mb"] for o in outcomes] + [cost["peak_mb"]])
    result.save(folder / "results.json")
    return result


def cell_figures(result, leave_out=(), clock=None, leave_out_rise=()):
    """Liberty figures of a complete corner: each port's dout arcs on the edges the runs showed.

    `leave_out` names outputs whose reset tables (cell_fall, fall_transition) miss a gate and stay out,
    `leave_out_rise` those whose rise tables (cell_rise, rise_transition) do; an access without its
    transition would give a timer no output slew, so both go together.
    `clock`, the corner's committed clock (high and low in ns), gives both clocks their min_pulse_width
    and minimum_period."""
    from .liberty import Arc, CellFigures

    if result.errors:
        raise CharacterisationError(f"{result.corner} is void: " + "; ".join(result.errors))
    arcs = []
    for port in sorted({label.split("_")[0] for label in result.bits}):
        bits = [label for label in result.bits if label.startswith(port + "_")]
        pin, clock_pin = f"dout{port[1:]}", f"clk{port[1:]}"
        rise = {kind: worst([result.table(b, key) for b in bits], kind)
                for kind, key in (("cell_rise", "access"), ("rise_transition", "rise_transition"))}
        # a port with reset decks takes its reset tables from them, on every one of its bits
        resets = bool(result.reset_bits(bits))
        fall = {kind: worst([result.table(b, key, resets) for b in bits], kind)
                for kind, key in (("cell_fall", "fall_delay"), ("fall_transition", "fall_transition"))}
        edge = result.fall_edge(bits, resets)
        if pin in leave_out_rise:
            if pin not in leave_out:
                arcs.append(Arc(pin=pin, related_pin=clock_pin, timing_type=edge, template="CELL_TABLE",
                                timing_sense="non_unate", **fall))
        elif pin in leave_out:
            arcs.append(Arc(pin=pin, related_pin=clock_pin, timing_type="falling_edge", template="CELL_TABLE",
                            timing_sense="non_unate", **rise))
        elif edge == "falling_edge":
            arcs.append(Arc(pin=pin, related_pin=clock_pin, timing_type="falling_edge", template="CELL_TABLE",
                            timing_sense="non_unate", **rise, **fall))
        else:
            arcs.append(Arc(pin=pin, related_pin=clock_pin, timing_type="falling_edge", template="CELL_TABLE",
                            timing_sense="non_unate", **rise))
            arcs.append(Arc(pin=pin, related_pin=clock_pin, timing_type=edge, template="CELL_TABLE",
                            timing_sense="non_unate", **fall))

    # the committed clock, on which the decks and the function check ran
    if clock is not None:
        high, low = float(clock["high"]), float(clock["low"])
        for pin in ("clk0", "clk1"):
            arcs.append(Arc(pin=pin, related_pin=pin, timing_type="min_pulse_width", template="scalar",
                            rise_constraint=np.array([[high]]), fall_constraint=np.array([[low]])))
            arcs.append(Arc(pin=pin, related_pin=pin, timing_type="minimum_period", template="scalar",
                            rise_constraint=np.array([[high + low]]), fall_constraint=np.array([[high + low]])))
    return CellFigures(run_id=result.run_id, capacitance=dict(result.capacitance), arcs=arcs)
