#!/usr/bin/env python3
# Timed model against the transistors

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

# Put the project root on the path when run as a script
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from measure import access, cli, energy
from measure.rawfile import MeasurementError, read_raw
from measure.waveform import check_time, crossings, integrate, value_at

ROOT = Path(__file__).resolve().parent.parent
READ = 4

# The energy bench's measurement of energy_fj, with the same options as its post command
ENERGY_OPTIONS = ["--clock", "clk", "--edge", "fall", "--index", "2", "--period", "100e-9",
                  "--supply", "i(vcolumn)", "vdd_column", "1",
                  "--supply", "i(vbitline)", "vdd_bitline", "1",
                  "--charge", "i(vpre_meter)", "vdd_clock", "0.0625",
                  "--charge", "i(vrev_meter)", "vdd_clock", "0.0625"]

# The access bench's measurement, worst of five reads
ACCESS_OPTIONS = ["--clock", "clk", "--data", "q", "--precharge", "pre_b", "--wordline", "rwl15",
                  "--reads", "5"]

MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
CELL_PROBE = re.compile(r"\bxcol\.(x\d+)\.(\w+)")
EXPRESSION = re.compile(r"'[^']*'|\{[^}]*\}")


def progress(message):
    print(f"{Path(sys.argv[0]).stem}: {message}", file=sys.stderr, flush=True)


# Netlist of the cells

def logical_lines(text):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuits(text):
    """Every subcircuit as its port list and its instance lines, by lower-case name."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        # Quoted or braced parameter values may hold spaces (nrd='0.29 / W')
        words = EXPRESSION.sub("0", line).split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise MeasurementError(f"garbled subcircuit line {line[:60]!r}")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise MeasurementError(".ends without .subckt in the cell netlist")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and keyword.startswith("x"):
            current[2].append(words)
    if current is not None:
        raise MeasurementError(f"subcircuit {current[0]} has no .ends")
    return subcircuits


def instance_parts(words):
    """Instance name, its nodes and its subcircuit name, from an X line."""
    names = [word for word in words if "=" not in word]
    if len(names) < 3:
        raise MeasurementError(f"garbled instance line {' '.join(words)[:60]!r}")
    return names[0].lower(), names[1:-1], names[-1].lower()


def column_is_flat(subcircuits, top="column"):
    """True when the column holds devices only, as the extracted netlist does."""
    if top not in subcircuits:
        raise MeasurementError(f"the cell netlist has no subcircuit {top}")
    return all(instance_parts(words)[2] not in subcircuits for words in subcircuits[top][1])


def devices_on(subcircuits, net, top="column", path="xcol"):
    """Channel-current vectors of every MOSFET with a channel end on a port of the top cell.

    ngspice gives a MOSFET's [id] from its higher channel end to its lower one, whichever
    end the netlist calls the drain. RBL is the higher end of every nfet on it and the lower
    end of every pfet, so an nfet's current leaves it (sign +1) and a pfet's enters it (-1).
    """
    if top not in subcircuits:
        raise MeasurementError(f"the cell netlist has no subcircuit {top}")
    ports, instances = subcircuits[top]
    wanted = net.lower()
    if wanted not in (port.lower() for port in ports):
        raise MeasurementError(f"subcircuit {top} has no port {net}")

    found = []
    for words in instances:
        name, nodes, cell = instance_parts(words)
        nodes = [node.lower() for node in nodes]
        if MOSFET.match(cell):
            if len(nodes) != 4:
                raise MeasurementError(f"{path}.{name} has {len(nodes)} nodes, not 4")
            if (nodes[0] == wanted) != (nodes[2] == wanted):
                sign = 1.0 if cell.startswith("sky130_fd_pr__nfet") else -1.0
                found.append((f"@m.{path}.{name}.m{cell}[id]", sign))
        elif cell in subcircuits:
            inner_ports = subcircuits[cell][0]
            for port, node in zip(inner_ports, nodes):
                if node == wanted:
                    found += devices_on(subcircuits, port, cell, f"{path}.{name}")
    return found


# Decks and runs

def prepare_deck(deck, folder, header, netlist, flat):
    """Write a run deck: the deck's title, the corner's header and cells, then its body."""
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{deck} is empty")
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))

    # Name the cells' inner nets as the flat extracted column does (x15.q becomes x15_q)
    if flat:
        body = CELL_PROBE.sub(lambda match: f"xcol.{match.group(1)}_{match.group(2)}", body)
    path = Path(folder) / Path(deck).name
    path.write_text(f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n")
    return path


def run_ngspice(deck, raws):
    """Run one deck in its folder and check that it wrote its raw files."""
    folder = deck.parent
    log = folder / (deck.stem + ".log")
    for raw in raws:
        (folder / raw).unlink(missing_ok=True)
    progress(f"ngspice {deck.name}")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, env={**os.environ, "OMP_NUM_THREADS": "1"})
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise MeasurementError(f"ngspice failed on {deck.name} ({detail}), see {log}")
    for raw in raws:
        if not (folder / raw).is_file():
            raise MeasurementError(f"ngspice wrote no {raw} for {deck.name}, see {log}")


def run_model(folder, parameters, sources=("model/lisrf.sv", "bench/model_tb.sv"),
              read_report=None):
    """Compile and run a model testbench in Icarus, and read its figures."""
    read_report = read_report or read_testbench_report
    defines = [f"-D{name}={value:.6g}" for name, value in parameters.items()]
    testbench = Path(sources[-1]).stem
    program = Path(folder) / f"{testbench}.vvp"
    log = Path(folder) / f"{testbench}.log"
    compile_command = ["iverilog", "-g2012", "-o", str(program), *defines,
                       *(str(ROOT / source) for source in sources)]
    progress("iverilog " + " ".join(defines))
    for command in (compile_command, ["vvp", "-n", str(program)]):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        with open(log, "a") as stream:
            stream.write(" ".join(command) + "\n" + result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasurementError(f"{command[0]} failed, see {log}")

        # Icarus takes an undefined macro as empty, which leaves the model's default in place
        if command is compile_command and "undefined" in result.stdout + result.stderr:
            raise MeasurementError(f"a macro of the testbench is not defined, see {log}")

    # vvp can report a runtime error and still exit with 0
    for line in (result.stdout + result.stderr).splitlines():
        if "VVP ERROR" in line or line.startswith("ERROR"):
            raise MeasurementError(f"vvp reported {line.strip()!r}, see {log}")
    return read_report(result.stdout)


def testbench_figures(text, names):
    """The named figures of a model testbench, refused if it counted any error."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"garbled testbench line {line!r}") from None
    for name in (*names, "errors"):
        if name not in values:
            raise MeasurementError(f"the model testbench printed no {name}")
    if values["errors"] != 0:
        raise MeasurementError(f"the model testbench counted {values['errors']:g} errors")
    return [values[name] for name in names]


def read_testbench_report(text):
    """The model testbench's access and energy."""
    access_ns, energy_fj = testbench_figures(text, ("model_access_ns", "model_energy_fj"))
    return access_ns, energy_fj


# Measurements

def clock_phase(time, clock, vdd, read):
    """The read-th falling clock edge and the rising edge that ends its low phase."""
    falls = crossings(time, clock, vdd / 2, "fall")
    if falls.size < read:
        raise MeasurementError(f"the clock falls {falls.size} times, read {read} needs more")
    fall = float(falls[read - 1])
    rises = crossings(time, clock, vdd / 2, "rise")
    later = rises[rises > fall]
    if not later.size:
        raise MeasurementError(f"the clock never rises after read {read}")
    return fall, float(later[0])


def first_crossing(time, values, level, direction, start, end, what):
    found = crossings(time, values, level, direction)
    inside = found[(found > start) & (found < end)]
    if not inside.size:
        raise MeasurementError(f"{what} between {start:.6g} s and {end:.6g} s")
    return float(inside[0])


def wordline_delay(time, clock, wordline, vdd, read=READ):
    """Falling clock to the wordline rising, both at VDD/2, in the read-th cycle."""
    time = check_time(time)
    fall, rise = clock_phase(time, clock, vdd, read)
    rose = first_crossing(time, wordline, vdd / 2, "rise", fall, rise,
                          "the wordline never rose through VDD/2")
    return rose - fall


def trip_point(sweep, output, vdd):
    """Input level at which the restore output first rises through VDD/2 in a DC sweep down.

    The restore holds its output high once it has risen, so the deck sweeps RBL down from VDD.
    """
    sweep = np.asarray(sweep, dtype=float)
    if sweep.ndim != 1 or sweep.size < 2 or np.any(np.diff(sweep) >= 0):
        raise MeasurementError("the sweep does not fall from VDD")
    if output[0] > vdd / 2 or output[-1] < vdd / 2:
        raise MeasurementError("the restore output does not rise through VDD/2 over the sweep")
    return float(crossings(sweep, output, vdd / 2, "rise")[0])


def column_read(time, signals, vdd, v_trip, read=READ):
    """Restore delay, mean net bitline current and bitline capacitance of one read of a 1.

    signals holds clock, wordline, bitline, data, supply_current (branch current of the
    column's bitline supply, which feeds only the precharge and keeper) and net_current
    (current leaving the bitline through device channels).
    """
    time = check_time(time)
    fall, rise = clock_phase(time, signals["clock"], vdd, read)
    later_falls = crossings(time, signals["clock"], vdd / 2, "fall")
    later_falls = later_falls[later_falls > rise]
    end = float(later_falls[0]) if later_falls.size else float(time[-1])

    # Time the evaluation
    wordline_on = first_crossing(time, signals["wordline"], vdd / 2, "rise", fall, rise,
                                 "the wordline never rose through VDD/2")
    tripped = first_crossing(time, signals["bitline"], v_trip, "fall", wordline_on, rise,
                             "the bitline never fell through the trip point")
    data_up = first_crossing(time, signals["data"], vdd / 2, "rise", tripped, rise,
                             "the data output never rose through VDD/2")
    current = integrate(time, signals["net_current"], wordline_on, tripped) / (tripped - wordline_on)
    if current <= 0:
        raise MeasurementError(f"the net bitline current is {current:.4g} A, not a discharge")

    # Weigh the precharge charge, less the standing leakage, against the swing
    v_low = value_at(time, signals["bitline"], rise)
    v_high = value_at(time, signals["bitline"], end)
    if v_high - v_low < 0.05 * vdd:
        raise MeasurementError(f"the bitline swings only {v_high - v_low:.4g} V")
    drawn = -integrate(time, signals["supply_current"], rise, end)
    settled = end - 0.2 * (end - rise)
    leakage = -integrate(time, signals["supply_current"], settled, end) / (end - settled)
    capacitance = (drawn - leakage * (end - rise)) / (v_high - v_low)
    if capacitance <= 0:
        raise MeasurementError(f"the precharge charge over the swing is {capacitance:.4g} F")

    return {
        "t_restore": data_up - tripped,
        "i_read": current,
        "c_rbl": capacitance,
        "v_low": v_low,
        "v_start": value_at(time, signals["bitline"], wordline_on),
        "t_evaluate": tripped - wordline_on,
    }


def access_error_pct(model_ns, transistor_ns):
    if transistor_ns <= 0:
        raise MeasurementError(f"the transistor access time is {transistor_ns:.4g} ns")
    return 100.0 * abs(model_ns - transistor_ns) / transistor_ns


# Bench

def signoff_inputs():
    values = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        text = os.environ.get(name)
        if not text:
            raise MeasurementError(f"{name} is not set")
        if name != "SIGNOFF_DIR" and not Path(text).is_file():
            raise MeasurementError(f"{name} names no file ({text})")
        values[name] = text
    return values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"], Path(values["SIGNOFF_DIR"])


def characterise(header, netlist, folder, vdd):
    subcircuits = read_subcircuits(Path(netlist).read_text())
    flat = column_is_flat(subcircuits)
    progress("column " + ("extracted (flat)" if flat else "from the schematic (hierarchical)"))
    devices = devices_on(subcircuits, "RBL")
    if not devices:
        raise MeasurementError("no device channel ends on the column's RBL")
    progress(f"{len(devices)} device channels on RBL")
    (folder / "rbl_devices.spice").write_text(
        "".join(f".save {vector}\n" for vector, _ in devices))

    # Characterise the column
    deck = prepare_deck(ROOT / "bench" / "model_column.sp", folder, header, netlist, flat)
    run_ngspice(deck, ["model_column.raw", "model_trip.raw"])
    sweep = read_raw(folder / "model_trip.raw", "DC transfer characteristic")
    v_trip = trip_point(sweep.scale, sweep.vector("q"), vdd)
    plot = read_raw(folder / "model_column.raw", "transient")
    net = sum(sign * plot.vector(f"i({vector})") for vector, sign in devices)
    column = column_read(plot.scale, {
        "clock": plot.vector("clk"), "wordline": plot.vector("rwl15"),
        "bitline": plot.vector("rbl"), "data": plot.vector("q"),
        "supply_current": plot.vector("i(vbit)"), "net_current": net}, vdd, v_trip)
    progress(f"read {READ}: RBL at {column['v_start']:.4g} V when RWL15 rose, "
             f"{column['v_low']:.4g} V at the end, {column['t_evaluate'] * 1e9:.4g} ns "
             f"to the trip point")

    # Time the wordline
    deck = prepare_deck(ROOT / "bench" / "model_wordline.sp", folder, header, netlist, flat)
    run_ngspice(deck, ["model_wordline.raw"])
    plot = read_raw(folder / "model_wordline.raw", "transient")
    t_wl = wordline_delay(plot.scale, plot.vector("clk"), plot.vector("rwl15"), vdd)

    # Measure the read energy as the energy bench does
    deck = prepare_deck(ROOT / "bench" / "energy.sp", folder, header, netlist, flat)
    run_ngspice(deck, ["energy.raw"])
    options = energy.parse_arguments([str(folder / "energy.raw"), *ENERGY_OPTIONS,
                                      "--vdd", str(vdd)])
    e_read = dict(energy.measure(options))["energy_fj"]

    return {
        "T_WL": t_wl * 1e9,
        "C_RBL": column["c_rbl"] * 1e15,
        "V_TRIP": v_trip,
        "I_READ": column["i_read"] * 1e6,
        "T_RESTORE": column["t_restore"] * 1e9,
        "E_READ": e_read,
    }, flat


def transistor_access(header, netlist, folder, vdd, flat):
    """Worst of five reads and the output hold, the access bench's circuit and measurement."""
    deck = prepare_deck(ROOT / "bench" / "access.sp", folder, header, netlist, flat)
    run_ngspice(deck, ["access.raw"])
    options = access.parse_arguments([str(folder / "access.raw"), *ACCESS_OPTIONS,
                                      "--vdd", str(vdd)])
    figures = dict(access.measure(options))
    return figures["access_ns"], figures["q_hold_ns"]


def measure(arguments):
    header, netlist, folder = signoff_inputs()
    vdd = cli.supply_voltage(arguments.vdd)
    folder.mkdir(parents=True, exist_ok=True)

    # Characterise the blocks, then run the access circuit
    parameters, flat = characterise(header, netlist, folder, vdd)
    transistor_ns, q_hold_ns = transistor_access(header, netlist, folder, vdd, flat)

    # Run the model with the measured parameters
    model_parameters = {"VDD": vdd, **parameters, "T_QHOLD": q_hold_ns}
    model_ns, model_energy = run_model(folder, model_parameters)
    evaluate_ns = parameters["C_RBL"] * (vdd - parameters["V_TRIP"]) / parameters["I_READ"]

    return [
        ("access_error_pct", access_error_pct(model_ns, transistor_ns)),
        ("model_access_ns", model_ns),
        ("transistor_access_ns", transistor_ns),
        ("energy_fj", model_energy),
        ("t_wl_ns", parameters["T_WL"]),
        ("c_rbl_ff", parameters["C_RBL"]),
        ("i_read_ua", parameters["I_READ"]),
        ("v_trip_v", parameters["V_TRIP"]),
        ("t_evaluate_ns", evaluate_ns),
        ("t_restore_ns", parameters["T_RESTORE"]),
        ("q_hold_ns", q_hold_ns),
    ]


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="model.py",
        description="Characterise the read path at the corner that signoff gives, run the "
                    "timed model with those parameters, and compare its access time with "
                    "the access circuit's.")
    parser.add_argument("--vdd", type=float, help="supply (default $SIGNOFF_VDD)")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    return cli.run("model.py", measure, arguments)


if __name__ == "__main__":
    sys.exit(main())
