"""TEKLO waveform measurement tests."""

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


# Ramp runs: output amplitude (mV) and frequency (GHz) before and after the ramp, the
# overshoot (%) over and after the ramp, and the settling (ns) from the ramp's end, whole
# cycles at the new frequency
RAMPS = {
    "ramp_up.txt": (310.0, 56.0, 465.0, 65.0, 20.0, 2 / 65.0),
    "ramp_down.txt": (420.0, 65.0, 280.0, 56.0, 15.0, 5 / 56.0),
    "ramp_smooth.txt": (360.0, 60.0, 450.0, 60.0, 0.0, 0.0),
}
FLATS = {"flat_360.txt": (360.0, 60.0), "flat_310.txt": (310.0, 56.0)}

# Each order puts the least amplitude at another point: low, mid, then high
ORDERS = [
    {"ramp": "ramp_up.txt", "mid": "flat_360.txt"},
    {"ramp": "ramp_smooth.txt", "mid": "flat_310.txt"},
    {"ramp": "ramp_down.txt", "mid": "flat_360.txt"},
]
LEAST = [310.0, 310.0, 280.0]

# vce_max_v, strip_vss_max_v, strip_vtune_max_v and vce_min_v of the two runs, each
# worst in one run or the other
PEAKS = [(1.41, 1.52, 0.91, 0.31), (1.55, 1.38, 1.02, 0.27)]
CPU = {"ramp": 1500.0, "mid": 400.0}


def stage_runs(folder, order, rotation):
    for index, run in enumerate(["ramp", "mid"]):
        place = folder / run
        place.mkdir()
        shutil.copy(CASES / order[run], place / "tune_wave.txt")
        vce, strip, gate, least = PEAKS[(index + rotation) % 2]
        lines = [f"vce_max_v = {vce}", f"strip_vss_max_v = {strip}", f"strip_vtune_max_v = {gate}",
                 f"vce_min_v = {least}"]
        if run == "mid":
            lines += ["idd_ma = 15.5", "iref_margin_v = 0.42"]
        (place / "run.log").write_text("Circuit: tune\n" + "\n".join(lines) + "\n")
        (place / "cpu.txt").write_text(f"{CPU[run]}\n")


def test_ramp_of_known_response():
    for case, (low_amp, low_freq, high_amp, high_freq, overshoot, settling) in RAMPS.items():
        figures = teklo_wave.measure_point(CASES / case, True)
        print(f"{case}: {figures}")
        assert figures["low_frequency"] == pytest.approx(low_freq * 1e9, rel=1e-4)
        assert figures["low_amplitude"] == pytest.approx(low_amp * 1e-3, rel=2e-3)
        assert figures["high_frequency"] == pytest.approx(high_freq * 1e9, rel=1e-4)
        assert figures["high_amplitude"] == pytest.approx(high_amp * 1e-3, rel=2e-3)
        assert figures["overshoot"] == pytest.approx(overshoot, abs=0.05)
        assert figures["settling"] == pytest.approx(settling * 1e-9, abs=1e-12)


def test_ramp_ends_from_the_source():
    # Ramp over cycles 30 to 50 of the 56 GHz plan and its 20 swept cycles
    figures = teklo_wave.measure_point(CASES / "ramp_up.txt", True)
    sweep = sum(1.0 / (56e9 + 9e9 * (index + 0.5) / 20) for index in range(20))
    print(f"ramp from {figures['ramp_begin'] * 1e9:.5f} to {figures['ramp_end'] * 1e9:.5f} ns")
    assert figures["ramp_begin"] == pytest.approx(30 / 56e9, abs=1e-14)
    assert figures["ramp_end"] == pytest.approx(30 / 56e9 + sweep, abs=1e-14)


def test_flat_point_of_known_frequency():
    for case, (amplitude, frequency) in FLATS.items():
        figures = teklo_wave.measure_point(CASES / case, False)
        print(f"{case}: {figures}")
        assert figures["frequency"] == pytest.approx(frequency * 1e9, rel=1e-4)
        assert figures["amplitude"] == pytest.approx(amplitude * 1e-3, rel=2e-3)


@pytest.mark.parametrize("rotation", [0, 1])
@pytest.mark.parametrize("index", range(len(ORDERS)))
def test_tune_command_picks_the_worst_in_every_order(tmp_path, index, rotation):
    order = ORDERS[index]
    stage_runs(tmp_path, order, rotation)
    result = run_tool("tune", tmp_path)
    assert result.returncode == 0
    values = figures(result.stdout)
    low_amp, low_freq, high_amp, high_freq, overshoot, settling = RAMPS[order["ramp"]]
    mid_amp, mid_freq = FLATS[order["mid"]]
    assert values["f_low_ghz"] == pytest.approx(low_freq, abs=0.01)
    assert values["f_mid_ghz"] == pytest.approx(mid_freq, abs=0.01)
    assert values["f_high_ghz"] == pytest.approx(high_freq, abs=0.01)
    assert values["amp_low_mv"] == pytest.approx(low_amp, abs=0.5)
    assert values["amp_mid_mv"] == pytest.approx(mid_amp, abs=0.5)
    assert values["amp_high_mv"] == pytest.approx(high_amp, abs=0.5)
    assert values["amp_min_mv"] == pytest.approx(LEAST[index], abs=0.5)
    assert values["idd_ma"] == pytest.approx(15.5)
    assert values["iref_margin_v"] == pytest.approx(0.42)
    assert values["vce_max_v"] == pytest.approx(1.55)
    assert values["vce_min_v"] == pytest.approx(0.27)
    assert values["strip_vss_max_v"] == pytest.approx(1.52)
    assert values["strip_vtune_max_v"] == pytest.approx(1.02)
    assert values["strip_peak_v"] == pytest.approx(1.52)
    assert values["step_overshoot_pct"] == pytest.approx(overshoot, abs=0.05)
    assert values["step_settle_ns"] == pytest.approx(settling, abs=0.001)

    # CPU time against the simulated time of each run
    for run in ["ramp", "mid"]:
        _, columns = teklo_wave.read_waveform(CASES / order[run])
        simulated = columns[0][-1] * 1e9
        assert values[f"{run}_sim_ns"] == pytest.approx(simulated, abs=0.01)
        assert values[f"{run}_cpu_s"] == pytest.approx(CPU[run])
        assert values[f"{run}_cpu_s_per_ns"] == pytest.approx(CPU[run] / simulated, rel=1e-3)
    assert values["cpu_min"] == pytest.approx(sum(CPU.values()) / 60.0, abs=0.01)


@pytest.mark.parametrize("case, ramped, message", [
    ("flat_360.txt", True, "no Vtune ramp"),
    ("ramp_up.txt", False, "a Vtune ramp in column 'vsource' where none belongs"),
    ("sine_60ghz.txt", True, "3 columns, expected time, output, tank and Vtune source"),
])
def test_point_with_the_wrong_ramp_fails(case, ramped, message):
    with pytest.raises(teklo_wave.WaveformError, match=message):
        teklo_wave.measure_point(CASES / case, ramped)


@pytest.mark.parametrize("case, ramped, message", [
    ("short_12_cycles.txt", False, "short_12_cycles.txt: 11 cycles after the start of oscillation, 20 are needed"),
    ("cut_mid_line.txt", False, "cut_mid_line.txt:775: 2 columns where the header names 4"),
    ("ramp_cut.txt", True, "ramp_cut.txt: 0 cycles after the Vtune ramp's end at 0.674 ns, 20 are needed"),
])
def test_truncated_point_fails(case, ramped, message):
    with pytest.raises(teklo_wave.WaveformError) as failure:
        teklo_wave.measure_point(CASES / case, ramped)
    print(failure.value)
    assert message in str(failure.value)


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "ramp" / "tune_wave.txt").unlink(), "ramp/tune_wave.txt: no such file"),
    (lambda folder: shutil.copy(CASES / "garbled_value.txt", folder / "mid" / "tune_wave.txt"),
     "mid/tune_wave.txt:21: unparsed line"),
    (lambda folder: shutil.copy(CASES / "short_12_cycles.txt", folder / "mid" / "tune_wave.txt"),
     "mid/tune_wave.txt: 11 cycles after the start of oscillation, 20 are needed"),
    (lambda folder: shutil.copy(CASES / "cut_mid_line.txt", folder / "mid" / "tune_wave.txt"),
     "mid/tune_wave.txt:775: 2 columns where the header names 4"),
    (lambda folder: shutil.copy(CASES / "ramp_cut.txt", folder / "ramp" / "tune_wave.txt"),
     "ramp/tune_wave.txt: 0 cycles after the Vtune ramp's end"),
    (lambda folder: (folder / "ramp" / "run.log").write_text(
        "vce_max_v = 1.41\nstrip_vss_max_v = 1.5\nstrip_vtune_max_v = 0.9\n"),
     "ramp/run.log: no figure vce_min_v"),
    (lambda folder: (folder / "mid" / "run.log").write_text(
        "vce_max_v = 1.4\nstrip_vss_max_v = 1.5\nstrip_vtune_max_v = 1.0\nvce_min_v = 0.3\nidd_ma = 1x5\n"
        "iref_margin_v = 0.4\n"),
     "unparsed figure line 'idd_ma = 1x5'"),
    (lambda folder: (folder / "mid" / "run.log").unlink(), "mid/run.log: no such file"),
    (lambda folder: (folder / "ramp" / "cpu.txt").unlink(), "ramp/cpu.txt: no such file"),
    (lambda folder: (folder / "mid" / "cpu.txt").write_text("12O.5\n"), "mid/cpu.txt: unparsed CPU time '12O.5'"),
])
def test_bad_tune_input_fails_without_figures(tmp_path, damage, message):
    stage_runs(tmp_path, ORDERS[0], 0)
    damage(tmp_path)
    result = run_tool("tune", tmp_path)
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


PAIR_SHARED = """.subckt teklo_pair ta tb vbp off vss
XQA1 ta ba e vss npn13g2 nx=8
XQB1 tb bb e vss npn13g2 nx=8
.ends
"""
PAIR_OWN = """.subckt teklo_pair ta tb vbp tg off vss
XQA1 ta ba ea vss npn13G2 Nx=8
XREA1 ea tail vss rppd w=16e-6 l=1e-6 m=1 b=0
XQB1 tb bb eb vss npn13G2 Nx=8
+ 
XREB1 eb tail vss rppd w=16e-6 l=1e-6 m=1 b=0
.ends
"""


def cells(folder, pair):
    path = folder / "cells.spice"
    path.write_text(".subckt teklo_line a b\nR1 a e 1\n.ends\n" + pair)
    return path


@pytest.mark.parametrize("run, pair, ramp_run, emitters", [
    ("ramp", PAIR_SHARED, 1, 1), ("mid", PAIR_SHARED, 0, 1), ("ramp", PAIR_OWN, 1, 2), ("mid", PAIR_OWN, 0, 2),
])
def test_tune_deck_carries_the_run_and_the_halving_change(tmp_path, monkeypatch, run, pair, ramp_run, emitters):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells(tmp_path, pair)))
    text = teklo_wave.tune_deck_text(ROOT, run, step="0.065p", reltol="1e-5").splitlines()
    print("\n".join(text[:3]))
    assert text[0].startswith("TEKLO tune bench")
    assert text[1:3] == [".include /run/header.spice", f".include {tmp_path / 'cells.spice'}"]
    assert f".param ramp_run={ramp_run}" in text
    assert f".param pair_emitters={emitters}" in text
    assert ".param tune_step=0.065p" in text
    assert text[text.index(".control") + 1] == "option reltol=1e-5"
    assert [line for line in text if line.startswith("option reltol")] == ["option reltol=1e-5"]
    assert not any("$ROOT" in line for line in text), "a $ROOT was left for ngspice"
    assert any(line.startswith(".subckt teklo_seqio") for line in text), "the macro was not inlined"


def test_tune_deck_probes_both_pairs():
    text = (ROOT / "benches" / "tune.sp").read_text()
    for probe in ["v(xdut.xcore.xpair.e)", "v(xdut.xcore.xpair.ea)", "v(xdut.xcore.xpair.eb)"]:
        assert probe in text, f"no probe {probe}"
    assert ".param slew_time=20n" in text


@pytest.mark.parametrize("pair, message", [
    ("", "no subcircuit teklo_pair"),
    (".subckt teklo_pair ta tb vbp off vss\nXQA1 ta ba em vss npn13g2\n.ends\n",
     "teklo_pair has neither the emitters ea and eb nor the emitter e"),
])
def test_tune_deck_without_a_known_pair_fails(tmp_path, monkeypatch, pair, message):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells(tmp_path, pair)))
    with pytest.raises(teklo_wave.WaveformError, match=message):
        teklo_wave.tune_deck_text(ROOT, "ramp")


def test_tune_deck_without_the_run_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    with pytest.raises(teklo_wave.WaveformError, match="SIGNOFF_HEADER"):
        teklo_wave.tune_deck_text(ROOT, "mid")


@pytest.mark.parametrize("script, message", [
    ("echo 'Error: no such vector vd'", "tune mid: exit 0\n  Error: no such vector vd"),
    ("exit 1", "tune ramp: exit 1"),
])
def test_failed_tune_simulation_fails(tmp_path, monkeypatch, script, message):
    stub = tmp_path / "bin" / "ngspice"
    stub.parent.mkdir()
    stub.write_text(f"#!/bin/sh\nif [ \"$(basename \"$PWD\")\" = {message.split(':')[0][5:]} ]; then {script}; fi\n")
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", f"{stub.parent}:{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells(tmp_path, PAIR_SHARED)))
    with pytest.raises(teklo_wave.WaveformError) as failure:
        teklo_wave.simulate_tune(ROOT, tmp_path / "run", 2)
    print(failure.value)
    assert message in str(failure.value)
