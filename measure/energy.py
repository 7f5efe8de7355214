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


def weighted(parser, option, current, voltage, weight):
    try:
        share = float(weight)
    except ValueError:
        parser.error(f"{option} weight {weight!r} is not a number")
    if not math.isfinite(share) or share <= 0:
        parser.error(f"{option} weight {weight!r} must be positive")
    return current, voltage, share


class InOrder(argparse.Action):
    """Keep --case, --supply and --charge in command-line order, so that each
    supply can be given to the case before it."""

    def __call__(self, parser, namespace, values, option_string=None):
        terms = getattr(namespace, "terms", None) or []
        terms.append((self.dest, list(values)))
        namespace.terms = terms


def group_cases(parser, arguments):
    """Cases as (name, index, supplies, charges), one for a plain command line."""
    if not any(kind == "case" for kind, _ in arguments.terms):
        if arguments.index is None:
            parser.error("give --index, or one --case for each window")
        if arguments.worst is not None:
            parser.error("--worst needs at least one --case")
        cases = [(arguments.name, arguments.index, [], [])]
    else:
        if arguments.index is not None or arguments.name is not None:
            parser.error("--index and --name go without --case; each case has its own")
        if arguments.terms[0][0] != "case":
            parser.error(f"--{arguments.terms[0][0]} comes before the first --case")
        cases = []

    for kind, values in arguments.terms:
        if kind == "case":
            name, index = values
            try:
                index = int(index)
            except ValueError:
                parser.error(f"--case {name} edge index {index!r} is not a whole number")
            if any(name == case[0] for case in cases) or name == arguments.worst:
                parser.error(f"figure name {name} is given twice")
            cases.append((name, index, [], []))
        else:
            option = f"--{kind}"
            term = weighted(parser, option, *values)
            cases[-1][2 if kind == "supply" else 3].append(term)

    for name, _, supplies, charges in cases:
        if not supplies and not charges:
            parser.error(f"give at least one --supply or --charge for {name}")
    return cases


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="energy.py",
        description="Energy drawn from supplies over one clock period, in femtojoules.")
    parser.add_argument("raw", help="ngspice raw file (a bare name is read from $SIGNOFF_DIR)")
    parser.add_argument("--clock", required=True, help="clock node")
    parser.add_argument("--edge", required=True, choices=("rise", "fall"),
                        help="direction of the clock edge that opens the window")
    parser.add_argument("--index", type=int, help="which edge, from 1")
    parser.add_argument("--period", required=True, type=float, help="window length in seconds")
    parser.add_argument("--case", action=InOrder, nargs=2, metavar=("NAME", "INDEX"),
                        help="a figure of its own over the window from edge INDEX, summing "
                             "the --supply and --charge options that follow it")
    parser.add_argument("--supply", action=InOrder, nargs=3,
                        metavar=("CURRENT", "VOLTAGE", "WEIGHT"),
                        help="source branch current, its node, and the share to count")
    parser.add_argument("--charge", action=InOrder, nargs=3,
                        metavar=("CURRENT", "VOLTAGE", "WEIGHT"),
                        help="ammeter current into a driven net, the supply node of its "
                             "driver, and the share to count")
    parser.add_argument("--name", help="figure name to print (default energy_fj)")
    parser.add_argument("--worst", metavar="NAME",
                        help="also print the largest of the cases under this name")
    parser.add_argument("--vdd", type=float, help="supply for the clock threshold "
                        "(default $SIGNOFF_VDD)")
    parser.set_defaults(terms=[])
    arguments = parser.parse_args(argv)

    if not math.isfinite(arguments.period) or arguments.period <= 0:
        parser.error(f"--period {arguments.period} must be a positive time in seconds")
    if not arguments.terms:
        parser.error("give at least one --supply or --charge")
    if arguments.name is None and not any(kind == "case" for kind, _ in arguments.terms):
        arguments.name = "energy_fj"
    arguments.cases = group_cases(parser, arguments)
    return arguments


def window_energy(time, plot, start, end, supplies, charges):
    total = 0.0
    for current, voltage, share in supplies:
        total += share * supply_energy(time, plot.vector(current), plot.vector(voltage),
                                       start, end)
    for current, voltage, share in charges:
        total += share * charging_energy(time, plot.vector(current), plot.vector(voltage),
                                         start, end)
    return total


def measure(arguments):
    vdd, plot, time = cli.load_transient(arguments.raw, arguments.vdd)
    clock = plot.vector(arguments.clock)

    # Sum the weighted supplies over each case's window
    figures = []
    for name, index, supplies, charges in arguments.cases:
        start = window_start(time, clock, vdd / 2, arguments.edge, index)
        end = window_end(time, start, arguments.period)
        figures.append((name, window_energy(time, plot, start, end, supplies, charges) * 1e15))

    # Add the worst case
    if arguments.worst is not None:
        figures.append((arguments.worst, max(value for _, value in figures)))
    return figures


def main(argv=None):
    arguments = parse_arguments(argv)
    return cli.run("energy.py", measure, arguments)


if __name__ == "__main__":
    sys.exit(main())
