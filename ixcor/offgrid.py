import json
from pathlib import Path

import numpy as np

from . import characterise as chz
from .header import HeaderError, read_header
from .layout import far_and_near
from .measure import interpolate
from .run import run_all

KINDS = {"cell_rise": "access", "rise_transition": "rise_transition",
         "cell_fall": "fall_delay", "fall_transition": "fall_transition"}
RESET_KINDS = ("cell_fall", "fall_transition")
RISE_KINDS = ("cell_rise", "rise_transition")
PINS = ("dout0", "dout1")


class OffGridError(Exception):
    pass


def midpoints(index):
    """The point halfway along the last interval of an index."""
    if len(index) < 2:
        raise OffGridError(f"index {index} has no interval")
    return (index[-2] + index[-1]) / 2


def left_out(pin, kind, leave_out, leave_out_rise):
    """Whether corners.toml leaves a table out: a reset table by `leave_out`, a rise table by `leave_out_rise`."""
    return (pin in leave_out and kind in RESET_KINDS) or (pin in leave_out_rise and kind in RISE_KINDS)


def read_liberty(path):
    try:
        return read_header(path)
    except HeaderError as error:
        raise OffGridError(f"the written Liberty cannot be read: {error}") from error


def _timings(library, liberty_path, pin):
    try:
        return library.cell.port(pin).timings
    except KeyError:
        raise OffGridError(f"{liberty_path}: cell {library.cell.name} has no pin {pin}") from None


def not_applicable(liberty_path, leave_out, leave_out_rise):
    """Why no table of the Liberty can be compared, or None when one can.

    With every table left out the Liberty must hold none of them, because a held table would go unchecked."""
    library = read_liberty(liberty_path)
    if not all(left_out(pin, kind, leave_out, leave_out_rise) for pin in PINS for kind in KINDS):
        return None
    for pin in PINS:
        for kind in KINDS:
            if any(kind in timing.tables for timing in _timings(library, liberty_path, pin)):
                raise OffGridError(f"{liberty_path}: holds the {kind} table of {pin}, which corners.toml leaves out")
    return ("corners.toml leaves out every table of dout0 and dout1 (leave_out_reset and leave_out_rise), "
            "so the Liberty holds none to compare")


def error(table_value, measured, limit_pct, limit_ps):
    """Error of a table value against a measurement, and whether it is within the larger bound."""
    if measured <= 0:
        raise OffGridError(f"measured value {measured} is not positive")
    difference_ps = abs(table_value - measured) * 1000
    percent = difference_ps / (measured * 1000) * 100
    return percent, difference_ps, percent <= limit_pct or difference_ps <= limit_ps


def compare(liberty_path, corner, folder, limit_pct, limit_ps, leave_out=(), workers=None, corners=None,
            leave_out_rise=()):
    """Read decks at one point between the grid points, against the Liberty's interpolated tables: the rise
    tables against the read decks, the reset tables against the reset decks, from which they are taken.

    `leave_out` names the outputs whose reset tables corners.toml leaves out of the Liberty."""
    library = read_liberty(liberty_path)
    held = {(port, "reset" if kind in RESET_KINDS else "rise") for port, pin in enumerate(PINS)
            for timing in _timings(library, liberty_path, pin) for kind in KINDS if kind in timing.tables}
    if not held:
        # no table to compare, so the missing ones pass or fail on corners.toml without a read
        return table_rows(library, liberty_path, {0: [], 1: []}, {0: [], 1: []}, None, None, leave_out, limit_pct,
                          limit_ps, leave_out_rise)

    header = read_header(chz.shipped_liberty())
    template = library.templates.get("CELL_TABLE")
    if template is None:
        raise OffGridError(f"{liberty_path}: no lu_table_template(CELL_TABLE) for the tables' grid")
    slew, load = midpoints(template.index_1), midpoints(template.index_2)
    timing = chz.read_timing(corner, corners)
    # a port whose tables are all left out has nothing to compare, so its cells are not read
    decks = [(cell, part) for port, part in sorted(held) for cell in far_and_near(port)]

    def job(bit, part):
        def run():
            others = "switching" if part == "reset" else "ones"
            name = bit.label + ("_reset" if part == "reset" else "")
            figures, wrong, _ = chz.run_read(bit, corner, slew, load, timing, header, Path(folder) / name,
                                             others=others)
            if wrong:
                raise OffGridError(f"{corner.name}: the read between grid points measured wrong data: {wrong}")
            return bit, part, figures
        return run

    measured = run_all(chz.stopping([job(bit, part) for bit, part in decks]), chz.PER_RUN_MB, workers,
                       label=f"{corner.name} off-grid")
    reads = {port: [figures for bit, part, figures in measured if bit.port == port and part == "rise"]
             for port in (0, 1)}
    resets = {port: [figures for bit, part, figures in measured if bit.port == port and part == "reset"]
              for port in (0, 1)}
    return table_rows(library, liberty_path, reads, resets, slew, load, leave_out, limit_pct, limit_ps,
                      leave_out_rise)


def table_rows(library, liberty_path, reads, resets, slew, load, leave_out, limit_pct, limit_ps, leave_out_rise=()):
    """One row a table of each port: the Liberty's value at the point against the worst bit of the read decks
    (`reads`) for a rise table and of the reset decks (`resets`) for a reset table, each by port.

    A missing table passes only when it is a reset table that `leave_out` names, or a rise table that
    `leave_out_rise` names."""
    rows = []
    for port, pin in enumerate(PINS):
        timings = _timings(library, liberty_path, pin)
        for kind, key in KINDS.items():
            groups = [t for t in timings if kind in t.tables]
            if not groups:
                planned = left_out(pin, kind, leave_out, leave_out_rise)
                rows.append(dict(pin=pin, kind=kind, timing_type="left out" if planned else "missing",
                                 slew=slew, load=load, liberty=None, ngspice=None, error_pct=None, error_ps=None,
                                 ok=planned))
                continue
            if len(groups) != 1:
                raise OffGridError(f"{liberty_path}: {pin} has {len(groups)} timing groups with {kind}")
            group = groups[0]
            index_1, index_2 = group.indexes[kind]
            table_value = interpolate(index_1, index_2, group.tables[kind], slew, load)
            runs = resets[port] if kind in RESET_KINDS else reads[port]
            value = float(chz.worst([np.array([[r[key]]]) for r in runs], kind)[0, 0])
            percent, picoseconds, ok = error(table_value, value, limit_pct, limit_ps)
            rows.append(dict(pin=pin, kind=kind, timing_type=group.timing_type, slew=slew, load=load,
                             liberty=table_value, ngspice=value, error_pct=percent, error_ps=picoseconds, ok=ok))
    return rows


def report(rows, corner_name, run_id, reason=None):
    if reason is not None:
        return (f"Liberty between grid points for {corner_name}, run {run_id}\n"
                "Written by 'ixcor offgrid'.\n\n"
                f"N/A: {reason}. No read deck was run.\n")
    lines = [f"Liberty between grid points for {corner_name}, run {run_id}",
             "Written by 'ixcor offgrid'; each value is the worst bit of the read decks at the point, and of the "
             "reset decks for a reset table.", "",
             "pin    table            edge          slew ns  load pF   Liberty ns  ngspice ns  error",
             ]
    for row in rows:
        if row["liberty"] is None and row["ok"]:
            lines.append(f"{row['pin']:6} {row['kind']:16} left out of the Liberty by corners.toml, not compared")
            continue
        if row["liberty"] is None:
            lines.append(f"{row['pin']:6} {row['kind']:16} missing from the Liberty  MISS")
            continue
        lines.append(f"{row['pin']:6} {row['kind']:16} {row['timing_type']:13} {row['slew']:<8.5g} "
                     f"{row['load']:<9.5g} {row['liberty']:<11.5g} {row['ngspice']:<11.5g} "
                     f"{row['error_pct']:.2f} % ({row['error_ps']:.1f} ps){'' if row['ok'] else '  MISS'}")
    return "\n".join(lines) + "\n"


def save(rows, path, reason=None):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps({"not_applicable": reason, "rows": rows}, indent=1) + "\n")
