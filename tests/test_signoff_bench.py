import pytest

from ixcor import signoff_bench
from ixcor.signoff_bench import BenchError, address_source, port_list


def test_port_list_keeps_the_subcircuit_order(tmp_path):
    netlist = tmp_path / "macro.sp"
    netlist.write_text("* macro\n.subckt sky130_sram_1kbyte_1rw1r_32x256_8 din0[1] din0[0] clk0 vccd1 vssd1\n"
                       "x0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    assert port_list(netlist) == ["din0[1]", "din0[0]", "clk0", "vccd1", "vssd1"]


def test_netlist_without_the_macro_fails(tmp_path):
    netlist = tmp_path / "other.sp"
    netlist.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(BenchError, match="no .subckt sky130_sram_1kbyte_1rw1r_32x256_8"):
        port_list(netlist)


def test_steady_address_bit_is_a_level():
    assert address_source("addr0_3", 1, 1, (5.0, 12.0), 1.8) == "vaddr0_3 addr0_3 0 1.8"


@pytest.mark.parametrize("zero, one, levels", [(0, 1, ("0", "1.8", "1.8", "0")), (1, 0, ("1.8", "0", "0", "1.8"))])
def test_switching_address_bit_holds_zeros_ones_zeros(zero, one, levels):
    text = address_source("addr0_0", zero, one, (5.0, 12.0), 1.8)
    values = text.split("pwl(")[1].rstrip(")").split()
    assert values[1::2] == [levels[0], levels[0], levels[1], levels[2], levels[3]]
    assert values[0::2] == ["0", "5n", "5.05n", "12n", "12.05n"]


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert signoff_bench.main() == 2
    assert "environment is incomplete" in capsys.readouterr().err


def test_port_list_follows_an_include(tmp_path):
    macro = tmp_path / "macro.sp"
    macro.write_text(".subckt sky130_sram_1kbyte_1rw1r_32x256_8 clk0 vccd1 vssd1\n.ends\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* the cells of bench read\n.include "{macro}"\n')
    assert port_list(cells) == ["clk0", "vccd1", "vssd1"]


def test_include_without_the_macro_fails(tmp_path):
    other = tmp_path / "other.sp"
    other.write_text(".subckt other a\n.ends\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(f".include {other.name}\n")
    with pytest.raises(BenchError, match="cells.spice: no .subckt"):
        port_list(cells)
