from pathlib import Path

from ixcor.listing import read_pending

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"


def test_committed_time4_is_not_short_at_a_quarter_of_the_scan_step(deck_runs):
    passed, failure, _ = deck_runs["time4_above"]
    assert passed, failure


def test_committed_time4_within_1_percent_at_a_quarter_of_the_scan_step_or_listed(deck_runs):
    # a pass 1% below the committed Time4 at a quarter of the step shows the coarse step's miss, which
    # must stay listed; the row also stands for the span's moved verdict, so it can outlive this one
    passed, _, _ = deck_runs["time4_below"]
    listed = "review:scan_step" in read_pending(PENDING)
    assert listed or not passed


def test_functional_read_30_percent_short_of_min_pulse_width_fails(deck_runs):
    passed, failure, _ = deck_runs["short"]
    assert not passed
    assert "dout after the read of" in failure
