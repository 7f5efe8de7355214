# Access, hold and overlap tests

import math

import numpy as np
import pytest

from commands import assert_failed, figures, run_script
from measure.access import hold_delays, longest_overlap, read_delays
from measure.rawfile import MeasurementError
from measure.waveform import clip, intersect, intervals
from synthetic import NANOSECOND, VDD, piecewise, toggles, uneven_grid, write_raw

# Cycle k has the clock falling at 10 + 20k ns and rising at 20 + 20k ns. Every
# edge is a 0.2 ns ramp centred on its 50% crossing, so a falling wordline
# passes 10% of VDD 0.08 ns after its 50% point.
RAMP = 0.2
TENTH_LAG = 0.4 * RAMP
PRECHARGE_ON = 0.5
WORDLINE_ON = 1.0


def falls(cycles):
    return [10.0 + 20.0 * cycle for cycle in range(cycles)]


def rises(cycles):
    return [20.0 + 20.0 * cycle for cycle in range(cycles)]


def waveforms(reads, holds, overlaps=None, releases=None, wordline_high_at_start=False,
              inverted=False):
    """Time in ns and the clock, data, precharge and wordline waveforms.

    reads[k] and holds[k] place the data rise after the clock fall and the data
    fall after the clock rise of cycle k (None for a cycle that reads 0).
    overlaps[k] is the precharge overlap wanted at the rising clock edge, and
    releases[k] the precharge release after the falling clock edge.
    """
    cycles = len(reads)
    end = 20.0 * cycles + 9.0
    overlaps = overlaps or [None] * cycles
    releases = releases or [0.3] * cycles

    # Place the data edges
    data_edges = []
    for fall, rise, read, hold in zip(falls(cycles), rises(cycles), reads, holds):
        if read is not None:
            data_edges.append(fall + read)
        if hold is not None:
            data_edges.append(rise + hold)

    # Place precharge and wordline edges
    precharge_edges, wordline_edges = [], []
    for fall, rise, overlap, release in zip(falls(cycles), rises(cycles), overlaps, releases):
        precharge_edges += [fall + release, rise + PRECHARGE_ON]
        wordline_off = 0.3 if overlap is None else PRECHARGE_ON + overlap - TENTH_LAG
        wordline_edges += [fall + WORDLINE_ON, rise + wordline_off]
    if wordline_high_at_start:
        wordline_edges.insert(0, 2.0)

    corners = {
        "clk": toggles(0.0 if inverted else VDD, falls(cycles) + rises(cycles), end, RAMP),
        "q": toggles(0.0, data_edges, end, RAMP),
        "pre_b": toggles(0.0, precharge_edges, end, RAMP),
        "wl": toggles(VDD if wordline_high_at_start else 0.0, wordline_edges, end, RAMP),
    }
    breakpoints = [time for points in corners.values() for time, _ in points]
    grid = uneven_grid(breakpoints, end, count=1000)
    return grid, {name: piecewise(grid, points) for name, points in corners.items()}


def write_case(path, grid, signals, binary=True):
    names = ["time"] + [f"v({name})" for name in signals]
    types = ["time"] + ["voltage"] * len(signals)
    columns = [grid * NANOSECOND] + list(signals.values())
    return write_raw(path, names, types, columns, binary=binary)


def access(path, *options):
    return run_script("access.py", path, "--clock", "clk", "--data", "q", "--vdd", VDD,
                      *options)


def measured(result):
    assert result.returncode == 0, result.stderr
    return figures(result)


# Edge and level logic

def test_read_delays_follow_each_falling_edge():
    grid, signals = waveforms([3.0, None, 5.0], [2.0, None, 1.5])
    delays = read_delays(grid, signals["clk"], signals["q"], VDD)
    np.testing.assert_allclose(delays, [3.0, 5.0], rtol=1e-9)


def test_hold_delays_follow_each_rising_edge_with_data_high():
    grid, signals = waveforms([3.0, None, 5.0], [2.0, None, 1.5])
    delays = hold_delays(grid, signals["clk"], signals["q"], VDD)
    np.testing.assert_allclose(delays, [2.0, 1.5], rtol=1e-9)


def test_read_after_the_clock_rises_is_not_a_read():
    grid, signals = waveforms([3.0, 11.0], [2.0, 2.0])
    delays = read_delays(grid, signals["clk"], signals["q"], VDD)
    np.testing.assert_allclose(delays, [3.0], rtol=1e-9)


def test_inverted_clock_finds_no_read_and_no_hold():
    grid, signals = waveforms([3.0, 5.0], [2.0, 1.5], inverted=True)
    assert read_delays(grid, signals["clk"], signals["q"], VDD) == []
    assert hold_delays(grid, signals["clk"], signals["q"], VDD) == []


def test_data_high_through_precharge_fails():
    grid, signals = waveforms([3.0, 4.0, None], [2.0, None, None])
    with pytest.raises(MeasurementError, match="stayed high"):
        hold_delays(grid, signals["clk"], signals["q"], VDD)


def test_intervals_and_intersection():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert intervals(time, values, 0.5, "above") == [(0.5, 2.5)]
    assert intervals(time, values, 0.5, "below") == [(0.0, 0.5), (2.5, 4.0)]
    assert intersect([(0.0, 2.0), (3.0, 5.0)], [(1.0, 4.0)]) == [(1.0, 2.0), (3.0, 4.0)]
    assert clip([(0.0, 2.0), (3.0, 5.0)], 1.0, 4.0) == [(1.0, 2.0), (3.0, 4.0)]


def test_overlap_at_the_rising_edge():
    grid, signals = waveforms([3.0, 3.0], [2.0, 2.0], overlaps=[1.0, 2.0])
    overlap = longest_overlap(grid, signals["clk"], signals["pre_b"], signals["wl"], VDD)
    assert overlap == pytest.approx(2.0, rel=1e-9)


def test_overlap_at_the_falling_edge():
    grid, signals = waveforms([3.0, 3.0], [2.0, 2.0], releases=[0.3, 1.5])
    overlap = longest_overlap(grid, signals["clk"], signals["pre_b"], signals["wl"], VDD)
    assert overlap == pytest.approx(1.5 - (WORDLINE_ON - TENTH_LAG), rel=1e-9)


def test_power_up_before_the_first_clock_edge_is_not_an_overlap():
    grid, signals = waveforms([3.0, 3.0], [2.0, 2.0], wordline_high_at_start=True)
    assert intersect(intervals(grid, signals["pre_b"], VDD / 2, "below"),
                     intervals(grid, signals["wl"], VDD / 10, "above"))
    assert longest_overlap(grid, signals["clk"], signals["pre_b"], signals["wl"], VDD) == 0.0


# Worst case in either order

@pytest.mark.parametrize("kind", ["binary", "ascii"])
@pytest.mark.parametrize("reads, holds, overlaps", [
    ([3.0, 5.0], [2.0, 1.5], [1.0, 2.0]),
    ([5.0, 3.0], [1.5, 2.0], [2.0, 1.0]),
])
def test_worst_of_unequal_cycles(tmp_path, kind, reads, holds, overlaps):
    grid, signals = waveforms(reads, holds, overlaps=overlaps)
    path = write_case(tmp_path / "cycles.raw", grid, signals, binary=(kind == "binary"))
    values = measured(access(path, "--precharge", "pre_b", "--wordline", "v(wl)"))
    assert values["access_ns"] == pytest.approx(5.0, rel=1e-6)
    assert values["q_hold_ns"] == pytest.approx(1.5, rel=1e-6)
    assert values["overlap_ns"] == pytest.approx(2.0, rel=1e-6)


def test_no_overlap_prints_zero(tmp_path):
    grid, signals = waveforms([3.0, 4.0], [2.0, 1.5])
    path = write_case(tmp_path / "clean.raw", grid, signals)
    result = access(path, "--precharge", "pre_b", "--wordline", "wl")
    assert measured(result) == pytest.approx(
        {"access_ns": 4.0, "q_hold_ns": 1.5, "overlap_ns": 0.0}, rel=1e-6)
    assert "overlap_ns = 0\n" in result.stdout


def test_overlap_is_printed_only_when_asked(tmp_path):
    grid, signals = waveforms([3.0, 4.0], [2.0, 1.5])
    path = write_case(tmp_path / "clean.raw", grid, signals)
    assert set(measured(access(path))) == {"access_ns", "q_hold_ns"}


@pytest.mark.parametrize("reads", [[3.0, 5.0, 4.0, 4.5], [5.0, 4.5, 4.0, 3.0]])
def test_worst_of_four_reads(tmp_path, reads):
    grid, signals = waveforms(reads, [2.0, 1.5, 1.8, 1.7])
    path = write_case(tmp_path / "four.raw", grid, signals)
    values = measured(access(path, "--reads", 4))
    assert values["access_ns"] == pytest.approx(5.0, rel=1e-6)
    assert values["q_hold_ns"] == pytest.approx(1.5, rel=1e-6)


# Runs of reads on two ports

def two_ports(reads_a, reads_b, hold_a=2.0, hold_b=2.0):
    """Clock and two data outputs, cycle k reading reads_a[k] and reads_b[k] (None for 0)."""
    cycles = len(reads_a)
    end = 20.0 * cycles + 9.0

    # Place each port's data edges
    def data(reads, hold):
        edges = []
        for fall, rise, read in zip(falls(cycles), rises(cycles), reads):
            if read is not None:
                edges += [fall + read, rise + hold]
        return toggles(0.0, edges, end, RAMP)

    corners = {"clk": toggles(VDD, falls(cycles) + rises(cycles), end, RAMP),
               "qa": data(reads_a, hold_a), "qb": data(reads_b, hold_b)}
    grid = uneven_grid([time for points in corners.values() for time, _ in points], end,
                       count=1000)
    return grid, {name: piecewise(grid, points) for name, points in corners.items()}


def cases(path, *options):
    return run_script("access.py", path, "--clock", "clk", "--vdd", VDD, *options)


# Cycles 0 to 3 fall before 80 ns, cycles 4 to 7 before 160 ns
FIRST = ("0", "80e-9")
SECOND = ("80e-9", "160e-9")


@pytest.mark.parametrize("take, expected", [("last", 3.0), ("worst", 4.0)])
def test_case_takes_its_last_or_worst_read(tmp_path, take, expected):
    grid, signals = two_ports([1.0, 2.0, 4.0, 3.0], [1.0, 1.0, 1.0, 1.0])
    path = write_case(tmp_path / "run.raw", grid, signals)
    values = measured(cases(path, "--reads", 4, "--take", take, "--case", "a_ns", "qa", *FIRST))
    assert values["a_ns"] == pytest.approx(expected, rel=1e-6)
    assert values["access_ns"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("slow", ["a", "b"])
def test_worst_of_cases_in_either_order(tmp_path, slow):
    fast, late = [1.0, 1.2, 1.4, 1.6], [2.0, 2.5, 3.0, 3.5]
    reads_a = (late if slow == "a" else fast) + [None] * 4
    reads_b = [None] * 4 + (fast if slow == "a" else late)
    grid, signals = two_ports(reads_a, reads_b)
    path = write_case(tmp_path / "swap.raw", grid, signals)
    values = measured(cases(path, "--reads", 4, "--take", "last",
                            "--case", "a_ns", "qa", *FIRST, "--case", "b_ns", "qb", *SECOND))
    assert values["a_ns"] == pytest.approx(3.5 if slow == "a" else 1.6, rel=1e-6)
    assert values["b_ns"] == pytest.approx(1.6 if slow == "a" else 3.5, rel=1e-6)
    assert values["access_ns"] == pytest.approx(3.5, rel=1e-6)


@pytest.mark.parametrize("hold_a, hold_b", [(2.0, 1.5), (1.5, 2.0)])
def test_hold_is_the_shortest_of_every_port(tmp_path, hold_a, hold_b):
    grid, signals = two_ports([1.0] * 4, [1.0] * 4, hold_a, hold_b)
    path = write_case(tmp_path / "hold.raw", grid, signals)
    values = measured(cases(path, "--reads", 4, "--case", "a_ns", "qa", *FIRST,
                            "--case", "b_ns", "qb", *FIRST))
    assert values["q_hold_ns"] == pytest.approx(1.5, rel=1e-6)


@pytest.mark.parametrize("order", [("wl", "quiet"), ("quiet", "wl")])
def test_overlap_is_the_longest_of_every_wordline(tmp_path, order):
    grid, signals = waveforms([3.0, 3.0], [2.0, 2.0], overlaps=[1.0, 2.0])
    signals["quiet"] = np.zeros_like(grid)
    path = write_case(tmp_path / "wordlines.raw", grid, signals)
    options = ["--precharge", "pre_b"]
    for wordline in order:
        options += ["--wordline", wordline]
    values = measured(access(path, *options))
    assert values["overlap_ns"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("missing", [0, 3])
def test_case_with_a_failed_read_fails(tmp_path, missing):
    reads = [1.0, 2.0, 3.0, 4.0]
    reads[missing] = None
    grid, signals = two_ports(reads + [1.0] * 4, [1.0] * 8)
    path = write_case(tmp_path / "stalled.raw", grid, signals)
    result = cases(path, "--reads", 4, "--take", "last", "--case", "a_ns", "qa", *FIRST)
    assert_failed(result)
    assert "did not rise in 1 of the 4" in result.stderr


def test_case_shorter_than_its_reads_fails(tmp_path):
    grid, signals = two_ports([1.0] * 4, [1.0] * 4)
    path = write_case(tmp_path / "short.raw", grid, signals)
    result = cases(path, "--reads", 4, "--case", "a_ns", "qa", "0", "60e-9")
    assert_failed(result)
    assert "falls only 3 times" in result.stderr


@pytest.mark.parametrize("options", [
    ("--data", "qa", "--case", "a_ns", "qa", *FIRST),
    (),
    ("--case", "a_ns", "qa", *FIRST, "--case", "a_ns", "qb", *FIRST),
    ("--case", "access_ns", "qa", *FIRST),
    ("--case", "a_ns", "qa", "80e-9", "0"),
    ("--case", "a_ns", "qa", "start", "80e-9"),
])
def test_bad_cases_are_refused(tmp_path, options):
    grid, signals = two_ports([1.0] * 4, [1.0] * 4)
    path = write_case(tmp_path / "case.raw", grid, signals)
    assert_failed(cases(path, *options))


# Figures that cannot be made

@pytest.mark.parametrize("missing", [0, 2, 3])
def test_failed_read_among_several_fails(tmp_path, missing):
    reads = [3.0, 4.0, 3.5, 3.2]
    holds = [2.0, 1.5, 1.8, 1.7]
    reads[missing] = None
    holds[missing] = None
    grid, signals = waveforms(reads, holds)
    result = access(write_case(tmp_path / "stalled.raw", grid, signals), "--reads", 4)
    assert_failed(result)
    assert "4 reads expected" in result.stderr and "only 3" in result.stderr


def test_zero_reads_is_refused(tmp_path):
    grid, signals = waveforms([3.0, 4.0], [2.0, 1.5])
    assert_failed(access(write_case(tmp_path / "case.raw", grid, signals), "--reads", 0))


def test_inverted_clock_fails(tmp_path):
    grid, signals = waveforms([3.0, 5.0], [2.0, 1.5], inverted=True)
    result = access(write_case(tmp_path / "inverted.raw", grid, signals))
    assert_failed(result)
    assert "no read" in result.stderr


def test_file_without_a_read_fails(tmp_path):
    grid, signals = waveforms([None, None], [None, None])
    result = access(write_case(tmp_path / "zeros.raw", grid, signals))
    assert_failed(result)
    assert "no read" in result.stderr


def test_missing_vector_fails(tmp_path):
    grid, signals = waveforms([3.0, 4.0], [2.0, 1.5])
    path = write_case(tmp_path / "case.raw", grid, signals)
    result = access(path, "--precharge", "pre_b", "--wordline", "rwl3")
    assert_failed(result)
    assert "no vector 'rwl3'" in result.stderr


def test_precharge_without_wordline_is_refused(tmp_path):
    grid, signals = waveforms([3.0, 4.0], [2.0, 1.5])
    path = write_case(tmp_path / "case.raw", grid, signals)
    assert_failed(access(path, "--precharge", "pre_b"))


@pytest.mark.parametrize("damage", ["truncated", "garbled"])
@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_damaged_file_fails(tmp_path, damage, kind):
    grid, signals = waveforms([3.0, 4.0], [2.0, 1.5])
    path = write_case(tmp_path / "case.raw", grid, signals, binary=(kind == "binary"))
    content = path.read_bytes()
    if damage == "truncated":
        path.write_bytes(content[:-100])
    else:
        path.write_bytes(content.replace(b"Variables:\n\t0\ttime", b"Variables:\n\t0\t", 1))
    assert_failed(access(path))


# Simulated RC delay

def test_rc_delay_is_rc_ln2(rc_step):
    expected = 10e3 * 100e-15 * math.log(2) / NANOSECOND
    values = measured(run_script("access.py", rc_step / "rc_step.raw", "--clock", "clkb",
                                 "--data", "out", "--vdd", VDD))
    print(f"access {values['access_ns']:.4g} ns, hold {values['q_hold_ns']:.4g} ns, "
          f"R C ln 2 = {expected:.4g} ns")
    assert values["access_ns"] == pytest.approx(expected, rel=0.02)
    assert values["q_hold_ns"] == pytest.approx(expected, rel=0.02)


def test_rc_with_the_input_as_clock_fails(rc_step):
    result = run_script("access.py", rc_step / "rc_step.raw", "--clock", "in", "--data", "out",
                        "--vdd", VDD)
    assert_failed(result)
    assert "no read" in result.stderr
