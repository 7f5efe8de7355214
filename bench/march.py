#!/usr/bin/env python3
# March C- controller bench in Icarus

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "rtl" / "march_controller.sv"
MODEL = ROOT / "model" / "lisrf.sv"
FAULT = ROOT / "bench" / "march_fault.sv"
MARCH_BENCH = ROOT / "bench" / "march_tb.sv"
RESET_BENCH = ROOT / "bench" / "march_reset_tb.sv"
CASES = ROOT / "tests" / "cases" / "march_faults.txt"

WORDS = 16
BITS = 16
KINDS = {
    "stuck_at_0": False, "stuck_at_1": False,
    "transition_up": False, "transition_down": False,
    "inversion_up": True, "inversion_down": True,
    "idempotent_up_0": True, "idempotent_up_1": True,
    "idempotent_down_0": True, "idempotent_down_1": True,
}
MARCH_FIGURES = ("sequence_errors", "unknown_errors", "done_edge", "fail_edge", "detected",
                 "fail_address", "run_errors", "detection_errors")
RESET_FIGURES = ("sampled_edges", "unknown_outputs", "restart_errors")
FIGURE_LINE = re.compile(r"^([a-z_]+) = (-?\d+)$")
SIMULATOR_ERROR = re.compile(r"\berror\b|^%|fatal", re.IGNORECASE)
UNDEFINED_CONSTANT = re.compile(r"(\d*)'[sS]?([bBoOdDhH])([0-9a-fA-F_]*[xXzZ?][0-9a-fA-F_xXzZ?]*)")
DIGIT_BITS = {"b": 1, "o": 3, "h": 4}
LATCH_CELL = re.compile(r"latch|^\$_?sr", re.IGNORECASE)


class BenchError(Exception):
    pass


def read_cases(path):
    """Fault cases, one a line: name, kind, victim, aggressor, expectation, address."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read the case list: {error}") from None

    cases = []
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].split()
        if not text:
            continue
        where = f"{path.name} line {number}"
        if len(text) != 6:
            raise BenchError(f"{where}: expected 6 fields, found {len(text)}")
        name, kind, victim, aggressor, expectation, address = text
        if kind not in KINDS:
            raise BenchError(f"{where}: unknown fault kind {kind}")
        if any(case["name"] == name for case in cases):
            raise BenchError(f"{where}: case {name} is listed twice")

        case = {"name": name, "kind": kind, "expect": expectation}
        case["victim"] = read_cell(victim, where)
        if KINDS[kind]:
            case["aggressor"] = read_cell(aggressor, where)
            if case["aggressor"] == case["victim"]:
                raise BenchError(f"{where}: aggressor and victim are the same cell")
        elif aggressor != "-":
            raise BenchError(f"{where}: a {kind} fault has no aggressor")

        if expectation == "detect":
            if not address.isdigit() or int(address) >= WORDS:
                raise BenchError(f"{where}: a detected case needs a word address, not {address}")
            case["address"] = int(address)
        elif expectation == "miss":
            if address != "-":
                raise BenchError(f"{where}: a listed miss has no failing address")
        else:
            raise BenchError(f"{where}: expectation must be detect or miss, not {expectation}")
        cases.append(case)

    if not cases:
        raise BenchError(f"{path.name} lists no case")
    return cases


def read_cell(text, where):
    match = re.fullmatch(r"(\d+)\.(\d+)", text)
    if not match or int(match[1]) >= WORDS or int(match[2]) >= BITS:
        raise BenchError(f"{where}: {text} is not a cell WORD.BIT of the 16 by 16 array")
    return int(match[1]), int(match[2])


def run(command, work):
    print("march: running " + " ".join(str(part) for part in command), flush=True)
    try:
        result = subprocess.run([str(part) for part in command], cwd=work, capture_output=True,
                                text=True)
    except OSError as error:
        raise BenchError(f"cannot run {command[0]}: {error}") from None
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"{Path(command[0]).name} exited with status {result.returncode}")
    return result


def synthesise(work):
    """Yosys netlist of the controller, its latch count and its undefined constant bits."""
    netlist = work / "march_controller_netlist.v"
    statistics = work / "march_controller_stat.json"
    script = (f"read_slang {CONTROLLER}; synth -top march_controller; check -assert; "
              f"tee -q -o {statistics} stat -json; write_verilog -noattr {netlist}")
    run(["yosys", "-q", "-l", work / "yosys.log", "-p", script], work)

    try:
        report = json.loads(statistics.read_text())
        cells = report["modules"]["\\march_controller"]["num_cells_by_type"]
        text = netlist.read_text()
    except (OSError, ValueError, KeyError) as error:
        raise BenchError(f"cannot read the synthesis results: {error!r}") from None
    if "module march_controller" not in text:
        raise BenchError("the Yosys netlist holds no march_controller module")

    latches = sum(count for cell, count in cells.items() if LATCH_CELL.search(cell))
    undefined = sum(undefined_bits(constant) for constant in UNDEFINED_CONSTANT.findall(text))
    print(f"march: synthesised {sum(cells.values())} cells, {latches} latches, "
          f"{undefined} undefined constant bits", flush=True)
    return netlist, latches, undefined


def undefined_bits(constant):
    """X or Z bits of one Verilog constant; a decimal x stands for its whole width."""
    width, base, digits = constant
    unknown = len(re.findall(r"[xXzZ?]", digits))
    if base.lower() == "d":
        return int(width) if width else 32
    return unknown * DIGIT_BITS[base.lower()]


def compile_bench(work, name, sources, warnings="-Wall"):
    output = work / f"{name}.vvp"
    result = run(["iverilog", "-g2012", warnings, "-o", output, *sources], work)
    for line in (result.stdout + result.stderr).splitlines():
        print(f"march: iverilog: {line}", flush=True)
    return output


def simulate(work, program, names, plusargs=()):
    """Run one compiled bench and return its figures, each printed exactly once."""
    result = run(["vvp", "-n", program, *plusargs], work)
    lines = (result.stdout + result.stderr).splitlines()

    problems = [line for line in lines
                if SIMULATOR_ERROR.search(line) and not FIGURE_LINE.match(line)]
    if problems:
        sys.stderr.write("\n".join(lines) + "\n")
        raise BenchError(f"{program.name} reported: {problems[0]}")
    if not any(line.endswith(": end") for line in lines):
        raise BenchError(f"{program.name} stopped before its end")

    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line)
        if match:
            if match[1] in figures:
                raise BenchError(f"{program.name} printed {match[1]} twice")
            figures[match[1]] = int(match[2])
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{program.name} printed no {', '.join(missing)}")
    return figures


def case_plusargs(case):
    arguments = [f"+fault={case['kind']}", f"+victim_word={case['victim'][0]}",
                 f"+victim_bit={case['victim'][1]}", f"+expect={case['expect']}"]
    if "aggressor" in case:
        arguments += [f"+aggressor_word={case['aggressor'][0]}",
                      f"+aggressor_bit={case['aggressor'][1]}"]
    if "address" in case:
        arguments.append(f"+fail_address={case['address']}")
    return arguments


def case_failed(figures, clean):
    """One failure for a fault case judged wrong, or whose run went wrong beyond the fault-free one."""
    return int(figures["detection_errors"] > 0 or figures["run_errors"] > clean["run_errors"])


def describe(case, figures, clean):
    if figures["detected"]:
        outcome = f"fail at word {figures['fail_address']} after edge {figures['fail_edge']}"
    else:
        outcome = "not detected"
    expected = (f"expected at word {case['address']}" if case["expect"] == "detect"
                else "listed miss")
    verdict = "ok" if case_failed(figures, clean) == 0 else "FAILED"
    return f"march: {case['name']}: {outcome}, {expected}, {verdict}"


def main():
    parser = argparse.ArgumentParser(description="March C- controller bench in Icarus")
    parser.add_argument("--cases", type=Path, default=CASES, help="fault case list")
    arguments = parser.parse_args()

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "march").resolve()
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp", "yosys"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")
    cases = read_cases(arguments.cases)
    print(f"march: {len(cases)} fault cases from {arguments.cases}", flush=True)

    # synthesise and compile
    netlist, latches, undefined = synthesise(work)
    march_program = compile_bench(work, "march_tb", [CONTROLLER, MODEL, FAULT, MARCH_BENCH])
    reset_program = compile_bench(work, "march_reset_tb", [CONTROLLER, MODEL, RESET_BENCH])

    # the netlist has no timescale of its own and takes the bench's
    netlist_march_program = compile_bench(work, "march_tb_netlist",
                                          [MODEL, FAULT, MARCH_BENCH, netlist],
                                          warnings="-Wno-timescale")
    netlist_reset_program = compile_bench(work, "march_reset_netlist",
                                          [MODEL, RESET_BENCH, netlist], warnings="-Wno-timescale")

    # fault-free runs, on the source and on the netlist
    failures = 0
    for label, program in (("source", march_program), ("Yosys netlist", netlist_march_program)):
        figures = simulate(work, program, MARCH_FIGURES)
        run_failures = figures["run_errors"] + figures["detection_errors"]
        print(f"march: fault-free run of the {label}: done after edge {figures['done_edge']}, "
              f"{figures['sequence_errors']} sequence errors, fail {figures['detected']}, "
              f"{run_failures} failures", flush=True)
        failures += run_failures
        if label == "source":
            clean = figures

    # injected faults
    detected = 0
    listed_misses = 0
    for case in cases:
        figures = simulate(work, march_program, MARCH_FIGURES, case_plusargs(case))
        print(describe(case, figures, clean), flush=True)
        failures += case_failed(figures, clean)
        detected += figures["detected"]
        if case["expect"] == "miss" and not figures["detected"]:
            listed_misses += 1

    # reset test, on the source and on the netlist
    unknown_outputs = 0
    for label, program in (("source", reset_program), ("Yosys netlist", netlist_reset_program)):
        figures = simulate(work, program, RESET_FIGURES)
        print(f"march: reset test on the {label}: {figures['unknown_outputs']} unknown output "
              f"bits in {figures['sampled_edges']} edges, {figures['restart_errors']} restart "
              f"errors", flush=True)
        unknown_outputs += figures["unknown_outputs"]
        failures += figures["restart_errors"]

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    print(f"detected = {detected}")
    print(f"injected = {len(cases)}")
    print(f"listed_misses = {listed_misses}")
    print(f"cycles = {clean['done_edge']}")
    print(f"synthesis_latches = {latches}")
    print(f"synthesis_undefined_bits = {undefined}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"march: error: {error}", file=sys.stderr)
        sys.exit(1)
