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


CELLS = """* cells of a test run
.subckt teklo_pair ta tb vbp off vss
XQA1 ta ba e vss npn13G2 Nx=8
XQB1 tb bb e vss npn13G2 Nx=8
.ends
.subckt teklo_bias vcc vss iref en det ref vbp vbn vccs off
X444 vss vss vss vss npn13g2 nx=1
.ends
"""


def run_cells(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    return cells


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


# Tuning points: the case's output amplitude (mV) and frequency (GHz)
POINTS = {
    "flat_310.txt": (310.0, 56.0),
    "flat_360.txt": (360.0, 60.0),
    "flat_420.txt": (420.0, 65.0),
}

# Each order puts the least amplitude at another point
ORDERS = [
    {"low": "flat_310.txt", "mid": "flat_360.txt", "high": "flat_420.txt"},
    {"low": "flat_420.txt", "mid": "flat_310.txt", "high": "flat_360.txt"},
    {"low": "flat_360.txt", "mid": "flat_420.txt", "high": "flat_310.txt"},
]
CURRENTS = {"low": 16.5, "mid": 15.5, "high": 14.5}


def stage_points(folder, order):
    for point in ["low", "mid", "high"]:
        place = folder / point
        place.mkdir()
        shutil.copy(CASES / order[point], place / "tune_wave.txt")
        lines = [f"idd_ma = {CURRENTS[point]}", f"iref_margin_v = {0.42 if point == 'mid' else 0.40}"]
        (place / "run.log").write_text("Circuit: tune\n" + "\n".join(lines) + "\n")


def test_point_of_known_frequency_and_amplitude():
    for case, (amplitude, frequency) in POINTS.items():
        figures = teklo_wave.measure_point(CASES / case)
        print(f"{case}: {figures}")
        assert figures["frequency"] == pytest.approx(frequency * 1e9, rel=1e-4)
        assert figures["amplitude"] == pytest.approx(amplitude * 1e-3, rel=2e-3)


@pytest.mark.parametrize("order", ORDERS)
def test_tune_command_picks_the_least_amplitude_in_every_order(tmp_path, order):
    stage_points(tmp_path, order)
    result = run_tool("tune", tmp_path)
    assert result.returncode == 0
    values = figures(result.stdout)
    for point in ["low", "mid", "high"]:
        amplitude, frequency = POINTS[order[point]]
        assert values[f"f_{point}_ghz"] == pytest.approx(frequency, abs=0.01)
        assert values[f"amp_{point}_mv"] == pytest.approx(amplitude, abs=0.5)
        assert values[f"idd_{point}_ma"] == pytest.approx(CURRENTS[point])
    assert values["amp_min_mv"] == pytest.approx(310.0, abs=0.5)
    assert values["idd_ma"] == pytest.approx(15.5)
    assert values["iref_margin_v"] == pytest.approx(0.42)


@pytest.mark.parametrize("case, message", [
    ("step_up.txt", "a Vtune step"),
    ("sine_60ghz.txt", "3 columns, expected time, output, tank and Vtune source"),
])
def test_point_with_a_step_or_the_wrong_columns_fails(case, message):
    with pytest.raises(teklo_wave.WaveformError, match=message):
        teklo_wave.measure_point(CASES / case)


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "high" / "tune_wave.txt").unlink(), "high/tune_wave.txt: no such file"),
    (lambda folder: shutil.copy(CASES / "garbled_value.txt", folder / "mid" / "tune_wave.txt"),
     "mid/tune_wave.txt:21: unparsed line"),
    (lambda folder: (folder / "low" / "run.log").write_text("idd_ma = 16.1\n"),
     "low/run.log: no figure iref_margin_v"),
    (lambda folder: (folder / "mid" / "run.log").write_text("idd_ma = 1x5\niref_margin_v = 0.4\n"),
     "unparsed figure line 'idd_ma = 1x5'"),
    (lambda folder: (folder / "high" / "run.log").unlink(), "high/run.log: no such file"),
    (lambda folder: shutil.copy(CASES / "flat_12_cycles.txt", folder / "low" / "tune_wave.txt"),
     "low/tune_wave.txt: 11 cycles after the start of oscillation, 20 are needed"),
    (lambda folder: shutil.copy(CASES / "step_up.txt", folder / "high" / "tune_wave.txt"),
     "high/tune_wave.txt: a Vtune step"),
    (lambda folder: shutil.copy(CASES / "cut_mid_line.txt", folder / "mid" / "tune_wave.txt"),
     "mid/tune_wave.txt:775: 2 columns where the header names 4"),
])
def test_bad_tune_input_fails_without_figures(tmp_path, damage, message):
    stage_points(tmp_path, ORDERS[0])
    damage(tmp_path)
    result = run_tool("tune", tmp_path)
    assert result.returncode != 0
    assert result.stdout == "", "a figure was printed for a bad input"
    assert message in result.stderr


# The Vtune step run: up from 0.20 to 0.30 V a side with a 20% peak, outside the 10% band
# for 10 cycles, then down to 0.20 V with a 15% dip, outside it for 8, at 60 GHz; settling
# is whole cycles plus the 2 ps between each step and the next cycle
STEP_RESPONSES = {"up": (200.0, 300.0, 20.0, 10 / 60.0 + 0.002), "down": (300.0, 200.0, 15.0, 8 / 60.0 + 0.002)}
STEP_PEAKS = "Circuit: retune\nvce_max_v = 1.55\nstrip_vss_max_v = 1.47\nstrip_vtune_max_v = 1.52\n"


def stage_retune(folder, case="steps_up_down.txt", log=STEP_PEAKS):
    place = folder / "steps"
    place.mkdir()
    shutil.copy(CASES / case, place / "retune_wave.txt")
    if log is not None:
        (place / "run.log").write_text(log)


def test_retune_command_reads_both_steps_and_the_peaks(tmp_path):
    stage_retune(tmp_path)
    result = run_tool("retune", tmp_path)
    assert result.returncode == 0
    values = figures(result.stdout)
    for step, (old, new, overshoot, settling) in STEP_RESPONSES.items():
        assert values[f"step_{step}_from_mv"] == pytest.approx(old, abs=0.5)
        assert values[f"step_{step}_to_mv"] == pytest.approx(new, abs=0.5)
        assert values[f"step_{step}_overshoot_pct"] == pytest.approx(overshoot, abs=0.05)
        assert values[f"step_{step}_settle_ns"] == pytest.approx(settling, abs=0.002)
    assert values["step_overshoot_pct"] == pytest.approx(20.0, abs=0.05)
    assert values["step_settle_ns"] == pytest.approx(10 / 60.0 + 0.002, abs=0.002)
    assert values["vce_max_v"] == pytest.approx(1.55)
    assert values["strip_peak_v"] == pytest.approx(1.52)


@pytest.mark.parametrize("case, log, message", [
    ("step_up.txt", STEP_PEAKS, "does not step up and back to its first level"),
    ("flat_360.txt", STEP_PEAKS, "does not step up and back to its first level"),
    ("steps_up_down.txt", None, "steps/run.log: no such file"),
    ("steps_up_down.txt", "vce_max_v = 1.5\nstrip_vss_max_v = 1.4\n", "no figure strip_vtune_max_v"),
    ("garbled_value.txt", STEP_PEAKS, "retune_wave.txt:21: unparsed line"),
])
def test_bad_retune_input_fails_without_figures(tmp_path, case, log, message):
    stage_retune(tmp_path, case, log)
    result = run_tool("retune", tmp_path)
    assert result.returncode != 0
    assert result.stdout == "", "a figure was printed for a bad input"
    assert message in result.stderr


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


def test_tune_deck_carries_the_run_the_point_and_the_halving_change(tmp_path, monkeypatch):
    cells = run_cells(tmp_path, monkeypatch)
    text = teklo_wave.tune_deck_text(ROOT, "high", step="0.065p", reltol="1e-5").splitlines()
    print("\n".join(text[:3]))
    assert text[0].startswith("TEKLO tune bench") and text[0].endswith(": high")
    assert text[1:3] == [".include /run/header.spice", f".include {cells}"]
    assert [line for line in text if line.startswith(".param tune_step=")] == [".param tune_step=0.065p"]
    assert [line for line in text if line.startswith(".param vstart=")] == [".param vstart={vdd}"]
    assert [line for line in text if line.startswith(".param ceq=")] == [".param ceq=151f"]
    assert text[text.index(".control") + 1] == "option reltol=1e-5"
    assert [line for line in text if line.startswith("option reltol")] == ["option reltol=1e-5"]
    assert not any("$ROOT" in line for line in text), "a $ROOT was left for ngspice"
    assert any(line.startswith(".subckt teklo_seqio") for line in text), "the macro was not inlined"


def test_each_point_sets_its_own_vtune(tmp_path, monkeypatch):
    run_cells(tmp_path, monkeypatch)
    for point, (vstart, ceq) in teklo_wave.POINT_PARAMS.items():
        text = teklo_wave.tune_deck_text(ROOT, point).splitlines()
        assert [line for line in text if line.startswith((".param vstart=", ".param ceq="))] == [
            f".param vstart={vstart}", f".param ceq={ceq}"]
    with pytest.raises(teklo_wave.WaveformError, match="no tuning point 'top'"):
        teklo_wave.tune_deck_text(ROOT, "top")


def test_a_deck_without_its_parameter_line_fails():
    with pytest.raises(teklo_wave.WaveformError, match="0 '.param vstart=' lines, one of each is needed"):
        teklo_wave.set_params("deck.sp", [".param ceq=1f"], {"vstart": "0", "ceq": "2f"})


def test_retune_deck_carries_the_run(tmp_path, monkeypatch):
    cells = run_cells(tmp_path, monkeypatch)
    text = teklo_wave.retune_deck_text(ROOT).splitlines()
    assert text[0].startswith("TEKLO Vtune step bench")
    assert text[1:3] == [".include /run/header.spice", f".include {cells}"]
    assert any(line.startswith(".subckt teklo_running") for line in text), "the running macro was not inlined"
    assert not any("$ROOT" in line for line in text), "a $ROOT was left for ngspice"


def test_tune_deck_without_the_run_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    with pytest.raises(teklo_wave.WaveformError, match="SIGNOFF_HEADER"):
        teklo_wave.tune_deck_text(ROOT, "mid")


@pytest.mark.parametrize("script, message", [
    ("echo 'Error: no such vector vd'", "tune_mid: exit 0\n  Error: no such vector vd"),
    ("exit 1", "tune_low: exit 1"),
])
def test_failed_tune_simulation_fails(tmp_path, monkeypatch, script, message):
    stub_ngspice(tmp_path, monkeypatch, f"if [ \"$(basename \"$PWD\")\" = {message.split(':')[0][5:]} ]; then {script}; fi")
    run_cells(tmp_path, monkeypatch)
    with pytest.raises(teklo_wave.WaveformError) as failure:
        teklo_wave.simulate_tune(ROOT, tmp_path / "run", 2)
    print(failure.value)
    assert message in str(failure.value)


def stub_ngspice(tmp_path, monkeypatch, script):
    """An ngspice on PATH that runs a shell script in the run's folder."""
    stub = tmp_path / "bin" / "ngspice"
    stub.parent.mkdir()
    stub.write_text(f"#!/bin/sh\n{script}\n")
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", f"{stub.parent}:{os.environ['PATH']}")


def counting_ngspice(tmp_path, monkeypatch, pause=0.0):
    """A stub ngspice that logs each run's folder and writes a finished waveform file."""
    stub_ngspice(tmp_path, monkeypatch, f"sleep {pause}\npwd >> {tmp_path / 'runs.log'}\necho 'time vd' > tune_wave.txt")
    return tmp_path / "runs.log"


@pytest.mark.parametrize("jobs", [1, 3])
def test_tune_decks_run_once_in_a_signoff_run(tmp_path, monkeypatch, jobs):
    runs = counting_ngspice(tmp_path, monkeypatch)
    run_cells(tmp_path, monkeypatch)
    spec = tmp_path / "out" / "spec"
    monkeypatch.setenv("SIGNOFF_DIR", str(spec / "tune" / "tt"))
    teklo_wave.simulate_tune(ROOT, spec / "tune" / "tt", jobs)
    monkeypatch.setenv("SIGNOFF_DIR", str(spec / "model" / "tt"))
    teklo_wave.simulate_tune(ROOT, spec / "model" / "tt" / "transistors", 1, ("mid",))
    ran = runs.read_text().splitlines()
    print("\n".join(ran))
    assert len(ran) == 3, "the model's mid deck ran again"
    mid = spec / "model" / "tt" / "transistors" / "mid"
    assert mid.is_symlink() and mid.resolve() == (spec / "tune" / "tt" / "mid").resolve()
    assert all(Path(line).parent == spec.parent / teklo_wave.SHARED_FOLDER for line in ran)
    if jobs == 1:
        assert Path(ran[0]).name == teklo_wave.deck_key((spec / "tune" / "tt" / "mid" / "run.sp").read_text()), \
            "the mid deck did not go first"


def test_a_changed_deck_is_not_shared(tmp_path, monkeypatch):
    runs = counting_ngspice(tmp_path, monkeypatch)
    run_cells(tmp_path, monkeypatch)
    spec = tmp_path / "out" / "spec"
    monkeypatch.setenv("SIGNOFF_DIR", str(spec / "tune" / "tt"))
    teklo_wave.simulate_tune(ROOT, spec / "tune" / "tt", 1, ("mid",))
    monkeypatch.setenv("TEKLO_TUNE_STEP", "0.02p")
    monkeypatch.setenv("SIGNOFF_DIR", str(spec / "model" / "tt"))
    teklo_wave.simulate_tune(ROOT, spec / "model" / "tt" / "transistors", 1, ("mid",))
    assert len(runs.read_text().splitlines()) == 2


def test_a_bench_waits_for_the_run_of_another(tmp_path, monkeypatch):
    """Two benches started together: one runs the mid deck, the other waits for it and takes it."""
    runs = counting_ngspice(tmp_path, monkeypatch, pause=2)
    cells = run_cells(tmp_path, monkeypatch)
    spec = tmp_path / "out" / "spec"
    processes = []
    for bench in ("tune", "model"):
        environment = dict(os.environ, SIGNOFF_DIR=str(spec / bench / "tt"), SIGNOFF_NETLIST=str(cells))
        processes.append(subprocess.Popen(
            [sys.executable, str(TOOL), "tune", "--run", "--points", "mid", "--dir", str(spec / bench / "tt" / "x")],
            env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True))
    outputs = [process.communicate(timeout=60)[0] for process in processes]
    print("\n".join(outputs))
    assert len(runs.read_text().splitlines()) == 1
    assert sum("waiting for the run" in output for output in outputs) == 1
    assert all((spec / bench / "tt" / "x" / "mid").is_symlink() for bench in ("tune", "model"))


def test_a_failed_shared_run_is_run_again(tmp_path, monkeypatch):
    stub_ngspice(tmp_path, monkeypatch, f"pwd >> {tmp_path / 'runs.log'}\nexit 1")
    run_cells(tmp_path, monkeypatch)
    spec = tmp_path / "out" / "spec"
    for bench in ("tune", "model"):
        monkeypatch.setenv("SIGNOFF_DIR", str(spec / bench / "tt"))
        with pytest.raises(teklo_wave.WaveformError, match="tune_mid: exit 1"):
            teklo_wave.simulate_tune(ROOT, spec / bench / "tt" / "x", 1, ("mid",))
        assert (spec / bench / "tt" / "x" / "mid" / "run.log").is_file(), "the failed run's log is not linked"
    assert len((tmp_path / "runs.log").read_text().splitlines()) == 2


def write_step_wave(path, frequency, amplitude=0.7, current=0.03, stop=3e-9, points_per_cycle=200):
    """A halving-test waveform: time, output and supply current columns."""
    import math
    count = int(stop * frequency * points_per_cycle)
    lines = ["time vd idd"]
    for index in range(count + 1):
        time = stop * index / count
        lines.append(f"{time:.9e} {amplitude * math.sin(2 * math.pi * frequency * time):.9e} {-current:.9e}")
    path.write_text("\n".join(lines) + "\n")


def test_step_run_reads_its_window(tmp_path):
    write_step_wave(tmp_path / "wave.txt", 58.2e9)
    figures = teklo_wave.measure_step(tmp_path / "wave.txt")
    print(figures)
    assert figures["frequency"] == pytest.approx(58.2e9, rel=1e-4)
    assert figures["amplitude"] == pytest.approx(0.7, rel=1e-3)
    assert figures["idd"] == pytest.approx(0.03, rel=1e-6)


@pytest.mark.parametrize("stop, message", [
    (2.5e-9, "before the window's end"),
])
def test_short_step_run_fails(tmp_path, stop, message):
    write_step_wave(tmp_path / "wave.txt", 58.2e9, stop=stop)
    with pytest.raises(teklo_wave.WaveformError, match=message):
        teklo_wave.measure_step(tmp_path / "wave.txt")


def test_slow_step_run_has_too_few_cycles(tmp_path):
    write_step_wave(tmp_path / "wave.txt", 30e9)
    with pytest.raises(teklo_wave.WaveformError, match="28 cycles from 2 to 3 ns, 40 are needed"):
        teklo_wave.measure_step(tmp_path / "wave.txt")


def figures_at(frequencies):
    return {limit: {"frequency": f * 1e9} for limit, f in frequencies.items()}


def test_halving_picks_the_coarsest_step_in_the_band():
    # the figures of the 2-to-3 ns window at ff_hot on the extracted core, trap (runs/2026-12-25-sweep)
    converged, move, moves = teklo_wave.halving(figures_at({20: 57.2033, 10: 57.3658, 5: 57.4064}))
    print(moves)
    assert converged == 10
    assert move == pytest.approx(100 * (57.4064 - 57.3658) / 57.3658)
    assert [(coarse, fine) for coarse, fine, _ in moves] == [(20, 10), (10, 5)]


def test_halving_that_never_settles_reports_the_finest_move():
    # the same window with gear, which converges more slowly (runs/2026-12-25-sweep)
    converged, move, _ = teklo_wave.halving(figures_at({40: 56.7807, 20: 57.1192, 10: 57.2449, 5: 57.3469}))
    assert converged == 5
    assert move == pytest.approx(100 * (57.3469 - 57.2449) / 57.2449)
    assert move > teklo_wave.HALVING_BAND_PCT


def test_limits_that_are_not_halvings_fail():
    with pytest.raises(teklo_wave.WaveformError, match="not a halving"):
        teklo_wave.halving(figures_at({40: 57.7, 10: 58.2}))


def test_step_deck_carries_the_run_and_its_limit(tmp_path, monkeypatch):
    cells = run_cells(tmp_path, monkeypatch)
    text = teklo_wave.step_deck_text(ROOT, 5).splitlines()
    assert text[1:3] == [".include /run/header.spice", f".include {cells}"]
    assert [line for line in text if line.startswith(".param step_limit=")] == [".param step_limit=5f"]
    assert any(line.startswith(".subckt teklo_running") for line in text), "the running macro was not inlined"
    assert not any("$ROOT" in line for line in text), "a $ROOT was left for ngspice"


def test_halving_method_is_given_once(tmp_path, monkeypatch):
    run_cells(tmp_path, monkeypatch)
    own = [line for line in teklo_wave.tune_deck_text(ROOT, "low").splitlines() if line.startswith("option method=")]
    assert own == ["option method=trap"]
    text = teklo_wave.tune_deck_text(ROOT, "low", method="gear").splitlines()
    assert [line for line in text if line.startswith("option method=")] == ["option method=gear"]


def test_decks_hold_every_npn_thermal_node_at_ambient(tmp_path, monkeypatch):
    run_cells(tmp_path, monkeypatch)
    for text in (teklo_wave.tune_deck_text(ROOT, "mid"), teklo_wave.step_deck_text(ROOT, 10),
                 teklo_wave.retune_deck_text(ROOT)):
        lines = text.splitlines()
        nodes = [line for line in lines if line.startswith(".nodeset")]
        assert nodes == [".nodeset v(xdut.xcore.xpair.xqa1.t)=0 v(xdut.xcore.xpair.xqb1.t)=0 v(xdut.xbias.x444.t)=0"]
        assert lines.index(nodes[-1]) < lines.index(".control")


def test_deck_without_a_readable_netlist_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/no-such-cells.spice")
    with pytest.raises(teklo_wave.WaveformError, match="no-such-cells.spice: cannot be read"):
        teklo_wave.tune_deck_text(ROOT, "mid")


def test_step_deck_takes_another_method_for_a_sweep(tmp_path, monkeypatch):
    run_cells(tmp_path, monkeypatch)
    own = [line for line in teklo_wave.step_deck_text(ROOT, 10).splitlines() if line.startswith("option method=")]
    assert own == ["option method=trap"], "the halving test runs the tune decks' method"
    text = teklo_wave.step_deck_text(ROOT, 2.5, method="gear").splitlines()
    assert [line for line in text if line.startswith("option method=")] == ["option method=gear"]
    assert [line for line in text if line.startswith(".param step_limit=")] == [".param step_limit=2.5f"]


@pytest.mark.parametrize("given, expected", [(None, teklo_wave.STEP_LIMITS_FS), ("40,20,10,5,2.5", (40, 20, 10, 5, 2.5))])
def test_step_limits_of_a_sweep(monkeypatch, given, expected):
    if given is None:
        monkeypatch.delenv("TEKLO_STEP_LIMITS", raising=False)
    else:
        monkeypatch.setenv("TEKLO_STEP_LIMITS", given)
    assert teklo_wave.step_limits() == expected


@pytest.mark.parametrize("given, message", [("10", "two limits or more"), ("10,five", "limits in fs"),
                                            ("10,0", "each above 0")])
def test_bad_step_limits_fail(monkeypatch, given, message):
    monkeypatch.setenv("TEKLO_STEP_LIMITS", given)
    with pytest.raises(teklo_wave.WaveformError, match=message):
        teklo_wave.step_limits()


def test_a_sweep_to_2p5_fs_prints_its_figures(tmp_path):
    for limit, frequency in ((5, 57.40e9), (2.5, 57.42e9)):
        place = tmp_path / f"{limit:g}fs"
        place.mkdir()
        write_step_wave(place / "step_wave.txt", frequency)
    lines = teklo_wave.run_step(tmp_path, (5, 2.5))
    values = figures("\n".join(lines))
    assert values["f_2p5fs_ghz"] == pytest.approx(57.42, abs=1e-3)
    assert values["step_fs"] == 5
    assert values["halving_5_2p5fs_pct"] == pytest.approx(100 * 0.02 / 57.40, rel=0.05)
