import math
import re
from dataclasses import dataclass, replace

from .netlist import Device, matches

ARRAY = "xbank0.xbitcell_array.xbitcell_array"
COLUMNS = 64
LINE = re.compile(r"xbank0\.(bl|br|wl)_(\d)_(\d+)(_s\d+)?")
SUPPLIES = frozenset({"vccd1", "vssd1"})
CELL = re.compile(rf"{re.escape(ARRAY)}\.xbit_r#_c#")

# inner nets that trade places when a slice's bl and br are swapped: the storage nodes, the latch and the
# dummy cells' inner nodes
SWAPS = {"q": "q_bar", "dint": "dint_bar", "1": "2", "3": "4"}
SWAPS.update({value: key for key, value in SWAPS.items()})

# devices on one side only, which a swap moves across: the cell's drain-only PMOS on each port's word
# line and the sense amplifier's output inverter on dint_bar
ONE_SIDED = frozenset({"x12", "x13", "x1007", "x1008"})


class SliceError(Exception):
    pass


@dataclass(frozen=True)
class Slice:
    """One data bit of the accessed row other than the read one: its two columns (one on each select
    line), its kept instances by role, the stated data of its two cells on the row (1 where q is at
    vdd) and the nets that its kept devices share with the rest of the deck, its word line aside."""
    bit: int
    columns: tuple
    instances: tuple
    data: tuple
    shared: frozenset

    def instance(self, role):
        for found, prefix in self.instances:
            if found == role:
                return prefix
        raise SliceError(f"slice of data bit {self.bit} has no instance {role[0]} on side {role[1]}")

    @property
    def cells(self):
        return [prefix for role, prefix in self.instances if CELL.fullmatch(role[0])]


@dataclass(frozen=True)
class SliceClass:
    """Slices merged into one: the data bits, the representative first, and those whose bl and br are
    swapped against the representative's."""
    members: tuple
    swapped: frozenset
    band: int

    @property
    def representative(self):
        return self.members[0]


def columns_of(bit):
    return tuple(column for column in range(COLUMNS) if column // 2 == bit)


def band_of(piece, bands):
    """Band of a slice along the word line, from its first column; the bands are of equal width."""
    return min(bands - 1, piece.columns[0] * bands // COLUMNS)


def _stem(prefix):
    head, _, last = prefix.rpartition(".")
    return f"{head}.{re.sub(r'[0-9]+', '#', last)}" if head else re.sub(r"[0-9]+", "#", last)


def _owner(nets, port):
    """The (data bit, side) that an instance belongs to, from the nets it touches, or None."""
    found = set()
    for net in nets:
        match = LINE.fullmatch(net)
        if match and match[1] != "wl" and int(match[2]) == port:
            column = int(match[3])
            found.add((column // 2, columns_of(column // 2).index(column)))
    if not found:
        for net in nets:
            match = re.fullmatch(rf"xbank0\.xport_data{port}\.(?:bl|br)_out_(\d+)|bank_din0\[(\d+)\]", net)
            if match:
                found.add((int(match[1] or match[2]), None))
    if len(found) > 1:
        raise SliceError(f"an instance reaches the columns of {sorted(found, key=str)}")
    return found.pop() if found else None


def _external(net, port, bit):
    """A slice's own net outside its instances, as a role that names it again for another data bit."""
    match = LINE.fullmatch(net)
    if match and match[1] != "wl" and int(match[3]) // 2 == bit:
        return ("line", match[1], match[2], columns_of(bit).index(int(match[3])), match[4] or "")
    match = re.fullmatch(rf"xbank0\.xport_data{port}\.(bl|br)_out_{bit}", net)
    if match:
        return ("out", match[1])
    match = re.fullmatch(rf"(dout{port}|din0|bank_din0)\[{bit}\]", net)
    if match:
        return ("pin", match[1])
    return None


def _flip(line, swap):
    return {"bl": "br", "br": "bl"}[line] if swap else line


def _external_name(role, port, bit, swap):
    if role[0] == "line":
        _, line, line_port, side, section = role
        return f"xbank0.{_flip(line, swap)}_{line_port}_{columns_of(bit)[side]}{section}"
    if role[0] == "out":
        return f"xbank0.xport_data{port}.{_flip(role[1], swap)}_out_{bit}"
    return f"{role[1]}[{bit}]"


def kept_instances(devices, keep):
    """Indexes of the kept devices by their instance."""
    found = {}
    for index, device in enumerate(devices):
        if matches(device.path, keep):
            found.setdefault(device.path.rsplit(".", 1)[0], []).append(index)
    return found


def find_slices(devices, kept, levels, port, row, read_bit):
    """The slices of the accessed row, every data bit but `read_bit`, from the kept instances."""
    rules = [(re.compile(pattern), level) for pattern, level in levels]
    word_line = f"xbank0.wl_{port}_{row}"
    owned = {}
    for prefix, indexes in kept.items():
        nets = {net for index in indexes for net in devices[index].nodes}
        owner = _owner(nets, port)
        if owner is None or owner[0] == read_bit:
            continue
        bit, side = owner
        role = (_stem(prefix), side)
        pieces = owned.setdefault(bit, {})
        if role in pieces:
            raise SliceError(f"data bit {bit} has two instances {role[0]} on side {side}: {pieces[role]}, {prefix}")
        pieces[role] = prefix
    slices = {}
    for bit, pieces in sorted(owned.items()):
        columns = columns_of(bit)
        data = []
        for side, column in enumerate(columns):
            cell = f"{ARRAY}.xbit_r{row}_c{column}"
            if pieces.get((_stem(cell), side)) != cell:
                raise SliceError(f"data bit {bit}: the cell of column {column} on row {row} is not kept in full")
            node = f"{cell}.q"
            level = next((value for pattern, value in rules if pattern.fullmatch(node)), None)
            if level not in ("vdd", "0"):
                raise SliceError(f"data bit {bit}: no stated level of {node}")
            data.append(1 if level == "vdd" else 0)
        prefixes = set(pieces.values())
        shared = set()
        for prefix in prefixes:
            for index in kept[prefix]:
                for net in devices[index].nodes:
                    own = net.rsplit(".", 1)[0] in prefixes or _external(net, port, bit) is not None
                    line = LINE.fullmatch(net)
                    on_word_line = line is not None and f"xbank0.{line[1]}_{line[2]}_{line[3]}" == word_line
                    if not (own or on_word_line or net in SUPPLIES):
                        shared.add(net)
        ordered = sorted(pieces.items(), key=lambda item: (item[0][0], -1 if item[0][1] is None else item[0][1]))
        slices[bit] = Slice(bit, columns, tuple(ordered), tuple(data), frozenset(shared))
    return slices


def merge(slices, bands, swap=True):
    """Classes of slices with the same shared nets (the select lines, enables and clock), the same data
    after a swap of bl and br where `swap` allows it, and the same band of the word line."""
    if isinstance(bands, bool) or not isinstance(bands, int) or bands < 1:
        raise SliceError(f"the word line is cut into at least one band, not {bands!r}")
    groups = {}
    for piece in sorted(slices, key=lambda item: item.bit):
        flip = swap and piece.data[0] == 0
        key = (piece.shared, tuple(value ^ flip for value in piece.data), band_of(piece, bands))
        groups.setdefault(key, []).append((piece.bit, flip))
    classes = [SliceClass(tuple(bit for bit, _ in members),
                          frozenset(bit for bit, flip in members if flip != members[0][1]), key[2])
               for key, members in groups.items()]
    return sorted(classes, key=lambda item: item.representative)


def centroid(indexes):
    """The section node nearest the mean position of a class's cells, half a section rounding up."""
    if not indexes:
        raise SliceError("a class without cells has no place on the word line")
    return int(math.floor(sum(indexes) / len(indexes) + 0.5))


def _twin_key(device):
    drain, gate, source, bulk = device.nodes
    params = tuple(sorted((key, value) for key, value in device.params.items() if key != "m"))
    return device.model, params, gate, bulk, tuple(sorted((drain, source)))


def _with_m(device, count):
    params = dict(device.params)
    params["m"] = f"{count:g}"
    return Device(device.path, list(device.nodes), device.model, params)


def scaled(ladder, count):
    """A class's wire: R divided and C multiplied by its size."""
    return replace(ladder, resistance=[value / count for value in ladder.resistance],
                   capacitance={node: value * count for node, value in ladder.capacitance.items()})


@dataclass(frozen=True)
class Fold:
    """The other columns of the accessed row kept as slices and merged into classes: each class is its
    representative's devices with `m` summed over the class, its bit lines' wire scaled by the class's
    size, and its cells on the word line's section node at the class's centroid."""
    port: int
    row: int
    bit: int
    bands: int
    swap: bool = True

    def classes(self, devices, reduction, kept=None):
        kept = kept if kept is not None else kept_instances(devices, reduction.keep)
        slices = find_slices(devices, kept, reduction.levels, self.port, self.row, self.bit)
        return slices, merge(slices.values(), self.bands, self.swap)

    def __call__(self, devices, found, reduction):
        kept = kept_instances(devices, reduction.keep)
        slices, classes = self.classes(devices, reduction, kept)
        word_line = f"xbank0.wl_{self.port}_{self.row}"
        if word_line not in found:
            raise SliceError(f"the accessed row's word line {word_line} has no wire sections")
        nodes = [word_line] + found[word_line].taps
        position = {node: index for index, node in enumerate(nodes)}

        # each class's place on the word line, and the member nets named after the representative
        tap_of, members, renamed = {}, {}, {}
        for group in classes:
            representative = slices[group.representative]
            indexes = []
            for piece in group.members:
                for cell in slices[piece].cells:
                    on = {position[net] for index in kept[cell] for net in devices[index].nodes if net in position}
                    if len(on) != 1:
                        raise SliceError(f"{cell} is on {len(on)} sections of {word_line}")
                    indexes.append(on.pop())
            tap = nodes[centroid(indexes)]
            for piece in group.members:
                for cell in slices[piece].cells:
                    tap_of[cell] = tap
            for piece in group.members[1:]:
                swap = piece in group.swapped
                roles = {role for role, _ in slices[piece].instances}
                if roles != {role for role, _ in representative.instances}:
                    raise SliceError(f"data bit {piece} keeps other instances than data bit {group.representative}")
                for role, prefix in slices[piece].instances:
                    members[prefix] = (representative.instance(role), swap)
                renamed[piece] = (group.representative, swap)

        names = {}

        def translate(net):
            if net in names:
                return names[net]
            names[net] = name = rename(net)
            return name

        def rename(net):
            found_role = None
            match = LINE.fullmatch(net)
            if match and match[1] != "wl":
                owner = int(match[3]) // 2
            else:
                owner = re.search(r"(?:_out_|\[)(\d+)\]?$", net)
                owner = int(owner[1]) if owner else None
            if owner in renamed:
                found_role = _external(net, self.port, owner)
            if found_role is not None:
                target, swap = renamed[owner]
                return _external_name(found_role, self.port, target, swap)
            prefix, _, leaf = net.rpartition(".")
            if prefix in members:
                target, swap = members[prefix]
                return f"{target}.{SWAPS.get(leaf, leaf) if swap else leaf}"
            return net

        def placed(device, prefix):
            moved = [translate(net) for net in device.nodes]
            if prefix in tap_of:
                moved = [tap_of[prefix] if net in position else net for net in moved]
            if moved == device.nodes:
                return device
            return Device(device.path, moved, device.model, device.params)

        # the representatives' devices and every other device first, then each member onto its twin
        targets = {target for target, _ in members.values()}
        result, twins, later = [], {}, []
        for device in devices:
            prefix = device.path.rsplit(".", 1)[0]
            moved = placed(device, prefix)
            if prefix in members and prefix in kept:
                later.append((moved, prefix))
                continue
            if prefix in targets:
                twins.setdefault((prefix, _twin_key(moved)), []).append(len(result))
            result.append(moved)
        # alike devices of one instance (the cell's paired pull-downs) pair off in order
        counts, taken = {}, {}
        for moved, prefix in later:
            target, swap = members[prefix]
            key = (target, _twin_key(moved))
            order = taken[(prefix, key)] = taken.get((prefix, key), -1) + 1
            alike = twins.get(key, [])
            index = alike[order] if order < len(alike) else None
            if index is None:
                leaf = moved.path.rsplit(".", 1)[1]
                if not (swap and leaf in ONE_SIDED):
                    raise SliceError(f"{moved.path} has no twin in {target}")
                result.append(moved)
                continue
            before = counts.get(index, float(result[index].params.get("m", 1)))
            counts[index] = before + float(moved.params.get("m", 1))
        for index, count in counts.items():
            result[index] = _with_m(result[index], count)

        # the class's bit lines carry its members' wire in parallel
        lines = dict(found)
        for group in classes:
            for piece in group.members[1:]:
                for column in columns_of(piece):
                    for line in ("bl", "br"):
                        lines.pop(f"xbank0.{line}_{self.port}_{column}", None)
            for column in columns_of(group.representative):
                for line in ("bl", "br"):
                    net = f"xbank0.{line}_{self.port}_{column}"
                    if net not in lines:
                        raise SliceError(f"the slice's bit line {net} has no wire sections")
                    lines[net] = scaled(lines[net], len(group.members))
        return result, lines
