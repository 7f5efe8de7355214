#!/usr/bin/env python3
# Two-read timed model against the transistors

import argparse
import shlex
import sys
import tomllib
from pathlib import Path

# Put the project root on the path when run as a script
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from measure import access, cli, energy
from measure.model import (access_error_pct, column_is_flat, column_read, devices_on,
                           prepare_deck, progress, read_subcircuits, run_model, run_ngspice,
                           signoff_inputs, testbench_figures, wordline_delay)
from measure.rawfile import MeasurementError, read_raw
from measure.waveform import check_time, crossings, value_at

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "lisrf2r.toml"
COLUMN = "column2r"

# The macro's stated input window, in ns
T_SETUP = 2.0
T_HOLD = 3.0

# Nets of each port in the access bench and its bitline port on the column
PORTS = {
    "a": {"data": "qa", "wordline": "rwla15", "bitline": "rbla", "supply": "i(vbitline_a)",
          "port": "RBLA"},
    "b": {"data": "qb", "wordline": "rwlb15", "bitline": "rblb", "supply": "i(vbitline_b)",
          "port": "RBLB"},
}
# The access bench's measurement: fourth of four reads of each port in each of its runs
ACCESS_OPTIONS = ["--clock", "clk", "--reads", "4", "--take", "last",
                  "--case", "access_a_both_ns", "qa", "0", "400e-9",
                  "--case", "access_b_both_ns", "qb", "0", "400e-9",
                  "--case", "access_a_held_ns", "qa", "400e-9", "800e-9",
                  "--case", "access_b_held_ns", "qb", "800e-9", "1200e-9",
                  "--precharge", "pre_b", "--wordline", "rwla15", "--wordline", "rwlb15"]

# Bitline capacitance as the access deck prints it, and the names that this bench gives it
DECK_CAPACITANCE = {"c_rbl_ff": "rbl_capacitance_ff", "c_rbl_a_ff": "rbl_capacitance_a_ff",
                    "c_rbl_b_ff": "rbl_capacitance_b_ff"}

ENERGY_CASES = {"a": "energy_one_port_a_fj", "b": "energy_one_port_b_fj",
                "both": "energy_both_ports_fj"}
REPORT = ("model_access_a_ns", "model_access_b_ns", "model_energy_a_fj", "model_energy_b_fj",
          "model_energy_both_fj")


# Options of the variant's own post commands

def post_options(bench, script, config=CONFIG):
    """The options that the bench's post command gives the script, less its raw file."""
    with open(config, "rb") as stream:
        benches = tomllib.load(stream).get("bench", [])
    found = [entry for entry in benches if entry.get("name") == bench]
    if len(found) != 1 or "post" not in found[0]:
        raise MeasurementError(f"{config} has no single bench {bench} with a post command")
    first = found[0]["post"].split("&&")[0]
    words = shlex.split(first)
    if words[:2] != ["python3", f"measure/{script}"] or len(words) < 3:
        raise MeasurementError(f"the post command of {bench} does not start with "
                               f"python3 measure/{script} RAW")
    return words[3:]


def port_cases(options):
    """Each port's runs of reads in the access bench, by the other port's condition."""
    arguments = access.parse_arguments(["access2r.raw", *options, "--vdd", "1"])
    if arguments.take != "last":
        raise MeasurementError("the access bench does not take the last read of each run")
    cases = {}
    for port, nets in PORTS.items():
        prefix = f"access_{port}_"
        runs = {}
        for name, node, start, end in arguments.case:
            if node == nets["data"]:
                if not (name.startswith(prefix) and name.endswith("_ns")):
                    raise MeasurementError(f"access case {name} on {node} is not named for "
                                           f"port {port.upper()}")
                runs[name[len(prefix):-len("_ns")]] = (name, start, end)
        if len(runs) != 2:
            raise MeasurementError(f"the access bench has {len(runs)} runs of reads on port "
                                   f"{port.upper()}, not 2")
        cases[port] = runs
    return cases, arguments.reads


# Measurements

def last_read(time, clock, vdd, start, end, reads):
    """Index (from 1) of the last clock fall in a run of reads that holds at least reads."""
    falls = crossings(check_time(time), clock, vdd / 2, "fall")
    inside = np.nonzero((falls >= start) & (falls < end))[0]
    if inside.size < reads:
        raise MeasurementError(f"the clock falls {inside.size} times from {start:.6g} s to "
                               f"{end:.6g} s, the run needs {reads}")
    return int(inside[-1]) + 1


def ramp_trip_point(time, ramp, output, vdd):
    """Level of a slow downward ramp at which the restore output first rises through VDD/2."""
    time = check_time(time)
    ramp = np.asarray(ramp, dtype=float)
    output = np.asarray(output, dtype=float)
    if np.any(np.diff(ramp) > 1e-6 * vdd) or ramp[0] < 0.99 * vdd or ramp[-1] > 0.5 * vdd:
        raise MeasurementError("the forced bitline does not ramp down from VDD")
    moving = np.nonzero(ramp < ramp[0] - 1e-6 * vdd)[0]
    start = float(time[moving[0] - 1])
    if value_at(time, output, start) > vdd / 2:
        raise MeasurementError("the restore output is high before the ramp starts")
    rises = crossings(time, output, vdd / 2, "rise")
    rises = rises[rises > start]
    if not rises.size:
        raise MeasurementError("the restore output does not rise through VDD/2 on the ramp")
    return value_at(time, ramp, float(rises[0]))


def access_time(parameters, vdd):
    """The model's access time in ns from one parameter set, by its own equation."""
    evaluate = parameters["c_rbl_ff"] * (vdd - parameters["v_trip_v"]) / parameters["i_read_ua"]
    return parameters["t_wl_ns"] + evaluate + parameters["t_restore_ns"]


def read_parameters(time, signals, vdd, v_trip, read):
    """One port's parameter set from one read of the access bench, in the model's units."""
    column = column_read(time, signals, vdd, v_trip, read)
    return {
        "t_wl_ns": wordline_delay(time, signals["clock"], signals["wordline"], vdd, read) * 1e9,
        "c_rbl_ff": column["c_rbl"] * 1e15,
        "i_read_ua": column["i_read"] * 1e6,
        "v_trip_v": v_trip,
        "t_restore_ns": column["t_restore"] * 1e9,
        "v_start_v": column["v_start"],
        "v_low_v": column["v_low"],
    }


def slower_case(sets, vdd):
    """The case whose parameter set the model's equation makes slower."""
    return max(sets, key=lambda case: access_time(sets[case], vdd))


def deck_figures(log, names):
    """Figures that an ngspice deck printed as 'name = value' lines in its log."""
    values = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        name, equals, number = line.strip().partition(" = ")
        if equals and name in names:
            try:
                values[name] = float(number)
            except ValueError:
                raise MeasurementError(f"garbled line {line.strip()!r} in {log}") from None
            if not np.isfinite(values[name]):
                raise MeasurementError(f"{name} is {number.strip()} in {log}")
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{log} holds no {', '.join(missing)}")
    return values


def read_testbench_report(text):
    """The two-read testbench's figures, by name."""
    return dict(zip(REPORT, testbench_figures(text, REPORT)))


# Bench

def access_deck(header, netlist, folder, flat, devices, source=ROOT / "bench" / "access2r.sp"):
    """The access bench's deck, with the bitline devices' currents saved into a raw of its own."""
    (Path(folder) / "rbl_devices.spice").write_text(
        "".join(f".save {vector}\n" for port in PORTS for vector, _ in devices[port]))
    saves = ".save rbla rblb i(vbitline_a) i(vbitline_b)\n.include rbl_devices.spice\n"
    deck = prepare_deck(source, folder, header, netlist, flat)
    lines = deck.read_text().splitlines(keepends=True)
    control = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    written = [index for index, line in enumerate(lines)
               if line.strip().lower().startswith("write access2r.raw")]
    if len(control) != 1 or len(written) != 1:
        raise MeasurementError("the access deck has no single .control block and write line")
    lines.insert(written[0] + 1, "write model2r_access.raw\n")
    lines.insert(control[0], saves)
    deck.write_text("".join(lines))
    return deck


def characterise(header, netlist, folder, vdd):
    subcircuits = read_subcircuits(Path(netlist).read_text())
    flat = column_is_flat(subcircuits, COLUMN)
    progress(f"{COLUMN} " + ("extracted (flat)" if flat else "from the schematic (hierarchical)"))
    devices = {}
    for port, nets in PORTS.items():
        devices[port] = devices_on(subcircuits, nets["port"], COLUMN)
        if not devices[port]:
            raise MeasurementError(f"no device channel ends on the column's {nets['port']}")
        progress(f"{len(devices[port])} device channels on {nets['port']}")

    # Find the trip points of both restores
    deck = prepare_deck(ROOT / "bench" / "model2r_trip.sp", folder, header, netlist, flat)
    run_ngspice(deck, ["model2r_trip.raw"])
    plot = read_raw(folder / "model2r_trip.raw", "transient")
    trips = {port: ramp_trip_point(plot.scale, plot.vector("force"),
                                   plot.vector(nets["data"]), vdd)
             for port, nets in PORTS.items()}

    # Run the access bench's circuit and take its own measurement
    deck = access_deck(header, netlist, folder, flat, devices)
    run_ngspice(deck, ["access2r.raw", "model2r_access.raw"])
    figures = dict(access.measure(access.parse_arguments(
        [str(folder / "access2r.raw"), *ACCESS_OPTIONS, "--vdd", str(vdd)])))
    capacitance = deck_figures(folder / "access2r.log", DECK_CAPACITANCE)
    cases, reads = port_cases(ACCESS_OPTIONS)

    # Take both cases of each port and keep the one that the model makes slower
    plot = read_raw(folder / "model2r_access.raw", "transient")
    time = check_time(plot.scale)
    clock = plot.vector("clk")
    chosen, transistor = {}, {}
    for port, nets in PORTS.items():
        net = sum(sign * plot.vector(f"i({vector})") for vector, sign in devices[port])
        signals = {"clock": clock, "wordline": plot.vector(nets["wordline"]),
                   "bitline": plot.vector(nets["bitline"]), "data": plot.vector(nets["data"]),
                   "supply_current": plot.vector(nets["supply"]), "net_current": net}
        sets = {}
        for case, (name, start, end) in cases[port].items():
            read = last_read(time, clock, vdd, start, end, reads)
            sets[case] = read_parameters(time, signals, vdd, trips[port], read)
            progress(f"port {port.upper()}, {case}, read {read}: RBL from "
                     f"{sets[case]['v_start_v']:.4g} V to {sets[case]['v_low_v']:.4g} V, "
                     f"model {access_time(sets[case], vdd):.4g} ns, transistors "
                     f"{figures[name]:.4g} ns")
        case = slower_case(sets, vdd)
        chosen[port] = {**sets[case], "case": case}
        transistor[port] = max(figures[name] for name, _, _ in cases[port].values())

    # Measure the read energy as the energy bench does
    deck = prepare_deck(ROOT / "bench" / "energy2r.sp", folder, header, netlist, flat)
    run_ngspice(deck, ["energy2r.raw"])
    energies = dict(energy.measure(energy.parse_arguments(
        [str(folder / "energy2r.raw"), *post_options("energy2r", "energy.py"),
         "--vdd", str(vdd)])))
    for name in ENERGY_CASES.values():
        if name not in energies:
            raise MeasurementError(f"the energy bench's measurement gave no {name}")
    energies = {key: energies[name] for key, name in ENERGY_CASES.items()}
    access_figures = [*figures.items(),
                      *((DECK_CAPACITANCE[name], value) for name, value in capacitance.items())]
    return chosen, transistor, energies, access_figures


def model_parameters(vdd, chosen, energies, q_hold_ns):
    parameters = {"VDD": vdd}
    for port, values in chosen.items():
        suffix = port.upper()
        parameters.update({
            f"T_WL_{suffix}": values["t_wl_ns"],
            f"C_RBL_{suffix}": values["c_rbl_ff"],
            f"V_TRIP_{suffix}": values["v_trip_v"],
            f"I_READ_{suffix}": values["i_read_ua"],
            f"T_RESTORE_{suffix}": values["t_restore_ns"],
        })
    parameters.update({
        "E_READ_A": energies["a"],
        "E_READ_B": energies["b"],
        "E_READ_BOTH": energies["both"],
        "T_QHOLD": q_hold_ns,
        "T_SETUP": T_SETUP,
        "T_HOLD": T_HOLD,
    })
    return parameters


def measure(arguments):
    header, netlist, folder = signoff_inputs()
    vdd = cli.supply_voltage(arguments.vdd)
    folder.mkdir(parents=True, exist_ok=True)

    # Characterise both ports in the access bench's condition
    chosen, transistor, energies, access_figures = characterise(header, netlist, folder, vdd)
    q_hold_ns = dict(access_figures)["q_hold_ns"]

    # Run the model with the measured parameters
    report = run_model(folder, model_parameters(vdd, chosen, energies, q_hold_ns),
                       ("model/lisrf2r.sv", "bench/model2r_tb.sv"), read_testbench_report)

    errors = {port: access_error_pct(report[f"model_access_{port}_ns"], transistor[port])
              for port in PORTS}
    figures = [
        ("access_error_pct", max(errors.values())),
        ("access_error_a_pct", errors["a"]),
        ("access_error_b_pct", errors["b"]),
        ("model_access_a_ns", report["model_access_a_ns"]),
        ("model_access_b_ns", report["model_access_b_ns"]),
        ("transistor_access_a_ns", transistor["a"]),
        ("transistor_access_b_ns", transistor["b"]),
        ("energy_fj", max(report["model_energy_a_fj"], report["model_energy_b_fj"],
                          report["model_energy_both_fj"])),
        ("energy_a_fj", report["model_energy_a_fj"]),
        ("energy_b_fj", report["model_energy_b_fj"]),
        ("energy_both_fj", report["model_energy_both_fj"]),
    ]
    for port, values in chosen.items():
        evaluate = values["c_rbl_ff"] * (vdd - values["v_trip_v"]) / values["i_read_ua"]
        figures += [
            (f"held_case_{port}", 1.0 if values["case"] == "held" else 0.0),
            (f"t_wl_{port}_ns", values["t_wl_ns"]),
            (f"c_rbl_{port}_ff", values["c_rbl_ff"]),
            (f"i_read_{port}_ua", values["i_read_ua"]),
            (f"v_trip_{port}_v", values["v_trip_v"]),
            (f"t_evaluate_{port}_ns", evaluate),
            (f"t_restore_{port}_ns", values["t_restore_ns"]),
        ]
    return figures + access_figures


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="model2r.py",
        description="Characterise both read ports of the two-read variant in its access "
                    "bench at the corner that signoff gives, run the timed model with those "
                    "parameters, and compare each port's access time with the transistors'.")
    parser.add_argument("--vdd", type=float, help="supply (default $SIGNOFF_VDD)")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    return cli.run("model2r.py", measure, arguments)


if __name__ == "__main__":
    sys.exit(main())
