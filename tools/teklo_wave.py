#!/usr/bin/env python3
"""TEKLO waveform measurements"""

import argparse
import bisect
import math
import os
import sys
from pathlib import Path

WINDOW_CYCLES = 20
SETTLE_BAND = 0.10
HYSTERESIS = 0.2
TUNE_POINTS = ("low", "mid", "high")


class WaveformError(Exception):
    pass


def read_waveform(path):
    """Return the column names and the columns of an ngspice wrdata file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot be read ({error})") from None

    names = None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue

        # Take the first line as the header
        if names is None:
            if fields[0].lower() != "time":
                raise WaveformError(f"{path}:{number}: expected a header line beginning with 'time'"
                                    " (set wr_singlescale and wr_vecnames before wrdata)")
            if len(fields) < 2:
                raise WaveformError(f"{path}:{number}: the header names no signal after time")
            names = fields
            continue

        # Parse a data line strictly
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} columns where the header names {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: unparsed line '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: a value is not finite in '{line.strip()}'")
        if rows and values[0] < rows[-1][0]:
            raise WaveformError(f"{path}:{number}: time runs backwards")
        rows.append(values)

    if names is None:
        raise WaveformError(f"{path}: the file is empty")
    if len(rows) < 3:
        raise WaveformError(f"{path}: only {len(rows)} data lines")
    columns = [list(column) for column in zip(*rows)]
    return names, columns


def crossing_time(t0, y0, t1, y1, level=0.0):
    if y1 == y0:
        return t0
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def rising_crossings(time, signal, threshold, start=None):
    """Rising zero crossings, each confirmed by a swing from below -threshold to above +threshold."""
    crossings = []
    armed = False
    pending = None
    for index in range(1, len(time)):
        if start is not None and time[index] <= start:
            continue
        value = signal[index]
        if value < -threshold:
            armed = True
            pending = None
        elif armed and signal[index - 1] < 0.0 <= value:
            pending = crossing_time(time[index - 1], signal[index - 1], time[index], value)
            armed = False
        if pending is not None and value > threshold:
            if start is None or pending > start:
                crossings.append(pending)
            pending = None
    return crossings


def refined_extreme(time, signal, index, sign):
    """Vertex of the parabola through a sampled extreme and its neighbours."""
    value = signal[index]
    if index == 0 or index == len(signal) - 1:
        return value
    t0, t1, t2 = time[index - 1], time[index], time[index + 1]
    y0, y1, y2 = signal[index - 1], signal[index], signal[index + 1]
    if t0 == t1 or t1 == t2:
        return value
    slope_left = (y1 - y0) / (t1 - t0)
    slope_right = (y2 - y1) / (t2 - t1)
    curvature = (slope_right - slope_left) / (t2 - t0)
    if curvature * sign >= 0:
        return value
    midpoint_left = 0.5 * (t0 + t1)
    peak_time = midpoint_left - slope_left / (2.0 * curvature)
    if not t0 <= peak_time <= t2:
        return value
    refined = y1 + slope_left * (peak_time - t1) + curvature * (peak_time - t0) * (peak_time - t1)
    return refined if refined * sign >= value * sign else value


def half_swing(time, signal, start, stop, refine=False):
    indices = range(bisect.bisect_left(time, start), bisect.bisect_right(time, stop))
    if not indices:
        return 0.0
    high = max(indices, key=signal.__getitem__)
    low = min(indices, key=signal.__getitem__)
    if refine:
        return 0.5 * (refined_extreme(time, signal, high, 1) - refined_extreme(time, signal, low, -1))
    return 0.5 * (signal[high] - signal[low])


def cycles_of(time, signal, start=None):
    """List of (begin, end, amplitude) for every confirmed cycle after start."""
    tail_begin = time[0] + 0.75 * (time[-1] - time[0])
    rough = half_swing(time, signal, tail_begin, time[-1])
    if rough <= 0.0:
        return []
    crossings = rising_crossings(time, signal, HYSTERESIS * rough, start)
    return [(begin, end, half_swing(time, signal, begin, end, refine=True))
            for begin, end in zip(crossings, crossings[1:])]


def final_window(path, time, signal, cycles):
    """Frequency and amplitude over the last cycles, after checking that they have settled."""
    if len(cycles) < WINDOW_CYCLES:
        raise WaveformError(f"{path}: {len(cycles)} cycles after the start of oscillation,"
                            f" {WINDOW_CYCLES} are needed")
    window = cycles[-WINDOW_CYCLES:]
    begin, end = window[0][0], window[-1][1]
    frequency = WINDOW_CYCLES / (end - begin)
    amplitude = half_swing(time, signal, begin, end, refine=True)

    # Refuse a window whose cycles still move
    period = 1.0 / frequency
    for cycle_begin, cycle_end, cycle_amplitude in window:
        if abs(cycle_amplitude - amplitude) > SETTLE_BAND * amplitude:
            raise WaveformError(f"{path}: not settled, the cycle at {cycle_begin * 1e9:.4f} ns has"
                                f" {cycle_amplitude * 1e3:.1f} mV against {amplitude * 1e3:.1f} mV"
                                " over the last 20 cycles")
        if cycle_end - cycle_begin > 1.5 * period:
            raise WaveformError(f"{path}: not settled, a cycle at {cycle_begin * 1e9:.4f} ns lasts"
                                f" {(cycle_end - cycle_begin) / period:.2f} periods")
    return frequency, amplitude


def measure_tune(path):
    """Frequency in Hz and amplitude in V of column 1 over its last 20 cycles."""
    names, columns = read_waveform(path)
    time, signal = columns[0], columns[1]
    cycles = cycles_of(time, signal)
    if not cycles:
        raise WaveformError(f"{path}: no oscillation in column '{names[1]}'")
    return final_window(path, time, signal, cycles)


def falling_edge(time, level, supply):
    for index in range(1, len(time)):
        before = level[index - 1] - 0.5 * supply[index - 1]
        after = level[index] - 0.5 * supply[index]
        if before >= 0.0 > after:
            return crossing_time(time[index - 1], before, time[index], after)
    return None


def measure_wake(path):
    """Seconds from the pd falling edge to the start of the last run of settled cycles."""
    names, columns = read_waveform(path)
    if len(columns) < 4:
        raise WaveformError(f"{path}: {len(columns)} columns, expected time, outp - outn, pd and vddd")
    time, signal, pd, vddd = columns[:4]

    # Find the enable
    enable = falling_edge(time, pd, vddd)
    if enable is None:
        raise WaveformError(f"{path}: no falling edge of pd ('{names[2]}') through vddd/2")

    # Measure the final amplitude
    cycles = cycles_of(time, signal, start=enable)
    if not cycles:
        raise WaveformError(f"{path}: no oscillation after the pd edge at {enable * 1e9:.3f} ns")
    frequency, amplitude = final_window(path, time, signal, cycles)

    # Find where the last cycle outside the band ends
    period = 1.0 / frequency
    settled = cycles[0][0]
    for begin, end, cycle_amplitude in cycles:
        outside = abs(cycle_amplitude - amplitude) > SETTLE_BAND * amplitude
        if outside or end - begin > 1.5 * period:
            settled = end
    return settled - enable


def signoff_dir(argument):
    folder = argument or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("no run folder: set SIGNOFF_DIR or give --dir")
    return Path(folder)


def run_tune(folder):
    errors = []
    figures = {}
    for point in TUNE_POINTS:
        path = folder / f"tune_{point}.txt"
        print(f"measuring {path}", file=sys.stderr)
        try:
            figures[point] = measure_tune(path)
        except WaveformError as error:
            errors.append(str(error))
    if errors:
        raise WaveformError("\n".join(errors))

    lines = [f"f_{point}_ghz = {figures[point][0] * 1e-9:.4f}" for point in TUNE_POINTS]
    lines += [f"amp_{point}_mv = {figures[point][1] * 1e3:.2f}" for point in TUNE_POINTS]
    lines.append(f"amp_min_mv = {min(figures[point][1] for point in TUNE_POINTS) * 1e3:.2f}")
    return lines


def run_wake(folder):
    path = folder / "wake.txt"
    print(f"measuring {path}", file=sys.stderr)
    return [f"wakeup_ns = {measure_wake(path) * 1e9:.3f}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Frequency, amplitude and wake-up time from TEKLO bench waveforms.")
    parser.add_argument("bench", choices=("tune", "wake"))
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    try:
        folder = signoff_dir(arguments.dir)
        lines = run_tune(folder) if arguments.bench == "tune" else run_wake(folder)
    except WaveformError as error:
        print(f"teklo_wave: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
