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


def point_case(name, segments, output_scale, ramp=None, levels=(0.0, 1.2), cut=None):
    """A tune run's record: output, tank and Vtune source, ramped from the start of cycle
    ramp[0] to the start of cycle ramp[1], and cut before cycle cut if given."""
    starts, amplitudes = cycle_plan(segments)
    stop = starts[-1] + 0.3 / segments[-1][1]
    times = time_steps(stop, 1.0 / (segments[0][1] * 32))
    if cut is not None:
        times = [now for now in times if now < starts[cut]]
    starts.append(starts[-1] + 1.0 / segments[-1][1])
    amplitudes.append(amplitudes[-1])
    tank = stepped_sine(times, starts, amplitudes)
    output = [output_scale * value for value in tank]
    if ramp is None:
        source = [levels[0]] * len(times)
    else:
        begin, end = starts[ramp[0]], starts[ramp[1]]
        source = [levels[0] + (levels[1] - levels[0]) * min(max((now - begin) / (end - begin), 0.0), 1.0)
                  for now in times]
    write(name, ["time", "vd", "vdt", "vsource"], [times, output, tank, source])


def ramp_segments(low, high, before, during, after):
    """Cycles at low, a linear frequency sweep during the ramp, then cycles at high.

    before and after are lists of (cycles, amplitude), during a list of amplitudes, one a cycle.
    """
    segments = [(cycles, low, amplitude) for cycles, amplitude in before]
    for index, amplitude in enumerate(during):
        segments.append((1, low + (high - low) * (index + 0.5) / len(during), amplitude))
    segments += [(cycles, high, amplitude) for cycles, amplitude in after]
    return segments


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

    # Tune runs: 30 settled cycles, a 20-cycle Vtune ramp, then the new amplitude
    # Up from 56 to 65 GHz, 0.20 to 0.30 V with a 20% peak during the ramp, outside the
    # 10% band for 2 cycles after its end
    up = ramp_segments(56e9, 65e9, [(30, 0.20)], [0.20 + 0.01 * index for index in range(16)] + [0.36] * 4,
                       [(2, 0.335), (3, 0.32), (25, 0.30)])
    point_case("ramp_up.txt", up, 1.55, ramp=(30, 50))
    # Down from 65 to 56 GHz, 0.30 to 0.20 V with a 15% dip, outside the band for 5 cycles after the end
    down = ramp_segments(65e9, 56e9, [(30, 0.30)], [0.30 - 0.0065 * index for index in range(20)],
                         [(3, 0.17), (2, 0.175), (2, 0.19), (25, 0.20)])
    point_case("ramp_down.txt", down, 1.40, ramp=(30, 50), levels=(1.2, 0.0))
    # Up at 60 GHz, 0.24 to 0.30 V without overshoot, inside the band before the ramp ends
    smooth = ramp_segments(60e9, 60e9, [(30, 0.24)], [0.24 + 0.003 * index for index in range(20)], [(30, 0.30)])
    point_case("ramp_smooth.txt", smooth, 1.50, ramp=(30, 50))
    # Without a ramp at 60 and 56 GHz
    point_case("flat_360.txt", [(40, 60e9, 0.24)], 1.50, levels=(0.6, 0.6))
    point_case("flat_310.txt", [(40, 56e9, 0.24)], 31.0 / 24.0, levels=(0.6, 0.6))

    # Truncated runs: too few cycles, a file cut in the middle of a line, and a ramp run
    # cut 12 cycles before the ramp's end
    point_case("short_12_cycles.txt", [(12, 60e9, 0.24)], 1.50, levels=(0.6, 0.6))
    lines = (HERE / "flat_360.txt").read_text().splitlines()
    cut = int(len(lines) * 0.6)
    (HERE / "cut_mid_line.txt").write_text("\n".join(lines[:cut] + [lines[cut][:21]]))
    print("wrote cut_mid_line.txt")
    point_case("ramp_cut.txt", up, 1.55, ramp=(30, 50), cut=38)

    # A garbled value in the middle
    lines = (HERE / "sine_60ghz.txt").read_text().splitlines()[:40]
    lines[20] = " 1.000000000e-11  0.1O23  1.200000000e+00"
    (HERE / "garbled_value.txt").write_text("\n".join(lines) + "\n")
    print("wrote garbled_value.txt")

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
