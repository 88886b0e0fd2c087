#!/usr/bin/env python3
"""Generates the sequencer bench cases in this folder for tests/test_seq_bench.py.

Run it from anywhere with python3; it rewrites every case beside it. The text
cases follow the output of tests/seq/tb_teklo_vco.sv and
tests/seq/tb_teklo_seq_reset.sv, and the Verilog cases are benches that fail
to compile, stop early or hang.
"""

from pathlib import Path

HERE = Path(__file__).resolve().parent
NAMES = ["enable_running", "dead_tank", "short_pd_pulse", "pd_clock_stopped", "reset_every_state", "enable_phases"]


def write(name, text):
    (HERE / name).write_text(text)
    print(f"wrote {name} ({len(text.splitlines())} lines)")


def model_output(counts, totals=True, repeat_failures=False, failures=None):
    lines = ["teklo_vco: read running.txt: 16 sections", "teklo_vco sequencer bench: running tank, dead tank"]
    for name, count in zip(NAMES, counts):
        lines.append(f"running case {name}")
        lines += [f"FAIL at {1000 * index + 1} ps in {name}: a check (running: bias_en=1 osc_ok=1 ready=0 timeout=0)"
                  for index in range(count)]
        lines.append(f"case {name}: {count} failures")
    if totals:
        lines.append(f"cases = {len(counts)}")
        lines.append(f"failures = {sum(counts) if failures is None else failures}")
        if repeat_failures:
            lines.append(f"failures = {sum(counts)}")
    return "\n".join(lines) + "\n"


def reset_output(checks, unknowns):
    lines = ["teklo_seq reset test", "reset with unknown inputs and no clock"]
    lines += [f"UNKNOWN at {5000 + index} ps on an output change: bias_en=x ready=0 timeout=0"
              for index in range(unknowns)]
    lines += [f"checks = {checks}", f"unknowns = {unknowns}"]
    return "\n".join(lines) + "\n"


# Model bench outputs
write("model_clean.txt", model_output([0] * 6))
write("model_failing.txt", model_output([0, 2, 0, 1, 0, 0]))
write("model_early.txt", model_output([0, 0, 0], totals=False))
write("model_short.txt", model_output([0, 0, 0, 0, 0]))
write("model_repeated.txt", model_output([0] * 6, repeat_failures=True))
write("model_unequal.txt", model_output([0, 2, 0, 0, 0, 0], failures=1))

# Reset test outputs
write("reset_clean.txt", reset_output(4123, 0))
write("reset_unknowns.txt", reset_output(4123, 3))
write("reset_few.txt", reset_output(12, 0))

# Benches that fail
write("bench_broken.sv", "// broken bench\n\nmodule bench_broken;\n    initial begin\n"
      "        $display(\"cases = 0\")\n    end\nendmodule\n")
write("bench_stops.sv", "// bench that stops early\n\nmodule bench_stops;\n    initial begin\n"
      "        $display(\"case enable_running: 0 failures\");\n        $stop;\n"
      "        $display(\"failures = 0\");\n    end\nendmodule\n")
write("bench_hangs.sv", "// bench that hangs without advancing time\n\nmodule bench_hangs;\n"
      "    logic toggle = 1'b0;\n    initial begin\n        $display(\"case enable_running: 0 failures\");\n"
      "        forever toggle = ~toggle;\n    end\nendmodule\n")
write("bench_fatal.sv", "// bench that ends in a fatal error\n\nmodule bench_fatal;\n    initial begin\n"
      "        $display(\"failures = 0\");\n        $fatal(1, \"cannot open the parameter file\");\n"
      "    end\nendmodule\n")
