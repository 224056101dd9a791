import shutil
from pathlib import Path

import pytest

from ixcor.decks import MACRO, Bit, DeckError
from ixcor.layout import LayoutError, far_and_near, mag_folder_of_kit, read_layout, sides

SWAPPED = Path(__file__).parent / "cases" / "mag_swapped"
BANK = f"{MACRO}_bank.mag"
REPLICA = f"{MACRO}_replica_bitcell_array.mag"
ARRAY = f"{MACRO}_bitcell_array.mag"


@pytest.fixture
def swapped(tmp_path):
    folder = tmp_path / "mag"
    shutil.copytree(SWAPPED, folder)
    return folder


def edit(folder, name, old, new):
    path = folder / name
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


# kit layout

@pytest.fixture(scope="module")
def kit():
    return {port: (sides(port), far_and_near(port)) for port in (0, 1)}


def test_kit_port_0(kit):
    placed, cells = kit[0]
    assert placed == ("left", "below")
    assert cells == (Bit(127, 63), Bit(0, 0))


def test_kit_port_1_is_the_mirror(kit):
    placed, cells = kit[1]
    assert placed == ("right", "above")
    assert cells == (Bit(0, 0, 1), Bit(127, 63, 1))


def test_kit_labels():
    array = read_layout(mag_folder_of_kit() / ARRAY)
    assert array.scale == (1, 2)
    assert sum(1 for text in array.labels if text.startswith("wl_0_")) == 128
    assert sum(1 for text in array.labels if text.startswith("bl_0_")) == 64


def test_kit_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(DeckError, match="PDK_ROOT"):
        far_and_near(0)


# made-up layout with the decoders swapped

def test_swapped_decoders_flip_the_columns():
    assert sides(0, SWAPPED) == ("right", "below")
    assert far_and_near(0, SWAPPED) == (Bit(2, 0), Bit(0, 3))


def test_swapped_port_1():
    assert sides(1, SWAPPED) == ("left", "above")
    assert far_and_near(1, SWAPPED) == (Bit(0, 3, 1), Bit(2, 0, 1))


def test_data_above_flips_the_rows(swapped):
    edit(swapped, BANK, "transform 1 0 200 0 -1 180", "transform 1 0 200 0 1 620")
    assert sides(0, swapped) == ("right", "above")
    assert far_and_near(0, swapped) == (Bit(0, 0), Bit(2, 3))


def test_decoder_back_on_the_left(swapped):
    edit(swapped, BANK, "transform -1 0 1000 0 1 200", "transform 1 0 0 0 1 200")
    assert far_and_near(0, swapped) == (Bit(2, 3), Bit(0, 0))


def test_mirrored_array(swapped):
    # column 0 now lies at the right, beside the port 0 decoder
    edit(swapped, REPLICA, "transform 1 0 50 0 1 20", "transform -1 0 450 0 1 20")
    assert far_and_near(0, swapped) == (Bit(2, 3), Bit(0, 0))
    assert far_and_near(1, swapped) == (Bit(0, 0, 1), Bit(2, 3, 1))


def test_flipped_array(swapped):
    edit(swapped, REPLICA, "transform 1 0 50 0 1 20", "transform 1 0 50 0 -1 320")
    assert far_and_near(0, swapped) == (Bit(0, 0), Bit(2, 3))


@pytest.mark.parametrize("port", [0, 1])
def test_label_order_does_not_matter(swapped, port):
    path = swapped / ARRAY
    lines = path.read_text().splitlines()
    labels = [line for line in lines if line.startswith("rlabel")]
    others = [line for line in lines if not line.startswith("rlabel")]
    end = others.index("<< end >>")
    path.write_text("\n".join(others[:end] + labels[::-1] + others[end:]) + "\n")
    assert far_and_near(port, swapped) == far_and_near(port, SWAPPED)


# missing or garbled input

@pytest.mark.parametrize("label", ["wl_1_2", "wl_0_0", "bl_0_3", "bl_1_0"])
def test_missing_label(swapped, label):
    path = swapped / ARRAY
    kept = [line for line in path.read_text().splitlines() if not line.endswith(f" {label}")]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(LayoutError, match=rf"{ARRAY}: no label {label}"):
        far_and_near(0, swapped)


def test_no_labels_at_all(swapped):
    path = swapped / ARRAY
    kept = [line for line in path.read_text().splitlines() if " wl_" not in line]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(LayoutError, match=rf"{ARRAY}: no label wl_0_<n> or wl_1_<n>"):
        far_and_near(1, swapped)


def test_label_on_another_layer(swapped):
    edit(swapped, ARRAY, "rlabel metal2 s 0 130 400 138 4 wl_0_1", "rlabel metal1 s 0 130 400 138 4 wl_0_1")
    with pytest.raises(LayoutError, match=rf"{ARRAY}: label wl_0_1 is on metal2 0 times"):
        far_and_near(0, swapped)


def test_label_twice(swapped):
    edit(swapped, ARRAY, "rlabel metal1 s 20 0 26 300 4 bl_0_0",
         "rlabel metal1 s 20 0 26 300 4 bl_0_0\nrlabel metal1 s 20 0 26 150 4 bl_0_0")
    with pytest.raises(LayoutError, match=rf"{ARRAY}: label bl_0_0 is on metal1 2 times"):
        far_and_near(0, swapped)


@pytest.mark.parametrize("old, new", [
    ("rlabel metal1 s 20 0 26 300 4 bl_0_0", "rlabel metal1 s 120 0 126 300 4 bl_0_0"),
    ("rlabel metal1 s 320 0 326 300 4 bl_0_3", "rlabel metal1 s 220 0 226 300 4 bl_0_3"),
])
def test_shared_extreme_position(swapped, old, new):
    edit(swapped, ARRAY, old, new)
    with pytest.raises(LayoutError, match=rf"{ARRAY}: labels bl_0_\d and bl_0_\d share the position"):
        far_and_near(0, swapped)


@pytest.mark.parametrize("name", [BANK, REPLICA, ARRAY])
def test_missing_file(swapped, name):
    (swapped / name).unlink()
    with pytest.raises(LayoutError, match=rf"{name}: No such file"):
        far_and_near(0, swapped)


def test_missing_folder(tmp_path):
    with pytest.raises(LayoutError, match=rf"absent/{BANK}: No such file"):
        far_and_near(0, tmp_path / "absent")


@pytest.mark.parametrize("port, cell", [(0, "port_address"), (0, "port_data"), (1, "port_address_0"), (1, "port_data_0")])
def test_missing_use(swapped, port, cell):
    path = swapped / BANK
    text = path.read_text()
    start = text.index(f"use {MACRO}_{cell} ")
    end = text.index("use ", start + 1)
    path.write_text(text[:start] + text[end:])
    with pytest.raises(LayoutError, match=rf"{BANK}: no use of {MACRO}_{cell}$"):
        far_and_near(port, swapped)
    # the other port does not need that block
    far_and_near(1 - port, swapped)


def test_missing_array_use(swapped):
    edit(swapped, REPLICA, f"use {MACRO}_bitcell_array ", f"use {MACRO}_dummy_array ")
    with pytest.raises(LayoutError, match=rf"{REPLICA}: no use of {MACRO}_bitcell_array"):
        far_and_near(0, swapped)


def test_use_twice(swapped):
    extra = f"use {MACRO}_port_data  second\ntimestamp 0\ntransform 1 0 200 0 1 0\nbox 0 0 600 150\n"
    edit(swapped, BANK, "<< labels >>", extra + "<< labels >>")
    with pytest.raises(LayoutError, match=rf"{BANK}: {MACRO}_port_data is used 2 times, at lines 15, 27"):
        far_and_near(0, swapped)


def test_use_without_box(swapped):
    edit(swapped, REPLICA, "box 0 0 400 300\n", "")
    with pytest.raises(LayoutError, match=rf"{REPLICA}:5: the use of {MACRO}_bitcell_array has no transform or no box"):
        far_and_near(0, swapped)


def test_arrayed_use(swapped):
    edit(swapped, REPLICA, "timestamp 0\ntransform", "array 0 1 400 0 0 300\ntimestamp 0\ntransform")
    with pytest.raises(LayoutError, match=rf"{REPLICA}:5: the use of {MACRO}_bitcell_array is an array"):
        far_and_near(0, swapped)


@pytest.mark.parametrize("old, new, message", [
    ("transform -1 0 1000 0 1 200", "transform -1 0 1000 0 1", r":9: transform needs 6 integers, found 5"),
    ("transform -1 0 1000 0 1 200", "transform -1 0 1e3 0 1 200", r":9: transform has a value that is not an integer"),
    ("transform -1 0 1000 0 1 200\nbox 0 0 150 400", "transform -1 0 1000 0 1 200\nbox 0 0 150",
     r":10: box needs 4 integers, found 3"),
    ("rlabel metal1 s 0 0 10 10 4 vdd", "rlabel metal1 s 0 0 10 4 vdd", r":28: rlabel needs a layer"),
    ("magscale 1 2", "magscale 2", r":3: magscale needs 2 integers"),
])
def test_garbled_bank(swapped, old, new, message):
    edit(swapped, BANK, old, new)
    with pytest.raises(LayoutError, match=BANK + message):
        far_and_near(0, swapped)


def test_box_outside_a_use(swapped):
    edit(swapped, BANK, "rect 0 0 10 10", "box 0 0 10 10")
    with pytest.raises(LayoutError, match=rf"{BANK}:6: box outside a use"):
        far_and_near(0, swapped)


def test_not_a_magic_file(swapped):
    edit(swapped, ARRAY, "magic\n", "gds\n")
    with pytest.raises(LayoutError, match=rf"{ARRAY}: not a Magic layout"):
        far_and_near(0, swapped)


def test_binary_file(swapped):
    (swapped / REPLICA).write_bytes(b"\x89magic\xff")
    with pytest.raises(LayoutError, match=rf"{REPLICA}: not a text file"):
        far_and_near(0, swapped)


def test_scale_mismatch(swapped):
    edit(swapped, ARRAY, "magscale 1 2", "magscale 1 1")
    with pytest.raises(LayoutError, match=rf"{ARRAY}: magscale \(1, 1\) differs"):
        far_and_near(0, swapped)


def test_decoder_over_the_array(swapped):
    edit(swapped, BANK, "transform -1 0 1000 0 1 200", "transform -1 0 900 0 1 200")
    with pytest.raises(LayoutError, match=rf"{BANK}: {MACRO}_port_address overlaps the bit-cell array along x"):
        far_and_near(0, swapped)


def test_data_block_over_the_array(swapped):
    edit(swapped, BANK, "transform 1 0 200 0 1 620", "transform 1 0 200 0 1 500")
    with pytest.raises(LayoutError, match=rf"{BANK}: {MACRO}_port_data_0 overlaps the bit-cell array along y"):
        far_and_near(1, swapped)


def test_rotated_array(swapped):
    edit(swapped, REPLICA, "transform 1 0 50 0 1 20", "transform 0 1 50 1 0 20")
    with pytest.raises(LayoutError, match=rf"{REPLICA}: the bit-cell array is rotated"):
        far_and_near(0, swapped)


@pytest.mark.parametrize("port", [-1, 2])
def test_unknown_port(port):
    with pytest.raises(LayoutError, match=rf"port {port} is not one of \[0, 1\]"):
        far_and_near(port, SWAPPED)
