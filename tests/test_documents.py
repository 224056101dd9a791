import re
from pathlib import Path

from ixcor.listing import read_pending

ROOT = Path(__file__).resolve().parents[1]
KEY = re.compile(r"``([a-z_]+:[^`\s]+)``")


def keys_named(text):
    return set(KEY.findall(text))


def test_review_table_names_only_keys_of_the_pending_list():
    named = keys_named((ROOT / "doc" / "design_review.rst").read_text())
    assert named
    assert sorted(named - set(read_pending(ROOT / "signoff" / "pending"))) == []


def test_a_key_missing_from_the_pending_list_is_found(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("plan:period  not built\n")
    named = keys_named("covered by pending ``plan:period`` and ``ixcor:period`` and ``review:slew_axes``")
    assert named == {"plan:period", "ixcor:period", "review:slew_axes"}
    assert sorted(named - set(read_pending(pending))) == ["ixcor:period", "review:slew_axes"]
