import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .corners import Corner
from .header import THRESHOLD_KEYS, UNIT_KEYS, Header, Port, Template

DELAY_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_KINDS = ("rise_constraint", "fall_constraint")
CONSTRAINT_TYPES = (
    "setup_rising",
    "setup_falling",
    "hold_rising",
    "hold_falling",
    "recovery_rising",
    "recovery_falling",
    "removal_rising",
    "removal_falling",
    "min_pulse_width",
    "minimum_period",
)
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")


class LibertyError(ValueError):
    pass


@dataclass(kw_only=True)
class Arc:
    """One timing group; tables are 2-D arrays in the library time unit, rows along index_1."""

    pin: str
    related_pin: str
    timing_type: str
    template: str
    timing_sense: str | None = None
    index_1: list[float] = field(default_factory=list)
    index_2: list[float] = field(default_factory=list)
    cell_rise: np.ndarray | None = None
    cell_fall: np.ndarray | None = None
    rise_transition: np.ndarray | None = None
    fall_transition: np.ndarray | None = None
    rise_constraint: np.ndarray | None = None
    fall_constraint: np.ndarray | None = None

    def tables(self) -> dict[str, np.ndarray]:
        kinds = DELAY_KINDS + CONSTRAINT_KINDS
        return {kind: getattr(self, kind) for kind in kinds if getattr(self, kind) is not None}


@dataclass(kw_only=True)
class CellFigures:
    """Measured figures of one corner: capacitance and max_capacitance in pF by pin or bus name."""

    run_id: str
    capacitance: dict[str, float]
    arcs: list[Arc] = field(default_factory=list)
    max_capacitance: dict[str, float] = field(default_factory=dict)


def library_name(header: Header, corner: Corner) -> str:
    return f"{header.cell.name}_{corner.name}_lib"


def _number(value, digits=6) -> str:
    value = float(value)
    if not math.isfinite(value):
        raise LibertyError(f"cannot write the non-finite number {value}")
    text = f"{value:.{digits}g}"
    return "0" if text == "-0" else text


def _same_index(first, second) -> bool:
    return len(first) == len(second) and bool(np.allclose(first, second, rtol=1e-9, atol=0))


def _row(values, digits=6) -> str:
    return '"' + ", ".join(_number(value, digits) for value in values) + '"'


def _unit(key: str, unit: tuple) -> str:
    scale, name = unit
    if key == "capacitive_load_unit":
        return f"capacitive_load_unit ({_number(scale, 12)}, {name.lower()});"
    return f'{key} : "{_number(scale, 12)}{name}";'


class _Text:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text=""):
        self.lines.append("  " * self.depth + text if text else "")

    def open(self, head):
        self.line(head + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, kind, template, values, index_1, index_2):
        self.open(f"{kind} ({template})")
        if index_1:
            self.line(f"index_1 ({_row(index_1, 12)});")
        if index_2:
            self.line(f"index_2 ({_row(index_2, 12)});")
        rows = [_row(row) for row in values]
        if len(rows) == 1:
            self.line(f"values ({rows[0]});")
        else:
            self.line(f"values ({rows[0]}, \\")
            for row in rows[1:-1]:
                self.line(f"        {row}, \\")
            self.line(f"        {rows[-1]});")
        self.close()

    def text(self):
        return "\n".join(self.lines) + "\n"


class _Writer:
    def __init__(self, path, header, corner, figures, templates):
        self.path = Path(path)
        self.header = header
        self.corner = corner
        self.figures = figures
        self.templates = dict(header.templates)
        self.templates.update(templates or {})
        self.ports = {port.name: port for port in header.cell.ports}

    def fail(self, message):
        raise LibertyError(f"{self.path}: {message}")

    def check_units(self):
        for key, wanted in (("time_unit", "ns"), ("capacitive_load_unit", "pf")):
            scale, name = self.header.units[key]
            if scale != 1 or name.lower() != wanted:
                self.fail(f"figures are in ns and pF, but {self.header.path} has {key} {scale}{name}")

    def check_figures(self):
        self.check_units()
        run_id = self.figures.run_id
        if not isinstance(run_id, str) or not run_id.strip() or any(c in run_id for c in '"\\\n'):
            self.fail(f"unusable run id {run_id!r}")

        for name, value in self.figures.capacitance.items():
            port = self.ports.get(name)
            if port is None or port.direction != "input":
                self.fail(f"capacitance given for {name}, which is not an input of {self.header.cell.name}")
            self.check_positive(f"capacitance of {name}", value)
        for port in self.header.cell.ports:
            if port.direction == "input" and port.name not in self.figures.capacitance:
                self.fail(f"no capacitance for input {port.name}")
        for name, value in self.figures.max_capacitance.items():
            port = self.ports.get(name)
            if port is None or port.direction != "output":
                self.fail(f"max_capacitance given for {name}, which is not an output of {self.header.cell.name}")
            self.check_positive(f"max_capacitance of {name}", value)

        seen = set()
        prepared = []
        for arc in self.figures.arcs:
            prepared.append(self.prepare(arc, seen))
        return prepared

    def check_positive(self, what, value):
        try:
            number = float(value)
        except (TypeError, ValueError):
            self.fail(f"garbled {what}: {value!r}")
        if not (math.isfinite(number) and number > 0):
            self.fail(f"{what} must be a positive number, got {value!r}")

    def prepare(self, arc: Arc, seen):
        label = f"arc {arc.pin} from {arc.related_pin} ({arc.timing_type})"
        if arc.pin not in self.ports:
            self.fail(f"{label}: {arc.pin} is not a pin of {self.header.cell.name}")
        if arc.related_pin not in self.ports:
            self.fail(f"{label}: related pin {arc.related_pin} is not a pin of {self.header.cell.name}")
        if arc.timing_sense is not None and arc.timing_sense not in TIMING_SENSES:
            self.fail(f"{label}: unknown timing_sense {arc.timing_sense!r}")

        tables = arc.tables()
        if not tables:
            self.fail(f"{label}: no table")
        allowed = CONSTRAINT_KINDS if arc.timing_type in CONSTRAINT_TYPES else DELAY_KINDS
        for delay, transition in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
            if (delay in tables) != (transition in tables):
                self.fail(f"{label}: {delay} and {transition} must come together")
        for kind in tables:
            if kind not in allowed:
                self.fail(f"{label}: {kind} does not belong in a {arc.timing_type} group")
            key = (arc.pin, arc.related_pin, arc.timing_type, kind)
            if key in seen:
                self.fail(f"{label}: {kind} given twice")
            seen.add(key)

        if arc.template == "scalar":
            if arc.index_1 or arc.index_2:
                self.fail(f"{label}: a scalar table takes no index")
            index_1, index_2, shape = [], [], (1, 1)
        else:
            template = self.templates.get(arc.template)
            if template is None:
                self.fail(f"{label}: unknown template {arc.template}")
            index_1 = [float(value) for value in arc.index_1] or list(template.index_1)
            index_2 = [float(value) for value in arc.index_2] or list(template.index_2)
            for name, index in (("index_1", index_1), ("index_2", index_2)):
                if any(not math.isfinite(value) for value in index) or any(np.diff(index) <= 0):
                    self.fail(f"{label}: {name} must be finite and increasing")
            shape = (len(index_1), len(index_2)) if template.variable_2 is not None else (1, len(index_1))
            if _same_index(index_1, template.index_1):
                index_1 = []
            if _same_index(index_2, template.index_2):
                index_2 = []

        arrays = {}
        for kind, values in tables.items():
            array = np.atleast_2d(np.asarray(values, dtype=float))
            if array.shape != shape:
                self.fail(f"{label}: {kind} has shape {array.shape}, the index gives {shape}")
            if not np.all(np.isfinite(array)):
                self.fail(f"{label}: {kind} holds a non-finite value")
            arrays[kind] = array
        return arc, arrays, index_1, index_2

    def power_pins(self):
        pins = self.header.cell.pg_pins
        power = [name for name, (_, kind) in pins.items() if kind == "primary_power"]
        ground = [name for name, (_, kind) in pins.items() if kind == "primary_ground"]
        if len(power) != 1 or len(ground) != 1:
            self.fail(f"{self.header.path} must give one primary_power and one primary_ground pg_pin")
        return power[0], ground[0]

    def comment(self):
        text = f"written by ixcor from ngspice runs, run {self.figures.run_id}"
        if self.corner.extrapolated:
            text += f", {_number(self.corner.temp)} C lies outside the -40 to 125 C range of the device models"
        return text

    def library(self, out: _Text, arcs):
        header = self.header
        corner = self.corner
        out.open(f"library ({library_name(header, corner)})")
        out.line(f'comment : "{self.comment()}";')
        out.line(f"delay_model : {header.delay_model};")
        for key in UNIT_KEYS:
            out.line(_unit(key, header.units[key]))
        out.line()

        for key in THRESHOLD_KEYS:
            out.line(f"{key} : {_number(header.thresholds[key], 12)};")
        if header.slew_derate != 1.0:
            out.line(f"slew_derate_from_library : {_number(header.slew_derate, 12)};")
        out.line()

        out.line("nom_process : 1;")
        out.line(f"nom_voltage : {_number(corner.vdd, 12)};")
        out.line(f"nom_temperature : {_number(corner.temp, 12)};")
        for key, value in header.defaults.items():
            out.line(f"{key} : {value if isinstance(value, str) else _number(value, 12)};")
        out.line()

        out.open(f"operating_conditions ({corner.name})")
        out.line("process : 1;")
        out.line(f"voltage : {_number(corner.vdd, 12)};")
        out.line(f"temperature : {_number(corner.temp, 12)};")
        out.close()
        out.line(f"default_operating_conditions : {corner.name};")
        levels = {}
        for voltage_name, kind in header.cell.pg_pins.values():
            if kind.endswith("_power"):
                levels[voltage_name] = corner.vdd
            elif kind.endswith("_ground"):
                levels[voltage_name] = 0.0
            else:
                self.fail(f"pg_type {kind} of {voltage_name} is neither a power nor a ground")
        for voltage_name, level in levels.items():
            out.line(f"voltage_map ({voltage_name}, {_number(level, 12)});")
        out.line()

        for name, template in self.templates.items():
            out.open(f"lu_table_template ({name})")
            out.line(f"variable_1 : {template.variable_1};")
            if template.variable_2 is not None:
                out.line(f"variable_2 : {template.variable_2};")
            out.line(f"index_1 ({_row(template.index_1, 12)});")
            if template.variable_2 is not None:
                out.line(f"index_2 ({_row(template.index_2, 12)});")
            out.close()
        for name, (width, bit_from, bit_to) in header.types.items():
            out.open(f"type ({name})")
            out.line("base_type : array;")
            out.line("data_type : bit;")
            out.line(f"bit_width : {width};")
            out.line(f"bit_from : {bit_from};")
            out.line(f"bit_to : {bit_to};")
            out.close()
        out.line()

        self.cell(out, arcs)
        out.close()

    def cell(self, out: _Text, arcs):
        cell = self.header.cell
        power, ground = self.power_pins()
        out.open(f"cell ({cell.name})")
        out.line(f"area : {_number(cell.area, 12)};")
        for key, value in cell.flags.items():
            if value:
                out.line(f"{key} : true;")
        out.open("memory ()")
        out.line(f"type : {cell.memory['type']};")
        out.line(f"address_width : {cell.memory['address_width']};")
        out.line(f"word_width : {cell.memory['word_width']};")
        out.close()
        for name, (voltage_name, kind) in cell.pg_pins.items():
            out.open(f"pg_pin ({name})")
            out.line(f"voltage_name : {voltage_name};")
            out.line(f"pg_type : {kind};")
            out.close()

        for port in cell.ports:
            port_arcs = [item for item in arcs if item[0].pin == port.name]
            self.port(out, port, port_arcs, power, ground)
        out.close()

    def port(self, out: _Text, port: Port, arcs, power, ground):
        out.line()
        out.open(f"{'bus' if port.is_bus else 'pin'} ({port.name})")
        if port.is_bus:
            out.line(f"bus_type : {port.bus_type};")
        out.line(f"direction : {port.direction};")
        if port.clock:
            out.line("clock : true;")
        out.line(f"related_power_pin : {power};")
        out.line(f"related_ground_pin : {ground};")
        if port.name in self.figures.capacitance:
            out.line(f"capacitance : {_number(self.figures.capacitance[port.name])};")
        if port.name in self.figures.max_capacitance:
            out.line(f"max_capacitance : {_number(self.figures.max_capacitance[port.name])};")
        if port.max_transition is not None:
            out.line(f"max_transition : {_number(port.max_transition, 12)};")
        for kind, attributes in (("memory_read", port.memory_read), ("memory_write", port.memory_write)):
            if attributes:
                out.open(f"{kind} ()")
                for key, value in attributes.items():
                    out.line(f"{key} : {value};")
                out.close()

        if arcs and port.is_bus:
            _, bit_from, bit_to = self.header.types[port.bus_type]
            out.open(f"pin ({port.name}[{bit_from}:{bit_to}])")
        for arc, tables, index_1, index_2 in arcs:
            out.open("timing ()")
            out.line(f'related_pin : "{arc.related_pin}";')
            out.line(f"timing_type : {arc.timing_type};")
            if arc.timing_sense is not None:
                out.line(f"timing_sense : {arc.timing_sense};")
            for kind, values in tables.items():
                out.table(kind, arc.template, values, index_1, index_2)
            out.close()
        if arcs and port.is_bus:
            out.close()
        out.close()


def write_library(path, header: Header, corner: Corner, cell_figures: CellFigures,
                  templates: dict[str, Template] | None = None) -> Path:
    """Write one corner's Liberty; templates adds or replaces lu_table_templates of the header."""
    writer = _Writer(path, header, corner, cell_figures, templates)
    arcs = writer.check_figures()
    out = _Text()
    writer.library(out, arcs)
    target = Path(path)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(out.text())
    return target
