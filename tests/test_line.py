"""TEKLO line quality factor test."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"

# The line's series loss is set for Q = 20 at 60 GHz and 27 C.
Q_TARGET = 20.0
F_TARGET = 60e9
PORTS = " ".join(f"a{k}" for k in range(1, 17)) + " " + " ".join(f"b{k}" for k in range(1, 17))


def deck(c_end, f_start, f_stop, points, line):
    return f"""TEKLO line alone
.lib {MODELS}/cornerCAP.lib cap_typ
.lib {MODELS}/cornerRES.lib res_typ
.include {line}
.temp 27
Vvcc vcc 0 1.2
Xline {PORTS} vcc 0 teklo_line
Cend a1 b1 {c_end}
Iin b1 a1 dc 0 ac 1
.control
set num_threads=1
ac lin {points} {f_start} {f_stop}
let z = v(a1) - v(b1)
let zm = abs(z)
let zp = 180/pi*cph(z)
wrdata impedance.txt zm zp
.endc
.end
"""


def simulate(folder, c_end, f_start=40e9, f_stop=80e9, points=4001, line=ROOT / "spice" / "teklo_line.sp"):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    (folder / "line.sp").write_text(deck(c_end, f_start, f_stop, points, line))
    result = subprocess.run(["ngspice", "-b", "line.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not re.search(r"^Error", result.stdout + result.stderr, re.M), result.stdout + result.stderr
    rows = []
    for line in (folder / "impedance.txt").read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4:
            rows.append((float(fields[0]), float(fields[1]), float(fields[3])))
    assert len(rows) == points, f"expected {points} frequency points, got {len(rows)}"
    return rows


def resonance(rows):
    """Frequency of the |Z| peak, refined by the zero of the phase."""
    peak = max(range(len(rows)), key=lambda i: rows[i][1])
    assert 0 < peak < len(rows) - 1, "the impedance peak lies at the edge of the sweep"
    for i in range(max(peak - 400, 0), min(peak + 400, len(rows) - 1)):
        (f1, _, p1), (f2, _, p2) = rows[i], rows[i + 1]
        if p1 > 0 >= p2:
            return f1 + (f2 - f1) * p1 / (p1 - p2), rows[peak][1]
    raise AssertionError("no phase zero near the impedance peak")


def half_power_band(rows, z_peak):
    """Lower and upper frequencies where |Z| falls to the peak over sqrt(2)."""
    level = z_peak / math.sqrt(2)
    edges = []
    for (f1, z1, _), (f2, z2, _) in zip(rows, rows[1:]):
        if (z1 - level) * (z2 - level) < 0:
            edges.append(f1 + (f2 - f1) * (level - z1) / (z2 - z1))
    assert len(edges) >= 2, "the sweep does not hold both half-power edges"
    return edges[0], edges[1]


def tune_end(folder, line=ROOT / "spice" / "teklo_line.sp"):
    """Ideal end capacitance that resonates the line at 60 GHz."""
    c_end = 100e-15
    for step in range(6):
        f0, _ = resonance(simulate(folder, c_end, points=801, line=line))
        print(f"step {step}: C_end = {c_end * 1e15:.2f} fF resonates at {f0 / 1e9:.3f} GHz")
        if abs(f0 - F_TARGET) < 0.02e9:
            break
        c_end *= (f0 / F_TARGET) ** 2.6
    assert abs(f0 - F_TARGET) < 0.05e9, f"could not tune the line to 60 GHz ({f0 / 1e9:.3f} GHz)"
    return c_end


def test_unloaded_line_q(tmp_path):
    # tune the open end to 60 GHz with an ideal capacitor
    c_end = tune_end(tmp_path)

    # measure Q by the half-power bandwidth and by the phase slope
    rows = simulate(tmp_path, c_end, f_start=50e9, f_stop=70e9, points=4001)
    f0, z_peak = resonance(rows)
    low, high = half_power_band(rows, z_peak)
    q_band = f0 / (high - low)
    index = min(range(len(rows)), key=lambda i: abs(rows[i][0] - f0))
    (fa, _, pa), (fb, _, pb) = rows[index - 5], rows[index + 5]
    q_phase = -f0 / 2 * math.radians(pb - pa) / (fb - fa)
    print(f"resonance {f0 / 1e9:.3f} GHz, |Z| peak {z_peak:.1f} Ohm, band {low / 1e9:.3f} to {high / 1e9:.3f} GHz")
    print(f"Q from the bandwidth {q_band:.2f}, from the phase slope {q_phase:.2f}")
    assert abs(q_band - Q_TARGET) / Q_TARGET < 0.05, f"bandwidth Q {q_band:.2f} is not 20"
    assert abs(q_phase - Q_TARGET) / Q_TARGET < 0.05, f"phase-slope Q {q_phase:.2f} is not 20"


def test_q_scales_with_series_loss(tmp_path):
    # a line with twice the strip resistance must read half the Q
    text = (ROOT / "spice" / "teklo_line.sp").read_text()
    doubled = text.replace(".param rstrip={", ".param rstrip={2*")
    assert doubled != text, "the line file has no rstrip parameter"
    (tmp_path / "line_double.sp").write_text(doubled)
    c_end = tune_end(tmp_path)
    rows = simulate(tmp_path, c_end, f_start=50e9, f_stop=70e9, line=tmp_path / "line_double.sp")
    f0, z_peak = resonance(rows)
    low, high = half_power_band(rows, z_peak)
    q_band = f0 / (high - low)
    expected = Q_TARGET / 2 * f0 / F_TARGET
    print(f"doubled loss: resonance {f0 / 1e9:.3f} GHz, Q {q_band:.2f}, expected {expected:.2f}")
    assert abs(q_band - expected) / expected < 0.06
