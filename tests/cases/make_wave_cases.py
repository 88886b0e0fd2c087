#!/usr/bin/env python3
"""Generates the waveform cases in this folder for tests/test_wave.py.

Run it from anywhere with python3; it rewrites every *.txt case beside it.
The files follow ngspice wrdata with wr_singlescale and wr_vecnames.
"""

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent


def time_steps(stop, step):
    """Uneven steps around a mean, as a variable-step simulator writes them."""
    times = [0.0]
    index = 0
    while times[-1] < stop:
        index += 1
        times.append(min(stop, times[-1] + step * (1.0 + 0.3 * math.sin(0.7 * index))))
    return times


def cycle_plan(segments, phase_offset=0.0):
    """Cycle start times and amplitudes from (cycles, frequency, amplitude) segments."""
    starts, amplitudes = [], []
    now = -phase_offset / segments[0][1]
    for cycles, frequency, amplitude in segments:
        for _ in range(cycles):
            starts.append(now)
            amplitudes.append(amplitude)
            now += 1.0 / frequency
    starts.append(now)
    return starts, amplitudes


def stepped_sine(times, starts, amplitudes):
    values = []
    cycle = 0
    for now in times:
        while cycle < len(amplitudes) - 1 and now >= starts[cycle + 1]:
            cycle += 1
        fraction = (now - starts[cycle]) / (starts[cycle + 1] - starts[cycle])
        values.append(amplitudes[cycle] * math.sin(2.0 * math.pi * fraction))
    return values


def write(name, names, columns):
    lines = [" " + "".join(f"{title:<16s}" for title in names).rstrip()]
    for row in zip(*columns):
        lines.append(" " + " ".join(f"{value: .9e}" for value in row))
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name} ({len(lines) - 1} lines)")


def tune_case(name, segments, samples_per_cycle=32, tail_cycles=0.3, phase_offset=0.0, extra=True):
    starts, amplitudes = cycle_plan(segments, phase_offset)
    stop = starts[-1] + tail_cycles / segments[-1][1]
    step = 1.0 / (segments[0][1] * samples_per_cycle)
    times = time_steps(stop, step)
    starts.append(starts[-1] + 1.0 / segments[-1][1])
    amplitudes.append(amplitudes[-1])
    columns = [times, stepped_sine(times, starts, amplitudes)]
    names = ["time", "diff"]
    if extra:
        columns.append([1.2] * len(times))
        names.append("v(vcc)")
    write(name, names, columns)


def pd_column(times, edges, supply):
    """pd from (time, level) corners, linear between them."""
    values = []
    for now in times:
        level = edges[0][1]
        for (t0, v0), (t1, v1) in zip(edges, edges[1:]):
            if t0 <= now < t1:
                level = v0 + (v1 - v0) * (now - t0) / (t1 - t0)
                break
            if now >= t1:
                level = v1
        values.append(level * supply)
    return values


def wake_case(name, envelope, pd_edges, frequency=4e9, stop=20e-9, supply=1.2):
    times = time_steps(stop, 1.0 / (frequency * 16))
    diff = [envelope(now) * math.sin(2.0 * math.pi * frequency * now) for now in times]
    pd = pd_column(times, pd_edges, supply)
    write(name, ["time", "diff", "v(pd)", "v(vddd)"], [times, diff, pd, [supply] * len(times)])


def point_case(name, frequency, tank_segments, output_scale, step_cycles=(), levels=(0.0, 1.2)):
    """A tuning or Vtune step run's record: output, tank and Vtune source.

    The source starts at levels[0] and steps to the other level 2 ps before each cycle of
    step_cycles, each step within 1 ps.
    """
    segments = [(cycles, frequency, amplitude) for cycles, amplitude in tank_segments]
    starts, amplitudes = cycle_plan(segments)
    stop = starts[-1] + 0.3 / frequency
    times = time_steps(stop, 1.0 / (frequency * 32))
    starts.append(starts[-1] + 1.0 / frequency)
    amplitudes.append(amplitudes[-1])
    tank = stepped_sine(times, starts, amplitudes)
    output = [output_scale * value for value in tank]
    edges = [starts[cycle] - 2e-12 for cycle in step_cycles]

    def level(now):
        value = levels[0]
        for index, edge in enumerate(edges):
            old, new = levels[index % 2], levels[(index + 1) % 2]
            if now > edge + 0.5e-12:
                value = new
            elif now > edge - 0.5e-12:
                value = old + (new - old) * (now - edge + 0.5e-12) / 1e-12
        return value

    write(name, ["time", "vd", "vdt", "vstep"], [times, output, tank, [level(now) for now in times]])


def logistic(now, start, final, initial, tau):
    if now < start:
        return 0.0
    return final / (1.0 + (final / initial - 1.0) * math.exp(-(now - start) / tau))


def main():
    # Sine of known frequency and amplitude
    tune_case("sine_60ghz.txt", [(40, 60e9, 0.35)], phase_offset=0.3)

    # 30 GHz then 20 cycles at 60 GHz, ending just after a rising crossing
    tune_case("edge_30_then_60ghz.txt", [(15, 30e9, 0.35), (20, 60e9, 0.35)], tail_cycles=0.1, extra=False)

    # Unequal periods and amplitudes over the last 20 cycles, in both orders
    tune_case("periods_up.txt", [(10, 60e9, 0.31), (10, 55e9, 0.30), (10, 65e9, 0.32)])
    tune_case("periods_down.txt", [(10, 60e9, 0.31), (10, 65e9, 0.32), (10, 55e9, 0.30)])

    # Three tuning points with distinct amplitudes
    tune_case("amp_310.txt", [(30, 56e9, 0.31)])
    tune_case("amp_360.txt", [(30, 60e9, 0.36)])
    tune_case("amp_420.txt", [(30, 65e9, 0.42)])

    # A garbled value in the middle
    text = (HERE / "sine_60ghz.txt").read_text()
    lines = text.splitlines()[:40]
    lines[20] = " 1.000000000e-11  0.1O23  1.200000000e+00"
    (HERE / "garbled_value.txt").write_text("\n".join(lines) + "\n")
    print("wrote garbled_value.txt")

    # Tuning decks: 30 settled cycles, then a step of the tank amplitude
    # Up at 56 GHz, 0.20 to 0.30 V with a 20% peak, outside the 10% band for 10 cycles
    point_case("step_up.txt", 56e9, [(30, 0.20), (3, 0.22), (3, 0.26), (2, 0.36), (2, 0.335), (3, 0.32),
                                     (25, 0.30)], 1.55, step_cycles=(30,))
    # Without a step at 60 and 56 GHz
    point_case("flat_360.txt", 60e9, [(40, 0.24)], 1.50, levels=(0.6, 0.6))
    point_case("flat_310.txt", 56e9, [(40, 0.24)], 31.0 / 24.0, levels=(0.6, 0.6))
    point_case("flat_420.txt", 65e9, [(40, 0.30)], 1.40, levels=(1.2, 1.2))
    # only 12 cycles
    point_case("flat_12_cycles.txt", 60e9, [(12, 0.24)], 1.50, levels=(0.6, 0.6))

    # A Vtune step run at 60 GHz: up from 0.20 to 0.30 V with a 20% peak, outside the 10% band
    # for 10 cycles, then back down to 0.20 V with a 15% dip, outside the band for 8 cycles
    point_case("steps_up_down.txt", 60e9, [(30, 0.20), (3, 0.22), (3, 0.26), (2, 0.36), (2, 0.335), (3, 0.32),
                                           (25, 0.30), (3, 0.26), (3, 0.17), (2, 0.175), (2, 0.19), (25, 0.20)],
               1.50, step_cycles=(30, 68))

    # A point's record cut in the middle of a line
    lines = (HERE / "flat_360.txt").read_text().splitlines()
    cut = int(len(lines) * 0.6)
    (HERE / "cut_mid_line.txt").write_text("\n".join(lines[:cut] + [lines[cut][:21]]))
    print("wrote cut_mid_line.txt")

    # pd low, a power-down pulse, then the enable at 2.025 ns
    pulse = [(0.0, 0.0), (0.5e-9, 0.0), (0.55e-9, 1.0), (2.0e-9, 1.0), (2.05e-9, 0.0)]

    # Growth from 1 mV with tau = 0.5 ns from 4 ns, 90% at 8.093 ns
    wake_case("wake_growth.txt", lambda now: logistic(now, 4e-9, 0.4, 1e-3, 0.5e-9), pulse)

    # Fast start with a 50% overshoot decaying with tau = 1.5 ns, inside 10% at 5.414 ns
    wake_case("wake_overshoot.txt",
              lambda now: logistic(now, 3e-9, 0.4, 1e-3, 0.1e-9)
              * (1.0 + 0.5 * math.exp(-max(0.0, now - 3e-9) / 1.5e-9)),
              pulse)

    # Still growing at the end of the record
    wake_case("wake_growing.txt", lambda now: 0.1 + 0.3 * now / 20e-9, pulse)

    # pd never falls
    wake_case("wake_no_edge.txt", lambda now: logistic(now, 4e-9, 0.4, 1e-3, 0.5e-9),
              [(0.0, 1.0), (20e-9, 1.0)])


if __name__ == "__main__":
    main()
