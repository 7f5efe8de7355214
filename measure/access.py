#!/usr/bin/env python3
# Read access, output hold and precharge overlap

import argparse
import sys
from pathlib import Path

# Put the project root on the path when run as a script
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from measure import cli
from measure.rawfile import MeasurementError
from measure.waveform import clip, crossings, intersect, intervals, value_at


def read_delays(time, clock, data, vdd, start=None, end=None):
    """Delay from each clock fall to the first data rise in the same low phase.

    With start and end, only the clock falls inside that span count, and a fall
    with no data rise gives None in its place.
    """
    half = vdd / 2
    clock_falls = crossings(time, clock, half, "fall")
    clock_rises = crossings(time, clock, half, "rise")
    data_rises = crossings(time, data, half, "rise")
    windowed = start is not None
    if windowed:
        clock_falls = clock_falls[(clock_falls >= start) & (clock_falls < end)]

    delays = []
    for fall in clock_falls:
        later_rises = clock_rises[clock_rises > fall]
        phase_end = later_rises[0] if later_rises.size else time[-1]
        inside = data_rises[(data_rises > fall) & (data_rises <= phase_end)]
        if inside.size:
            delays.append(float(inside[0] - fall))
        elif windowed:
            delays.append(None)
    return delays


def hold_delays(time, clock, data, vdd):
    """Delay from each clock rise with the data high to the next data fall."""
    half = vdd / 2
    clock_rises = crossings(time, clock, half, "rise")
    clock_falls = crossings(time, clock, half, "fall")
    data_falls = crossings(time, data, half, "fall")

    delays = []
    for rise in clock_rises:
        if value_at(time, data, rise) < half:
            continue
        later_falls = data_falls[data_falls > rise]
        phase_end = clock_falls[clock_falls > rise]

        # Skip a high phase cut off by the end of the file, and refuse one
        # that ends with the data still high, because precharge must clear it.
        if not phase_end.size:
            if later_falls.size:
                delays.append(float(later_falls[0] - rise))
            continue
        if not later_falls.size or later_falls[0] > phase_end[0]:
            raise MeasurementError(f"the data output stayed high through the precharge "
                                   f"phase from {rise:.6g} s to {phase_end[0]:.6g} s")
        delays.append(float(later_falls[0] - rise))
    return delays


def overlap_spans(time, clock, precharge, wordline, vdd):
    """Spans with precharge on (below VDD/2) and the wordline above 10% of VDD.

    Time before the first clock edge is power-up, not a cycle, and is left out.
    """
    edges = np.concatenate((crossings(time, clock, vdd / 2, "rise"),
                            crossings(time, clock, vdd / 2, "fall")))
    if not edges.size:
        raise MeasurementError("the clock never crosses VDD/2")
    precharge_on = intervals(time, precharge, vdd / 2, "below")
    wordline_on = intervals(time, wordline, 0.1 * vdd, "above")
    return clip(intersect(precharge_on, wordline_on), float(edges.min()), float(time[-1]))


def longest_overlap(time, clock, precharge, wordline, vdd):
    spans = overlap_spans(time, clock, precharge, wordline, vdd)
    return max((end - start for start, end in spans), default=0.0)


def case_delay(time, clock, data, vdd, case, reads, take):
    """The worst or the last read of one case's run of reads."""
    name, node, start, end = case
    delays = read_delays(time, clock, data, vdd, start, end)
    if len(delays) < reads:
        raise MeasurementError(f"{name}: {reads} reads expected from {start:.6g} s to "
                               f"{end:.6g} s, but the clock falls only {len(delays)} times there")
    failed = sum(delay is None for delay in delays)
    if failed:
        raise MeasurementError(f"{name}: {node} did not rise in {failed} of the {len(delays)} "
                               f"low clock phases from {start:.6g} s to {end:.6g} s")
    return delays[-1] if take == "last" else max(delays)


def parse_case(parser, values):
    name, node, start, end = values
    try:
        start, end = float(start), float(end)
    except ValueError:
        parser.error(f"--case {name}: {values[2]!r} to {values[3]!r} is not a time span")
    if not (start < end):
        parser.error(f"--case {name}: the span must end after it starts")
    return name, node, start, end


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="access.py",
        description="Read access, output hold and precharge overlap, in nanoseconds.")
    parser.add_argument("raw", help="ngspice raw file (a bare name is read from $SIGNOFF_DIR)")
    parser.add_argument("--clock", required=True, help="clock node")
    parser.add_argument("--data", help="data output node")
    parser.add_argument("--case", action="append", nargs=4, default=[],
                        metavar=("NAME", "DATA", "START", "END"),
                        help="a figure of its own: the reads of DATA in the clock falls from "
                             "START to END seconds, every one of which must raise it")
    parser.add_argument("--take", choices=("worst", "last"), default="worst",
                        help="the figure of a case: its slowest read or its last (default "
                             "worst)")
    parser.add_argument("--precharge", help="precharge node, active low (PRE_B)")
    parser.add_argument("--wordline", action="append",
                        help="read wordline node, once for each wordline to check")
    parser.add_argument("--vdd", type=float, help="supply for the thresholds "
                        "(default $SIGNOFF_VDD)")
    parser.add_argument("--reads", type=int, default=1,
                        help="reads that the bench makes, or that each case holds, each of "
                        "which must raise the data output (default 1)")
    arguments = parser.parse_args(argv)
    if arguments.reads < 1:
        parser.error("--reads must be at least 1")
    if (arguments.precharge is None) != (arguments.wordline is None):
        parser.error("--precharge and --wordline go together")
    if (arguments.data is None) == (not arguments.case):
        parser.error("give either --data or one --case for each run of reads")
    arguments.case = [parse_case(parser, values) for values in arguments.case]
    names = [case[0] for case in arguments.case]
    if len(set(names)) < len(names) or {"access_ns", "q_hold_ns", "overlap_ns"} & set(names):
        parser.error("every --case needs a figure name of its own")
    return arguments


def holds_of(time, clock, data, vdd, node):
    holds = hold_delays(time, clock, data, vdd)
    if not holds:
        raise MeasurementError(f"no hold: {node} was never high at a rising clock edge and "
                               f"then fell")
    return holds


def measure(arguments):
    vdd, plot, time = cli.load_transient(arguments.raw, arguments.vdd)
    clock = plot.vector(arguments.clock)
    figures = []

    # Take each case's read, then the worst of them
    if arguments.case:
        for case in arguments.case:
            delay = case_delay(time, clock, plot.vector(case[1]), vdd, case, arguments.reads,
                               arguments.take)
            figures.append((case[0], delay * 1e9))
        access = max(value for _, value in figures) / 1e9
        nodes = list(dict.fromkeys(case[1] for case in arguments.case))
    else:
        data = plot.vector(arguments.data)
        reads = read_delays(time, clock, data, vdd)
        if not reads:
            raise MeasurementError("no read: the data output never rose through VDD/2 "
                                   "in a low clock phase")

        # Refuse a run in which a read failed, since the worst read would then be missing
        if len(reads) < arguments.reads:
            raise MeasurementError(f"{arguments.reads} reads expected, but the data output "
                                   f"rose in only {len(reads)} low clock phases")
        access = max(reads)
        nodes = [arguments.data]

    # Take the worst hold of every data output
    holds = [hold for node in nodes
             for hold in holds_of(time, clock, plot.vector(node), vdd, node)]
    figures += [("access_ns", access * 1e9), ("q_hold_ns", min(holds) * 1e9)]

    # Measure the overlap on every wordline
    if arguments.precharge is not None:
        precharge = plot.vector(arguments.precharge)
        overlap = max(longest_overlap(time, clock, precharge, plot.vector(wordline), vdd)
                      for wordline in arguments.wordline)
        figures.append(("overlap_ns", overlap * 1e9))
    return figures


def main(argv=None):
    arguments = parse_arguments(argv)
    return cli.run("access.py", measure, arguments)


if __name__ == "__main__":
    sys.exit(main())
