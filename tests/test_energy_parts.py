# Read energy parts tests

import numpy as np
import pytest

from measure.energy_parts import meter_lines, parts
from measure.rawfile import MeasurementError
from synthetic import NANOSECOND, VDD, piecewise, toggles, triangle, uneven_grid

# The clock falls at 10, 110 and 210 ns and rises at 60, 160 and 260 ns, and the window
# runs from the second fall to 210 ns. Charges are triangles (area in fC, ns times uA):
# inside the window the precharge gives 20 fC, the keeper 1 fC, the header 10 fC and the
# inverter 3 fC, and
# a copy of each outside the window is four times larger, so a window on the wrong edge
# or in the wrong cycle changes every figure. Q rises at 115 ns and falls at 165 ns.
CLOCK_FALLS = [10.0, 110.0, 210.0]
CLOCK_RISES = [60.0, 160.0, 260.0]
END = 300.0
PULSES = {
    "precharge": [triangle(162.0, 166.0, 10e-6), triangle(62.0, 66.0, 40e-6)],
    "keeper": [triangle(112.0, 114.0, 1e-6), triangle(12.0, 14.0, 4e-6)],
    "header": [triangle(113.0, 117.0, 5e-6), triangle(13.0, 17.0, 20e-6)],
    "inverter": [triangle(165.0, 167.0, 3e-6), triangle(65.0, 67.0, 12e-6)],
    "q_load": [triangle(113.0, 117.0, 2e-6), triangle(163.0, 167.0, -2e-6)],
    "pre_meter": [triangle(160.0, 162.0, 40e-6), triangle(200.0, 202.0, -40e-6)],
    "rev_meter": [triangle(160.0, 164.0, 16e-6), triangle(190.0, 194.0, -16e-6)],
}
CELLS_CURRENT = 5e-9
HELD_CURRENT = 20e-9
Q_RISE = 115.0
Q_FALL = 165.0

# Expected figures in fJ, and the held pull-down current in nA
EXPECTED = {
    "rbl_recharge_fj": 1.8 * 20,
    "keeper_fj": 1.8 * 1,
    "restore_fj": 1.8 * 10,
    "inverter_fj": 1.8 * 3,
    "q_load_fj": 1.8 * 4,
    "restore_through_fj": 1.8 * 20e-9 * 45e-9 * 1e15,
    "cells_fj": 1.8 * 0.5,
    "pre_b_share_fj": 1.8 * 40 / 16,
    "rev_b_share_fj": 1.8 * 32 / 16,
    "held_pull_down_na": 20.0,
}


def waveforms(q_rise=Q_RISE):
    corners = [time for pulses in PULSES.values() for pulse in pulses for time, _ in pulse]
    clock_corners = toggles(VDD, sorted(CLOCK_FALLS + CLOCK_RISES), END)
    q_edges = [] if q_rise is None else [q_rise, Q_FALL]
    q_corners = toggles(0.0, q_edges, END)
    grid = uneven_grid(corners + [time for time, _ in clock_corners + q_corners], END,
                       count=2000)

    current = {name: sum(piecewise(grid, pulse) for pulse in pulses)
               for name, pulses in PULSES.items()}
    held = np.where((grid > Q_RISE - 0.1) & (grid < 160.0), HELD_CURRENT, 0.0)
    supply = np.full_like(grid, VDD)
    vectors = {
        "clk": piecewise(grid, clock_corners),
        "q": piecewise(grid, q_corners),
        "rbl": VDD - 1.4 * piecewise(grid, q_corners) / VDD,
        "vdd_bitline": supply, "vdd_column": supply, "vdd_clock": supply,
        "i(vbitline)": -(current["precharge"] + current["keeper"]),
        "i(vcolumn)": -(current["header"] + current["inverter"] + CELLS_CURRENT),
        "i(vpre_meter)": current["pre_meter"],
        "i(vrev_meter)": current["rev_meter"],
        "precharge": current["precharge"],
        "keeper": current["keeper"],
        "header": current["header"],
        "inverter": current["inverter"],
        "pull_down": held,
        "q_load": current["q_load"],
    }
    print(f"\nsynthetic waveforms on {grid.size} uneven points")
    return grid * NANOSECOND, vectors


def test_known_parts():
    time, vectors = waveforms()
    values = dict(parts(time, vectors, VDD))
    for name, expected in EXPECTED.items():
        assert values[name] == pytest.approx(expected, rel=1e-3), name
    assert values["bitline_rest_fj"] == pytest.approx(0.0, abs=1e-3)
    assert values["restore_rest_fj"] == pytest.approx(
        EXPECTED["restore_fj"] - EXPECTED["q_load_fj"] - EXPECTED["restore_through_fj"], rel=1e-3)
    assert values["energy_fj"] == pytest.approx(
        1.8 * (21 + 10 + 3 + 0.5) + EXPECTED["pre_b_share_fj"] + EXPECTED["rev_b_share_fj"], rel=1e-3)
    assert values["v_low"] == pytest.approx(VDD - 1.4, abs=1e-6)


def test_supply_and_device_swapped_change_the_split():
    time, vectors = waveforms()
    vectors["precharge"], vectors["keeper"] = vectors["keeper"], vectors["precharge"]
    values = dict(parts(time, vectors, VDD))
    assert values["rbl_recharge_fj"] == pytest.approx(EXPECTED["keeper_fj"], rel=1e-3)
    assert values["keeper_fj"] == pytest.approx(EXPECTED["rbl_recharge_fj"], rel=1e-3)


def test_inverted_clock_moves_the_window():
    time, vectors = waveforms()
    vectors["clk"] = VDD - vectors["clk"]
    with pytest.raises(MeasurementError):
        parts(time, vectors, VDD)


def test_window_without_a_read_of_one_fails():
    time, vectors = waveforms(q_rise=None)
    with pytest.raises(MeasurementError, match="no read of a 1"):
        parts(time, vectors, VDD)


def test_missing_vector_fails():
    time, vectors = waveforms()
    del vectors["keeper"]
    with pytest.raises(KeyError):
        parts(time, vectors, VDD)


# Meters in the cell netlist

NETLIST = """* cells
.subckt precharge PRE_B KEEP_B RBL VDDB VDD VSS
XMPRE RBL PRE_B VDDB VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nrd='0.29 / W'
XMKS RBL KEEP_B kn VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
XMKL kn kn VDDB VDD sky130_fd_pr__pfet_01v8 l=0.3 w=0.42
.ends
.subckt sense_restore RBL REV_B Q Q_B FOOT VDD VSS
XMH h REV_B VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84
XMP Q RBL h VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.5
XMN Q RBL down VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XMIP Q_B Q VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
.ends
"""


def test_meters_go_in_series():
    text, vectors = meter_lines(NETLIST)
    print(text)
    lines = text.splitlines()
    assert "vmeter_precharge VDDB vddb_precharge_meter 0" in lines
    assert "vmeter_keeper VDDB vddb_keeper_meter 0" in lines
    assert "vmeter_header VDD vdd_header_meter 0" in lines
    assert "vmeter_pull_down down_pull_down_meter down 0" in lines
    assert "vmeter_q q_sense_restore_meter Q 0" in lines
    assert any(line.startswith("XMN q_sense_restore_meter RBL down_pull_down_meter VSS")
               for line in lines)
    assert any(line.startswith("XMP q_sense_restore_meter RBL h VDD") for line in lines)
    assert "XMIP Q_B Q vdd_inverter_meter VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42" in lines
    assert vectors["precharge"] == "v.xcol.xpre.vmeter_precharge#branch"
    assert vectors["q_load"] == "v.xcol.xsense.vmeter_q#branch"
    assert "vmeter_inverter VDD vdd_inverter_meter 0" in lines
    assert set(vectors) == {"precharge", "keeper", "header", "inverter", "pull_down", "q_load"}


def test_meter_on_a_missing_device_fails():
    with pytest.raises(MeasurementError, match="no device xmkl"):
        meter_lines(NETLIST.replace("XMKL", "XMKX"))


def test_meter_on_the_wrong_net_fails():
    with pytest.raises(MeasurementError, match="has no vddb"):
        meter_lines(NETLIST.replace("XMPRE RBL PRE_B VDDB", "XMPRE RBL PRE_B VDD"))
