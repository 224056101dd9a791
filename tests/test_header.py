from pathlib import Path

import numpy as np
import pytest

from ixcor.characterise import shipped_liberty
from ixcor.decks import DeckError
from ixcor.header import HeaderError, Template, read_header, shipped_table

CASES = Path(__file__).parent / "cases"
TINY = CASES / "tiny_macro.lib"


def edited(tmp_path, old, new):
    text = TINY.read_text()
    assert old in text
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def test_tiny_library():
    header = read_header(TINY)
    assert header.library_name == "tiny_macro_2x4_TT_1p5V_30C_lib"
    assert header.delay_model == "table_lookup"
    assert header.units == {
        "time_unit": (1, "ns"),
        "voltage_unit": (1, "V"),
        "current_unit": (1, "uA"),
        "resistance_unit": (1, "kohm"),
        "pulling_resistance_unit": (1, "kohm"),
        "leakage_power_unit": (1, "nW"),
        "capacitive_load_unit": (1, "pf"),
    }
    assert header.thresholds == {
        "input_threshold_pct_rise": 45.0,
        "input_threshold_pct_fall": 55.0,
        "output_threshold_pct_rise": 40.0,
        "output_threshold_pct_fall": 60.0,
        "slew_lower_threshold_pct_rise": 20.0,
        "slew_lower_threshold_pct_fall": 25.0,
        "slew_upper_threshold_pct_rise": 80.0,
        "slew_upper_threshold_pct_fall": 75.0,
    }
    assert header.slew_derate == 0.8
    assert header.default_max_transition == 0.7
    assert header.nom_voltage == 1.5
    assert header.nom_temperature == 30
    assert header.defaults == {
        "default_input_pin_cap": 2.0,
        "default_output_pin_cap": 0.0,
        "default_max_transition": 0.7,
        "default_connection_class": "universal",
    }
    assert header.templates == {
        "DELAY_GRID": Template(
            "input_net_transition", "total_output_net_capacitance", [0.01, 0.1], [0.002, 0.02, 0.2]
        ),
        "CHECK_GRID": Template("related_pin_transition", "constrained_pin_transition", [0.01, 0.1], [0.01, 0.1]),
    }
    assert header.types == {"word": (4, 3, 0), "row": (1, 0, 0)}


def test_tiny_cell():
    cell = read_header(TINY).cell
    assert cell.name == "tiny_macro_2x4"
    assert cell.area == 1234.5
    assert cell.memory == {"type": "ram", "address_width": 1, "word_width": 4}
    assert cell.pg_pins == {"vpwr": ("VPWR", "primary_power"), "vgnd": ("VGND", "primary_ground")}
    assert cell.flags == {"interface_timing": True, "dont_use": True, "dont_touch": True, "map_only": False}
    assert [port.name for port in cell.ports] == ["d", "a", "q", "ready", "ce", "ck"]
    assert [port.direction for port in cell.ports] == ["input", "input", "output", "output", "input", "input"]
    assert [port.bus_type for port in cell.ports] == ["word", "row", "word", None, None, None]
    assert [port.clock for port in cell.ports] == [False, False, False, False, False, True]
    assert cell.port("a").max_transition == 0.1
    assert cell.port("d").max_transition is None
    assert cell.port("d").memory_write == {"address": "a", "clocked_on": "ck"}
    assert cell.port("q").memory_read == {"address": "a"}
    with pytest.raises(KeyError, match="nothing"):
        cell.port("nothing")

    setup = cell.port("d").timings[0]
    assert (setup.related_pin, setup.timing_type, setup.kinds) == ("ck", "setup_rising", ("rise_constraint", "fall_constraint"))
    np.testing.assert_array_equal(setup.tables["fall_constraint"], [[0.25, 0.26], [0.27, 0.28]])

    falling, rising = cell.port("q").timings
    assert (falling.timing_type, falling.timing_sense, falling.kinds) == ("falling_edge", "non_unate", ("cell_rise", "rise_transition"))
    assert (rising.timing_type, rising.kinds) == ("rising_edge", ("cell_fall", "fall_transition"))
    np.testing.assert_array_equal(falling.tables["cell_rise"], [[1.1, 1.2, 1.3], [1.4, 1.5, 1.6]])
    assert rising.indexes["fall_transition"] == ([0.01, 0.1], [0.003, 0.03, 0.3])

    period = cell.port("ck").timings[0]
    assert period.table_templates == {"rise_constraint": "scalar"}
    np.testing.assert_array_equal(period.tables["rise_constraint"], [[4.5]])


def test_shipped_table_follows_the_only_group():
    header = read_header(TINY)
    table = shipped_table(header, "q", "ck", "cell_fall", "falling_edge")
    assert table.timing_type == "rising_edge"
    np.testing.assert_array_equal(table.values, [[0.7, 0.8, 0.9], [1.0, 1.1, 1.2]])
    assert table.index_1 == [0.01, 0.1]
    assert table.index_2 == [0.002, 0.02, 0.2]
    assert header.shipped_table("q", "ck", "fall_transition").index_2 == [0.003, 0.03, 0.3]


def test_shipped_table_prefers_the_asked_edge_in_both_orders():
    header = read_header(TINY)
    falling = shipped_table(header, "ready", "ck", "cell_rise", "falling_edge")
    rising = shipped_table(header, "ready", "ck", "cell_rise", "rising_edge")
    assert falling.timing_type == "falling_edge"
    assert falling.values[0, 0] == 2.1
    assert rising.timing_type == "rising_edge"
    assert rising.values[0, 0] == 3.1
    with pytest.raises(HeaderError, match="more than one table ready from ck cell_rise"):
        shipped_table(header, "ready", "ck", "cell_rise", "combinational")


@pytest.mark.parametrize(
    "pin, related, kind, message",
    [("q", "ce", "cell_rise", "table q from ce"), ("q", "ck", "cell_fall_power", "table q from ck"), ("nothing", "ck", "cell_rise", "pin nothing")],
)
def test_shipped_table_missing(pin, related, kind, message):
    with pytest.raises(HeaderError, match=message) as caught:
        shipped_table(read_header(TINY), pin, related, kind)
    assert str(TINY) in str(caught.value)


@pytest.mark.parametrize(
    "old, new, key",
    [
        ('time_unit : "1ns";', "", "library.time_unit"),
        ("capacitive_load_unit (1, pf);", "", "library.capacitive_load_unit"),
        ('pulling_resistance_unit : "1kohm";', "", "library.pulling_resistance_unit"),
        ("slew_upper_threshold_pct_fall : 75.0;", "", "library.slew_upper_threshold_pct_fall"),
        ("input_threshold_pct_rise : 45.0;", "", "library.input_threshold_pct_rise"),
        ("default_max_transition : 0.7;", "", "library.default_max_transition"),
        ("nom_voltage : 1.5;", "", "library.nom_voltage"),
        ("nom_temperature : 30;", "", "library.nom_temperature"),
        ("area : 1234.5;", "", "cell(tiny_macro_2x4).area"),
        ("word_width : 4;", "", "cell(tiny_macro_2x4).memory.word_width"),
        ("bus_type : row;", "", "cell(tiny_macro_2x4).bus(a).bus_type"),
        ("direction : output;\n      memory_read", "memory_read", "cell(tiny_macro_2x4).bus(q).direction"),
        ('index_1 ("0.01, 0.1");\n    index_2 ("0.002', 'index_2 ("0.002', "lu_table_template(DELAY_GRID).index_1"),
        ("voltage_name : VGND;", "", "cell(tiny_macro_2x4).pg_pin(vgnd).voltage_name"),
        ("timing_type : setup_rising;", "", "cell(tiny_macro_2x4).bus(d).pin(d[3:0]).timing.timing_type"),
        ('related_pin : "ck";\n        timing_type : minimum_period;', "timing_type : minimum_period;", "pin(ck).timing.related_pin"),
        ("type (row)", "type (column)", "type(row)"),
    ],
)
def test_missing_key_names_file_and_key(tmp_path, old, new, key):
    path = edited(tmp_path, old, new)
    with pytest.raises(HeaderError) as caught:
        read_header(path)
    assert key in str(caught.value)
    assert str(path) in str(caught.value)
    assert caught.value.problem == "missing"


@pytest.mark.parametrize(
    "old, new, key, problem",
    [
        ('time_unit : "1ns";', 'time_unit : "1xs";', "library.time_unit", "garbled"),
        ('voltage_unit : "1V";', 'voltage_unit : "volt";', "library.voltage_unit", "garbled"),
        ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, pa);", "library.capacitive_load_unit", "garbled"),
        ("nom_voltage : 1.5;", "nom_voltage : high;", "library.nom_voltage", "garbled"),
        ("direction : input;\n      max_transition", "direction : sideways;\n      max_transition", "bus(a).direction", "garbled"),
        ('values ("1.1, 1.2, 1.3", "1.4, 1.5, 1.6");', 'values ("1.1, 1.2", "1.4, 1.5");', "cell_rise.values", "misshapen"),
        ("word_width : 4;", "word_width : 4.5;", "memory.word_width", "garbled"),
        ("interface_timing : true;", "interface_timing : maybe;", "interface_timing", "garbled"),
        ("nom_voltage : 1.5;", "nom_voltage : 1.5;\n  nom_voltage : 1.6;", "library.nom_voltage", "repeated"),
    ],
)
def test_garbled_key_names_file_and_key(tmp_path, old, new, key, problem):
    path = edited(tmp_path, old, new)
    with pytest.raises(HeaderError) as caught:
        read_header(path)
    assert key in str(caught.value)
    assert str(path) in str(caught.value)
    assert caught.value.problem == problem


def test_unreadable_and_garbled_files(tmp_path):
    missing = tmp_path / "absent.lib"
    with pytest.raises(HeaderError, match="absent.lib: cannot read"):
        read_header(missing)

    broken = tmp_path / "broken.lib"
    broken.write_text(TINY.read_text()[:400])
    with pytest.raises(HeaderError, match="broken.lib: garbled"):
        read_header(broken)


def test_derate_defaults_to_one(tmp_path):
    header = read_header(edited(tmp_path, "slew_derate_from_library : 0.8;", ""))
    assert header.slew_derate == 1.0


def test_shipped_liberty_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(DeckError, match="PDK_ROOT is not set"):
        shipped_liberty()


def test_kit_header():
    header = read_header(shipped_liberty())
    assert header.library_name == "sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C_lib"
    assert header.units["time_unit"] == (1, "ns")
    assert header.units["capacitive_load_unit"][1].lower() == "pf"
    assert header.slew_derate == 1.0
    assert header.default_max_transition == 0.5
    assert (header.nom_voltage, header.nom_temperature) == (1.8, 25)
    assert set(header.thresholds) == {
        f"{kind}_{edge}"
        for kind in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct")
        for edge in ("rise", "fall")
    }
    assert set(header.templates) == {"CELL_TABLE", "CONSTRAINT_TABLE"}
    assert header.templates["CELL_TABLE"].variable_1 == "input_net_transition"
    assert header.templates["CELL_TABLE"].variable_2 == "total_output_net_capacitance"
    assert header.types == {"data": (32, 31, 0), "addr": (8, 7, 0), "wmask": (4, 3, 0)}

    cell = header.cell
    assert cell.name == "sky130_sram_1kbyte_1rw1r_32x256_8"
    assert cell.memory == {"type": "ram", "address_width": 8, "word_width": 32}
    assert cell.pg_pins == {"vccd1": ("VCCD1", "primary_power"), "vssd1": ("VSSD1", "primary_ground")}
    assert all(cell.flags.values())
    assert [port.name for port in cell.ports] == [
        "din0", "dout0", "addr0", "wmask0", "csb0", "web0", "clk0", "dout1", "addr1", "csb1", "clk1",
    ]
    assert [port.name for port in cell.ports if port.clock] == ["clk0", "clk1"]
    assert [port.name for port in cell.ports if port.direction == "output"] == ["dout0", "dout1"]
    assert cell.port("din0").memory_write == {"address": "addr0", "clocked_on": "clk0"}
    assert cell.port("dout1").memory_read == {"address": "addr1"}

    for port in ("dout0", "dout1"):
        table = header.shipped_table(port, "clk" + port[-1], "cell_rise", "falling_edge")
        assert table.timing_type == "falling_edge"
        assert table.values.shape == (len(table.index_1), len(table.index_2))
        assert np.all(table.values > 0)
    kinds = {timing.timing_type for port in cell.ports for timing in port.timings}
    assert {"setup_rising", "hold_rising", "falling_edge", "min_pulse_width", "minimum_period"} <= kinds
