import re
from dataclasses import dataclass, field

from .layout import sides
from .netlist import Device, matches, reduce, spice_name

LINE = re.compile(r"xbank0\.(bl|br|wl)_(\d)_(\d+)")
# the replica columns' bit lines: port 0's of replica column 0 is rbl_bl0 at the top level
REPLICA_LINE = re.compile(r"rbl_(bl)(\d)|xbank0\.rbl_(bl|br)_(\d)_\d")
ARRAY_CELL = re.compile(r"xbank0\.xbitcell_array\.xbitcell_array\.xbit_r(\d+)_c(\d+)")
REPLICA_CELL = re.compile(r"xbank0\.xbitcell_array\.xreplica_col_\d+\.xrbc_(\d+)")
EDGE_CELL = re.compile(r"xbank0\.xbitcell_array\.(xdummy_row_\d+\.xbit_r\d+_c\d+|xreplica_col_\d+\.xrbc_\d+)")
SECTION_NODE = re.compile(r"(.+)_s\d+")


def line_of(net):
    """Kind (bl, br or wl), port and whether it is a replica column's line, of a word or bit line."""
    match = LINE.fullmatch(net)
    if match:
        return match[1], int(match[2]), False
    match = REPLICA_LINE.fullmatch(net)
    if match:
        return (match[1], int(match[2]), True) if match[1] else (match[3], int(match[4]), True)
    return None


class LadderError(Exception):
    pass


def section_line(node):
    """The word or bit line that a pi section's node lies on, or None for any other node. A section node
    is named after its line, with `_s` and the section's number."""
    match = SECTION_NODE.fullmatch(node)
    return match[1] if match and line_of(match[1]) else None


def line_level(net, vdd):
    """The level of a word or bit line, or of one of its section nodes, before the first clock edge: word
    lines low and bit lines precharged."""
    found = line_of(section_line(net) or net)
    if found is None:
        raise LadderError(f"{net} is not on a word or bit line")
    return 0.0 if found[0] == "wl" else vdd


@dataclass
class Ladder:
    """The pi sections of one word or bit line: the periphery stays on the line's own net, and each
    section's cells on the node at its far end."""
    net: str
    taps: list
    resistance: list
    capacitance: dict = field(default_factory=dict)

    def elements(self, number, ground="0"):
        nodes = [self.net] + self.taps
        lines = []
        for index, value in enumerate(self.resistance):
            lines.append(f"RW{number}_{index} {spice_name(nodes[index])} {spice_name(nodes[index + 1])} {value:.6g}")
        for index, node in enumerate(nodes):
            lines.append(f"CW{number}_{index} {spice_name(node)} {ground} {self.capacitance[node]:.6g}")
        return lines


def _cell(path):
    return path.rsplit(".", 1)[0]


def _sides():
    return {port: sides(port) for port in (0, 1)}


def ordered(kind, port, cells, sides, replica=False):
    """Cells of a line from the periphery's end: the array's cells by row (bit lines) or column (word
    lines) away from the port's data block or decoder, and the edge cells, one at each end. A replica
    column's cells run in the order of their index, which follows the rows."""
    decoder_side, data_side = sides[port]
    if replica:
        indexed = []
        for cell in cells:
            match = REPLICA_CELL.fullmatch(cell)
            if not match:
                raise LadderError(f"{cell} is on a replica column's bit line but is not a replica cell")
            indexed.append((int(match[1]), cell))
        indexed.sort(reverse=data_side != "below")
        return [cell for _, cell in indexed]
    array, edge = [], []
    for cell in cells:
        match = ARRAY_CELL.fullmatch(cell)
        if match:
            array.append((int(match[1]) if kind != "wl" else int(match[2]), cell))
        elif EDGE_CELL.fullmatch(cell):
            edge.append(cell)
        else:
            raise LadderError(f"{cell} is on a word or bit line but is not a bit cell")
    if len(edge) > 2:
        raise LadderError(f"{len(edge)} edge cells on one line: {', '.join(sorted(edge))}")
    rising = data_side == "below" if kind != "wl" else decoder_side == "left"
    array.sort(reverse=not rising)
    edge.sort()
    middle = [cell for _, cell in array]
    return edge[:1] + middle + edge[1:]


def ladders(devices, model, nets=None, group=1, sides=None):
    """Pi sections of `group` cells each on every word and bit line of the array (or on `nets`),
    with the cells' devices moved onto the section nodes."""
    if group < 1:
        raise LadderError(f"a section holds at least one cell, not {group}")
    sides = sides or _sides()
    on_line = {}
    for device in devices:
        for net in device.nodes[:3]:
            if line_of(net) and (nets is None or net in nets):
                on_line.setdefault(net, set()).add(_cell(device.path))
    found = {}
    moves = {}
    for net, cells in sorted(on_line.items()):
        kind, port, replica = line_of(net)
        line = f"{kind}{port}"
        if line not in model.resistance or line not in model.capacitance:
            raise LadderError(f"the array model has no {line} for {net}")
        periphery = {c for c in cells if not (ARRAY_CELL.fullmatch(c) or EDGE_CELL.fullmatch(c))}
        order = ordered(kind, port, cells - periphery, sides, replica)
        sections = [order[i:i + group] for i in range(0, len(order), group)]
        taps = [f"{net}_s{index + 1}" for index in range(len(sections))]
        nodes = [net] + taps
        resistance = [len(section) * model.resistance[line] for section in sections]
        capacitance = dict.fromkeys(nodes, 0.0)
        for index, section in enumerate(sections):
            half = len(section) * model.capacitance[line] / 2
            capacitance[nodes[index]] += half
            capacitance[nodes[index + 1]] += half
            for cell in section:
                moves[(cell, net)] = taps[index]
        found[net] = Ladder(net, taps, resistance, capacitance)
    moved = []
    for device in devices:
        cell = _cell(device.path)
        nodes = [moves.get((cell, n), n) for n in device.nodes]
        moved.append(device if nodes == device.nodes else Device(device.path, nodes, device.model, device.params))
    return moved, found


def reduce_on_ladders(devices, reduction, model, group=1, sides=None, ground="0"):
    """A deck's reduction with pi sections on the kept word and bit lines of the array: the devices in
    full, the merged stubs and the sections' R and C lines."""
    kept = {n for d in devices if matches(d.path, reduction.keep) for n in d.nodes[:3]}
    nets = {n for n in kept if line_of(n) and not _tied(n, reduction)}
    moved, found = ladders(devices, model, nets, group, sides)
    if reduction.fold is not None:
        moved, found = reduction.fold(moved, found, reduction)
    taps = {tap for ladder in found.values() for tap in ladder.taps}
    full, stubs = reduce(moved, reduction, taps)
    elements = [line for number, net in enumerate(sorted(found)) for line in found[net].elements(number, ground)]
    return full, stubs, elements


def _tied(net, reduction):
    return net in reduction.supplies or any(re.fullmatch(pattern, net) for pattern, _ in reduction.ties)
