"""TEKLO sequencer tests in Icarus Verilog."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "teklo_seq.sv", ROOT / "rtl" / "teklo_seq_cosim.sv"]
BENCHES = ROOT / "tests" / "seq"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH; Icarus Verilog 12 or later is needed for the sequencer tests")
    return path


def compile_bench(sources, image, top=None):
    command = [tool("iverilog"), "-g2012", "-o", str(image)]
    if top:
        command += ["-s", top]
    command += [str(source) for source in sources]
    print("compiling:", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, f"iverilog failed:\n{result.stdout}{result.stderr}"


def run_bench(image):
    print("running:", image.name)
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=300)
    print(result.stdout)
    assert result.returncode == 0, f"vvp failed:\n{result.stdout}{result.stderr}"
    return result.stdout


def figure(output, name):
    found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    assert len(found) == 1, f"the bench printed no single '{name} = N' line:\n{output}"
    return int(found[0])


def test_sequencer_bench(tmp_path):
    image = tmp_path / "tb_teklo_seq.vvp"
    compile_bench([BENCHES / "tb_teklo_seq.sv", *RTL], image, "tb_teklo_seq")
    output = run_bench(image)
    assert figure(output, "checks") >= 90, "the bench stopped before its last check"
    assert figure(output, "failures") == 0, "the sequencer bench reported failures"


def test_reset_leaves_no_unknown_output(tmp_path):
    image = tmp_path / "tb_teklo_seq_reset.vvp"
    compile_bench([BENCHES / "tb_teklo_seq_reset.sv", RTL[0]], image, "tb_teklo_seq_reset")
    output = run_bench(image)
    assert figure(output, "checks") >= 1000, "the reset test sampled too few points"
    assert figure(output, "unknowns") == 0, "an output was unknown after reset"


def test_cosim_image_has_one_top(tmp_path):
    image = tmp_path / "teklo_seq.vvp"
    compile_bench(RTL, image, "teklo_seq_cosim")
    scopes = re.findall(r'^S_\S+ \.scope module, "(\w+)" "(\w+)"', image.read_text(), re.MULTILINE)
    print("scopes:", scopes)
    tops = [name for name, _ in scopes if name == "teklo_seq_cosim"]
    assert tops == ["teklo_seq_cosim"], "d_cosim needs teklo_seq_cosim as the only top module"
