from __future__ import annotations

import os
from dataclasses import dataclass, field

import numpy as np

_LINE_LIMIT = 65536
_PLAIN_FLAGS = {"forward", "log", "padded"}


class RawError(Exception):
    pass


@dataclass
class _Header:
    title: str = ""
    date: str = ""
    command: str = ""
    plotname: str = ""
    flags: str = ""
    variable_count: int | None = None
    point_count: int | None = None
    names: list[str] = field(default_factory=list)
    kinds: list[str] = field(default_factory=list)
    data_offset: int = 0
    value_bytes: int = 8


class Raw:
    """One real transient plot of an ngspice binary raw file."""

    def __init__(self, path: str, header: _Header):
        self.path = path
        self.title = header.title
        self.date = header.date
        self.plotname = header.plotname
        self.flags = header.flags
        self.names = list(header.names)
        self.kinds = list(header.kinds)
        self.points = header.point_count
        self._columns = {}
        for number, name in enumerate(self.names):
            self._columns.setdefault(name, number)
        self._block = np.memmap(
            path,
            dtype="<f8",
            mode="r",
            offset=header.data_offset,
            shape=(self.points, len(self.names)),
        )

    def __repr__(self) -> str:
        return f"Raw({self.path!r}, {self.plotname!r}, {self.points} points, {len(self.names)} variables)"

    def __contains__(self, name: str) -> bool:
        return self._lookup(name) is not None

    def __getitem__(self, name: str) -> np.ndarray:
        column = self._lookup(name)
        if column is None:
            raise RawError(
                f"{self.path}: no variable {name!r} in plot {self.plotname!r}; "
                f"variables are {', '.join(self.names)}"
            )
        return np.array(self._block[:, column], dtype=np.float64)

    @property
    def time(self) -> np.ndarray:
        return self["time"]

    def _lookup(self, name: str) -> int | None:
        key = str(name).strip().lower()
        candidates = [key]
        if key.startswith("i(") and key.endswith(")"):
            candidates.append(key[2:-1] + "#branch")
        elif key.endswith("#branch"):
            candidates.append(f"i({key[:-len('#branch')]})")
        elif not key.startswith("v("):
            candidates.append(f"v({key})")
        for candidate in candidates:
            if candidate in self._columns:
                return self._columns[candidate]
        return None


def read_raw(path) -> Raw:
    """Read the first transient plot of an ngspice binary raw file."""
    path = os.fspath(path)
    try:
        size = os.path.getsize(path)
    except FileNotFoundError:
        raise RawError(f"{path}: raw file not found") from None
    except OSError as error:
        raise RawError(f"{path}: cannot read raw file ({error.strerror})") from None
    if size == 0:
        raise RawError(f"{path}: raw file is empty")

    plotnames = []
    with open(path, "rb") as stream:
        while stream.tell() < size:
            header = _read_header(stream, path)
            block_bytes = header.point_count * header.variable_count * header.value_bytes
            available = size - header.data_offset
            if _is_transient(header):
                if header.point_count == 0:
                    raise RawError(f"{path}: transient plot {header.plotname!r} has 0 points")
                if header.value_bytes != 8:
                    raise RawError(
                        f"{path}: transient plot {header.plotname!r} holds complex data "
                        f"(Flags: {header.flags}); only real data can be read"
                    )
                if available < block_bytes:
                    raise RawError(
                        f"{path}: short file, plot {header.plotname!r} needs {block_bytes} bytes "
                        f"for {header.point_count} points x {header.variable_count} variables "
                        f"but {available} remain"
                    )
                return Raw(path, header)
            plotnames.append(header.plotname)
            if available < block_bytes:
                raise RawError(
                    f"{path}: short file, plot {header.plotname!r} needs {block_bytes} bytes "
                    f"but {available} remain"
                )
            stream.seek(header.data_offset + block_bytes)

    found = ", ".join(repr(name) for name in plotnames) or "none"
    raise RawError(f"{path}: no transient plot in raw file (plots found: {found})")


def read_operating_point(path) -> dict[str, float]:
    """Node voltages of the operating point plot of an ngspice binary raw file, by node name."""
    path = os.fspath(path)
    try:
        size = os.path.getsize(path)
    except OSError as error:
        raise RawError(f"{path}: cannot read raw file ({error.strerror})") from None
    plotnames = []
    with open(path, "rb") as stream:
        while stream.tell() < size:
            header = _read_header(stream, path)
            block_bytes = header.point_count * header.variable_count * header.value_bytes
            if size - header.data_offset < block_bytes:
                raise RawError(f"{path}: short file, plot {header.plotname!r} needs {block_bytes} bytes")
            if header.plotname.lower().startswith("operating point"):
                if header.point_count != 1 or header.value_bytes != 8:
                    raise RawError(f"{path}: operating point plot with {header.point_count} points "
                                   f"of {header.value_bytes} bytes")
                values = np.fromfile(path, dtype="<f8", count=header.variable_count, offset=header.data_offset)
                return {name: float(value) for name, kind, value in zip(header.names, header.kinds, values)
                        if kind == "voltage"}
            plotnames.append(header.plotname)
            stream.seek(header.data_offset + block_bytes)
    found = ", ".join(repr(name) for name in plotnames) or "none"
    raise RawError(f"{path}: no operating point plot in raw file (plots found: {found})")


def _is_transient(header: _Header) -> bool:
    return header.plotname.lower().startswith("transient") and header.names[:1] == ["time"]


def _read_header(stream, path: str) -> _Header:
    header = _Header()
    start = stream.tell()
    in_variables = False
    seen_title = False

    while True:
        raw_line = stream.readline(_LINE_LIMIT)
        if not raw_line:
            raise RawError(f"{path}: header at byte {start} ends without a Binary: line")
        if len(raw_line) == _LINE_LIMIT and not raw_line.endswith(b"\n"):
            raise RawError(f"{path}: garbled header at byte {start}, line longer than {_LINE_LIMIT} bytes")
        line = raw_line.decode("utf-8", errors="replace").rstrip("\r\n")

        if not seen_title:
            if not line.startswith("Title:"):
                raise RawError(f"{path}: garbled header at byte {start}, expected 'Title:' but found {line[:40]!r}")
            seen_title = True

        if in_variables and line[:1] in (" ", "\t"):
            _add_variable(header, line, path)
            continue

        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{path}: garbled header line {line[:60]!r}")
        key = key.strip().lower()
        value = value.strip()
        in_variables = False

        if key == "title":
            header.title = value
        elif key == "date":
            header.date = value
        elif key == "command":
            header.command = value
        elif key == "plotname":
            header.plotname = value
        elif key == "flags":
            header.flags = value
            header.value_bytes = _value_bytes(value, path)
        elif key == "no. variables":
            header.variable_count = _count(value, "No. Variables", path)
        elif key == "no. points":
            header.point_count = _count(value, "No. Points", path)
        elif key == "variables":
            in_variables = True
            if value:
                _add_variable(header, value, path)
        elif key == "values":
            raise RawError(f"{path}: raw file is ASCII (Values: line); write it with filetype=binary")
        elif key == "binary":
            header.data_offset = stream.tell()
            _check_header(header, path)
            return header


def _add_variable(header: _Header, line: str, path: str) -> None:
    fields = line.split()
    if len(fields) < 3 or not fields[0].isdigit():
        raise RawError(f"{path}: garbled variable line {line.strip()!r}")
    if int(fields[0]) != len(header.names):
        raise RawError(
            f"{path}: variable {fields[1]!r} has index {fields[0]}, expected {len(header.names)}"
        )
    header.names.append(fields[1].lower())
    header.kinds.append(fields[2].lower())


def _value_bytes(flags: str, path: str) -> int:
    words = set(flags.lower().split())
    if not words - _PLAIN_FLAGS - {"real"} and "real" in words:
        return 8
    if not words - _PLAIN_FLAGS - {"complex"} and "complex" in words:
        return 16
    raise RawError(f"{path}: unknown flags {flags!r}; expected 'real'")


def _count(value: str, key: str, path: str) -> int:
    try:
        count = int(value)
    except ValueError:
        raise RawError(f"{path}: {key} is {value!r}, not a whole number") from None
    if count < 0:
        raise RawError(f"{path}: {key} is negative ({count})")
    return count


def _check_header(header: _Header, path: str) -> None:
    if not header.flags:
        raise RawError(f"{path}: plot {header.plotname!r} has no Flags line")
    if header.variable_count is None:
        raise RawError(f"{path}: plot {header.plotname!r} has no 'No. Variables' line")
    if header.point_count is None:
        raise RawError(f"{path}: plot {header.plotname!r} has no 'No. Points' line")
    if len(header.names) != header.variable_count:
        raise RawError(
            f"{path}: plot {header.plotname!r} declares {header.variable_count} variables "
            f"but lists {len(header.names)}"
        )
    if header.variable_count == 0:
        raise RawError(f"{path}: plot {header.plotname!r} has no variables")
