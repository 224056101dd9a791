import pytest

from ixcor.span import lowest_working, report

CLOCK = {"high": 3.0, "low": 4.0, "max_step": 0.01}


def outcomes(table, access=None):
    access = access or {"p0_r127_c63": 1.0, "p1_r0_c0": 2.0}
    return {(vdd, temp): {"vdd": vdd, "temp": temp, "works": works, "access": dict(access), "clock": dict(CLOCK),
                          "failure": None if works else "p0_r127_c63: dout after the read of 1 is 0.000 V"}
            for (vdd, temp), works in table.items()}


def test_lowest_working_supply_runs_down_from_the_top():
    grid = outcomes({(1.8, 25): True, (1.7, 25): True, (1.6, 25): False, (1.5, 25): True})
    assert lowest_working(grid, [1.5, 1.6, 1.7, 1.8], 25) == 1.7


def test_lowest_working_supply_in_either_order_of_the_grid():
    grid = outcomes({(1.8, 25): True, (1.7, 25): True, (1.6, 25): False, (1.5, 25): True})
    assert lowest_working(grid, [1.8, 1.7, 1.6, 1.5], 25) == 1.7


def test_no_working_supply():
    grid = outcomes({(1.8, -40): False, (1.7, -40): True})
    assert lowest_working(grid, [1.7, 1.8], -40) is None


def test_report_names_the_slower_port_and_the_failures():
    grid = outcomes({(1.8, 25): True, (1.7, 25): False})
    text = report(grid, [1.7, 1.8], [25], 0.04, 0.02756, "run-x")
    assert "1.8 | 2.000" in text and "1.7 | fails" in text
    assert "lowest working supply at 25 C: 1.8 V" in text
    assert "1.7 V 25 C: p0_r127_c63: dout after the read of 1" in text


@pytest.mark.parametrize("access", [
    {"p0_r127_c63": 2.5, "p1_r0_c0": 2.4},
    {"p1_r0_c0": 2.4, "p0_r127_c63": 2.5},
    {"p0_r127_c63": 2.4, "p1_r0_c0": 2.5},
    {"p1_r0_c0": 2.5, "p0_r127_c63": 2.4},
])
def test_report_shows_the_slower_port_whichever_it_is(access):
    text = report(outcomes({(1.8, 25): True}, access), [1.8], [25], 0.04, 0.02756, "run-x")
    assert "1.8 | 2.500" in text
    assert "2.400" not in text


def test_report_gives_the_clock_of_every_point():
    grid = outcomes({(1.8, -40): True, (1.7, -40): False, (1.8, 25): True, (1.7, 25): True})
    grid[(1.8, -40)]["clock"] = {"high": 4.5, "low": 6.0, "max_step": 0.015}
    grid[(1.7, -40)]["clock"] = {"high": 6.0, "low": 8.0, "max_step": 0.02}
    text = report(grid, [1.7, 1.8], [-40, 25], 0.04, 0.02756, "run-x")
    lines = text.splitlines()
    table = lines.index("supply V | -40 C | 25 C", lines.index("supply V | -40 C | 25 C") + 1)
    assert lines[table + 1] == "1.8 | 4.5 / 6 / 0.015 | 3 / 4 / 0.01"
    assert lines[table + 2] == "1.7 | 6 / 8 / 0.02 | 3 / 4 / 0.01"
    assert "high phase" in text and "low phase" in text and "maximum time step in ns" in text
    assert "Each verdict above holds for the clock of its point only." in text


def test_point_without_its_clock_fails():
    grid = outcomes({(1.8, 25): True})
    del grid[(1.8, 25)]["clock"]
    with pytest.raises(KeyError):
        report(grid, [1.8], [25], 0.04, 0.02756, "run-x")
