import re
from pathlib import Path
from string import Template

import numpy as np

from . import decks
from .netlist import Reduction, reduce
from .raw import read_raw
from .run import run_all, run_deck

PER_RUN_MB = 300
RAMP_NS = 0.05
SETTLE_NS = 2.0


class PinError(Exception):
    pass


def input_pins(devices):
    """Top-level input nets of the macro that drive a gate, by bus or pin name."""
    pins = {}
    for device in devices:
        net = device.nodes[1]
        match = re.fullmatch(r"(din0|addr0|addr1|wmask0)\[(\d+)\]|(clk0|clk1|csb0|csb1|web0)", net)
        if match:
            name = match.group(1) or match.group(3)
            pins.setdefault(name, set()).add(net)
    return {name: sorted(nets) for name, nets in pins.items()}


def signature(devices, net):
    """Devices loading `net` directly, with the net renamed; equal signatures share one measurement."""
    loads = []
    for device in devices:
        if net in device.nodes[:3]:
            roles = tuple(n == net for n in device.nodes[:3])
            loads.append((device.model, tuple(sorted(device.params.items())), roles))
    return tuple(sorted(loads))


def pin_reduction(devices, net):
    cells = sorted({d.path.rsplit(".", 1)[0] + ".*" for d in devices if net in d.nodes[:3]})
    if not cells:
        raise PinError(f"no device is connected to {net}")
    return Reduction(keep=cells, ties=[(r"clk_buf[01]", "0")])


def pin_deck(net, corner, devices):
    full, stubs = reduce(devices, pin_reduction(devices, net))
    vdd = corner.vdd
    start = 0.5
    fall = start + RAMP_NS + SETTLE_NS
    stop = fall + RAMP_NS + SETTLE_NS
    ramp = f"0 0 {start}n 0 {start + RAMP_NS:.6g}n {vdd:g} {fall:.6g}n {vdd:g} {fall + RAMP_NS:.6g}n 0 {stop:.6g}n 0"
    models, lines = decks.device_text(decks.Reduced(full, stubs), corner)
    template = Template((decks.DECK_DIR / "pin.sp").read_text())
    text = template.substitute(pin=net, corner=corner.name, models=models, temp=f"{corner.temp:g}",
                               vdd=f"{vdd:g}", node=decks.pin_name(net), ramp=ramp, devices=lines,
                               step="0.1p", stop=f"{stop:.6g}n", max_step="2p")
    return text, (start, fall, stop)


def charge_capacitance(raw_path, vdd, times):
    """Charge drawn from the pin's source over each edge, divided by the swing, in pF."""
    raw = read_raw(raw_path)
    t = raw.time
    current = raw["i(vpin)"]
    start, fall, stop = (x * 1e-9 for x in times)
    capacitance = []
    for begin, end in ((start, fall), (fall, stop)):
        window = (t >= begin) & (t <= end)
        if window.sum() < 10:
            raise PinError(f"{raw_path}: too few points between {begin:g} and {end:g} s")
        charge = np.trapezoid(current[window], t[window])
        capacitance.append(abs(charge) / vdd * 1e12)
    return capacitance


def measure_capacitances(corner, folder, workers=None):
    """Liberty capacitance of every input pin and bus: the larger of the rise and fall charge."""
    devices = decks.macro_devices()
    pins = input_pins(devices)
    if not pins:
        raise PinError("no input pin found in the macro netlist")
    classes = {}
    for name, nets in pins.items():
        for net in nets:
            classes.setdefault(signature(devices, net), []).append((name, net))
    folder = Path(folder)

    def job(members):
        def run():
            net = members[0][1]
            text, times = pin_deck(net, corner, devices)
            outcome = run_deck(text, folder / decks.pin_name(net))
            rise, fall = charge_capacitance(outcome.raw, corner.vdd, times)
            outcome.raw.unlink()
            return members, max(rise, fall), outcome
        return run

    results = run_all([job(m) for m in classes.values()], PER_RUN_MB, workers, label=f"{corner.name} pins")
    capacitance = {}
    for members, value, _ in results:
        for name, _ in members:
            capacitance[name] = float(max(capacitance.get(name, 0.0), value))
    cost = {"core_seconds": sum(o.core_seconds for _, _, o in results),
            "peak_mb": max(o.peak_mb for _, _, o in results), "runs": len(results)}
    return capacitance, cost
