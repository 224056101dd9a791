import pytest

from ixcor import decks
from ixcor.array_model import ArrayModel
from ixcor.ladder import LadderError, ladders, line_level, ordered, reduce_on_ladders, section_line
from ixcor.layout import far_and_near
from ixcor.netlist import Device, Reduction

SIDES = {0: ("left", "below"), 1: ("right", "above")}
ARRAY = "xbank0.xbitcell_array.xbitcell_array"
NFET = "sky130_fd_pr__special_nfet_latch"
MODEL = ArrayModel("0" * 64, "cell", "8.3", (3.12, 1.975), "", "", "",
                   {line: 2.0 for line in ("wl0", "wl1", "bl0", "br0", "bl1", "br1")},
                   {line: 1e-15 for line in ("wl0", "wl1", "bl0", "br0", "bl1", "br1")})


def access(row, column, port=0):
    cell = f"{ARRAY}.xbit_r{row}_c{column}"
    return Device(f"{cell}.x3", [f"xbank0.bl_{port}_{column}", f"xbank0.wl_{port}_{row}", f"{cell}.q", "0"],
                  NFET, {"w": "0.21", "l": "0.15"})


def column(rows, port=0, index=5):
    devices = [access(row, index, port) for row in rows]
    devices.append(Device("xbank0.xport_data0.xpre.xp", ["xbank0.bl_0_5", "pre", "vdd", "vdd"],
                          "sky130_fd_pr__pfet_01v8", {"w": "0.55", "l": "0.15"}))
    return devices


def test_bit_line_cells_run_away_from_the_ports_data_block():
    cells = [f"{ARRAY}.xbit_r{r}_c5" for r in (2, 0, 1)]
    assert ordered("bl", 0, cells, SIDES) == sorted(cells)
    assert ordered("bl", 1, cells, SIDES) == sorted(cells, reverse=True)


def test_word_line_cells_run_away_from_the_ports_decoder():
    cells = [f"{ARRAY}.xbit_r7_c{c}" for c in (10, 3)]
    assert ordered("wl", 0, cells, SIDES) == [cells[1], cells[0]]
    assert ordered("wl", 1, cells, SIDES) == cells


def test_edge_cells_sit_one_at_each_end():
    cells = [f"{ARRAY}.xbit_r1_c5", "xbank0.xbitcell_array.xdummy_row_1.xbit_r0_c5",
             "xbank0.xbitcell_array.xdummy_row_0.xbit_r0_c5", f"{ARRAY}.xbit_r0_c5"]
    assert ordered("bl", 0, cells, SIDES) == ["xbank0.xbitcell_array.xdummy_row_0.xbit_r0_c5", f"{ARRAY}.xbit_r0_c5",
                                              f"{ARRAY}.xbit_r1_c5", "xbank0.xbitcell_array.xdummy_row_1.xbit_r0_c5"]


def replica(index, port, wordline):
    """A replica cell's access device on its port's replica bit line; the index follows the rows upwards."""
    cell = f"xbank0.xbitcell_array.xreplica_col_{port}.xrbc_{index}"
    return Device(f"{cell}.x3", [f"rbl_bl{port}", wordline, f"{cell}.q", "0"], NFET, {"w": "0.21", "l": "0.15"})


def replica_column(port):
    """The replica word line's cell, rows 0 to 2 and the other port's replica row, and the periphery."""
    devices = [replica(1, port, f"xbank0.rbl_wl{port}")]
    devices += [replica(row + 2, port, f"xbank0.wl_{port}_{row}") for row in (2, 0, 1)]
    devices.append(replica(5, port, f"xbank0.rbl_wl{1 - port}"))
    devices.append(Device(f"xcontrol{port}.xdelay_chain.xdinv0.x1", [f"rbl_bl{port}", "in", "vdd", "vdd"],
                          "sky130_fd_pr__pfet_01v8", {"w": "0.55", "l": "0.15"}))
    return devices


@pytest.mark.parametrize("port, order", [(0, [1, 2, 3, 4, 5]), (1, [5, 4, 3, 2, 1])])
def test_replica_cells_run_away_from_the_ports_data_block(port, order):
    cells = [f"xbank0.xbitcell_array.xreplica_col_{port}.xrbc_{index}" for index in (3, 5, 1, 4, 2)]
    assert ordered("bl", port, cells, SIDES, replica=True) == [
        f"xbank0.xbitcell_array.xreplica_col_{port}.xrbc_{index}" for index in order]


@pytest.mark.parametrize("port, far, near", [(0, "xrbc_5", "xrbc_1"), (1, "xrbc_1", "xrbc_5")])
def test_replica_lines_far_cell_is_on_its_last_section(port, far, near):
    moved, found = ladders(replica_column(port), MODEL, sides=SIDES)
    ladder = found[f"rbl_bl{port}"]
    assert len(ladder.taps) == 5
    on = {device.path.split(".")[-2]: device.nodes[0] for device in moved}
    assert on[far] == ladder.taps[-1] and on[near] == ladder.taps[0]
    assert moved[-1].nodes[0] == f"rbl_bl{port}"


@pytest.mark.parametrize("port", [0, 1])
def test_kits_replica_cell_on_the_far_row_is_on_the_last_section(port):
    far = far_and_near(port)[0]
    net = f"rbl_bl{port}"
    devices = [device for device in decks.macro_devices() if net in device.nodes[:3]]
    moved, found = ladders(devices, MODEL, {net}, decks.SECTION_CELLS)
    ladder = found[net]
    on_far_row = [device for device in moved if device.nodes[1] == f"xbank0.wl_{port}_{far.row}"]
    assert len(on_far_row) == 1 and "xreplica_col_" in on_far_row[0].path
    assert ladder.taps[-1] in on_far_row[0].nodes[:3]
    # the replica word line's own cell sits next to the periphery
    on_replica_row = [device for device in moved if device.nodes[1] == f"xbank0.rbl_wl{port}"]
    assert len(on_replica_row) == 1 and ladder.taps[0] in on_replica_row[0].nodes[:3]


def test_three_edge_cells_on_a_line_fail():
    cells = [f"xbank0.xbitcell_array.xdummy_row_{i}.xbit_r0_c5" for i in range(3)]
    with pytest.raises(LadderError, match="3 edge cells"):
        ordered("bl", 0, cells, SIDES)


def test_a_device_that_is_not_a_cell_on_a_line_fails():
    with pytest.raises(LadderError, match="is not a bit cell"):
        ordered("bl", 0, ["xbank0.xsomething.xelse"], SIDES)


def test_one_section_a_cell_carries_the_lines_r_and_c():
    moved, found = ladders(column([0, 1, 2]), MODEL, sides=SIDES)
    ladder = found["xbank0.bl_0_5"]
    assert ladder.taps == ["xbank0.bl_0_5_s1", "xbank0.bl_0_5_s2", "xbank0.bl_0_5_s3"]
    assert ladder.resistance == [2.0, 2.0, 2.0]
    capacitance = [ladder.capacitance[n] for n in ["xbank0.bl_0_5"] + ladder.taps]
    assert capacitance == pytest.approx([0.5e-15, 1e-15, 1e-15, 0.5e-15])
    assert [d.nodes[0] for d in moved[:3]] == ladder.taps
    # the periphery stays on the line's own net
    assert moved[3].nodes[0] == "xbank0.bl_0_5"
    assert any(n.startswith("xbank0.wl_0_") for d in moved for n in d.nodes)


def test_merged_sections_keep_the_totals_and_put_the_far_cell_last():
    _, found = ladders(column([0, 1, 2]), MODEL, group=2, sides=SIDES)
    ladder = found["xbank0.bl_0_5"]
    assert ladder.resistance == [4.0, 2.0]
    assert sum(ladder.capacitance.values()) == pytest.approx(3e-15)
    assert ladder.capacitance["xbank0.bl_0_5_s2"] == pytest.approx(0.5e-15)


def test_a_section_without_cells_fails():
    with pytest.raises(LadderError, match="at least one cell"):
        ladders(column([0]), MODEL, group=0, sides=SIDES)


def test_a_line_the_model_lacks_fails():
    model = ArrayModel("0" * 64, "cell", "8.3", (1, 1), "", "", "", {"wl0": 1.0}, {"wl0": 1e-15})
    with pytest.raises(LadderError, match="no bl0"):
        ladders(column([0]), model, sides=SIDES)


def test_stubs_merge_within_a_section_only():
    devices = column(range(4))
    reduction = Reduction(keep=[f"{ARRAY}.xbit_r3_c5.*"],
                          levels=[(r".*\.q", "0"), (r"xbank0\.wl_\d+_\d+", "0")])
    full, stubs, elements = reduce_on_ladders(devices, reduction, MODEL, group=2, sides=SIDES)
    assert len(full) == 1 and full[0].nodes[0] == "xbank0.bl_0_5_s2"
    # rows 0 and 1 share the first section, row 2 is on the second with the kept row 3
    assert sorted((s.nodes[0], s.params["m"]) for s in stubs if "bl_0_5" in s.nodes[0]) == [
        ("xbank0.bl_0_5_s1", "2"), ("xbank0.bl_0_5_s2", "1")]
    # the kept cell's word line gets a section of its own
    assert sum(line.startswith("RW") for line in elements) == 2 + 1
    assert sum(line.startswith("CW") for line in elements) == 3 + 2


# section nodes and their levels

@pytest.mark.parametrize("node, line", [
    ("xbank0.bl_0_5_s1", "xbank0.bl_0_5"),
    ("xbank0.br_1_63_s16", "xbank0.br_1_63"),
    ("xbank0.wl_0_127_s8", "xbank0.wl_0_127"),
    ("rbl_bl0_s2", "rbl_bl0"),
    ("xbank0.rbl_br_1_1_s3", "xbank0.rbl_br_1_1"),
    ("xbank0.bl_0_5", None),
    ("xbank0.bl_0_5_s", None),
    ("xbank0.rbl_wl0_s1", None),
    ("xbank0.xport_data0.bl_out_5_s1", None),
])
def test_a_section_node_names_its_line(node, line):
    assert section_line(node) == line


@pytest.mark.parametrize("net, level", [
    ("xbank0.wl_0_127", 0.0), ("xbank0.wl_1_0_s4", 0.0), ("xbank0.bl_0_5", 1.8), ("xbank0.br_1_5_s2", 1.8),
    ("rbl_bl1_s1", 1.8), ("xbank0.rbl_bl_0_0", 1.8),
])
def test_word_lines_start_low_and_bit_lines_precharged(net, level):
    assert line_level(net, 1.8) == level


@pytest.mark.parametrize("net", ["xbank0.rbl_wl0", "clk0", "xbank0.wl_0_x_s1", ""])
def test_a_net_on_no_line_has_no_level(net):
    with pytest.raises(LadderError, match="not on a word or bit line"):
        line_level(net, 1.8)


def test_every_tap_of_a_ladder_names_its_line():
    _, found = ladders(column(range(4)), MODEL, group=2, sides=SIDES)
    for net, ladder in found.items():
        assert [section_line(tap) for tap in ladder.taps] == [net] * len(ladder.taps)
        assert section_line(net) is None

