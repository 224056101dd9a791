import pytest

from ixcor.listing import ListingError, check, configured_corners, left_out_key, read_pending

TT = "TT_1p8V_25C"
COLD = "TT_1p2V_n40C"
LOW = "TT_1p6V_25C"


def written(path, text):
    path.write_text(text)
    return path


# pending list

def test_pending_rows_and_comments(tmp_path):
    path = written(tmp_path / "pending", "\n".join([
        "# left-out checks, one key and its reason a row",
        "",
        f"ixcor:liberty:{COLD}/present   kit median over the limit at 1.2 V",
        "   # indented comment",
        "ixcor:other/check\tstill open  ",
    ]) + "\n")
    assert read_pending(path) == {
        f"ixcor:liberty:{COLD}/present": "kit median over the limit at 1.2 V",
        "ixcor:other/check": "still open",
    }


def test_empty_pending_list(tmp_path):
    assert read_pending(written(tmp_path / "pending", "# nothing left out\n\n")) == {}


@pytest.mark.parametrize("row", [f"ixcor:liberty:{COLD}/present", f"ixcor:liberty:{COLD}/present   "])
def test_row_without_reason_fails(tmp_path, row):
    path = written(tmp_path / "pending", f"# header\n{row}\n")
    with pytest.raises(ListingError, match=rf"pending:2: a row needs a key and a reason"):
        read_pending(path)


def test_duplicate_key_fails(tmp_path):
    path = written(tmp_path / "pending", f"ixcor:liberty:{COLD}/present first\n\nixcor:liberty:{COLD}/present again\n")
    with pytest.raises(ListingError, match=rf"pending:3: ixcor:liberty:{COLD}/present is listed twice"):
        read_pending(path)


def test_missing_pending_list_fails(tmp_path):
    path = tmp_path / "absent"
    with pytest.raises(ListingError, match=f"{path}: No such file"):
        read_pending(path)


# configured corners

def test_configured_corners(tmp_path):
    path = written(tmp_path / "ixcor.toml", "\n".join([
        'include = "signoff/ixcor.limits.toml"',
        "[[corner]]",
        f'name = "{TT}"',
        f'lib = ["libs/a_{TT}.lib"]',
        "[[corner]]",
        f'name = "{COLD}"',
        "[library]",
        'cells = ["a"]',
    ]) + "\n")
    assert configured_corners(path) == {TT: [f"libs/a_{TT}.lib"], COLD: []}


def test_no_corner_configured(tmp_path):
    assert configured_corners(written(tmp_path / "ixcor.toml", "[library]\ncells = []\n")) == {}


def test_corner_without_name_fails(tmp_path):
    path = written(tmp_path / "ixcor.toml", '[[corner]]\nlib = ["x.lib"]\n')
    with pytest.raises(ListingError, match="ixcor.toml: a \\[\\[corner\\]\\] has no name"):
        configured_corners(path)


def test_garbled_configuration_fails(tmp_path):
    path = written(tmp_path / "ixcor.toml", "[[corner]\nname = \n")
    with pytest.raises(ListingError, match="ixcor.toml"):
        configured_corners(path)


def test_missing_configuration_fails(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(ListingError, match="absent.toml"):
        configured_corners(path)


# agreement of outcomes, pending list and configuration

def test_consistent_set_has_no_problem():
    statuses = {TT: True, COLD: False}
    pending = {left_out_key(COLD): "kit median over the limit", "ixcor:other/check": "open"}
    configured = {TT: [f"libs/a_{TT}.lib"]}
    assert check(statuses, pending, configured) == []


def test_written_corner_still_listed():
    problems = check({TT: True}, {left_out_key(TT): "old reason"}, {TT: []})
    assert problems == [f"{TT} is written but ixcor:liberty:{TT}/present is still listed"]


def test_written_corner_not_configured():
    problems = check({TT: True}, {}, {})
    assert problems == [f"{TT} is written but signoff/ixcor.toml has no [[corner]] for it"]


def test_left_out_corner_still_configured():
    problems = check({COLD: False}, {left_out_key(COLD): "reason"}, {COLD: []})
    assert problems == [f"{COLD} is left out but signoff/ixcor.toml still names it"]


def test_left_out_corner_not_listed():
    problems = check({COLD: False}, {}, {})
    assert problems == [f"{COLD} is left out but ixcor:liberty:{COLD}/present is not listed"]


def test_listed_corner_not_characterised():
    problems = check({TT: True}, {left_out_key(LOW): "reason"}, {TT: []})
    assert problems == [f"ixcor:liberty:{LOW}/present is listed but {LOW} was not characterised"]


def test_configured_corner_not_characterised():
    problems = check({TT: True}, {}, {TT: [], LOW: []})
    assert problems == [f"signoff/ixcor.toml names {LOW}, which was not characterised"]


def test_every_problem_is_reported():
    statuses = {TT: True, COLD: False}
    pending = {left_out_key(TT): "stale", left_out_key(LOW): "stale"}
    configured = {COLD: [], LOW: []}
    assert sorted(check(statuses, pending, configured)) == sorted([
        f"{TT} is written but ixcor:liberty:{TT}/present is still listed",
        f"{TT} is written but signoff/ixcor.toml has no [[corner]] for it",
        f"{COLD} is left out but signoff/ixcor.toml still names it",
        f"{COLD} is left out but ixcor:liberty:{COLD}/present is not listed",
        f"ixcor:liberty:{LOW}/present is listed but {LOW} was not characterised",
        f"signoff/ixcor.toml names {LOW}, which was not characterised",
    ])
