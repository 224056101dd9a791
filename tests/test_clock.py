import re

import pytest

from ixcor.clock import committed_clock, write_clock
from ixcor.corners import CORNERS, UsageError, corner_plan

CLOCK = 'clock = { high = 2.4, low = 2.5, time4 = 0.873, time4_port = 0, run = "TT_1p8V_100C-session5" }'
PLAN = f"""# corners
[[corner]]
name = "TT_1p8V_25C"
ports = [0]

# the corner of the timed paths
[[corner]]
name = "TT_1p8V_100C"
sample = "all"
{CLOCK}
leave_out_reset = ["dout0"]
"""
MEASURED = {"high": 3.1, "low": 2.9, "time4": 1.234567891, "time4_port": 0, "run": "TT_1p8V_100C-session6"}


def plan_file(tmp_path, text):
    path = tmp_path / "corners.toml"
    path.write_bytes(text.encode())
    return path


def with_clock_line(tmp_path, line):
    return plan_file(tmp_path, PLAN.replace(CLOCK, line))


# reading

def test_clock_reads(tmp_path):
    plan = corner_plan(plan_file(tmp_path, PLAN))
    assert plan["TT_1p8V_100C"]["clock"] == {"high": 2.4, "low": 2.5, "time4": 0.873, "time4_port": 0, "run": "TT_1p8V_100C-session5"}
    assert plan["TT_1p8V_25C"]["clock"] is None


@pytest.mark.parametrize("value", ["{ high = 2.4, low = 2.5, time4 = 2.4, time4_port = 0, run = \"r\" }",
                                   "{ high = 3, low = 2.4000000005, time4 = 0.5, time4_port = 0, run = \"r\" }"])
def test_clock_at_its_limits_reads(tmp_path, value):
    assert corner_plan(with_clock_line(tmp_path, f"clock = {value}"))["TT_1p8V_100C"]["clock"]["high"] > 0


@pytest.mark.parametrize("value, key", [
    ('{ low = 2.5, time4 = 0.873, time4_port = 0, run = "r" }', "clock.high"),
    ('{ high = 2.4, time4 = 0.873, time4_port = 0, run = "r" }', "clock.low"),
    ('{ high = 2.4, low = 2.5, run = "r" }', "clock.time4"),
    ("{ high = 2.4, low = 2.5, time4 = 0.873, time4_port = 0 }", "clock.run"),
    ('{ high = 2.4, low = 2.5, time4 = 0.873, run = "r" }', "clock.time4_port"),
    ('{ high = 2.4, low = 2.5, time4 = 0.873, time4_port = 2, run = "r" }', "clock.time4_port"),
    ('{ high = 2.4, low = 2.5, time4 = 0.873, time4_port = true, run = "r" }', "clock.time4_port"),
    ('{ high = 2.4, low = 2.5, time4 = 0.873, time4_port = 0.0, run = "r" }', "clock.time4_port"),
    ('{ high = -2.4, low = 2.5, time4 = 0.873, time4_port = 0, run = "r" }', "clock.high"),
    ('{ high = 2.4, low = -2.5, time4 = 0.873, time4_port = 0, run = "r" }', "clock.low"),
    ('{ high = 2.4, low = 2.5, time4 = -0.873, time4_port = 0, run = "r" }', "clock.time4"),
    ('{ high = 0, low = 2.5, time4 = 0.873, time4_port = 0, run = "r" }', "clock.high"),
    ('{ high = 2.4, low = 0.0, time4 = 0.873, time4_port = 0, run = "r" }', "clock.low"),
    ('{ high = 2.4, low = 2.5, time4 = 0, time4_port = 0, run = "r" }', "clock.time4"),
    ('{ high = 2.45, low = 2.5, time4 = 0.873, time4_port = 0, run = "r" }', "clock.high"),
    ('{ high = 2.4, low = 2.5000000020, time4 = 0.873, time4_port = 0, run = "r" }', "clock.low"),
    ('{ high = 2.4, low = 2.5, time4 = 2.4000001, time4_port = 0, run = "r" }', "clock.time4"),
    ('{ high = "2.4", low = 2.5, time4 = 0.873, time4_port = 0, run = "r" }', "clock.high"),
    ('{ high = 2.4, low = "2.5", time4 = 0.873, time4_port = 0, run = "r" }', "clock.low"),
    ('{ high = 2.4, low = 2.5, time4 = "0.873", time4_port = 0, run = "r" }', "clock.time4"),
    ('{ high = true, low = 2.5, time4 = 0.873, time4_port = 0, run = "r" }', "clock.high"),
    ('{ high = 2.4, low = true, time4 = 0.873, time4_port = 0, run = "r" }', "clock.low"),
    ('{ high = 2.4, low = 2.5, time4 = true, time4_port = 0, run = "r" }', "clock.time4"),
    ('{ high = inf, low = 2.5, time4 = 0.873, time4_port = 0, run = "r" }', "clock.high"),
    ('{ high = 2.4, low = nan, time4 = 0.873, time4_port = 0, run = "r" }', "clock.low"),
    ('{ high = 2.4, low = 2.5, time4 = nan, time4_port = 0, run = "r" }', "clock.time4"),
    ('{ high = 2.4, low = 2.5, time4 = 0.873, time4_port = 0, run = "" }', "clock.run"),
    ('{ high = 2.4, low = 2.5, time4 = 0.873, time4_port = 0, run = " " }', "clock.run"),
    ("{ high = 2.4, low = 2.5, time4 = 0.873, time4_port = 0, run = 5 }", "clock.run"),
    ('{ high = 2.4, low = 2.5, time4 = 0.873, time4_port = 0, run = "r", period = 4.9 }', "clock.period"),
    ("2.4", "clock"),
    ('"2.4 ns"', "clock"),
    ("[2.4, 2.5]", "clock"),
])
def test_garbled_clock_names_the_file_the_corner_and_the_key(tmp_path, value, key):
    path = with_clock_line(tmp_path, f"clock = {value}")
    with pytest.raises(UsageError, match=rf"{re.escape(str(path))}: \[\[corner\]\] TT_1p8V_100C: .*key '{key}'"):
        corner_plan(path)


def test_missing_clock_fails():
    plan = {"TT_1p8V_25C": {"sample": "all", "ports": [0, 1], "far_only": False, "leave_out_reset": [],
                            "clock": None}}
    message = ("corners.toml: [[corner]] TT_1p8V_25C has no clock; "
               "run 'ixcor corner TT_1p8V_25C' outside CI to measure it")
    with pytest.raises(UsageError, match=re.escape(message)):
        committed_clock(plan, "TT_1p8V_25C")
    with pytest.raises(UsageError, match=r"no \[\[corner\]\] TT_1p2V_n40C"):
        committed_clock(plan, "TT_1p2V_n40C")


def test_committed_clock_of_the_project_plan_is_complete_or_missing():
    plan = corner_plan(CORNERS)
    for name, entry in plan.items():
        if entry["clock"] is None:
            with pytest.raises(UsageError, match="has no clock"):
                committed_clock(plan, name)
        else:
            assert set(committed_clock(plan, name)) == {"high", "low", "time4", "time4_port", "run"}


# writing

def test_write_then_read_back(tmp_path):
    path = plan_file(tmp_path, PLAN)
    written = write_clock(path, "TT_1p8V_25C", MEASURED)
    expected = {"high": 3.1, "low": 2.9, "time4": 1.23457, "time4_port": 0, "run": "TT_1p8V_100C-session6"}
    assert written == expected
    plan = corner_plan(path)
    assert committed_clock(plan, "TT_1p8V_25C") == expected
    assert plan["TT_1p8V_100C"]["clock"]["run"] == "TT_1p8V_100C-session5"
    line = 'clock = { high = 3.1, low = 2.9, time4 = 1.23457, time4_port = 0, run = "TT_1p8V_100C-session6" }\n'
    assert path.read_text() == PLAN.replace('ports = [0]\n', 'ports = [0]\n' + line)


def test_existing_clock_line_is_replaced(tmp_path):
    path = with_clock_line(tmp_path, CLOCK + "  # measured # twice")
    write_clock(path, "TT_1p8V_100C", MEASURED)
    line = 'clock = { high = 3.1, low = 2.9, time4 = 1.23457, time4_port = 0, run = "TT_1p8V_100C-session6" }  # measured # twice'
    assert path.read_text() == PLAN.replace(CLOCK, line)
    assert corner_plan(path)["TT_1p8V_100C"]["leave_out_reset"] == ["dout0"]


def test_hash_inside_the_run_is_no_comment(tmp_path):
    path = with_clock_line(tmp_path, CLOCK.replace("session5", "a#b") + " # kept")
    write_clock(path, "TT_1p8V_100C", dict(MEASURED, run='x "#" y'))
    (line,) = [line for line in path.read_text().splitlines() if line.startswith("clock")]
    assert line.endswith('run = "x \\"#\\" y" } # kept')
    assert corner_plan(path)["TT_1p8V_100C"]["clock"]["run"] == 'x "#" y'


def test_clock_goes_after_a_multi_line_array_and_a_last_line_without_newline(tmp_path):
    text = '[[corner]]\nname = "TT_1p2V_n40C"\nsample = [\n  [2, 2],\n  [1, 0],\n]\n# next\n'
    path = plan_file(tmp_path, text + '[[corner]]\nname = "TT_1p8V_25C"')
    write_clock(path, "TT_1p2V_n40C", MEASURED)
    write_clock(path, "TT_1p8V_25C", MEASURED)
    line = 'clock = { high = 3.1, low = 2.9, time4 = 1.23457, time4_port = 0, run = "TT_1p8V_100C-session6" }\n'
    assert path.read_text() == (text.replace("]\n# next", "]\n" + line + "# next")
                                + '[[corner]]\nname = "TT_1p8V_25C"\n' + line)


def test_corner_not_in_the_file_fails_and_leaves_it(tmp_path):
    path = plan_file(tmp_path, PLAN)
    with pytest.raises(UsageError, match=rf"{re.escape(str(path))}: no \[\[corner\]\] TT_1p2V_n40C"):
        write_clock(path, "TT_1p2V_n40C", MEASURED)
    assert path.read_bytes() == PLAN.encode()


@pytest.mark.parametrize("change, message", [
    ({"high": 3.15}, "key 'clock.high'"),
    ({"low": 0.0}, "key 'clock.low'"),
    ({"time4": 3.2}, "key 'clock.time4'"),
    ({"time4": float("nan")}, "clock.time4"),
    ({"high": "3.1"}, "clock.high"),
    ({"low": True}, "clock.low"),
    ({"run": ""}, "key 'clock.run'"),
    ({"run": None}, "clock.run"),
    ({"period": 6.0}, "exactly the keys"),
])
def test_garbled_clock_is_not_written(tmp_path, change, message):
    path = plan_file(tmp_path, PLAN)
    with pytest.raises(UsageError, match=re.escape(message)):
        write_clock(path, "TT_1p8V_100C", dict(MEASURED, **change))
    assert path.read_bytes() == PLAN.encode()


def test_garbled_file_is_not_rewritten(tmp_path):
    text = PLAN + "[[corner]]\nname = 5\n"
    path = plan_file(tmp_path, text)
    with pytest.raises(UsageError, match="key 'name'"):
        write_clock(path, "TT_1p8V_25C", MEASURED)
    assert path.read_bytes() == text.encode()


def test_subtable_clock_is_not_doubled(tmp_path):
    text = '[[corner]]\nname = "TT_1p8V_25C"\n[corner.clock]\nhigh = 2.4\nlow = 2.5\ntime4 = 1.0\ntime4_port = 0\nrun = "r"\n'
    path = plan_file(tmp_path, text)
    assert corner_plan(path)["TT_1p8V_25C"]["clock"]["high"] == 2.4
    with pytest.raises(UsageError):
        write_clock(path, "TT_1p8V_25C", MEASURED)
    assert path.read_bytes() == text.encode()


@pytest.mark.parametrize("newline", ["\n", "\r\n"])
def test_every_comment_and_line_of_the_project_plan_is_kept(tmp_path, newline):
    original = CORNERS.read_bytes().decode().replace("\r\n", "\n").replace("\n", newline)
    path = plan_file(tmp_path, original)
    names = list(corner_plan(path))
    for name in names:
        write_clock(path, name, MEASURED)
    lines = path.read_bytes().decode().split(newline)
    assert len([line for line in lines if line.startswith("clock = ")]) == len(names)
    kept = [line for line in original.split(newline) if not line.startswith("clock = ")]
    assert [line for line in lines if not line.startswith("clock = ")] == kept
    assert all(entry["clock"]["high"] == 3.1 for entry in corner_plan(path).values())
