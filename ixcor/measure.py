from __future__ import annotations

import math

import numpy as np

DIRECTIONS = ("rise", "fall")


class MeasureError(Exception):
    pass


def _waveform(time, values) -> tuple[np.ndarray, np.ndarray]:
    time = np.asarray(time, dtype=np.float64)
    values = np.asarray(values, dtype=np.float64)
    if time.ndim != 1 or values.ndim != 1:
        raise MeasureError(f"time and values must be 1-D, got shapes {time.shape} and {values.shape}")
    if time.size != values.size:
        raise MeasureError(f"time has {time.size} samples but values has {values.size}")
    if time.size < 2:
        raise MeasureError(f"waveform needs at least 2 samples, got {time.size}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds NaN or infinite samples")
    steps = np.diff(time)
    if np.any(steps <= 0):
        where = int(np.argmax(steps <= 0))
        raise MeasureError(
            f"time is not increasing at sample {where + 1} ({time[where]!r} then {time[where + 1]!r})"
        )
    return time, values


def _check_direction(direction: str) -> None:
    if direction not in DIRECTIONS:
        raise MeasureError(f"direction must be 'rise' or 'fall', got {direction!r}")


def _crossings(time, values, level, direction):
    offset = values - level
    before, after = offset[:-1], offset[1:]
    if direction == "rise":
        segments = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        segments = np.nonzero((before > 0) & (after <= 0))[0]
    fraction = -before[segments] / (after[segments] - before[segments])
    return time[segments] + fraction * (time[segments + 1] - time[segments])


def crossing(time, values, level: float, direction: str, start: float = 0.0) -> float:
    """First time after start where values passes level in the given direction."""
    _check_direction(direction)
    time, values = _waveform(time, values)
    if not (math.isfinite(level) and math.isfinite(start)):
        raise MeasureError(f"level {level!r} and start {start!r} must be finite")

    # a sample exactly on the level ends the segment that reached it, so each passage counts once
    times = _crossings(time, values, level, direction)
    later = times[times > start]
    if later.size == 0:
        raise MeasureError(
            f"no {direction} crossing of level {level:g} after start {start:g} "
            f"(waveform spans {time[0]:g} to {time[-1]:g}, values {values.min():g} to {values.max():g})"
        )
    return float(later[0])


def last_crossing(time, values, level: float, direction: str, start: float, end: float) -> float:
    """Last time after start and up to end where values passes level in the given direction: the edge
    after which the signal stays past the level until end."""
    _check_direction(direction)
    time, values = _waveform(time, values)
    if not (math.isfinite(level) and math.isfinite(start) and math.isfinite(end)):
        raise MeasureError(f"level {level!r}, start {start!r} and end {end!r} must be finite")
    if not start < end:
        raise MeasureError(f"start {start:g} must come before end {end:g}")
    times = _crossings(time, values, level, direction)
    inside = times[(times > start) & (times <= end)]
    if inside.size == 0:
        raise MeasureError(f"no {direction} crossing of level {level:g} between {start:g} and {end:g}")
    return float(inside[-1])


def final_transition(time, values, low: float, high: float, direction: str, start: float, end: float) -> float:
    """Time between the last crossings of the low and high levels of the edge that settles before end,
    in edge order; a signal that drifts past a level and back is taken on its last passage."""
    _check_direction(direction)
    if not low < high:
        raise MeasureError(f"low level {low!r} must be below high level {high!r}")
    first, second = (low, high) if direction == "rise" else (high, low)
    finish = last_crossing(time, values, second, direction, start, end)
    begin = last_crossing(time, values, first, direction, start, finish)
    return finish - begin


def transition(time, values, low: float, high: float, direction: str, start: float = 0.0) -> float:
    """Time between the low and high crossings of one edge, in edge order."""
    _check_direction(direction)
    if not low < high:
        raise MeasureError(f"low level {low!r} must be below high level {high!r}")
    first, second = (low, high) if direction == "rise" else (high, low)
    begin = crossing(time, values, first, direction, start)
    end = crossing(time, values, second, direction, begin)
    return end - begin


def _axis(index, name: str) -> np.ndarray:
    index = np.asarray(index, dtype=np.float64)
    if index.ndim != 1 or index.size == 0:
        raise MeasureError(f"{name} must be a non-empty 1-D list, got shape {index.shape}")
    if not np.all(np.isfinite(index)):
        raise MeasureError(f"{name} holds NaN or infinite entries")
    if np.any(np.diff(index) <= 0):
        raise MeasureError(f"{name} is not strictly increasing: {index.tolist()}")
    return index


def _bracket(index: np.ndarray, value: float) -> tuple[int, float]:
    # past either end the outermost interval is kept and the fraction runs below 0 or above 1
    if index.size == 1:
        return 0, 0.0
    lower = int(np.searchsorted(index, value, side="right")) - 1
    lower = min(max(lower, 0), index.size - 2)
    return lower, (value - index[lower]) / (index[lower + 1] - index[lower])


def interpolate(index_1, index_2, table, x: float, y: float) -> float:
    """Bilinear table look-up with x on index_1 (rows) and y on index_2 (columns)."""
    rows = _axis(index_1, "index_1")
    columns = _axis(index_2, "index_2")
    table = np.asarray(table, dtype=np.float64)
    if table.shape != (rows.size, columns.size):
        raise MeasureError(
            f"table shape {table.shape} does not match index_1 ({rows.size}) by index_2 ({columns.size})"
        )
    if not np.all(np.isfinite(table)):
        raise MeasureError("table holds NaN or infinite values")
    if not (math.isfinite(x) and math.isfinite(y)):
        raise MeasureError(f"look-up point ({x!r}, {y!r}) must be finite")

    row, dx = _bracket(rows, x)
    column, dy = _bracket(columns, y)
    next_row = min(row + 1, rows.size - 1)
    next_column = min(column + 1, columns.size - 1)
    return float(
        (1 - dx) * (1 - dy) * table[row, column]
        + dx * (1 - dy) * table[next_row, column]
        + dx * dy * table[next_row, next_column]
        + (1 - dx) * dy * table[row, next_column]
    )
