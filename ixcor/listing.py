import re
import tomllib
from pathlib import Path

from liberty.parser import parse_liberty

from .header import HeaderError, plain_text, read_header


class ListingError(Exception):
    pass


_ROW = re.compile(r"^(\S+)\s+(\S.*)$")


def read_pending(path):
    """Rows of the pending list as key -> reason; every row needs a reason."""
    rows = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ListingError(f"{path}: {error.strerror}") from error
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = _ROW.match(line)
        if not match:
            raise ListingError(f"{path}:{number}: a row needs a key and a reason: {line!r}")
        key, reason = match.groups()
        if key in rows:
            raise ListingError(f"{path}:{number}: {key} is listed twice")
        rows[key] = reason.strip()
    return rows


def configured_corners(path):
    """Corners that the sign-off configuration names, each with its Liberty paths."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ListingError(f"{path}: {error}") from error
    corners = {}
    for entry in data.get("corner", []):
        if "name" not in entry:
            raise ListingError(f"{path}: a [[corner]] has no name")
        corners[entry["name"]] = entry.get("lib", [])
    return corners


def left_out_key(corner):
    return f"corner:{corner}/present"


def check(statuses, pending, configured):
    """Problems where a corner's outcome disagrees with the configuration or the pending list.

    `statuses` maps each characterised corner to True when its Liberty is written. A corner that is left out
    keeps its [[corner]] without lib, so that signoff notes it."""
    problems = []
    for corner, written in sorted(statuses.items()):
        listed = left_out_key(corner) in pending
        named = corner in configured
        if written and listed:
            problems.append(f"{corner} is written but {left_out_key(corner)} is still listed")
        if written and not configured.get(corner):
            problems.append(f"{corner} is written but signoff/ixcor.toml has no [[corner]] with its lib")
        if not written and configured.get(corner):
            problems.append(f"{corner} is left out but signoff/ixcor.toml still gives it a lib")
        if not written and not named:
            problems.append(f"{corner} is left out but signoff/ixcor.toml has no [[corner]] for it without lib")
        if not written and not listed:
            problems.append(f"{corner} is left out but {left_out_key(corner)} is not listed")
    for key in pending:
        match = re.fullmatch(r"corner:(\w+)/present", key)
        if match and match.group(1) not in statuses:
            problems.append(f"{key} is listed but {match.group(1)} was not characterised")
    for corner in configured:
        if corner not in statuses:
            problems.append(f"signoff/ixcor.toml names {corner}, which was not characterised")
    return problems


def _pins(header):
    pins = {}
    for port in header.cell.ports:
        kind = f"a bus of {header.types[port.bus_type][0]} bits" if port.is_bus else "a pin"
        pins[port.name] = f"{kind}, {port.direction}" + (", a clock" if port.clock else "")
    return pins


def _stated(group, key, where, path):
    values = group.get_attributes(key)
    if len(values) != 1:
        raise HeaderError(path, f"{where}.{key}", "missing" if not values else "repeated")
    try:
        return float(plain_text(values[0]))
    except ValueError:
        raise HeaderError(path, f"{where}.{key}", "garbled") from None


def _conditions(path, power):
    """Supplies and temperatures that a Liberty states, as (what, value, 'supply' or 'temperature')."""
    library = parse_liberty(Path(path).read_text())
    names = library.get_attributes("default_operating_conditions")
    if len(names) != 1:
        raise HeaderError(path, "library.default_operating_conditions", "missing" if not names else "repeated")
    name = plain_text(names[0])
    groups = [group for group in library.get_groups("operating_conditions")
              if group.args and plain_text(group.args[0]) == name]
    if len(groups) != 1:
        raise HeaderError(path, f"operating_conditions({name})", "missing" if not groups else "repeated")
    where = f"operating_conditions({name})"
    stated = [(f"{where}.voltage", _stated(groups[0], "voltage", where, path), "supply"),
              (f"{where}.temperature", _stated(groups[0], "temperature", where, path), "temperature")]

    maps = [entry for entry in library.get_attributes("voltage_map")
            if isinstance(entry, list) and entry and plain_text(entry[0]) == power]
    if len(maps) != 1 or len(maps[0]) != 2:
        raise HeaderError(path, f"voltage_map({power})", "missing" if not maps else "garbled")
    try:
        stated.append((f"voltage_map({power})", float(plain_text(maps[0][1])), "supply"))
    except ValueError:
        raise HeaderError(path, f"voltage_map({power})", "garbled") from None
    return stated


def liberty_problems(path, corner, shipped):
    """Problems of a corner's committed Liberty, each naming the file.

    The file must read as a Liberty, hold the shipped cell (`shipped`, the shipped Liberty's header) with the
    shipped pins, and state the corner's supply and temperature."""
    try:
        library = read_header(path)
        powers = [name for name, kind in library.cell.pg_pins.values() if kind == "primary_power"]
        if len(powers) != 1:
            raise HeaderError(path, f"cell({library.cell.name}) primary_power pg_pin",
                              "missing" if not powers else "repeated")
        stated = _conditions(path, powers[0])
    except HeaderError as error:
        return [str(error)]
    if library.cell.name != shipped.cell.name:
        return [f"{path}: holds cell {library.cell.name}, not {shipped.cell.name}"]

    problems = []
    ours, theirs = _pins(library), _pins(shipped)
    for name in theirs:
        if name not in ours:
            problems.append(f"{path}: has no pin {name}")
        elif ours[name] != theirs[name]:
            problems.append(f"{path}: {name} is {ours[name]}, the shipped cell's is {theirs[name]}")
    problems += [f"{path}: has pin {name}, which the shipped cell does not" for name in ours if name not in theirs]
    if library.cell.pg_pins != shipped.cell.pg_pins:
        problems.append(f"{path}: power pins {library.cell.pg_pins}, the shipped cell's are {shipped.cell.pg_pins}")

    stated += [("nom_voltage", library.nom_voltage, "supply"), ("nom_temperature", library.nom_temperature,
                                                                "temperature")]
    for what, value, quantity in stated:
        expected = corner.vdd if quantity == "supply" else corner.temp
        if value != expected:
            unit = "V" if quantity == "supply" else "C"
            problems.append(f"{path}: {what} is {value:g} {unit}, not the {quantity} of {corner.name}, "
                            f"{expected:g} {unit}")
    return problems


def arc_key(corner, pin, part="reset"):
    return f"arc:{corner}/{pin}/{part}"


def check_arcs(left_out, pending):
    """Problems where the tables left out of a written corner and the pending list disagree. `left_out`
    holds (corner, pin, part) with part reset or rise."""
    problems = [f"the {part} of {pin} at {corner} is left out but {arc_key(corner, pin, part)} is not listed"
                for corner, pin, part in sorted(left_out) if arc_key(corner, pin, part) not in pending]
    for key in pending:
        match = re.fullmatch(r"arc:(\w+)/(dout[01])/(reset|rise)", key)
        if match and (match.group(1), match.group(2), match.group(3)) not in left_out:
            problems.append(f"{key} is listed but corners.toml does not leave that {match.group(3)} out")
    return problems


def start_key(corner):
    return f"start:{corner}"


def check_start(corner, slower_ps, pending):
    """Whether the clock check's finding that a long high phase reads slower than the table's start and the
    pending list agree: a finding that is listed leaves no problem, a listed corner without it does."""
    key = start_key(corner)
    if slower_ps is None:
        return [f"{key} is listed but the read after a long high phase is not slower"] if key in pending else []
    if key not in pending:
        return [f"the read after a long high phase is {slower_ps:.2f} ps slower than the table's start at {corner} "
                f"and {key} is not listed"]
    return []
