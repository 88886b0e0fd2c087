"""TEKLO waveform measurement tests."""

import itertools
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "tools" / "teklo_wave.py"

sys.path.insert(0, str(ROOT / "tools"))
import teklo_wave  # noqa: E402


def run_tool(bench, folder, with_env=True):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if with_env:
        environment["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, str(TOOL), bench], capture_output=True, text=True,
                            env=environment, timeout=120)
    print(f"{bench} exit {result.returncode}\n{result.stdout}{result.stderr}")
    return result


def figures(output):
    values = {}
    for line in output.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, f"an output line is not 'name = number': {line!r}"
        values[name] = float(number)
    return values


def stage(folder, mapping):
    for target, case in mapping.items():
        shutil.copy(CASES / case, folder / target)


def test_sine_of_known_frequency():
    frequency, amplitude = teklo_wave.measure_tune(CASES / "sine_60ghz.txt")
    print(f"sine: {frequency / 1e9:.6f} GHz, {amplitude * 1e3:.3f} mV")
    assert frequency == pytest.approx(60e9, rel=1e-4)
    assert amplitude == pytest.approx(0.350, rel=2e-3)


def test_rising_crossings_of_the_difference():
    frequency, _ = teklo_wave.measure_tune(CASES / "edge_30_then_60ghz.txt")
    print(f"rising crossings: {frequency / 1e9:.6f} GHz")
    assert frequency == pytest.approx(60e9, rel=1e-3)

    # Show that falling crossings, or outn - outp, read this case differently
    _, columns = teklo_wave.read_waveform(CASES / "edge_30_then_60ghz.txt")
    time, inverted = columns[0], [-value for value in columns[1]]
    swapped, _ = teklo_wave.final_window("inverted", time, inverted, teklo_wave.cycles_of(time, inverted))
    print(f"falling crossings: {swapped / 1e9:.6f} GHz")
    assert abs(swapped / 60e9 - 1.0) > 0.01


@pytest.mark.parametrize("case", ["periods_up.txt", "periods_down.txt"])
def test_unequal_periods_in_both_orders(case):
    frequency, amplitude = teklo_wave.measure_tune(CASES / case)
    expected = 20.0 / (10.0 / 55e9 + 10.0 / 65e9)
    print(f"{case}: {frequency / 1e9:.6f} GHz against {expected / 1e9:.6f} GHz, {amplitude * 1e3:.3f} mV")
    assert frequency == pytest.approx(expected, rel=1e-4)
    assert amplitude == pytest.approx(0.320, rel=2e-3)


AMPLITUDES = {"amp_310.txt": (56.0, 310.0), "amp_360.txt": (60.0, 360.0), "amp_420.txt": (65.0, 420.0)}


@pytest.mark.parametrize("order", list(itertools.permutations(AMPLITUDES)))
def test_tune_command_in_every_order(tmp_path, order):
    stage(tmp_path, dict(zip(["tune_low.txt", "tune_mid.txt", "tune_high.txt"], order)))
    result = run_tool("tune", tmp_path)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert sorted(values) == sorted(["f_low_ghz", "f_mid_ghz", "f_high_ghz", "amp_low_mv", "amp_mid_mv",
                                     "amp_high_mv", "amp_min_mv"])
    for point, case in zip(["low", "mid", "high"], order):
        frequency, amplitude = AMPLITUDES[case]
        assert values[f"f_{point}_ghz"] == pytest.approx(frequency, abs=0.01)
        assert values[f"amp_{point}_mv"] == pytest.approx(amplitude, abs=0.5)
    assert values["amp_min_mv"] == pytest.approx(310.0, abs=0.5)


# The expected figures are where the envelope enters the 10% band for good, less
# the pd edge at 2.025 ns. Cycles are 0.25 ns long, so the figure may sit up to
# half a cycle either side.
@pytest.mark.parametrize("case, expected", [("wake_growth.txt", 4e-9 + 0.5e-9 * 8.1861 - 2.025e-9),
                                            ("wake_overshoot.txt", 3e-9 + 1.5e-9 * 1.6094 - 2.025e-9)])
def test_wake_known_settling(tmp_path, case, expected):
    stage(tmp_path, {"wake.txt": case})
    result = run_tool("wake", tmp_path)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert list(values) == ["wakeup_ns"]
    assert values["wakeup_ns"] == pytest.approx(expected * 1e9, abs=0.15)


def test_pd_edge_at_half_vddd():
    time = [0.0, 1.0, 2.0, 3.0]
    edge = teklo_wave.falling_edge(time, [1.08, 1.08, 0.0, 0.0], [1.08] * 4)
    assert edge == pytest.approx(1.5)
    assert teklo_wave.falling_edge(time, [0.0, 1.08, 1.08, 1.08], [1.08] * 4) is None


@pytest.mark.parametrize("bench, mapping, message", [
    ("tune", {"tune_low.txt": "sine_60ghz.txt", "tune_mid.txt": "sine_60ghz.txt"}, "tune_high.txt: no such file"),
    ("tune", {"tune_low.txt": "sine_60ghz.txt", "tune_mid.txt": "garbled_value.txt",
              "tune_high.txt": "sine_60ghz.txt"}, "tune_mid.txt:21: unparsed line"),
    ("tune", {"tune_low.txt": "cut_mid_line.txt", "tune_mid.txt": "sine_60ghz.txt",
              "tune_high.txt": "sine_60ghz.txt"}, "tune_low.txt:770: 2 columns where the header names 3"),
    ("tune", {"tune_low.txt": "sine_60ghz.txt", "tune_mid.txt": "sine_60ghz.txt",
              "tune_high.txt": "short_12_cycles.txt"}, "11 cycles after the start of oscillation"),
    ("wake", {}, "wake.txt: no such file"),
    ("wake", {"wake.txt": "wake_growing.txt"}, "not settled"),
    ("wake", {"wake.txt": "wake_no_edge.txt"}, "no falling edge of pd"),
    ("wake", {"wake.txt": "garbled_value.txt"}, "wake.txt:21: unparsed line"),
])
def test_bad_input_fails_without_figures(tmp_path, bench, mapping, message):
    stage(tmp_path, mapping)
    result = run_tool(bench, tmp_path)
    assert result.returncode != 0
    assert result.stdout == "", "a figure was printed for a bad input"
    assert message in result.stderr


def test_no_run_folder_fails(tmp_path):
    result = run_tool("wake", tmp_path, with_env=False)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr
