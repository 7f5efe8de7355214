# Energy window tests

import numpy as np
import pytest

from commands import assert_failed, figures, run_script
from measure.energy import charging_energy, supply_energy, window_start
from measure.waveform import crossings, integrate
from synthetic import NANOSECOND, VDD, piecewise, toggles, triangle, uneven_grid, write_raw

# The clock falls at 11, 111 and 211 ns and rises at 51, 151 and 251 ns. Each
# supply draws triangles of charge (area in fC, ns times uA) on a baseline of
# 0.1 uA, so a 100 ns window holds 10 fC of baseline. The first triangle
# straddles the fall at 11 ns, and only its last 4 ns (32 fC) count.
CLOCK_FALLS = [11.0, 111.0, 211.0]
CLOCK_RISES = [51.0, 151.0, 251.0]
END = 300.0
PERIOD = 100e-9
BASELINE = -0.1e-6
CORE_PULSES = [triangle(5.0, 15.0, -20e-6), triangle(120.0, 130.0, -40e-6),
               triangle(160.0, 170.0, -10e-6)]
CLOCK_DRIVER_PULSE = triangle(60.0, 70.0, -50e-6)
CLOCK_DRIVER_VOLTAGE = 1.0

# Expected energies in fJ
CORE_FALL_1 = 1.8 * (10 + 32)
CORE_FALL_2 = 1.8 * (10 + 200 + 50)
CORE_RISE_1 = 1.8 * (10 + 200)
CORE_RISE_2 = 1.8 * (10 + 50)
CLOCK_DRIVER = 1.0 * 250


@pytest.fixture(params=["binary", "ascii"])
def synthetic(request, tmp_path):
    corners = [time for pulse in CORE_PULSES + [CLOCK_DRIVER_PULSE] for time, _ in pulse]
    clock_corners = toggles(VDD, sorted(CLOCK_FALLS + CLOCK_RISES), END)
    grid = uneven_grid(corners + [time for time, _ in clock_corners], END)

    clock = piecewise(grid, clock_corners)
    core = BASELINE + sum(piecewise(grid, pulse) for pulse in CORE_PULSES)
    driver = piecewise(grid, CLOCK_DRIVER_PULSE)
    columns = [grid * NANOSECOND, clock, VDD - clock, np.full_like(grid, VDD), core,
               np.full_like(grid, CLOCK_DRIVER_VOLTAGE), driver, -core]
    names = ["time", "v(clk)", "v(clkb)", "v(vpwr)", "i(vdd)", "v(vclk)", "i(vclkdrv)",
             "i(vsink)"]
    types = ["time"] + ["voltage"] * 3 + ["current", "voltage", "current", "current"]
    path = write_raw(tmp_path / f"energy_{request.param}.raw", names, types, columns,
                     binary=(request.param == "binary"))
    print(f"\n{request.param} raw file with {grid.size} uneven points")
    return path


def energy(path, *options, supplies=(("i(vdd)", "vpwr", "1"),), period=PERIOD):
    arguments = [path, *options, "--period", period, "--vdd", VDD]
    for supply in supplies:
        arguments += ["--supply", *supply]
    return run_script("energy.py", *arguments)


def measured(result, name="energy_fj"):
    assert result.returncode == 0, result.stderr
    return figures(result)[name]


# Edge and integral arithmetic

def test_crossings_are_exact():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.8, 1.8, 0.0, 0.9])
    np.testing.assert_allclose(crossings(time, values, 0.9, "rise"), [0.5, 4.0])
    np.testing.assert_allclose(crossings(time, values, 0.9, "fall"), [2.5])


def test_window_start_counts_from_one():
    time = np.linspace(0.0, 4.0, 5)
    clock = np.array([1.8, 0.0, 1.8, 0.0, 1.8])
    assert window_start(time, clock, 0.9, "fall", 1) == 0.5
    assert window_start(time, clock, 0.9, "fall", 2) == 2.5
    assert window_start(time, clock, 0.9, "rise", 1) == 1.5


def test_integral_interpolates_window_ends():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 2.0, 0.0])
    assert integrate(time, values, 0.0, 4.0) == pytest.approx(6.0, rel=1e-12)
    assert integrate(time, values, 0.5, 3.5) == pytest.approx(0.75 + 4.0 + 0.75, rel=1e-12)
    assert integrate(time, values, 1.5, 2.5) == pytest.approx(2.0, rel=1e-12)


def test_delivered_energy_is_positive_for_negative_branch_current():
    time = np.array([0.0, 1e-9])
    current = np.array([-1e-3, -1e-3])
    voltage = np.array([1.8, 1.8])
    assert supply_energy(time, current, voltage, 0.0, 1e-9) == pytest.approx(1.8e-12)
    assert supply_energy(time, -current, voltage, 0.0, 1e-9) == pytest.approx(-1.8e-12)


def net_current(ringing):
    """A net charged by 2 pC, held, then discharged, with alternating ringing on top."""
    time = np.linspace(0.0, 10e-9, 1001)
    current = np.where(time < 2e-9, 1e-3, 0.0) - np.where((time >= 6e-9) & (time < 8e-9), 1e-3, 0.0)
    current = current + ringing * 1e-3 * (-1.0) ** np.arange(time.size)
    return time, current


@pytest.mark.parametrize("ringing", [0.0, 0.3])
def test_charging_energy_is_the_charge_swing_times_supply(ringing):
    time, current = net_current(ringing)
    voltage = np.full(time.size, 1.8)
    energy = charging_energy(time, current, voltage, 0.0, 10e-9)
    print(f"ringing {ringing} mA: {energy * 1e15:.4g} fJ")
    assert energy == pytest.approx(1.8 * 2e-12, rel=0.01)


def test_charging_energy_follows_the_swing_not_the_net_charge():
    time, current = net_current(0.0)
    voltage = np.full(time.size, 1.8)

    # Check that a window holding only the charging half gives the same swing
    assert charging_energy(time, current, voltage, 0.0, 4e-9) == pytest.approx(3.6e-12, rel=0.01)

    # Check that twice the current gives twice the energy
    assert charging_energy(time, 2 * current, voltage, 0.0, 10e-9) == pytest.approx(7.2e-12,
                                                                                   rel=0.01)


# Synthetic waveform with known energy

@pytest.mark.parametrize("edge, index, expected", [
    ("fall", 1, CORE_FALL_1),
    ("fall", 2, CORE_FALL_2),
    ("rise", 1, CORE_RISE_1),
    ("rise", 2, CORE_RISE_2),
])
def test_window_at_each_edge(synthetic, edge, index, expected):
    result = energy(synthetic, "--clock", "clk", "--edge", edge, "--index", index)
    assert measured(result) == pytest.approx(expected, rel=1e-6)


def test_inverted_clock_swaps_the_edges(synthetic):
    falling = energy(synthetic, "--clock", "clkb", "--edge", "fall", "--index", 1)
    rising = energy(synthetic, "--clock", "v(clkb)", "--edge", "rise", "--index", 1)
    assert measured(falling) == pytest.approx(CORE_RISE_1, rel=1e-6)
    assert measured(rising) == pytest.approx(CORE_FALL_1, rel=1e-6)


def test_weighted_supplies_add_up(synthetic):
    supplies = (("i(vdd)", "vpwr", "1"), ("vclkdrv#branch", "v(vclk)", "0.0625"))
    result = energy(synthetic, "--clock", "clk", "--edge", "fall", "--index", 1,
                    "--name", "read_fj", supplies=supplies)
    assert measured(result, "read_fj") == pytest.approx(CORE_FALL_1 + CLOCK_DRIVER / 16,
                                                        rel=1e-6)


def test_sinking_supply_gives_negative_energy(synthetic):
    result = energy(synthetic, "--clock", "clk", "--edge", "fall", "--index", 1,
                    supplies=(("i(vsink)", "vpwr", "1"),))
    assert measured(result) == pytest.approx(-CORE_FALL_1, rel=1e-6)


def test_charge_into_a_net_counts_its_charging_part(synthetic):
    charging = energy(synthetic, "--clock", "clk", "--edge", "fall", "--index", 1,
                      "--charge", "i(vsink)", "vpwr", "0.5", supplies=())
    assert measured(charging) == pytest.approx(CORE_FALL_1 / 2, rel=1e-6)


def test_no_supply_and_no_charge_is_refused(synthetic):
    result = energy(synthetic, "--clock", "clk", "--edge", "fall", "--index", 1, supplies=())
    assert_failed(result)


def test_supply_voltage_comes_from_signoff(synthetic):
    result = run_script("energy.py", synthetic.name, "--clock", "clk", "--edge", "fall",
                        "--index", 1, "--period", PERIOD, "--supply", "i(vdd)", "vpwr", "1",
                        environment={"SIGNOFF_DIR": str(synthetic.parent),
                                     "SIGNOFF_VDD": "1.8"})
    assert measured(result) == pytest.approx(CORE_FALL_1, rel=1e-6)


# Several windows in one run

def cases(path, *terms):
    return run_script("energy.py", path, "--clock", "clk", "--edge", "fall", "--period", PERIOD,
                      "--vdd", VDD, *terms)


CORE = ("--supply", "i(vdd)", "vpwr", "1")
DRIVER = ("--supply", "i(vclkdrv)", "vclk", "0.0625")


@pytest.mark.parametrize("order", ["first larger", "second larger"])
def test_worst_case_is_the_largest_in_either_order(synthetic, order):
    first, second = ("2", "1") if order == "first larger" else ("1", "2")
    result = cases(synthetic, "--case", "one_fj", first, *CORE, "--case", "two_fj", second,
                   *CORE, "--worst", "energy_fj")
    values = measured(result, "energy_fj")
    expected = {"1": CORE_FALL_1, "2": CORE_FALL_2}
    assert figures(result)["one_fj"] == pytest.approx(expected[first], rel=1e-6)
    assert figures(result)["two_fj"] == pytest.approx(expected[second], rel=1e-6)
    assert values == pytest.approx(CORE_FALL_2, rel=1e-6)


def test_each_supply_belongs_to_the_case_before_it(synthetic):
    result = cases(synthetic, "--case", "core_fj", "1", *CORE, "--case", "shared_fj", "1",
                   *CORE, *DRIVER, "--case", "half_fj", "2",
                   "--supply", "i(vdd)", "vpwr", "0.5")
    values = figures(result)
    assert result.returncode == 0, result.stderr
    assert set(values) == {"core_fj", "shared_fj", "half_fj"}
    assert values["core_fj"] == pytest.approx(CORE_FALL_1, rel=1e-6)
    assert values["shared_fj"] - values["core_fj"] == pytest.approx(CLOCK_DRIVER / 16, rel=1e-6)
    assert values["half_fj"] == pytest.approx(CORE_FALL_2 / 2, rel=1e-6)


@pytest.mark.parametrize("terms, message", [
    ((*CORE, "--case", "one_fj", "1", *CORE), "before the first --case"),
    (("--case", "one_fj", "1", "--case", "two_fj", "2", *CORE), "for one_fj"),
    (("--case", "one_fj", "1", *CORE, "--index", "1"), "go without --case"),
    (("--case", "one_fj", "x", *CORE), "not a whole number"),
    (("--case", "one_fj", "1", *CORE, "--case", "one_fj", "2", *CORE), "given twice"),
    (("--case", "one_fj", "1", *CORE, "--worst", "one_fj"), "given twice"),
    (("--index", "1", *CORE, "--worst", "energy_fj"), "needs at least one --case"),
    (("--case", "one_fj", "4", *CORE, "--worst", "energy_fj"), "3 fall crossings"),
])
def test_bad_cases_fail(synthetic, terms, message):
    result = cases(synthetic, *terms)
    assert_failed(result)
    assert message in result.stderr


# Figures that cannot be made

@pytest.mark.parametrize("options, message", [
    (("--edge", "fall", "--index", 4), "3 fall crossings"),
    (("--edge", "fall", "--index", 3), "after the data"),
    (("--edge", "rise", "--index", 3), "after the data"),
    (("--edge", "fall", "--index", 0), "must be 1 or more"),
])
def test_missing_edge_fails(synthetic, options, message):
    result = energy(synthetic, "--clock", "clk", *options)
    assert_failed(result)
    assert message in result.stderr


def test_clock_that_never_crosses_fails(synthetic):
    result = energy(synthetic, "--clock", "vpwr", "--edge", "fall", "--index", 1)
    assert_failed(result)


def test_missing_vector_fails(synthetic):
    result = energy(synthetic, "--clock", "clk", "--edge", "fall", "--index", 1,
                    supplies=(("i(vddx)", "vpwr", "1"),))
    assert_failed(result)
    assert "no vector 'i(vddx)'" in result.stderr


def test_no_supply_voltage_fails(synthetic):
    result = run_script("energy.py", synthetic, "--clock", "clk", "--edge", "fall", "--index",
                        1, "--period", PERIOD, "--supply", "i(vdd)", "vpwr", "1")
    assert_failed(result)
    assert "SIGNOFF_VDD" in result.stderr


@pytest.mark.parametrize("damage", ["truncated", "garbled", "missing"])
def test_damaged_file_fails(synthetic, damage):
    content = synthetic.read_bytes()
    if damage == "truncated":
        synthetic.write_bytes(content[:len(content) * 3 // 4])
    elif damage == "garbled":
        synthetic.write_bytes(content.replace(b"No. Points:", b"No. Pints:", 1))
    else:
        synthetic.unlink()
    result = energy(synthetic, "--clock", "clk", "--edge", "fall", "--index", 1)
    assert_failed(result)


# Simulated RC charge

# The deck charges 100 fF through 10 kohm from 1.8 V for 20 ns out of 40 ns, so
# a 20 ns window opened by the rising input holds the whole charge.
RC_WINDOW = 20e-9

def test_rc_charge_energy_is_cv_squared(rc_step):
    expected = 100e-15 * 1.8 ** 2 * 1e15
    charge = energy(rc_step / "rc_step.raw", "--clock", "in", "--edge", "rise", "--index", 1,
                    supplies=(("i(vin)", "in", "1"),), period=RC_WINDOW)
    print(f"charge {measured(charge):.4g} fJ, C V^2 = {expected:.4g} fJ")
    assert measured(charge) == pytest.approx(expected, rel=0.02)

    # Check the other phase, which draws almost nothing
    discharge = energy(rc_step / "rc_step.raw", "--clock", "in", "--edge", "fall", "--index",
                       1, supplies=(("i(vin)", "in", "1"),), period=RC_WINDOW)
    assert abs(measured(discharge)) < 0.01 * expected


def test_rc_inverted_clock_moves_the_window(rc_step):
    expected = 100e-15 * 1.8 ** 2 * 1e15
    falling = energy(rc_step / "rc_step_ascii.raw", "--clock", "clkb", "--edge", "fall",
                     "--index", 2, supplies=(("vin#branch", "v(in)", "1"),), period=RC_WINDOW)
    rising = energy(rc_step / "rc_step_ascii.raw", "--clock", "clkb", "--edge", "rise",
                    "--index", 1, supplies=(("vin#branch", "v(in)", "1"),), period=RC_WINDOW)
    assert measured(falling) == pytest.approx(expected, rel=0.02)
    assert abs(measured(rising)) < 0.01 * expected
