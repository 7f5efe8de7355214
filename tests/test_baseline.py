# Baseline comparison tests

import numpy as np
import pytest

from commands import assert_failed, figures, run_script
from synthetic import NANOSECOND, VDD, piecewise, toggles, triangle, uneven_grid, write_raw

# The clock falls at 10, 110 and 210 ns and rises at 60, 160 and 260 ns. The
# window opens at the second fall and runs to 210 ns. Each column's bitline
# supply draws a 0.1 uA baseline (10 fC a window) and triangles of charge (area
# in fC, ns times uA), one of them in the window's low phase, the others outside
# the window or in its high phase, so a window on the wrong edge or in the wrong
# cycle changes the figure. The column's other supply draws 0.05 uA (5 fC a
# window) and triangles of its own, in other proportions, so a ratio taken on
# the wrong supply changes too.
CLOCK_FALLS = [10.0, 110.0, 210.0]
CLOCK_RISES = [60.0, 160.0, 260.0]
END = 300.0
PERIOD = 100e-9
BASELINE_CURRENT = -0.1e-6
REST_CURRENT = -0.05e-6
PULSES = {
    "lisrf": [triangle(15.0, 25.0, -60e-6), triangle(115.0, 125.0, -20e-6),
              triangle(265.0, 275.0, -30e-6)],
    "baseline": [triangle(15.0, 25.0, -10e-6), triangle(115.0, 125.0, -40e-6),
                 triangle(215.0, 225.0, -90e-6)],
}

REST_PULSES = {
    "lisrf": [triangle(30.0, 40.0, -50e-6), triangle(130.0, 140.0, -8e-6)],
    "baseline": [triangle(140.0, 150.0, -16e-6), triangle(240.0, 250.0, -40e-6)],
}

# Data rise after each clock fall, in ns. The worst LISRF read is the second, the
# worst baseline read the first, so a worst pick is tried in both orders.
READS = {"lisrf": [1.5, 2.5, 2.0], "baseline": [3.0, 1.8, 2.2]}
HOLD = 1.0

# Expected figures
LISRF_FJ = 1.8 * (10 + 100)
BASELINE_FJ = 1.8 * (10 + 200)
RATIO = LISRF_FJ / BASELINE_FJ
LISRF_COLUMN_FJ = LISRF_FJ + 1.8 * (5 + 40)
BASELINE_COLUMN_FJ = BASELINE_FJ + 1.8 * (5 + 80)
COLUMN_RATIO = LISRF_COLUMN_FJ / BASELINE_COLUMN_FJ
LISRF_NS = 2.5
BASELINE_NS = 3.0
MISMATCH_PCT = 100 * (3.0 - 2.5) / 2.5


def data_corners(reads):
    edges = []
    for fall, rise, read in zip(CLOCK_FALLS, CLOCK_RISES, reads):
        if read is not None:
            edges += [fall + read, rise + HOLD]
    return toggles(0.0, edges, END)


def write_case(path, binary=True, reads=READS):
    corners = {
        "clk": toggles(VDD, sorted(CLOCK_FALLS + CLOCK_RISES), END),
        "q_lisrf": data_corners(reads["lisrf"]),
        "q_baseline": data_corners(reads["baseline"]),
    }
    pulse_times = [time for table in (PULSES, REST_PULSES) for pulses in table.values()
                   for pulse in pulses for time, _ in pulse]
    grid = uneven_grid(pulse_times + [time for points in corners.values() for time, _ in points],
                       END, count=1000)

    # Build the column currents
    currents = {name: BASELINE_CURRENT + sum(piecewise(grid, pulse) for pulse in pulses)
                for name, pulses in PULSES.items()}
    rest = {name: REST_CURRENT + sum(piecewise(grid, pulse) for pulse in pulses)
            for name, pulses in REST_PULSES.items()}
    supply = np.full_like(grid, VDD)
    columns = [grid * NANOSECOND, piecewise(grid, corners["clk"]), VDD - piecewise(grid, corners["clk"]),
               piecewise(grid, corners["q_lisrf"]), piecewise(grid, corners["q_baseline"]),
               supply, supply, currents["lisrf"], currents["baseline"], -currents["baseline"],
               rest["lisrf"], rest["baseline"]]
    names = ["time", "v(clk)", "v(clkb)", "v(q_lisrf)", "v(q_baseline)", "v(vdd_lisrf)",
             "v(vdd_baseline)", "i(vlisrf)", "i(vbaseline)", "i(vsink)", "i(vlisrf_column)",
             "i(vbaseline_column)"]
    types = ["time"] + ["voltage"] * 6 + ["current"] * 5
    print(f"\nwrote {path.name} with {grid.size} uneven points")
    return write_raw(path, names, types, columns, binary=binary)


def compare(path, clock="clk", index=2, lisrf=("i(vlisrf)", "vdd_lisrf", "q_lisrf"),
            baseline=("i(vbaseline)", "vdd_baseline", "q_baseline"),
            lisrf_column=("i(vlisrf_column)", "vdd_lisrf"),
            baseline_column=("i(vbaseline_column)", "vdd_baseline")):
    return run_script("baseline.py", path, "--clock", clock, "--index", index,
                      "--period", PERIOD, "--lisrf", *lisrf, "--lisrf-column", *lisrf_column,
                      "--baseline", *baseline, "--baseline-column", *baseline_column,
                      "--vdd", VDD)


def measured(result):
    assert result.returncode == 0, result.stderr
    return figures(result)


# Known answers

@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_known_energies_and_access(tmp_path, kind):
    path = write_case(tmp_path / f"case_{kind}.raw", binary=(kind == "binary"))
    values = measured(compare(path))
    assert values["lisrf_bitline_fj"] == pytest.approx(LISRF_FJ, rel=1e-5)
    assert values["baseline_bitline_fj"] == pytest.approx(BASELINE_FJ, rel=1e-5)
    assert values["energy_ratio"] == pytest.approx(RATIO, rel=1e-5)
    assert values["lisrf_energy_fj"] == pytest.approx(LISRF_COLUMN_FJ, rel=1e-5)
    assert values["baseline_energy_fj"] == pytest.approx(BASELINE_COLUMN_FJ, rel=1e-5)
    assert values["column_energy_ratio"] == pytest.approx(COLUMN_RATIO, rel=1e-5)
    assert values["lisrf_access_ns"] == pytest.approx(LISRF_NS, rel=1e-5)
    assert values["baseline_access_ns"] == pytest.approx(BASELINE_NS, rel=1e-5)
    assert values["access_mismatch_pct"] == pytest.approx(MISMATCH_PCT, rel=1e-5)


def test_swapped_columns_invert_the_ratio(tmp_path):
    path = write_case(tmp_path / "case.raw")
    values = measured(compare(path, lisrf=("i(vbaseline)", "vdd_baseline", "q_baseline"),
                              baseline=("i(vlisrf)", "vdd_lisrf", "q_lisrf"),
                              lisrf_column=("i(vbaseline_column)", "vdd_baseline"),
                              baseline_column=("i(vlisrf_column)", "vdd_lisrf")))
    assert values["energy_ratio"] == pytest.approx(1 / RATIO, rel=1e-5)
    assert values["column_energy_ratio"] == pytest.approx(1 / COLUMN_RATIO, rel=1e-5)
    assert values["access_mismatch_pct"] == pytest.approx(100 * (2.5 - 3.0) / 3.0, rel=1e-5)


def test_ratio_follows_the_bitline_supply(tmp_path):
    path = write_case(tmp_path / "case.raw")
    values = measured(compare(path, lisrf=("i(vlisrf_column)", "vdd_lisrf", "q_lisrf"),
                              lisrf_column=("i(vlisrf)", "vdd_lisrf")))
    assert values["energy_ratio"] == pytest.approx(1.8 * (5 + 40) / BASELINE_FJ, rel=1e-5)
    assert values["lisrf_energy_fj"] == pytest.approx(LISRF_COLUMN_FJ, rel=1e-5)
    assert values["column_energy_ratio"] == pytest.approx(COLUMN_RATIO, rel=1e-5)


def test_window_follows_the_edge_index(tmp_path):
    path = write_case(tmp_path / "case.raw")
    values = measured(compare(path, index=1))
    assert values["lisrf_bitline_fj"] == pytest.approx(1.8 * (10 + 300), rel=1e-5)
    assert values["baseline_bitline_fj"] == pytest.approx(1.8 * (10 + 50), rel=1e-5)
    assert values["lisrf_energy_fj"] == pytest.approx(1.8 * (10 + 300 + 5 + 250), rel=1e-5)
    assert values["baseline_energy_fj"] == pytest.approx(1.8 * (10 + 50 + 5), rel=1e-5)


# Failures

def test_inverted_clock_fails(tmp_path):
    path = write_case(tmp_path / "case.raw")
    assert_failed(compare(path, clock="clkb"))


def test_window_without_a_read_of_one_fails(tmp_path):
    reads = {"lisrf": READS["lisrf"], "baseline": [3.0, None, 2.2]}
    path = write_case(tmp_path / "case.raw", reads=reads)
    result = compare(path)
    assert_failed(result)
    assert "no read of a 1" in result.stderr


def test_output_that_never_rises_fails(tmp_path):
    reads = {"lisrf": [None, None, None], "baseline": READS["baseline"]}
    path = write_case(tmp_path / "case.raw", reads=reads)
    assert_failed(compare(path))


def test_sinking_supply_fails(tmp_path):
    path = write_case(tmp_path / "case.raw")
    assert_failed(compare(path, baseline=("i(vsink)", "vdd_baseline", "q_baseline")))


def test_sinking_column_supply_fails(tmp_path):
    path = write_case(tmp_path / "case.raw")
    assert_failed(compare(path, lisrf_column=("i(vsink)", "vdd_baseline")))


def test_missing_column_supply_fails(tmp_path):
    path = write_case(tmp_path / "case.raw")
    result = run_script("baseline.py", path, "--clock", "clk", "--index", 2, "--period", PERIOD,
                        "--lisrf", "i(vlisrf)", "vdd_lisrf", "q_lisrf",
                        "--baseline", "i(vbaseline)", "vdd_baseline", "q_baseline",
                        "--baseline-column", "i(vbaseline_column)", "vdd_baseline",
                        "--vdd", VDD)
    assert_failed(result)
    assert "--lisrf-column" in result.stderr


def test_window_past_the_data_fails(tmp_path):
    path = write_case(tmp_path / "case.raw")
    assert_failed(compare(path, index=3))


def test_missing_vector_fails(tmp_path):
    path = write_case(tmp_path / "case.raw")
    result = compare(path, lisrf=("i(vcolumn)", "vdd_lisrf", "q_lisrf"))
    assert_failed(result)
    assert "i(vcolumn)" in result.stderr


@pytest.mark.parametrize("damage", ["truncated", "garbled", "missing"])
def test_damaged_file_fails(tmp_path, damage):
    path = write_case(tmp_path / "case.raw")
    content = path.read_bytes()
    if damage == "truncated":
        path.write_bytes(content[:-100])
    elif damage == "garbled":
        path.write_bytes(content.replace(b"Variables:\n\t0\ttime", b"Variables:\n\t0\t", 1))
    else:
        path.unlink()
    assert_failed(compare(path))
