import shutil
from dataclasses import replace

import numpy as np
import pytest

from ixcor import characterise as chz
from ixcor import decks, step, write
from ixcor.characterise import CharacterisationError, DeckFailure, FunctionError
from ixcor.corners import Corner
from ixcor.decks import Bit, Timing
from ixcor.measure import MeasureError
from ixcor.raw import RawError
from ixcor.run import Run, SimulationError
import synthetic

BIT = Bit(127, 63)
VDD = 1.8
CORNER = Corner("TT", VDD, 100)
SLEW = 0.04
RAMP = SLEW / 0.8
TIMING = Timing(1.0, 3.0, 4.0, 0.005, first_low=20.0)
RISE_0, FALL_0, RISE_1, FALL_1, RISE_2, FALL_2, STOP = TIMING.edges(SLEW)
CLOCK_FALL_1 = FALL_1 + 0.1 * RAMP
CLOCK_FALL_2 = FALL_2 + 0.1 * RAMP
EDGE = 0.4
CELL = decks.storage_node(BIT)
PARTNER = decks.storage_node(BIT.partner)
REPLICA = "xbank0.xbitcell_array.xreplica_col_0.xrbc_129.q"


def level(value):
    return synthetic.level(value, STOP)


def cell_wave(time1=2.5, time2=2.0, start=0.0, top=VDD, bottom=0.0):
    """The written cell: 0 after the read, then each write's edge crossing its level `time1` and `time2` ns
    after the clock crosses 90% of the supply."""
    up = CLOCK_FALL_1 + time1 - 0.9 * EDGE
    down = CLOCK_FALL_2 + time2 - 0.9 * EDGE
    return [(0.0, start), (up, start), (up + EDGE, top), (down, top), (down + EDGE, bottom), (STOP, bottom)]


def written_wave(time2=2.0, bottom=0.0):
    """A cell that the write deck writes with the far cell: it holds its stated 1 and falls in the write of 0."""
    down = CLOCK_FALL_2 + time2 - 0.9 * EDGE
    return [(0.0, VDD), (down, VDD), (down + EDGE, bottom), (STOP, bottom)]


def raw_file(path, cell=None, partner=None, replica=None, without=(), slices=None):
    cells = {CELL: cell or cell_wave(), PARTNER: partner or level(VDD), REPLICA: replica or level(0.0)}
    cells.update({node: level(VDD) for _, node, _ in write.row_cells(BIT)[2:]})
    cells.update({node: written_wave() for _, node, _ in write.written_cells(BIT)})
    cells.update(slices or {})
    for node in without:
        del cells[node]
    return synthetic.write_write_raw(path, BIT, TIMING, SLEW, VDD, cells)


def measured(path):
    return write.measure_write(path, BIT, CORNER, SLEW, TIMING)


# deck

def test_row_cells_are_the_partner_the_replica_cell_and_each_class_s_read_cell():
    _, classes = write.write_classes(BIT)
    assert write.row_cells(BIT)[:2] == (("p0_r127_c62", PARTNER, "vdd"), ("xreplica_col_0.xrbc_129", REPLICA, "0"))
    # the far cell is on the second select line, so each class reads its first column and writes its second
    assert [cell for cell, _, _ in write.row_cells(BIT)[2:]] == [
        f"xbitcell_array.xbit_r127_c{2 * group.representative}" for group in classes]
    assert [cell for cell, _, _ in write.written_cells(BIT)] == [
        f"xbitcell_array.xbit_r127_c{2 * group.representative + 1}" for group in classes]
    assert {level for *_, level in write.row_cells(BIT)[2:] + write.written_cells(BIT)} == {"vdd"}


def test_write_deck_adds_the_write_path_of_every_data_bit():
    lines, full, stubs = write.write_lines(BIT)
    _, read_full, _ = decks.reduced_lines(BIT)
    _, classes = write.write_classes(BIT)
    reduction = decks.read_reduction(BIT)
    _, read_classes = reduction.fold.classes(decks.macro_devices(), reduction)
    # a register is 22 devices, the mask AND gate 6 and the write driver 16: the far bit's path, the other
    # three bytes' mask registers and AND gates, and one data register and write driver a class. Each byte
    # has its own driver enable, so the write deck has a class a byte, and a slice is 99 devices: two cells
    # of 16, four dummy cells of 12, two precharges of 3, two halves of the mux of 2 and a sense amplifier of 9.
    assert len(classes) == 4
    assert full - read_full == (22 + 22 + 6 + 16 + 3 * (22 + 6) + len(classes) * (22 + 16)
                                + (len(classes) - len(read_classes)) * 99)
    kept = " ".join(device.path for device in lines.full)
    for path in ("xdata_dff0.xdff_r0_c31.", "xwmask_dff0.xdff_r0_c3.", "xwrite_mask_and_array0.xand2_3.",
                 "xwrite_driver_array0.xwrite_driver62.", "xwmask_dff0.xdff_r0_c0.", "xand2_0."):
        assert path in kept
    assert len(lines.full) == full and len(lines.stubs) == stubs


def test_write_deck_keeps_every_enabled_write_driver():
    lines, _, _ = write.write_lines(BIT)
    pulldowns = [device for device in lines.full if "xwrite_driver_array0." in device.path
                 and device.path.endswith(".x_15")]
    # every mask bit is set, so all 32 drivers write: the far bit's alone, the others merged by class
    assert sum(float(device.params["m"]) for device in pulldowns) == 32
    _, classes = write.write_classes(BIT)
    assert sorted(float(device.params["m"]) for device in pulldowns) == sorted(
        [1.0] + [float(len(group.members)) for group in classes])
    text = write.write_deck(BIT, CORNER, SLEW, TIMING, lines=decks.Reduced([], []))
    assert all(f"wmask0_{index} 0 1.8\n" in text for index in range(4))
    for group in classes:
        assert f"vdin{group.representative} din0_{group.representative} 0 pwl(" in text


def test_write_deck_switches_inputs_in_the_middle_of_the_low_phases():
    text = write.write_deck(BIT, CORNER, SLEW, TIMING, lines=decks.Reduced([], []))
    first = FALL_0 + TIMING.low_0 / 2
    second = FALL_1 + TIMING.low / 2
    assert f"vweb web0 0 pwl(0 1.8 {first:.6g}n 1.8 {first + 0.05:.6g}n 0)\n" in text
    assert (f"vdin din0_31 0 pwl(0 0 {first:.6g}n 0 {first + 0.05:.6g}n 1.8 {second:.6g}n 1.8 "
            f"{second + 0.05:.6g}n 0)\n") in text
    assert "vcsb csb0 0 0\n" in text and "vwmask wmask0_3 0 1.8\n" in text
    assert "vaddr7 addr0_7 0 1.8\n" in text and "clk1" not in text
    others = " ".join(f"v({node})" for _, node, _ in write.row_cells(BIT)[2:] + write.written_cells(BIT))
    assert f".save v(clk0) v({CELL}) v({PARTNER}) v({REPLICA}) {others} i(vvdd)\n" in text


def test_write_deck_takes_its_step_policy_unless_told_otherwise():
    timing = Timing(1.0, 3.0, 4.0, first_low=20.0)
    text = write.write_deck(BIT, CORNER, SLEW, timing, lines=decks.Reduced([], []))
    assert f".options {step.WRITE.options}\n" in text
    assert f".tran {step.WRITE.max_step / 10:g}n {STOP:.6g}n 0 {step.WRITE.max_step:g}n\n" in text
    finer = step.WRITE.finer(2)
    text = write.write_deck(BIT, CORNER, SLEW, replace(timing, max_step=finer.max_step), lines=decks.Reduced([], []),
                            options=finer.options)
    assert f".options {finer.options}\n" in text
    assert f".tran {finer.max_step / 10:g}n {STOP:.6g}n 0 {finer.max_step:g}n\n" in text


def test_port_1_has_no_write_deck():
    with pytest.raises(decks.DeckError, match="only port 0 writes"):
        write.write_reduction(Bit(0, 0, 1))


# Time1 and Time2

@pytest.mark.parametrize("time1, time2", [(2.5, 2.0), (1.5, 3.0)])
def test_time1_and_time2_run_from_each_falling_clock_edge(tmp_path, time1, time2):
    figures = measured(raw_file(tmp_path / "write.raw", cell_wave(time1, time2)))
    assert figures["time1"] == pytest.approx(time1, abs=1e-6)
    assert figures["time2"] == pytest.approx(time2, abs=1e-6)
    assert figures["points"] > 3000


def test_cell_rising_before_the_falling_clock_edge_cannot_be_measured(tmp_path):
    path = raw_file(tmp_path / "write.raw", cell_wave(time1=-0.5))
    with pytest.raises(CharacterisationError, match="rose at .* before the falling clock edge") as caught:
        measured(path)
    assert not isinstance(caught.value, FunctionError)


def test_cell_falling_before_the_falling_clock_edge_cannot_be_measured(tmp_path):
    path = raw_file(tmp_path / "write.raw", cell_wave(time2=-0.5))
    with pytest.raises(CharacterisationError, match="fell at .* before the falling clock edge") as caught:
        measured(path)
    assert not isinstance(caught.value, FunctionError)


def test_clock_without_the_fall_of_cycle_1_cannot_be_measured(tmp_path):
    clock = [(0.0, 0.0), (RISE_0, 0.0), (RISE_0 + RAMP, VDD), (FALL_0, VDD), (FALL_0 + RAMP, 0.0),
             (RISE_1, 0.0), (RISE_1 + RAMP, VDD), (STOP, VDD)]
    path = synthetic.write_waves(tmp_path / "write.raw", {"v(clk0)": clock, f"v({CELL})": cell_wave(),
                                                          f"v({PARTNER})": level(VDD), f"v({REPLICA})": level(0.0),
                                                          f"v({decks.bitline(BIT, 'bl')})": level(0.0),
                                                          f"v({decks.bitline(BIT, 'br')})": level(VDD),
                                                          **{f"v({node})": level(VDD) for _, node, _ in
                                                             write.row_cells(BIT)[2:]},
                                                          **{f"v({node})": written_wave() for _, node, _ in
                                                             write.written_cells(BIT)}},
                                 STOP)
    with pytest.raises(MeasureError, match="no fall crossing"):
        measured(path)


# function

def test_cell_not_written_to_1_fails(tmp_path):
    path = raw_file(tmp_path / "write.raw", level(0.0))
    with pytest.raises(FunctionError, match=r"write\.raw: cell p0_r127_c63 after the write of 1 is 0\.000 V"):
        measured(path)


def test_cell_not_written_to_0_fails(tmp_path):
    kept = cell_wave()[:4] + [(STOP, VDD)]
    path = raw_file(tmp_path / "write.raw", kept)
    with pytest.raises(FunctionError, match=r"cell p0_r127_c63 after the write of 0 is 1\.800 V"):
        measured(path)


def test_cell_written_during_the_read_fails(tmp_path):
    early = [(0.0, 0.0), (FALL_0 + 2.0, 0.0), (FALL_0 + 2.4, VDD), (STOP, VDD)]
    path = raw_file(tmp_path / "write.raw", early)
    with pytest.raises(FunctionError, match=r"cell p0_r127_c63 after the read of 0 is 1\.800 V"):
        measured(path)


def test_partner_losing_its_1_fails(tmp_path):
    lost = [(0.0, VDD), (CLOCK_FALL_1 + 2.0, VDD), (CLOCK_FALL_1 + 2.4, 0.0), (STOP, 0.0)]
    path = raw_file(tmp_path / "write.raw", partner=lost)
    with pytest.raises(FunctionError, match=r"cell p0_r127_c62 after the write of 1 is 0\.000 V"):
        measured(path)


def test_replica_cell_losing_its_0_fails(tmp_path):
    lost = [(0.0, 0.0), (CLOCK_FALL_2 + 2.0, 0.0), (CLOCK_FALL_2 + 2.4, VDD), (STOP, VDD)]
    path = raw_file(tmp_path / "write.raw", replica=lost)
    with pytest.raises(FunctionError, match=r"cell xreplica_col_0\.xrbc_129 after the write of 0 is 1\.800 V"):
        measured(path)


def test_written_cell_not_taking_the_0_fails(tmp_path):
    cell, node, _ = write.written_cells(BIT)[0]
    path = raw_file(tmp_path / "write.raw", slices={node: level(VDD)})
    with pytest.raises(FunctionError, match=rf"cell {cell} after the write of 0 is 1\.800 V"):
        measured(path)


def test_written_cell_losing_its_1_in_the_read_fails(tmp_path):
    cell, node, _ = write.written_cells(BIT)[-1]
    lost = [(0.0, VDD), (FALL_0 + 2.0, VDD), (FALL_0 + 2.4, 0.0), (STOP, 0.0)]
    path = raw_file(tmp_path / "write.raw", slices={node: lost})
    with pytest.raises(FunctionError, match=rf"cell {cell} after the read of 0 is 0\.000 V"):
        measured(path)


def test_read_cell_of_a_class_taking_the_write_fails(tmp_path):
    cell, node, _ = write.row_cells(BIT)[2]
    path = raw_file(tmp_path / "write.raw", slices={node: written_wave()})
    with pytest.raises(FunctionError, match=rf"cell {cell} after the write of 0 is 0\.000 V"):
        measured(path)


def past_the_limit(where, fraction):
    """Waves that miss their rail by `fraction` of the supply at one sample only."""
    off = fraction * VDD
    if where == "read":
        return dict(cell=cell_wave(start=off)), "cell p0_r127_c63 after the read of 0"
    if where == "write of 1":
        return dict(cell=cell_wave(top=VDD - off)), "cell p0_r127_c63 after the write of 1"
    if where == "write of 0":
        return dict(cell=cell_wave(bottom=off)), "cell p0_r127_c63 after the write of 0"
    if where == "partner":
        return dict(partner=level(VDD - off)), "cell p0_r127_c62 after the read of 0"
    return dict(replica=level(off)), "cell xreplica_col_0.xrbc_129 after the read of 0"


@pytest.mark.parametrize("where", ["read", "write of 1", "write of 0", "partner", "replica"])
@pytest.mark.parametrize("fraction, works", [(0.099, True), (0.101, False)])
def test_each_level_within_a_tenth_of_the_supply(tmp_path, where, fraction, works):
    waves, what = past_the_limit(where, fraction)
    path = raw_file(tmp_path / "write.raw", **waves)
    if works:
        assert measured(path)["time1"] > 0
    else:
        with pytest.raises(FunctionError, match=what):
            measured(path)


# garbled and missing input

@pytest.mark.parametrize("node", [CELL, PARTNER, REPLICA])
def test_raw_without_a_storage_node_fails(tmp_path, node):
    path = raw_file(tmp_path / "write.raw", without=[node])
    with pytest.raises(RawError, match="no variable"):
        measured(path)


def test_truncated_raw_fails(tmp_path):
    path = raw_file(tmp_path / "write.raw")
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(RawError, match="short file"):
        measured(path)


def test_nan_in_the_cell_is_a_garbled_raw_not_wrong_data(tmp_path):
    wave = cell_wave()
    wave[3:3] = [(RISE_2 - 0.0005, float("nan")), (RISE_2 + 0.0005, float("nan"))]
    path = raw_file(tmp_path / "write.raw", wave)
    with pytest.raises(CharacterisationError, match="garbled") as caught:
        measured(path)
    assert not isinstance(caught.value, FunctionError)


# run_write

def fake_runs(monkeypatch, source=None, error=None):
    def run_deck(text, folder):
        if error:
            raise error
        folder.mkdir(parents=True, exist_ok=True)
        raw = folder / "deck.raw"
        shutil.copy(source, raw)
        return Run(folder, raw, 1.0, 10.0, 1.0)
    monkeypatch.setattr(chz, "run_deck", run_deck)


def run(folder):
    return write.run_write(BIT, CORNER, SLEW, TIMING, folder, lines=decks.Reduced([], []))


def test_run_write_measures_and_deletes_the_raw(tmp_path, monkeypatch):
    fake_runs(monkeypatch, raw_file(tmp_path / "good.raw"))
    figures, wrong, outcome = run(tmp_path / "run")
    assert wrong is None and figures["time1"] == pytest.approx(2.5, abs=1e-6)
    assert not outcome.raw.exists()


def test_run_write_gives_wrong_data_and_keeps_the_raw(tmp_path, monkeypatch):
    fake_runs(monkeypatch, raw_file(tmp_path / "wrong.raw", level(0.0)))
    figures, wrong, outcome = run(tmp_path / "run")
    assert figures is None and "after the write of 1 is 0.000 V" in wrong
    assert outcome.raw.exists()


def test_run_write_with_a_truncated_raw_is_a_deck_failure(tmp_path, monkeypatch):
    path = raw_file(tmp_path / "short.raw")
    path.write_bytes(path.read_bytes()[:-8])
    fake_runs(monkeypatch, path)
    with pytest.raises(DeckFailure, match="short file") as caught:
        run(tmp_path / "run")
    assert caught.value.folder == tmp_path / "run"


def test_run_write_with_a_simulator_failure_is_a_deck_failure(tmp_path, monkeypatch):
    fake_runs(monkeypatch, error=SimulationError("deck.sp: ngspice reported 'Timestep too small'"))
    with pytest.raises(DeckFailure, match="Timestep too small"):
        run(tmp_path / "run")


# the far cell on the real deck; tests/cases/step_policy.py compares it with its finer run

def test_the_far_cell_reads_0_and_takes_1_and_0(deck_runs):
    figures, wrong, _ = deck_runs["write_own"]
    assert wrong is None
    assert 0 < figures["time1"] < TIMING.low
    assert 0 < figures["time2"] < TIMING.low
