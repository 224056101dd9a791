import re
import tomllib
from pathlib import Path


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


def arc_key(corner, pin, part="reset"):
    return f"arc:{corner}/{pin}/{part}"


def check_arcs(left_out, pending):
    """Problems where the tables left out of a written corner and the pending list disagree. `left_out`
    holds (corner, pin) for a left-out reset, or (corner, pin, part) with part reset or rise."""
    left_out = {entry if len(entry) == 3 else (*entry, "reset") for entry in left_out}
    problems = [f"the {part} of {pin} at {corner} is left out but {arc_key(corner, pin, part)} is not listed"
                for corner, pin, part in sorted(left_out) if arc_key(corner, pin, part) not in pending]
    for key in pending:
        match = re.fullmatch(r"arc:(\w+)/(dout[01])/(reset|rise)", key)
        if match and (match.group(1), match.group(2), match.group(3)) not in left_out:
            problems.append(f"{key} is listed but corners.toml does not leave that {match.group(3)} out")
    return problems
