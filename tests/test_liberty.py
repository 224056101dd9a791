import dataclasses
import json
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from ixcor.characterise import CornerResult, cell_figures, shipped_liberty
from ixcor.corners import Corner
from ixcor.header import Template, read_header
from ixcor.liberty import Arc, CellFigures, LibertyError, library_name, write_library

CASES = Path(__file__).parent / "cases"
TINY = CASES / "tiny_macro.lib"
CORNER = Corner("TT", 1.2, -40)


def table(rows, columns, start, step):
    return start + step * np.arange(rows * columns, dtype=float).reshape(rows, columns)


def tiny_figures():
    return CellFigures(
        run_id="run-0042",
        capacitance={"d": 0.00312, "a": 0.00287, "ce": 0.00199, "ck": 0.00455},
        max_capacitance={"q": 0.183},
        arcs=[
            Arc(pin="q", related_pin="ck", timing_type="falling_edge", timing_sense="non_unate",
                template="DELAY_GRID", cell_rise=table(2, 3, 2.5, 0.125), rise_transition=table(2, 3, 0.041, 0.013)),
            Arc(pin="q", related_pin="ck", timing_type="rising_edge", timing_sense="non_unate",
                template="DELAY_GRID", cell_fall=table(2, 3, 0.75, 0.0625), fall_transition=table(2, 3, 0.022, 0.009)),
            Arc(pin="ready", related_pin="ck", timing_type="falling_edge", template="DELAY_GRID",
                index_2=[0.005, 0.05, 0.5], cell_rise=table(2, 3, 3.25, 0.5), rise_transition=table(2, 3, 0.06, 0.02),
                cell_fall=table(2, 3, 3.0, 0.25), fall_transition=table(2, 3, 0.05, 0.01)),
            Arc(pin="d", related_pin="ck", timing_type="setup_rising", template="CHECK_GRID",
                rise_constraint=table(2, 2, 0.115, 0.005), fall_constraint=table(2, 2, 0.131, 0.004)),
            Arc(pin="d", related_pin="ck", timing_type="hold_rising", template="CHECK_GRID",
                rise_constraint=table(2, 2, -0.032, 0.002), fall_constraint=table(2, 2, -0.027, 0.003)),
            Arc(pin="ck", related_pin="ck", timing_type="min_pulse_width", template="scalar",
                rise_constraint=[[3.1]], fall_constraint=[[3.1]]),
            Arc(pin="ck", related_pin="ck", timing_type="minimum_period", template="scalar", rise_constraint=[[6.2]]),
        ],
    )


def kit_figures(header):
    capacitance = {port.name: 0.0071 + 0.0001 * number for number, port in enumerate(header.cell.ports)
                   if port.direction == "input"}
    arcs = []
    for port in "01":
        clock = "clk" + port
        arcs += [
            Arc(pin="dout" + port, related_pin=clock, timing_type="falling_edge", timing_sense="non_unate",
                template="CELL_TABLE", cell_rise=table(3, 3, 3.4, 0.05), rise_transition=table(3, 3, 0.04, 0.03)),
            Arc(pin="dout" + port, related_pin=clock, timing_type="rising_edge", timing_sense="non_unate",
                template="CELL_TABLE", cell_fall=table(3, 3, 0.6, 0.02), fall_transition=table(3, 3, 0.03, 0.02)),
            Arc(pin=clock, related_pin=clock, timing_type="min_pulse_width", template="scalar",
                rise_constraint=[[4.4]], fall_constraint=[[4.4]]),
            Arc(pin=clock, related_pin=clock, timing_type="minimum_period", template="scalar",
                rise_constraint=[[8.8]], fall_constraint=[[8.8]]),
        ]
        inputs = ["addr" + port, "csb" + port] + (["din0", "wmask0", "web0"] if port == "0" else [])
        for name in inputs:
            arcs += [
                Arc(pin=name, related_pin=clock, timing_type="setup_rising", template="CONSTRAINT_TABLE",
                    rise_constraint=table(3, 3, 0.21, 0.01), fall_constraint=table(3, 3, 0.23, 0.01)),
                Arc(pin=name, related_pin=clock, timing_type="hold_rising", template="CONSTRAINT_TABLE",
                    rise_constraint=table(3, 3, -0.05, 0.002), fall_constraint=table(3, 3, -0.04, 0.002)),
            ]
    return CellFigures(run_id="kit-sample", capacitance=capacitance, arcs=arcs,
                       max_capacitance={"dout0": 0.11, "dout1": 0.11})


def port_groups(cell):
    return {str(group.args[0]): group for group in cell.groups if group.group_name in ("bus", "pin")}


def timing_groups(port):
    found = list(port.get_groups("timing"))
    for bit in port.get_groups("pin"):
        found += bit.get_groups("timing")
    return found


def text(value):
    return str(getattr(value, "value", value))


def run_sta(liberty, tmp_path, commands=""):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {liberty}\n{commands}")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Warning" not in output, output
    assert "Error" not in output, output
    return result.stdout


def run_yosys(liberty, tmp_path):
    netlist = tmp_path / "ports.json"
    result = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {liberty}; write_json {netlist}"],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return json.loads(netlist.read_text())["modules"]


@pytest.fixture
def tiny_written(tmp_path):
    header = read_header(TINY)
    path = write_library(tmp_path / "out" / "tiny.lib", header, CORNER, tiny_figures())
    return header, path


def test_library_attributes(tiny_written):
    header, path = tiny_written
    library = parse_liberty(path.read_text())
    assert library.args == ["tiny_macro_2x4_TT_1p2V_n40C_lib"]
    assert library_name(header, CORNER) == "tiny_macro_2x4_TT_1p2V_n40C_lib"
    comment = text(library["comment"])
    assert "ixcor" in comment and "ngspice" in comment and "run-0042" in comment
    assert "outside" not in comment
    assert text(library["time_unit"]) == "1ns"
    assert text(library["current_unit"]) == "1uA"
    assert text(library["leakage_power_unit"]) == "1nW"
    assert library["capacitive_load_unit"] == [1, "pf"]
    for key, value in header.thresholds.items():
        assert float(library[key]) == value
    assert float(library["slew_derate_from_library"]) == 0.8
    assert float(library["nom_voltage"]) == 1.2
    assert float(library["nom_temperature"]) == -40
    assert float(library["nom_process"]) == 1
    assert float(library["default_max_transition"]) == 0.7
    assert text(library["default_operating_conditions"]) == "TT_1p2V_n40C"
    conditions = library.get_group("operating_conditions", "TT_1p2V_n40C")
    assert (float(conditions["process"]), float(conditions["voltage"]), float(conditions["temperature"])) == (1, 1.2, -40)
    assert library.get_attributes("voltage_map") == [["VPWR", 1.2], ["VGND", 0]]
    assert {str(group.args[0]) for group in library.get_groups("type")} == {"word", "row"}


def test_read_back_header(tiny_written):
    header, path = tiny_written
    written = read_header(path)
    assert written.units == header.units
    assert written.thresholds == header.thresholds
    assert written.slew_derate == header.slew_derate
    assert written.templates == header.templates
    assert written.types == header.types
    assert written.defaults == header.defaults
    assert (written.nom_voltage, written.nom_temperature) == (1.2, -40)
    cell = written.cell
    assert cell.name == header.cell.name
    assert cell.area == header.cell.area
    assert cell.memory == header.cell.memory
    assert cell.pg_pins == header.cell.pg_pins
    assert cell.flags == header.cell.flags
    for ours, shipped in zip(cell.ports, header.cell.ports, strict=True):
        assert (ours.name, ours.is_bus, ours.direction, ours.bus_type, ours.clock) == (
            shipped.name, shipped.is_bus, shipped.direction, shipped.bus_type, shipped.clock)
        assert ours.max_transition == shipped.max_transition
        assert ours.memory_read == shipped.memory_read
        assert ours.memory_write == shipped.memory_write


def test_every_value_read_back(tiny_written):
    header, path = tiny_written
    figures = tiny_figures()
    written = read_header(path)
    found = {}
    for port in written.cell.ports:
        for timing in port.timings:
            for kind, values in timing.tables.items():
                found[(port.name, timing.related_pin, timing.timing_type, kind)] = (values, timing.indexes[kind], timing)
    expected = 0
    for arc in figures.arcs:
        for kind, values in arc.tables().items():
            expected += 1
            read, indexes, timing = found[(arc.pin, arc.related_pin, arc.timing_type, kind)]
            np.testing.assert_allclose(read, np.atleast_2d(values), rtol=1e-6)
            assert timing.timing_sense == arc.timing_sense
            assert timing.table_templates[kind] == arc.template
            if arc.template != "scalar":
                template = header.templates[arc.template]
                assert indexes == (arc.index_1 or template.index_1, arc.index_2 or template.index_2)
    assert len(found) == expected


def test_pins_carry_supplies_and_capacitance(tiny_written):
    _, path = tiny_written
    cell = parse_liberty(path.read_text()).get_group("cell")
    ports = port_groups(cell)
    assert list(ports) == ["d", "a", "q", "ready", "ce", "ck"]
    for name, group in ports.items():
        assert text(group["related_power_pin"]) == "vpwr"
        assert text(group["related_ground_pin"]) == "vgnd"
    for name, value in tiny_figures().capacitance.items():
        assert float(ports[name]["capacitance"]) == value
    assert ports["q"]["capacitance"] is None
    assert float(ports["q"]["max_capacitance"]) == 0.183
    assert text(ports["ck"]["clock"]) == "true"
    assert ports["d"]["clock"] is None
    assert float(ports["a"]["max_transition"]) == 0.1
    assert text(ports["q"].get_group("memory_read")["address"]) == "a"
    assert text(ports["d"].get_group("memory_write")["clocked_on"]) == "ck"
    assert text(cell["dont_use"]) == "true"
    assert cell["map_only"] is None
    assert float(cell["area"]) == 1234.5
    memory = cell.get_group("memory")
    assert (text(memory["type"]), int(memory["address_width"]), int(memory["word_width"])) == ("ram", 1, 4)


def test_edges_go_in_separate_groups(tiny_written):
    _, path = tiny_written
    ports = port_groups(parse_liberty(path.read_text()).get_group("cell"))
    groups = timing_groups(ports["q"])
    assert [text(group["timing_type"]) for group in groups] == ["falling_edge", "rising_edge"]
    assert [sorted(sub.group_name for sub in group.groups) for group in groups] == [
        ["cell_rise", "rise_transition"], ["cell_fall", "fall_transition"]]
    assert str(ports["q"].get_groups("pin")[0].args[0]) == "q[3:0]"
    assert ports["ce"].get_groups("timing") == []


def test_template_with_extra_points(tmp_path):
    header = read_header(TINY)
    wide = Template("input_net_transition", "total_output_net_capacitance", [0.01, 0.1], [0.002, 0.02, 0.2, 0.4])
    figures = tiny_figures()
    for arc in figures.arcs:
        if arc.template == "DELAY_GRID":
            arc.index_2 = [0.002, 0.02, 0.2, 0.4]
            for kind in arc.tables():
                setattr(arc, kind, table(2, 4, 1.5, 0.25))
    path = write_library(tmp_path / "wide.lib", header, CORNER, figures, templates={"DELAY_GRID": wide})
    written = read_header(path)
    assert written.templates["DELAY_GRID"] == wide
    assert written.templates["CHECK_GRID"] == header.templates["CHECK_GRID"]
    table_text = path.read_text().split("cell (")[1]
    assert "index_2" not in table_text
    np.testing.assert_allclose(written.shipped_table("q", "ck", "cell_fall").values, table(2, 4, 1.5, 0.25))
    run_sta(path, tmp_path)


def test_six_significant_digits(tmp_path):
    figures = tiny_figures()
    figures.arcs[0].cell_rise = np.full((2, 3), 0.123456789)
    figures.capacitance["ce"] = 0.00123456789
    path = write_library(tmp_path / "digits.lib", read_header(TINY), CORNER, figures)
    content = path.read_text()
    assert '"0.123457, 0.123457, 0.123457"' in content
    assert "capacitance : 0.00123457;" in content


def test_extrapolated_corner_is_flagged(tmp_path):
    path = write_library(tmp_path / "hot.lib", read_header(TINY), Corner("TT", 1.8, 150), tiny_figures())
    comment = text(parse_liberty(path.read_text())["comment"])
    assert "150 C" in comment and "outside" in comment


def test_opensta_and_yosys_read_tiny(tiny_written, tmp_path):
    _, path = tiny_written
    run_sta(path, tmp_path)
    modules = run_yosys(path, tmp_path)
    assert list(modules) == ["tiny_macro_2x4"]


def test_kit_cell_reads_clean_in_opensta_and_yosys(tmp_path):
    header = read_header(shipped_liberty())
    corner = Corner("TT", 1.8, 25)
    path = write_library(tmp_path / "kit.lib", header, corner, kit_figures(header))
    assert read_header(path).library_name == "sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C_lib"

    cell = header.cell.name
    names = run_sta(path, tmp_path, (
        f"foreach pin [get_lib_pins -of_objects [get_lib_cells {library_name(header, corner)}/{cell}]] "
        "{ puts [get_full_name $pin] }\n"))
    seen = set(names.split())
    widths = {port.name: header.types[port.bus_type][0] if port.is_bus else 1 for port in header.cell.ports}
    assert {name for name in seen if "[" not in name} == set(widths)
    assert len(seen) == len(widths) + sum(width for port, width in widths.items() if header.cell.port(port).is_bus)

    modules = run_yosys(path, tmp_path)
    ports = modules[cell]["ports"]
    assert {name: len(port["bits"]) for name, port in ports.items()} == widths
    assert {name: port["direction"] for name, port in ports.items()} == {
        port.name: port.direction for port in header.cell.ports}


def test_missing_input_capacitance_raises(tmp_path):
    figures = tiny_figures()
    del figures.capacitance["ce"]
    target = tmp_path / "missing.lib"
    with pytest.raises(LibertyError, match="no capacitance for input ce"):
        write_library(target, read_header(TINY), CORNER, figures)
    assert not target.exists()


def bad_arc(**changes):
    arc = tiny_figures().arcs[0]
    return dataclasses.replace(arc, **changes)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda f: f.capacitance.update(q=0.001), "capacitance given for q"),
        (lambda f: f.capacitance.update(ce=-0.001), "capacitance of ce must be a positive"),
        (lambda f: f.capacitance.update(ce=float("nan")), "capacitance of ce must be a positive"),
        (lambda f: f.capacitance.update(ce="small"), "garbled capacitance of ce"),
        (lambda f: f.max_capacitance.update(d=0.1), "max_capacitance given for d"),
        (lambda f: setattr(f, "run_id", ""), "run id"),
        (lambda f: setattr(f, "run_id", 'a"b'), "run id"),
        (lambda f: f.arcs.append(bad_arc(pin="z")), "z is not a pin"),
        (lambda f: f.arcs.append(bad_arc(related_pin="clock")), "related pin clock is not a pin"),
        (lambda f: f.arcs.append(bad_arc(timing_type="rising_edge", template="WIDE")), "unknown template WIDE"),
        (lambda f: f.arcs.append(bad_arc(timing_sense="unate")), "unknown timing_sense"),
        (lambda f: f.arcs.append(bad_arc(timing_type="rising_edge", cell_rise=np.ones((3, 2)))), "shape"),
        (lambda f: f.arcs.append(bad_arc(timing_type="rising_edge", cell_rise=np.full((2, 3), np.inf))), "non-finite"),
        (lambda f: f.arcs.append(bad_arc(timing_type="rising_edge", rise_transition=None)), "must come together"),
        (lambda f: f.arcs.append(bad_arc(timing_type="setup_rising")), "does not belong"),
        (lambda f: f.arcs.append(bad_arc(timing_type="rising_edge", rise_constraint=np.ones((2, 3)))), "does not belong"),
        (lambda f: f.arcs.append(bad_arc()), "given twice"),
        (lambda f: f.arcs.append(bad_arc(timing_type="rising_edge", cell_rise=None, rise_transition=None)), "no table"),
        (lambda f: f.arcs.append(bad_arc(timing_type="rising_edge", index_1=[0.1, 0.01])), "increasing"),
        (lambda f: f.arcs.append(bad_arc(timing_type="rising_edge", template="scalar", index_1=[0.01])), "scalar table"),
        (lambda f: f.arcs.append(bad_arc(timing_type="rising_edge", template="scalar")), "the index gives \\(1, 1\\)"),
    ],
)
def test_bad_figures_raise(tmp_path, change, message):
    figures = tiny_figures()
    change(figures)
    target = tmp_path / "bad.lib"
    with pytest.raises(LibertyError, match=message) as caught:
        write_library(target, read_header(TINY), CORNER, figures)
    assert str(target) in str(caught.value)
    assert not target.exists()


@pytest.mark.parametrize("key, unit", [("capacitive_load_unit", (1, "ff")), ("time_unit", (1, "ps"))])
def test_units_other_than_ns_and_pf_raise(tmp_path, key, unit):
    header = read_header(TINY)
    header.units[key] = unit
    with pytest.raises(LibertyError, match=key):
        write_library(tmp_path / "units.lib", header, CORNER, tiny_figures())


# committed clock

CLOCK = {"high": 2.4, "low": 2.7, "time4": 0.873, "run": "TT_1p8V_100C-session5"}
CLOCK_CHECKS = {"min_pulse_width": (2.4, 2.7), "minimum_period": (5.1, 5.1)}


def complete_result(header):
    """Both ports on the kit's grid, every read alike."""
    grid = header.templates["CELL_TABLE"]
    bits = ["p0_r127_c63", "p0_r0_c0", "p1_r0_c0", "p1_r127_c63"]
    result = CornerResult("TT_1p8V_100C", 1.8, 100.0, "clock-made-up", list(grid.index_1), list(grid.index_2), bits)
    for bit in bits:
        for slew in grid.index_1:
            for load in grid.index_2:
                result.reads.append(dict(bit=bit, slew=slew, load=load, fall_edge="rising_edge", access=1.2,
                                         rise_transition=0.1, fall_delay=0.4, fall_transition=0.05))
    result.capacitance = {port.name: 0.005 for port in header.cell.ports if port.direction == "input"}
    return result


def test_committed_clock_gives_both_clocks_their_checks():
    header = read_header(shipped_liberty())
    arcs = cell_figures(complete_result(header), clock=CLOCK).arcs
    checks = {(arc.pin, arc.related_pin, arc.timing_type): arc for arc in arcs if arc.pin.startswith("clk")}
    assert sorted(checks) == sorted((pin, pin, kind) for pin in ("clk0", "clk1") for kind in CLOCK_CHECKS)
    for (pin, _, kind), arc in checks.items():
        assert arc.template == "scalar"
        rise, fall = CLOCK_CHECKS[kind]
        assert arc.rise_constraint.tolist() == [[pytest.approx(rise)]]
        assert arc.fall_constraint.tolist() == [[pytest.approx(fall)]]
        assert arc.cell_rise is None and arc.cell_fall is None


def test_no_clock_gives_no_clock_checks():
    header = read_header(shipped_liberty())
    arcs = cell_figures(complete_result(header)).arcs
    assert not [arc for arc in arcs if arc.pin.startswith("clk") or arc.timing_type in CLOCK_CHECKS]
    assert {arc.pin for arc in arcs} == {"dout0", "dout1"}


def test_clock_checks_are_written_in_the_shipped_form_and_read_back(tmp_path):
    header = read_header(shipped_liberty())
    corner = Corner("TT", 1.8, 100)
    path = write_library(tmp_path / "clock.lib", header, corner, cell_figures(complete_result(header), clock=CLOCK))

    cell = parse_liberty(path.read_text()).get_group("cell", header.cell.name)
    for pin in ("clk0", "clk1"):
        groups = {text(group["timing_type"]): group for group in timing_groups(port_groups(cell)[pin])}
        assert set(groups) == set(CLOCK_CHECKS)
        for kind, (rise, fall) in CLOCK_CHECKS.items():
            group = groups[kind]
            assert text(group["related_pin"]) == pin
            assert [str(table.args[0]) for table in group.groups] == ["scalar", "scalar"]
            assert float(group.get_group("rise_constraint").get_array("values")[0][0]) == pytest.approx(rise)
            assert float(group.get_group("fall_constraint").get_array("values")[0][0]) == pytest.approx(fall)

    written = read_header(path)
    for pin in ("clk0", "clk1"):
        timings = {timing.timing_type: timing for timing in written.cell.port(pin).timings}
        assert set(timings) == set(CLOCK_CHECKS)
        for kind, (rise, fall) in CLOCK_CHECKS.items():
            assert timings[kind].related_pin == pin
            assert timings[kind].table_templates == {"rise_constraint": "scalar", "fall_constraint": "scalar"}
            assert timings[kind].tables["rise_constraint"].tolist() == [[pytest.approx(rise)]]
            assert timings[kind].tables["fall_constraint"].tolist() == [[pytest.approx(fall)]]

    run_sta(path, tmp_path)
