def test_committed_time4_is_not_short_at_a_quarter_of_the_scan_step(deck_runs):
    passed, failure, _ = deck_runs["time4_above"]
    assert passed, failure


def test_read_1_percent_below_the_committed_time4_fails_at_a_quarter_of_the_scan_step(deck_runs):
    passed, _, _ = deck_runs["time4_below"]
    assert not passed, "the read 1% below the committed Time4 passes, so Time4 is shorter than committed"


def test_functional_read_30_percent_short_of_min_pulse_width_fails(deck_runs):
    passed, failure, _ = deck_runs["short"]
    assert not passed
    assert "dout after the read of" in failure
