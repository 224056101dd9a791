import re
from dataclasses import replace

import pytest

from ixcor import array_model, decks, reference, step
from ixcor.characterise import read_timing
from ixcor.corners import Corner
from ixcor.raw import RawError, read_operating_point
from ixcor.netlist import spice_name
from ixcor.run import run_deck

CORNER = Corner("TT", 1.8, 25)
BIT = decks.Bit(127, 63)
# the full deck takes the step limit that its timing names
OWN = replace(read_timing(CORNER), max_step=step.READ.max_step)


@pytest.fixture(scope="module")
def operating_point_deck():
    text, timing = reference.full_deck(BIT, CORNER, 0.04, 0.02756, OWN, array_model.current())
    return text, timing


def test_every_input_of_the_macro_is_driven_and_the_other_port_deselected(operating_point_deck):
    text, _ = operating_point_deck
    sources = {line.split()[1]: line for line in text.splitlines() if line.startswith("v")}
    for port in reference.macro_ports():
        name = decks.pin_name(port)
        if port.startswith("dout") or port in ("vccd1", "vssd1"):
            continue
        assert name in sources, name
    assert sources["csb1"].split()[3] == "1.8" and sources["csb0"].split()[3] == "0"
    assert sources["clk0"].split(None, 3)[3] == sources["clk1"].split(None, 3)[3]


def test_the_operating_point_is_found_without_the_wire_sections(operating_point_deck):
    text, _ = operating_point_deck
    assert not any(line.startswith(("RW", "CW")) for line in text.splitlines())
    assert re.search(r"^\.op$", text, re.MULTILINE)
    assert "uic" not in text and ".ic" not in text


@pytest.fixture(scope="module")
def transient_deck():
    start = {spice_name(n): 0.5 for d in decks.macro_devices() for n in d.nodes}
    start.update({"xbank0.bl_0_63": 0.7, "xcontrol0.some_inner_node": 1.234})
    text, _ = reference.full_deck(BIT, CORNER, 0.04, 0.02756, OWN, array_model.current(),
                                  start=start)
    return text


def test_every_word_and_bit_line_has_the_read_decks_sections(transient_deck):
    resistors = [line for line in transient_deck.splitlines() if line.startswith("RW")]
    # 130 cells on a bit line and 66 on a word line, in sections of 8
    assert decks.SECTION_CELLS == 8
    # and the 8 lines of the two replica columns, 130 cells each
    assert len(resistors) == 64 * 4 * 17 + 128 * 2 * 9 + 8 * 17


def test_the_deck_starts_late_enough_for_the_periphery(operating_point_deck):
    _, timing = operating_point_deck
    assert timing.warm == reference.WARM_NS


def test_every_storage_node_of_the_array_has_a_stated_level():
    levels = reference.cell_levels(BIT, 1.8, decks.macro_devices())
    assert len(levels) >= 16642
    one = decks.storage_node(BIT)
    assert levels[one] == 1.8 and levels[f"{one}_bar"] == 0.0
    assert levels[decks.storage_node(BIT.partner)] == 0.0
    # the far column's other cells oppose the read, as the read deck's stubs do
    assert levels[decks.storage_node(decks.Bit(5, 63))] == 0.0
    assert levels[decks.storage_node(decks.Bit(5, 10))] == 1.8


def test_a_storage_node_without_a_stated_level_fails():
    from ixcor.netlist import Device
    device = Device("xbank0.xnew.x1", ["xbank0.xnew.q", "g", "0", "0"], "sky130_fd_pr__nfet_01v8",
                    {"w": "1", "l": "0.15"})
    with pytest.raises(reference.ReferenceError, match="no stated level for the storage node xbank0.xnew.q"):
        reference.cell_levels(BIT, 1.8, [device])


def test_the_transient_starts_from_an_operating_point_set_to_the_stated_levels(transient_deck):
    text = transient_deck
    initial = " ".join(line for line in text.splitlines() if line.startswith(".nodeset"))
    assert "v(xcontrol0.some_inner_node)=1.234" in initial
    assert "v(xbank0.bl_0_63)=1.8" in initial and "v(xbank0.bl_0_63)=0.7" not in initial
    assert "v(xbank0.bl_0_63_s17)=1.8" in initial and "v(xbank0.wl_0_127_s9)=0" in initial
    assert not re.search(r"^\.ic ", text, re.MULTILINE)
    transient = re.search(r"^\.tran .*$", text, re.MULTILINE)[0]
    assert "uic" not in transient


def test_the_forced_start_holds_the_same_levels_with_uic():
    start = {spice_name(n): 0.5 for d in decks.macro_devices() for n in d.nodes}
    text, timing = reference.full_deck(BIT, CORNER, 0.04, 0.02756, OWN, array_model.current(),
                                       start=start, stop=5.0, start_kind="uic")
    initial = " ".join(line for line in text.splitlines() if line.startswith(".ic"))
    assert "v(xbank0.bl_0_63_s17)=1.8" in initial and not re.search(r"^\.nodeset", text, re.MULTILINE)
    assert re.search(r"^\.tran \S+ 5n 0 \S+ uic$", text, re.MULTILINE)


def test_an_unknown_start_fails():
    with pytest.raises(reference.ReferenceError, match="no start 'cold'"):
        reference.full_deck(BIT, CORNER, 0.04, 0.02756, OWN, array_model.current(), start={},
                            start_kind="cold")


def test_the_deck_saves_the_far_bits_read_path(transient_deck):
    saved = re.search(r"^\.save (.*)$", transient_deck, re.MULTILINE)[1].split()
    sense = "xbank0.xport_data0.xsense_amp_array0.xsa_d31"
    for net in ("clk0", "dout0_31", "s_en0", "xbank0.wl_0_127", "xbank0.wl_0_127_s9", "rbl_bl0", "xbank0.rbl_wl0",
                "p_en_bar0", "p_en_bar1", "xbank0.sel0_0", "xbank0.sel0_1", "xbank0.sel1_0", "xbank0.sel1_1",
                "xbank0.bl_0_63", "xbank0.br_0_63", "xbank0.xport_data0.bl_out_31", "xbank0.xport_data0.br_out_31",
                f"{sense}.dint", f"{sense}.dint_bar"):
        assert f"v({net})" in saved, net
    assert "i(vvdd)" in saved
    nets = {node for device in decks.macro_devices() for node in device.nodes}
    assert all(net in {spice_name(n) for n in nets} for net in reference.full_saved(BIT))


def test_a_start_that_lacks_a_node_fails():
    start = {spice_name(n): 0.5 for d in decks.macro_devices() for n in d.nodes}
    del start["xcontrol0.xdelay_chain.dout_7"]
    with pytest.raises(reference.ReferenceError, match="no voltage of 1 nodes"):
        reference.full_deck(BIT, CORNER, 0.04, 0.02756, OWN, array_model.current(), start=start)


def test_the_operating_point_is_read_by_node(tmp_path):
    deck = "* divider\nv1 a 0 1.8\nr1 a b 1k\nr2 b 0 2k\n.op\n.end\n"
    run = run_deck(deck, tmp_path)
    values = read_operating_point(run.raw)
    assert values["v(b)"] == pytest.approx(1.2) and "i(v1)" not in values
    assert reference.operating_point(run.raw)["b"] == pytest.approx(1.2)


def test_a_raw_file_without_an_operating_point_fails(tmp_path):
    deck = "* ramp\nv1 a 0 pwl(0 0 1n 1)\nr1 a 0 1k\n.tran 0.1n 1n\n.end\n"
    run = run_deck(deck, tmp_path)
    with pytest.raises(RawError, match="no operating point plot"):
        read_operating_point(run.raw)


def test_the_command_writes_the_deck_and_runs_nothing(tmp_path, capsys):
    from ixcor import cli

    deck = tmp_path / "full.sp"
    assert cli.main(["reference", "TT_1p8V_100C", "--deck", str(deck), "--build", str(tmp_path / "runs")]) == 0
    text = deck.read_text()
    assert text.startswith("* ixcor full netlist of the macro, port 0 reads of bit cell p0_r127_c63")
    assert "\n.op\n" in text
    assert not (tmp_path / "runs").exists()


def test_the_command_refuses_a_garbled_corner(tmp_path):
    from ixcor import cli

    assert cli.main(["reference", "TT_1p8V_nokit", "--deck", str(tmp_path / "full.sp")]) == 2


def test_full_runs_take_the_reference_clock_whatever_the_committed_clock(tmp_path):
    from ixcor.corners import corner_plan

    entry = ('[[corner]]\nname = "TT_1p8V_100C"\nreference = { high = 5, low = 5 }\n'
             'clock = { high = HIGH, low = 5, time4 = 1.1, time4_port = 1, run = "TT_1p8V_100C-20261221" }\n')
    timings = []
    for high in ("4.9", "5"):
        path = tmp_path / f"corners_{high}.toml"
        path.write_text(entry.replace("HIGH", high))
        timings.append(reference.full_timing(corner_plan(path), "TT_1p8V_100C"))
    assert timings[0] == timings[1]
    assert (timings[0].high, timings[0].low, timings[0].warm, timings[0].max_step) == (5.0, 5.0, 2.0, 0.01)


def test_a_corner_without_a_reference_clock_has_no_full_run(tmp_path):
    from ixcor import cli

    plan = tmp_path / "corners.toml"
    plan.write_text('[[corner]]\nname = "TT_1p8V_25C"\n')
    assert cli.main(["reference", "TT_1p8V_25C", "--corners", str(plan), "--build", str(tmp_path / "runs")]) == 2
    assert not (tmp_path / "runs").exists()


def test_the_cache_key_of_a_deck_does_not_need_its_operating_point(transient_deck):
    from ixcor import cache

    timing = OWN
    key, stimulus = reference.deck_key_of(BIT, CORNER, 0.04, 0.02756, timing, array_model.current(), "table")
    assert stimulus["clock"] == [timing.high, timing.low] and stimulus["pin"] == "dout0"
    # the fixture's deck starts from other voltages
    assert cache.deck_key(transient_deck, stimulus) == key
    assert cache.deck_key(transient_deck.replace(".tran", ".tran ", 1), stimulus) != key


def test_a_deck_cut_after_the_reset_stops_3_ns_after_the_rising_edge_of_the_read_of_1():
    timing = read_timing(Corner("TT", 1.8, 100))
    edges = reference.replace(timing, warm=reference.WARM_NS).edges(0.005)
    assert reference.reset_stop(timing, 0.005) == pytest.approx(edges[4] + 3.0)
    assert reference.reset_stop(timing, 0.005) < edges[5]


def test_a_high_phase_too_short_for_the_reset_fails():
    timing = reference.replace(read_timing(Corner("TT", 1.8, 100)), high=2.99)
    with pytest.raises(reference.ReferenceError, match="shorter than the 3 ns"):
        reference.reset_stop(timing, 0.005)
    assert reference.reset_stop(reference.replace(timing, high=3.01), 0.005) > 0
