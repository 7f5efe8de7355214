#!/usr/bin/env python3
"""Controller place and route"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
DESIGN = "march_controller"
CORNERS = ("slow", "fast")
STAGE_FOLDERS = ("logs", "objects", "reports", "results")
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")


class FlowError(Exception):
    pass


def read_metrics(path, keys):
    if not os.path.isfile(path):
        raise FlowError(f"no metrics file {path}")
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable metrics in {path}: {error}")
    values = {}
    for key in keys:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{os.path.basename(path)} has no number for {key}")
        values[key] = value
    return values


def read_corner_slack(path, corners):
    if not os.path.isfile(path):
        raise FlowError(f"no corner slack report {path}")
    slack = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            match = re.fullmatch(r"(\w+) (setup|hold) (\S+)", line.strip())
            if not match:
                raise FlowError(f"unparsed line in {path}: {line.strip()}")
            value = float(match.group(3))
            # OpenSTA gives a huge slack when no path is constrained
            if not math.isfinite(value) or abs(value) > 1e6:
                raise FlowError(f"no constrained {match.group(2)} path at {match.group(1)}")
            slack[(match.group(1), match.group(2))] = value
    for corner in corners:
        for check in ("setup", "hold"):
            if (corner, check) not in slack:
                raise FlowError(f"{path} has no {check} slack at {corner}")
    return slack


def check_derates(path):
    if not os.path.isfile(path):
        raise FlowError(f"no final constraints {path}")
    with open(path) as handle:
        lines = {line.strip() for line in handle}
    for derate in DERATES:
        if derate not in lines:
            raise FlowError(f"{path} lacks '{derate}'")


def run_flow(work, overrides, log_path):
    command = [
        "make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"LISRF_ROOT={ROOT}",
    ] + overrides
    print("flow: " + " ".join(command), flush=True)
    print(f"flow: log in {log_path}", flush=True)
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            stage = re.match(r"Running \S+, stage (\S+)", line)
            if stage:
                print(f"flow: stage {stage.group(1)}", flush=True)
        status = process.wait()
    if status != 0:
        with open(log_path) as log:
            tail = log.readlines()[-30:]
        sys.stdout.write("".join("log: " + line for line in tail))
        raise FlowError(f"the flow stopped with exit status {status}")


def collect(work):
    stage = f"sky130hd/{DESIGN}/base"
    logs = os.path.join(work, "logs", stage)
    reports = os.path.join(work, "reports", stage)
    results = os.path.join(work, "results", stage)

    # Collect violations
    route = read_metrics(os.path.join(logs, "5_2_route.json"), [
        "detailedroute__route__drc_errors",
        "detailedroute__antenna__violating__pins",
    ])
    final = read_metrics(os.path.join(logs, "6_report.json"), [
        "finish__timing__drv__max_slew",
        "finish__timing__drv__max_cap",
        "finish__timing__drv__max_fanout",
        "finish__design__instance__count__stdcell",
        "finish__design__instance__area__stdcell",
        "finish__design__core__area",
        "finish__design__die__area",
    ])
    counts = {
        "route_drc": route["detailedroute__route__drc_errors"],
        "antenna": route["detailedroute__antenna__violating__pins"],
        "max_slew": final["finish__timing__drv__max_slew"],
        "max_capacitance": final["finish__timing__drv__max_cap"],
        "max_fanout": final["finish__timing__drv__max_fanout"],
    }
    for name, value in counts.items():
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"{name} is not a count: {value}")

    # Collect slack with the derate in place
    check_derates(os.path.join(results, "6_final.sdc"))
    slack = read_corner_slack(os.path.join(reports, "6_corner_slack.rpt"), CORNERS)

    figures = [
        ("cell_count", final["finish__design__instance__count__stdcell"]),
        ("cell_area_um2", round(final["finish__design__instance__area__stdcell"], 1)),
        ("core_area_um2", round(final["finish__design__core__area"], 1)),
        ("die_area_um2", round(final["finish__design__die__area"], 1)),
    ]
    figures += list(counts.items())
    figures.append(("violations", sum(counts.values())))
    for corner in CORNERS:
        figures.append((f"setup_slack_{corner}_ns", round(slack[(corner, "setup")], 4)))
        figures.append((f"hold_slack_{corner}_ns", round(slack[(corner, "hold")], 4)))
    figures.append(("setup_slack_ns", round(min(slack[(corner, "setup")] for corner in CORNERS), 4)))
    figures.append(("hold_slack_ns", round(min(slack[(corner, "hold")] for corner in CORNERS), 4)))
    return figures


def main():
    parser = argparse.ArgumentParser(description="Run the stock OpenROAD flow on the March C- controller.")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"),
                        help="build folder (default $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("overrides", nargs="*", metavar="VARIABLE=VALUE", help="extra flow variables")
    args = parser.parse_args()

    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            print(f"flow: {variable} is not set")
            return 1
    for override in args.overrides:
        if "=" not in override:
            print(f"flow: {override} is not VARIABLE=VALUE")
            return 1

    work = os.path.abspath(args.out)
    build = os.path.join(ROOT, "build")
    if os.path.commonpath([work, ROOT]) == ROOT and os.path.commonpath([work, build]) != build:
        print(f"flow: {work} is inside the source tree but not under build/")
        return 1

    # Clear earlier stages so that no old report is read
    os.makedirs(work, exist_ok=True)
    for folder in STAGE_FOLDERS:
        shutil.rmtree(os.path.join(work, folder), ignore_errors=True)

    try:
        run_flow(work, args.overrides, os.path.join(work, "flow.log"))
        results = collect(work)
    except FlowError as error:
        print(f"flow: {error}")
        return 1

    # Report figures
    for name, value in results:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
