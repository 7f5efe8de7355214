#!/usr/bin/env python3
# Read energy of the schematic column in parts

import argparse
import re
import sys
from pathlib import Path

import numpy as np

# Put the project root on the path when run as a script
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import cli, energy
from measure.model import (ROOT, column_is_flat, prepare_deck, progress, read_subcircuits,
                           run_ngspice, signoff_inputs)
from measure.rawfile import MeasurementError, read_raw
from measure.waveform import check_time, crossings, cumulative, integrate

# Ammeters put into the schematic cells: the meter's name, its cell, the device, which of its
# nodes (drain 1, source 3) the meter goes in, and the net the meter joins it to
METERS = [
    ("precharge", "precharge", "xmpre", 3, "vddb"),
    ("keeper", "precharge", "xmkl", 3, "vddb"),
    ("header", "sense_restore", "xmh", 3, "vdd"),
    ("inverter", "sense_restore", "xmip", 3, "vdd"),
    ("pull_down", "sense_restore", "xmn", 3, "down"),
    ("q_load_up", "sense_restore", "xmp", 1, "q"),
    ("q_load_down", "sense_restore", "xmn", 1, "q"),
]

# Nets that a device's current flows into
SINKS = ("vss", "down")

# Where each cell sits in the column
INSTANCES = {"precharge": "xpre", "sense_restore": "xsense"}

# The energy bench's window and shares
WINDOW = {"edge": "fall", "index": 2, "period": 100e-9}
SHARE = 1 / 16


def meter_lines(text):
    """The cell netlist with ammeters, and the branch vector of each meter.

    A meter on a supply runs from the supply into the device and one on VSS or on the
    pull-down's source node from the device into that net, so each current is positive in the
    device's normal direction. One meter joins Q to the node that the restore's two drains now
    share, so its current is the restore's output current.
    """
    lines = text.splitlines()
    vectors = {}
    inner_q = {}
    for name, cell, device, position, net in METERS:
        inside = False
        placed = False
        for index, line in enumerate(lines):
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt" and len(words) > 1:
                inside = words[1].lower() == cell
                continue
            if words[0].lower() == ".ends":
                inside = False
                continue
            if not inside or words[0].lower() != device:
                continue
            if len(words) < 6 or words[position].lower() != net:
                raise MeasurementError(f"{cell}.{device} has no {net} at node {position}")
            if net == "q":
                node = inner_q.setdefault(cell, f"{net}_{cell}_meter")
                if name == "q_load_up":
                    lines.insert(index + 1, f"vmeter_q {node} {words[position]} 0")
                    vectors["q_load"] = f"v.xcol.{INSTANCES[cell]}.vmeter_q#branch"
            else:
                node = f"{net}_{name}_meter"
                ends = (node, words[position]) if net in SINKS else (words[position], node)
                lines.insert(index + 1, f"vmeter_{name} {ends[0]} {ends[1]} 0")
                vectors[name] = f"v.xcol.{INSTANCES[cell]}.vmeter_{name}#branch"
            words[position] = node
            lines[index] = " ".join(words)
            placed = True
            break
        if not placed:
            raise MeasurementError(f"no device {device} in subcircuit {cell} of the cell netlist")
    return "\n".join(lines) + "\n", vectors


def add_probes(deck, vectors):
    """Save and write the probe vectors beside the bench's own."""
    text = deck.read_text()
    extra = " ".join(vectors)
    text, saves = re.subn(r"^(save .*)$", lambda match: f"{match.group(1)} {extra}", text,
                          flags=re.MULTILINE)
    text, writes = re.subn(r"^(write energy\.raw .*)$", lambda match: f"{match.group(1)} {extra}",
                           text, flags=re.MULTILINE)
    if saves != 1 or writes != 1:
        raise MeasurementError(f"{deck.name} needs one save line and one write line, "
                               f"found {saves} and {writes}")
    deck.write_text(text)


def repeat_parameters(deck, header):
    """Repeat the header's parameters at the end, where they override the deck's own defaults."""
    parameters = [line for line in Path(header).read_text().splitlines()
                  if line.lower().startswith(".param ")]
    text, count = re.subn(r"^\.end\s*$", lambda match: "\n".join(parameters + [".end"]),
                          deck.read_text(), flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise MeasurementError(f"{deck.name} has {count} .end lines, not one")
    deck.write_text(text)


def parts(time, vectors, vdd):
    """Energy of each part over the energy bench's window, in femtojoules."""
    start = energy.window_start(time, vectors["clk"], vdd / 2, WINDOW["edge"], WINDOW["index"])
    end = energy.window_end(time, start, WINDOW["period"])

    def drawn(supply, current):
        return integrate(time, vectors[supply] * current, start, end)

    def supplied(source, supply):
        return energy.supply_energy(time, vectors[source], vectors[supply], start, end)

    # Split the bitline supply
    bitline = supplied("i(vbitline)", "vdd_bitline")
    recharge = drawn("vdd_bitline", vectors["precharge"])
    keeper = drawn("vdd_bitline", vectors["keeper"])

    # Split the column supply: the restore, Q's load, the cells
    column = supplied("i(vcolumn)", "vdd_column")
    restore = drawn("vdd_column", vectors["header"])
    inverter = drawn("vdd_column", vectors["inverter"])
    supply = integrate(time, vectors["vdd_column"], start, end) / (end - start)
    charge = cumulative(time, vectors["q_load"], start, end)
    q_load = supply * float(np.max(charge) - np.min(charge))

    # Take the pull-down's current while the pull-up holds Q high, to the end of evaluation
    rises = crossings(time, vectors["q"], vdd / 2, "rise")
    rises = rises[(rises > start) & (rises < end)]
    if not rises.size:
        raise MeasurementError("Q does not rise in the window, so it holds no read of a 1")
    clock_rises = crossings(time, vectors["clk"], vdd / 2, "rise")
    clock_rises = clock_rises[(clock_rises > rises[0]) & (clock_rises < end)]
    if not clock_rises.size:
        raise MeasurementError("the clock does not rise after Q in the window")
    held = integrate(time, vectors["pull_down"], rises[0], clock_rises[0])
    through = supply * held

    # Share the clock driver's PRE_B and REV_B charge
    pre_b = SHARE * energy.charging_energy(time, vectors["i(vpre_meter)"], vectors["vdd_clock"],
                                           start, end)
    rev_b = SHARE * energy.charging_energy(time, vectors["i(vrev_meter)"], vectors["vdd_clock"],
                                           start, end)

    inside = (time >= start) & (time <= end)
    figures = [
        ("rbl_recharge_fj", recharge),
        ("keeper_fj", keeper),
        ("bitline_rest_fj", bitline - recharge - keeper),
        ("restore_fj", restore),
        ("q_load_fj", q_load),
        ("restore_through_fj", through),
        ("restore_rest_fj", restore - q_load - through),
        ("inverter_fj", inverter),
        ("cells_fj", column - restore - inverter),
        ("pre_b_share_fj", pre_b),
        ("rev_b_share_fj", rev_b),
        ("bitline_fj", bitline),
        ("energy_fj", bitline + column + pre_b + rev_b),
    ]
    return [(name, value * 1e15) for name, value in figures] + [
        ("v_low", float(np.min(vectors["rbl"][inside]))),
        ("held_pull_down_na", held / (clock_rises[0] - rises[0]) * 1e9),
    ]


def measure(arguments):
    header, netlist, folder = signoff_inputs()
    vdd = cli.supply_voltage(arguments.vdd)
    folder.mkdir(parents=True, exist_ok=True)

    # Put ammeters into the schematic column
    text = Path(netlist).read_text()
    if column_is_flat(read_subcircuits(text)):
        raise MeasurementError("the column is extracted and flat, so its devices cannot be "
                               "metered; run with --schematic")
    metered, meters = meter_lines(text)
    metered_netlist = folder / "cells_metered.spice"
    metered_netlist.write_text(metered)
    progress("meters " + " ".join(meters.values()))

    # Run the energy bench with the meters
    deck = prepare_deck(ROOT / "bench" / "energy.sp", folder, header, metered_netlist, False)
    add_probes(deck, ["rbl", "q", *meters.values()])
    repeat_parameters(deck, header)
    run_ngspice(deck, ["energy.raw"])

    plot = read_raw(folder / "energy.raw", "transient")
    time = check_time(plot.scale)
    names = ["clk", "rbl", "q", "vdd_bitline", "vdd_column", "vdd_clock", "i(vbitline)",
             "i(vcolumn)", "i(vpre_meter)", "i(vrev_meter)"]
    vectors = {name: plot.vector(name) for name in names}
    vectors.update({part: plot.vector(vector) for part, vector in meters.items()})
    return parts(time, vectors, vdd)


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="energy_parts.py",
        description="Run the energy bench on the schematic column with device probes and "
                    "split the read energy into its parts.")
    parser.add_argument("--vdd", type=float, help="supply (default $SIGNOFF_VDD)")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    return cli.run("energy_parts.py", measure, arguments)


if __name__ == "__main__":
    sys.exit(main())
