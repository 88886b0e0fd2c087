#!/usr/bin/env python3
"""Generates the datasheet plot cases in datasheet/ beside it for tests/test_datasheet_plots.py.

Run it from anywhere with python3; it rewrites every file under datasheet/. The model
records follow the model's curve-CORNER.csv, the CI record a run folder's values.csv,
and the wake run ngspice wrdata with wr_singlescale and wr_vecnames.
"""

import math
import shutil
from pathlib import Path

HERE = Path(__file__).resolve().parent / "datasheet"

# corner, vcc, f at 0 and at vcc (GHz), least amplitude (mV)
MODEL = [("tt", 1.2, 56.0, 64.0, 600.0), ("ss_hot", 1.08, 55.5, 62.5, 340.0),
         ("ss_cold", 1.08, 55.7, 62.8, 480.0), ("ff_cold", 1.32, 57.0, 66.0, 760.0),
         ("ff_hot", 1.32, 57.5, 66.5, 740.0)]

# transistor figures, each value distinct so that a swapped row or corner shows
CI = {"band_low": ("GHz", {"tt": 56.83, "ss_hot": 57.86, "ss_cold": 57.29, "ff_cold": 57.99, "ff_hot": 57.19}),
      "band_high": ("GHz", {"tt": 66.22, "ss_hot": 65.37, "ss_cold": 65.72, "ff_cold": 67.21, "ff_hot": 67.11}),
      "amplitude": ("mV", {"tt": 632.4, "ss_hot": 348.8, "ss_cold": 497.7, "ff_cold": 786.0, "ff_hot": 769.6})}

# wake run: pd falls through vddd/2 at 2.025 ns, ready rises through it at 11.025 ns
WAKE_FREQUENCY = 4e9
WAKE_STOP = 16e-9
SUPPLY = 1.2


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path.relative_to(HERE.parent)}")


def model_text(corner, vcc, f_low, f_high, amp_least, points=41):
    lines = [f"# generated test record of the model at {corner}", "vtune_v,freq_ghz,amp_mv,wakeup_ns"]
    for index in range(points):
        vtune = vcc * index / (points - 1)
        step = 1.0 / (1.0 + math.exp(-(vtune / vcc - 0.55) * 16.0))
        frequency = f_low + (f_high - f_low) * step
        amplitude = amp_least * (1.0 + 0.4 * vtune / vcc)
        lines.append(f"{vtune:.4f},{frequency:.4f},{amplitude:.2f},{8.0 - 2.0 * vtune / vcc:.3f}")
    return "\n".join(lines) + "\n"


def ci_text(drop=None):
    lines = ["row,where,value,unit,netlist", "active_current,tt,30.03,mA,schematic"]
    for row, (unit, values) in CI.items():
        for corner, value in values.items():
            if (row, corner) != drop:
                lines.append(f"{row},{corner},{value},{unit},schematic")
    lines.append(f"band_low,tt,{CI['band_low'][1]['tt']},GHz,schematic")
    lines.append("gneg_low,tt,3.17,,schematic")
    return "\n".join(lines) + "\n"


def level(now, edge, start, stop):
    """Linear 50 ps edge from start to stop, as a fraction of the supply."""
    if now <= edge:
        return start
    if now >= edge + 50e-12:
        return stop
    return start + (stop - start) * (now - edge) / 50e-12


def wake_text(with_ready=True):
    step = 1.0 / (WAKE_FREQUENCY * 16)
    names = ["time", "vd", "v(pd)", "v(vddd)"] + (["v(ready)"] if with_ready else [])
    lines = [" " + "".join(f"{name:<16s}" for name in names).rstrip()]
    index = 0
    now = 0.0
    while now <= WAKE_STOP:
        # Growth from 1 mV with tau = 0.5 ns from 3 ns, inside 10% of 0.4 V at 7.093 ns
        envelope = 0.0 if now < 3e-9 else 0.4 / (1.0 + 399.0 * math.exp(-(now - 3e-9) / 0.5e-9))
        row = [now, envelope * math.sin(2.0 * math.pi * WAKE_FREQUENCY * now),
               SUPPLY * level(now, 2e-9, 1.0, 0.0), SUPPLY]
        if with_ready:
            row.append(SUPPLY * level(now, 11e-9, 0.0, 1.0))
        lines.append(" " + " ".join(f"{value: .9e}" for value in row))

        # step unevenly, as a variable-step simulator does
        index += 1
        now += step * (1.0 + 0.3 * math.sin(0.7 * index))
    return "\n".join(lines) + "\n"


def main():
    if HERE.exists():
        shutil.rmtree(HERE)

    # model records at the five corners
    for corner, vcc, f_low, f_high, amp_least in MODEL:
        write(HERE / "model" / f"curve-{corner}.csv", model_text(corner, vcc, f_low, f_high, amp_least))

    # CI record and wake run
    write(HERE / "ci" / "values.csv", ci_text())
    write(HERE / "wake" / "wake.txt", wake_text())
    write(HERE / "wake" / "commit.txt", "generated test case\n")

    # garbled and short records
    text = model_text(*MODEL[1])
    lines = text.splitlines()
    lines[12] = lines[12].replace(".", "O", 1)
    write(HERE / "garbled" / "curve-ss_hot.csv", "\n".join(lines) + "\n")
    write(HERE / "short" / "curve-ss_hot.csv", model_text(*MODEL[1], points=40))
    write(HERE / "no_header" / "curve-ss_hot.csv", "\n".join(text.splitlines()[0:1] + text.splitlines()[2:]) + "\n")
    write(HERE / "ci_missing" / "values.csv", ci_text(drop=("amplitude", "ff_hot")))
    write(HERE / "ci_garbled" / "values.csv", ci_text().replace("65.37", "65.3.7"))
    write(HERE / "ci_conflict" / "values.csv", ci_text() + "band_high,ff_cold,66.00,GHz,schematic\n")
    write(HERE / "wake_no_ready" / "wake.txt", wake_text(with_ready=False))
    write(HERE / "wake_no_ready" / "commit.txt", "generated test case\n")


if __name__ == "__main__":
    main()
