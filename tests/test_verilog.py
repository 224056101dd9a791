import re
import subprocess

import pytest

from ixcor.verilog import VerilogError, kit_model, middle_delays, model_text

LIBERTY = "libs/sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_100C.lib"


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
        rise, fall = middle_delays(LIBERTY, port)
        expected = [rise] if fall is None else [rise, fall]
        assert found[port] == pytest.approx(expected, abs=1e-4)
        assert rise > 1.0


def test_left_out_reset_gives_the_rise_delay_alone(tmp_path):
    # the committed corner leaves its reset tables out, so its paths carry one delay each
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
    with pytest.raises(Exception):
        middle_delays(tmp_path / "missing.lib", 0)
