# Two-read model bench tests

import re

import numpy as np
import pytest

from commands import ROOT, assert_failed, icarus, run_script
from conftest import CASES
from measure import access
from measure.model import devices_on, read_subcircuits, run_model
from measure.model2r import (ACCESS_OPTIONS, DECK_CAPACITANCE, REPORT, access_deck,
                             access_time, deck_figures, last_read, model_parameters, port_cases,
                             post_options, ramp_trip_point, read_parameters,
                             read_testbench_report, slower_case)
from measure.rawfile import MeasurementError
from synthetic import NANOSECOND, VDD, piecewise, toggles, uneven_grid
from test_model import V_TRIP, read_case

TWO_PORT_COLUMN = """* two-read column
.subckt bitcell2r RWLA RWLB RBLA VSA RBLB VSB VDD VSS
XMRAA RBLA RWLA rna VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nrd='0.29 / W'
XMRDA rna q VSA VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMRAB RBLB RWLB rnb VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMRDB rnb q VSB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends
.subckt precharge PRE_B KEEP_B RBL VDDB VDD VSS
XMPRE RBL PRE_B VDDB VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
.ends
.subckt column2r RWLA0 RWLB0 PRE_B RBLA VSA QA RBLB VSB QB VDDBA VDDBB VDD VSS
x0 RWLA0 RWLB0 RBLA VSA RBLB VSB VDD VSS bitcell2r
xprea PRE_B QA RBLA VDDBA VDD VSS precharge
xpreb PRE_B QB RBLB VDDBB VDD VSS precharge
.ends column2r
"""

PARAMETERS = {
    "VDD": 1.8, "T_WL_A": 0.54, "C_RBL_A": 16.8, "V_TRIP_A": 0.962, "I_READ_A": 26.4,
    "T_RESTORE_A": 0.288, "T_WL_B": 0.56, "C_RBL_B": 17.2, "V_TRIP_B": 0.95, "I_READ_B": 25.0,
    "T_RESTORE_B": 0.30, "E_READ_A": 70.25, "E_READ_B": 69.89, "E_READ_BOTH": 62.87,
    "T_QHOLD": 1.457, "T_SETUP": 2.0, "T_HOLD": 3.0,
}


# Devices on both bitlines

def test_devices_on_each_bitline_of_the_two_read_column():
    subcircuits = read_subcircuits(TWO_PORT_COLUMN)
    assert dict(devices_on(subcircuits, "RBLA", "column2r")) == {
        "@m.xcol.x0.xmraa.msky130_fd_pr__nfet_01v8[id]": 1.0,
        "@m.xcol.xprea.xmpre.msky130_fd_pr__pfet_01v8[id]": -1.0,
    }
    assert dict(devices_on(subcircuits, "rblb", "column2r")) == {
        "@m.xcol.x0.xmrab.msky130_fd_pr__nfet_01v8[id]": 1.0,
        "@m.xcol.xpreb.xmpre.msky130_fd_pr__pfet_01v8[id]": -1.0,
    }


# Options of the access measurement and the energy post command

def test_access_options_take_both_runs_of_each_port():
    arguments = access.parse_arguments(["access2r.raw", *ACCESS_OPTIONS, "--vdd", "1.8"])
    assert arguments.reads == 4 and arguments.take == "last"
    cases, reads = port_cases(ACCESS_OPTIONS)
    print(cases)
    assert reads == 4
    assert sorted(cases["a"]) == sorted(cases["b"]) == ["both", "held"]
    assert cases["a"]["both"] == ("access_a_both_ns", 0.0, 400e-9)
    assert cases["b"]["held"] == ("access_b_held_ns", 800e-9, 1200e-9)


def test_post_options_are_those_of_the_configuration():
    energy_options = post_options("energy2r", "energy.py")
    assert "--worst" in energy_options and "bitline_a_fj" not in energy_options


@pytest.mark.parametrize("text, message", [
    ('[[bench]]\nname = "access2r"\ndeck = "bench/access2r.sp"\n', "no single bench"),
    ('[[bench]]\nname = "other"\npost = "python3 measure/access.py x.raw"\n', "no single bench"),
    ('[[bench]]\nname = "access2r"\npost = "python3 measure/energy.py x.raw --clock clk"\n',
     "does not start with"),
])
def test_post_options_of_a_broken_configuration_fail(tmp_path, text, message):
    config = tmp_path / "broken.toml"
    config.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        post_options("access2r", "access.py", config)


# Figures that the access deck prints

def test_deck_figures_are_read_from_the_log(tmp_path):
    log = tmp_path / "access2r.log"
    log.write_text("c_a_both = 1.6e+01\nc_rbl_a_ff = 1.6727e+01\nc_rbl_b_ff = 1.6725e+01\n"
                   "c_rbl_ff = 1.6727e+01\nNote: Simulation executed from .control section\n")
    assert deck_figures(log, DECK_CAPACITANCE) == {
        "c_rbl_ff": 16.727, "c_rbl_a_ff": 16.727, "c_rbl_b_ff": 16.725}


@pytest.mark.parametrize("text, message", [
    ("c_rbl_a_ff = 1.6e+01\nc_rbl_b_ff = 1.6e+01\n", "holds no c_rbl_ff"),
    ("c_rbl_ff = nan(ind)\nc_rbl_a_ff = 1.6e+01\nc_rbl_b_ff = 1.6e+01\n", "garbled"),
    ("c_rbl_ff = nan\nc_rbl_a_ff = 1.6e+01\nc_rbl_b_ff = 1.6e+01\n", "c_rbl_ff is nan"),
])
def test_deck_figures_missing_or_garbled_fail(tmp_path, text, message):
    log = tmp_path / "access2r.log"
    log.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        deck_figures(log, DECK_CAPACITANCE)


@pytest.mark.parametrize("options, message", [
    (["--clock", "clk", "--reads", "4", "--take", "last", "--case", "access_a_both_ns", "qa",
      "0", "4e-7", "--case", "access_b_both_ns", "qb", "0", "4e-7"], "1 runs of reads"),
    (["--clock", "clk", "--reads", "4", "--take", "last", "--case", "access_b_both_ns", "qa",
      "0", "4e-7"], "not named for port A"),
    (["--clock", "clk", "--reads", "4", "--case", "access_a_both_ns", "qa", "0", "4e-7"],
     "last read"),
])
def test_port_cases_refuse_other_runs(options, message):
    with pytest.raises(MeasurementError, match=message):
        port_cases(options)


# Run of reads

def clock_of(cycles):
    falls = [10.0 + 20.0 * cycle for cycle in range(cycles)]
    rises = [20.0 + 20.0 * cycle for cycle in range(cycles)]
    end = 20.0 * cycles + 10.0
    grid = uneven_grid(falls + rises, end)
    return grid * NANOSECOND, piecewise(grid, toggles(VDD, falls + rises, end))


def test_last_read_of_each_run():
    time, clock = clock_of(12)
    assert last_read(time, clock, VDD, 0.0, 80e-9, 4) == 4
    assert last_read(time, clock, VDD, 80e-9, 160e-9, 4) == 8
    assert last_read(time, clock, VDD, 160e-9, 250e-9, 4) == 12


def test_last_read_of_a_short_run_fails():
    time, clock = clock_of(10)
    with pytest.raises(MeasurementError, match="falls 2 times"):
        last_read(time, clock, VDD, 160e-9, 240e-9, 4)


# Trip point on a ramp

def ramp_case(trip, header_on=5.0, start=10.0, end=10010.0, low=0.3, initial_q=0.0):
    """Forced bitline and restore output of a ramp from VDD to low, Q rising at trip."""
    crossing = start + (VDD - trip) / (VDD - low) * (end - start)
    ramp_points = [(0.0, VDD), (start, VDD), (end, low)]
    q_points = [(0.0, initial_q), (header_on, initial_q), (header_on + 0.1, 0.0),
                (crossing - 1.0, 0.0), (crossing + 1.0, VDD), (end, VDD)]
    grid = uneven_grid([time for time, _ in ramp_points + q_points], end, count=3000)
    return grid * NANOSECOND, piecewise(grid, ramp_points), piecewise(grid, q_points)


@pytest.mark.parametrize("trip", [0.81, 0.962, 1.05])
def test_trip_point_of_a_ramp(trip):
    time, ramp, output = ramp_case(trip)
    assert ramp_trip_point(time, ramp, output, VDD) == pytest.approx(trip, abs=1e-4)


def test_trip_point_with_the_output_high_before_the_ramp_fails():
    time, ramp, output = ramp_case(0.962, header_on=20.0, initial_q=VDD)
    with pytest.raises(MeasurementError, match="high before the ramp"):
        ramp_trip_point(time, ramp, output, VDD)


def test_trip_point_of_an_output_that_never_rises_fails():
    time, ramp, _ = ramp_case(0.962)
    with pytest.raises(MeasurementError, match="does not rise"):
        ramp_trip_point(time, ramp, np.zeros(time.size), VDD)


def test_trip_point_of_a_rising_ramp_fails():
    time, ramp, output = ramp_case(0.962)
    with pytest.raises(MeasurementError, match="does not ramp down"):
        ramp_trip_point(time, VDD - ramp, output, VDD)


# Parameters of one read and the choice of case

def test_parameters_of_the_fourth_read():
    currents = [10e-6, 30e-6, 15e-6, 20e-6]
    capacitances = [12e-15, 18e-15, 16e-15, 15e-15]
    time, signals = read_case(currents, capacitances, [0.4, 0.1, 0.3, 0.25], wordline_delay=0.6)
    values = read_parameters(time, signals, VDD, V_TRIP, 4)
    print(values)
    assert values["t_wl_ns"] == pytest.approx(0.6, rel=1e-3)
    assert values["c_rbl_ff"] == pytest.approx(15.0, rel=1e-3)
    assert values["i_read_ua"] == pytest.approx(20.0, rel=1e-3)
    assert values["t_restore_ns"] == pytest.approx(0.25, rel=1e-3)
    assert values["v_trip_v"] == V_TRIP
    assert access_time(values, VDD) == pytest.approx(0.6 + 15.0 * (VDD - V_TRIP) / 20.0 + 0.25,
                                                     rel=1e-3)


def test_parameters_of_a_read_that_never_trips_fail():
    time, signals = read_case([20e-6] * 4, [15e-15] * 4, [0.25] * 4, v_low=1.1)
    with pytest.raises(MeasurementError, match="never fell through the trip point"):
        read_parameters(time, signals, VDD, V_TRIP, 4)


def parameter_set(t_wl, c_rbl, i_read, t_restore, v_trip=0.96):
    return {"t_wl_ns": t_wl, "c_rbl_ff": c_rbl, "i_read_ua": i_read, "v_trip_v": v_trip,
            "t_restore_ns": t_restore}


@pytest.mark.parametrize("both, held, slower", [
    (parameter_set(0.54, 15.1, 27.3, 0.29), parameter_set(0.54, 16.8, 26.4, 0.29), "held"),
    (parameter_set(0.54, 16.8, 20.0, 0.29), parameter_set(0.54, 16.8, 26.4, 0.29), "both"),
    (parameter_set(0.60, 15.0, 26.4, 0.29), parameter_set(0.54, 15.5, 26.4, 0.29), "both"),
])
def test_slower_case_follows_the_equation(both, held, slower):
    assert slower_case({"both": both, "held": held}, VDD) == slower


# Model parameters and the testbench

def test_model_parameters_are_every_macro_of_the_testbench():
    chosen = {port: {**parameter_set(0.54, 16.8, 26.4, 0.29), "case": "held"}
              for port in ("a", "b")}
    parameters = model_parameters(1.8, chosen, {"a": 70.0, "b": 69.9, "both": 62.9}, 1.46)
    macros = set(re.findall(r"`([A-Z_]+)", (ROOT / "bench" / "model2r_tb.sv").read_text()))
    assert macros == set(parameters) == set(PARAMETERS)


def test_access_deck_saves_the_bitline_devices(tmp_path):
    devices = {"a": [("@m.xcol.x0.xmraa.msky130_fd_pr__nfet_01v8[id]", 1.0)],
               "b": [("@m.xcol.x0.xmrab.msky130_fd_pr__nfet_01v8[id]", 1.0)]}
    deck = access_deck("/h/header.spice", "/n/cells.spice", tmp_path, False, devices)
    lines = deck.read_text().splitlines()
    control = lines.index(".control")
    assert lines[control - 1] == ".include rbl_devices.spice"
    assert lines[control - 2] == ".save rbla rblb i(vbitline_a) i(vbitline_b)"
    written = [index for index, line in enumerate(lines) if line.startswith("write access2r.raw")]
    assert lines[written[0] + 1] == "write model2r_access.raw"
    saved = (tmp_path / "rbl_devices.spice").read_text().splitlines()
    assert saved == [f".save {vector}" for port in "ab" for vector, _ in devices[port]]


def test_access_deck_without_its_write_line_fails(tmp_path):
    source = tmp_path / "deck.sp"
    source.write_text("* deck\n.control\nrun\n.endc\n.end\n")
    with pytest.raises(MeasurementError, match="no single .control block and write line"):
        access_deck("/h/header.spice", "/n/cells.spice", tmp_path, False, {"a": [], "b": []},
                    source)


def test_testbench_report():
    text = "".join(f"{name} = {value}\n" for name, value in zip(REPORT, [1.3, 1.4, 70, 69, 63]))
    report = read_testbench_report("read 1\n" + text + "errors = 0\n")
    assert report == {"model_access_a_ns": 1.3, "model_access_b_ns": 1.4,
                      "model_energy_a_fj": 70.0, "model_energy_b_fj": 69.0,
                      "model_energy_both_fj": 63.0}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("model_energy_both_fj = 63\n", ""), "no model_energy_both_fj"),
    (lambda text: text.replace("model_access_b_ns = 1.4", "model_access_b_ns = 1.4x"),
     "garbled"),
    (lambda text: text.replace("errors = 0", "errors = 3"), "3 errors"),
    (lambda text: text.replace("errors = 0\n", ""), "no errors"),
    (lambda text: "", "no model_access_a_ns"),
])
def test_broken_testbench_report_fails(change, message):
    text = "".join(f"{name} = {value}\n" for name, value in zip(REPORT, [1.3, 1.4, 70, 69, 63]))
    with pytest.raises(MeasurementError, match=message):
        read_testbench_report(change(text + "errors = 0\n"))


# The model in Icarus

def test_model_against_its_equations(tmp_path):
    defines = [f"-D{name}={value}" for name, value in PARAMETERS.items()]
    result = icarus(tmp_path, [ROOT / "model" / "lisrf2r.sv", ROOT / "bench" / "model2r_tb.sv"],
                    defines)
    assert result.returncode == 0
    report = read_testbench_report(result.stdout)
    for port in ("A", "B"):
        expected = (PARAMETERS[f"T_WL_{port}"] + PARAMETERS[f"C_RBL_{port}"]
                    * (PARAMETERS["VDD"] - PARAMETERS[f"V_TRIP_{port}"])
                    / PARAMETERS[f"I_READ_{port}"] + PARAMETERS[f"T_RESTORE_{port}"])
        assert report[f"model_access_{port.lower()}_ns"] == pytest.approx(expected, abs=1e-3)
    assert report["model_energy_a_fj"] == pytest.approx(PARAMETERS["E_READ_A"])
    assert report["model_energy_b_fj"] == pytest.approx(PARAMETERS["E_READ_B"])
    assert report["model_energy_both_fj"] == pytest.approx(PARAMETERS["E_READ_BOTH"])


def test_testbench_without_a_parameter_does_not_compile(tmp_path):
    defines = [f"-D{name}={value}" for name, value in PARAMETERS.items() if name != "I_READ_B"]
    result = icarus(tmp_path, [ROOT / "model" / "lisrf2r.sv", ROOT / "bench" / "model2r_tb.sv"],
                    defines)
    assert result.returncode != 0


def test_model_bench_refuses_a_missing_macro(tmp_path):
    parameters = {name: value for name, value in PARAMETERS.items() if name != "E_READ_BOTH"}
    with pytest.raises(MeasurementError, match="iverilog failed"):
        run_model(tmp_path, parameters, ("model/lisrf2r.sv", "bench/model2r_tb.sv"),
                  read_testbench_report)


def test_input_window_spoils_the_read(tmp_path):
    result = icarus(tmp_path, [ROOT / "model" / "lisrf2r.sv", CASES / "model2r_window_tb.sv"])
    assert result.returncode == 0
    assert "errors = 0" in result.stdout.splitlines()


# The command without its inputs

def test_command_without_signoff_inputs_fails():
    result = run_script("model2r.py", "--vdd", VDD)
    assert_failed(result)
    assert "SIGNOFF_HEADER" in result.stderr


def test_command_with_a_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    result = run_script("model2r.py", environment={
        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert_failed(result)
    assert "names no file" in result.stderr


def test_command_with_a_netlist_without_the_column_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(TWO_PORT_COLUMN.replace("column2r", "column"))
    result = run_script("model2r.py", environment={
        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells),
        "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "1.8"})
    assert_failed(result)
    assert "no subcircuit column2r" in result.stderr
