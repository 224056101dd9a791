import pytest

from ixcor.offgrid import OffGridError, error, midpoints


def test_midpoint_of_the_last_interval():
    assert midpoints([0.00125, 0.005, 0.04]) == pytest.approx(0.0225)


def test_index_without_interval_fails():
    with pytest.raises(OffGridError):
        midpoints([0.04])


@pytest.mark.parametrize("table, measured, ok", [
    (1.0499, 1.0, True),     # just inside 5 %
    (1.0501, 1.0, False),    # just past 5 % and past 2 ps
    (0.9499, 1.0, False),    # the same below
    (0.0219, 0.020, True),   # 9.5 %, but 1.9 ps
    (0.0221, 0.020, False),  # 10.5 % and 2.1 ps
])
def test_bound_is_the_larger_of_percent_and_picoseconds(table, measured, ok):
    assert error(table, measured, 5, 2)[2] is ok


def test_error_figures():
    percent, picoseconds, _ = error(1.1, 1.0, 5, 2)
    assert percent == pytest.approx(10.0)
    assert picoseconds == pytest.approx(100.0)


def test_non_positive_measurement_fails():
    with pytest.raises(OffGridError):
        error(1.0, 0.0, 5, 2)
