# Raw file reader tests

import numpy as np
import pytest

from measure.rawfile import RawFileError, read_plots, read_raw
from synthetic import write_raw

NAMES = ["time", "v(clk)", "v(q)", "i(vdd)"]
TYPES = ["time", "voltage", "voltage", "current"]


def sample_columns(points=10):
    time = np.linspace(0.0, 9e-9, points) ** 1.5 * 1e4
    return np.vstack((time, np.linspace(0, 1.8, points), np.cos(np.arange(points)),
                      -1e-6 * np.arange(points)))


@pytest.fixture(params=["binary", "ascii"])
def kind(request):
    return request.param


def write_sample(path, kind, **options):
    columns = sample_columns()
    write_raw(path, NAMES, TYPES, columns, binary=(kind == "binary"), **options)
    return columns


# Reading

def test_reads_header_and_every_vector(tmp_path, kind):
    columns = write_sample(tmp_path / "sample.raw", kind)
    plot = read_raw(tmp_path / "sample.raw")
    assert plot.title == "synthetic waveforms"
    assert plot.date.endswith("1970")
    assert plot.plotname == "Transient Analysis"
    assert plot.flags == "real"
    assert plot.scale_name == "time"
    np.testing.assert_array_equal(plot.scale, columns[0])
    assert list(plot.vectors) == NAMES[1:]
    for name, column in zip(NAMES[1:], columns[1:]):
        np.testing.assert_array_equal(plot.vectors[name], column)


def test_lookup_accepts_every_spelling(tmp_path, kind):
    columns = write_sample(tmp_path / "sample.raw", kind)
    plot = read_raw(tmp_path / "sample.raw")
    for spelling in ("clk", "v(clk)", "V(CLK)", " Clk "):
        np.testing.assert_array_equal(plot.vector(spelling), columns[1])
    for spelling in ("i(vdd)", "I(VDD)", "vdd#branch", "VDD#BRANCH"):
        np.testing.assert_array_equal(plot.vector(spelling), columns[3])
    np.testing.assert_array_equal(plot.vector("time"), columns[0])


def test_lookup_of_bare_ngspice_names(tmp_path):
    columns = sample_columns()
    write_raw(tmp_path / "bare.raw", ["time", "clk", "q", "vdd#branch"], TYPES, columns)
    plot = read_raw(tmp_path / "bare.raw")
    np.testing.assert_array_equal(plot.vector("v(clk)"), columns[1])
    np.testing.assert_array_equal(plot.vector("i(vdd)"), columns[3])
    np.testing.assert_array_equal(plot.vector("vdd#branch"), columns[3])


def test_voltage_and_current_of_one_name_stay_apart(tmp_path):
    columns = sample_columns()
    write_raw(tmp_path / "both.raw", ["time", "v(vdd)", "v(q)", "i(vdd)"], TYPES, columns)
    plot = read_raw(tmp_path / "both.raw")
    np.testing.assert_array_equal(plot.vector("vdd"), columns[1])
    np.testing.assert_array_equal(plot.vector("i(vdd)"), columns[3])


def test_missing_vector_fails(tmp_path):
    write_sample(tmp_path / "sample.raw", "binary")
    plot = read_raw(tmp_path / "sample.raw")
    with pytest.raises(RawFileError, match="no vector"):
        plot.vector("v(rbl)")
    with pytest.raises(RawFileError, match="no vector"):
        plot.vector("i(clk)")


def test_dc_sweep(tmp_path, kind):
    sweep = np.linspace(1.8, 0.0, 7)
    columns = np.vstack((sweep, 1.8 - sweep))
    write_raw(tmp_path / "dc.raw", ["v(v-sweep)", "v(out)"], ["voltage", "voltage"], columns,
              binary=(kind == "binary"), plotname="DC transfer characteristic")
    plot = read_raw(tmp_path / "dc.raw", "dc")
    assert plot.scale_name == "v(v-sweep)"
    np.testing.assert_array_equal(plot.scale, sweep)
    np.testing.assert_array_equal(plot.vector("out"), 1.8 - sweep)


def test_several_plots(tmp_path, kind):
    path = tmp_path / "two.raw"
    columns = np.array([[0.0], [1.8]])
    write_raw(path, ["v(v-sweep)", "v(out)"], ["voltage", "voltage"], columns,
              binary=(kind == "binary"), plotname="DC transfer characteristic")
    transient = write_sample(path, kind)
    assert [plot.plotname for plot in read_plots(path)] == ["DC transfer characteristic",
                                                            "Transient Analysis"]
    np.testing.assert_array_equal(read_raw(path, "transient").vector("q"), transient[2])
    with pytest.raises(RawFileError, match="several plots"):
        read_raw(path)
    with pytest.raises(RawFileError, match="no 'ac' plot"):
        read_raw(path, "ac")


def test_ngspice_binary_and_ascii_agree(rc_step):
    binary = read_raw(rc_step / "rc_step.raw")
    ascii = read_raw(rc_step / "rc_step_ascii.raw")
    print(f"{binary.scale.size} points, vectors {binary.names}")
    assert binary.names == ["time", "v(in)", "v(clkb)", "v(out)", "i(vin)"]
    assert binary.scale.size == ascii.scale.size > 1000
    np.testing.assert_allclose(ascii.data, binary.data, rtol=1e-13, atol=1e-25)


# Refusing bad files

def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(RawFileError, match="no raw file"):
        read_raw(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(tmp_path / "empty.raw")


def test_truncated_binary_fails(tmp_path):
    path = tmp_path / "cut.raw"
    write_sample(path, "binary")
    path.write_bytes(path.read_bytes()[:-20])
    with pytest.raises(RawFileError, match="truncated, 9 of 10 points"):
        read_raw(path)


def test_truncated_ascii_fails(tmp_path):
    path = tmp_path / "cut.raw"
    write_sample(path, "ascii")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-4]) + "\n")
    with pytest.raises(RawFileError, match="truncated, 9 of 10 points"):
        read_raw(path)


def test_more_points_than_declared_fails(tmp_path, kind):
    write_sample(tmp_path / "long.raw", kind, declared_points=9)
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "long.raw")


@pytest.mark.parametrize("original, replacement, message", [
    ("No. Points: 10", "No. Points: ten", "not a count"),
    ("No. Variables: 4", "No. Variables: -4", "not a count"),
    ("Title:", "Tytle:", "not a raw file"),
    ("Plotname: Transient Analysis", "Plot name Transient Analysis", "garbled header"),
    ("Flags: real", "Flags: complex", "complex"),
    ("Flags: real", "Flags: ???", "Flags"),
    ("\t2\tv(q)\tvoltage", "\t2 v(q)", "garbled variable"),
    ("\t2\tv(q)", "\t5\tv(q)", "numbered"),
    ("Variables:\n", "", "garbled header"),
    ("Variables:\n", "Binary:\n", "no Variables"),
])
def test_garbled_header_fails(tmp_path, kind, original, replacement, message):
    path = tmp_path / "garbled.raw"
    write_sample(path, kind)
    content = path.read_bytes()
    assert original.encode() in content
    path.write_bytes(content.replace(original.encode(), replacement.encode(), 1))
    with pytest.raises(RawFileError, match=message):
        read_raw(path)


@pytest.mark.parametrize("declared", [3, 5])
def test_wrong_variable_count_fails(tmp_path, kind, declared):
    write_sample(tmp_path / "count.raw", kind, declared_variables=declared)
    with pytest.raises(RawFileError, match=f"declares {declared} variables but lists 4"):
        read_raw(tmp_path / "count.raw")


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_non_finite_data_fails(tmp_path, kind, bad):
    columns = sample_columns()
    columns[2, 6] = bad
    write_raw(tmp_path / "nan.raw", NAMES, TYPES, columns, binary=(kind == "binary"))
    with pytest.raises(RawFileError, match="v\\(q\\) is not finite at point 6"):
        read_raw(tmp_path / "nan.raw")


def test_garbled_ascii_value_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    write_sample(path, "ascii")
    text = path.read_text()
    path.write_text(text.replace("\t-3.00000000000000008e-06", "\t-3.0e-06x", 1))
    with pytest.raises(RawFileError, match="garbled value"):
        read_raw(path)


def test_trailing_junk_fails(tmp_path):
    path = tmp_path / "junk.raw"
    write_sample(path, "binary")
    with open(path, "ab") as stream:
        stream.write(b"\x00\x01junk")
    with pytest.raises(RawFileError, match="unexpected data"):
        read_raw(path)
