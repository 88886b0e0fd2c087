"""TEKLO datasheet plot tests."""

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from matplotlib import image

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
TOOL = ROOT / "tools" / "datasheet_plots.py"

sys.path.insert(0, str(ROOT / "tools"))
import datasheet_plots  # noqa: E402

spec = importlib.util.spec_from_file_location("make_datasheet_cases", ROOT / "tests" / "cases" / "make_datasheet_cases.py")
generator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generator)

CORNERS = {corner: vcc for corner, vcc, *_ in generator.MODEL}


def run_tool(out, model=CASES / "model", ci=CASES / "ci", wake=CASES / "wake", plots=None):
    command = [sys.executable, str(TOOL), "--out", str(out)]
    for option, folder in (("--model", model), ("--ci", ci), ("--wake", wake)):
        if folder is not None:
            command += [option, str(folder)]
    if plots:
        command += ["--plots", plots]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    print(f"exit {result.returncode}\n{result.stdout}{result.stderr}")
    return result


def model_with(tmp_path, case):
    """The good model records with ss_hot taken from another case folder."""
    folder = tmp_path / "model"
    shutil.copytree(CASES / "model", folder)
    shutil.copy(CASES / case / "curve-ss_hot.csv", folder / "curve-ss_hot.csv")
    return folder


def test_plots_from_generated_records(tmp_path):
    print("plotting the generated records")
    out = tmp_path / "out"
    result = run_tool(out)
    assert result.returncode == 0
    for name, size in (("tuning", (768, 552)), ("amplitude", (768, 552)), ("wakeup", (768, 720))):
        path = out / f"{name}.png"
        assert path.stat().st_size < 100 * 1024, f"{name}.png is {path.stat().st_size} bytes"
        height, width = image.imread(path).shape[:2]
        assert (width, height) == size

    # each corner's transistor figures go to their own corner and row
    for corner in CORNERS:
        low = generator.CI["band_low"][1][corner]
        high = generator.CI["band_high"][1][corner]
        amplitude = generator.CI["amplitude"][1][corner]
        assert f"tuning {corner}: " in result.stdout
        assert f"transistors {low:.2f} and {high:.2f} GHz" in result.stdout.split(f"tuning {corner}: ")[1].split("\n")[0]
        assert f"transistors {amplitude:.0f} mV" in result.stdout.split(f"amplitude {corner}: ")[1].split("\n")[0]


def test_model_record_values():
    print("reading the generated model records")
    model = datasheet_plots.read_model(CASES / "model", CORNERS)
    for corner, vcc, f_low, f_high, amp_least in generator.MODEL:
        comment, columns = model[corner]
        assert comment == f"generated test record of the model at {corner}"
        assert len(columns["vtune_v"]) == 41
        assert columns["vtune_v"][-1] == pytest.approx(vcc, abs=1e-4)
        assert columns["freq_ghz"][0] == pytest.approx(f_low, abs=0.01)
        assert columns["freq_ghz"][-1] == pytest.approx(f_high, abs=0.01)
        assert min(columns["amp_mv"]) == pytest.approx(amp_least, abs=0.01)


def test_ci_record_values():
    print("reading the generated CI record")
    values = datasheet_plots.read_ci(CASES / "ci", CORNERS)
    for row, (_, corners) in generator.CI.items():
        for corner, value in corners.items():
            assert values[row, corner] == value
    assert len(values) == 15


def test_wake_edges():
    print("reading the generated wake run")
    wake = datasheet_plots.read_wake(CASES / "wake")
    assert wake["enable"] == pytest.approx(2.025e-9, abs=2e-12)
    assert wake["ready"] == pytest.approx(11.025e-9, abs=2e-12)
    assert wake["wakeup"] == pytest.approx(7.093e-9 - 2.025e-9, abs=0.3e-9)
    assert wake["commit"] == "generated test case"
    final = [amplitude for _, _, amplitude in wake["cycles"][-20:]]
    assert min(final) == pytest.approx(0.4, rel=0.02)


def test_wakeup_plot_alone(tmp_path):
    print("plotting the wake run without the other records")
    out = tmp_path / "out"
    result = run_tool(out, model=None, ci=None, plots="wakeup")
    assert result.returncode == 0
    assert sorted(path.name for path in out.iterdir()) == ["wakeup.png"]


@pytest.mark.parametrize("case, message", [
    ("garbled", "is not a number"),
    ("short", "40 points, expected 41"),
    ("no_header", "expected the header vtune_v,freq_ghz,amp_mv,wakeup_ns"),
])
def test_bad_model_record_fails(tmp_path, case, message):
    print(f"plotting with the {case} model record at ss_hot")
    out = tmp_path / "out"
    result = run_tool(out, model=model_with(tmp_path, case))
    assert result.returncode == 1
    assert "curve-ss_hot.csv" in result.stderr and message in result.stderr
    assert not out.exists() or not list(out.iterdir())


def test_missing_model_record_fails(tmp_path):
    print("plotting with no record at ss_cold")
    folder = tmp_path / "model"
    shutil.copytree(CASES / "model", folder)
    (folder / "curve-ss_cold.csv").unlink()
    result = run_tool(tmp_path / "out", model=folder)
    assert result.returncode == 1
    assert "curve-ss_cold.csv: no such file" in result.stderr


@pytest.mark.parametrize("case, message", [
    ("ci_missing", "no amplitude at ff_hot"),
    ("ci_garbled", "band_high '65.3.7' is not a number"),
    ("ci_conflict", "band_high at ff_cold is given twice with different values"),
    ("model", "values.csv: no such file"),
])
def test_bad_ci_record_fails(tmp_path, case, message):
    print(f"plotting with the CI record of {case}")
    result = run_tool(tmp_path / "out", ci=CASES / case)
    assert result.returncode == 1
    assert message in result.stderr


@pytest.mark.parametrize("case, remove, message", [
    ("wake_no_ready", None, "no v(ready) column"),
    ("wake", "wake.txt", "no wake.txt"),
    ("wake", "commit.txt", "commit.txt: no such file"),
])
def test_bad_wake_run_fails(tmp_path, case, remove, message):
    print(f"plotting the wake run of {case} without {remove}")
    folder = tmp_path / "wake"
    shutil.copytree(CASES / case, folder)
    if remove:
        (folder / remove).unlink()
    result = run_tool(tmp_path / "out", wake=folder)
    assert result.returncode == 1
    assert message in result.stderr


def test_unknown_plot_fails(tmp_path):
    print("asking for a plot that does not exist")
    result = run_tool(tmp_path / "out", plots="tuning,noise")
    assert result.returncode == 1
    assert "--plots takes some of" in result.stderr
