import math
from dataclasses import dataclass
from typing import Mapping

import numpy as np

from .header import Header, shipped_table

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
BINS = ((0, 5), (5, 10), (10, 25), (25, 50), (50, 100), (100, 200), (200, 500), (500, math.inf))
BAR_WIDTH = 40


class MedianError(ValueError):
    pass


@dataclass(frozen=True)
class Table:
    """One side of a comparison: the timing_type of its group and its values on the shipped grid."""

    timing_type: str
    values: np.ndarray


@dataclass(frozen=True)
class Entry:
    pin: str
    related_pin: str
    kind: str
    point: tuple[int, int]
    shipped: float
    ours: float
    error_pct: float
    shipped_timing_type: str
    our_timing_type: str

    @property
    def apart(self) -> bool:
        return self.shipped_timing_type != self.our_timing_type


@dataclass(frozen=True)
class Comparison:
    entries: list[Entry]
    median_pct: float
    bins: list[tuple[str, int]]
    histogram: str

    @property
    def counted(self) -> list[Entry]:
        return [entry for entry in self.entries if not entry.apart]

    @property
    def apart(self) -> list[Entry]:
        return [entry for entry in self.entries if entry.apart]


def _bin_label(low, high) -> str:
    return f">{low:g}" if math.isinf(high) else f"{low:g}-{high:g}"


def histogram(errors) -> tuple[list[tuple[str, int]], str]:
    """Counts of |error| in percent over the fixed bins, and their text bars."""
    magnitudes = np.abs(np.asarray(errors, dtype=float))
    counts = [int(np.count_nonzero((magnitudes >= low) & (magnitudes < high))) for low, high in BINS]
    largest = max(counts) if counts else 0
    lines = []
    for (low, high), count in zip(BINS, counts):
        bar = 0
        if count:
            bar = count if largest <= BAR_WIDTH else max(1, round(count * BAR_WIDTH / largest))
        lines.append(f"{_bin_label(low, high) + ' %':>10} {count:6d}  {'#' * bar}".rstrip())
    bins = [(_bin_label(low, high), count) for (low, high), count in zip(BINS, counts)]
    return bins, "\n".join(lines)


def _side(table, side, key):
    timing_type = getattr(table, "timing_type", None)
    values = getattr(table, "values", None)
    if not isinstance(timing_type, str) or not timing_type:
        raise MedianError(f"{side} table of {key} has no timing_type")
    if values is None:
        raise MedianError(f"{side} table of {key} has no values")
    try:
        array = np.atleast_2d(np.asarray(values, dtype=float))
    except (TypeError, ValueError):
        raise MedianError(f"{side} table of {key} holds values that are not numbers") from None
    if array.ndim != 2 or array.size == 0:
        raise MedianError(f"{side} table of {key} is not a 2-D table")
    if not np.all(np.isfinite(array)):
        raise MedianError(f"{side} table of {key} holds a non-finite value")
    return timing_type, array


def compare(shipped: Mapping[tuple[str, str, str], Table], ours: Mapping[tuple[str, str, str], Table]) -> Comparison:
    """Both maps are keyed by (pin, related_pin, kind) with kind one of KINDS."""
    if not shipped and not ours:
        raise MedianError("nothing to compare")
    missing = sorted(set(ours) - set(shipped))
    if missing:
        raise MedianError(f"no shipped table for {', '.join(map(str, missing))}")
    missing = sorted(set(shipped) - set(ours))
    if missing:
        raise MedianError(f"no table of ours for {', '.join(map(str, missing))}")

    entries = []
    for key in ours:
        if not (isinstance(key, tuple) and len(key) == 3):
            raise MedianError(f"key {key!r} is not (pin, related_pin, kind)")
        pin, related_pin, kind = key
        if kind not in KINDS:
            raise MedianError(f"{key}: {kind!r} is not one of {', '.join(KINDS)}")
        shipped_type, shipped_values = _side(shipped[key], "shipped", key)
        our_type, our_values = _side(ours[key], "our", key)
        if shipped_values.shape != our_values.shape:
            raise MedianError(f"{key}: shipped shape {shipped_values.shape} differs from ours {our_values.shape}")
        for point in np.ndindex(shipped_values.shape):
            reference = float(shipped_values[point])
            if reference == 0:
                raise MedianError(f"{key}: shipped value at {point} is 0, its relative error is undefined")
            value = float(our_values[point])
            entries.append(Entry(
                pin=pin,
                related_pin=related_pin,
                kind=kind,
                point=tuple(int(i) for i in point),
                shipped=reference,
                ours=value,
                error_pct=(value - reference) / reference * 100.0,
                shipped_timing_type=shipped_type,
                our_timing_type=our_type,
            ))

    counted = [abs(entry.error_pct) for entry in entries if not entry.apart]
    if not counted:
        raise MedianError("every table is on another clock edge than its shipped counterpart, no median can be formed")
    bins, text = histogram(counted)
    return Comparison(entries=entries, median_pct=float(np.median(counted)), bins=bins, histogram=text)


def passes(result: Comparison, limit_pct: float) -> bool:
    if not (isinstance(limit_pct, (int, float)) and math.isfinite(limit_pct) and limit_pct > 0):
        raise MedianError(f"limit must be a positive percentage, got {limit_pct!r}")
    return result.median_pct <= limit_pct


def _table_lines(entries) -> list[str]:
    groups = {}
    for entry in entries:
        groups.setdefault((entry.pin, entry.related_pin, entry.kind), []).append(entry)
    lines = []
    for (pin, related_pin, kind), members in groups.items():
        errors = [abs(entry.error_pct) for entry in members]
        first = members[0]
        edges = first.our_timing_type
        if first.apart:
            edges = f"ours {first.our_timing_type}, shipped {first.shipped_timing_type}"
        ours = [entry.ours for entry in members]
        shipped = [entry.shipped for entry in members]
        lines.append(
            f"  {pin} from {related_pin} {kind} ({edges}): {len(members)} entries, "
            f"median |error| {np.median(errors):.1f} %, largest {max(errors):.1f} %; "
            f"ours {min(ours):.4g} to {max(ours):.4g}, shipped {min(shipped):.4g} to {max(shipped):.4g}"
        )
    return lines


def report_text(result: Comparison, run_id: str, corner) -> str:
    corner_name = getattr(corner, "name", corner)
    counted = result.counted
    lines = [
        f"Kit median for {corner_name}, run {run_id}",
        f"Written by 'ixcor corner {corner_name}' from its read decks and the shipped Liberty.",
        "",
        f"Median |error| {result.median_pct:.1f} % over {len(counted)} entries against the shipped tables.",
        "",
        "|error|      count",
        result.histogram,
        "",
        "Counted tables:",
        *_table_lines(counted),
    ]
    if result.apart:
        lines += [
            "",
            "Reported apart, the shipped table is on another clock edge and is not counted:",
            *_table_lines(result.apart),
        ]
    return "\n".join(lines) + "\n"


def on_grid(values, index_1, index_2, grid_1, grid_2) -> np.ndarray:
    """The entries of a table at the points of another grid, each of which must be an index point."""
    array = np.atleast_2d(np.asarray(values, dtype=float))

    def positions(index, grid, axis):
        found = []
        for point in grid:
            matches = [i for i, value in enumerate(index) if math.isclose(value, point, rel_tol=1e-6, abs_tol=0)]
            if not matches:
                raise MedianError(f"grid point {point:g} of {axis} is not an index point of the table")
            found.append(matches[0])
        return found

    rows = positions(index_1, grid_1, "index_1")
    columns = positions(index_2, grid_2, "index_2")
    if array.shape != (len(index_1), len(index_2)):
        raise MedianError(f"table shape {array.shape} does not match its index ({len(index_1)}, {len(index_2)})")
    return array[np.ix_(rows, columns)]


def kit_tables(header: Header, arcs, templates=None):
    """Shipped and our tables of every delay and transition table of the arcs, on the shipped grid."""
    known = dict(header.templates)
    known.update(templates or {})
    shipped = {}
    ours = {}
    for arc in arcs:
        for kind in KINDS:
            values = getattr(arc, kind, None)
            if values is None:
                continue
            key = (arc.pin, arc.related_pin, kind)
            if key in ours:
                raise MedianError(f"{key} is given twice")
            reference = shipped_table(header, arc.pin, arc.related_pin, kind, arc.timing_type)
            template = known.get(arc.template)
            if template is None:
                raise MedianError(f"{key}: unknown template {arc.template}")
            index_1 = list(arc.index_1) or list(template.index_1)
            index_2 = list(arc.index_2) or list(template.index_2)
            selected = on_grid(values, index_1, index_2, reference.index_1, reference.index_2)
            shipped[key] = Table(reference.timing_type, reference.values)
            ours[key] = Table(arc.timing_type, selected)
    return shipped, ours
