import pytest

from ixcor.array_model import ArrayModel
from ixcor.ladder import ladders, reduce_on_ladders
from ixcor.netlist import Device, Reduction
from ixcor.slices import Fold, Slice, SliceError, band_of, centroid, merge

SIDES = {0: ("left", "below"), 1: ("right", "above")}
ARRAY = "xbank0.xbitcell_array.xbitcell_array"
DATA = "xbank0.xport_data0"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
ROW = 3
READ_BIT = 3
MODEL = ArrayModel("0" * 64, "cell", "8.3", (3.12, 1.975), "", "", "",
                   {line: 2.0 for line in ("wl0", "wl1", "bl0", "br0", "bl1", "br1")},
                   {line: 1e-15 for line in ("wl0", "wl1", "bl0", "br0", "bl1", "br1")})
SHARED = frozenset({"xbank0.sel0_0", "xbank0.sel0_1", "p_en_bar0", "s_en0"})


def device(path, nodes, model=NFET, w="0.21", m="1"):
    return Device(path, list(nodes), model, {"w": w, "l": "0.15", "m": m})


def column(index, mux_width="2.88"):
    """A column of four rows: the accessed row's cell in full, the other rows' access devices, its precharge
    and its half of the column mux."""
    bit, select = index // 2, index % 2
    bl, br = f"xbank0.bl_0_{index}", f"xbank0.br_0_{index}"
    cell = f"{ARRAY}.xbit_r{ROW}_c{index}"
    found = [device(f"{cell}.x3", [bl, f"xbank0.wl_0_{ROW}", f"{cell}.q", "vssd1"]),
             device(f"{cell}.x7", [br, f"xbank0.wl_0_{ROW}", f"{cell}.q_bar", "vssd1"]),
             device(f"{cell}.x1", ["vssd1", f"{cell}.q_bar", f"{cell}.q", "vssd1"]),
             device(f"{cell}.x5", ["vssd1", f"{cell}.q", f"{cell}.q_bar", "vssd1"]),
             device(f"{cell}.x9", [f"{cell}.q", f"{cell}.q_bar", "vccd1", "vccd1"], PFET, "0.14"),
             device(f"{cell}.x8", ["vccd1", f"{cell}.q", f"{cell}.q_bar", "vccd1"], PFET, "0.14"),
             device(f"{cell}.x13", [f"{cell}.q", f"xbank0.wl_0_{ROW}", f"{cell}.q", "vccd1"], PFET, "0.14")]
    for row in range(ROW):
        other = f"{ARRAY}.xbit_r{row}_c{index}"
        found.append(device(f"{other}.x3", [bl, f"xbank0.wl_0_{row}", f"{other}.q", "vssd1"]))
        found.append(device(f"{other}.x7", [br, f"xbank0.wl_0_{row}", f"{other}.q_bar", "vssd1"]))
    precharge = f"{DATA}.xprecharge_array0.xpre_column_{index + 1}"
    found += [device(f"{precharge}.xupper_pmos1", [bl, "p_en_bar0", "vccd1", "vccd1"], PFET, "0.55"),
              device(f"{precharge}.xupper_pmos2", [br, "p_en_bar0", "vccd1", "vccd1"], PFET, "0.55")]
    mux = f"{DATA}.xcolumn_mux_array0.xxmux{index}"
    found += [device(f"{mux}.xmux_tx1", [bl, f"xbank0.sel0_{select}", f"{DATA}.bl_out_{bit}", "vssd1"], w=mux_width),
              device(f"{mux}.xmux_tx2", [br, f"xbank0.sel0_{select}", f"{DATA}.br_out_{bit}", "vssd1"], w=mux_width)]
    return found


def sense(bit):
    amp = f"{DATA}.xsense_amp_array0.xsa_d{bit}"
    return [device(f"{amp}.x1005", [f"{DATA}.bl_out_{bit}", "s_en0", f"{amp}.dint", "vccd1"], PFET, "2"),
            device(f"{amp}.x1006", [f"{amp}.dint_bar", "s_en0", f"{DATA}.br_out_{bit}", "vccd1"], PFET, "2"),
            device(f"{amp}.x1003", ["vccd1", f"{amp}.dint_bar", f"{amp}.dint", "vccd1"], PFET, "1.26"),
            device(f"{amp}.x1004", [f"{amp}.dint_bar", f"{amp}.dint", "vccd1", "vccd1"], PFET, "1.26"),
            device(f"{amp}.x1007", ["vccd1", f"{amp}.dint_bar", f"dout0[{bit}]", "vccd1"], PFET, "1.26")]


def macro(bits=(0, 1, 2, 3), mux_width=None):
    found = []
    for bit in bits:
        for index in (2 * bit, 2 * bit + 1):
            found += column(index, (mux_width or {}).get(index, "2.88"))
        found += sense(bit)
    return found


def reduction(data=None, bands=1, swap=True):
    """The accessed row of four data bits, the last one read; `data` maps a column to its stored q."""
    levels = [(rf".*\.xbit_r{ROW}_c{index}\.q", value) for index, value in (data or {}).items()]
    levels += [(r".*\.q", "vdd"), (r".*\.q_bar", "0"), (r"xbank0\.wl_\d+_\d+", "0")]
    keep = [f"{ARRAY}.xbit_r{ROW}_c*.*", f"{DATA}.xsense_amp_array0.*", f"{DATA}.xprecharge_array0.*",
            f"{DATA}.xcolumn_mux_array0.*"]
    return Reduction(keep=keep, levels=levels, fold=Fold(0, ROW, READ_BIT, bands, swap))


def folded(devices, merged):
    moved, found = ladders(devices, MODEL, None, 1, SIDES)
    return merged.fold(moved, found, merged)


def by_path(devices):
    return {device.path: device for device in devices}


def piece(bit, shared=SHARED, data=(1, 1)):
    return Slice(bit, (2 * bit, 2 * bit + 1), (), data, frozenset(shared))


# classes

def test_slices_of_equal_select_lines_data_and_band_merge():
    classes = merge([piece(0), piece(1), piece(2)], 1)
    assert [group.members for group in classes] == [(0, 1, 2)]
    assert classes[0].representative == 0 and not classes[0].swapped


@pytest.mark.parametrize("first, second", [(piece(0), piece(1, shared=SHARED | {"xbank0.sel0_2"})),
                                           (piece(0), piece(1, data=(1, 0))),
                                           (piece(1, data=(1, 0)), piece(0))])
def test_slices_of_other_select_lines_or_data_stay_apart_in_either_order(first, second):
    classes = merge([first, second], 1)
    assert sorted(group.members for group in classes) == [(0,), (1,)]


def test_slices_of_two_bands_stay_apart():
    pieces = [piece(0), piece(15), piece(16), piece(31)]
    assert [band_of(p, 2) for p in pieces] == [0, 0, 1, 1]
    assert [group.members for group in merge(pieces, 2)] == [(0, 15), (16, 31)]
    assert [group.members for group in merge(pieces, 1)] == [(0, 15, 16, 31)]


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_a_swap_of_bl_and_br_merges_opposite_data_in_either_order(first, second):
    data = {0: (1, 0), 1: (0, 1)}
    classes = merge([piece(first, data=data[first]), piece(second, data=data[second])], 1)
    assert [group.members for group in classes] == [(0, 1)]
    assert classes[0].swapped == {1}
    apart = merge([piece(first, data=data[first]), piece(second, data=data[second])], 1, swap=False)
    assert sorted(group.members for group in apart) == [(0,), (1,)]


@pytest.mark.parametrize("bands", [0, -1, 1.5, "4", None, True])
def test_a_garbled_band_count_fails(bands):
    with pytest.raises(SliceError, match="at least one band"):
        merge([piece(0)], bands)


@pytest.mark.parametrize("indexes, expected", [([1, 2], 2), ([1, 2, 2], 2), ([1, 1, 2], 1), ([3, 1, 2, 1], 2)])
def test_the_centroid_is_the_nearest_section_half_rounding_up(indexes, expected):
    assert centroid(indexes) == expected


def test_a_class_without_cells_has_no_centroid():
    with pytest.raises(SliceError, match="without cells"):
        centroid([])


# the fold

def test_a_class_is_its_representative_with_m_and_scaled_wire():
    devices = macro()
    merged = reduction()
    moved, found = ladders(devices, MODEL, None, 1, SIDES)
    before = found["xbank0.bl_0_0"]
    result, lines = merged.fold(moved, found, merged)
    paths = by_path(result)
    # bits 0 to 2 are one class of three, bit 3 is read and stays apart
    for leaf in ("x3", "x7", "x1", "x5", "x9", "x8", "x13"):
        assert paths[f"{ARRAY}.xbit_r{ROW}_c0.{leaf}"].params["m"] == "3"
        assert paths[f"{ARRAY}.xbit_r{ROW}_c1.{leaf}"].params["m"] == "3"
        assert paths[f"{ARRAY}.xbit_r{ROW}_c6.{leaf}"].params["m"] == "1"
    assert paths[f"{DATA}.xsense_amp_array0.xsa_d0.x1005"].params["m"] == "3"
    assert paths[f"{DATA}.xcolumn_mux_array0.xxmux1.xmux_tx2"].params["m"] == "3"
    assert not any(f"_c{index}." in path for path in paths for index in (2, 3, 4, 5) if f"xbit_r{ROW}_" in path)
    assert "xbank0.bl_0_2" not in lines and "xbank0.bl_0_4" not in lines and "xbank0.bl_0_6" in lines
    ladder = lines["xbank0.bl_0_0"]
    assert ladder.taps == before.taps
    assert ladder.resistance == pytest.approx([value / 3 for value in before.resistance])
    assert [ladder.capacitance[node] for node in ladder.capacitance] == pytest.approx(
        [3 * before.capacitance[node] for node in ladder.capacitance])
    assert lines["xbank0.bl_0_6"] == found["xbank0.bl_0_6"]
    # the members' other rows hang on the representative's sections
    nets = {net for device in result for net in device.nodes}
    assert not any(net.startswith(("xbank0.bl_0_2", "xbank0.br_0_4", f"{DATA}.bl_out_1", "dout0[2]")) for net in nets)


def test_the_class_sits_at_its_centroid_on_the_word_line():
    merged = reduction()
    result, lines = folded(macro(), merged)
    paths = by_path(result)
    taps = lines[f"xbank0.wl_0_{ROW}"].taps
    # columns 0 to 5 hang on sections 1 to 6, so the class goes to the fourth; the read columns stay
    assert paths[f"{ARRAY}.xbit_r{ROW}_c0.x3"].nodes[1] == taps[3]
    assert paths[f"{ARRAY}.xbit_r{ROW}_c1.x13"].nodes[1] == taps[3]
    assert paths[f"{ARRAY}.xbit_r{ROW}_c6.x3"].nodes[1] == taps[6]
    assert paths[f"{ARRAY}.xbit_r{ROW}_c7.x3"].nodes[1] == taps[7]


def test_two_bands_give_two_classes_at_their_own_centroids():
    devices = macro(bits=range(32))
    merged = Reduction(keep=reduction().keep, levels=reduction().levels, fold=Fold(0, ROW, 31, 2))
    result, lines = folded(devices, merged)
    paths = by_path(result)
    taps = lines[f"xbank0.wl_0_{ROW}"].taps
    assert paths[f"{ARRAY}.xbit_r{ROW}_c0.x3"].params["m"] == "16"
    assert paths[f"{ARRAY}.xbit_r{ROW}_c32.x3"].params["m"] == "15"
    # columns 0 to 31 on sections 1 to 32 and 32 to 61 on 33 to 62
    assert paths[f"{ARRAY}.xbit_r{ROW}_c0.x3"].nodes[1] == taps[16]
    assert paths[f"{ARRAY}.xbit_r{ROW}_c32.x3"].nodes[1] == taps[47]


def test_a_swapped_member_lands_bl_on_br():
    merged = reduction({2: "0", 3: "0"})
    result, lines = folded(macro(), merged)
    paths = by_path(result)
    cell = f"{ARRAY}.xbit_r{ROW}_c0"
    # bit 1 holds 0 and folds onto bit 0 with bl and br swapped, its x3 onto x7 and its x9 onto x8
    assert paths[f"{cell}.x3"].params["m"] == "3" and paths[f"{cell}.x7"].params["m"] == "3"
    assert paths[f"{cell}.x9"].params["m"] == "3" and paths[f"{cell}.x8"].params["m"] == "3"
    # the drain-only PMOS and the output inverter are one-sided, so the swapped copies stay apart
    assert paths[f"{cell}.x13"].params["m"] == "2"
    moved = paths[f"{ARRAY}.xbit_r{ROW}_c2.x13"]
    assert moved.nodes[0] == moved.nodes[2] == f"{cell}.q_bar"
    inverter = paths[f"{DATA}.xsense_amp_array0.xsa_d1.x1007"]
    assert inverter.nodes[1] == f"{DATA}.xsense_amp_array0.xsa_d0.dint"
    assert inverter.nodes[2] == "dout0[0]"
    # its other rows' br access devices now hang on the representative's bl
    other = paths[f"{ARRAY}.xbit_r0_c2.x7"]
    assert other.nodes[0].startswith("xbank0.bl_0_0_s")


def test_without_the_swap_opposite_data_stay_apart():
    merged = reduction({2: "0", 3: "0"}, swap=False)
    result, _ = folded(macro(), merged)
    paths = by_path(result)
    assert paths[f"{ARRAY}.xbit_r{ROW}_c0.x3"].params["m"] == "2"
    assert paths[f"{ARRAY}.xbit_r{ROW}_c2.x3"].params["m"] == "1"


def test_a_member_without_a_twin_fails():
    devices = macro(mux_width={4: "1.44"})
    with pytest.raises(SliceError, match="xxmux4.xmux_tx1 has no twin"):
        folded(devices, reduction())


def test_a_member_missing_an_instance_fails():
    devices = [d for d in macro() if ".xpre_column_5." not in d.path]
    with pytest.raises(SliceError, match="data bit 2 keeps other instances"):
        folded(devices, reduction())


def test_a_cell_without_a_stated_level_fails():
    merged = reduction()
    merged = Reduction(keep=merged.keep, levels=[(r".*\.q_bar", "0")], fold=merged.fold)
    with pytest.raises(SliceError, match="no stated level"):
        folded(macro(), merged)


def test_a_row_cell_that_is_not_kept_fails():
    merged = reduction()
    merged = Reduction(keep=merged.keep[1:] + [f"{ARRAY}.xbit_r{ROW}_c[0-4].*"], levels=merged.levels,
                       fold=merged.fold)
    with pytest.raises(SliceError, match="column 5 on row 3 is not kept"):
        folded(macro(), merged)


def test_a_row_without_wire_sections_fails():
    merged = reduction()
    devices = macro()
    with pytest.raises(SliceError, match="no wire sections"):
        merged.fold(devices, {}, merged)


def test_the_reduction_puts_stubs_on_the_representatives_sections():
    full, stubs, elements = reduce_on_ladders(macro(), reduction(), MODEL, group=1, sides=SIDES)
    on_section = [stub for stub in stubs if stub.nodes[0] == "xbank0.bl_0_0_s1"]
    # rows 0 of columns 0, 2 and 4 merge into one stub with m 3
    assert [stub.params["m"] for stub in on_section] == ["3"]
    assert not any("bl_0_2" in line or "bl_0_4" in line for line in elements)
