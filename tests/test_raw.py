import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ixcor.raw import RawError, read_raw

DECK = Path(__file__).parent / "cases" / "rc_ramp.sp"
TAU = 1e-6
RAMP = 1e-6


def rc_ramp_response(time):
    rising = time / RAMP - (TAU / RAMP) * (1 - np.exp(-time / TAU))
    settled = 1 + (TAU / RAMP) * (np.exp(-time / TAU) - np.exp(-(time - RAMP) / TAU))
    return np.where(time <= RAMP, rising, settled)


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_ramp")
    shutil.copy(DECK, folder / DECK.name)
    result = subprocess.run(
        ["ngspice", "-b", "-r", "out.raw", DECK.name],
        cwd=folder,
        capture_output=True,
        text=True,
        timeout=120,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "out.raw"


def header_and_data(path):
    content = path.read_bytes()
    # the deck also runs .op, so the transient header is the second one
    start = content.index(b"Title:", 1)
    end = content.index(b"Binary:\n", start) + len(b"Binary:\n")
    return content[start:end].decode(), content[end:]


def write_plot(path, header, data):
    path.write_bytes(header.encode() + data)
    return path


def saved(path, content):
    path.write_bytes(content)
    return path


def synthetic_plot(plotname, names, rows, flags="real", points=None, variables=None):
    rows = np.asarray(rows, dtype="<f8")
    lines = [
        "Title: synthetic",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {plotname}",
        f"Flags: {flags}",
        f"No. Variables: {len(names) if variables is None else variables}",
        f"No. Points: {rows.shape[0] if points is None else points}     ",
        "Variables:",
    ]
    kinds = {"t": "time", "v": "voltage", "i": "current"}
    for number, name in enumerate(names):
        lines.append(f"\t{number}\t{name}\t{kinds[name[0]]}")
    lines.append("Binary:")
    return ("\n".join(lines) + "\n").encode() + rows.tobytes()


# ngspice output

def test_ngspice_rc_ramp_matches_analytic_response(rc_raw):
    raw = read_raw(rc_raw)
    assert raw.plotname == "Transient Analysis"
    assert raw.flags == "real"
    assert raw.title == "rc low-pass driven by a 1 us ramp"
    assert raw.names == ["time", "v(in)", "v(out)"]

    time = raw.time
    assert time.dtype == np.float64 and time.shape == (raw.points,)
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(6e-6)
    assert np.all(np.diff(time) > 0)

    np.testing.assert_allclose(raw["v(in)"], np.clip(time / RAMP, 0, 1), atol=1e-9)
    output = raw["v(out)"]
    assert np.max(np.abs(output - rc_ramp_response(time))) < 0.01
    late = time > 0.5e-6
    np.testing.assert_allclose(output[late], rc_ramp_response(time[late]), rtol=0.01)


def test_names_are_case_insensitive_and_bare_names_are_voltages(rc_raw):
    raw = read_raw(rc_raw)
    expected = raw["v(out)"]
    for name in ("out", "OUT", "V(Out)", " v(out) "):
        np.testing.assert_array_equal(raw[name], expected)
    assert "in" in raw and "v(nothere)" not in raw


def test_unknown_variable_names_file_and_key(rc_raw):
    raw = read_raw(rc_raw)
    with pytest.raises(RawError, match="nothere") as caught:
        raw["nothere"]
    assert str(rc_raw) in str(caught.value)


def test_column_returned_is_a_copy(rc_raw):
    raw = read_raw(rc_raw)
    first = raw["out"]
    first[:] = -5.0
    assert raw["out"][-1] > 0.9


# plot selection

def test_reads_first_transient_plot_after_other_plots(tmp_path):
    operating = synthetic_plot("Operating Point", ["v(a)", "i(vdd)"], [[0.5, -1e-3]])
    first = synthetic_plot("Transient Analysis", ["time", "v(a)", "i(vdd)"], [[0, 1, 2], [1e-9, 3, 4]])
    second = synthetic_plot("Transient Analysis", ["time", "v(a)"], [[0, 9], [1e-9, 9]])
    path = tmp_path / "several.raw"
    path.write_bytes(operating + first + second)

    raw = read_raw(path)
    assert raw.points == 2
    np.testing.assert_array_equal(raw.time, [0, 1e-9])
    np.testing.assert_array_equal(raw["a"], [1, 3])
    np.testing.assert_array_equal(raw["I(VDD)"], [2, 4])
    np.testing.assert_array_equal(raw["vdd#branch"], [2, 4])


def test_branch_names_answer_to_current_names(tmp_path):
    data = synthetic_plot("Transient Analysis", ["time", "vdd#branch"], [[0, 1], [1, 2]])
    path = saved(tmp_path / "branch.raw", data)
    np.testing.assert_array_equal(read_raw(path)["i(vdd)"], [1, 2])


def test_no_transient_plot(tmp_path):
    operating = synthetic_plot("Operating Point", ["v(a)"], [[0.5]])
    path = saved(tmp_path / "op.raw", operating)
    with pytest.raises(RawError, match="no transient plot.*Operating Point") as caught:
        read_raw(path)
    assert str(path) in str(caught.value)


def test_short_plot_before_transient(tmp_path):
    operating = synthetic_plot("Operating Point", ["v(a)", "v(b)"], [[0.5, 0.7]])
    path = saved(tmp_path / "cut.raw", operating[:-4])
    with pytest.raises(RawError, match="short file") as caught:
        read_raw(path)
    assert str(path) in str(caught.value)


# garbled and missing inputs

def expect_error(path, pattern):
    with pytest.raises(RawError, match=pattern) as caught:
        read_raw(path)
    assert str(path) in str(caught.value)


def test_missing_file(tmp_path):
    expect_error(tmp_path / "absent.raw", "not found")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    expect_error(path, "empty")


def test_truncated_file(rc_raw, tmp_path):
    content = rc_raw.read_bytes()
    path = tmp_path / "truncated.raw"
    path.write_bytes(content[:-8])
    expect_error(path, "short file")


def test_one_value_short_and_exact_length(tmp_path):
    rows = [[0, 1], [1, 2]]
    exact = synthetic_plot("Transient Analysis", ["time", "v(a)"], rows)
    path = saved(tmp_path / "exact.raw", exact)
    np.testing.assert_array_equal(read_raw(path)["a"], [1, 2])
    path = saved(tmp_path / "short.raw", exact[:-1])
    expect_error(path, "short file.*32 bytes.*31 remain")


def test_header_without_binary_line(rc_raw, tmp_path):
    header, _ = header_and_data(rc_raw)
    path = tmp_path / "nobinary.raw"
    path.write_text(header.replace("Binary:\n", ""))
    expect_error(path, "without a Binary: line")


def test_ascii_raw_file(rc_raw, tmp_path):
    header, _ = header_and_data(rc_raw)
    path = tmp_path / "ascii.raw"
    path.write_text(header.replace("Binary:", "Values:") + "0\t0.0\n")
    expect_error(path, "ASCII")


def test_garbled_first_line(rc_raw, tmp_path):
    content = rc_raw.read_bytes()
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"\x00\x13junk" + content)
    expect_error(path, "garbled header")


def test_garbled_header_line(rc_raw, tmp_path):
    header, data = header_and_data(rc_raw)
    path = write_plot(tmp_path / "garbled.raw", header.replace("Flags: real", "Flags real"), data)
    expect_error(path, "garbled header line")


def test_complex_flags(rc_raw, tmp_path):
    header, data = header_and_data(rc_raw)
    path = write_plot(tmp_path / "complex.raw", header.replace("Flags: real", "Flags: complex"), data * 2)
    expect_error(path, "complex data")


def test_unknown_flags(rc_raw, tmp_path):
    header, data = header_and_data(rc_raw)
    path = write_plot(tmp_path / "flags.raw", header.replace("Flags: real", "Flags: real wobbly"), data)
    expect_error(path, "unknown flags")


def test_variable_count_mismatch_both_ways(rc_raw, tmp_path):
    header, data = header_and_data(rc_raw)
    more = write_plot(tmp_path / "more.raw", header.replace("No. Variables: 3", "No. Variables: 4"), data)
    expect_error(more, "declares 4 variables but lists 3")
    fewer = write_plot(tmp_path / "fewer.raw", header.replace("No. Variables: 3", "No. Variables: 2"), data)
    expect_error(fewer, "declares 2 variables but lists 3")


def test_variable_index_out_of_order(rc_raw, tmp_path):
    header, data = header_and_data(rc_raw)
    path = write_plot(tmp_path / "order.raw", header.replace("\t2\tv(out)", "\t5\tv(out)"), data)
    expect_error(path, "index 5, expected 2")


def test_zero_points(rc_raw, tmp_path):
    header, data = header_and_data(rc_raw)
    points = next(line for line in header.splitlines() if line.startswith("No. Points:"))
    path = write_plot(tmp_path / "zero.raw", header.replace(points, "No. Points: 0"), data)
    expect_error(path, "0 points")


def test_point_count_not_a_number(rc_raw, tmp_path):
    header, data = header_and_data(rc_raw)
    points = next(line for line in header.splitlines() if line.startswith("No. Points:"))
    path = write_plot(tmp_path / "count.raw", header.replace(points, "No. Points: many"), data)
    expect_error(path, "No. Points is 'many'")


def test_point_count_one_past_data(tmp_path):
    data = synthetic_plot("Transient Analysis", ["time", "v(a)"], [[0, 1], [1, 2]], points=3)
    path = saved(tmp_path / "over.raw", data)
    expect_error(path, "short file")
