#!/usr/bin/env python3
"""TEKLO sequencer flow"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "teklo_seq"
CORNERS = ("slow", "fast")
FLOW_MINUTES = 40

DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")


class FlowError(Exception):
    pass


def text_of(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


# Read the final route's DRC report (5_route_drc.rpt)
# The router writes one record for each violation and leaves the file empty
# when the route is clean.
DRC_LINE = re.compile(r"^\s*(violation type: .+|srcs: .*|bbox = .*|comment: .*|)$")


def read_drc(path):
    count = 0
    for number, line in enumerate(text_of(path).splitlines(), 1):
        if not DRC_LINE.match(line):
            raise FlowError(f"{path.name} line {number} does not parse: {line!r}")
        if line.strip().startswith("violation type:"):
            count += 1
    return count


# Read the route log (5_2_route.log)
# The last violation count of the router and the last antenna check follow
# the final detailed route.
def read_route_log(path):
    text = text_of(path)
    routed = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", text, re.MULTILINE)
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", text, re.MULTILINE)
    if not routed:
        raise FlowError(f"{path.name} holds no router violation count (DRT-0199)")
    if not nets:
        raise FlowError(f"{path.name} holds no antenna check (ANT-0002)")
    return int(routed[-1]), int(nets[-1])


# Read the slack tables of each corner (6_corners.rpt, written by flow/corners.tcl)
SECTION = re.compile(r"^==== (setup|hold) (\w+)\s*$")
GROUP = re.compile(r"^(\S.*?)\s+(-?\d+\.\d+)\s*$")


def read_corners(path):
    slacks = {}
    section = None
    for number, line in enumerate(text_of(path).splitlines(), 1):
        if line.startswith("===="):
            match = SECTION.match(line)
            section = (match.group(1), match.group(2)) if match else None
            if section:
                if section in slacks:
                    raise FlowError(f"{path.name} repeats the section {line!r}")
                slacks[section] = []
            continue
        if section is None or not line.strip() or line.startswith("Group") or set(line.strip()) == {"-"}:
            continue
        match = GROUP.match(line)
        if not match:
            raise FlowError(f"{path.name} line {number} does not parse: {line!r}")
        slacks[section].append(float(match.group(2)))

    worst = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            values = slacks.get((check, corner))
            if values is None:
                raise FlowError(f"{path.name} has no section '==== {check} {corner}'")
            if not values:
                raise FlowError(f"{path.name} section '{check} {corner}' holds no path group")
            worst[(check, corner)] = min(values)
    return worst


# Read the flow's worst setup and hold slack over both corners (6_report.json)
def read_flow_worst(path):
    try:
        metrics = json.loads(text_of(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path.name} does not parse: {error}")
    found = {}
    for check in ("setup", "hold"):
        key = f"finish__timing__{check}__ws"
        if not isinstance(metrics.get(key), (int, float)):
            raise FlowError(f"{path.name} holds no number under {key}")
        found[check] = float(metrics[key])
    return found


def check_derates(path):
    text = text_of(path)
    for line in DERATES:
        if line not in text:
            raise FlowError(f"{path.name} lacks '{line}'")


def figures(work):
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"

    check_derates(results / "6_final.sdc")

    drc = read_drc(reports / "5_route_drc.rpt")
    routed, antenna_nets = read_route_log(logs / "5_2_route.log")
    if routed != drc:
        raise FlowError(f"the route log counts {routed} violations, 5_route_drc.rpt holds {drc}")
    print(f"route: {drc} DRC violations, {antenna_nets} antenna nets")

    worst = read_corners(reports / "6_corners.rpt")
    flow_worst = read_flow_worst(logs / "6_report.json")

    # Compare the corners with the flow's own worst slack, to catch a report
    # that timed something else
    for check in ("setup", "hold"):
        least = min(worst[(check, corner)] for corner in CORNERS)
        if abs(least - flow_worst[check]) > 0.001:
            raise FlowError(f"worst {check} slack of the corners {least:.4f} ns differs "
                            f"from the flow's {flow_worst[check]:.4f} ns")

    return {
        "violations": drc + antenna_nets,
        "slack_slow_ns": worst[("setup", "slow")],
        "slack_fast_ns": worst[("setup", "fast")],
        "hold_slow_ns": worst[("hold", "slow")],
        "hold_fast_ns": worst[("hold", "fast")],
    }


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    if shutil.which("openroad") is None or shutil.which("yosys") is None:
        raise FlowError("openroad or yosys is not on PATH")

    # Start from an empty work folder, so that make redoes every step
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    cores = os.environ.get("NUM_CORES", "2")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    environment = dict(os.environ)
    environment.pop("PDK", None)
    log = work / "flow.log"
    print("running:", " ".join(command), flush=True)
    start = time.monotonic()
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                                    env=environment, timeout=FLOW_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow ran past {FLOW_MINUTES} minutes, see {log}")
    usage = os.times()
    print(f"flow: exit {result.returncode} after {time.monotonic() - start:.0f} s, "
          f"{usage.children_user + usage.children_system:.0f} CPU s", flush=True)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError("the flow failed:\n" + "\n".join(tail))


def main():
    parser = argparse.ArgumentParser(description="Run teklo_seq through the OpenROAD flow and print its figures.")
    parser.add_argument("--read", type=Path, help="read the reports of a finished flow in this work folder")
    arguments = parser.parse_args()

    try:
        if arguments.read:
            work = arguments.read
        else:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise FlowError("SIGNOFF_DIR is not set")
            work = Path(folder).resolve() / "orfs"
            run_flow(work)
        values = figures(work)
    except FlowError as error:
        print(f"flow error: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:g}" if name == "violations" else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
