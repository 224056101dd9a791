from ixcor.span import lowest_working, report


def outcomes(table):
    return {(vdd, temp): {"vdd": vdd, "temp": temp, "works": works, "access": {"p0": 1.0, "p1": 2.0},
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
