import argparse
import hashlib
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .kit import MACRO, DeckError, kit_root
from .layout import BIT_LINE_LAYER, WORD_LINE_LAYER, LayoutError, mag_folder_of_kit, read_layout

CELL = "sky130_fd_bd_sram__openram_dp_cell"
WORD_LINES = ("wl0", "wl1")
BIT_LINES = ("bl0", "br0", "bl1", "br1")
LINES = WORD_LINES + BIT_LINES
LAYER = {line: WORD_LINE_LAYER for line in WORD_LINES} | {line: BIT_LINE_LAYER for line in BIT_LINES}

# cells along the line in the short and the long window; their difference cancels the line's ends
SHORT = 8
LONG = 16
# the line's own row or column between both neighbours
ACROSS = 3
MAGIC_TIMEOUT = 600
ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "reports" / "array_model.txt"
RUN_FOLDER = ROOT / "build" / "array_model"

# sky130A lambda is 10 nm; a cell's magscale divides it
LAMBDAS_PER_UM = 100
SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
RESIST = re.compile(r'resist\s+"([^"]+)"\s+"([^"]+)"\s+(\S+)')
RNODE = re.compile(r'rnode\s+"[^"]+"\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)')
RES_KEYWORDS = ("scale", "rnode", "resist", "device", "killnode")


class ArrayError(Exception):
    pass


@dataclass(frozen=True)
class ArrayModel:
    """Per-cell R (ohm) and C (farad) of each line, with the layout and the arrangement they came from."""
    layout_hash: str
    placed_cell: str
    magic_version: str
    pitch: tuple
    word_line_windows: str
    bit_line_windows: str
    mirroring: str
    resistance: dict
    capacitance: dict


# kit layout

def _kit_root():
    try:
        return kit_root()
    except DeckError as error:
        raise ArrayError(str(error)) from None


def _mag_folder():
    _kit_root()
    return mag_folder_of_kit()


def kit_cell_path():
    return _mag_folder() / f"{CELL}.mag"


def array_path():
    return _mag_folder() / f"{MACRO}_bitcell_array.mag"


def _read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ArrayError(f"{path}: {error.strerror}") from error


def layout_hash(path=None):
    path = Path(path) if path is not None else kit_cell_path()
    try:
        return hashlib.sha256(path.read_bytes()).hexdigest()
    except OSError as error:
        raise ArrayError(f"{path}: {error.strerror}") from error


def drawn(text):
    """A cell's lines without port numbers, timestamp and GDS origin, which the macro's copies renumber."""
    return [line for line in text.splitlines() if not line.startswith(("port ", "timestamp ", "string GDS_"))]


def check_placed_cell(name):
    """Refuse an array cell whose drawing differs from the bit cell's."""
    placed_path = _mag_folder() / f"{name}.mag"
    if drawn(_read_text(placed_path)) != drawn(_read_text(kit_cell_path())):
        raise ArrayError(f"{placed_path}: the cell that the array places differs from {CELL}.mag "
                         "in more than its port numbers")


@dataclass
class Cell:
    path: Path
    timestamp: str
    width: int
    height: int
    scale: tuple
    uses: list
    centres: dict

    def microns(self, length):
        return length * self.scale[0] / (self.scale[1] * LAMBDAS_PER_UM)


def read_cell(path):
    """Timestamp, fixed box and each line's label centre of the bit cell."""
    path = Path(path)
    text = _read_text(path)
    stamp = re.search(r"^timestamp (\d+)$", text, re.M)
    box = re.search(r"^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", text, re.M)
    if not stamp:
        raise ArrayError(f"{path}: no timestamp")
    if not box:
        raise ArrayError(f"{path}: no FIXED_BBOX property, so the cell pitch is unknown")
    x1, y1, x2, y2 = (int(value) for value in box.groups())
    if (x1, y1) != (0, 0) or x2 <= 0 or y2 <= 0:
        raise ArrayError(f"{path}: FIXED_BBOX {x1} {y1} {x2} {y2} does not start at the origin")
    scale = re.search(r"^magscale (\d+) (\d+)$", text, re.M)
    if not scale:
        raise ArrayError(f"{path}: no magscale")
    labels = _labels(text, path)
    centres = {}
    for line in LINES:
        shapes = [rect for layer, rect in labels.get(line, []) if layer == LAYER[line]]
        if len(shapes) != 1:
            raise ArrayError(f"{path}: label {line} is on {LAYER[line]} {len(shapes)} times, expected once")
        lx1, ly1, lx2, ly2 = shapes[0]
        centres[line] = ((lx1 + lx2) // 2, (ly1 + ly2) // 2)
    scale = (int(scale.group(1)), int(scale.group(2)))
    return Cell(path, stamp.group(1), x2, y2, scale, _uses(text), centres)


def _uses(text):
    return re.findall(r"^use (\S+)", text, re.M)


def _labels(text, path):
    """Rectangle of every rlabel by its text, which may hold spaces (Magic's comment labels do)."""
    labels = {}
    for number, raw in enumerate(text.splitlines(), 1):
        tokens = raw.split()
        if not tokens or tokens[0] != "rlabel":
            continue
        body = tokens[2:]
        if body and body[0] == "s":
            body = body[1:]
        if len(body) < 6:
            raise ArrayError(f"{path}:{number}: rlabel needs a layer, a rectangle, a position and a text")
        try:
            rect = tuple(int(value) for value in body[:4])
        except ValueError:
            raise ArrayError(f"{path}:{number}: rlabel has a corner that is not an integer") from None
        labels.setdefault(" ".join(body[5:]), []).append((tokens[1], rect))
    return labels


def _apply(transform, x, y):
    a, b, c, d, e, f = transform
    return a * x + b * y + c, d * x + e * y + f


@dataclass
class Placement:
    cell: str
    uses: dict
    origin: tuple


def placements(array, cell):
    """Transform and box of every bit cell of the array by (row, column), row 0 and column 0 lowest."""
    uses = [use for use in array.uses if use.cell.startswith(CELL)]
    if not uses:
        raise ArrayError(f"{array.path}: no use of {CELL}")
    names = {use.cell for use in uses}
    if len(names) != 1:
        raise ArrayError(f"{array.path}: the array places {len(names)} bit cells ({', '.join(sorted(names))})")
    corners = []
    for use in uses:
        if use.transform is None or use.box is None or use.arrayed:
            raise ArrayError(f"{array.path}:{use.line}: the use of {use.cell} has no transform or box, or is an array")
        a, b, _, d, e, _ = use.transform
        if b or d or abs(a) != 1 or abs(e) != 1:
            raise ArrayError(f"{array.path}:{use.line}: the use of {use.cell} is rotated")
        xs, ys = zip(*(_apply(use.transform, x, y) for x in (0, cell.width) for y in (0, cell.height)))
        corners.append((min(xs), min(ys), use))
    x0 = min(x for x, _, _ in corners)
    y0 = min(y for _, y, _ in corners)
    placed = {}
    for x, y, use in corners:
        if (x - x0) % cell.width or (y - y0) % cell.height:
            raise ArrayError(f"{array.path}:{use.line}: {use.cell} is off the {cell.width} by {cell.height} pitch")
        key = ((y - y0) // cell.height, (x - x0) // cell.width)
        if key in placed:
            raise ArrayError(f"{array.path}:{use.line}: two bit cells at row {key[0]}, column {key[1]}")
        placed[key] = use
    return Placement(names.pop(), placed, (x0, y0))


def mirroring(placement):
    """How rows and columns alternate, refused unless each follows only its own parity."""
    columns = {}
    rows = {}
    for (row, column), use in placement.uses.items():
        columns.setdefault(column % 2, set()).add(use.transform[0])
        rows.setdefault(row % 2, set()).add(use.transform[4])
    if any(len(signs) != 1 for signs in (*columns.values(), *rows.values())):
        raise ArrayError("the bit cells' mirroring does not follow the parity of their rows and columns")

    def phrase(signs, what, how):
        flipped = [name for parity, name in ((0, "even"), (1, "odd")) if signs.get(parity) == {-1}]
        return f"{' and '.join(flipped)} {what} mirrored {how}" if flipped else f"no {what} mirrored"

    return f"{phrase(rows, 'rows', 'top to bottom')}, {phrase(columns, 'columns', 'left to right')}"


# magic run

def magic_version():
    try:
        done = subprocess.run(["magic", "--version"], capture_output=True, text=True, timeout=60,
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise ArrayError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ArrayError("magic --version did not finish within 60 s") from None
    found = re.fullmatch(r"\s*(\d+\.\d+\.\d+)\s*", done.stdout)
    if done.returncode != 0 or not found:
        raise ArrayError(f"magic --version gave no version (exit {done.returncode}): {done.stdout.strip()!r}")
    return found.group(1)


@dataclass
class Window:
    name: str
    rows: range
    columns: range
    lines: tuple
    along_x: bool

    @property
    def count(self):
        return len(self.columns) if self.along_x else len(self.rows)


def windows():
    found = []
    for count in (SHORT, LONG):
        found.append(Window(f"word_lines_{count}", range(ACROSS), range(count), WORD_LINES, True))
        found.append(Window(f"bit_lines_{count}", range(count), range(ACROSS), BIT_LINES, False))
    return found


def window_text(window, cell, placement):
    """The window's bit cells as the array places them, moved to the origin."""
    x0, y0 = placement.origin
    lines = ["magic", "tech sky130A", f"magscale {cell.scale[0]} {cell.scale[1]}", f"timestamp {cell.timestamp}"]
    for row in window.rows:
        for column in window.columns:
            use = placement.uses.get((row, column))
            if use is None:
                raise ArrayError(f"the array has no bit cell at row {row}, column {column}")
            a, b, c, d, e, f = use.transform
            lines += [f"use {CELL} cell_{row}_{column}", f"timestamp {cell.timestamp}",
                      f"transform {a} {b} {c - x0} {d} {e} {f - y0}", "box " + " ".join(map(str, use.box))]
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"


def label_commands(window, cell, placement):
    """A name label and two drive points, at the window's ends, on each line of its middle row or column."""
    x0, y0 = placement.origin
    middle = ACROSS // 2
    key = (window.rows[middle], window.columns[0]) if window.along_x else (window.rows[0], window.columns[middle])
    transform = placement.uses[key].transform
    low_x, low_y = window.columns[0] * cell.width, window.rows[0] * cell.height
    high_x, high_y = (window.columns[-1] + 1) * cell.width, (window.rows[-1] + 1) * cell.height
    commands = []
    for line in window.lines:
        x, y = _apply(transform, *cell.centres[line])
        x, y = x - x0, y - y0
        ends = ((low_x, y), (high_x, y)) if window.along_x else ((x, low_y), (x, high_y))
        for end, (ex, ey) in zip(("begin", "end"), ends):
            commands.append(f"box values {ex} {ey} {ex} {ey}")
            if end == "begin":
                commands.append(f"label {line} c {LAYER[line]}")
            commands.append(f"label res:drive_{line}_{end}@ c {LAYER[line]}")
    return commands


def magic_script(found, cell, placement):
    commands = ["units internal", "snap internal", "path search ."]
    for window in found:
        commands += [f"load {window.name}", f"flatten -nolabels {window.name}_flat", f"load {window.name}_flat"]
        commands += label_commands(window, cell, placement)
        commands += ["extract all", "ext2spice cthresh 0", f"ext2spice -o {window.name}.spice",
                     "extresist simplify off", "extresist all"]
    commands.append("quit -noprompt")
    return "\n".join(commands) + "\n"


def _log_tail(path, lines=15):
    try:
        return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return "(no log)"


def run_magic(folder, script, timeout=None):
    """Magic in batch on the run folder; a run that does not finish within the timeout is a failure."""
    rcfile = _kit_root() / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise ArrayError(f"{rcfile}: no such file")
    (folder / "extract.tcl").write_text(script)
    log = folder / "magic.log"
    with open(log, "w") as handle:
        try:
            done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"],
                                  cwd=folder, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                  timeout=timeout if timeout is not None else MAGIC_TIMEOUT)
        except FileNotFoundError:
            raise ArrayError("magic is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise ArrayError(f"{folder}: magic did not finish within {timeout or MAGIC_TIMEOUT} s") from None
    if done.returncode != 0:
        raise ArrayError(f"{folder}: magic exited with {done.returncode}\n{_log_tail(log)}")


# parsers

def _farads(token):
    number, scale = (token[:-1], SUFFIX[token[-1]]) if token and token[-1] in SUFFIX else (token, 1.0)
    try:
        value = float(number) * scale
    except ValueError:
        raise ArrayError(f"capacitor value {token!r} is not a number") from None
    if not np.isfinite(value):
        raise ArrayError(f"capacitor value {token!r} is not finite")
    return value


def parse_capacitance(text, lines, source="netlist"):
    """Each line's total in an ext2spice netlist: every capacitor on it, to the substrate or another net."""
    totals = {line: 0.0 for line in lines}
    seen = set()
    for number, raw in enumerate(text.splitlines(), 1):
        if not raw.startswith("C"):
            continue
        fields = raw.split()
        if len(fields) == 5 and fields[4] == "**FLOATING":
            fields = fields[:4]
        if len(fields) != 4:
            raise ArrayError(f"{source}:{number}: capacitor line does not parse: {raw!r}")
        _, first, second, token = fields
        try:
            value = _farads(token)
        except ArrayError as error:
            raise ArrayError(f"{source}:{number}: {error}") from None
        if value < 0:
            raise ArrayError(f"{source}:{number}: negative capacitor {token}")
        for node in {first, second}:
            if node in totals:
                totals[node] += value
                seen.add(node)
    for line in lines:
        if line not in seen:
            raise ArrayError(f"{source}: no capacitor on {line}")
        if totals[line] <= 0:
            raise ArrayError(f"{source}: capacitance of {line} is {totals[line]:g} F, not positive")
    return totals


def _resistors(text, source):
    scale = None
    resistors = []
    lines = text.splitlines()
    opening = next((number for number, raw in enumerate(lines, 1) if raw.strip()), None)
    for number, raw in enumerate(lines, 1):
        fields = raw.split()
        if not fields:
            continue
        key = fields[0]
        if key not in RES_KEYWORDS:
            raise ArrayError(f"{source}:{number}: unknown line {raw!r}")
        if key == "scale":
            if number != opening or len(fields) != 4:
                raise ArrayError(f"{source}:{number}: scale line does not parse or is not the first")
            try:
                scale = float(fields[1])
            except ValueError:
                raise ArrayError(f"{source}:{number}: resistance scale {fields[1]!r} is not a number") from None
            if not scale > 0:
                raise ArrayError(f"{source}:{number}: resistance scale {fields[1]} is not positive")
        elif key == "rnode":
            found = RNODE.fullmatch(raw.strip())
            if not found:
                raise ArrayError(f"{source}:{number}: rnode line does not parse: {raw!r}")
            for value in found.groups():
                try:
                    float(value)
                except ValueError:
                    raise ArrayError(f"{source}:{number}: rnode value {value!r} is not a number") from None
        elif key == "resist":
            found = RESIST.fullmatch(raw.strip())
            if not found:
                raise ArrayError(f"{source}:{number}: resist line does not parse: {raw!r}")
            first, second, token = found.groups()
            try:
                value = float(token)
            except ValueError:
                raise ArrayError(f"{source}:{number}: resistance {token!r} is not a number") from None
            if not (np.isfinite(value) and value > 0):
                raise ArrayError(f"{source}:{number}: resistance {token} is not positive")
            resistors.append((first, second, value))
    if scale is None:
        raise ArrayError(f"{source}: no scale line")
    # the .ext format gives resistance in units of `scale` milliohms
    return [(first, second, value * scale / 1000) for first, second, value in resistors]


def effective_resistance(resistors, begin, end, source="network"):
    """Resistance between two nodes of a resistor network."""
    neighbours = {}
    for first, second, value in resistors:
        neighbours.setdefault(first, []).append((second, value))
        neighbours.setdefault(second, []).append((first, value))
    for node in (begin, end):
        if node not in neighbours:
            raise ArrayError(f"{source}: no resistor on {node}")
    reached = {begin}
    frontier = [begin]
    while frontier:
        node = frontier.pop()
        for other, _ in neighbours[node]:
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    if end not in reached:
        raise ArrayError(f"{source}: {begin} and {end} are not connected")

    index = {node: position for position, node in enumerate(sorted(reached - {end}))}
    conductance = np.zeros((len(index), len(index)))
    for first, second, value in resistors:
        if first not in reached or first == second:
            continue
        for node, other in ((first, second), (second, first)):
            if node in index:
                conductance[index[node], index[node]] += 1 / value
                if other in index:
                    conductance[index[node], index[other]] -= 1 / value
    current = np.zeros(len(index))
    current[index[begin]] = 1.0
    return float(np.linalg.solve(conductance, current)[index[begin]])


def parse_resistance(text, lines, source="extresist output"):
    """Resistance of each line between its begin and end drive points in an extresist .res.ext file."""
    resistors = _resistors(text, source)
    found = {}
    for line in lines:
        value = effective_resistance(resistors, f"res:drive_{line}_begin@", f"res:drive_{line}_end@",
                                     f"{source}, {line}")
        if not value > 0:
            raise ArrayError(f"{source}: resistance of {line} is {value:g} ohm, not positive")
        found[line] = value
    return found


# extraction

def _copy_cell(name, kit_folder, folder, copied):
    if name in copied:
        return
    source = kit_folder / f"{name}.mag"
    if not source.is_file():
        raise ArrayError(f"{source}: no such file")
    shutil.copyfile(source, folder / source.name)
    copied.add(name)
    for used in _uses(_read_text(source)):
        _copy_cell(used, kit_folder, folder, copied)


def _inside(path, folder):
    try:
        path.relative_to(folder)
        return True
    except ValueError:
        return False


def extract(folder=RUN_FOLDER):
    """Per-cell R and C of the six lines from a Magic run on copies of the kit's cells in `folder`."""
    folder = Path(folder).resolve()
    kit = _kit_root().resolve()
    if _inside(folder, kit):
        raise ArrayError(f"{folder}: the run folder is inside the kit, where Magic would write its files")
    kit_folder = _mag_folder()
    cell_path = kit_cell_path()
    cell = read_cell(cell_path)
    digest = layout_hash(cell_path)
    try:
        array = read_layout(array_path())
    except LayoutError as error:
        raise ArrayError(str(error)) from None
    placement = placements(array, cell)
    check_placed_cell(placement.cell)
    arrangement = mirroring(placement)
    version = magic_version()

    found = windows()
    folder.mkdir(parents=True, exist_ok=True)
    outputs = ["extract.tcl", "magic.log", f"{CELL}.mag", f"{CELL}.ext"]
    for window in found:
        outputs += [f"{window.name}.mag", f"{window.name}.spice", f"{window.name}_flat.ext",
                    f"{window.name}_flat.res.ext"]
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    _copy_cell(CELL, kit_folder, folder, set())
    for window in found:
        (folder / f"{window.name}.mag").write_text(window_text(window, cell, placement))
    before = sorted(os.listdir(kit_folder))
    run_magic(folder, magic_script(found, cell, placement))
    added = sorted(set(os.listdir(kit_folder)) - set(before))
    if added:
        raise ArrayError(f"{kit_folder}: magic wrote {', '.join(added)} into the kit")

    per_window = {}
    for window in found:
        netlist = folder / f"{window.name}.spice"
        network = folder / f"{window.name}_flat.res.ext"
        capacitance = parse_capacitance(_read_text(netlist), window.lines, str(netlist))
        resistance = parse_resistance(_read_text(network), window.lines, str(network))
        per_window[window.name] = (window, resistance, capacitance)

    resistance, capacitance = {}, {}
    for kind, lines in (("word_lines", WORD_LINES), ("bit_lines", BIT_LINES)):
        short = per_window[f"{kind}_{SHORT}"]
        long = per_window[f"{kind}_{LONG}"]
        for line in lines:
            for target, position in ((resistance, 1), (capacitance, 2)):
                value = (long[position][line] - short[position][line]) / (LONG - SHORT)
                if not value > 0:
                    raise ArrayError(f"{folder}: per-cell {'resistance' if position == 1 else 'capacitance'} "
                                     f"of {line} is {value:g}, not positive")
                target[line] = value
    middle = ACROSS // 2
    model = ArrayModel(
        layout_hash=digest,
        placed_cell=placement.cell,
        magic_version=version,
        pitch=(cell.microns(cell.width), cell.microns(cell.height)),
        word_line_windows=(f"rows 0 to {ACROSS - 1} by columns 0 to {SHORT - 1} and 0 to {LONG - 1} "
                           f"of the bit-cell array, lines of row {middle}"),
        bit_line_windows=(f"rows 0 to {SHORT - 1} and 0 to {LONG - 1} by columns 0 to {ACROSS - 1} "
                          f"of the bit-cell array, lines of column {middle}"),
        mirroring=arrangement,
        resistance=resistance,
        capacitance=capacitance,
    )
    return model


# report

TITLE = "Array model of the bit cell, generated by python3 -m ixcor.array_model from a Magic extraction"
FIELDS = (
    ("cell", None),
    ("array cell", "placed_cell"),
    ("layout sha256", "layout_hash"),
    ("magic", "magic_version"),
    ("pitch", "pitch"),
    ("word-line windows", "word_line_windows"),
    ("bit-line windows", "bit_line_windows"),
    ("placement", "mirroring"),
    ("per cell", None),
)
PER_CELL = f"long window less short window, divided by the {LONG - SHORT} cells between them"
PITCH = re.compile(r"(\d+(?:\.\d+)?) um along a word line, (\d+(?:\.\d+)?) um along a bit line")
EXPLANATION = (
    "The layout sha256 is that of the cell's .mag file in the kit. The array places its own copy,",
    "whose drawing is the same apart from port numbers. Each window is a part of the macro's",
    "bit-cell array with every cell as the array places it, flattened. R is the resistance that",
    "extresist gives between drive points at the window's two ends of the line. C is the sum of",
    "every capacitor on the line in ext2spice's netlist with cthresh 0, to the substrate and to",
    "every other net. Regenerate this file when the layout's hash changes.",
)
TABLE_HEADER = f"{'line':<6}{'R ohm':<12}C fF"
REPORT_LENGTH = 2 + len(FIELDS) + 1 + len(EXPLANATION) + 1 + 1 + len(LINES)


def report_text(model):
    values = {
        "cell": CELL,
        "pitch": f"{model.pitch[0]:g} um along a word line, {model.pitch[1]:g} um along a bit line",
        "per cell": PER_CELL,
    }
    lines = [TITLE, ""]
    for key, attribute in FIELDS:
        lines.append(f"{key}: {values[key] if attribute in (None, 'pitch') else getattr(model, attribute)}")
    lines += ["", *EXPLANATION, "", TABLE_HEADER]
    for line in LINES:
        lines.append(f"{line:<6}{model.resistance[line]:<12.6g}{model.capacitance[line] / 1e-15:.6g}")
    return "\n".join(lines) + "\n"


def write_report(model, path=REPORT):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report_text(model))


def _positive(token, path, number, what):
    try:
        value = float(token)
    except ValueError:
        raise ArrayError(f"{path}:{number}: {what} {token!r} is not a number") from None
    if not (np.isfinite(value) and value > 0):
        raise ArrayError(f"{path}:{number}: {what} {token} is not positive")
    return value


def read_report(path=REPORT):
    path = Path(path)
    lines = _read_text(path).splitlines()
    if len(lines) != REPORT_LENGTH:
        raise ArrayError(f"{path}: {len(lines)} lines, a report has {REPORT_LENGTH}")
    if lines[0] != TITLE:
        raise ArrayError(f"{path}:1: not a generated array model report")

    values = {}
    for number, ((key, _), raw) in enumerate(zip(FIELDS, lines[2:]), 3):
        prefix = f"{key}: "
        if not raw.startswith(prefix) or not raw[len(prefix):].strip():
            raise ArrayError(f"{path}:{number}: expected '{key}: ...'")
        values[key] = raw[len(prefix):]
    for key, expected in (("cell", CELL), ("per cell", PER_CELL)):
        if values[key] != expected:
            raise ArrayError(f"{path}: {key} is {values[key]!r}, expected {expected!r}")
    if not re.fullmatch(r"[0-9a-f]{64}", values["layout sha256"]):
        raise ArrayError(f"{path}: layout sha256 {values['layout sha256']!r} is not a SHA-256")
    pitch = PITCH.fullmatch(values["pitch"])
    if not pitch:
        raise ArrayError(f"{path}: pitch {values['pitch']!r} does not parse")
    explanation = 2 + len(FIELDS) + 1
    if tuple(lines[explanation:explanation + len(EXPLANATION)]) != EXPLANATION:
        raise ArrayError(f"{path}:{explanation + 1}: the explanation differs from the generated one")

    table = explanation + len(EXPLANATION) + 1
    if lines[table] != TABLE_HEADER:
        raise ArrayError(f"{path}:{table + 1}: expected the table header {TABLE_HEADER!r}")
    resistance, capacitance = {}, {}
    for number, (line, raw) in enumerate(zip(LINES, lines[table + 1:]), table + 2):
        fields = raw.split()
        if len(fields) != 3 or fields[0] != line:
            raise ArrayError(f"{path}:{number}: expected '{line} R C'")
        resistance[line] = _positive(fields[1], path, number, f"R of {line}")
        capacitance[line] = _positive(fields[2], path, number, f"C of {line}") * 1e-15
    return ArrayModel(
        layout_hash=values["layout sha256"],
        placed_cell=values["array cell"],
        magic_version=values["magic"],
        pitch=(float(pitch.group(1)), float(pitch.group(2))),
        word_line_windows=values["word-line windows"],
        bit_line_windows=values["bit-line windows"],
        mirroring=values["placement"],
        resistance=resistance,
        capacitance=capacitance,
    )


def current(report_path=REPORT):
    """The committed model, refused when the kit's layout of the bit cell has changed since it was made."""
    model = read_report(report_path)
    digest = layout_hash()
    if model.layout_hash != digest:
        raise ArrayError(f"{report_path}: made from layout {model.layout_hash[:12]}, but the kit's "
                         f"{CELL}.mag is now {digest[:12]}; run python3 -m ixcor.array_model")
    check_placed_cell(model.placed_cell)
    return model


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ixcor.array_model",
                                     description="per-cell R and C of the bit cell's lines from a Magic extraction")
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--folder", type=Path, default=RUN_FOLDER)
    args = parser.parse_args(argv)
    try:
        start = time.monotonic()
        model = extract(args.folder)
        seconds = time.monotonic() - start
        write_report(model, args.report)
    except (ArrayError, OSError) as error:
        print(f"ixcor.array_model: {error}", file=sys.stderr)
        return 1
    print(f"ixcor.array_model: extraction took {seconds:.1f} s in {args.folder}, report {args.report}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
