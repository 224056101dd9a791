import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from ixcor import characterise, decks
from ixcor.corners import Corner
from ixcor.header import read_header
from ixcor.measure import MeasureError, crossing, transition
from ixcor.netlist import device_lines, reduce, spice_name
from ixcor.raw import read_raw
from ixcor.run import run_deck

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "review"
CORNER = Corner("TT", 1.8, 25)
FAR = decks.Bit(127, 63)
LOAD = 0.00689
WIRE = 0.02


def port1_lines(bit, word_line="vdd"):
    """Devices of the far-cell deck with port 1's word line of the row on `word_line` and its read bit lines free."""
    reduction = decks.read_reduction(bit)
    columns = (bit.column, bit.partner.column)
    free = "|".join(str(c) for c in columns)
    ties = [(rf"xbank0\.wl_1_{bit.row}", word_line),
            (r"p_en_bar1", "vdd"),
            (r"xbank0\.xport_data1\.(bl|br)_out_\d+", "vdd")]
    for pattern, level in reduction.ties:
        if pattern == r"xbank0\.(bl|br)_1_\d+":
            pattern = rf"xbank0\.(bl|br)_1_(?!(?:{free})$)\d+"
        ties.append((pattern, level))
    full, stubs = reduce(decks.macro_devices(), replace(reduction, ties=ties))
    return device_lines(full, "XF") + device_lines(stubs, "XS")


def port1_bitlines(bit):
    return [spice_name(f"xbank0.{line}_1_{c}") for c in (bit.column, bit.partner.column) for line in ("bl", "br")]


def port1_deck(bit, slew, load, timing, follow=False):
    text = decks.read_deck(bit, CORNER, slew, load, timing, lines=port1_lines(bit, "wl1_row" if follow else "vdd"))
    if follow:
        # port 1's word line copies port 0's from just before the read of 1, so port 1's bit lines
        # start that read precharged and discharge with it, not in the settling cycle
        start = timing.edges(slew)[2] - 0.1
        source = f"bwl1 wl1_row 0 v = time > {start * 1e-9:.6g} ? v({spice_name(f'xbank0.wl_0_{bit.row}')}) : 0"
        text = text.replace("\ncload ", f"\n{source}\ncload ", 1)
    nets = port1_bitlines(bit)
    for net in nets:
        if not re.search(rf"\b{re.escape(net)}\b", text.split(".ic", 1)[0]):
            raise RuntimeError(f"port 1 deck: bit line {net} is not in the device lines")
    text = text.replace(".ic ", ".ic " + " ".join(f"v({net})={CORNER.vdd:g}" for net in nets) + " ", 1)
    saved = nets + (["wl1_row"] if follow else [])
    return text.replace(".save ", ".save " + " ".join(f"v({net})" for net in saved) + " ", 1)


def wire_deck(bit, slew, load, timing, lines):
    text = decks.read_deck(bit, CORNER, slew, load, timing, lines=lines)
    dout = decks.pin_name(f"dout0[{bit.bit}]")
    line = f"cload {dout} 0 {load:g}p"
    if line not in text:
        raise RuntimeError(f"wire deck: no load line '{line}'")
    return text.replace(line, f"{line}\ncwire {dout} 0 {WIRE:g}p", 1)


def last_rise(time, values, level, start, stop):
    """Last rise through `level` between start and stop."""
    last = start
    while True:
        try:
            after = crossing(time, values, level, "rise", last)
        except MeasureError:
            return last
        if after >= stop:
            return last
        last = after


def figures(name, text, bit, slew, load, timing, header, extra=(), measure_only=False):
    folder = FOLDER / name
    if measure_only:
        raw_path, core_seconds = folder / "deck.raw", None
        if not raw_path.exists():
            raise FileNotFoundError(f"{raw_path}: no raw file to measure")
    else:
        outcome = run_deck(text, folder)
        raw_path, core_seconds = outcome.raw, round(outcome.core_seconds, 1)
    result = dict(name=name, slew=slew, load=load, core_seconds=core_seconds)
    try:
        result.update(characterise.measure_read(raw_path, bit, CORNER, slew, load, timing, header))
        result["function"] = "pass"
    except (MeasureError, characterise.CharacterisationError) as error:
        result["function"] = f"fail: {error}"

    raw = read_raw(raw_path)
    t = raw.time * 1e9
    vdd = CORNER.vdd
    fall_0, rise_1, fall_1, rise_2, fall_2, stop = timing.edges(slew)
    dout = raw[decks.pin_name(f"dout0[{bit.bit}]")]

    # dout dip after its first 90 percent crossing, before the clock rises
    high = vdd * header.thresholds["slew_upper_threshold_pct_rise"] / 100
    low = vdd * header.thresholds["slew_lower_threshold_pct_rise"] / 100
    clock_rise = crossing(t, raw["clk0"], vdd / 2, "rise", fall_1)
    top = crossing(t, dout, high, "rise", fall_1)
    window = (t > top) & (t < clock_rise)
    result["dout_dip_min"] = float(dout[window].min())
    result["rise_transition_last_crossing"] = last_rise(t, dout, high, top, clock_rise) - crossing(t, dout, low, "rise", fall_1)

    # fall transition searched from the rising clock edge, past any dip in the read of 1
    result["fall_transition_after_clock_rise"] = transition(t, dout, low, high, "fall", clock_rise)

    for node, label in ((decks.storage_node(bit), "one"), (decks.storage_node(bit.partner), "zero")):
        window = (t >= rise_1) & (t <= stop)
        result[f"{label}_cell_min"] = float(raw[node][window].min())
        result[f"{label}_cell_max"] = float(raw[node][window].max())
    for net in extra:
        result[f"{net}_min"] = float(np.min(raw[net]))
        result[f"{net}_at_clock_fall"] = float(np.interp(fall_1, t, raw[net]))
    return result


def main():
    header = read_header(characterise.shipped_liberty())
    timing = characterise.read_timing(CORNER)
    lines, _, _ = decks.reduced_lines(FAR)
    measure_only = "--measure" in sys.argv
    plain = lambda slew: decks.read_deck(FAR, CORNER, slew, LOAD, timing, lines=lines)
    cases = {
        "base": ("", 0.005, lambda: plain(0.005), ()),
        "port1": ("_port1_row", 0.005, lambda: port1_deck(FAR, 0.005, LOAD, timing), port1_bitlines(FAR)),
        "port1_follow": ("_port1_follow", 0.005, lambda: port1_deck(FAR, 0.005, LOAD, timing, follow=True),
                         port1_bitlines(FAR) + ["wl1_row"]),
        "slew_0.04": ("", 0.04, lambda: plain(0.04), ()),
        "slew_0.3": ("", 0.3, lambda: plain(0.3), ()),
        "wire": ("_wire20f", 0.005, lambda: wire_deck(FAR, 0.005, LOAD, timing, lines), ()),
    }

    def job(key):
        suffix, slew, deck, extra = cases[key]
        name = f"{FAR.label}_s{slew:g}_c{LOAD:g}{suffix}"
        text = None if measure_only else deck()
        return figures(name, text, FAR, slew, LOAD, timing, header, extra, measure_only)

    chosen = [key for key in sys.argv[1:] if key != "--measure"] or list(cases)
    unknown = [key for key in chosen if key not in cases]
    if unknown:
        raise SystemExit(f"unknown case {', '.join(unknown)}, expected one of {', '.join(cases)}")
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(chosen, pool.map(job, chosen)))

    path = FOLDER / "results.json"
    stored = json.loads(path.read_text()) if path.exists() else {}
    for key, result in results.items():
        if result["core_seconds"] is None and key in stored:
            result["core_seconds"] = stored[key].get("core_seconds")
    stored.update(results)
    path.write_text(json.dumps(stored, indent=1) + "\n")
    print(json.dumps(results, indent=1))


if __name__ == "__main__":
    main()
