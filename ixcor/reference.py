import json
import re
from dataclasses import asdict, dataclass, replace
from pathlib import Path
from string import Template

from . import decks
from .binding import bound_lines, model_text
from . import characterise as chz
from .ladder import ladders
from .netlist import Device, read_netlist, spice_name
from .raw import RawError, read_operating_point, read_raw
from .run import SimulationError, run_deck

# cycles of the read start from stated levels (uic) and need a settled periphery before the first
# rising edge; the supply current at that edge is reported
WARM_NS = 2.0
# the read decks' trapezoidal rule at reltol 5e-5 took about 2.6 ps of the full netlist's time a second
# at its start; gear at the default tolerances is the span's integration
OPTIONS = "method=gear klu"


class ReferenceError(Exception):
    pass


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


def _initial_lines(initial, per_line=16):
    # a long .ic line is split, because ngspice reads every .ic card of a deck
    entries = [f"v({node})={level:g}" for node, level in initial.items()]
    chunks = [" ".join(entries[i:i + per_line]) for i in range(0, len(entries), per_line)]
    return "\n.ic ".join(chunks)


def full_deck(bit, corner, slew, load, timing, model, options=None, start=None, group=None):
    """The whole macro flat on bound cards, with the read decks' pi sections on every word and bit line, reading
    the bit as the read deck does, with both clocks running and the other port deselected.

    Without `start` the deck finds the operating point of the macro as the clock's first value holds it,
    without the wire sections, which carry no current at that point but keep ngspice's operating point
    from converging (not within 5 minutes, where the macro without them takes 27 s). With `start`, the
    node voltages of that operating point, the transient starts from them, each section node at its
    line's voltage, with every cell, word line and bit line at its stated level (uic)."""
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
        initial = cell_levels(bit, vdd, flat)
        for net, ladder in found.items():
            level = 0.0 if re.match(r"xbank0\.wl_", net) else vdd
            for node in [net] + ladder.taps:
                initial.setdefault(spice_name(node), level)
        for node, level in start.items():
            initial.setdefault(node, level)
        missing = sorted({n for d in flat for n in d.nodes if n not in supplies and spice_name(n) not in start})
        if missing:
            raise ReferenceError(f"the operating point has no voltage of {len(missing)} nodes, such as {missing[0]}")
        saved = " ".join(f"v({net})" for net in decks.read_saved(bit))
        stop = timing.edges(slew)[-1]
        analysis = "\n".join([f".ic {_initial_lines(initial)}", f".save {saved} i(vvdd)",
                              f".tran {timing.max_step / 10:g}n {stop:.6g}n 0 {timing.max_step:g}n uic"])
    template = Template((decks.DECK_DIR / "full.sp").read_text())
    text = template.substitute(
        port=bit.port, cell=bit.label, bit=bit.bit, corner=corner.name, models=model_text(cards, library),
        temp=f"{corner.temp:g}", options=options, vdd=f"{vdd:g}", clocks="\n".join(clocks),
        controls="\n".join(controls), dout=decks.pin_name(f"dout{bit.port}[{bit.bit}]"), load=f"{load:g}p",
        devices="\n".join(lines), wires="\n".join(wires), analysis=analysis)
    return text, timing


@dataclass
class FullRun:
    """One transient of the full netlist: the read's figures or its verdict, and its cost."""
    corner: str
    bit: str
    slew: float
    load: float
    timing: dict
    options: str
    points: int
    core_seconds: float
    peak_mb: float
    supply_ua_at_first_edge: float
    operating_point_seconds: float = 0.0
    figures: dict | None = None
    verdict: str | None = None


def run_full(bit, corner, slew, load, timing, folder, kind="table", options=None):
    """Writes, runs and measures one full-netlist read. `kind` "table" takes the read deck's figures,
    "verdict" only whether the three reads gave the right data."""
    from . import array_model

    folder = Path(folder)
    model = array_model.current()
    text, _ = full_deck(bit, corner, slew, load, timing, model, options)
    try:
        point = run_deck(text, folder / "operating_point")
        start = operating_point(point.raw)
        text, timing = full_deck(bit, corner, slew, load, timing, model, options, start)
        outcome = run_deck(text, folder)
        raw = read_raw(outcome.raw)
    except (SimulationError, RawError) as error:
        raise chz.DeckFailure(folder, error) from error
    first_edge = timing.edges(slew)[0] * 1e-9
    index = int(abs(raw.time - first_edge).argmin())
    supply = float(-raw["i(vvdd)"][index]) * 1e6
    result = FullRun(corner.name, bit.label, slew, load, asdict(timing), options or OPTIONS,
                     raw.points, outcome.core_seconds, outcome.peak_mb, supply,
                     operating_point_seconds=point.core_seconds)
    header = chz.read_header(chz.shipped_liberty())
    try:
        if kind == "table":
            result.figures = chz.measure_read(outcome.raw, bit, corner, slew, load, timing, header)
        else:
            chz.check_read_levels(raw, bit, corner, slew, timing, str(outcome.raw))
            result.verdict = "pass"
    except chz.FunctionError as error:
        result.verdict = f"fail: {str(error).split(': ', 1)[-1]}"
    except (RawError, chz.CharacterisationError) as error:
        raise chz.DeckFailure(folder, error) from error
    (folder / "full_run.json").write_text(json.dumps(asdict(result), indent=1, default=str) + "\n")
    return result
