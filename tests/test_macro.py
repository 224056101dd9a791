import re

import pytest

from ixcor import macro
from ixcor.decks import MACRO, macro_devices, macro_netlist_path
from ixcor.netlist import NetlistError, parse_netlist

LINE = re.compile(r"^(X[FS]\d+) (.*?) \$ (\S+)$")


@pytest.fixture(scope="module")
def built():
    text, full, stubs = macro.build()
    devices = []
    for line in text.splitlines():
        found = LINE.match(line)
        if found:
            words = found.group(2).split()
            params = dict(word.split("=", 1) for word in words[5:])
            devices.append((found.group(1), words[:4], words[4], params, found.group(3)))
    return text, full, stubs, devices


def kit_ports():
    lines = macro_netlist_path().read_text().splitlines()
    start = next(at for at, line in enumerate(lines) if line.upper().startswith(f".SUBCKT {MACRO.upper()} "))
    words = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


def test_ports_in_kit_order(built):
    text = built[0]
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    ports = header.split()[2:]
    assert ports == kit_ports()
    assert ports[-2:] == ["vccd1", "vssd1"]
    assert "din0[31]" in ports and "din0_31" not in ports
    assert parse_netlist(text).subckts[MACRO].ports == ports


def test_bus_bits_keep_their_brackets(built):
    nodes = {node for _, nodes, _, _, _ in built[3] for node in nodes}
    assert {"din0[0]", "addr1[7]", "dout1[31]", "wmask0[3]", "clk0", "csb1"} <= nodes
    assert not {"din0_0", "dout1_31", "vdd", "0"} & nodes


def test_every_kit_model_is_kept(built):
    kit = {device.model for device in macro_devices()}
    assert {model for _, _, model, _, _ in built[3]} == kit
    assert ".lib" not in built[0] and ".model" not in built[0].lower()


def test_counts_match_lines(built):
    _, full, stubs, devices = built
    assert sum(name.startswith("XF") for name, *_ in devices) == full
    assert sum(name.startswith("XS") for name, *_ in devices) == stubs
    assert full + stubs < 8000


@pytest.mark.parametrize("row", macro.ROWS_KEPT)
def test_kept_row_in_full(built, row):
    per_cell = {}
    for name, _, _, _, path in built[3]:
        found = re.match(rf"xbank0\.xbitcell_array\.xbitcell_array\.xbit_r{row}_c(\d+)\.", path)
        if found:
            assert name.startswith("XF")
            per_cell[int(found.group(1))] = per_cell.get(int(found.group(1)), 0) + 1
    assert sorted(per_cell) == list(range(64))
    assert set(per_cell.values()) == {16}


def test_other_rows_are_not_kept(built):
    kept = [path for name, _, _, _, path in built[3] if name.startswith("XF") and ".xbitcell_array.xbitcell_array." in path]
    assert {int(re.search(r"xbit_r(\d+)_", path).group(1)) for path in kept} == set(macro.ROWS_KEPT)


def test_stub_count_on_one_bit_line(built):
    devices = built[3]
    bitline = "xbank0.bl_0_5"
    kept = {path for name, _, _, _, path in devices if name.startswith("XF")}
    merged = [device for device in macro_devices()
              if device.path not in kept and bitline in device.nodes[:3]]
    on_line = re.compile(rf"{re.escape(bitline)}(_s\d+)?")
    stubs = [(nodes, params) for name, nodes, _, params, _ in devices
             if name.startswith("XS") and any(on_line.fullmatch(n) for n in nodes)]
    assert sum(float(params["m"]) for _, params in stubs) == len(merged)

    # the port 0 access devices of the 126 other rows, their storage nodes at vssd1, merged within the
    # two sections that hold rows 1 to 62 (after a dummy cell and row 0) and rows 63 to 126
    access = [params for nodes, params in stubs
              if on_line.fullmatch(nodes[0]) and nodes[1:] == ["vssd1", "vssd1", "vssd1"] and params["l"] == "0.15"]
    assert sorted(float(params["m"]) for params in access) == [62, 64]


def test_wordline_drivers_only_for_kept_rows(built):
    drivers = {re.search(r"xwl_driver_and(\d+)\.", path).group(1)
               for name, _, _, _, path in built[3] if name.startswith("XF") and "xwl_driver_and" in path}
    assert drivers == {str(row) for row in macro.ROWS_KEPT}


def test_missing_netlist(tmp_path):
    missing = tmp_path / "absent.spice"
    with pytest.raises(NetlistError, match="absent.spice"):
        macro.build(missing)


def test_garbled_netlist(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(f".subckt {MACRO} a vccd1 vssd1\nR1 a vccd1 1k\n.ends\n")
    with pytest.raises(NetlistError, match="garbled.spice: .* holds wire elements"):
        macro.build(garbled)
    garbled.write_text(f".subckt {MACRO} a vccd1 vssd1\nL1 a vccd1 1n\n.ends\n")
    with pytest.raises(NetlistError, match="garbled.spice:2: unsupported element 'l1'"):
        macro.build(garbled)


def test_truncated_netlist(tmp_path):
    truncated = tmp_path / "truncated.spice"
    truncated.write_text("\n".join(macro_netlist_path().read_text().splitlines()[:-20]) + "\n")
    with pytest.raises(NetlistError, match=f"truncated.spice: subcircuit {MACRO} has no .ends"):
        macro.build(truncated)


def test_netlist_without_the_macro(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt other a vccd1 vssd1\nX0 a a vssd1 vssd1 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    with pytest.raises(NetlistError, match=f"other.spice: no subcircuit {MACRO}"):
        macro.build(other)


SMALL = """.subckt {macro} a[0] {supplies}
Xcontrol0 a[0] {inner} vccd1 vssd1 inv
.ends
.subckt inv A Z vdd gnd
X0 Z A gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 Z A vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
"""


def test_small_macro_builds(tmp_path):
    source = tmp_path / "small.spice"
    source.write_text(SMALL.format(macro=MACRO, supplies="vccd1 vssd1", inner="z"))
    text, full, stubs = macro.build(source)
    assert (full, stubs) == (2, 0)
    assert "XF0 z a[0] vssd1 vssd1 sky130_fd_pr__nfet_01v8" in text


def test_inner_net_that_clashes_with_a_port(tmp_path):
    source = tmp_path / "clash.spice"
    source.write_text(SMALL.format(macro=MACRO, supplies="vccd1 vssd1", inner="a_0"))
    with pytest.raises(NetlistError, match=r"clash\.spice: inner nets \['a_0'\]"):
        macro.build(source)


def test_macro_without_a_supply_port(tmp_path):
    source = tmp_path / "nosupply.spice"
    source.write_text(SMALL.format(macro=MACRO, supplies="vccd1 gnd", inner="z").replace("vssd1", "gnd"))
    with pytest.raises(NetlistError, match="nosupply.spice: .* has no port vssd1"):
        macro.build(source)


def test_main_writes_and_fails(tmp_path, capsys):
    source = tmp_path / "small.spice"
    source.write_text(SMALL.format(macro=MACRO, supplies="vccd1 vssd1", inner="z"))
    output = tmp_path / "out" / "macro.sp"
    assert macro.main([str(output), "--source", str(source)]) == 0
    assert output.read_text().startswith("* ")
    assert macro.main([str(tmp_path / "other.sp"), "--source", str(tmp_path / "absent.spice")]) == 1
    assert "absent.spice" in capsys.readouterr().err
    assert not (tmp_path / "other.sp").exists()


def test_every_bit_line_and_the_kept_word_lines_carry_pi_sections(built):
    text = built[0]
    resistors = [line.split() for line in text.splitlines() if line.startswith("RW")]
    lines = {words[1].rsplit("_s", 1)[0] for words in resistors}
    bit_lines = {f"xbank0.{kind}_{port}_{column}" for kind in ("bl", "br") for port in (0, 1) for column in range(64)}
    word_lines = {f"xbank0.wl_{port}_{row}" for port in (0, 1) for row in (0, 127)}
    replica = {"rbl_bl0", "rbl_bl1"} | {f"xbank0.rbl_{kind}_{port}_{column}" for kind in ("bl", "br")
                                        for port in (0, 1) for column in (0, 1)} - {"xbank0.rbl_bl_0_0",
                                                                                     "xbank0.rbl_bl_1_1"}
    assert lines == bit_lines | word_lines | replica
    capacitors = [line.split() for line in text.splitlines() if line.startswith("CW")]
    assert {words[2] for words in capacitors} == {"vssd1"}


def test_wire_elements_are_read_and_not_flattened(built):
    netlist = parse_netlist(built[0])
    assert netlist.subckts[MACRO].wires
    with pytest.raises(NetlistError, match="wire elements"):
        netlist.flatten(MACRO)
