import re
from dataclasses import dataclass, field
from pathlib import Path

from .kit import MACRO, Bit, kit_root

BLOCKS = {
    0: ("port_address", "port_data"),
    1: ("port_address_0", "port_data_0"),
}
WORD_LINE_LAYER = "metal2"
BIT_LINE_LAYER = "metal1"


class LayoutError(Exception):
    pass


@dataclass
class Use:
    cell: str
    line: int
    transform: tuple = None
    box: tuple = None
    arrayed: bool = False


@dataclass
class Layout:
    path: Path
    scale: tuple = (1, 1)
    uses: list = field(default_factory=list)
    labels: dict = field(default_factory=dict)


def mag_folder_of_kit():
    return kit_root() / "libs.ref" / "sky130_sram_macros" / "mag"


def _integers(tokens, count, path, number, what):
    if len(tokens) != count:
        raise LayoutError(f"{path}:{number}: {what} needs {count} integers, found {len(tokens)}")
    try:
        return tuple(int(token) for token in tokens)
    except ValueError:
        raise LayoutError(f"{path}:{number}: {what} has a value that is not an integer") from None


def read_layout(path):
    """Uses and rlabels of one Magic cell."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LayoutError(f"{path}: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise LayoutError(f"{path}: not a text file ({error.reason} at byte {error.start})") from error
    lines = text.splitlines()
    if not lines or lines[0].strip() != "magic":
        raise LayoutError(f"{path}: not a Magic layout, the first line is not 'magic'")

    layout = Layout(path)
    current = None
    for number, raw in enumerate(lines, 1):
        tokens = raw.split()
        if not tokens:
            continue
        key = tokens[0]
        if key == "magscale":
            layout.scale = _integers(tokens[1:], 2, path, number, "magscale")
        elif key == "use":
            if len(tokens) < 3:
                raise LayoutError(f"{path}:{number}: use needs a cell and an instance name")
            current = Use(tokens[1], number)
            layout.uses.append(current)
        elif key in ("transform", "box", "array"):
            if current is None:
                raise LayoutError(f"{path}:{number}: {key} outside a use")
            if key == "transform":
                current.transform = _integers(tokens[1:], 6, path, number, "transform")
            elif key == "box":
                current.box = _integers(tokens[1:], 4, path, number, "box")
                current = None
            else:
                current.arrayed = True
        elif key == "rlabel":
            body = tokens[2:]
            if body and body[0] == "s":
                body = body[1:]
            if len(body) != 6:
                raise LayoutError(f"{path}:{number}: rlabel needs a layer, a rectangle, a position and a text")
            rect = _integers(body[:4], 4, path, number, "rlabel")
            layout.labels.setdefault(body[5], []).append((tokens[1], rect, number))
        elif key.startswith("<<"):
            current = None
    return layout


def _apply(transform, x, y):
    a, b, c, d, e, f = transform
    return a * x + b * y + c, d * x + e * y + f


def _compose(outer, inner):
    a, b, c, d, e, f = outer
    g, h, i, j, k, m = inner
    return (a * g + b * j, a * h + b * k, a * i + b * m + c,
            d * g + e * j, d * h + e * k, d * i + e * m + f)


def _placed(layout, cell):
    found = [use for use in layout.uses if use.cell == cell]
    if not found:
        raise LayoutError(f"{layout.path}: no use of {cell}")
    if len(found) > 1:
        lines = ", ".join(str(use.line) for use in found)
        raise LayoutError(f"{layout.path}: {cell} is used {len(found)} times, at lines {lines}")
    use = found[0]
    if use.transform is None or use.box is None:
        raise LayoutError(f"{layout.path}:{use.line}: the use of {cell} has no transform or no box")
    if use.arrayed:
        raise LayoutError(f"{layout.path}:{use.line}: the use of {cell} is an array")
    return use


def _extent(transform, box):
    x1, y1, x2, y2 = box
    corners = [_apply(transform, x, y) for x in (x1, x2) for y in (y1, y2)]
    xs = [x for x, _ in corners]
    ys = [y for _, y in corners]
    return min(xs), min(ys), max(xs), max(ys)


def _centre(extent):
    x1, y1, x2, y2 = extent
    return (x1 + x2) / 2, (y1 + y2) / 2


def _side(block, array, axis, names, path, cell):
    """Which side of the array a block lies on along one axis."""
    if block[axis + 2] <= array[axis]:
        return names[0]
    if block[axis] >= array[axis + 2]:
        return names[1]
    raise LayoutError(f"{path}: {cell} overlaps the bit-cell array along {'xy'[axis]}, neither {names[0]} nor {names[1]} of it")


def _line_positions(layout, prefix, layer, axis, transform):
    """Bank coordinate of every label `prefix_<index>` across the lines it runs along."""
    pattern = re.compile(rf"{re.escape(prefix)}_(\d+)")
    positions = {}
    for text, shapes in layout.labels.items():
        match = pattern.fullmatch(text)
        if not match:
            continue
        on_layer = [rect for shape_layer, rect, _ in shapes if shape_layer == layer]
        if len(on_layer) != 1:
            raise LayoutError(f"{layout.path}: label {text} is on {layer} {len(on_layer)} times, expected once")
        x1, y1, x2, y2 = on_layer[0]
        positions[int(match.group(1))] = _apply(transform, (x1 + x2) / 2, (y1 + y2) / 2)[axis]
    return positions


def _complete(families, path):
    """Every family of labels must name the same indices, 0 up to the last without a gap."""
    indices = set().union(*(positions for positions in families.values()))
    if not indices:
        raise LayoutError(f"{path}: no label {' or '.join(f'{prefix}_<n>' for prefix in families)}")
    for index in range(max(indices) + 1):
        for prefix, positions in families.items():
            if index not in positions:
                raise LayoutError(f"{path}: no label {prefix}_{index}")


def _far_near(positions, low_side, path, prefix):
    """Index farthest from and nearest to a block; `low_side` when the block lies at low coordinates."""
    ordered = sorted(positions.items(), key=lambda item: item[1])
    for first, second in (ordered[:2], ordered[-2:]):
        if len(ordered) > 1 and first[1] == second[1]:
            raise LayoutError(f"{path}: labels {prefix}_{first[0]} and {prefix}_{second[0]} share the position {first[1]:g}")
    lowest, highest = ordered[0][0], ordered[-1][0]
    return (highest, lowest) if low_side else (lowest, highest)


def _arrangement(port, mag_folder):
    if port not in BLOCKS:
        raise LayoutError(f"port {port} is not one of {sorted(BLOCKS)}")
    folder = Path(mag_folder) if mag_folder is not None else mag_folder_of_kit()
    bank = read_layout(folder / f"{MACRO}_bank.mag")
    replica = read_layout(folder / f"{MACRO}_replica_bitcell_array.mag")
    array = read_layout(folder / f"{MACRO}_bitcell_array.mag")
    for layout in (replica, array):
        if layout.scale != bank.scale:
            raise LayoutError(f"{layout.path}: magscale {layout.scale} differs from {bank.scale} in {bank.path}")

    # block extents in bank coordinates
    decoder_cell, data_cell = (f"{MACRO}_{name}" for name in BLOCKS[port])
    decoder = _placed(bank, decoder_cell)
    data = _placed(bank, data_cell)
    outer = _placed(bank, f"{MACRO}_replica_bitcell_array")
    inner = _placed(replica, f"{MACRO}_bitcell_array")
    to_bank = _compose(outer.transform, inner.transform)
    if to_bank[1] or to_bank[3]:
        raise LayoutError(f"{replica.path}: the bit-cell array is rotated in the bank, so word lines are not horizontal")
    span = _extent(outer.transform, outer.box)
    decoder_side = _side(_extent(decoder.transform, decoder.box), span, 0, ("left", "right"), bank.path, decoder_cell)
    data_side = _side(_extent(data.transform, data.box), span, 1, ("below", "above"), bank.path, data_cell)
    return array, to_bank, decoder_side, data_side


def sides(port, mag_folder=None):
    """Sides of the bit-cell array on which a port's decoder and data block lie."""
    _, _, decoder_side, data_side = _arrangement(port, mag_folder)
    return decoder_side, data_side


def far_and_near(port, mag_folder=None):
    """Bit cells of `port` farthest from and nearest to its word-line driver and sense amplifiers."""
    array, to_bank, decoder_side, data_side = _arrangement(port, mag_folder)

    # label positions in bank coordinates
    rows = {f"wl_{p}": _line_positions(array, f"wl_{p}", WORD_LINE_LAYER, 1, to_bank) for p in BLOCKS}
    columns = {f"bl_{p}": _line_positions(array, f"bl_{p}", BIT_LINE_LAYER, 0, to_bank) for p in BLOCKS}
    _complete(rows, array.path)
    _complete(columns, array.path)

    far_row, near_row = _far_near(rows[f"wl_{port}"], data_side == "below", array.path, f"wl_{port}")
    far_column, near_column = _far_near(columns[f"bl_{port}"], decoder_side == "left", array.path, f"bl_{port}")
    return Bit(far_row, far_column, port), Bit(near_row, near_column, port)
