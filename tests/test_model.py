# Model bench measurement tests

import numpy as np
import pytest

from commands import ROOT, assert_failed, icarus, run_script
from conftest import CASES
from measure.model import (access_error_pct, column_is_flat, column_read, devices_on,
                           prepare_deck, read_subcircuits, read_testbench_report, run_model,
                           trip_point, wordline_delay)
from measure.rawfile import MeasurementError
from synthetic import NANOSECOND, VDD, piecewise, toggles, uneven_grid

# Cycle k has the clock falling at 10 + 20k ns and rising at 20 + 20k ns
CYCLES = 4
FALLS = [10.0 + 20.0 * cycle for cycle in range(CYCLES)]
RISES = [20.0 + 20.0 * cycle for cycle in range(CYCLES)]
END = 20.0 * CYCLES + 10.0
V_TRIP = 0.9

FLAT_COLUMN = """* flat column
.subckt column RWL15 PRE_B RBL VS Q VDD VSS
X0 x15_rn RWL15 RBL VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 RBL RWL14 x14_rn VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X2 VDD PRE_B RBL VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X3 xsense_h RBL Q VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=0.35
X4 VS VS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.5
C0 RBL VSS 1f
.ends
"""

HIERARCHICAL_COLUMN = """* hierarchical column
.subckt bitcell RWL RBL VS VDD VSS
XMR RBL RWL rn VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1 as=0.1 pd=1 ps=1
+ sa=0 sb=0 sd=0 mult=1 m=1
XMS rn q VS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1 as=0.1 pd=1 ps=1
.ends
.subckt precharge PRE_B KEEP_B RBL VDD VSS
XMPRE RBL PRE_B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1 as=0.1 pd=1 ps=1
+ nrd='0.29 / W' nrs='0.29 / W'
XMKS RBL KEEP_B kn VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1 as=0.1 pd=1 ps=1
.ends
.subckt column RWL0 RWL1 PRE_B RBL VS Q VDD VSS
x0 RWL0 RBL VS VDD VSS bitcell
x1 RWL1 RBL VS VDD VSS bitcell
xpre PRE_B Q RBL VDD VSS precharge
.ends column
"""


# Netlist of the cells

def test_devices_on_the_flat_bitline():
    subcircuits = read_subcircuits(FLAT_COLUMN)
    assert column_is_flat(subcircuits)
    found = dict(devices_on(subcircuits, "RBL"))
    assert found == {
        "@m.xcol.x0.msky130_fd_pr__nfet_01v8[id]": 1.0,
        "@m.xcol.x1.msky130_fd_pr__nfet_01v8[id]": 1.0,
        "@m.xcol.x2.msky130_fd_pr__pfet_01v8[id]": -1.0,
    }


def test_devices_on_the_hierarchical_bitline():
    subcircuits = read_subcircuits(HIERARCHICAL_COLUMN)
    assert not column_is_flat(subcircuits)
    found = dict(devices_on(subcircuits, "rbl"))
    assert found == {
        "@m.xcol.x0.xmr.msky130_fd_pr__nfet_01v8[id]": 1.0,
        "@m.xcol.x1.xmr.msky130_fd_pr__nfet_01v8[id]": 1.0,
        "@m.xcol.xpre.xmpre.msky130_fd_pr__pfet_01v8[id]": -1.0,
        "@m.xcol.xpre.xmks.msky130_fd_pr__pfet_01v8[id]": -1.0,
    }


@pytest.mark.parametrize("text, message", [
    (FLAT_COLUMN.replace(".ends", ""), "no .ends"),
    (FLAT_COLUMN.replace("column", "array"), "no subcircuit column"),
    (FLAT_COLUMN.replace(" RBL VS", " BL VS"), "no port RBL"),
])
def test_broken_netlist_fails(text, message):
    with pytest.raises(MeasurementError, match=message):
        devices_on(read_subcircuits(text), "RBL")


def test_deck_takes_the_header_and_flat_probe_names(tmp_path):
    deck = tmp_path / "source" / "deck.sp"
    deck.parent.mkdir()
    deck.write_text("* title\n.include $ROOT/netlist/loads.spice\n"
                    ".ic v(xcol.x15.q)={vdd} v(xcol.x15.qb)=0\n.end\n")
    flat = prepare_deck(deck, tmp_path, "/h/header.spice", "/n/cells.spice", True).read_text()
    lines = flat.splitlines()
    assert lines[:3] == ["* title", ".include /h/header.spice", ".include /n/cells.spice"]
    assert "$ROOT" not in flat and "/netlist/loads.spice" in flat
    assert ".ic v(xcol.x15_q)={vdd} v(xcol.x15_qb)=0" in lines
    kept = prepare_deck(deck, tmp_path, "/h/header.spice", "/n/cells.spice", False).read_text()
    assert ".ic v(xcol.x15.q)={vdd} v(xcol.x15.qb)=0" in kept.splitlines()


# Wordline delay

def wordline_waveforms(delays, inverted=False):
    clock_points = toggles(0.0 if inverted else VDD, FALLS + RISES, END)
    wordline_edges = []
    for fall, rise, delay in zip(FALLS, RISES, delays):
        wordline_edges += [fall + delay, rise + 0.3]
    wordline_points = toggles(0.0, wordline_edges, END)
    grid = uneven_grid([time for time, _ in clock_points + wordline_points], END)
    return grid * NANOSECOND, piecewise(grid, clock_points), piecewise(grid, wordline_points)


@pytest.mark.parametrize("delays", [[0.4, 0.5, 0.6, 0.9], [0.9, 0.6, 0.5, 0.4]])
def test_wordline_delay_is_that_of_the_fourth_read(delays):
    time, clock, wordline = wordline_waveforms(delays)
    delay = wordline_delay(time, clock, wordline, VDD)
    assert delay / NANOSECOND == pytest.approx(delays[3], rel=1e-6)


def test_wordline_delay_with_the_clock_inverted_fails():
    time, clock, wordline = wordline_waveforms([0.4, 0.5, 0.6, 0.9], inverted=True)
    with pytest.raises(MeasurementError, match="never ris"):
        wordline_delay(time, clock, wordline, VDD)


def test_wordline_delay_needs_four_reads():
    time, clock, wordline = wordline_waveforms([0.4, 0.5, 0.6, 0.9])
    cut = time < RISES[2] * NANOSECOND
    with pytest.raises(MeasurementError, match="falls 3 times"):
        wordline_delay(time[cut], clock[cut], wordline[cut], VDD)


# Trip point

def test_trip_point_of_a_known_transfer():
    sweep = np.linspace(VDD, 0.0, 1801)
    output = VDD / (1.0 + np.exp((sweep - 0.94) / 0.03))
    assert trip_point(sweep, output, VDD) == pytest.approx(0.94, abs=1e-4)


def test_trip_point_of_an_output_that_never_rises_fails():
    sweep = np.linspace(VDD, 0.0, 181)
    with pytest.raises(MeasurementError, match="does not rise"):
        trip_point(sweep, np.zeros(sweep.size), VDD)


def test_trip_point_of_an_upward_sweep_fails():
    sweep = np.linspace(0.0, VDD, 181)
    output = VDD / (1.0 + np.exp((sweep - 0.94) / 0.03))
    with pytest.raises(MeasurementError, match="does not fall from VDD"):
        trip_point(sweep, output, VDD)


# Column read

def read_case(currents, capacitances, restores, v_low=0.35, leakage=0.1e-6, wordline_delay=0.5):
    """Clock, wordline, bitline, data and currents of four reads with exactly known figures.

    Read k pulls the bitline down by a steady net current currents[k] from capacitance
    capacitances[k] from the wordline rise to v_low, and the data rises restores[k] after
    the trip point. Precharge draws capacitances[k] times the swing on top of a standing
    leakage.
    """
    clock = toggles(VDD, FALLS + RISES, END)
    wordline_edges, data_edges = [], []
    bitline = [(0.0, VDD)]
    net = [(0.0, 0.0)]
    supply = [(0.0, 0.0)]
    for fall, rise, current, capacitance, restore in zip(FALLS, RISES, currents, capacitances,
                                                          restores):
        slope = current / capacitance * NANOSECOND
        start = fall + wordline_delay
        tripped = start + (VDD - V_TRIP) / slope
        bottom = start + (VDD - v_low) / slope
        wordline_edges += [start, rise + 0.3]
        data_edges += [tripped + restore, rise + 0.5]
        bitline += [(start, VDD), (bottom, v_low), (rise + 0.3, v_low), (rise + 1.3, VDD)]
        net += [(start - 1e-6, 0.0), (start, current), (bottom, current), (bottom + 1e-6, 0.0)]
        peak = 2.0 * capacitance * (VDD - v_low) / NANOSECOND
        supply += [(rise + 0.3, 0.0), (rise + 0.8, -peak), (rise + 1.3, 0.0)]
    bitline.append((END, VDD))
    net.append((END, 0.0))
    supply.append((END, 0.0))
    wordline = toggles(0.0, wordline_edges, END, ramp=0.02)
    data = toggles(0.0, data_edges, END, ramp=0.02)

    corners = [time for points in (clock, wordline, data, bitline, net, supply)
               for time, _ in points]
    grid = uneven_grid(corners, END, count=4000)
    signals = {
        "clock": piecewise(grid, clock), "wordline": piecewise(grid, wordline),
        "bitline": piecewise(grid, bitline), "data": piecewise(grid, data),
        "net_current": piecewise(grid, net),
        "supply_current": piecewise(grid, supply) - leakage,
    }
    return grid * NANOSECOND, signals


@pytest.mark.parametrize("order", [1, -1])
def test_column_figures_are_those_of_the_fourth_read(order):
    currents = [10e-6, 30e-6, 15e-6, 20e-6][::order]
    capacitances = [12e-15, 18e-15, 16e-15, 15e-15][::order]
    restores = [0.4, 0.1, 0.3, 0.25][::order]
    time, signals = read_case(currents, capacitances, restores)
    figures = column_read(time, signals, VDD, V_TRIP)
    print({name: f"{value:.4g}" for name, value in figures.items()})
    assert figures["i_read"] == pytest.approx(currents[3], rel=1e-3)
    assert figures["c_rbl"] == pytest.approx(capacitances[3], rel=1e-3)
    assert figures["t_restore"] / NANOSECOND == pytest.approx(restores[3], rel=1e-3)
    assert figures["v_low"] == pytest.approx(0.35, rel=1e-6)
    assert figures["t_evaluate"] / NANOSECOND == pytest.approx(
        (VDD - V_TRIP) * capacitances[3] / currents[3] / NANOSECOND, rel=1e-3)


def test_column_capacitance_leaves_out_the_leakage():
    time, signals = read_case([20e-6] * 4, [15e-15] * 4, [0.25] * 4, leakage=2e-6)
    assert column_read(time, signals, VDD, V_TRIP)["c_rbl"] == pytest.approx(15e-15, rel=1e-3)


def test_bitline_that_stalls_above_the_trip_point_fails():
    time, signals = read_case([20e-6] * 4, [15e-15] * 4, [0.25] * 4, v_low=1.1)
    with pytest.raises(MeasurementError, match="never fell through the trip point"):
        column_read(time, signals, VDD, V_TRIP)


def test_reversed_bitline_current_fails():
    time, signals = read_case([20e-6] * 4, [15e-15] * 4, [0.25] * 4)
    signals["net_current"] = -signals["net_current"]
    with pytest.raises(MeasurementError, match="not a discharge"):
        column_read(time, signals, VDD, V_TRIP)


def test_column_read_with_the_clock_inverted_fails():
    time, signals = read_case([20e-6] * 4, [15e-15] * 4, [0.25] * 4)
    signals["clock"] = VDD - signals["clock"]
    with pytest.raises(MeasurementError):
        column_read(time, signals, VDD, V_TRIP)


# Comparison and the testbench's report

@pytest.mark.parametrize("model, transistor", [(1.1, 1.0), (0.9, 1.0)])
def test_access_error_is_absolute(model, transistor):
    assert access_error_pct(model, transistor) == pytest.approx(10.0, rel=1e-9)


def test_access_error_against_no_transistor_figure_fails():
    with pytest.raises(MeasurementError):
        access_error_pct(1.0, 0.0)


def test_testbench_report():
    text = ("read 1: Q rose 1.2 ns after CLK fell\nmodel_access_ns = 1.205000\n"
            "model_energy_fj = 68.589300\nerrors = 0\n")
    assert read_testbench_report(text) == (pytest.approx(1.205), pytest.approx(68.5893))


@pytest.mark.parametrize("text, message", [
    ("model_access_ns = 1.2\nerrors = 0\n", "no model_energy_fj"),
    ("model_access_ns = 1.2\nmodel_energy_fj = 68.6\nerrors = 2\n", "2 errors"),
    ("model_access_ns = 1.2\nmodel_energy_fj = x68\nerrors = 0\n", "garbled"),
    ("", "no model_access_ns"),
])
def test_broken_testbench_report_fails(text, message):
    with pytest.raises(MeasurementError, match=message):
        read_testbench_report(text)


def test_model_run_refuses_an_undefined_macro(tmp_path):
    parameters = {"VDD": 1.8, "C_RBL": 14.1, "V_TRIP": 0.96, "I_READ": 30.7, "T_RESTORE": 0.32,
                  "E_READ": 68.3, "T_QHOLD": 1.43}
    with pytest.raises(MeasurementError, match="not defined"):
        run_model(tmp_path, parameters)


# The command without its inputs

def test_command_without_signoff_inputs_fails():
    result = run_script("model.py", "--vdd", VDD)
    assert_failed(result)
    assert "SIGNOFF_HEADER" in result.stderr


def test_command_with_a_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    result = run_script("model.py", environment={
        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert_failed(result)
    assert "names no file" in result.stderr


# Input window

def test_input_window_spoils_the_read(tmp_path):
    result = icarus(tmp_path, [ROOT / "model" / "lisrf.sv", CASES / "model_window_tb.sv"])
    assert result.returncode == 0
    assert "errors = 0" in result.stdout.splitlines()
