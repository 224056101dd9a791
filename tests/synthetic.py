import numpy as np

from ixcor import decks


def write_raw(path, signals, title="synthetic"):
    """An ngspice binary raw file of one transient plot; `signals` maps names to columns, time first."""
    names = list(signals)
    rows = np.column_stack([np.asarray(signals[name], dtype="<f8") for name in names])
    lines = [f"Title: {title}", "Date: Thu Jan  1 00:00:00  1970", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {rows.shape[0]}", "Variables:"]
    for number, name in enumerate(names):
        kind = "time" if name == "time" else ("current" if "#branch" in name else "voltage")
        lines.append(f"\t{number}\t{name}\t{kind}")
    lines.append("Binary:")
    path.write_bytes(("\n".join(lines) + "\n").encode() + np.ascontiguousarray(rows, dtype="<f8").tobytes())
    return path


def level(value, stop):
    return [(0.0, value), (stop, value)]


def clock_wave(timing, slew, vdd):
    return decks.clock_points(timing, slew, vdd)


def sense_wave(timing, slew, vdd):
    """The sense enable of a read deck: on after each falling clock edge, off after each rising one."""
    _, _, _, fall_1, rise_2, fall_2, stop = timing.edges(slew)
    second = fall_2 + 0.2
    return [(0.0, 0.0), (fall_1 + 0.2, 0.0), (fall_1 + 0.25, vdd), (rise_2 + 0.1, vdd), (rise_2 + 0.15, 0.0),
            (second, 0.0), (second + 0.05, vdd), (stop - 0.5, vdd), (stop - 0.45, 0.0), (stop, 0.0)]


def write_waves(path, waves, stop):
    """A raw file of (ns, V) corner points by signal name, sampled from 0 to `stop` ns."""
    # every corner of every wave is a sample, so linear interpolation gives the crossings exactly
    corners = {t for wave in waves.values() for t, _ in wave}
    # nearly equal corners would give two samples at one time
    time = np.unique(np.round(np.concatenate([np.linspace(0.0, stop, 3001), sorted(corners)]), 12))
    signals = {"time": time * 1e-9}
    for name, wave in waves.items():
        at, values = zip(*wave)
        signals[name] = np.interp(time, at, values)
    return write_raw(path, signals)


def write_read_raw(path, bit, timing, slew, vdd, dout, one=None, zero=None):
    """A raw file of one read deck; `dout` and the cells are (ns, V) corner points, the clock is the deck's."""
    stop = timing.edges(slew)[-1]
    waves = {
        f"v(clk{bit.port})": clock_wave(timing, slew, vdd),
        f"v({decks.pin_name(f'dout{bit.port}[{bit.bit}]')})": dout,
        f"v(s_en{bit.port})": sense_wave(timing, slew, vdd),
        f"v({decks.storage_node(bit)})": one or level(vdd, stop),
        f"v({decks.storage_node(bit.partner)})": zero or level(0.0, stop),
    }
    # the partner's bl runs down in the first read and is precharged again
    _, fall_0, rise_1, *_ = timing.edges(slew)
    for cell in (bit, bit.partner):
        for line in ("bl", "br"):
            wave = level(vdd, stop)
            if cell == bit.partner and line == "bl":
                wave = [(0.0, vdd), (fall_0 + 0.2, vdd), (fall_0 + 0.7, 0.0), (rise_1 + 0.1, 0.0),
                        (rise_1 + 0.6, vdd), (stop, vdd)]
            waves[f"v({decks.bitline(cell, line)})"] = wave
    return write_waves(path, waves, stop)


def write_write_raw(path, bit, timing, slew, vdd, cells):
    """A raw file of one write deck; `cells` maps storage nodes to (ns, V) corner points, the clock is the deck's.
    The cell's bl runs down in the first read and is precharged again, unless `cells` gives its column's lines."""
    _, fall_0, rise_1, *_ = timing.edges(slew)
    stop = timing.edges(slew)[-1]
    waves = {f"v(clk{bit.port})": clock_wave(timing, slew, vdd),
             f"v({decks.bitline(bit, 'bl')})": [(0.0, vdd), (fall_0 + 0.2, vdd), (fall_0 + 0.7, 0.0),
                                                 (rise_1 + 0.1, 0.0), (rise_1 + 0.6, vdd), (stop, vdd)],
             f"v({decks.bitline(bit, 'br')})": level(vdd, stop)}
    waves.update({f"v({node})": wave for node, wave in cells.items()})
    return write_waves(path, waves, stop)
