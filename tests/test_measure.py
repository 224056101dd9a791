import numpy as np
import pytest

from ixcor.measure import MeasureError, crossing, interpolate, transition, final_transition, last_crossing

# 1 V pulse with 1 ns edges sampled every 0.1 ns
TIME = np.linspace(0, 3e-9, 31)
PULSE = np.interp(TIME, [0, 1e-9, 2e-9, 3e-9], [0, 1, 1, 0])


# crossing

def test_rise_crossing_between_samples():
    assert crossing(TIME, PULSE, 0.53, "rise") == pytest.approx(0.53e-9, rel=1e-12)


def test_fall_crossing_between_samples():
    assert crossing(TIME, PULSE, 0.53, "fall") == pytest.approx(2.47e-9, rel=1e-12)


def test_crossing_on_coarse_samples_uses_linear_interpolation():
    time = [0.0, 1.0, 3.0, 4.0]
    values = [0.0, 0.2, 1.0, 1.0]
    assert crossing(time, values, 0.5, "rise") == pytest.approx(1.0 + 2.0 * (0.3 / 0.8))
    assert crossing(time, values[::-1], 0.5, "fall") == pytest.approx(1.0 + 2.0 * (0.5 / 0.8))


def test_start_excludes_earlier_crossing():
    time = np.arange(7) * 1.0
    values = np.array([0, 1, 0, 1, 0, 1, 0], dtype=float)
    assert crossing(time, values, 0.5, "rise") == pytest.approx(0.5)
    assert crossing(time, values, 0.5, "rise", start=0.5) == pytest.approx(2.5)
    assert crossing(time, values, 0.5, "rise", start=0.4999) == pytest.approx(0.5)
    assert crossing(time, values, 0.5, "rise", start=2.5001) == pytest.approx(4.5)
    assert crossing(time, values, 0.5, "fall", start=1.6) == pytest.approx(3.5)


def test_sample_on_level_counts_once():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 0.5, 0.5, 1.0]
    assert crossing(time, values, 0.5, "rise") == 1.0
    with pytest.raises(MeasureError):
        crossing(time, values, 0.5, "rise", start=1.0)


def test_no_crossing_names_level_direction_and_start():
    with pytest.raises(MeasureError, match=r"rise crossing of level 1\.5 after start 0"):
        crossing(TIME, PULSE, 1.5, "rise")
    with pytest.raises(MeasureError, match=r"fall crossing of level 0\.5 after start 2\.6e-09"):
        crossing(TIME, PULSE, 0.5, "fall", start=2.6e-9)


def test_crossing_rejects_bad_inputs():
    with pytest.raises(MeasureError, match="direction"):
        crossing(TIME, PULSE, 0.5, "up")
    with pytest.raises(MeasureError, match="31 samples but values has 30"):
        crossing(TIME, PULSE[:-1], 0.5, "rise")
    with pytest.raises(MeasureError, match="not increasing"):
        crossing([0.0, 1.0, 1.0, 2.0], [0.0, 0.2, 0.4, 1.0], 0.5, "rise")
    with pytest.raises(MeasureError, match="not increasing"):
        crossing([0.0, 2.0, 1.0], [0.0, 0.2, 1.0], 0.5, "rise")
    with pytest.raises(MeasureError, match="NaN"):
        crossing([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5, "rise")
    with pytest.raises(MeasureError, match="at least 2"):
        crossing([0.0], [0.0], 0.5, "rise")


# transition

def test_rise_and_fall_transition_on_ramp():
    assert transition(TIME, PULSE, 0.2, 0.8, "rise") == pytest.approx(0.6e-9, rel=1e-9)
    assert transition(TIME, PULSE, 0.1, 0.9, "fall") == pytest.approx(0.8e-9, rel=1e-9)
    assert transition(TIME, PULSE, 0.25, 0.75, "fall", start=1.5e-9) == pytest.approx(0.5e-9, rel=1e-9)


def test_transition_starts_from_the_edge_order():
    time = np.arange(6) * 1.0
    values = np.array([1.0, 0.0, 0.0, 1.0, 1.0, 0.0])
    assert transition(time, values, 0.2, 0.8, "fall") == pytest.approx(0.6)
    assert transition(time, values, 0.2, 0.8, "fall", start=1.0) == pytest.approx(0.6)
    assert transition(time, values, 0.2, 0.8, "rise") == pytest.approx(0.6)


def test_transition_rejects_bad_levels_and_missing_edge():
    with pytest.raises(MeasureError, match="below high"):
        transition(TIME, PULSE, 0.8, 0.2, "rise")
    with pytest.raises(MeasureError, match="below high"):
        transition(TIME, PULSE, 0.5, 0.5, "rise")
    with pytest.raises(MeasureError, match="level 0.8"):
        transition(TIME, PULSE * 0.7, 0.2, 0.8, "rise")
    with pytest.raises(MeasureError, match="direction"):
        transition(TIME, PULSE, 0.2, 0.8, "down")


# interpolate

INDEX_1 = [0.0, 1.0, 3.0]
INDEX_2 = [0.0, 2.0, 5.0]


def planar_free(x, y):
    return 1 + 2 * x + 3 * y + 5 * x * y


def curved(x, y):
    return 1 + 2 * x + 3 * y + 5 * x * y + x * x + 0.5 * y * y


def table_of(function):
    return [[function(x, y) for y in INDEX_2] for x in INDEX_1]


def cell_value(x0, x1, y0, y1, function, x, y):
    # two 1-D steps along y, then one along x
    low = function(x0, y0) + (function(x0, y1) - function(x0, y0)) * (y - y0) / (y1 - y0)
    high = function(x1, y0) + (function(x1, y1) - function(x1, y0)) * (y - y0) / (y1 - y0)
    return low + (high - low) * (x - x0) / (x1 - x0)


def test_table_corners_differ():
    corners = [planar_free(x, y) for x in (0.0, 3.0) for y in (0.0, 5.0)]
    assert len(set(corners)) == 4


@pytest.mark.parametrize(
    "x, y",
    [(0.4, 1.3), (2.2, 3.1), (0.0, 5.0), (3.0, 0.0), (1.0, 2.0), (-1.0, 7.5), (4.5, -0.5), (6.0, 9.0)],
)
def test_bilinear_table_is_reproduced_everywhere(x, y):
    assert interpolate(INDEX_1, INDEX_2, table_of(planar_free), x, y) == pytest.approx(planar_free(x, y))


@pytest.mark.parametrize(
    "point, cell",
    [
        pytest.param((0.4, 1.3), (0.0, 1.0, 0.0, 2.0), id="first cell"),
        pytest.param((2.2, 3.1), (1.0, 3.0, 2.0, 5.0), id="last interval of both axes"),
        pytest.param((0.7, 4.0), (0.0, 1.0, 2.0, 5.0), id="first row interval, last column interval"),
        pytest.param((4.5, 6.5), (1.0, 3.0, 2.0, 5.0), id="beyond both upper ends"),
        pytest.param((-0.5, -1.0), (0.0, 1.0, 0.0, 2.0), id="below both lower ends"),
        pytest.param((-0.5, 6.0), (0.0, 1.0, 2.0, 5.0), id="below index_1, beyond index_2"),
        pytest.param((3.0, 5.0), (1.0, 3.0, 2.0, 5.0), id="far corner"),
    ],
)
def test_curved_table_uses_the_enclosing_or_outermost_cell(point, cell):
    expected = cell_value(*cell, curved, *point)
    assert interpolate(INDEX_1, INDEX_2, table_of(curved), *point) == pytest.approx(expected, rel=1e-12)


def test_curved_table_values_by_hand():
    table = table_of(curved)
    assert table[2][2] == pytest.approx(1 + 6 + 15 + 75 + 9 + 12.5)
    # x = 2 halfway between rows 1 and 3, y = 3.5 halfway between columns 2 and 5
    middle = (table[1][1] + table[1][2] + table[2][1] + table[2][2]) / 4
    assert interpolate(INDEX_1, INDEX_2, table, 2.0, 3.5) == pytest.approx(middle)
    # x = 5 is one full step past the last row interval
    assert interpolate(INDEX_1, INDEX_2, table, 5.0, 2.0) == pytest.approx(2 * table[2][1] - table[1][1])
    # y = -2 is one full step below the first column interval
    assert interpolate(INDEX_1, INDEX_2, table, 0.0, -2.0) == pytest.approx(2 * table[0][0] - table[0][1])


def test_single_point_axes_are_flat():
    assert interpolate([1.0], [0.0, 2.0], [[3.0, 7.0]], 9.0, 1.0) == pytest.approx(5.0)
    assert interpolate([0.0, 2.0], [1.0], [[3.0], [7.0]], 3.0, -4.0) == pytest.approx(9.0)
    assert interpolate([1.0], [1.0], [[4.0]], -3.0, 8.0) == 4.0


def test_interpolate_rejects_bad_tables():
    table = table_of(curved)
    with pytest.raises(MeasureError, match=r"shape \(3, 2\)"):
        interpolate(INDEX_1, INDEX_2, [row[:2] for row in table], 1.0, 1.0)
    with pytest.raises(MeasureError, match=r"shape \(3, 3\)"):
        interpolate(INDEX_1, [0.0, 2.0], table, 1.0, 1.0)
    with pytest.raises(MeasureError, match="index_1 is not strictly increasing"):
        interpolate([0.0, 3.0, 1.0], INDEX_2, table, 1.0, 1.0)
    with pytest.raises(MeasureError, match="index_2 is not strictly increasing"):
        interpolate(INDEX_1, [0.0, 2.0, 2.0], table, 1.0, 1.0)
    with pytest.raises(MeasureError, match="index_1 must be a non-empty"):
        interpolate([], INDEX_2, np.zeros((0, 3)), 1.0, 1.0)
    with pytest.raises(MeasureError, match="NaN"):
        interpolate(INDEX_1, INDEX_2, np.where(np.eye(3) > 0, np.nan, 1.0), 1.0, 1.0)


# last passages: a signal that drifts past the level, dips back and then rises for good

DRIFT_T = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0])
DRIFT_V = np.array([0.0, 0.4, 1.0, 0.7, 1.6, 1.8, 1.8, 0.0])


def test_last_crossing_is_the_last_passage_before_the_end():
    # 0.9 is passed rising at 1.833 and at 3.2, and falling at 2.333
    assert last_crossing(DRIFT_T, DRIFT_V, 0.9, "rise", 0.0, 6.0) == pytest.approx(3.0 + 0.2 / 0.9)
    assert crossing(DRIFT_T, DRIFT_V, 0.9, "rise", 0.0) == pytest.approx(1.0 + 0.5 / 0.6)


def test_last_crossing_ignores_passages_after_the_end():
    assert last_crossing(DRIFT_T, DRIFT_V, 0.9, "rise", 0.0, 3.1) == pytest.approx(1.0 + 0.5 / 0.6)


def test_last_crossing_just_past_the_end_is_not_counted():
    end = 3.0 + 0.2 / 0.9
    assert last_crossing(DRIFT_T, DRIFT_V, 0.9, "rise", 0.0, end) == pytest.approx(end)
    assert last_crossing(DRIFT_T, DRIFT_V, 0.9, "rise", 0.0, end - 1e-9) == pytest.approx(1.0 + 0.5 / 0.6)


def test_no_passage_in_the_window_fails():
    with pytest.raises(MeasureError, match="no rise crossing of level 0.9 between 3.5 and 6"):
        last_crossing(DRIFT_T, DRIFT_V, 0.9, "rise", 3.5, 6.0)


def test_a_window_that_ends_before_it_starts_fails():
    with pytest.raises(MeasureError, match="must come before end"):
        last_crossing(DRIFT_T, DRIFT_V, 0.9, "rise", 4.0, 2.0)


def test_final_transition_runs_between_the_last_passages():
    # the dip stays above 10 % (0.18), so that level's last passage is on the first slope at 0.45,
    # and 90 % (1.62) is passed at 4.0 + 0.02 / 0.2
    finish = 4.0 + 0.02 / 0.2
    assert final_transition(DRIFT_T, DRIFT_V, 0.18, 1.62, "rise", 0.0, 6.0) == pytest.approx(finish - 0.45)


def test_final_transition_takes_the_low_level_after_a_deep_dip():
    values = np.array([0.0, 0.4, 1.0, 0.1, 1.6, 1.8, 1.8, 0.0])
    begin = 3.0 + 0.08 / 1.5
    finish = 4.0 + 0.02 / 0.2
    assert final_transition(DRIFT_T, values, 0.18, 1.62, "rise", 0.0, 6.0) == pytest.approx(finish - begin)


def test_final_transition_of_a_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        final_transition(DRIFT_T, DRIFT_V[:-1], 0.18, 1.62, "rise", 0.0, 6.0)
