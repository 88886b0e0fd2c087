#!/usr/bin/env python3
"""Generates the model parameter cases in this folder for tests/test_model.py.

Run it from anywhere with python3; it rewrites the model_*.txt cases beside it.
All are test inputs in the format that rtl/teklo_vco.sv reads, made of round numbers,
not figures of any run:

  model_running.txt   a 16-section tank that starts near 60 GHz
  model_dead.txt      the same tank with a pair too weak to start it
  model_lumped.txt    one lumped section with constant tables, whose resonance and
                      held swing tests/test_model.py computes in closed form
  model_garbled.txt   the lumped case with an unparsed number
  model_no_trip.txt   the lumped case without trip_v
  model_hole.txt      the lumped case with a varactor row missing from its grid
"""

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent

SCALARS = {
    "line_sections": 16,
    "line_l_h": 1.3e-12,
    "line_r_ohm": 0.025,
    "line_r_temp_c": 27,
    "line_tc1": 3.5e-3,
    "line_c_f": 2.2e-15,
    "route_c_f": 3e-15,
    "start_v": 0.5e-3,
    "bias_settle_s": 4e-9,
    "trip_v": 0.15,
    "trip_delay_s": 0.1e-9,
    "idd_pd_a": 1e-6,
}

VAR_BIAS = [round(-0.4 + 0.1 * index, 2) for index in range(22)]
VAR_SWING = [0.001] + [round(0.1 * index, 2) for index in range(1, 11)]
PAIR_FREQ = [55e9, 65e9]
PAIR_SWING = [0.001] + [round(0.05 * index, 2) for index in range(1, 21)]
LOAD_FREQ = [40e9 + 5e9 * index for index in range(9)]
LOAD_SWING = [0.001, 0.5, 1.0]


def varactor(bias, swing):
    """C from 6 to 12 fF across a step at 0.55 V, smoothed by the swing, and a Q of 6 at 60 GHz."""
    width = 0.1 + 0.5 * swing
    capacitance = round(9.0 + 3.0 * math.tanh((bias - 0.55) / width), 2) * 1e-15
    conductance = round(2 * math.pi * 60e9 * capacitance / 6.0 * 1e3, 3) * 1e-3
    return capacitance, conductance


def pair(frequency, swing, strength):
    """A conductance that falls with the swing as a limiting pair's does."""
    conductance = round(-strength / math.sqrt(1.0 + (swing / 0.2) ** 2), 3) * 1e-3
    capacitance = (200.0 + 20.0 * swing) * 1e-15
    current = (8.0 + 20.0 * swing) * 1e-3
    return conductance, capacitance, current


def write_case(path, title, strength):
    lines = [f"# {title}", "# test input written by tests/cases/make_model_cases.py", ""]
    lines += [f"{name} {value:g}" for name, value in SCALARS.items()]
    lines.append("")
    for bias in VAR_BIAS:
        for swing in VAR_SWING:
            capacitance, conductance = varactor(bias, swing)
            lines.append(f"var {bias:g} {swing:g} {capacitance:.4e} {conductance:.4e}")
    lines.append("")
    for frequency in PAIR_FREQ:
        for swing in PAIR_SWING:
            conductance, capacitance, current = pair(frequency, swing, strength)
            lines.append(f"pair {frequency:g} {swing:g} {conductance:.4e} {capacitance:.4e} {current:.4e}")
    lines.append("")
    for frequency in LOAD_FREQ:
        for swing in LOAD_SWING:
            lines.append(f"load {frequency:g} {swing:g} 1e-3 40e-15 {0.75 - 0.25 * swing:g} 10e-3")
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


# One lumped section: 10 pH and 0.1 Ohm to the short, 700 fF in all at the open end
LUMPED = dict(SCALARS, line_sections=1, line_l_h=10e-12, line_r_ohm=0.1, line_tc1=4e-3, line_c_f=100e-15,
              route_c_f=0.0, bias_settle_s=2e-9, trip_v=0.1, trip_delay_s=0.2e-9)
LUMPED_PAIR = (-20e-3, 20e-3)     # G = -20 mS + 20 mS/V * A a side


def lumped_lines(title, drop=None, garble=None, hole=False):
    lines = [f"# {title}", "# test input written by tests/cases/make_model_cases.py", ""]
    for name, value in LUMPED.items():
        if name == drop:
            continue
        text = f"{value:g}"
        if name == garble:
            text += "x"
        lines.append(f"{name} {text}")
    for bias in (-1.0, 2.0):
        for swing in (0.001, 1.0):
            if hole and bias == 2.0 and swing == 1.0:
                continue
            lines.append(f"var {bias:g} {swing:g} 200e-15 1e-3")
    for frequency in (40e9, 80e9):
        for swing in (0.001, 0.5, 1.0):
            conductance = LUMPED_PAIR[0] + LUMPED_PAIR[1] * swing
            lines.append(f"pair {frequency:g} {swing:g} {conductance:.6g} 200e-15 10e-3")
    for frequency in (40e9, 80e9):
        for swing in (0.001, 1.0):
            lines.append(f"load {frequency:g} {swing:g} 1e-3 100e-15 0.5 10e-3")
    return lines


def write_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


def main():
    write_case(HERE / "model_running.txt", "running tank near 60 GHz", 25.0)
    write_case(HERE / "model_dead.txt", "the same tank with a pair too weak to start", 4.0)
    write_lines(HERE / "model_lumped.txt", lumped_lines("one lumped section"))
    write_lines(HERE / "model_garbled.txt", lumped_lines("one lumped section, line_l_h garbled", garble="line_l_h"))
    write_lines(HERE / "model_no_trip.txt", lumped_lines("one lumped section without trip_v", drop="trip_v"))
    write_lines(HERE / "model_hole.txt", lumped_lines("one lumped section, a var row missing", hole=True))


if __name__ == "__main__":
    main()
