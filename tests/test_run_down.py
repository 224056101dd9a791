import importlib.util
from pathlib import Path

import numpy as np
import pytest

from ixcor import decks

SCRIPT = Path(__file__).parent / "cases" / "run_down.py"
spec = importlib.util.spec_from_file_location("run_down", SCRIPT)
driver = importlib.util.module_from_spec(spec)
spec.loader.exec_module(driver)

BIT = decks.Bit(0, 0, 1)
VDD = 1.8
TIME = np.linspace(0.0, 10.0, 101)


def lines(bl, br):
    partner = BIT.partner
    return {decks.bitline(partner, "bl"): np.asarray(bl, dtype=float),
            decks.bitline(partner, "br"): np.asarray(br, dtype=float)}


def ramp_down(start, end):
    """1.8 V until `start`, then a straight fall to 0 V at `end`."""
    return np.interp(TIME, [0.0, start, end, 10.0], [VDD, VDD, 0.0, 0.0])


def test_the_falling_line_is_timed_from_the_clock():
    took, lowest = driver.run_down(TIME, lines(ramp_down(2.0, 7.0), np.full(TIME.size, VDD)), BIT, VDD, 1.0, 9.0)
    # 10 % of the supply is reached 0.9 of the way down, at 6.5 ns
    assert took == pytest.approx(5.5)
    assert lowest == pytest.approx(0.0)


@pytest.mark.parametrize("order", [0, 1])
def test_the_earlier_of_two_falling_lines_counts_in_either_order(order):
    early, late = ramp_down(2.0, 4.0), ramp_down(2.0, 8.0)
    pair = (early, late) if order == 0 else (late, early)
    took, _ = driver.run_down(TIME, lines(*pair), BIT, VDD, 1.0, 9.0)
    assert took == pytest.approx(2.8)


def test_a_line_just_short_of_ten_percent_is_no_run_down():
    held = np.interp(TIME, [0.0, 2.0, 7.0, 10.0], [VDD, VDD, 0.1 * VDD + 0.001, 0.1 * VDD + 0.001])
    took, lowest = driver.run_down(TIME, lines(held, np.full(TIME.size, VDD)), BIT, VDD, 1.0, 9.0)
    assert took is None
    assert lowest == pytest.approx(0.1 * VDD + 0.001)


def test_a_run_down_after_the_next_rising_edge_does_not_count():
    took, _ = driver.run_down(TIME, lines(ramp_down(2.0, 7.0), np.full(TIME.size, VDD)), BIT, VDD, 1.0, 6.4)
    assert took is None


def test_a_missing_bit_line_fails():
    raw = {decks.bitline(BIT.partner, "bl"): ramp_down(2.0, 7.0)}
    with pytest.raises(KeyError):
        driver.run_down(TIME, raw, BIT, VDD, 1.0, 9.0)


@pytest.mark.parametrize("values", [np.full(TIME.size, np.nan), np.full(TIME.size - 1, VDD)])
def test_a_garbled_bit_line_fails(values):
    with pytest.raises(driver.RunDownError):
        driver.run_down(TIME, lines(ramp_down(2.0, 7.0), values), BIT, VDD, 1.0, 9.0)


def test_a_window_without_samples_fails():
    with pytest.raises(driver.RunDownError):
        driver.run_down(TIME, lines(ramp_down(2.0, 7.0), np.full(TIME.size, VDD)), BIT, VDD, 9.0, 9.05)
