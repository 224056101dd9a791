from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from .binding import BindingError, bound_lines, model_text, number, size_of
from .measure import MeasureError, crossing
from .netlist import device_lines
from .raw import RawError, read_raw
from .run import SimulationError, run_all, run_deck

BIASES = ((1.8, 1.8), (0.9, 1.8), (1.8, 0.1), (0.6, 0.6))
TEMPERATURES = (-40.0, 125.0)
CURRENT_LIMIT = 1e-6
DELAY_LIMIT = 0.005
DELAY_FLOOR = 0.2e-12
FINAL_LIMIT = 0.005
VDD = 1.8


class FidelityError(Exception):
    pass


@dataclass(frozen=True)
class Variant:
    """A distinct device of the macro as its instances use it: the kit's device, W, L and m."""
    model: str
    w: str
    l: str
    m: str

    @property
    def label(self):
        return f"{self.model} w={self.w} l={self.l} m={self.m}"

    @property
    def polarity(self):
        return "p" if "pfet" in self.model else "n"


def variants(devices):
    found = Counter()
    for device in devices:
        size = size_of(device)
        found[Variant(size.model, f"{size.w:g}", f"{size.l:g}", f"{number(device.params.get('m', '1')):g}")] += 1
    return sorted(found, key=lambda v: (v.model, float(v.w), float(v.l), float(v.m)))


class _Device:
    def __init__(self, path, nodes, model, params):
        self.path, self.nodes, self.model, self.params = path, nodes, model, params


def _bias_devices(variant_list):
    devices = []
    sources = []
    for index, variant in enumerate(variant_list):
        for point, (gate, drain) in enumerate(BIASES):
            name = f"d{index}_{point}"
            if variant.polarity == "n":
                gate_level, drain_level, rail = gate, drain, "0"
            else:
                gate_level, drain_level, rail = VDD - gate, VDD - drain, "vh"
            sources.append(f"vd{name} {name} 0 {drain_level:g}")
            sources.append(f"vg{name} g{name} 0 {gate_level:g}")
            devices.append(_Device(name, [name, f"g{name}", rail, rail], variant.model,
                                   {"w": variant.w, "l": variant.l, "m": variant.m}))
    return devices, sources


def _deck(title, devices, sources, temp, library, wrapped, analysis, saved, initial=""):
    if wrapped:
        models = f".lib {library.path} {library.section}"
        lines = device_lines(devices, "X")
    else:
        lines, cards = bound_lines(devices, library)
        models = model_text(cards, library)
    parts = [f"* ixcor binding fidelity, {title}, {'kit wrappers' if wrapped else 'bound cards'}", models,
             f".temp {temp:g}", *sources, *lines]
    if initial:
        parts.append(f".ic {initial}")
    parts += [f".save {' '.join(saved)}", analysis, ".end", ""]
    return "\n".join(parts)


def _run(text, folder):
    try:
        run = run_deck(text, folder)
        return read_raw(run.raw), run
    except (SimulationError, RawError) as error:
        raise FidelityError(f"binding fidelity run in {folder} failed: {error}") from error


@dataclass
class Comparison:
    """One figure taken with the kit's wrappers and with the bound cards."""
    what: str
    kit: float
    bound: float
    limit: float

    @property
    def error(self):
        return abs(self.bound - self.kit)

    @property
    def missed(self):
        return not self.error <= self.limit


def current_comparisons(variant_list, library, temp, folder, runs=None):
    """Drain current of each variant at each bias, wrapped and bound."""
    devices, sources = _bias_devices(variant_list)
    sources = [f"vvh vh 0 {VDD:g}"] + sources
    saved = [f"i(vd{d.path})" for d in devices]
    results = {}
    for wrapped in (True, False):
        text = _deck(f"drain currents at {temp:g} C", devices, sources, temp, library, wrapped,
                     ".tran 1p 2p", saved)
        raw, run = _run(text, Path(folder) / ("wrapped" if wrapped else "bound"))
        if runs is not None:
            runs.append(run)
        try:
            results[wrapped] = {d.path: float(raw[f"i(vd{d.path})"][0]) for d in devices}
        except RawError as error:
            raise FidelityError(f"drain currents at {temp:g} C: {error}") from error
    rows = []
    for index, variant in enumerate(variant_list):
        for point, bias in enumerate(BIASES):
            name = f"d{index}_{point}"
            kit, bound = results[True][name], results[False][name]
            if kit == 0.0:
                raise FidelityError(f"{variant.label}: no drain current through the kit's wrapper at {bias}")
            rows.append(Comparison(f"{variant.label}, (Vgs, Vds) = ({bias[0]:g}, {bias[1]:g}) V, {temp:g} C",
                                   kit, bound, CURRENT_LIMIT * abs(kit)))
    return rows


@dataclass
class Transient:
    """A small circuit of the macro, its stimulus and the delays that the binding must keep."""
    name: str
    devices: list
    sources: list
    initial: str
    stop: float
    delays: list

    def measure(self, raw):
        time = raw.time
        figures = {}
        for label, start_node, start_direction, end_node, end_direction, level, after in self.delays:
            begin = crossing(time, raw[f"v({start_node})"], VDD / 2, start_direction, after * 1e-9)
            end = crossing(time, raw[f"v({end_node})"], level, end_direction, begin)
            figures[label] = end - begin
        for node in self.finals:
            figures[f"final v({node})"] = float(raw[f"v({node})"][-1])
        return figures

    @property
    def finals(self):
        return sorted({entry[3] for entry in self.delays})

    @property
    def saved(self):
        nodes = {entry[1] for entry in self.delays} | {entry[3] for entry in self.delays}
        return [f"v({n})" for n in sorted(nodes)]


def _ramp(name, node, points):
    text = " ".join(f"{t:g}n {v:g}" for t, v in points)
    return f"{name} {node} 0 pwl({text})"


def transients(netlist):
    """The bit cell's read, the sense amplifier's output inverter and a flip-flop, from the macro's netlist."""
    cell = netlist.flatten("sky130_fd_bd_sram__openram_dp_cell")
    cell_ports = dict(zip(netlist.subckts["sky130_fd_bd_sram__openram_dp_cell"].ports,
                          ["bl0", "br0", "bl1", "br1", "wl0", "wl1", "vdd", "0"]))
    for device in cell:
        device.nodes = [cell_ports.get(n, n) for n in device.nodes]
    read = Transient(
        "bit cell read", cell,
        [f"vvdd vdd 0 {VDD:g}", "vwl1 wl1 0 0", f"vbl1 bl1 0 {VDD:g}", f"vbr1 br1 0 {VDD:g}",
         "cbl0 bl0 0 20f", "cbr0 br0 0 20f", _ramp("vwl0", "wl0", [(0, 0), (0.1, 0), (0.15, VDD)])],
        f"v(q)=0 v(q_bar)={VDD:g} v(bl0)={VDD:g} v(br0)={VDD:g}", 2.0,
        [("word line to bl0 down 10 %", "wl0", "rise", "bl0", "fall", 0.9 * VDD, 0.0)])
    amplifier = [d for d in netlist.flatten("sky130_fd_bd_sram__openram_sense_amp")
                 if d.path in ("x1007", "x1008")]
    ports = dict(zip(netlist.subckts["sky130_fd_bd_sram__openram_sense_amp"].ports,
                     ["bl", "br", "dout", "en", "vdd", "0"]))
    for device in amplifier:
        device.nodes = [ports.get(n, n) for n in device.nodes]
    inverter = Transient(
        "sense amplifier output inverter", amplifier,
        [f"vvdd vdd 0 {VDD:g}", "cdout dout 0 6.89f",
         _ramp("vin", "dint_bar", [(0, VDD), (0.2, VDD), (0.25, 0), (1.2, 0), (1.25, VDD)])],
        "", 2.2,
        [("dout rise", "dint_bar", "fall", "dout", "rise", VDD / 2, 0.0),
         ("dout fall", "dint_bar", "rise", "dout", "fall", VDD / 2, 1.0)])
    flop = netlist.flatten("sky130_fd_bd_sram__openram_dff")
    ports = dict(zip(netlist.subckts["sky130_fd_bd_sram__openram_dff"].ports, ["d", "q", "clk", "vdd", "0"]))
    for device in flop:
        device.nodes = [ports.get(n, n) for n in device.nodes]
    register = Transient(
        "flip-flop", flop,
        [f"vvdd vdd 0 {VDD:g}", "cq q 0 5f",
         _ramp("vd", "d", [(0, 0), (1.5, 0), (1.55, VDD), (3.5, VDD), (3.55, 0)]),
         _ramp("vclk", "clk", [(0, 0), (1.0, 0), (1.05, VDD), (2.0, VDD), (2.05, 0), (3.0, 0), (3.05, VDD),
                                (4.0, VDD), (4.05, 0), (5.0, 0), (5.05, VDD)])],
        "", 6.5,
        [("clock to q rise", "clk", "rise", "q", "rise", VDD / 2, 2.5),
         ("clock to q fall", "clk", "rise", "q", "fall", VDD / 2, 4.5)])
    return [read, inverter, register]


def transient_comparisons(circuit, library, temp, folder, runs=None):
    figures = {}
    for wrapped in (True, False):
        text = _deck(f"{circuit.name} at {temp:g} C", circuit.devices, circuit.sources, temp, library, wrapped,
                     f".tran 0.1p {circuit.stop:g}n 0 1p", circuit.saved, circuit.initial)
        raw, run = _run(text, Path(folder) / ("wrapped" if wrapped else "bound"))
        if runs is not None:
            runs.append(run)
        try:
            figures[wrapped] = circuit.measure(raw)
        except (MeasureError, RawError) as error:
            raise FidelityError(f"{circuit.name} at {temp:g} C: {error}") from error
    rows = []
    for label, kit in figures[True].items():
        if label.startswith("final"):
            limit = FINAL_LIMIT * VDD
        else:
            limit = max(DELAY_LIMIT * abs(kit), DELAY_FLOOR)
        rows.append(Comparison(f"{circuit.name}, {label}, {temp:g} C", kit, figures[False][label], limit))
    return rows


def check(devices, netlist, library, folder, temperatures=TEMPERATURES):
    """Every distinct device's drain current and the small circuits' delays and final levels, bound
    against the kit's wrappers; raises with the misses by name, else gives the comparisons and runs."""
    folder = Path(folder)
    variant_list = variants(devices)
    runs = []
    jobs = [lambda t=t: current_comparisons(variant_list, library, t, folder / f"currents_{t:g}C", runs)
            for t in temperatures]
    for circuit in transients(netlist):
        slug = circuit.name.replace(" ", "_")
        jobs += [lambda t=t, c=circuit, s=slug: transient_comparisons(c, library, t, folder / f"{s}_{t:g}C", runs)
                 for t in temperatures]
    rows = [row for found in run_all(jobs, per_run_mb=500, label="binding fidelity") for row in found]
    misses = [row for row in rows if row.missed]
    if misses:
        raise BindingError("the bound cards miss the kit's wrappers:\n" + "\n".join(
            f"{row.what}: {row.kit:.9g} wrapped, {row.bound:.9g} bound" for row in misses))
    return variant_list, rows, runs


def report(variant_list, rows, runs, library):
    lines = [f"Binding of the macro's devices against the kit's wrappers, {library.path.name} section {library.section}",
             "Written by python3 -m ixcor.fidelity. Drain current of each variant at (Vgs, Vds) of "
             + ", ".join(f"({g:g}, {d:g})" for g, d in BIASES) + " V,",
             f"relative bound {CURRENT_LIMIT:g}; delays within {100 * DELAY_LIMIT:g} % or {DELAY_FLOOR * 1e12:g} ps, "
             f"final levels within {100 * FINAL_LIMIT:g} % of {VDD:g} V.", "",
             "variant (kit device, W and L in um, m)          largest relative difference of the drain current"]
    for variant in variant_list:
        errors = [row.error / abs(row.kit) for row in rows if row.what.startswith(variant.label + ",")]
        lines.append(f"{variant.label:48} {max(errors):.2e}")
    lines += ["", "circuit, figure, temperature                           wrappers        bound cards"]
    for row in rows:
        if "Vgs" in row.what:
            continue
        if "final" in row.what:
            lines.append(f"{row.what:54} {row.kit:.9f} V   {row.bound:.9f} V")
        else:
            lines.append(f"{row.what:54} {row.kit * 1e12:.6f} ps  {row.bound * 1e12:.6f} ps")
    lines += ["", f"{len(runs)} runs, {sum(r.core_seconds for r in runs):.0f} core-seconds"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    import argparse

    from . import decks
    from .netlist import read_netlist

    parser = argparse.ArgumentParser(prog="python3 -m ixcor.fidelity",
                                     description="check the bound cards against the kit's wrappers")
    parser.add_argument("--section", default="tt")
    parser.add_argument("--build", default="build/fidelity")
    parser.add_argument("--report", default="reports/binding.txt")
    args = parser.parse_args(argv)
    from .binding import ModelLibrary

    library = ModelLibrary(decks.model_library(), args.section)
    netlist = read_netlist(decks.macro_netlist_path())
    try:
        variant_list, rows, runs = check(decks.macro_devices(), netlist, library, args.build)
    except (BindingError, FidelityError) as error:
        print(f"error: {error}")
        return 1
    text = report(variant_list, rows, runs, library)
    Path(args.report).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
