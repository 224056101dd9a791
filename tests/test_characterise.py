import json

import numpy as np
import pytest

from ixcor import cli, decks
from ixcor import characterise as chz
from ixcor.characterise import CharacterisationError, CornerResult, FunctionError, cell_figures, measure_read, worst
from ixcor.corners import Corner
from ixcor.decks import Bit, Timing
from ixcor.header import read_header
from ixcor.measure import MeasureError
from ixcor.binding import size_of
from ixcor.netlist import Device
from ixcor.raw import RawError, read_raw
from ixcor.run import Run, SimulationError
import synthetic

SLEWS = [0.00125, 0.005, 0.04]
LOADS = [0.0017225, 0.00689, 0.02756]
BITS = ["p0_r127_c63", "p0_r0_c63"]
KEYS = ("access", "rise_transition", "fall_delay", "fall_transition")
VDD = 1.8


@pytest.fixture(scope="module")
def header():
    return read_header(chz.shipped_liberty())


def made_up(figures, edge="rising_edge", corner="TT_1p8V_25C", errors=None, bits=BITS):
    """A corner result whose read at grid point (i, j) of each bit holds figures(bit, i, j)."""
    result = CornerResult(corner, VDD, 25.0, "made-up", list(SLEWS), list(LOADS), list(bits))
    for bit in bits:
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(LOADS):
                read = dict(bit=bit, slew=slew, load=load, fall_edge=edge, core_seconds=1.0, peak_mb=10.0,
                            points=100)
                read.update(figures(bit, i, j))
                result.reads.append(read)
    result.capacitance = {"clk0": 0.002, "din0": 0.005}
    if errors:
        result.errors = list(errors)
    return result


def figures_of(tables):
    return lambda bit, i, j: {key: float(tables[bit][key][i, j]) for key in KEYS}


# worst bit

@pytest.mark.parametrize("kind, pick", [
    ("cell_rise", np.maximum), ("rise_transition", np.maximum),
    ("cell_fall", np.minimum), ("fall_transition", np.minimum),
])
def test_worst_picks_the_bus_value_in_both_orders(kind, pick):
    slow = np.array([[0.5, 0.6], [0.7, 0.8]])
    fast = np.array([[0.4, 0.5], [0.6, 0.7]])
    expected = slow if pick is np.maximum else fast
    assert np.array_equal(worst([slow, fast], kind), expected)
    assert np.array_equal(worst([fast, slow], kind), expected)


@pytest.mark.parametrize("kind, pick", [
    ("cell_rise", np.maximum), ("rise_transition", np.maximum),
    ("cell_fall", np.minimum), ("fall_transition", np.minimum),
])
def test_worst_is_taken_element_by_element(kind, pick):
    first = np.array([[0.5, 0.2], [0.1, 0.9]])
    second = np.array([[0.3, 0.4], [0.8, 0.6]])
    expected = pick(first, second)
    assert np.array_equal(worst([first, second], kind), expected)
    assert np.array_equal(worst([second, first], kind), expected)


def test_worst_of_unknown_kind_fails():
    with pytest.raises(CharacterisationError, match="rise_constraint"):
        worst([np.ones((2, 2))], "rise_constraint")


def test_worst_of_no_bit_fails():
    with pytest.raises(CharacterisationError, match="no bit measured for cell_rise"):
        worst([], "cell_rise")


# corner results

def test_table_is_laid_out_slew_by_load():
    result = made_up(lambda bit, i, j: dict(access=10 * i + j + (0.5 if bit == "p0_r0_c63" else 0),
                                            rise_transition=0, fall_delay=0, fall_transition=0))
    assert np.array_equal(result.table("p0_r127_c63", "access"), [[0, 1, 2], [10, 11, 12], [20, 21, 22]])
    assert np.array_equal(result.table("p0_r0_c63", "access"), [[0.5, 1.5, 2.5], [10.5, 11.5, 12.5], [20.5, 21.5, 22.5]])


def test_missing_grid_point_fails():
    result = made_up(lambda bit, i, j: dict.fromkeys(KEYS, 1.0))
    result.reads = [r for r in result.reads if not (r["bit"] == "p0_r0_c63" and r["slew"] == 0.005 and r["load"] == 0.02756)]
    assert result.table("p0_r127_c63", "access").shape == (3, 3)
    with pytest.raises(CharacterisationError, match=r"no read of p0_r0_c63 at slew 0\.005 ns, load 0\.02756 pF"):
        result.table("p0_r0_c63", "access")


def test_fall_edge_is_the_one_edge_of_every_read():
    assert made_up(lambda bit, i, j: dict.fromkeys(KEYS, 1.0)).fall_edge() == "rising_edge"
    assert made_up(lambda bit, i, j: dict.fromkeys(KEYS, 1.0), edge="falling_edge").fall_edge() == "falling_edge"


def test_mixed_fall_edges_fail():
    result = made_up(lambda bit, i, j: dict.fromkeys(KEYS, 1.0))
    result.reads[4]["fall_edge"] = "falling_edge"
    with pytest.raises(CharacterisationError, match="different clock edges"):
        result.fall_edge()


def test_fall_edge_without_reads_fails():
    result = CornerResult("TT_1p8V_25C", VDD, 25.0, "made-up", SLEWS, LOADS, BITS)
    with pytest.raises(CharacterisationError):
        result.fall_edge()


def test_save_and_load_round_trip(tmp_path):
    result = made_up(lambda bit, i, j: dict(access=0.3 + i / 7, rise_transition=0.01 * j, fall_delay=0.2,
                                            fall_transition=0.0123456789),
                     errors=["r0_c63 slew 0.04 ns load 0.02756 pF: no crossing"])
    result.deck_devices = {"p0_r127_c63": {"full": 1200, "stubs": 300}}
    path = tmp_path / "corner" / "results.json"
    result.save(path)
    assert CornerResult.load(path) == result


def test_garbled_results_name_the_file(tmp_path):
    path = tmp_path / "results.json"
    path.write_text('{"corner": "TT_1p8V_25C", "vdd": 1.8,')
    with pytest.raises(CharacterisationError, match=str(path)):
        CornerResult.load(path)


def test_results_with_unknown_field_name_the_file(tmp_path):
    path = tmp_path / "results.json"
    path.write_text(json.dumps({"corner": "TT_1p8V_25C", "colour": "blue"}))
    with pytest.raises(CharacterisationError, match=str(path)):
        CornerResult.load(path)


def test_missing_results_name_the_file(tmp_path):
    path = tmp_path / "absent.json"
    with pytest.raises(CharacterisationError, match=str(path)):
        CornerResult.load(path)


# cell figures

def two_bit_tables():
    base = np.arange(9, dtype=float).reshape(3, 3) / 10 + 0.3
    mixed = base + np.where(np.arange(9).reshape(3, 3) % 2 == 0, 0.05, -0.05)
    return {
        "p0_r127_c63": dict(access=base, rise_transition=base / 10, fall_delay=mixed, fall_transition=mixed / 10),
        "p0_r0_c63": dict(access=mixed, rise_transition=mixed / 10, fall_delay=base, fall_transition=base / 10),
    }


def test_rising_edge_fall_gives_two_groups():
    tables = two_bit_tables()
    result = made_up(figures_of(tables))
    figures = cell_figures(result)
    assert figures.run_id == "made-up"
    assert figures.capacitance == {"clk0": 0.002, "din0": 0.005}
    first, second = figures.arcs
    assert (first.pin, first.related_pin, first.timing_type) == ("dout0", "clk0", "falling_edge")
    assert (second.pin, second.related_pin, second.timing_type) == ("dout0", "clk0", "rising_edge")
    one, other = tables["p0_r127_c63"], tables["p0_r0_c63"]
    assert np.allclose(first.cell_rise, np.maximum(one["access"], other["access"]))
    assert np.allclose(first.rise_transition, np.maximum(one["rise_transition"], other["rise_transition"]))
    assert first.cell_fall is None and first.fall_transition is None
    assert np.allclose(second.cell_fall, np.minimum(one["fall_delay"], other["fall_delay"]))
    assert np.allclose(second.fall_transition, np.minimum(one["fall_transition"], other["fall_transition"]))
    assert second.cell_rise is None and second.rise_transition is None


def test_falling_edge_fall_gives_one_group():
    tables = two_bit_tables()
    figures = cell_figures(made_up(figures_of(tables), edge="falling_edge"))
    (arc,) = figures.arcs
    assert arc.timing_type == "falling_edge"
    one, other = tables["p0_r127_c63"], tables["p0_r0_c63"]
    assert np.allclose(arc.cell_rise, np.maximum(one["access"], other["access"]))
    assert np.allclose(arc.cell_fall, np.minimum(one["fall_delay"], other["fall_delay"]))
    assert np.allclose(arc.rise_transition, np.maximum(one["rise_transition"], other["rise_transition"]))
    assert np.allclose(arc.fall_transition, np.minimum(one["fall_transition"], other["fall_transition"]))


def test_result_with_errors_gives_no_figures():
    result = made_up(lambda bit, i, j: dict.fromkeys(KEYS, 1.0), errors=["r0_c63 slew 0.04 ns load 0.00689 pF: boom"])
    with pytest.raises(CharacterisationError, match="TT_1p8V_25C is void: r0_c63 slew 0.04"):
        cell_figures(result)


# judge

def planted(header, counted, apart=0.3, edge="rising_edge"):
    """Shipped tables times `counted` on the kit's edge and times `apart` on the other one."""
    # the second bit is faster on the rise and slower on the fall, so the first one is the worst
    shipped = {kind: np.asarray(header.shipped_table("dout0", "clk0", kind).values, dtype=float)
               for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    fall_factor = apart if edge == "rising_edge" else counted
    first = dict(access=shipped["cell_rise"] * counted, rise_transition=shipped["rise_transition"] * counted,
                 fall_delay=shipped["cell_fall"] * fall_factor, fall_transition=shipped["fall_transition"] * fall_factor)
    second = dict(access=first["access"] * 0.9, rise_transition=first["rise_transition"] * 0.9,
                  fall_delay=first["fall_delay"] * 1.1, fall_transition=first["fall_transition"] * 1.1)
    return made_up(figures_of({"p0_r127_c63": first, "p0_r0_c63": second}), edge=edge)


def test_shipped_corner_just_over_the_limit_is_not_written(header):
    written, reasons, comparison = cli.judge(planted(header, 1.251), header)
    assert written is False
    assert comparison.median_pct == pytest.approx(25.1, abs=1e-6)
    assert len(comparison.counted) == 18
    assert len(comparison.apart) == 18
    assert {entry.kind for entry in comparison.apart} == {"cell_fall", "fall_transition"}
    (reason,) = reasons
    assert "kit median" in reason and "25%" in reason


def test_reason_shows_the_median_apart_from_the_limit(header):
    # a median of 25.1 % printed to whole percent reads "kit median 25% ... over the specification's 25%"
    _, reasons, _ = cli.judge(planted(header, 1.251), header)
    assert "25.1" in reasons[0]


def test_shipped_corner_just_under_the_limit_is_written(header):
    written, reasons, comparison = cli.judge(planted(header, 1.249), header)
    assert (written, reasons) == (True, [])
    assert comparison.median_pct == pytest.approx(24.9, abs=1e-6)
    assert len(comparison.counted) == 18


def test_falling_edge_fall_is_counted(header):
    written, _, comparison = cli.judge(planted(header, 1.249, edge="falling_edge"), header)
    assert written is True
    assert len(comparison.counted) == 36 and not comparison.apart
    written, _, comparison = cli.judge(planted(header, 1.251, edge="falling_edge"), header)
    assert written is False
    assert comparison.median_pct == pytest.approx(25.1, abs=1e-6)


def test_limit_comes_from_the_specification(header, tmp_path, monkeypatch):
    assert cli.limits("reference_plain_pct") == 25
    assert cli.LIMITS == cli.ROOT / "signoff" / "ixcor.limits.toml"
    looser = tmp_path / "ixcor.limits.toml"
    looser.write_text("[limits]\nreference_plain_pct = 30\n")
    monkeypatch.setattr(cli, "LIMITS", looser)
    written, reasons, _ = cli.judge(planted(header, 1.251), header)
    assert (written, reasons) == (True, [])
    looser.write_text("[limits]\nreference_plain_pct = 24.8\n")
    written, reasons, _ = cli.judge(planted(header, 1.249), header)
    assert written is False
    assert "24.8%" in reasons[0]


def test_missing_limits_file_is_named(header, tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "LIMITS", tmp_path / "absent.toml")
    with pytest.raises(cli.UsageError, match="absent.toml"):
        cli.judge(planted(header, 1.0), header)


def test_limits_without_the_reference_limit_name_file_and_key(header, tmp_path, monkeypatch):
    limits = tmp_path / "ixcor.limits.toml"
    limits.write_text("[limits]\narc_error_pct = 5\n")
    monkeypatch.setattr(cli, "LIMITS", limits)
    with pytest.raises(cli.UsageError, match="ixcor.limits.toml.*reference_plain_pct"):
        cli.judge(planted(header, 1.0), header)


def test_other_corner_with_errors_is_void(header):
    result = made_up(lambda bit, i, j: dict.fromkeys(KEYS, 1.0), corner="TT_1p2V_n40C",
                     errors=["r0_c63 slew 0.04 ns load 0.02756 pF: dout after the read of 1 is 0.000 V"])
    written, reasons, comparison = cli.judge(result, header)
    assert written is False and comparison is None
    assert reasons == ["void: r0_c63 slew 0.04 ns load 0.02756 pF: dout after the read of 1 is 0.000 V"]


def test_shipped_corner_with_errors_is_void(header):
    result = planted(header, 1.0)
    result.errors = [f"error {n}" for n in range(5)]
    written, reasons, comparison = cli.judge(result, header)
    assert written is False and comparison is None
    assert reasons == ["void: error 0; error 1; error 2 ..."]


def test_other_corner_without_errors_is_written_without_median(header):
    result = made_up(lambda bit, i, j: dict.fromkeys(KEYS, 3.0), corner="TT_1p2V_n40C")
    assert cli.judge(result, header) == (True, [], None)


@pytest.mark.parametrize("process", ["TT", "SS", "FF", "SF", "FS"])
def test_read_deck_uses_the_models_of_the_corner(process):
    device = Device("x1", ["a", "b", "0", "0"], "sky130_fd_pr__nfet_01v8", {"w": "0.74", "l": "0.15"})
    text = decks.read_deck(Bit(127, 63), Corner(process, VDD, 25), 0.04, 0.00689, lines=decks.Reduced([device], []))
    assert f"sky130.lib.spice section {process.lower()}\n" in text
    card = decks.library(Corner(process, VDD, 25)).bind(size_of(device)).model_text()
    assert card in text


# read measurements on synthetic raw files

BIT = Bit(127, 63)
SLEW = 0.04
RAMP = SLEW / 0.8
EDGES = Timing().edges(SLEW)
RISE_0, FALL_0, RISE_1, FALL_1, RISE_2, FALL_2, STOP = EDGES
DOUT_RISE = FALL_1 + 0.3
DOUT_RISE_SPAN = 0.1
DOUT_FALL_SPAN = 0.15
SENSE_2 = FALL_2 + 0.2


def dout_wave(fall_start):
    return [(0.0, 0.0), (DOUT_RISE, 0.0), (DOUT_RISE + DOUT_RISE_SPAN, VDD),
            (fall_start, VDD), (fall_start + DOUT_FALL_SPAN, 0.0), (STOP, 0.0)]


def level(value):
    return synthetic.level(value, STOP)


def read_raw_file(path, dout, one=None, zero=None):
    return synthetic.write_read_raw(path, BIT, Timing(), SLEW, VDD, dout, one, zero)


def measured(path, header):
    return measure_read(path, BIT, Corner("TT", VDD, 25), SLEW, 0.00689, Timing(), header)


def test_read_with_fall_on_the_rising_edge(header, tmp_path):
    fall_start = RISE_2 + 0.2
    figures = measured(read_raw_file(tmp_path / "read.raw", dout_wave(fall_start)), header)
    assert figures["access"] == pytest.approx(DOUT_RISE + DOUT_RISE_SPAN / 2 - (FALL_1 + RAMP / 2), abs=1e-6)
    assert figures["rise_transition"] == pytest.approx(0.8 * DOUT_RISE_SPAN, abs=1e-6)
    assert figures["fall_edge"] == "rising_edge"
    assert figures["fall_delay"] == pytest.approx(fall_start + DOUT_FALL_SPAN / 2 - (RISE_2 + RAMP / 2), abs=1e-6)
    assert figures["fall_transition"] == pytest.approx(0.8 * DOUT_FALL_SPAN, abs=1e-6)
    assert figures["points"] > 3000


def test_read_with_fall_after_the_second_sense_enable(header, tmp_path):
    fall_start = SENSE_2 + 0.4
    figures = measured(read_raw_file(tmp_path / "read.raw", dout_wave(fall_start)), header)
    assert figures["fall_edge"] == "falling_edge"
    assert figures["fall_delay"] == pytest.approx(fall_start + DOUT_FALL_SPAN / 2 - (FALL_2 + RAMP / 2), abs=1e-6)
    assert figures["fall_transition"] == pytest.approx(0.8 * DOUT_FALL_SPAN, abs=1e-6)
    assert figures["access"] == pytest.approx(DOUT_RISE + DOUT_RISE_SPAN / 2 - (FALL_1 + RAMP / 2), abs=1e-6)


def test_dout_low_after_the_read_of_one_fails(header, tmp_path):
    path = read_raw_file(tmp_path / "read.raw", level(0.0))
    with pytest.raises(CharacterisationError, match=r"read\.raw: dout after the read of 1 is 0\.000 V"):
        measured(path, header)


def test_dout_high_after_the_read_of_zero_fails(header, tmp_path):
    path = read_raw_file(tmp_path / "read.raw", [(0.0, 0.0), (DOUT_RISE, 0.0), (DOUT_RISE + 0.1, VDD), (STOP, VDD)])
    with pytest.raises(CharacterisationError, match="dout after the read of 0"):
        measured(path, header)


def test_flipped_cell_fails(header, tmp_path):
    flipped = [(0.0, VDD), (RISE_2 + 1.0, VDD), (RISE_2 + 1.1, 0.0), (STOP, 0.0)]
    path = read_raw_file(tmp_path / "read.raw", dout_wave(RISE_2 + 0.2), one=flipped)
    with pytest.raises(CharacterisationError, match="cell p0_r127_c63 is 0.000 V"):
        measured(path, header)


def test_disturbed_partner_fails(header, tmp_path):
    disturbed = [(0.0, 0.0), (FALL_1 + 0.5, 0.0), (FALL_1 + 0.6, VDD), (STOP, VDD)]
    path = read_raw_file(tmp_path / "read.raw", dout_wave(RISE_2 + 0.2), zero=disturbed)
    with pytest.raises(CharacterisationError, match="cell p0_r127_c62 is 1.800 V"):
        measured(path, header)


def test_dout_glitch_before_the_rising_clock_edge_takes_the_last_rise(header, tmp_path):
    glitch = [(0.0, 0.0), (DOUT_RISE, 0.0), (DOUT_RISE + 0.1, VDD), (FALL_1 + 1.5, VDD), (FALL_1 + 1.6, 0.0),
              (FALL_1 + 2.0, 0.0), (FALL_1 + 2.1, VDD), (RISE_2 + 0.2, VDD), (RISE_2 + 0.35, 0.0), (STOP, 0.0)]
    path = read_raw_file(tmp_path / "read.raw", glitch)
    figures = measured(path, header)
    # the clock's 50 % fall lies half its ramp after FALL_1
    assert figures["access"] == pytest.approx(FALL_1 + 2.05 - (FALL_1 + SLEW / 0.8 / 2), abs=1e-6)
    assert figures["rise_transition"] == pytest.approx(0.08, abs=1e-6)


def test_dout_drift_past_half_the_supply_is_not_the_access(header, tmp_path):
    # the drift before the latch fires tops the 50 % level and dips back
    drift = [(0.0, 0.0), (DOUT_RISE, 0.0), (DOUT_RISE + 0.2, 0.939), (DOUT_RISE + 0.3, 0.415),
             (DOUT_RISE + 0.4, VDD), (RISE_2 + 0.2, VDD), (RISE_2 + 0.35, 0.0), (STOP, 0.0)]
    path = read_raw_file(tmp_path / "read.raw", drift)
    figures = measured(path, header)
    last = DOUT_RISE + 0.3 + (0.9 - 0.415) / (VDD - 0.415) * 0.1
    assert figures["access"] == pytest.approx(last - (FALL_1 + SLEW / 0.8 / 2), abs=1e-6)


def test_dip_above_the_delay_threshold_does_not_start_the_fall_transition(header, tmp_path):
    # the read of 1 dips to 80% of the supply when the sense amplifier latches, as the kit's
    # sense amplifier does at small loads; the fall transition is the precharge's edge alone
    fall_start = RISE_2 + 0.2
    dip = [(0.0, 0.0), (DOUT_RISE, 0.0), (DOUT_RISE + DOUT_RISE_SPAN, VDD), (FALL_1 + 1.0, VDD),
           (FALL_1 + 1.05, 0.8 * VDD), (FALL_1 + 1.1, VDD), (fall_start, VDD),
           (fall_start + DOUT_FALL_SPAN, 0.0), (STOP, 0.0)]
    figures = measured(read_raw_file(tmp_path / "read.raw", dip), header)
    assert figures["fall_transition"] == pytest.approx(0.8 * DOUT_FALL_SPAN, abs=1e-6)


# the function check's limits

def test_wrong_data_is_a_function_failure(header, tmp_path):
    path = read_raw_file(tmp_path / "read.raw", level(0.0))
    with pytest.raises(FunctionError):
        measured(path, header)


@pytest.mark.parametrize("fraction, works", [(0.89, False), (0.91, True)])
def test_dout_after_the_read_of_one_within_a_tenth_of_the_supply(header, tmp_path, fraction, works):
    fall_start = RISE_2 + 0.2
    high = fraction * VDD
    wave = [(0.0, 0.0), (DOUT_RISE, 0.0), (DOUT_RISE + DOUT_RISE_SPAN, high), (fall_start, high),
            (fall_start + DOUT_FALL_SPAN, 0.0), (STOP, 0.0)]
    path = read_raw_file(tmp_path / "read.raw", wave)
    if works:
        assert measured(path, header)["fall_edge"] == "rising_edge"
    else:
        with pytest.raises(FunctionError, match=rf"dout after the read of 1 is {high:.3f} V"):
            measured(path, header)


@pytest.mark.parametrize("fraction, works", [(0.09, True), (0.11, False)])
def test_dout_after_the_last_read_of_zero_within_a_tenth_of_the_supply(header, tmp_path, fraction, works):
    fall_start = RISE_2 + 0.2
    low = fraction * VDD
    wave = [(0.0, 0.0), (DOUT_RISE, 0.0), (DOUT_RISE + DOUT_RISE_SPAN, VDD), (fall_start, VDD),
            (fall_start + DOUT_FALL_SPAN, low), (STOP, low)]
    path = read_raw_file(tmp_path / "read.raw", wave)
    if works:
        assert measured(path, header)["fall_edge"] == "rising_edge"
    else:
        with pytest.raises(FunctionError, match=rf"dout after the read of 0 is {low:.3f} V"):
            measured(path, header)


@pytest.mark.parametrize("fraction, works", [(0.09, True), (0.11, False)])
def test_dout_after_the_first_read_of_zero_within_a_tenth_of_the_supply(header, tmp_path, fraction, works):
    fall_start = RISE_2 + 0.2
    low = fraction * VDD
    wave = [(0.0, low), (DOUT_RISE, low), (DOUT_RISE + DOUT_RISE_SPAN, VDD), (fall_start, VDD),
            (fall_start + DOUT_FALL_SPAN, 0.0), (STOP, 0.0)]
    path = read_raw_file(tmp_path / "read.raw", wave)
    if works:
        assert measured(path, header)["fall_edge"] == "rising_edge"
    else:
        with pytest.raises(FunctionError, match=rf"dout after the first read of 0 is {low:.3f} V"):
            measured(path, header)


@pytest.mark.parametrize("one, zero, works", [(0.91, 0.09, True), (0.89, 0.0, False), (1.0, 0.11, False)])
def test_cells_within_a_tenth_of_the_supply(header, tmp_path, one, zero, works):
    path = read_raw_file(tmp_path / "read.raw", dout_wave(RISE_2 + 0.2), one=level(one * VDD),
                         zero=level(zero * VDD))
    if works:
        assert measured(path, header)["fall_edge"] == "rising_edge"
    else:
        with pytest.raises(FunctionError, match="cell p0_r127_c6[23] is"):
            measured(path, header)


CLOCK_RISE = RISE_2 + RAMP / 2


def late_rise(crossing_at):
    """dout crossing half the supply at `crossing_at`, on a 2 ps edge."""
    return [(0.0, 0.0), (crossing_at - 0.001, 0.0), (crossing_at + 0.001, VDD), (STOP - 2.0, VDD),
            (STOP - 1.8, 0.0), (STOP, 0.0)]


def test_dout_rising_just_after_the_next_rising_clock_edge_is_late(header, tmp_path):
    path = read_raw_file(tmp_path / "read.raw", late_rise(CLOCK_RISE + 0.001))
    with pytest.raises(FunctionError, match=rf"dout rose at {CLOCK_RISE + 0.001:.3f} ns, after the next rising "
                                            rf"clock edge at {CLOCK_RISE:.3f} ns"):
        measured(path, header)


def test_dout_rising_just_before_the_next_rising_clock_edge_fails_the_level_there(header, tmp_path):
    # the level is sampled where the clock's ramp starts, so a 1 this late fails the level check instead
    path = read_raw_file(tmp_path / "read.raw", late_rise(CLOCK_RISE - 0.001))
    with pytest.raises(FunctionError, match="dout after the read of 1 is 0.000 V") as caught:
        measured(path, header)
    assert "after the next rising clock edge" not in str(caught.value)


def test_the_check_between_the_first_read_and_the_others_runs_in_that_order(tmp_path):
    calls = []

    def between():
        calls.append("between")
    raw = read_raw(read_raw_file(tmp_path / "read.raw", dout_wave(RISE_2 + 0.2)))
    chz.check_read_levels(raw, BIT, Corner("TT", VDD, 25), SLEW, Timing(), "deck", between)
    assert calls == ["between"]

    stuck = read_raw(read_raw_file(tmp_path / "stuck.raw", level(VDD)))
    with pytest.raises(FunctionError, match="first read of 0"):
        chz.check_read_levels(stuck, BIT, Corner("TT", VDD, 25), SLEW, Timing(), "deck", between)
    assert calls == ["between"]

    low = read_raw(read_raw_file(tmp_path / "low.raw", level(0.0)))
    with pytest.raises(FunctionError, match="read of 1"):
        chz.check_read_levels(low, BIT, Corner("TT", VDD, 25), SLEW, Timing(), "deck", between)
    assert calls == ["between", "between"]


def fake_deck(monkeypatch, tmp_path, error=None):
    raw = tmp_path / "run" / "deck.raw"

    def run_deck(text, folder):
        if isinstance(error, SimulationError):
            raise error
        folder.mkdir(parents=True, exist_ok=True)
        raw.write_bytes(b"raw")
        return Run(folder, raw, 1.0, 10.0, 1.0)
    monkeypatch.setattr(chz, "run_deck", run_deck)
    return raw


def test_a_measured_run_gives_its_figures_and_deletes_the_raw(tmp_path, monkeypatch):
    raw = fake_deck(monkeypatch, tmp_path)
    figures, wrong, outcome = chz.run_measured("deck", tmp_path / "run", lambda path: {"access": 1.0})
    assert (figures, wrong, outcome.core_seconds) == ({"access": 1.0}, None, 1.0)
    assert not raw.exists()


def test_wrong_data_is_returned_with_the_raw_kept(tmp_path, monkeypatch):
    raw = fake_deck(monkeypatch, tmp_path)

    def wrong(path):
        raise FunctionError(f"{path}: dout after the read of 1 is 0.000 V")
    figures, failure, outcome = chz.run_measured("deck", tmp_path / "run", wrong)
    assert figures is None and failure == f"{raw}: dout after the read of 1 is 0.000 V"
    assert raw.exists() and outcome.raw == raw


@pytest.mark.parametrize("error", [SimulationError("deck.sp: ngspice exited with 1"), RawError("short file"),
                                   MeasureError("no rise crossing"), CharacterisationError("garbled")])
def test_every_other_failure_of_a_run_is_a_deck_failure(tmp_path, monkeypatch, error):
    fake_deck(monkeypatch, tmp_path, error)

    def measure(path):
        raise error
    with pytest.raises(chz.DeckFailure, match=str(error).split(": ")[-1]) as caught:
        chz.run_measured("deck", tmp_path / "run", measure)
    assert caught.value.folder == tmp_path / "run"


def test_dout_high_before_the_falling_clock_edge_cannot_be_measured(header, tmp_path):
    early = [(0.0, 0.0), (FALL_1 - 1.0, 0.0), (FALL_1 - 0.9, VDD), (RISE_2 + 0.2, VDD), (RISE_2 + 0.35, 0.0),
             (STOP, 0.0)]
    path = read_raw_file(tmp_path / "read.raw", early)
    with pytest.raises(MeasureError, match="no rise crossing"):
        measured(path, header)


def test_nan_in_dout_is_a_garbled_raw_not_wrong_data(header, tmp_path):
    wave = dout_wave(RISE_2 + 0.2)
    wave.insert(3, (RISE_2 - 0.0005, float("nan")))
    wave.insert(4, (RISE_2 + 0.0005, float("nan")))
    path = read_raw_file(tmp_path / "read.raw", wave)
    with pytest.raises(CharacterisationError, match="garbled") as caught:
        measured(path, header)
    assert not isinstance(caught.value, FunctionError)


def test_raw_without_dout_is_no_function_failure(header, tmp_path):
    path = synthetic.write_raw(tmp_path / "read.raw", {"time": np.linspace(0, 40e-9, 50),
                                                       "v(clk0)": np.zeros(50)})
    with pytest.raises(RawError, match="no variable"):
        measured(path, header)


def test_out_of_range_sample_point_fails(header):
    with pytest.raises(CharacterisationError, match=r"grid point \(3, 0\) is outside the 3 by 3 grid"):
        chz.grid(header, [(3, 0)])
    assert chz.grid(header, [(2, 2)])[2] == [(SLEWS[2], pytest.approx(LOADS[2]))]


def test_each_port_gets_its_own_arcs_from_its_own_bits():
    bits = ["p0_r127_c63", "p0_r0_c0", "p1_r0_c0", "p1_r127_c63"]
    slow = {"p0_r127_c63": 2.0, "p0_r0_c0": 1.0, "p1_r0_c0": 5.0, "p1_r127_c63": 7.0}
    result = made_up(lambda bit, i, j: dict.fromkeys(KEYS, slow[bit]), bits=bits)
    arcs = {(arc.pin, arc.related_pin, arc.timing_type): arc for arc in cell_figures(result).arcs}
    assert sorted(arcs) == [("dout0", "clk0", "falling_edge"), ("dout0", "clk0", "rising_edge"),
                            ("dout1", "clk1", "falling_edge"), ("dout1", "clk1", "rising_edge")]
    assert np.all(arcs["dout0", "clk0", "falling_edge"].cell_rise == 2.0)
    assert np.all(arcs["dout0", "clk0", "rising_edge"].cell_fall == 1.0)
    assert np.all(arcs["dout1", "clk1", "falling_edge"].cell_rise == 7.0)
    assert np.all(arcs["dout1", "clk1", "rising_edge"].cell_fall == 5.0)


def test_left_out_reset_keeps_only_the_rise_group():
    bits = ["p0_r127_c63", "p0_r0_c0", "p1_r0_c0", "p1_r127_c63"]
    result = made_up(lambda bit, i, j: dict.fromkeys(KEYS, 1.0), bits=bits)
    arcs = cell_figures(result, leave_out=["dout0"]).arcs
    groups = sorted((arc.pin, arc.timing_type) for arc in arcs)
    assert groups == [("dout0", "falling_edge"), ("dout1", "falling_edge"), ("dout1", "rising_edge")]
    dout0 = next(arc for arc in arcs if arc.pin == "dout0")
    assert dout0.cell_fall is None and dout0.fall_transition is None and dout0.cell_rise is not None


def test_function_report_lists_every_wrong_read_with_its_clock():
    errors = ["p0_r127_c63 slew 0.04 ns load 0.02756 pF: dout after the read of 1 is 0.000 V",
              "p1_r0_c0 slew 0.005 ns load 0.00689 pF: dout after the read of 0 is 1.200 V"]
    result = CornerResult("TT_1p2V_n40C", 1.2, -40.0, "cold-3", list(SLEWS), list(LOADS), list(BITS), errors=errors)
    result.reads.append(dict(bit=BITS[0]))
    text = chz.function_report(result, Timing(1.5, 6.0, 8.0, 0.02))
    assert text.splitlines()[0] == "Function check of TT_1p2V_n40C, run cold-3"
    assert (f"2 of 3 reads measured wrong data, on a clock of 6 ns high and 8 ns low ({chz.step.READ.options}, "
            "step limit 20 ps)") in text
    assert all(f"  {error}" in text.splitlines() for error in errors)
    text = chz.function_report(result, Timing(1.5, 6.0, 8.0))
    assert f"on a clock of 6 ns high and 8 ns low ({chz.step.READ.label})" in text


def test_left_out_rise_drops_the_access_with_its_transition():
    bits = ["p0_r127_c63", "p0_r0_c0", "p1_r0_c0", "p1_r127_c63"]
    result = made_up(lambda bit, i, j: dict.fromkeys(KEYS, 1.0), bits=bits)
    arcs = cell_figures(result, leave_out=["dout0"], leave_out_rise=["dout0", "dout1"]).arcs
    # dout0 loses both groups; dout1 keeps its reset on the edge the runs showed
    assert [(arc.pin, arc.cell_rise is None, arc.cell_fall is None) for arc in arcs] == [("dout1", True, False)]


# reset decks

PORT_BITS = ["p0_r127_c63", "p0_r0_c0", "p1_r0_c0", "p1_r127_c63"]


def with_resets(result, values, bits=("p1_r0_c0", "p1_r127_c63")):
    """Reset decks of `bits` at every point of `result`, each bit's reset from values[bit]."""
    for read in list(result.reads):
        if read["bit"] in bits:
            result.resets.append(dict(read, access=99.0, fall_delay=values[read["bit"]],
                                      fall_transition=values[read["bit"]] / 10, others="switching"))
    return result


@pytest.mark.parametrize("fast_first", [True, False])
def test_a_port_with_reset_decks_takes_its_reset_tables_from_them_in_either_order(fast_first):
    result = made_up(lambda bit, i, j: dict.fromkeys(KEYS, 1.0), bits=PORT_BITS)
    fast, slow = ("p1_r0_c0", "p1_r127_c63") if fast_first else ("p1_r127_c63", "p1_r0_c0")
    with_resets(result, {fast: 0.7, slow: 0.8})
    arcs = {(arc.pin, arc.timing_type): arc for arc in cell_figures(result).arcs}
    assert np.all(arcs["dout1", "rising_edge"].cell_fall == 0.7)
    assert np.allclose(arcs["dout1", "rising_edge"].fall_transition, 0.07)
    # the rise stays the read decks', and port 0 without reset decks keeps its reads' reset
    assert np.all(arcs["dout1", "falling_edge"].cell_rise == 1.0)
    assert np.all(arcs["dout0", "rising_edge"].cell_fall == 1.0)


def test_a_port_whose_reset_decks_miss_a_bit_fails():
    result = made_up(lambda bit, i, j: dict.fromkeys(KEYS, 1.0), bits=PORT_BITS)
    with_resets(result, {"p1_r0_c0": 0.7}, bits=("p1_r0_c0",))
    with pytest.raises(CharacterisationError, match="no reset deck of p1_r127_c63 at slew 0.00125 ns"):
        cell_figures(result)


def test_the_reset_decks_edge_is_taken_apart_from_the_reads():
    result = made_up(lambda bit, i, j: dict.fromkeys(KEYS, 1.0), bits=PORT_BITS, edge="falling_edge")
    with_resets(result, {"p1_r0_c0": 0.7, "p1_r127_c63": 0.8})
    for read in result.resets:
        read["fall_edge"] = "rising_edge"
    assert result.fall_edge(["p1_r0_c0", "p1_r127_c63"], resets=True) == "rising_edge"
    assert result.fall_edge(["p1_r0_c0", "p1_r127_c63"]) == "falling_edge"
    arcs = [(arc.pin, arc.timing_type) for arc in cell_figures(result).arcs]
    assert arcs == [("dout0", "falling_edge"), ("dout1", "falling_edge"), ("dout1", "rising_edge")]


def test_results_round_trip_with_reset_decks(tmp_path):
    result = with_resets(made_up(lambda bit, i, j: dict.fromkeys(KEYS, 1.0), bits=PORT_BITS),
                         {"p1_r0_c0": 0.7, "p1_r127_c63": 0.8})
    result.save(tmp_path / "results.json")
    assert CornerResult.load(tmp_path / "results.json").resets == result.resets


def characterised(tmp_path, monkeypatch, reset_ports):
    runs = []

    def run_read(bit, corner, slew, load, timing, header, folder, lines=None, start="held", others="ones"):
        runs.append((bit.label, others, folder.name, lines))
        value = 0.5 if others == "switching" else 1.0
        figures = dict(access=2.0, rise_transition=0.3, fall_edge="rising_edge", fall_delay=value,
                       fall_transition=value / 10, time3=2.5, points=10)
        return figures, None, Run(folder, None, 1.0, 10.0, 1.0)

    monkeypatch.setattr(chz, "run_read", run_read)
    monkeypatch.setattr(decks, "reduced_lines", lambda bit, group=None, others="ones": (f"{bit.label} {others}", 1, 1))
    from ixcor import pins
    monkeypatch.setattr(pins, "measure_capacitances",
                        lambda corner, folder, workers=None: ({"clk0": 0.002}, {"core_seconds": 0.0, "peak_mb": 0.0}))
    bits = [Bit(127, 63, 0), Bit(0, 0, 1)]
    result = chz.characterise(Corner("TT", 1.8, 100), tmp_path, bits=bits, points=[(0, 0), (2, 2)], workers=1,
                              run_id="made-up", timing=Timing(), reset_ports=reset_ports)
    return result, runs


def test_reset_decks_run_for_the_named_ports_only_on_their_own_lines(tmp_path, monkeypatch):
    result, runs = characterised(tmp_path, monkeypatch, [1])
    resets = [run for run in runs if run[1] == "switching"]
    assert sorted(name for _, _, name, _ in resets) == ["p1_r0_c0_s0.00125_c0.0017225_reset",
                                                         "p1_r0_c0_s0.04_c0.02756_reset"]
    assert {lines for _, _, _, lines in resets} == {"p1_r0_c0 switching"}
    assert len(result.reads) == 4 and len(result.resets) == 2
    assert all(read["others"] == "switching" and read["fall_delay"] == 0.5 for read in result.resets)
    assert all(read["others"] == "ones" and read["fall_delay"] == 1.0 for read in result.reads)


def test_no_reset_port_runs_no_reset_deck(tmp_path, monkeypatch):
    result, runs = characterised(tmp_path, monkeypatch, [])
    assert {run[1] for run in runs} == {"ones"} and result.resets == []


def test_reset_decks_of_a_port_without_a_read_bit_fail(tmp_path, monkeypatch):
    with pytest.raises(CharacterisationError, match=r"reset decks asked for port \[2\]"):
        characterised(tmp_path, monkeypatch, [1, 2])
