import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group

UNIT_KEYS = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "resistance_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "capacitive_load_unit",
)

UNIT_NAMES = {
    "time_unit": ("s", "ms", "us", "ns", "ps", "fs"),
    "voltage_unit": ("V", "mV", "uV"),
    "current_unit": ("A", "mA", "uA", "nA", "pA"),
    "resistance_unit": ("ohm", "kohm", "Mohm"),
    "pulling_resistance_unit": ("ohm", "kohm", "Mohm"),
    "leakage_power_unit": ("W", "mW", "uW", "nW", "pW", "fW"),
    "capacitive_load_unit": ("pf", "ff"),
}

THRESHOLD_KEYS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)

TABLE_KINDS = (
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
    "rise_constraint",
    "fall_constraint",
)

CELL_FLAGS = ("interface_timing", "dont_use", "dont_touch", "map_only")


class HeaderError(Exception):
    def __init__(self, path, key, problem="missing"):
        self.path = str(path)
        self.key = key
        self.problem = problem
        super().__init__(f"{self.path}: {problem} {key}")


@dataclass(frozen=True)
class Template:
    variable_1: str
    variable_2: str | None
    index_1: list[float]
    index_2: list[float]


@dataclass
class Timing:
    related_pin: str
    timing_type: str
    timing_sense: str | None
    tables: dict[str, np.ndarray]
    table_templates: dict[str, str]
    indexes: dict[str, tuple[list[float], list[float]]]

    @property
    def kinds(self) -> tuple[str, ...]:
        return tuple(self.tables)


@dataclass
class Port:
    """A bus or a single pin of the cell, as shipped."""

    name: str
    is_bus: bool
    direction: str
    bus_type: str | None = None
    clock: bool = False
    max_transition: float | None = None
    memory_read: dict[str, str] | None = None
    memory_write: dict[str, str] | None = None
    timings: list[Timing] = field(default_factory=list)


@dataclass
class Cell:
    name: str
    area: float
    memory: dict[str, int | str]
    pg_pins: dict[str, tuple[str, str]]
    ports: list[Port]
    flags: dict[str, bool]

    def port(self, name: str) -> Port:
        for port in self.ports:
            if port.name == name:
                return port
        raise KeyError(f"cell {self.name} has no pin or bus {name!r}")


@dataclass
class ShippedTable:
    timing_type: str
    values: np.ndarray
    index_1: list[float]
    index_2: list[float]


@dataclass
class Header:
    path: Path
    library_name: str
    delay_model: str
    units: dict[str, tuple[int | float, str]]
    thresholds: dict[str, float]
    slew_derate: float
    templates: dict[str, Template]
    default_max_transition: float
    nom_voltage: float
    nom_temperature: float
    nom_process: float | None
    defaults: dict[str, float | str]
    types: dict[str, tuple[int, int, int]]
    cell: Cell

    def shipped_table(self, pin: str, related_pin: str, kind: str, timing_type: str | None = None) -> ShippedTable:
        return shipped_table(self, pin, related_pin, kind, timing_type)


def plain_text(value) -> str:
    if isinstance(value, EscapedString):
        return str(value.value)
    return str(value)


class _Reader:
    def __init__(self, path: Path):
        self.path = path

    def fail(self, key, problem="missing"):
        raise HeaderError(self.path, key, problem)

    def get(self, group: Group, key: str, where: str, required=True):
        values = group.get_attributes(key)
        if not values:
            if required:
                self.fail(f"{where}.{key}")
            return None
        if len(values) > 1:
            self.fail(f"{where}.{key}", "repeated")
        return values[0]

    def number(self, group, key, where, required=True):
        value = self.get(group, key, where, required)
        if value is None:
            return None
        try:
            return float(plain_text(value))
        except ValueError:
            self.fail(f"{where}.{key}", "garbled")

    def integer(self, group, key, where):
        value = self.number(group, key, where)
        if not math.isfinite(value) or value != int(value):
            self.fail(f"{where}.{key}", "garbled")
        return int(value)

    def text(self, group, key, where, required=True):
        value = self.get(group, key, where, required)
        return None if value is None else plain_text(value)

    def flag(self, group, key, where):
        value = self.text(group, key, where, required=False)
        if value is None:
            return False
        if value not in ("true", "false"):
            self.fail(f"{where}.{key}", "garbled")
        return value == "true"

    def unit(self, group, key):
        value = self.get(group, key, "library")
        if isinstance(value, list):
            if len(value) != 2:
                self.fail(f"library.{key}", "garbled")
            number, name = plain_text(value[0]), plain_text(value[1])
        else:
            match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([A-Za-z]+)\s*", plain_text(value))
            if match is None:
                self.fail(f"library.{key}", "garbled")
            number, name = match.groups()
        if name.lower() not in (allowed.lower() for allowed in UNIT_NAMES[key]):
            self.fail(f"library.{key}", "garbled")
        try:
            scale = float(number)
        except ValueError:
            self.fail(f"library.{key}", "garbled")
        if scale <= 0:
            self.fail(f"library.{key}", "garbled")
        return (int(scale) if scale == int(scale) else scale, name)

    def index(self, group, key, where):
        value = self.get(group, key, where)
        items = value if isinstance(value, list) else [value]
        try:
            return [float(part) for item in items for part in plain_text(item).split(",") if part.strip()]
        except ValueError:
            self.fail(f"{where}.{key}", "garbled")

    def template(self, group, where):
        variable_1 = self.text(group, "variable_1", where)
        variable_2 = self.text(group, "variable_2", where, required=False)
        index_1 = self.index(group, "index_1", where)
        index_2 = self.index(group, "index_2", where) if variable_2 is not None else []
        return Template(variable_1, variable_2, index_1, index_2)

    def table(self, group, templates, where):
        if not group.args:
            self.fail(f"{where}.template")
        template_name = plain_text(group.args[0])
        if "values" not in group:
            self.fail(f"{where}.values")
        try:
            values = np.atleast_2d(np.asarray(group.get_array("values"), dtype=float))
        except (TypeError, ValueError, AttributeError):
            self.fail(f"{where}.values", "garbled")
        if template_name == "scalar":
            if values.shape != (1, 1):
                self.fail(f"{where}.values", "misshapen")
            return template_name, values, ([], [])
        template = templates.get(template_name)
        if template is None:
            self.fail(f"lu_table_template({template_name}) for {where}")
        index_1 = self.index(group, "index_1", where) if "index_1" in group else list(template.index_1)
        index_2 = self.index(group, "index_2", where) if "index_2" in group else list(template.index_2)
        expected = (len(index_1), len(index_2)) if template.variable_2 is not None else (1, len(index_1))
        if values.shape != expected:
            self.fail(f"{where}.values", "misshapen")
        return template_name, values, (index_1, index_2)

    def timing(self, group, templates, where):
        tables = {}
        names = {}
        indexes = {}
        for sub in group.groups:
            if sub.group_name in TABLE_KINDS:
                kind = sub.group_name
                if kind in tables:
                    self.fail(f"{where}.{kind}", "repeated")
                names[kind], tables[kind], indexes[kind] = self.table(sub, templates, f"{where}.{kind}")
        return Timing(
            related_pin=self.text(group, "related_pin", where),
            timing_type=self.text(group, "timing_type", where),
            timing_sense=self.text(group, "timing_sense", where, required=False),
            tables=tables,
            table_templates=names,
            indexes=indexes,
        )

    def memory_access(self, group, kind, where):
        found = group.get_groups(kind)
        if not found:
            return None
        if len(found) > 1:
            self.fail(f"{where}.{kind}", "repeated")
        attributes = {attribute.name: plain_text(attribute.value) for attribute in found[0].attributes}
        if "address" not in attributes:
            self.fail(f"{where}.{kind}.address")
        return attributes

    def port(self, group, types, templates, where):
        name = plain_text(group.args[0]) if group.args else self.fail(f"{where}.{group.group_name} name")
        where = f"{where}.{group.group_name}({name})"
        is_bus = group.group_name == "bus"
        bus_type = self.text(group, "bus_type", where) if is_bus else None
        if is_bus and bus_type not in types:
            self.fail(f"type({bus_type}) for {where}")
        direction = self.text(group, "direction", where)
        if direction not in ("input", "output", "inout", "internal"):
            self.fail(f"{where}.direction", "garbled")
        timings = [self.timing(sub, templates, f"{where}.timing") for sub in group.get_groups("timing")]
        if is_bus:
            for bit in group.get_groups("pin"):
                bit_where = f"{where}.pin({plain_text(bit.args[0]) if bit.args else ''})"
                timings += [self.timing(sub, templates, f"{bit_where}.timing") for sub in bit.get_groups("timing")]
        return Port(
            name=name,
            is_bus=is_bus,
            direction=direction,
            bus_type=bus_type,
            clock=self.flag(group, "clock", where),
            max_transition=self.number(group, "max_transition", where, required=False),
            memory_read=self.memory_access(group, "memory_read", where),
            memory_write=self.memory_access(group, "memory_write", where),
            timings=timings,
        )

    def cell(self, library, types, templates):
        cells = library.get_groups("cell")
        if not cells:
            self.fail("library.cell")
        if len(cells) > 1:
            self.fail("library.cell", "more than one")
        group = cells[0]
        if not group.args:
            self.fail("cell name")
        name = plain_text(group.args[0])
        where = f"cell({name})"

        memories = group.get_groups("memory")
        if len(memories) != 1:
            self.fail(f"{where}.memory", "missing" if not memories else "repeated")
        memory = {
            "type": self.text(memories[0], "type", f"{where}.memory"),
            "address_width": self.integer(memories[0], "address_width", f"{where}.memory"),
            "word_width": self.integer(memories[0], "word_width", f"{where}.memory"),
        }

        pg_pins = {}
        for pg in group.get_groups("pg_pin"):
            pg_name = plain_text(pg.args[0]) if pg.args else self.fail(f"{where}.pg_pin name")
            pg_where = f"{where}.pg_pin({pg_name})"
            pg_pins[pg_name] = (self.text(pg, "voltage_name", pg_where), self.text(pg, "pg_type", pg_where))
        if not pg_pins:
            self.fail(f"{where}.pg_pin")

        ports = [self.port(sub, types, templates, where) for sub in group.groups if sub.group_name in ("bus", "pin")]
        if not ports:
            self.fail(f"{where}.pin")

        return Cell(
            name=name,
            area=self.number(group, "area", where),
            memory=memory,
            pg_pins=pg_pins,
            ports=ports,
            flags={key: self.flag(group, key, where) for key in CELL_FLAGS},
        )

    def read(self) -> Header:
        try:
            text = self.path.read_text()
        except OSError as error:
            raise HeaderError(self.path, "file", f"cannot read ({error.strerror})") from error
        try:
            library = parse_liberty(text)
        except Exception as error:
            raise HeaderError(self.path, "Liberty syntax", f"garbled ({type(error).__name__})") from error
        if library.group_name != "library" or not library.args:
            self.fail("library name")

        types = {}
        for group in library.get_groups("type"):
            type_name = plain_text(group.args[0]) if group.args else self.fail("type name")
            where = f"type({type_name})"
            types[type_name] = (
                self.integer(group, "bit_width", where),
                self.integer(group, "bit_from", where),
                self.integer(group, "bit_to", where),
            )

        templates = {}
        for group in library.get_groups("lu_table_template"):
            template_name = plain_text(group.args[0]) if group.args else self.fail("lu_table_template name")
            templates[template_name] = self.template(group, f"lu_table_template({template_name})")

        defaults = {}
        for attribute in library.attributes:
            if attribute.name.startswith("default_") and attribute.name != "default_operating_conditions":
                try:
                    defaults[attribute.name] = float(plain_text(attribute.value))
                except ValueError:
                    defaults[attribute.name] = plain_text(attribute.value)

        slew_derate = self.number(library, "slew_derate_from_library", "library", required=False)
        return Header(
            path=self.path,
            library_name=plain_text(library.args[0]),
            delay_model=self.text(library, "delay_model", "library", required=False) or "table_lookup",
            units={key: self.unit(library, key) for key in UNIT_KEYS},
            thresholds={key: self.number(library, key, "library") for key in THRESHOLD_KEYS},
            slew_derate=1.0 if slew_derate is None else slew_derate,
            templates=templates,
            default_max_transition=self.number(library, "default_max_transition", "library"),
            nom_voltage=self.number(library, "nom_voltage", "library"),
            nom_temperature=self.number(library, "nom_temperature", "library"),
            nom_process=self.number(library, "nom_process", "library", required=False),
            defaults=defaults,
            types=types,
            cell=self.cell(library, types, templates),
        )


def read_header(path) -> Header:
    return _Reader(Path(path)).read()


def shipped_table(header: Header, pin: str, related_pin: str, kind: str, timing_type: str | None = None) -> ShippedTable:
    """The shipped table of one arc, preferring the group on timing_type when there are several."""
    key = f"{pin} from {related_pin} {kind}"
    try:
        port = header.cell.port(pin)
    except KeyError:
        raise HeaderError(header.path, f"pin {pin}") from None
    found = [timing for timing in port.timings if timing.related_pin == related_pin and kind in timing.tables]
    if not found:
        raise HeaderError(header.path, f"table {key}")
    matching = [timing for timing in found if timing.timing_type == timing_type]
    if len(matching) == 1:
        chosen = matching[0]
    elif len(found) == 1:
        chosen = found[0]
    else:
        raise HeaderError(header.path, f"table {key}", "more than one")

    index_1, index_2 = chosen.indexes[kind]
    return ShippedTable(chosen.timing_type, chosen.tables[kind], list(index_1), list(index_2))
