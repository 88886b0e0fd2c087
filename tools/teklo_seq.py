#!/usr/bin/env python3
"""TEKLO sequencer benches"""

import os
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl" / "teklo_seq.sv"
MODEL = ROOT / "rtl" / "teklo_vco.sv"
BENCHES = ROOT / "tests" / "seq"
RUNNING = ROOT / "tests" / "cases" / "model_running.txt"
DEAD = ROOT / "tests" / "cases" / "model_dead.txt"

MODEL_CASES = 6
RESET_CHECKS = 1000
RUN_MINUTES = 30


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH; Icarus Verilog 12 or later is needed")
    return path


# Read one "name = N" line, which must appear exactly once
def figure(output, name):
    found = re.findall(rf"^{name} = (\d+)\s*$", output, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the bench printed {len(found)} '{name} = N' lines, expected one")
    return int(found[0])


# Read the model bench's case lines and check them against its totals
def model_figures(output):
    cases = re.findall(r"^case (\w+): (\d+) failures\s*$", output, re.MULTILINE)
    failures = figure(output, "failures")
    done = figure(output, "cases")
    if done != MODEL_CASES or len(cases) != MODEL_CASES:
        raise BenchError(f"the model bench ended after {len(cases)} of {MODEL_CASES} cases")
    names = [name for name, _ in cases]
    if len(set(names)) != len(names):
        raise BenchError("the model bench repeated a case")
    if sum(int(count) for _, count in cases) != failures:
        raise BenchError(f"the case failures do not add up to failures = {failures}")
    return failures


def reset_figures(output):
    checks = figure(output, "checks")
    if checks < RESET_CHECKS:
        raise BenchError(f"the reset test sampled {checks} points, fewer than {RESET_CHECKS}")
    return figure(output, "unknowns")


def run_bench(name, sources, top, folder, defines=(), timeout_s=RUN_MINUTES * 60):
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing source {source}")

    command = [tool("iverilog"), "-g2012", "-s", top, "-o", str(image)]
    command += [f"-D{define}" for define in defines]
    command += [str(source) for source in sources]
    print(f"compiling {name}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {name}:\n{result.stdout}{result.stderr}")

    # Stream the progress and failures, not the bench's own figure lines
    print(f"running {name}", flush=True)
    process = subprocess.Popen([tool("vvp"), "-n", str(image)], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    stopped = threading.Event()

    def stop():
        stopped.set()
        process.kill()

    timer = threading.Timer(timeout_s, stop)
    timer.start()
    lines = []
    try:
        for line in process.stdout:
            lines.append(line)
            if line.startswith(("case ", "FAIL", "UNKNOWN", "FATAL")):
                print(f"  {name}: {line.rstrip().replace(' = ', ' is ')}", flush=True)
        returncode = process.wait()
    finally:
        timer.cancel()
    output = "".join(lines)
    log.write_text(output)
    if stopped.is_set():
        raise BenchError(f"{name} ran past {timeout_s:g} s and was stopped, see {log}")
    if returncode != 0:
        tail = "\n".join(output.splitlines()[-10:])
        raise BenchError(f"{name} stopped with exit {returncode}, see {log}:\n{tail}")
    return output


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set")
        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        for case in (RUNNING, DEAD):
            if not case.is_file():
                raise BenchError(f"missing parameter file {case}")

        output = run_bench("tb_teklo_vco", [BENCHES / "tb_teklo_vco.sv", MODEL, SEQUENCER], "tb_teklo_vco",
                           folder, [f'RUNNING_PARAMS="{RUNNING}"', f'DEAD_PARAMS="{DEAD}"'])
        failures = model_figures(output)
        output = run_bench("tb_teklo_seq_reset", [BENCHES / "tb_teklo_seq_reset.sv", SEQUENCER],
                           "tb_teklo_seq_reset", folder)
        unknowns = reset_figures(output)
    except BenchError as error:
        print(f"seq error: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
