#!/usr/bin/env python3
# Supply energy over one clock period

import argparse
import math
import sys
from pathlib import Path

import numpy as np

# Put the project root on the path when run as a script
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import cli
from measure.rawfile import MeasurementError
from measure.waveform import crossings, cumulative, integrate


def window_start(time, clock, level, edge, index):
    """Time of the index-th (1-based) crossing of level in the given direction."""
    if index < 1:
        raise MeasurementError(f"edge index {index} must be 1 or more")
    edges = crossings(time, clock, level, edge)
    if edges.size < index:
        raise MeasurementError(f"the clock has {edges.size} {edge} crossings of {level:.4g} V, "
                               f"the window needs crossing {index}")
    return float(edges[index - 1])


def window_end(time, start, period):
    end = start + period

    # Accept a window that overruns the data by rounding only, because a deck
    # that stops exactly one period after the edge lands there.
    if end > time[-1]:
        if end - time[-1] > 1e-6 * period:
            raise MeasurementError(f"the window ends at {end:.6g} s, after the data "
                                   f"({time[-1]:.6g} s)")
        end = float(time[-1])
    return end


def supply_energy(time, current, voltage, start, end):
    """Energy delivered by a source whose branch current flows into its + terminal."""
    return -integrate(time, voltage * current, start, end)


def charging_energy(time, current, voltage, start, end):
    """Energy a supply spends charging a net that rises and falls once in the window.

    The charge is the swing of the running ammeter charge, not the integral of the positive
    current, because numerical ringing in a branch current would add to a rectified sum. The
    discharge returns the charge to ground, not to the supply.
    """
    charge = cumulative(time, current, start, end)
    supply = integrate(time, voltage, start, end) / (end - start)
    return supply * float(np.max(charge) - np.min(charge))


def weighted(parser, option, triples):
    chosen = []
    for current, voltage, weight in triples or []:
        try:
            share = float(weight)
        except ValueError:
            parser.error(f"{option} weight {weight!r} is not a number")
        if not math.isfinite(share) or share <= 0:
            parser.error(f"{option} weight {weight!r} must be positive")
        chosen.append((current, voltage, share))
    return chosen


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="energy.py",
        description="Energy drawn from supplies over one clock period, in femtojoules.")
    parser.add_argument("raw", help="ngspice raw file (a bare name is read from $SIGNOFF_DIR)")
    parser.add_argument("--clock", required=True, help="clock node")
    parser.add_argument("--edge", required=True, choices=("rise", "fall"),
                        help="direction of the clock edge that opens the window")
    parser.add_argument("--index", required=True, type=int, help="which edge, from 1")
    parser.add_argument("--period", required=True, type=float, help="window length in seconds")
    parser.add_argument("--supply", action="append", nargs=3,
                        metavar=("CURRENT", "VOLTAGE", "WEIGHT"),
                        help="source branch current, its node, and the share to count")
    parser.add_argument("--charge", action="append", nargs=3,
                        metavar=("CURRENT", "VOLTAGE", "WEIGHT"),
                        help="ammeter current into a driven net, the supply node of its "
                             "driver, and the share to count")
    parser.add_argument("--name", default="energy_fj", help="figure name to print")
    parser.add_argument("--vdd", type=float, help="supply for the clock threshold "
                        "(default $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)

    if not math.isfinite(arguments.period) or arguments.period <= 0:
        parser.error(f"--period {arguments.period} must be a positive time in seconds")
    if not arguments.supply and not arguments.charge:
        parser.error("give at least one --supply or --charge")
    arguments.supply = weighted(parser, "--supply", arguments.supply)
    arguments.charge = weighted(parser, "--charge", arguments.charge)
    return arguments


def measure(arguments):
    vdd, plot, time = cli.load_transient(arguments.raw, arguments.vdd)

    # Find the window
    clock = plot.vector(arguments.clock)
    start = window_start(time, clock, vdd / 2, arguments.edge, arguments.index)
    end = window_end(time, start, arguments.period)

    # Sum the weighted supplies
    total = 0.0
    for current, voltage, share in arguments.supply:
        total += share * supply_energy(time, plot.vector(current), plot.vector(voltage),
                                       start, end)
    for current, voltage, share in arguments.charge:
        total += share * charging_energy(time, plot.vector(current), plot.vector(voltage),
                                         start, end)
    return [(arguments.name, total * 1e15)]


def main(argv=None):
    arguments = parse_arguments(argv)
    return cli.run("energy.py", measure, arguments)


if __name__ == "__main__":
    sys.exit(main())
