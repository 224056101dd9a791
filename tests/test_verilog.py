import re
import subprocess
from pathlib import Path

import pytest

from ixcor.decks import DeckError
from ixcor.verilog import VerilogError, kit_model, middle_delays, model_text

# a Liberty of this project with the access arcs of both ports and their resets left out
LIBERTY = Path(__file__).parent / "cases" / "access_arcs_TT_1p8V_100C.lib"


def middle_entries(port):
    """The middle entries of dout's delay tables, read from the Liberty's text."""
    text = LIBERTY.read_text()
    bus = text[text.index(f"bus (dout{port})"):]
    bus = bus[:bus.index("\n    }\n")]
    entries = {}
    for kind in ("cell_rise", "cell_fall"):
        found = re.search(kind + r" \(CELL_TABLE\) \{\s*values \((.*?)\);", bus, re.S)
        if found:
            rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', found.group(1))]
            # an odd number of points each way puts the middle entry on the grid
            assert len(rows) % 2 == 1 and all(len(row) == len(rows) for row in rows)
            entries[kind] = rows[len(rows) // 2][len(rows) // 2]
    return entries


@pytest.fixture(scope="module")
def text():
    return model_text(kit_model().read_text(), LIBERTY)


def test_memory_is_declared_before_its_first_use(text):
    declared = text.index("mem [0:RAM_DEPTH-1]")
    assert declared < text.index("mem[addr0_reg]")


def test_specify_delays_are_the_liberty_middle_entries(text):
    found = {int(port): [float(v) for v in values.split(",")] for port, values in
             re.findall(r"\(clk(\d) \*> dout\d\) = \(([\d., ]+)\);", text)}
    assert sorted(found) == [0, 1]
    for port in (0, 1):
        entries = middle_entries(port)
        expected = [entries["cell_rise"]] + ([entries["cell_fall"]] if "cell_fall" in entries else [])
        assert found[port] == pytest.approx(expected, abs=5e-5)
    assert found[0][0] == pytest.approx(1.6604, abs=5e-5)
    assert found[1][0] == pytest.approx(1.9131, abs=5e-5)


def test_left_out_reset_gives_the_rise_delay_alone(tmp_path):
    # this corner leaves its reset tables out, so its paths carry one delay each
    assert middle_delays(LIBERTY, 0)[1] is None


def test_iverilog_compiles_the_model(text, tmp_path):
    source = tmp_path / "model.v"
    source.write_text(text)
    result = subprocess.run(["iverilog", "-o", str(tmp_path / "model.vvp"), str(source)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_model_without_memory_fails():
    with pytest.raises(VerilogError, match="no declaration of mem"):
        model_text("module m; endmodule\n", LIBERTY)


def test_liberty_without_dout_delays_fails(tmp_path):
    text, count = re.subn(r"(bus \(dout0\).*?)          cell_rise \(CELL_TABLE\) \{.*?\n          \}\n", r"\1",
                          LIBERTY.read_text(), count=1, flags=re.S)
    assert count == 1
    path = tmp_path / "without_dout0_delays.lib"
    path.write_text(text)
    assert middle_delays(path, 1)[0] == pytest.approx(middle_entries(1)["cell_rise"])
    with pytest.raises(VerilogError, match="without_dout0_delays.lib: dout0 has no cell_rise"):
        middle_delays(path, 0)


def test_kit_model_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(DeckError, match="PDK_ROOT is not set"):
        kit_model()


def test_liberty_without_the_dout_bus_fails(tmp_path):
    text = LIBERTY.read_text().replace("bus (dout1)", "bus (dataout1)", 1)
    path = tmp_path / "without_dout1.lib"
    path.write_text(text)
    with pytest.raises(VerilogError, match="no pin or bus 'dout1'"):
        middle_delays(path, 1)


def test_left_out_rise_gives_the_port_no_path(tmp_path):
    from ixcor.verilog import model_text, kit_model
    text = model_text(kit_model().read_text(), LIBERTY, left_out=["dout0"])
    specify = text[text.index("  specify"):text.index("  endspecify")]
    assert "(clk0 *> dout0)" not in specify and "(clk1 *> dout1)" in specify


def test_left_out_rise_with_a_reset_gives_the_reset_delay_alone():
    # an earlier Liberty of the corner, written by ixcor with dout1's reset and without dout0's tables and dout1's rise
    written = Path(__file__).parent / "cases" / "dout1_reset_only_TT_1p8V_100C.lib"
    rise, fall = middle_delays(written, 1)
    assert rise is None and fall == pytest.approx(1.4465, abs=5e-4)
    model = model_text(kit_model().read_text(), written, left_out=["dout0", "dout1"])
    specify = model[model.index("  specify"):model.index("  endspecify")]
    assert "(clk0 *> dout0)" not in specify
    assert f"(clk1 *> dout1) = ({fall:.4f});" in specify
    with pytest.raises(VerilogError, match="dout1 has no cell_rise"):
        model_text(kit_model().read_text(), written, left_out=["dout0"])
    with pytest.raises(VerilogError, match="dout0 has no cell_rise and no cell_fall"):
        model_text(kit_model().read_text(), written, left_out=["dout1"])


def test_a_liberty_without_dout_tables_gives_an_empty_specify_block_only_when_all_are_left_out():
    written = Path(__file__).parents[1] / "libs" / "sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_100C.lib"
    model = model_text(kit_model().read_text(), written, left_out=["dout0", "dout1"])
    assert model[model.index("  specify"):].startswith("  specify\n  endspecify")
    with pytest.raises(VerilogError, match="dout1 has no cell_rise and no cell_fall"):
        model_text(kit_model().read_text(), written, left_out=["dout0"])
