import pytest

from ixcor.median import Table, compare, report_text

KEY = ("dout0", "clk0", "cell_rise")


@pytest.mark.parametrize("ours", [[[2.0, 0.7], [1.3, 3.1]], [[3.1, 1.3], [0.7, 2.0]]])
def test_report_gives_the_range_of_each_table_in_either_order(ours):
    shipped = {KEY: Table("falling_edge", [[0.35, 0.4], [0.45, 0.3]])}
    result = compare(shipped, {KEY: Table("falling_edge", ours)})
    text = report_text(result, "run-3", "TT_1p8V_25C")
    assert "ours 0.7 to 3.1, shipped 0.3 to 0.45" in text
