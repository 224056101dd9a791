import math
import os
import re
import tomllib
from pathlib import Path

from . import decks
from .corners import CLOCK_KEYS, CORNERS, UsageError, corner_plan

_CORNER_HEADER = re.compile(r"^\s*\[\[\s*corner\s*\]\]\s*(#.*)?$")
_TABLE_HEADER = re.compile(r"""^\s*\[{1,2}\s*[\w."' -]+\s*\]{1,2}\s*(#.*)?$""")
_CLOCK_LINE = re.compile(r"""^(\s*)(clock|"clock"|'clock')\s*=""")


def committed_clock(plan, name):
    """The clock that corners.toml commits for a corner, which its decks and its Liberty take."""
    if name not in plan:
        raise UsageError(f"corners.toml: no [[corner]] {name}")
    clock = plan[name]["clock"]
    if clock is None:
        raise UsageError(f"corners.toml: [[corner]] {name} has no clock; "
                         f"run 'ixcor corner {name}' outside CI to measure it")
    return clock


# the first read's bit line needs 5.38 ns to run down at TT 1.8 V 25 C with the array's wire
LONG_LOW = 8.0


def table_timing(high, low, max_step=None):
    """The hardest legal start: a long low phase runs the first read's bit line down, then a high phase
    of `high` precharges, and the measured read has a low phase of `low`.

    The long low phase is LONG_LOW or `low`, whichever is longer. The read and write decks check that a
    bit line of the first read ran down to 10% of vdd within it; the macro model's read bench does not."""
    return decks.Timing(1.0, high, low, max_step, first_low=max(LONG_LOW, low))


def _number(value, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise UsageError(f"cannot write clock.{key} = {value!r}, which is not a finite number")
    return f"{value:.6g}"


def _string(value):
    if not isinstance(value, str):
        raise UsageError(f"cannot write clock.run = {value!r}, which is not a string")
    escaped = value.replace("\\", "\\\\").replace('"', '\\"')
    return '"' + "".join(f"\\u{ord(c):04x}" if ord(c) < 0x20 or ord(c) == 0x7f else c for c in escaped) + '"'


def clock_value(clock):
    """The inline table of a clock as corners.toml holds it."""
    if not isinstance(clock, dict) or set(clock) != set(CLOCK_KEYS):
        raise UsageError(f"cannot write the clock {clock!r}: it takes exactly the keys {', '.join(CLOCK_KEYS)}")
    numbers = ", ".join(f"{key} = {_number(clock[key], key)}" for key in ("high", "low", "time4"))
    port = clock["time4_port"]
    if isinstance(port, bool) or port not in (0, 1):
        raise UsageError(f"cannot write clock.time4_port = {port!r}, which is not port 0 or 1")
    return f"{{ {numbers}, time4_port = {port}, run = {_string(clock['run'])} }}"


def _comment_start(line):
    """Index of the comment on a TOML line, or None. A '#' inside a string starts no comment."""
    quote = None
    index = 0
    while index < len(line):
        char = line[index]
        if quote is None:
            if char == "#":
                return index
            if char in "\"'":
                quote = char
        elif char == "\\" and quote == '"':
            index += 1
        elif char == quote:
            quote = None
        index += 1
    return None


def _ending(line):
    return line[len(line.rstrip("\r\n")):]


def _block(lines, name, path):
    """First and last line index (exclusive) of the [[corner]] block of `name`."""
    headers = [number for number, line in enumerate(lines) if _TABLE_HEADER.match(line.rstrip("\r\n"))]
    for start, stop in zip(headers, headers[1:] + [len(lines)]):
        if not _CORNER_HEADER.match(lines[start].rstrip("\r\n")):
            continue
        try:
            body = tomllib.loads("".join(lines[start + 1:stop]))
        except tomllib.TOMLDecodeError as error:
            raise UsageError(f"{path}: a [[corner]] block does not read on its own, so its clock line "
                             f"cannot be placed ({error})") from error
        if body.get("name") == name:
            return start, stop
    raise UsageError(f"{path}: no [[corner]] {name}")


def with_clock(text, name, clock, path=CORNERS):
    """corners.toml text with the clock line of `name` replaced or added, and every other line kept."""
    plan = corner_plan(path, text)
    if name not in plan:
        raise UsageError(f"{path}: no [[corner]] {name}")
    value = clock_value(clock)

    lines = re.findall(r"[^\n]*\n|[^\n]+\Z", text)
    start, stop = _block(lines, name, path)
    found = [number for number in range(start + 1, stop) if _CLOCK_LINE.match(lines[number])]
    if len(found) > 1:
        raise UsageError(f"{path}: [[corner]] {name} has {len(found)} clock lines")
    if found:
        number = found[0]
        line = lines[number]
        indent = _CLOCK_LINE.match(line).group(1)
        body = line.rstrip("\r\n")
        comment = _comment_start(body)
        tail = "" if comment is None else body[len(body[:comment].rstrip()):]
        lines[number] = f"{indent}clock = {value}{tail}{_ending(line)}"
    else:
        keys = [number for number in range(start + 1, stop)
                if lines[number].strip() and not lines[number].lstrip().startswith("#")]
        after = keys[-1] if keys else start
        indent = lines[keys[0]][:len(lines[keys[0]]) - len(lines[keys[0]].lstrip())] if keys else ""
        ending = _ending(lines[after]) or _ending(lines[start]) or "\n"
        if not _ending(lines[after]):
            lines[after] += ending
        lines.insert(after + 1, f"{indent}clock = {value}{ending}")
    written = "".join(lines)

    # the rewrite must change this corner's clock and nothing else
    try:
        replanned = corner_plan(path, written)
    except UsageError as error:
        raise UsageError(f"cannot write the clock of {name}: {error}") from error
    expected = {key: dict(entry) for key, entry in plan.items()}
    expected[name]["clock"] = {key: float(_number(clock[key], key)) for key in ("high", "low", "time4")}
    expected[name]["clock"]["time4_port"] = clock["time4_port"]
    expected[name]["clock"]["run"] = clock["run"]
    if replanned != expected:
        raise UsageError(f"{path}: rewriting the clock of {name} would change other keys, so the file is left as it is")
    return written


def write_clock(path, name, clock):
    """Commit a measured clock to corners.toml in place. On any error the file is left untouched."""
    path = Path(path)
    try:
        text = path.read_bytes().decode("utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise UsageError(f"{path}: {error}") from error
    written = with_clock(text, name, clock, path)

    # the new text goes to a sibling first, so that a failed write cannot leave half a file
    partial = path.with_name(path.name + ".partial")
    try:
        partial.write_bytes(written.encode("utf-8"))
        os.replace(partial, path)
    except OSError as error:
        partial.unlink(missing_ok=True)
        raise UsageError(f"{path}: cannot write the clock of {name} ({error})") from error
    return corner_plan(path)[name]["clock"]
