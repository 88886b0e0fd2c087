"""TEKLO sequencer bench script tests."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "seq"

sys.path.insert(0, str(ROOT / "tools"))
import teklo_seq  # noqa: E402


def text(name):
    return (CASES / name).read_text()


def test_clean_model_output_reads_zero():
    assert teklo_seq.model_figures(text("model_clean.txt")) == 0


def test_failing_model_output_reads_its_count():
    assert teklo_seq.model_figures(text("model_failing.txt")) == 3


@pytest.mark.parametrize("case, message", [
    ("model_early.txt", "0 'failures = N' lines"),
    ("model_short.txt", "ended after 5 of 6 cases"),
    ("model_repeated.txt", "2 'failures = N' lines"),
    ("model_unequal.txt", "do not add up"),
])
def test_incomplete_model_output_fails(case, message):
    with pytest.raises(teklo_seq.BenchError, match=message):
        teklo_seq.model_figures(text(case))


def test_reset_output_reads_unknowns():
    assert teklo_seq.reset_figures(text("reset_clean.txt")) == 0
    assert teklo_seq.reset_figures(text("reset_unknowns.txt")) == 3


def test_short_reset_test_fails():
    with pytest.raises(teklo_seq.BenchError, match="sampled 12 points"):
        teklo_seq.reset_figures(text("reset_few.txt"))


def test_compile_error_fails(tmp_path):
    with pytest.raises(teklo_seq.BenchError, match="iverilog failed"):
        teklo_seq.run_bench("bench_broken", [CASES / "bench_broken.sv"], "bench_broken", tmp_path)


def test_bench_that_stops_early_fails(tmp_path):
    output = teklo_seq.run_bench("bench_stops", [CASES / "bench_stops.sv"], "bench_stops", tmp_path)
    with pytest.raises(teklo_seq.BenchError, match="0 'failures = N' lines"):
        teklo_seq.model_figures(output)


def test_fatal_error_fails(tmp_path):
    with pytest.raises(teklo_seq.BenchError, match="stopped with exit 1"):
        teklo_seq.run_bench("bench_fatal", [CASES / "bench_fatal.sv"], "bench_fatal", tmp_path)


def test_hung_bench_is_stopped(tmp_path):
    with pytest.raises(teklo_seq.BenchError, match="ran past 3 s"):
        teklo_seq.run_bench("bench_hangs", [CASES / "bench_hangs.sv"], "bench_hangs", tmp_path, timeout_s=3)


def test_missing_source_fails(tmp_path):
    with pytest.raises(teklo_seq.BenchError, match="missing source"):
        teklo_seq.run_bench("nothing", [tmp_path / "absent.sv"], "absent", tmp_path)


def test_benches_pass_on_the_sequencer(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "teklo_seq.py")], capture_output=True,
                            text=True, env=environment, timeout=600)
    print(f"exit {result.returncode}\n{result.stdout}{result.stderr}")
    assert result.returncode == 0
    lines = [line for line in result.stdout.splitlines() if " = " in line]
    assert lines == ["failures = 0", "unknowns = 0"]
