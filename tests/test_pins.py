import re
from types import SimpleNamespace

import numpy as np
import pytest

from ixcor import decks, pins
from ixcor.corners import Corner
from ixcor.netlist import Device
from ixcor.pins import PinError, charge_capacitance, input_pins, measure_capacitances, signature
from ixcor.raw import RawError
from synthetic import write_raw

VDD = 1.8
TIMES = (0.5, 2.55, 4.6)
EPSILON_0 = 8.854e-12
TT = Corner("TT", VDD, 25)


@pytest.fixture(scope="module")
def devices():
    return decks.macro_devices()


def pulse_raw(path, rise_pf, fall_pf, step_ns=0.01):
    """Pin source current of triangular pulses that carry rise_pf * VDD in and fall_pf * VDD back."""
    width = 0.1
    rise_at, fall_at = TIMES[0] + 0.02, TIMES[1] + 0.02
    time = np.unique(np.concatenate([np.arange(0.0, TIMES[2] + step_ns / 2, step_ns),
                                     [rise_at, rise_at + width / 2, rise_at + width,
                                      fall_at, fall_at + width / 2, fall_at + width]]))
    # the source delivers charge into the pin on the rise, so its branch current is negative
    rise_peak = -2 * rise_pf * 1e-12 * VDD / (width * 1e-9)
    fall_peak = 2 * fall_pf * 1e-12 * VDD / (width * 1e-9)
    current = np.interp(time, [0, rise_at, rise_at + width / 2, rise_at + width, fall_at, fall_at + width / 2,
                               fall_at + width, TIMES[2]], [0, 0, rise_peak, 0, 0, fall_peak, 0, 0])
    voltage = np.interp(time, [0, TIMES[0], TIMES[0] + 0.05, TIMES[1], TIMES[1] + 0.05, TIMES[2]],
                        [0, 0, VDD, VDD, 0, 0])
    return write_raw(path, {"time": time * 1e-9, "v(din0_0)": voltage, "vpin#branch": current})


# pins and their classes

def test_input_pins_of_the_macro(devices):
    found = input_pins(devices)
    assert sorted(found) == ["addr0", "addr1", "clk0", "clk1", "csb0", "csb1", "din0", "web0", "wmask0"]
    assert found["din0"] == sorted(f"din0[{n}]" for n in range(32))
    assert found["addr0"] == sorted(f"addr0[{n}]" for n in range(8))
    assert found["addr1"] == sorted(f"addr1[{n}]" for n in range(8))
    assert found["wmask0"] == sorted(f"wmask0[{n}]" for n in range(4))
    for pin in ("clk0", "clk1", "csb0", "csb1", "web0"):
        assert found[pin] == [pin]


def test_register_inputs_share_one_signature_and_clocks_another(devices):
    found = input_pins(devices)
    registers = {signature(devices, net) for name in ("din0", "addr0", "addr1", "wmask0", "csb0", "csb1", "web0")
                 for net in found[name]}
    clocks = {signature(devices, net) for net in ("clk0", "clk1")}
    assert len(registers) == 1 and len(clocks) == 1
    assert registers != clocks
    (register,) = registers
    assert register == (
        ("sky130_fd_pr__nfet_01v8", (("l", "0.15"), ("m", "1"), ("w", "1")), (False, True, False)),
        ("sky130_fd_pr__pfet_01v8", (("l", "0.15"), ("m", "1"), ("w", "3")), (False, True, False)),
    )


def test_signature_tells_gate_from_channel():
    gate = [Device("x1.m1", ["out", "a", "0", "0"], "sky130_fd_pr__nfet_01v8", {"w": "1", "l": "0.15"})]
    channel = [Device("x1.m1", ["a", "g", "0", "0"], "sky130_fd_pr__nfet_01v8", {"w": "1", "l": "0.15"})]
    wider = [Device("x1.m1", ["out", "a", "0", "0"], "sky130_fd_pr__nfet_01v8", {"w": "2", "l": "0.15"})]
    assert signature(gate, "a") != signature(channel, "a")
    assert signature(gate, "a") != signature(wider, "a")
    assert signature(gate, "b") == ()


# charge on synthetic raw files

@pytest.mark.parametrize("rise, fall", [(0.005, 0.005), (0.004, 0.006), (0.006, 0.004)])
def test_charge_gives_the_capacitance(tmp_path, rise, fall):
    path = pulse_raw(tmp_path / "pin.raw", rise, fall)
    assert charge_capacitance(path, VDD, TIMES) == pytest.approx([rise, fall], rel=1e-9)


def test_too_few_points_fail(tmp_path):
    path = pulse_raw(tmp_path / "pin.raw", 0.005, 0.005, step_ns=0.5)
    with pytest.raises(PinError, match=r"pin\.raw: too few points between"):
        charge_capacitance(path, VDD, TIMES)


def test_raw_without_pin_current_fails(tmp_path):
    time = np.linspace(0, 5e-9, 101)
    path = write_raw(tmp_path / "pin.raw", {"time": time, "v(din0_0)": np.zeros_like(time)})
    with pytest.raises(RawError, match=r"pin\.raw.*i\(vpin\)"):
        charge_capacitance(path, VDD, TIMES)


# larger of rise and fall, and of the classes of one bus

def fake_runs(monkeypatch, charges):
    """ngspice replaced by pulse raws; `charges` maps a deck's pin to its rise and fall in pF."""
    def run_deck(text, folder):
        folder.mkdir(parents=True, exist_ok=True)
        rise, fall = charges[folder.name]
        return SimpleNamespace(raw=pulse_raw(folder / "deck.raw", rise, fall), core_seconds=1.0, peak_mb=5.0)
    monkeypatch.setattr(pins, "run_deck", run_deck)


def test_times_of_the_pin_deck(devices):
    _, times = pins.pin_deck("clk0", TT, devices)
    assert times == pytest.approx(TIMES)


@pytest.mark.parametrize("first, second", [((0.004, 0.006), (0.003, 0.002)), ((0.006, 0.004), (0.002, 0.003))])
def test_pin_takes_the_larger_edge(tmp_path, monkeypatch, first, second):
    fake_runs(monkeypatch, {"csb0": first, "clk0": second})
    capacitance, cost = measure_capacitances(TT, tmp_path, workers=2)
    for name in ("din0", "addr0", "addr1", "wmask0", "csb0", "csb1", "web0"):
        assert capacitance[name] == pytest.approx(0.006)
    assert capacitance["clk0"] == capacitance["clk1"] == pytest.approx(0.003)
    assert cost == {"core_seconds": 2.0, "peak_mb": 5.0, "runs": 2}


def small_bus(first_width, second_width):
    return [
        Device("xa.x1", ["xa.n1", "din0[0]", "vssd1", "vssd1"], "sky130_fd_pr__nfet_01v8",
               {"w": first_width, "l": "0.15", "m": "1"}),
        Device("xb.x1", ["xb.n1", "din0[1]", "vssd1", "vssd1"], "sky130_fd_pr__nfet_01v8",
               {"w": second_width, "l": "0.15", "m": "1"}),
    ]


@pytest.mark.parametrize("charges", [{"din0_0": (0.004, 0.004), "din0_1": (0.007, 0.007)},
                                     {"din0_0": (0.007, 0.007), "din0_1": (0.004, 0.004)}])
def test_bus_takes_its_largest_class(tmp_path, monkeypatch, charges):
    monkeypatch.setattr(decks, "macro_devices", lambda: small_bus("1", "2"))
    fake_runs(monkeypatch, charges)
    capacitance, cost = measure_capacitances(TT, tmp_path, workers=2)
    assert capacitance == {"din0": pytest.approx(0.007)}
    assert cost["runs"] == 2


def test_macro_without_input_pins_fails(monkeypatch):
    monkeypatch.setattr(decks, "macro_devices", lambda: [
        Device("xa.x1", ["xa.n1", "xa.g", "vssd1", "vssd1"], "sky130_fd_pr__nfet_01v8", {"w": "1", "l": "0.15"})])
    with pytest.raises(PinError, match="no input pin"):
        measure_capacitances(TT, "unused")


# ngspice against the oxide capacitance of the gates

def model_files():
    combined = decks.kit_root() / "libs.tech" / "combined"
    files = [combined / "continuous" / "models_fet.spice"]
    corner = combined / "corners" / "tt.spice"
    for line in corner.read_text().splitlines():
        found = re.match(r'\.include\s+"([^"]+)"', line)
        if found:
            files.append((corner.parent / found.group(1)).resolve())
    return files


def oxide_thickness(device_model):
    """toxe in m of every bin of the model behind a kit device, which must all agree."""
    for path in model_files():
        if not path.exists():
            continue
        lines = path.read_text().splitlines()
        start = next((n for n, line in enumerate(lines)
                      if re.match(rf"\.subckt\s+{device_model}\s", line, re.IGNORECASE)), None)
        if start is None:
            continue
        element = next(line for line in lines[start:] if line.lower().startswith("m"))
        inner = element.split()[5]
        values = set()
        current = None
        for line in lines:
            header = re.match(r"\.model\s+(\S+)", line, re.IGNORECASE)
            if header:
                current = header.group(1).rsplit(".", 1)[0]
            found = re.search(r"toxe\s*=\s*\{?\s*([0-9.]+(?:[eE][+-]?\d+)?)", line)
            if found and current == inner:
                values.add(float(found.group(1)))
        assert len(values) == 1, f"{path}: {inner} has toxe {sorted(values)}"
        return values.pop()
    raise AssertionError(f"no model file defines {device_model}")


def gate_capacitance(loads):
    """Oxide capacitance in pF of the gates, W and L in um."""
    total = 0.0
    for device in loads:
        oxide = 3.9 * EPSILON_0 / oxide_thickness(device.model)
        area = float(device.params["w"]) * float(device.params["l"]) * float(device.params.get("m", 1))
        total += oxide * area
    return total


def gate_loads(devices, net):
    return sorted((d for d in devices if d.nodes[1] == net), key=lambda d: d.path)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    capacitance, cost = measure_capacitances(TT, tmp_path_factory.mktemp("pins"))
    assert cost["runs"] == 2
    return capacitance


def test_oxide_thickness_of_the_kit_models():
    assert oxide_thickness("sky130_fd_pr__nfet_01v8") == pytest.approx(4.148e-9)
    assert oxide_thickness("sky130_fd_pr__pfet_01v8") == pytest.approx(4.23e-9)
    assert oxide_thickness("sky130_fd_pr__special_nfet_01v8") == pytest.approx(4.148e-9)


def test_register_input_against_its_gate_area(devices, measured):
    loads = gate_loads(devices, "din0[0]")
    assert [(d.path.rsplit(".", 1)[1], d.model, d.params["w"], d.params["l"]) for d in loads] == [
        ("x1009", "sky130_fd_pr__nfet_01v8", "1", "0.15"),
        ("x1010", "sky130_fd_pr__pfet_01v8", "3", "0.15"),
    ]
    hand = gate_capacitance(loads)
    assert hand == pytest.approx(0.00492, rel=0.01)
    assert 0.7 * hand < measured["din0"] < 1.4 * hand


def test_clock_input_against_its_first_inverter(devices, measured):
    loads = gate_loads(devices, "clk0")
    assert [d.path for d in loads] == ["xcontrol0.xclkbuf.xbuf_inv1.xpinv_nmos", "xcontrol0.xclkbuf.xbuf_inv1.xpinv_pmos"]
    assert [(d.model, d.params["w"], d.params["l"]) for d in loads] == [
        ("sky130_fd_pr__special_nfet_01v8", "0.36", "0.15"),
        ("sky130_fd_pr__pfet_01v8", "1.12", "0.15"),
    ]
    hand = gate_capacitance(loads)
    assert hand == pytest.approx(0.00182, rel=0.01)
    assert 0.7 * hand < measured["clk0"] < 1.4 * hand
    assert measured["clk1"] == measured["clk0"]


@pytest.mark.parametrize("process", ["TT", "SS", "FF", "SF", "FS"])
def test_pin_deck_uses_the_models_of_the_corner(devices, process):
    text, _ = pins.pin_deck("clk0", Corner(process, VDD, 25), devices)
    assert f"sky130.lib.spice section {process.lower()}\n" in text
