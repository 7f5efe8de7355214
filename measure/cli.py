# Command-line helpers for the measurement scripts

import math
import os
import re
import sys
from pathlib import Path

from measure.rawfile import MeasurementError, read_raw
from measure.waveform import check_time

FIGURE_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


def locate_raw(text):
    """A bare file name is looked up in the run folder when SIGNOFF_DIR is set."""
    path = Path(text)
    run_folder = os.environ.get("SIGNOFF_DIR")
    if run_folder and not path.is_absolute() and len(path.parts) == 1:
        return Path(run_folder) / path
    return path


def supply_voltage(given):
    if given is None:
        text = os.environ.get("SIGNOFF_VDD")
        if not text:
            raise MeasurementError("no supply voltage: give --vdd or set SIGNOFF_VDD")
        try:
            given = float(text)
        except ValueError:
            raise MeasurementError(f"SIGNOFF_VDD is {text!r}, not a number") from None
    if not math.isfinite(given) or given <= 0:
        raise MeasurementError(f"supply voltage {given} is not a positive number")
    return given


def load_transient(raw, vdd):
    """Supply voltage, transient plot and its checked time axis."""
    supply = supply_voltage(vdd)
    plot = read_raw(locate_raw(raw), "transient")
    return supply, plot, check_time(plot.scale)


def format_figure(name, value):
    if not FIGURE_NAME.match(name):
        raise MeasurementError(f"{name!r} is not a usable figure name")
    if not math.isfinite(value):
        raise MeasurementError(f"{name} came out as {value}")
    return f"{name} = {value:.6g}"


def run(program, measure, arguments):
    """Print every figure, or none of them and a message on stderr."""
    try:
        figures = measure(arguments)
        lines = [format_figure(name, value) for name, value in figures]
    except MeasurementError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0
