import re
from dataclasses import replace
from pathlib import Path

import pytest

from ixcor import array_model
from ixcor.array_model import (CELL, LINES, WORD_LINES, ArrayError, ArrayModel, current, drawn, extract,
                               kit_cell_path, layout_hash, magic_version, mirroring, parse_capacitance,
                               parse_resistance, placements, read_cell, read_report, write_report)
from ixcor.decks import MACRO, kit_root
from ixcor.layout import Use, mag_folder_of_kit, read_layout

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "array_model"
NETLIST = (CASES / "lines.spice").read_text()
NETWORK = (CASES / "lines.res.ext").read_text()
ARRAY = (CASES / "array.mag").read_text()
FEMTO = 1e-15

# the hand estimates leave out what crosses the line (word lines above a bit line, local interconnect,
# poly and diffusion below) and the substrate fringe that neighbours shield, each worth tens of percent,
# so the band is wide; a unit slip or a window's value taken for a cell's is a factor of 2 or more
LOWEST_RATIO = 0.6
HIGHEST_RATIO = 1.6


def edited(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


# capacitance from ext2spice

def test_capacitance_sums_every_capacitor_on_a_line():
    totals = parse_capacitance(NETLIST, LINES)
    expected = {"wl0": 2.0, "wl1": 2.5, "bl0": 0.25, "br0": 0.75, "bl1": 1.5, "br1": 0.5}
    assert totals == pytest.approx({line: value * FEMTO for line, value in expected.items()})


def test_capacitance_of_a_missing_line_fails():
    text = edited(edited(NETLIST, "C7 bl1 a_0_n55# 1f\n", ""), "C8 br1 bl1 0.5f\n", "")
    with pytest.raises(ArrayError, match="no capacitor on bl1"):
        parse_capacitance(text, LINES)


def test_capacitance_of_zero_fails_and_just_above_passes():
    zero = edited(NETLIST, "C8 br1 bl1 0.5f", "C8 br1 bl1 0")
    with pytest.raises(ArrayError, match="br1 is 0 F, not positive"):
        parse_capacitance(zero, LINES)
    tiny = edited(NETLIST, "C8 br1 bl1 0.5f", "C8 br1 bl1 0.000001f")
    assert parse_capacitance(tiny, ("br1",))["br1"] == pytest.approx(1e-21)


@pytest.mark.parametrize("garbled", ["C2 wl1 a_0_n55# 2x", "C2 wl1 a_0_n55# f", "C2 wl1 2f",
                                     "C2 wl1 a_0_n55# 2f extra", "C2 wl1 a_0_n55# -2f", "C2 wl1 a_0_n55# nanf"])
def test_garbled_capacitor_fails(garbled):
    with pytest.raises(ArrayError, match=":7: "):
        parse_capacitance(edited(NETLIST, "C2 wl1 a_0_n55# 2f", garbled), LINES)


def test_truncated_netlist_fails():
    cut = NETLIST[:NETLIST.index("C7 bl1") + 9]
    with pytest.raises(ArrayError):
        parse_capacitance(cut, LINES)


# resistance from extresist

def test_resistance_between_drive_points():
    assert parse_resistance(NETWORK, WORD_LINES) == pytest.approx({"wl0": 5.0, "wl1": 1.5})


def test_resistance_follows_the_scale_line():
    scaled = edited(NETWORK, "scale 1000 1 500000", "scale 2000 1 500000")
    assert parse_resistance(scaled, WORD_LINES) == pytest.approx({"wl0": 10.0, "wl1": 3.0})


def test_network_without_scale_fails():
    with pytest.raises(ArrayError, match="no scale line"):
        parse_resistance(edited(NETWORK, "scale 1000 1 500000\n", ""), WORD_LINES)


def test_scale_after_a_resistor_fails():
    moved = edited(NETWORK, "scale 1000 1 500000\n", "") + "scale 1000 1 500000\n"
    with pytest.raises(ArrayError, match="not the first"):
        parse_resistance(moved, WORD_LINES)


def test_resistor_of_zero_fails_and_just_above_passes():
    with pytest.raises(ArrayError, match="resistance 0 is not positive"):
        parse_resistance(edited(NETWORK, '"wl0.n1" "wl0.t0" 100', '"wl0.n1" "wl0.t0" 0'), WORD_LINES)
    tiny = edited(NETWORK, '"wl0.n1" "res:drive_wl0_end@" 3', '"wl0.n1" "res:drive_wl0_end@" 1e-9')
    assert parse_resistance(tiny, ("wl0",))["wl0"] == pytest.approx(2.0 + 1e-9)


@pytest.mark.parametrize("garbled", ['resist "wl0.n0" "wl0.n1" -2', 'resist "wl0.n0" "wl0.n1" abc',
                                     'resist "wl0.n0" 2', 'resist "wl0.n0" "wl0.n1" 2 4',
                                     'resist "wl0.n0" "wl0.n1" inf', 'resistor "wl0.n0" "wl0.n1" 2'])
def test_garbled_resistor_fails(garbled):
    text = NETWORK.replace('resist "wl0.n0" "wl0.n1" 2\n', garbled + "\n", 1)
    with pytest.raises(ArrayError, match=":9: "):
        parse_resistance(text, WORD_LINES)


def test_garbled_rnode_fails():
    with pytest.raises(ArrayError, match="rnode line"):
        parse_resistance(edited(NETWORK, 'rnode "wl0.n1" 0 293.6 769 443 0', 'rnode "wl0.n1" 0 293.6 769'),
                         WORD_LINES)


def test_line_without_drive_points_fails():
    text = "".join(line for line in NETWORK.splitlines(keepends=True) if "wl1" not in line)
    with pytest.raises(ArrayError, match="no resistor on res:drive_wl1_begin@"):
        parse_resistance(text, WORD_LINES)


def test_ends_not_connected_fail():
    text = edited(edited(NETWORK, 'resist "wl1.n0" "res:drive_wl1_end@" 2\n', ""),
                  'resist "wl1.n1" "res:drive_wl1_end@" 1\n', 'resist "wl1.n1" "wl1.n2" 1\n')
    with pytest.raises(ArrayError, match="wl1: no resistor on res:drive_wl1_end@"):
        parse_resistance(text, WORD_LINES)
    island = text + 'resist "res:drive_wl1_end@" "wl1.n9" 1\n'
    with pytest.raises(ArrayError, match="are not connected"):
        parse_resistance(island, WORD_LINES)


def test_truncated_network_fails():
    cut = NETWORK[:NETWORK.index('resist "wl1.n0"') + 20]
    with pytest.raises(ArrayError):
        parse_resistance(cut, WORD_LINES)


# report

def made_up_model(digest="0" * 64):
    return ArrayModel(
        layout_hash=digest, placed_cell=f"{CELL}_1", magic_version="8.3.629", pitch=(3.12, 1.975),
        word_line_windows="rows 0 to 2 by columns 0 to 7", bit_line_windows="rows 0 to 7 by columns 0 to 2",
        mirroring="odd rows mirrored top to bottom, odd columns mirrored left to right",
        resistance={line: 1.25 + index for index, line in enumerate(LINES)},
        capacitance={line: (0.5 + index) * FEMTO for index, line in enumerate(LINES)},
    )


def test_report_round_trip(tmp_path):
    model = made_up_model()
    path = tmp_path / "array_model.txt"
    write_report(model, path)
    back = read_report(path)
    assert replace(back, capacitance={}) == replace(model, capacitance={})
    assert back.capacitance == pytest.approx(model.capacitance, rel=1e-12)
    write_report(back, tmp_path / "again.txt")
    assert (tmp_path / "again.txt").read_text() == path.read_text()


@pytest.mark.parametrize("old, new, message", [
    ("br1   6.25", "", "lines, a report has"),
    ("bl0   3.25        2.5", "bl0   3.25x       2.5", "R of bl0 '3.25x' is not a number"),
    ("bl0   3.25        2.5", "bl0   0           2.5", "R of bl0 0 is not positive"),
    ("br0   4.25        3.5", "br0   4.25        -3.5", "C of br0 -3.5 is not positive"),
    ("br0   4.25        3.5", "bl1   4.25        3.5", "expected 'br0 R C'"),
    ("magic: 8.3.629", "magik: 8.3.629", "expected 'magic: ...'"),
    ("layout sha256: " + "0" * 64, "layout sha256: " + "0" * 63, "is not a SHA-256"),
    ("pitch: 3.12 um", "pitch: 3.12um", "pitch"),
    ("Array model of the bit cell", "Array modell of the bit cell", "not a generated array model report"),
    ("per cell: long window", "per cell: longer window", "per cell is"),
    ("line  R ohm", "line  R kohm", "expected the table header"),
    ("The layout sha256 is", "The layout hash is", "the explanation differs"),
])
def test_garbled_report_fails(tmp_path, old, new, message):
    path = tmp_path / "array_model.txt"
    write_report(made_up_model(), path)
    text = path.read_text()
    if new == "":
        text = "".join(line for line in text.splitlines(keepends=True) if not line.startswith(old))
    else:
        text = edited(text, old, new)
    path.write_text(text)
    with pytest.raises(ArrayError, match=re.escape(message)):
        read_report(path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(ArrayError, match="array_model.txt"):
        read_report(tmp_path / "array_model.txt")


def test_report_of_another_layout_is_stale(tmp_path):
    path = tmp_path / "array_model.txt"
    write_report(made_up_model("f" * 64), path)
    with pytest.raises(ArrayError, match=r"made from layout ffffffffffff.*run python3 -m ixcor.array_model"):
        current(path)
    write_report(made_up_model(layout_hash()), path)
    assert current(path).layout_hash == layout_hash()


def test_report_naming_an_array_cell_of_another_drawing_fails(tmp_path):
    path = tmp_path / "array_model.txt"
    write_report(replace(made_up_model(layout_hash()), placed_cell=f"{CELL}_cap_col"), path)
    with pytest.raises(ArrayError, match="differs from"):
        current(path)


def test_committed_report_is_current():
    model = current(ROOT / "reports" / "array_model.txt")
    assert set(model.resistance) == set(model.capacitance) == set(LINES)


# kit layout and arrangement

def test_kit_cell_labels_and_pitch():
    cell = read_cell(kit_cell_path())
    assert (cell.microns(cell.width), cell.microns(cell.height)) == (3.12, 1.975)
    assert cell.uses == []
    assert cell.centres == {"wl0": (240, 347), "wl1": (240, 127), "bl0": (96, 249), "br0": (168, 249),
                            "bl1": (312, 249), "br1": (384, 249)}


def test_kit_array_alternates_rows_and_columns():
    cell = read_cell(kit_cell_path())
    placement = placements(read_layout(mag_folder_of_kit() / f"{MACRO}_bitcell_array.mag"), cell)
    assert placement.cell == f"{CELL}_1"
    assert len(placement.uses) == 128 * 64
    assert mirroring(placement) == "odd rows mirrored top to bottom, odd columns mirrored left to right"
    placed = (mag_folder_of_kit() / f"{CELL}_1.mag").read_text()
    assert drawn(placed) == drawn(kit_cell_path().read_text())
    assert drawn(placed.replace("rect 78 -104 114 378", "rect 78 -104 116 378")) != drawn(placed)


@pytest.mark.parametrize("row, column", [(0, 0), (1, 1), (2, 1), (1, 2)])
def test_cell_lines_are_the_arrays_lines(row, column):
    cell = read_cell(kit_cell_path())
    array = read_layout(mag_folder_of_kit() / f"{MACRO}_bitcell_array.mag")
    use = placements(array, cell).uses[(row, column)]
    for line in LINES:
        x, y = array_model._apply(use.transform, *cell.centres[line])
        layer, (x1, y1, x2, y2), _ = array.labels[f"{line[:2]}_{line[2]}_{row if line[0] == 'w' else column}"][0]
        assert layer == array_model.LAYER[line]
        assert ((y1 + y2) // 2 if line[0] == "w" else (x1 + x2) // 2) == (y if line[0] == "w" else x), line


def placed(tmp_path, old=None, new=None):
    path = tmp_path / "array.mag"
    path.write_text(ARRAY if old is None else edited(ARRAY, old, new))
    return placements(read_layout(path), read_cell(kit_cell_path()))


def test_small_array_places_each_cell_by_row_and_column(tmp_path):
    placement = placed(tmp_path)
    assert placement.cell == f"{CELL}_1" and placement.origin == (0, 0)
    assert {key: use.transform for key, use in placement.uses.items()} == {
        (0, 0): (1, 0, 0, 0, 1, 0), (0, 1): (-1, 0, 1248, 0, 1, 0),
        (1, 0): (1, 0, 0, 0, -1, 790), (1, 1): (-1, 0, 1248, 0, -1, 790)}
    assert mirroring(placement) == "odd rows mirrored top to bottom, odd columns mirrored left to right"


def test_rotated_cell_fails(tmp_path):
    with pytest.raises(ArrayError, match=r"array\.mag:17: the use of .* is rotated"):
        placed(tmp_path, "transform -1 0 1248 0 -1 790", "transform 0 -1 1248 1 0 790")


def test_cell_one_unit_off_the_pitch_fails(tmp_path):
    with pytest.raises(ArrayError, match=r"array\.mag:9: .* is off the 624 by 395 pitch"):
        placed(tmp_path, "transform -1 0 1248 0 1 0", "transform -1 0 1249 0 1 0")


def test_two_cells_in_one_place_fail(tmp_path):
    with pytest.raises(ArrayError, match=r"array\.mag:17: two bit cells at row 1, column 0"):
        placed(tmp_path, "transform -1 0 1248 0 -1 790", "transform 1 0 0 0 -1 790")


def grid(flipped=None):
    uses = {}
    for row in range(2):
        for column in range(2):
            a, e = (-1 if column % 2 else 1), (-1 if row % 2 else 1)
            if (row, column) == flipped:
                a = -a
            transform = (a, 0, (column + (a < 0)) * 624, 0, e, (row + (e < 0)) * 395)
            uses[(row, column)] = Use(CELL, 0, transform, (-42, -105, 650, 421))
    return array_model.Placement(CELL, uses, (0, 0))


def test_mirroring_out_of_parity_fails():
    assert mirroring(grid()) == "odd rows mirrored top to bottom, odd columns mirrored left to right"
    for flipped in ((0, 0), (1, 1)):
        with pytest.raises(ArrayError, match="parity"):
            mirroring(grid(flipped))


# extraction failures that need no layout run

def test_run_folder_inside_the_kit_is_refused():
    with pytest.raises(ArrayError, match="inside the kit"):
        extract(mag_folder_of_kit() / "array_model")


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ArrayError, match="magic is not on PATH"):
        extract(tmp_path / "run")


def test_missing_kit_file_fails(tmp_path, monkeypatch):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ArrayError, match=f"{CELL}.mag"):
        extract(tmp_path / "run")


def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ArrayError, match="PDK_ROOT"):
        extract(tmp_path / "run")


def test_magic_past_its_timeout_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(array_model, "MAGIC_TIMEOUT", 0.05)
    with pytest.raises(ArrayError, match="did not finish within 0.05 s"):
        extract(tmp_path / "run")


# one extraction of the kit's layout

@pytest.fixture(scope="module")
def extraction(tmp_path_factory):
    return extract(tmp_path_factory.mktemp("array_model"))


def tech_value(text, pattern):
    found = re.search(pattern, text, re.M)
    assert found, pattern
    return [float(value) for value in found.groups()]


def metal_rects(text, layer):
    section = re.search(rf"^<< {layer} >>\n(.*?)^<<", text, re.M | re.S).group(1)
    return [tuple(int(value) for value in line.split()[1:]) for line in section.splitlines()
            if line.startswith("rect ")]


def test_extraction_names_its_layout_and_tool(extraction):
    assert extraction.layout_hash == layout_hash()
    assert extraction.magic_version == magic_version()
    assert extraction.pitch == (3.12, 1.975)
    assert all(extraction.resistance[line] > 0 and extraction.capacitance[line] > 0 for line in LINES)


def test_extraction_reproduces_the_committed_report(extraction):
    committed = read_report(ROOT / "reports" / "array_model.txt")
    assert replace(committed, resistance={}, capacitance={}) == replace(extraction, resistance={}, capacitance={})
    assert committed.resistance == pytest.approx(extraction.resistance, rel=1e-5)
    assert committed.capacitance == pytest.approx(extraction.capacitance, rel=1e-5)


def test_resistance_by_hand(extraction):
    tech = (kit_root() / "libs.tech" / "magic" / "sky130A.tech").read_text()
    cell = read_cell(kit_cell_path())
    labels = array_model._labels(kit_cell_path().read_text(), "cell")
    for line, layer, pitch in (("bl0", "metal1", cell.height), ("wl0", "metal2", cell.width)):
        # milliohms per square, nominal corner (the first set in the extract section)
        sheet, = tech_value(tech, rf"^\s*resist\s+\(all{layer[0]}{layer[-1]}\)/{layer}\s+(\S+)")
        (_, (x1, y1, x2, y2)), = labels[line]
        width = cell.microns(x2 - x1 if line.startswith("b") else y2 - y1)
        by_hand = sheet / 1000 * cell.microns(pitch) / width
        assert LOWEST_RATIO < by_hand / extraction.resistance[line] < HIGHEST_RATIO, (line, by_hand)


def test_capacitance_of_bl0_by_hand(extraction):
    tech = (kit_root() / "libs.tech" / "magic" / "sky130A.tech").read_text()
    text = kit_cell_path().read_text()
    cell = read_cell(kit_cell_path())
    area, = tech_value(tech, r"^\s*defaultareacap\s+allm1\s+metal1\s+(\S+)$")
    fringe, = tech_value(tech, r"^\s*defaultperimeter\s+allm1\s+metal1\s+(\S+)$")
    sidewall, offset = tech_value(tech, r"^\s*defaultsidewall\s+allm1\s+metal1\s+(\S+)\s+(\S+)$")

    (_, (x1, y1, x2, y2)), = array_model._labels(text, "cell")["bl0"]
    beside = [rect for rect in metal_rects(text, "metal1") if rect[1] < y2 and rect[3] > y1]
    left = x1 - max(rect[2] for rect in beside if rect[2] <= x1)
    right = min(rect[0] for rect in beside if rect[0] >= x2) - x2
    width, length = cell.microns(x2 - x1), cell.microns(cell.height)

    # aF: area and both edges' fringe to the substrate, and sidewall coupling to both neighbours
    by_hand = length * (width * area + 2 * fringe)
    by_hand += length * sidewall * sum(1 / (cell.microns(space) + offset) for space in (left, right))
    assert LOWEST_RATIO < by_hand * 1e-18 / extraction.capacitance["bl0"] < HIGHEST_RATIO, by_hand
