#!/usr/bin/env python3
# LISRF column against the keeper-domino baseline

import argparse
import sys
from pathlib import Path

# Put the project root on the path when run as a script
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import cli
from measure.access import read_delays
from measure.energy import supply_energy, window_end, window_start
from measure.rawfile import MeasurementError
from measure.waveform import crossings

COLUMNS = ("lisrf", "baseline")


def reads_in_window(time, clock, data, vdd, start, end):
    """True when the data output rises between the window's clock fall and the next rise."""
    half = vdd / 2
    rises = crossings(time, clock, half, "rise")
    later = rises[(rises > start) & (rises < end)]
    phase_end = later[0] if later.size else end
    data_rises = crossings(time, data, half, "rise")
    return bool(((data_rises > start) & (data_rises <= phase_end)).any())


def positive_energy(name, plot, time, current, voltage, start, end):
    energy = supply_energy(time, plot.vector(current), plot.vector(voltage), start, end)
    if energy <= 0:
        raise MeasurementError(f"{name}: the supply {current} delivered {energy * 1e15:.4g} fJ, "
                               f"which is no read (is its sign or its name wrong?)")
    return energy


def column_figures(name, plot, time, clock, vdd, start, end, bitline, rest, data):
    output = plot.vector(data)

    # Take the worst read of the file
    delays = read_delays(time, clock, output, vdd)
    if not delays:
        raise MeasurementError(f"{name}: the data output {data} never rose through VDD/2 "
                               f"in a low clock phase")

    # Take the energy of the read in the window
    if not reads_in_window(time, clock, output, vdd, start, end):
        raise MeasurementError(f"{name}: the data output {data} does not rise in the clock "
                               f"low phase that starts the window at {start:.6g} s, so the "
                               f"window holds no read of a 1")
    bitline_energy = positive_energy(name, plot, time, *bitline, start, end)
    rest_energy = positive_energy(name, plot, time, *rest, start, end)
    return bitline_energy, bitline_energy + rest_energy, max(delays)


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="baseline.py",
        description="Bitline and whole column supply energy and read access of the LISRF "
                    "column and the keeper-domino baseline, and their ratios.")
    parser.add_argument("raw", help="ngspice raw file (a bare name is read from $SIGNOFF_DIR)")
    parser.add_argument("--clock", required=True, help="clock node, whose falling edge starts a read")
    parser.add_argument("--index", required=True, type=int,
                        help="which falling clock edge opens the energy window, from 1")
    parser.add_argument("--period", required=True, type=float, help="window length in seconds")
    for name in COLUMNS:
        parser.add_argument(f"--{name}", required=True, nargs=3,
                            metavar=("CURRENT", "VOLTAGE", "DATA"),
                            help=f"{name} bitline supply (precharge and keeper) branch current, "
                                 f"its node, and the data output")
        parser.add_argument(f"--{name}-column", required=True, nargs=2,
                            metavar=("CURRENT", "VOLTAGE"),
                            help=f"{name} column's other supply branch current and its node")
    parser.add_argument("--vdd", type=float, help="supply for the thresholds "
                        "(default $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)
    if not arguments.period > 0:
        parser.error(f"--period {arguments.period} must be a positive time in seconds")
    return arguments


def measure(arguments):
    vdd, plot, time = cli.load_transient(arguments.raw, arguments.vdd)
    clock = plot.vector(arguments.clock)

    # Find the window
    start = window_start(time, clock, vdd / 2, "fall", arguments.index)
    end = window_end(time, start, arguments.period)

    # Measure both columns
    bitline = {}
    energy = {}
    access = {}
    for name in COLUMNS:
        current, voltage, data = getattr(arguments, name)
        rest = getattr(arguments, f"{name}_column")
        bitline[name], energy[name], access[name] = column_figures(
            name, plot, time, clock, vdd, start, end, (current, voltage), rest, data)

    return [
        ("energy_ratio", bitline["lisrf"] / bitline["baseline"]),
        ("lisrf_bitline_fj", bitline["lisrf"] * 1e15),
        ("baseline_bitline_fj", bitline["baseline"] * 1e15),
        ("column_energy_ratio", energy["lisrf"] / energy["baseline"]),
        ("lisrf_energy_fj", energy["lisrf"] * 1e15),
        ("baseline_energy_fj", energy["baseline"] * 1e15),
        ("lisrf_access_ns", access["lisrf"] * 1e9),
        ("baseline_access_ns", access["baseline"] * 1e9),
        ("access_mismatch_pct", 100 * (access["baseline"] - access["lisrf"]) / access["lisrf"]),
    ]


def main(argv=None):
    arguments = parse_arguments(argv)
    return cli.run("baseline.py", measure, arguments)


if __name__ == "__main__":
    sys.exit(main())
