import re
from string import Template
from dataclasses import dataclass, field
from pathlib import Path

from . import array_model, ladder, step
from .binding import ModelLibrary, bound_lines, model_text
from .kit import KIT, MACRO, Bit, DeckError, kit_root
from .netlist import Reduction, read_netlist, spice_name
from .slices import Fold

COLUMNS = 64
ROWS = 128
WORD = 32
DECK_DIR = Path(__file__).resolve().parent.parent / "decks"


def macro_netlist_path():
    return kit_root() / "libs.ref" / "sky130_sram_macros" / "spice" / f"{MACRO}.spice"


def model_library(kit=KIT):
    return kit_root(kit) / "libs.tech" / "combined" / "sky130.lib.spice"


_devices = None
_libraries = {}


def model_section(corner):
    """Section of the kit's combined model library for the corner's process (tt, ss, ff, sf, fs)."""
    section = corner.process.lower()
    if section not in ("tt", "ss", "ff", "sf", "fs"):
        raise DeckError(f"no model section for process {corner.process}")
    return section


def library(corner):
    """The kit's model library section of the corner's process, read once."""
    section = model_section(corner)
    if section not in _libraries:
        _libraries[section] = ModelLibrary(model_library(), section)
    return _libraries[section]


@dataclass
class Reduced:
    """A deck's devices kept in full and its merged stubs, with the wire elements between them."""
    full: list
    stubs: list
    elements: list = field(default_factory=list)


def device_text(reduced, corner):
    """The deck's top-level cards for the corner's process and its device lines on them."""
    models = library(corner)
    full, full_cards = bound_lines(reduced.full, models, "MF")
    stubs, stub_cards = bound_lines(reduced.stubs, models, "MS")
    cards = {card.size: card for card in full_cards + stub_cards}
    return model_text(list(cards.values()), models), "\n".join(full + stubs + list(reduced.elements))


def macro_devices():
    global _devices
    if _devices is None:
        _devices = read_netlist(macro_netlist_path()).flatten(MACRO)
    return _devices


def _cell_prefixes(devices, pattern, nets):
    """Leaf cell instances under `pattern` that touch any of `nets`."""
    regex = re.compile(pattern)
    found = set()
    for device in devices:
        if regex.match(device.path) and any(n in nets for n in device.nodes[:3]):
            found.add(device.path.rsplit(".", 1)[0] + ".*")
    return sorted(found)


# bands of the word line by which the other columns of the accessed row are merged, chosen against the
# deck of every column in full (reports/column_slices.txt)
BANDS = 1

# the data of the other bits' cells on the accessed row, which sets their history: "ones" holds 1 on both mux
# inputs, so they read 1 in every cycle (the access, the rise and the clock); "switching" holds the complement
# of the read's cells, 0 on the read cell's mux input and 1 on its partner's, so they switch from 0 to 1 at the
# edge where the read's bit resets (the reset tables, README, Design)
OTHERS = ("ones", "switching")


def other_levels(bit, others):
    """Stated levels of the other bits' cells on the accessed row, before the rule that every other cell holds 1."""
    if others not in OTHERS:
        raise DeckError(f"no history {others!r} of the other bits; the histories are {', '.join(OTHERS)}")
    if others == "ones":
        return []
    cell = rf"xbank0\.xbitcell_array\.xbitcell_array\.xbit_r{bit.row}_c\d*"
    own, other = ("02468", "13579") if bit.column % 2 == 0 else ("13579", "02468")
    return [(rf"{cell}[{own}]\.q", "0"), (rf"{cell}[{own}]\.q_bar", "vdd"),
            (rf"{cell}[{other}]\.q", "vdd"), (rf"{cell}[{other}]\.q_bar", "0")]


def read_reduction(bit, bands=BANDS, slices=True, others="ones"):
    """Reads of `bit` (holding 1) and its partner (holding 0) through one port: the path in full,
    loads as stubs, the other port idle with its word lines low and its bit lines precharged.

    With `slices` the other columns of the accessed row switch as well: their cells on the row, their
    bit lines, precharge, column mux and sense amplifier, merged into classes within `bands` bands of
    the word line, or each kept in full when `bands` is None. Without it they are static stubs. `others`
    (OTHERS) is the data of their cells on the row."""
    devices = macro_devices()
    row, one, zero, port = bit.row, bit.column, bit.partner.column, bit.port
    other = 1 - port
    bitlines = {f"xbank0.{line}_{port}_{c}" for line in ("bl", "br") for c in (one, zero)}
    replica_lines = {f"rbl_bl{port}", f"xbank0.rbl_br_{port}_{port}"}
    wordlines = {f"xbank0.wl_{port}_{row}", f"xbank0.rbl_wl{port}"}
    address = f"xbank0.xport_address{port}"
    data = f"xbank0.xport_data{port}"
    keep = [
        f"xcontrol{port}.*",
        f"xrow_address{port}.*",
        f"xcol_address{port}.*",
        f"xbank0.xcol_address_decoder{port}.*",
        f"{address}.xrow_decoder.xpre*",
        f"{address}.xrow_decoder.xdec_and_{row}.*",
        f"{address}.xwordline_driver.xwl_driver_and{row}.*",
        f"{address}.xrbl_driver.*",
        f"xbank0.xbitcell_array.xbitcell_array.xbit_r{row}_c{one}.*",
        f"xbank0.xbitcell_array.xbitcell_array.xbit_r{row}_c{zero}.*",
        f"xbank0.xport_data{port}.xsense_amp_array{port}.xsa_d{bit.bit}.*",
        f"xbank0.xbitcell_array.xdummy_row_*.xbit_r0_c{one}.*",
        f"xbank0.xbitcell_array.xdummy_row_*.xbit_r0_c{zero}.*",
    ]
    keep += _cell_prefixes(devices, rf"xbank0\.xbitcell_array\.xreplica_col_{port}\.", wordlines)
    keep += _cell_prefixes(devices, rf"xbank0\.xport_data{port}\.x(precharge|column_mux)_array",
                           bitlines | replica_lines)
    if slices:
        keep += [f"xbank0.xbitcell_array.xbitcell_array.xbit_r{row}_c*.*",
                 "xbank0.xbitcell_array.xdummy_row_*.xbit_r0_c*.*",
                 f"{data}.xsense_amp_array{port}.*",
                 f"{data}.xprecharge_array{port}.*",
                 f"{data}.xcolumn_mux_array{port}.*"]
    # the other cells of each read column store the value that leaks against the read
    levels = [
        (rf".*\.xbit_r\d+_c{one}\.q", "0"),
        (rf".*\.xbit_r\d+_c{one}\.q_bar", "vdd"),
        (rf".*\.xbit_r\d+_c{zero}\.q", "vdd"),
        (rf".*\.xbit_r\d+_c{zero}\.q_bar", "0"),
        *other_levels(bit, others),
        (r".*\.xbit_r\d+_c\d+\.q", "vdd"),
        (r".*\.xbit_r\d+_c\d+\.q_bar", "0"),
        (r".*\.xrbc_\d+\.q", "0"),
        (r"xbank0\.(bl|br)_\d+_\d+", "vdd"),
        (r"xbank0\.rbl_(bl|br)_\d+_\d+", "vdd"),
        (r"xbank0\.wl_\d+_\d+", "0"),
    ]
    ties = [
        (rf"xbank0\.wl_{other}_\d+", "0"),
        (rf"xbank0\.rbl_wl{other}", "0"),
        (rf"xbank0\.(bl|br)_{other}_\d+", "vdd"),
        (rf"xbank0\.rbl_(bl|br)_{other}_\d+", "vdd"),
        (rf"rbl_bl{other}", "vdd"),
    ]
    fold = Fold(port, row, bit.bit, bands) if slices and bands is not None else None
    return Reduction(keep=keep, levels=levels, ties=ties, fold=fold)


def bitline(bit, line):
    """The `bl` or `br` line of the bit's column on its port."""
    return f"xbank0.{line}_{bit.port}_{bit.column}"


def storage_node(bit):
    return spice_name(f"xbank0.xbitcell_array.xbitcell_array.xbit_r{bit.row}_c{bit.column}.q")


# cells in one pi section of a kept word or bit line; a section a cell gave the same access
# within the bound in reports/ladder_read.txt
SECTION_CELLS = 8


def on_ladders(reduction, group=None):
    """A reduction with the array model's pi sections on the kept word and bit lines."""
    full, stubs, elements = ladder.reduce_on_ladders(macro_devices(), reduction, array_model.current(),
                                                     group or SECTION_CELLS)
    return Reduced(full, stubs, elements)


def reduced_lines(bit, group=None, others="ones"):
    reduced = on_ladders(read_reduction(bit, others=others), group)
    return reduced, len(reduced.full), len(reduced.stubs)


@dataclass(frozen=True)
class Timing:
    """Clock plan of a deck in ns: the clock starts low, and three cycles follow (reads of 0, 1 and 0,
    or writes). `first_low`, when given, is the first cycle's low phase: a long one gives the hardest
    legal start, in which the first read runs its bit line down before a high phase of `high`.
    `pre_read` puts one more cycle of `high` and `low` before them, reading the first cycle's address, so
    that its precharge leaves the lines where a run of reads leaves them before the first read. A
    `max_step` of None takes the step limit of the deck family's step policy."""
    warm: float = 1.0
    high: float = 3.0
    low: float = 4.0
    max_step: float | None = None
    first_low: float | None = None
    pre_read: bool = False

    @property
    def low_0(self):
        return self.low if self.first_low is None else self.first_low

    def pre_edges(self, slew):
        """The rising and falling edge of the cycle before the first, or none."""
        if not self.pre_read:
            return ()
        return self.warm, self.warm + slew / 0.8 + self.high

    def edges(self, slew):
        """Each 10 to 90 percent ramp starts at the returned time; the clock stops at `stop`."""
        ramp = slew / 0.8
        rise_0 = self.warm + (2 * ramp + self.high + self.low if self.pre_read else 0.0)
        fall_0 = rise_0 + ramp + self.high
        rise_1 = fall_0 + ramp + self.low_0
        fall_1 = rise_1 + ramp + self.high
        rise_2 = fall_1 + ramp + self.low
        fall_2 = rise_2 + ramp + self.high
        stop = fall_2 + ramp + self.low
        return rise_0, fall_0, rise_1, fall_1, rise_2, fall_2, stop


def clock_points(timing, slew, vdd):
    """PWL points of the clock; each edge is a straight ramp whose 10 to 90 percent time is `slew`."""
    ramp = slew / 0.8
    *edges, stop = timing.edges(slew)
    edges = [*timing.pre_edges(slew), *edges]
    points = [(0.0, 0.0)]
    level = 0.0
    for edge in edges:
        points += [(edge, level), (edge + ramp, vdd - level)]
        level = vdd - level
    points.append((stop, level))
    return points


def pin_name(name):
    return spice_name(name)


READ_OPTIONS = step.READ.options


def read_controls(bit, vdd, slew, timing):
    """Sources of the port's select, write enable and address for reads of the partner, the bit and
    the partner again, the address switching in the middle of each low phase."""
    port = bit.port
    _, fall_0, _, fall_1, _, _, _ = timing.edges(slew)
    # the partner is read first, so that the sense amplifier has gone through a read and a
    # precharge as in use, then the bit, then the partner again
    switches = (fall_0 + timing.low_0 / 2, fall_1 + timing.low / 2)
    controls = [f"vcsb csb{port} 0 0"]
    if port == 0:
        controls.append(f"vweb web0 0 {vdd:g}")
    for index in range(8):
        zero = vdd if (bit.partner.address >> index) & 1 else 0.0
        one = vdd if (bit.address >> index) & 1 else 0.0
        if zero == one:
            source = f"{zero:g}"
        else:
            source = (f"pwl(0 {zero:g} {switches[0]:.6g}n {zero:g} {switches[0] + 0.05:.6g}n {one:g} "
                      f"{switches[1]:.6g}n {one:g} {switches[1] + 0.05:.6g}n {zero:g})")
        controls.append(f"vaddr{index} {pin_name(f'addr{port}[{index}]')} 0 {source}")
    return controls


def read_initial(bit, vdd):
    """Stated levels of the read: both cells, the sense amplifier's latch and the precharged lines."""
    port = bit.port
    one, zero = storage_node(bit), storage_node(bit.partner)
    # the lines' stated level is the precharged one (start_cards)
    sense = spice_name(f"xbank0.xport_data{port}.xsense_amp_array{port}.xsa_d{bit.bit}")
    initial = {one: vdd, f"{one}_bar": 0.0, zero: 0.0, f"{zero}_bar": vdd,
               f"{sense}.dint": 0.0, f"{sense}.dint_bar": vdd,
               f"rbl_bl{port}": vdd, f"xbank0.rbl_br_{port}_{port}": vdd}
    for cell in (bit, bit.partner):
        initial[bitline(cell, "bl")] = vdd
        initial[bitline(cell, "br")] = vdd
    return initial


def slice_initial(bit, nodes, vdd, others="ones"):
    """Stated levels of the slices' nodes among `nodes`: their cells on the accessed row as the reduction
    with the history `others` states them, their latches as the read's latch and their bit lines precharged."""
    port, row = bit.port, bit.row
    rules = [(re.compile(pattern), level) for pattern, level in read_reduction(bit, slices=False, others=others).levels]
    read = {bit.column, bit.partner.column}
    cell = re.compile(rf"xbank0\.xbitcell_array\.xbitcell_array\.xbit_r{row}_c(\d+)\.q(_bar)?")
    latch = re.compile(rf"xbank0\.xport_data{port}\.xsense_amp_array{port}\.xsa_d(\d+)\.dint(_bar)?")
    line = re.compile(rf"xbank0\.(bl|br)_{port}_(\d+)")
    initial = {}
    for node in sorted(nodes):
        if (match := cell.fullmatch(node)) and int(match[1]) not in read:
            level = next((value for pattern, value in rules if pattern.fullmatch(node)), None)
            if level is None:
                raise DeckError(f"no stated level of {node}")
            initial[node] = vdd if level == "vdd" else 0.0
        elif (match := latch.fullmatch(node)) and int(match[1]) != bit.bit:
            initial[node] = vdd if match[2] else 0.0
        elif (match := line.fullmatch(node)) and int(match[2]) not in read:
            initial[node] = vdd
    return initial


# the read deck's starts: "held" holds every stated level in the operating point, the lines at the
# precharged level, and reads about as slowly as after a run of reads; "idle" is the full netlist's
# start, after a deselected spell, in which the lines settle to their leakage balance and the read is
# faster
READ_STARTS = ("held", "idle")
# a cell's storage node, held at its stated level in either start; a free cell could settle in the
# other state, as it did with gear and KLU
STORAGE = re.compile(r"xbank0\.xbitcell_array\.xbitcell_array\.xbit_r\d+_c\d+\.q(_bar)?")


def read_saved(bit):
    one, zero = storage_node(bit), storage_node(bit.partner)
    nets = [f"clk{bit.port}", pin_name(f"dout{bit.port}[{bit.bit}]"), f"s_en{bit.port}", one, zero]
    nets += [bitline(cell, line) for line in ("bl", "br") for cell in (bit, bit.partner)]
    return nets


def start_cards(stated, start):
    """The cards that give the operating point the stated levels: with the start "held" every stated node is
    held there with .ic; with "idle" only the cells' storage nodes are, and the lines and latches are hints
    (.nodeset), so that a line settles to its leakage balance as in the full netlist's start."""
    if start not in READ_STARTS:
        raise DeckError(f"no read start {start!r}; the starts are {', '.join(READ_STARTS)}")

    def card(name, levels):
        return f"{name} " + " ".join(f"v({node})={level:g}" for node, level in levels.items())

    if start == "held":
        return card(".ic", stated)
    held = {node: level for node, level in stated.items() if STORAGE.fullmatch(node)}
    return "\n".join([card(".ic", held), card(".nodeset", {n: v for n, v in stated.items() if n not in held})])


def history_comment(bit, others):
    """A comment line on the other bits' data above the start cards, or none for "ones"."""
    if others == "ones":
        return ""
    return (f"* the other data bits' cells on row {bit.row} hold 0 on the read cell's mux input and 1 on its "
            "partner's, so they switch from 0 to 1 where the read's bit resets\n")


def read_deck(bit, corner, slew, load, timing=Timing(), lines=None, options=READ_OPTIONS, saved=(), start="held",
              others="ones"):
    """Deck text for reads of 0, 1 and 0 on one data bit, at one clock slew (ns) and load (pF). `saved` adds
    nets to the deck's own; those that are no node of the deck are left out. `start` is the operating
    point's (start_cards): the tables and the clock take "held", the comparison with the full netlist
    "idle", its own. `others` is the other bits' history (OTHERS); `lines`, when given, must be reduced
    with it."""
    vdd = corner.vdd
    port = bit.port
    if lines is None:
        lines, _, _ = reduced_lines(bit, others=others)
    stop = timing.edges(slew)[-1]
    max_step = step.READ.max_step if timing.max_step is None else timing.max_step
    clock = " ".join(f"{t:.6g}n {v:g}" for t, v in clock_points(timing, slew, vdd))
    one, zero = storage_node(bit), storage_node(bit.partner)
    models, devices = device_text(lines, corner)
    nodes = {node for line in devices.splitlines() for node in line.split()[1:5]}
    stated = read_initial(bit, vdd) | slice_initial(bit, nodes, vdd, others)
    extra = "".join(f" v({net})" for net in saved if net in nodes and net not in read_saved(bit))
    template = Template((DECK_DIR / "read.sp").read_text())
    return template.substitute(
        port=port, cell=bit.label, bit=bit.bit, corner=corner.name, models=models,
        temp=f"{corner.temp:g}", vdd=f"{vdd:g}", options=options, clock=clock,
        controls="\n".join(read_controls(bit, vdd, slew, timing)), dout=pin_name(f"dout{port}[{bit.bit}]"),
        load=f"{load:g}p", devices=devices, one=one, zero=zero,
        bitlines=" ".join(f"v({bitline(cell, line)})" for line in ("bl", "br") for cell in (bit, bit.partner)) + extra,
        start=history_comment(bit, others) + start_cards(stated, start),
        step=f"{max_step / 10:g}n", stop=f"{stop:.6g}n", max_step=f"{max_step:g}n")
