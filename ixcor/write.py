import re
from dataclasses import replace
from functools import lru_cache
from pathlib import Path
from string import Template

from . import decks, step
from .characterise import CharacterisationError, check_level, check_run_down, run_measured
from .measure import crossing
from .netlist import Reduction, matches, spice_name
from .raw import read_raw
from .slices import columns_of

ARRAY = "xbank0.xbitcell_array."


def _instances(devices, pattern, net):
    """Instances named by `pattern` that have a device with `net` on its drain, gate or source."""
    regex = re.compile(pattern)
    found = set()
    for device in devices:
        match = regex.match(device.path)
        if match and net in device.nodes[:3]:
            found.add(match.group(0) + ".*")
    if not found:
        raise decks.DeckError(f"no instance of {pattern} is on {net}")
    return sorted(found)


@lru_cache(maxsize=None)
def write_reduction(bit, bands=decks.BANDS):
    """The read reduction of `bit` with the write path of its data bit in full: the data and write-mask
    registers, the mask AND gate of its byte and the write driver of its column pair. With `bands`, every
    other data bit's register and write driver, every mask register and AND gate are kept too, and the
    other columns of the row are merged into classes as in the read deck, of equal data only, because a
    write driver is not symmetric in bl and br; None keeps each column in full."""
    if bit.port != 0:
        raise decks.DeckError(f"{bit.label}: only port 0 writes")
    devices = decks.macro_devices()
    byte = bit.bit // 8
    read = decks.read_reduction(bit, bands)
    keep = list(read.keep)
    keep += _instances(devices, r"xdata_dff0\.xdff_r\d+_c\d+", f"din0[{bit.bit}]")
    keep += _instances(devices, r"xwmask_dff0\.xdff_r\d+_c\d+", f"wmask0[{byte}]")
    keep += _instances(devices, r"xbank0\.xport_data0\.xwrite_mask_and_array0\.xand2_\d+", f"bank_wmask0[{byte}]")
    keep += _instances(devices, r"xbank0\.xport_data0\.xwrite_driver_array0\.xwrite_driver\d+",
                       f"xbank0.xport_data0.bl_out_{bit.bit}")
    keep += ["xdata_dff0.*", "xwmask_dff0.*", "xbank0.xport_data0.xwrite_mask_and_array0.*",
             "xbank0.xport_data0.xwrite_driver_array0.*"]
    fold = replace(read.fold, swap=False) if read.fold is not None else None
    return Reduction(keep=keep, levels=list(read.levels), ties=list(read.ties), fold=fold)


def write_lines(bit):
    reduced = decks.on_ladders(write_reduction(bit))
    return reduced, len(reduced.full), len(reduced.stubs)


def _cell(bit):
    return f"{ARRAY}xbitcell_array.xbit_r{bit.row}_c{bit.column}"


@lru_cache(maxsize=None)
def write_classes(bit):
    """The slices of the write deck and their classes."""
    reduction = write_reduction(bit)
    return reduction.fold.classes(decks.macro_devices(), reduction)


@lru_cache(maxsize=None)
def slice_cells(bit):
    """The classes' cells on the accessed row, as (cell, storage node, stated level, written): the one on the
    select line of `bit`'s column is written with it, the other is read."""
    slices, classes = write_classes(bit)
    side = columns_of(bit.bit).index(bit.column)
    found = []
    for group in classes:
        piece = slices[group.representative]
        for index, column in enumerate(piece.columns):
            cell = f"xbitcell_array.xbit_r{bit.row}_c{column}"
            level = "vdd" if piece.data[index] else "0"
            found.append((cell, spice_name(f"{ARRAY}{cell}.q"), level, index == side))
    return tuple(found)


@lru_cache(maxsize=None)
def row_cells(bit):
    """The other cells kept in full on the accessed row that keep their data, as (cell, storage node, level):
    the partner holds 1, and every other cell the level that the reduction states for its storage node."""
    reduction = write_reduction(bit)
    wordline = f"xbank0.wl_{bit.port}_{bit.row}"
    cells = {device.path.rsplit(".", 1)[0] for device in decks.macro_devices()
             if device.nodes[1] == wordline and device.path.startswith(ARRAY)
             and matches(device.path, reduction.keep)}
    cells.discard(_cell(bit))
    if _cell(bit.partner) not in cells:
        raise decks.DeckError(f"{bit.label}: partner {bit.partner.label} is not kept in full")
    found = [(bit.partner.label, decks.storage_node(bit.partner), "vdd")]
    sliced = {f"{ARRAY}xbitcell_array.xbit_r{bit.row}_c{column}" for column in range(decks.COLUMNS)}
    for cell in sorted(cells - {_cell(bit.partner)} - sliced):
        node = f"{cell}.q"
        level = next((value for pattern, value in reduction.levels if re.fullmatch(pattern, node)), None)
        if level is None:
            raise decks.DeckError(f"{bit.label}: no stated level for {node}")
        found.append((cell.removeprefix(ARRAY), spice_name(node), level))
    if reduction.fold is not None:
        found += [(cell, node, level) for cell, node, level, written in slice_cells(bit) if not written]
    return tuple(found)


def written_cells(bit):
    """The classes' cells that the write of `bit` writes too, as (cell, storage node, stated level)."""
    if write_reduction(bit).fold is None:
        return ()
    return tuple((cell, node, level) for cell, node, level, written in slice_cells(bit) if written)


def switch_times(timing, slew):
    """Inputs switch in the middle of a low phase: web0 and din for the write of 1, then din for the write of 0."""
    _, fall_0, _, fall_1, _, _, _ = timing.edges(slew)
    return fall_0 + timing.low_0 / 2, fall_1 + timing.low / 2


def write_deck(bit, corner, slew, timing, lines=None, options=step.WRITE.options):
    """Deck text for a read of 0, a write of 1 and a write of 0 on one cell of port 0, at one clock slew (ns)."""
    vdd = corner.vdd
    if lines is None:
        lines, _, _ = write_lines(bit)
    *_, stop = timing.edges(slew)
    max_step = step.WRITE.max_step if timing.max_step is None else timing.max_step
    first, second = switch_times(timing, slew)

    def steps(*levels):
        points = [f"0 {levels[0]:g}"]
        for at, before, after in zip((first, second), levels, levels[1:]):
            if after != before:
                points.append(f"{at:.6g}n {before:g} {at + 0.05:.6g}n {after:g}")
        return f"pwl({' '.join(points)})"

    byte = bit.bit // 8
    controls = [
        "vcsb csb0 0 0",
        f"vweb web0 0 {steps(vdd, 0.0, 0.0)}",
        f"vdin {decks.pin_name(f'din0[{bit.bit}]')} 0 {steps(0.0, vdd, 0.0)}",
        f"vwmask {decks.pin_name(f'wmask0[{byte}]')} 0 {vdd:g}",
    ]
    # every mask bit is set, and each class writes the far bit's data
    if write_reduction(bit).fold is not None:
        _, classes = write_classes(bit)
        controls += [f"vdin{group.representative} {decks.pin_name(f'din0[{group.representative}]')} 0 "
                     f"{steps(0.0, vdd, 0.0)}" for group in classes]
        controls += [f"vwmask{index} {decks.pin_name(f'wmask0[{index}]')} 0 {vdd:g}"
                     for index in range(decks.WORD // 8) if index != byte]
    for index in range(8):
        level = vdd if (bit.address >> index) & 1 else 0.0
        controls.append(f"vaddr{index} {decks.pin_name(f'addr0[{index}]')} 0 {level:g}")
    clock = " ".join(f"{t:.6g}n {v:g}" for t, v in decks.clock_points(timing, slew, vdd))

    cell, partner = decks.storage_node(bit), decks.storage_node(bit.partner)
    sense = spice_name(f"xbank0.xport_data0.xsense_amp_array0.xsa_d{bit.bit}")
    control = spice_name("xcontrol0.xctrl_dffs.xdff_r1_c0")
    # the web0 register powers up as a read, so that the low phase before the first rising edge
    # cannot write the data register's power-up level into the cell
    initial = {cell: 0.0, f"{cell}_bar": vdd, partner: vdd, f"{partner}_bar": 0.0,
               f"{sense}.dint": 0.0, f"{sense}.dint_bar": vdd,
               f"{control}.qint": vdd,
               "rbl_bl0": vdd, "xbank0.rbl_br_0_0": vdd}
    for column in (bit.column, bit.partner.column):
        initial[f"xbank0.bl_0_{column}"] = vdd
        initial[f"xbank0.br_0_{column}"] = vdd
    saved = [cell] + [node for _, node, _ in row_cells(bit) + written_cells(bit)]

    models, devices = decks.device_text(lines, corner)
    nodes = {node for line in devices.splitlines() for node in line.split()[1:5]}
    initial |= decks.slice_initial(bit, nodes, vdd)
    template = Template((decks.DECK_DIR / "write.sp").read_text())
    return template.substitute(
        cell=bit.label, partner=bit.partner.label, bit=bit.bit, corner=corner.name, models=models,
        temp=f"{corner.temp:g}", vdd=f"{vdd:g}", options=options,
        clock=clock, controls="\n".join(controls), devices=devices,
        initial=" ".join(f"v({node})={level:g}" for node, level in initial.items()),
        saved=" ".join(f"v({node})" for node in saved),
        bitlines=" ".join(f"v({decks.bitline(bit, line)})" for line in ("bl", "br")),
        step=f"{max_step / 10:g}n", stop=f"{stop:.6g}n", max_step=f"{max_step:g}n")


def measure_write(raw_path, bit, corner, slew, timing, cells=None):
    """Time1 and Time2 of one write deck in ns, after checking that both writes gave the right data.
    `raw_path` may also be a raw file already read, or a view of one that renames its nets. `cells` gives
    the row's cells that keep their data and those written with the bit, as (cell, storage node, stated
    level) lists, for a netlist other than the write deck's."""
    raw = read_raw(raw_path) if isinstance(raw_path, (str, Path)) else raw_path
    t = raw.time * 1e9
    vdd = corner.vdd
    deck = str(raw.path)
    clock = raw[f"clk{bit.port}"]
    cell = raw[decks.storage_node(bit)]
    kept, also = cells if cells is not None else (row_cells(bit), written_cells(bit))
    others = [(label, raw[node], vdd if level == "vdd" else 0.0) for label, node, level in kept]
    written = [(label, raw[node], vdd if level == "vdd" else 0.0) for label, node, level in also]
    _, _, rise_1, _, rise_2, _, stop = timing.edges(slew)

    # function: 0, 1 and 0 in the cell, the cells written with it follow from their stated data, the
    # row's other cells kept
    for at, expect, after in ((rise_1, 0.0, "the read of 0"), (rise_2, vdd, "the write of 1"),
                              (stop, 0.0, "the write of 0")):
        check_level(t, cell, at, expect, vdd, f"cell {bit.label} after {after}", deck)
        for label, values, level in others:
            check_level(t, values, at, level, vdd, f"cell {label} after {after}", deck)
        for label, values, level in written:
            check_level(t, values, at, level if at == rise_1 else expect, vdd, f"cell {label} after {after}", deck)
    if timing.first_low is not None:
        check_run_down(t, raw, bit, vdd, rise_1, deck)

    high, low = 0.9 * vdd, 0.1 * vdd
    clock_fall_1 = crossing(t, clock, high, "fall", rise_1)
    rise_at = crossing(t, cell, high, "rise", rise_1)
    if rise_at < clock_fall_1:
        raise CharacterisationError(f"{deck}: cell {bit.label} rose at {rise_at:.3f} ns, before the falling "
                                    f"clock edge at {clock_fall_1:.3f} ns")
    clock_fall_2 = crossing(t, clock, high, "fall", rise_2)
    fall_at = crossing(t, cell, low, "fall", rise_2)
    if fall_at < clock_fall_2:
        raise CharacterisationError(f"{deck}: cell {bit.label} fell at {fall_at:.3f} ns, before the falling "
                                    f"clock edge at {clock_fall_2:.3f} ns")
    return dict(time1=rise_at - clock_fall_1, time2=fall_at - clock_fall_2, points=raw.points)


def run_write(bit, corner, slew, timing, folder, lines=None):
    """One write deck run and measured, as run_measured gives it."""
    text = write_deck(bit, corner, slew, timing, lines=lines)
    return run_measured(text, folder, lambda raw: measure_write(raw, bit, corner, slew, timing))
