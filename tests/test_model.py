"""TEKLO model and model bench tests."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SOURCES = [ROOT / "benches" / "teklo_vco_bench.sv", ROOT / "rtl" / "teklo_vco.sv", ROOT / "rtl" / "teklo_seq.sv"]

sys.path.insert(0, str(ROOT / "tools"))
import teklo_model  # noqa: E402

# Values of tests/cases/model_lumped.txt
LUMPED_L = 10e-12
LUMPED_R = 0.1
LUMPED_TC1 = 4e-3
LUMPED_C = 2 * 100e-15 + 200e-15 + 200e-15 + 100e-15
LUMPED_G = 1e-3 + 1e-3
PAIR_G0, PAIR_SLOPE = -20e-3, 20e-3
START_V = 0.5e-3
BIAS_SETTLE = 2e-9
TRIP_V, TRIP_DELAY = 0.1, 0.2e-9
GAIN = 0.5


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH; Icarus Verilog 12 or later is needed for the model tests")
    return path


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "teklo_vco_bench.vvp"
    command = [tool("iverilog"), "-g2012", "-s", "teklo_vco_bench", "-o", str(path)] + [str(s) for s in SOURCES]
    print("compiling:", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, f"iverilog failed:\n{result.stdout}{result.stderr}"
    return path


def run_model(image, folder, case, vcc=1.2, temp=27.0, points=1):
    folder.mkdir(parents=True, exist_ok=True)
    if case is not None:
        shutil.copy(CASES / case, folder / teklo_model.PARAMS)
    print(f"running the model on {case} at {vcc} V, {temp} C")
    result = subprocess.run([tool("vvp"), "-n", str(image), f"+vcc={vcc}", f"+temp={temp}", f"+points={points}"],
                            cwd=folder, capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    return result


def lumped_answer(temp):
    """Resonance, held swing and wake-up of the lumped case in closed form."""
    r = LUMPED_R * (1 + LUMPED_TC1 * (temp - 27))
    omega = math.sqrt(1 / (LUMPED_L * LUMPED_C) - (r / LUMPED_L) ** 2)
    series_g = r / (r ** 2 + (omega * LUMPED_L) ** 2)
    swing = -(PAIR_G0 + LUMPED_G + series_g) / PAIR_SLOPE

    # C_eq is half the slope of the susceptance in omega
    def susceptance(w):
        return w * LUMPED_C - w * LUMPED_L / (r ** 2 + (w * LUMPED_L) ** 2)
    c_eq = (susceptance(omega * 1.0001) - susceptance(omega * 0.9999)) / (omega * 0.0002) / 2
    small = PAIR_G0 + PAIR_SLOPE * 0.001 + LUMPED_G + series_g
    sigma = -small / (2 * c_eq)
    wake = BIAS_SETTLE + math.log(((swing / START_V) ** 2 - 1) / (1 / 0.81 - 1)) / (2 * sigma)
    trip = BIAS_SETTLE + math.log(((swing / START_V) ** 2 - 1) / ((swing / TRIP_V) ** 2 - 1)) / (2 * sigma)
    return omega / (2 * math.pi), swing, wake, trip + TRIP_DELAY


# ---------------------------------------------------------------- Fourier extraction

def uneven_times(stop, step):
    times = [0.0]
    index = 0
    while times[-1] < stop:
        index += 1
        times.append(times[-1] + step * (1.0 + 0.5 * math.sin(0.7 * index)))
    return np.array(times)


@pytest.mark.parametrize("resistance, capacitance", [(50.0, 100e-15), (-80.0, 30e-15), (500.0, 10e-15)])
def test_admittance_of_known_rc(resistance, capacitance):
    frequency, amplitude = 60e9, 0.3
    omega = 2 * math.pi * frequency
    time = uneven_times(1e-9, 0.05e-12)
    current = amplitude * np.sin(omega * time) / resistance + capacitance * amplitude * omega * np.cos(omega * time)
    current += 2e-3 + 0.4 * current[0] * np.sin(2 * omega * time)
    g, c = teklo_model.admittance(time, current, frequency, amplitude, 0.3e-9 + 1.1e-12, 3)
    print(f"G {g * 1e3:.4f} mS for {1e3 / resistance:.4f}, C {c * 1e15:.4f} fF for {capacitance * 1e15:.4f}")
    assert g == pytest.approx(1 / resistance, rel=1e-3)
    assert c == pytest.approx(capacitance, rel=1e-3)


def test_admittance_needs_the_whole_window():
    time = uneven_times(0.2e-9, 0.1e-12)
    with pytest.raises(teklo_model.BenchError, match="outside the waveform"):
        teklo_model.admittance(time, np.sin(time), 60e9, 0.1, 0.15e-9, 4)


def test_mean_and_first_rise():
    time = np.linspace(0.0, 1e-9, 101)
    ramp = time / 1e-9
    assert teklo_model.mean_over(time, ramp, 0.2e-9, 0.6e-9) == pytest.approx(0.4)
    assert teklo_model.first_rise(time, ramp, 0.25, 0.0) == pytest.approx(0.25e-9)
    assert teklo_model.first_rise(time, 1.0 - ramp, 0.25, 0.0) is None


# ---------------------------------------------------------------- readers of the bench

def test_line_structure_of_the_ladder():
    line = teklo_model.line_structure()
    assert line["sections"] == 16
    assert line["names"] == {"r": "rstrip", "l": "lstrip", "c": "cstrip", "tc": "tcmetal"}
    assert teklo_model.route_capacitance() == "3f"


def test_line_structure_refuses_an_uneven_section(tmp_path):
    text = (ROOT / "spice" / "teklo_line.sp").read_text().replace("La9 am9 a10 {lstrip}", "La9 am9 a10 {lother}")
    (tmp_path / "line.sp").write_text(text)
    with pytest.raises(teklo_model.BenchError, match="do not share one l value"):
        teklo_model.line_structure(tmp_path / "line.sp")


def test_read_table_refuses_garbled_and_missing(tmp_path):
    names = ("frequency", "f_hz", "g_side")
    good = tmp_path / "good.txt"
    good.write_text(" frequency f_hz g_side\n 1e9 1e9 2e-3\n 2e9 2e9 3e-3\n")
    assert teklo_model.read_table(good, names)[2] == [2e-3, 3e-3]
    bad = tmp_path / "bad.txt"
    bad.write_text(" frequency f_hz g_side\n 1e9 1e9 2e-3\n 2e9 2e9 3e-3x\n")
    with pytest.raises(teklo_model.BenchError, match="unparsed line"):
        teklo_model.read_table(bad, names)
    with pytest.raises(teklo_model.BenchError, match="cannot be read"):
        teklo_model.read_table(tmp_path / "none.txt", names)


def test_model_output_parser_refuses_garbled_lines():
    line = ("point vtune_v=0.6 freq_hz=6e10 amp_v=0.5 wakeup_s=5e-9 ready=1 timeout=0 osc_ok_s=5e-9"
            " ready_s=4e-8 osc_ok_after_pd=0 idd_pd_a=1e-6 idd_active_a=0.02")
    assert teklo_model.parse_model_output(line, 1)[0]["freq_hz"] == 6e10
    with pytest.raises(teklo_model.BenchError, match="unparsed"):
        teklo_model.parse_model_output(line.replace("amp_v=0.5", "amp_v=0.5V"), 1)
    with pytest.raises(teklo_model.BenchError, match="without idd_active_a"):
        teklo_model.parse_model_output(line.replace(" idd_active_a=0.02", ""), 1)
    with pytest.raises(teklo_model.BenchError, match="printed 1 points, 2 expected"):
        teklo_model.parse_model_output(line, 2)
    with pytest.raises(teklo_model.BenchError, match="osc_ok stayed high"):
        teklo_model.parse_model_output(line.replace("osc_ok_after_pd=0", "osc_ok_after_pd=1"), 1)


def test_ambient_nodeset_covers_every_hbt_of_the_deck(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt teklo_bias vcc vss\nX444 vss vss vss vss npn13g2 nx=1\nXQR1 vcc b e vss npn13G2 Nx=1\n"
                       "XM1 a b vss vss sg13_lv_nmos w=1u l=1u\n.ends teklo_bias\n"
                       ".subckt teklo_comparator a b\nXM2 a b a a sg13_lv_pmos w=1u l=1u\n.ends teklo_comparator\n")
    control = ".control\nop\n.endc\n.end\n"
    deck = "title\nXbias vcc 0 teklo_bias\nXcmp a b teklo_comparator\nXrail src vcc bench_rail\n" + control
    started = teklo_model.ambient_start(deck, netlist)
    print(started)
    assert started == deck.replace(".control", ".nodeset v(xbias.x444.t)=0 v(xbias.xqr1.t)=0\n.control")
    without = "title\nXcmp a b teklo_comparator\n" + control
    assert teklo_model.ambient_start(without, netlist) == without
    with pytest.raises(teklo_model.BenchError, match="without its control section"):
        teklo_model.ambient_start("title\nXbias vcc 0 teklo_bias\n.end\n", netlist)


@pytest.mark.parametrize("nodeset", [False, True])
def test_grounded_dummy_hbt_op_at_125c(tmp_path, nodeset):
    # A lone npn13G2 with its pins on ground reproduces the model bench's singular
    # matrix at 125 C, and the ambient nodeset removes it.
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    deck = [
        "grounded dummy npn13G2",
        f".lib {models / 'cornerHBT.lib'} hbt_wcs",
        ".temp 125",
        "Vvcc vcc 0 1.08",
        "R1 vcc 0 1k",
        "X444 0 0 0 0 npn13G2 Nx=1",
        ".nodeset v(x444.t)=0" if nodeset else "",
        ".control",
        "option rshunt=1e12",
        "op",
        ".endc",
        ".end",
    ]
    (tmp_path / "run.sp").write_text("\n".join(deck) + "\n")
    print(f"running the grounded dummy, nodeset {nodeset}")
    result = subprocess.run([tool("ngspice"), "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    assert ("singular matrix" in log.lower()) != nodeset, log


# ---------------------------------------------------------------- model in Icarus

@pytest.mark.parametrize("temp", [27.0, 127.0])
def test_lumped_section_resonance_and_swing(image, tmp_path, temp):
    result = run_model(image, tmp_path, "model_lumped.txt", temp=temp)
    assert result.returncode == 0
    point = teklo_model.parse_model_output(result.stdout, 1)[0]
    frequency, swing, wake, osc_ok = lumped_answer(temp)
    print(f"expected {frequency:.6e} Hz, {swing:.5f} V a side, wake-up {wake:.4e} s, osc_ok {osc_ok:.4e} s")
    assert point["freq_hz"] == pytest.approx(frequency, rel=1e-5)
    assert point["amp_v"] == pytest.approx(2 * swing * GAIN, rel=1e-4)
    assert point["wakeup_s"] == pytest.approx(wake, abs=3e-12)
    assert point["osc_ok_s"] == pytest.approx(osc_ok, abs=2e-12)
    assert point["ready"] == 1 and point["timeout"] == 0
    assert point["idd_pd_a"] == pytest.approx(1e-6)
    assert point["idd_active_a"] == pytest.approx(0.02)


def test_hotter_line_holds_less_swing(image, tmp_path):
    cold = teklo_model.parse_model_output(run_model(image, tmp_path / "cold", "model_lumped.txt").stdout, 1)[0]
    hot = teklo_model.parse_model_output(run_model(image, tmp_path / "hot", "model_lumped.txt", temp=127).stdout, 1)[0]
    assert hot["amp_v"] < cold["amp_v"] * 0.98


def test_running_case_starts_near_60_ghz(image, tmp_path):
    result = run_model(image, tmp_path, "model_running.txt", points=3)
    assert result.returncode == 0
    points = teklo_model.parse_model_output(result.stdout, 3)
    for point in points:
        assert 50e9 < point["freq_hz"] < 70e9
        assert point["amp_v"] > 0.3 and point["ready"] == 1 and point["timeout"] == 0
    assert points[0]["freq_hz"] < points[1]["freq_hz"] < points[2]["freq_hz"], "the tank does not tune up with vtune"


def test_dead_tank_never_raises_osc_ok(image, tmp_path):
    result = run_model(image, tmp_path, "model_dead.txt")
    assert result.returncode == 0
    point = teklo_model.parse_model_output(result.stdout, 1)[0]
    assert "does not start" in result.stdout
    assert point["freq_hz"] == 0 and point["amp_v"] == 0
    assert point["osc_ok_s"] < 0 and point["ready"] == 0 and point["timeout"] == 1


@pytest.mark.parametrize("case, message", [
    (None, "cannot open the parameter file"),
    ("model_garbled.txt", "unparsed number '1e-11x'"),
    ("model_no_trip.txt", "no parameter trip_v"),
    ("model_hole.txt", "do not fill a grid"),
])
def test_bad_parameter_file_stops_the_model(image, tmp_path, case, message):
    result = run_model(image, tmp_path, case)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert "point " not in result.stdout


def test_retry_deck_loosens_the_tolerance_once():
    deck = "title\n.control\nset num_threads=1\ntran 1p 1n\n.endc\n.end\n"
    retried = teklo_model.retry_text(deck)
    assert retried.count(teklo_model.RETRY_OPTION) == 1
    assert retried.index("set num_threads=1") < retried.index(teklo_model.RETRY_OPTION) < retried.index("tran")
    with pytest.raises(teklo_model.BenchError, match="without its control section"):
        teklo_model.retry_text("title\ntran 1p 1n\n.end\n")
