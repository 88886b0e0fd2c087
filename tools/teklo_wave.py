#!/usr/bin/env python3
"""TEKLO waveform measurements"""

import argparse
import bisect
import fcntl
import hashlib
import math
import os
import re
import subprocess
import sys
from pathlib import Path

WINDOW_CYCLES = 20
SETTLE_BAND = 0.10
HYSTERESIS = 0.2
TUNE_POINTS = ("low", "mid", "high")
# Vtune and the start charge's C_eq of each tuning point, written into benches/tune.sp
POINT_PARAMS = {"low": ("0", "197f"), "mid": ("{vdd/2}", "165f"), "high": ("{vdd}", "151f")}
TUNE_DECK = "benches/tune.sp"
TUNE_WAVE = "tune_wave.txt"
RETUNE_DECK = "benches/retune.sp"
RETUNE_WAVE = "retune_wave.txt"
RETUNE_FOLDER = "steps"
STEP_DECK = "benches/step.sp"
STEP_WAVE = "step_wave.txt"
STEP_LIMITS_FS = (10, 5)
STEP_WINDOW_S = (2e-9, 3e-9)
STEP_MIN_CYCLES = 40
HALVING_BAND_PCT = 0.1
PEAK_FIGURES = ("vce_max_v", "strip_vss_max_v", "strip_vtune_max_v")
POINT_FIGURES = ("idd_ma", "iref_margin_v")
# folder, in a signoff run's output folder, of the tune decks that two benches run
# alike: the tune bench's mid point is also the model bench's whole circuit
SHARED_FOLDER = "shared-tune"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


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


def step_time(time, level):
    """Time at which a stepped column passes halfway between its first and last values, or None."""
    first, last = level[0], level[-1]
    if abs(last - first) < 0.1:
        return None
    for index in range(1, len(time)):
        if abs(level[index] - first) > 0.5 * abs(last - first):
            midway = 0.5 * (first + last)
            return crossing_time(time[index - 1], level[index - 1], time[index], level[index], midway)
    return None


def tune_columns(path):
    """The four columns of a tuning or Vtune step run: time, output, tank and Vtune source."""
    names, columns = read_waveform(path)
    if len(columns) != 4:
        raise WaveformError(f"{path}: {len(columns)} columns, expected time, output, tank and Vtune source")
    return names, columns


def measure_point(path):
    """Frequency and amplitude of one tuning deck's output over its last 20 cycles."""
    names, columns = tune_columns(path)
    time, output, _, source = columns
    if step_time(time, source) is not None:
        raise WaveformError(f"{path}: a Vtune step in column '{names[3]}' where none belongs")
    cycles = cycles_of(time, output)
    if not cycles:
        raise WaveformError(f"{path}: no oscillation in column '{names[1]}'")
    frequency, amplitude = final_window(path, time, output, cycles)
    return {"frequency": frequency, "amplitude": amplitude}


def crossing_after(time, level, start, threshold, rising):
    """First time after start at which a column passes threshold in the given direction, or None."""
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        before, after = level[index - 1] - threshold, level[index] - threshold
        if (before < 0.0 <= after) if rising else (before >= 0.0 > after):
            return crossing_time(time[index - 1], before, time[index], after)
    return None


def measure_steps(path):
    """Step responses of the tank amplitude to Vtune stepped up and then back down.

    Each step's edge is where the source passes halfway between its levels; the amplitude
    before, between and after the steps is read over the last 20 tank cycles of each span.
    """
    names, columns = tune_columns(path)
    time, _, tank, source = columns
    low, high = source[0], max(source)
    if high - low < 0.1 or abs(source[-1] - low) > 0.05 * (high - low):
        raise WaveformError(f"{path}: column '{names[3]}' does not step up and back to its first level")
    middle = 0.5 * (low + high)
    edge_up = crossing_after(time, source, time[0], middle, True)
    edge_down = crossing_after(time, source, edge_up, middle, False) if edge_up is not None else None
    if edge_up is None or edge_down is None:
        raise WaveformError(f"{path}: column '{names[3]}' has no step up followed by a step down")
    cycles = cycles_of(time, tank)
    if not cycles:
        raise WaveformError(f"{path}: no oscillation in column '{names[2]}'")
    before = [cycle for cycle in cycles if cycle[1] <= edge_up]
    between = [cycle for cycle in cycles if cycle[0] >= edge_up and cycle[1] <= edge_down]
    after = [cycle for cycle in cycles if cycle[0] >= edge_down]
    _, first = final_window(path, time, tank, before)
    frequency_up, top = final_window(path, time, tank, between)
    frequency_down, last = final_window(path, time, tank, after)
    return {"up": step_response(edge_up, first, top, 1.0 / frequency_up, between),
            "down": step_response(edge_down, top, last, 1.0 / frequency_down, after)}


def step_response(edge, old, new, period, cycles):
    """Overshoot in percent of the new amplitude, and seconds from the step into the 10% band for good."""
    direction = 1.0 if new >= old else -1.0
    beyond = max([direction * (amplitude - new) for _, _, amplitude in cycles] + [0.0])
    settled = edge
    for begin, end, amplitude in cycles:
        if abs(amplitude - new) > SETTLE_BAND * new or end - begin > 1.5 * period:
            settled = end
    return {"overshoot": 100.0 * beyond / new, "settling": settled - edge, "old": old, "new": new}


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


def deck_figures(path, names):
    """Figures that a deck echoed into its log, each exactly once."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            name, value = match.groups()
            try:
                number = float(value)
            except ValueError:
                raise WaveformError(f"{path}: unparsed figure line '{line.strip()}'") from None
            if name in found or not math.isfinite(number):
                raise WaveformError(f"{path}: figure line '{line.strip()}' repeated or not finite")
            found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise WaveformError(f"{path}: no figure {', '.join(missing)}")
    return found


def run_tune(folder):
    errors = []
    points = {}
    logs = {}
    for point in TUNE_POINTS:
        wave = folder / point / TUNE_WAVE
        print(f"measuring {wave}", file=sys.stderr)
        try:
            points[point] = measure_point(wave)
            logs[point] = deck_figures(folder / point / "run.log", POINT_FIGURES)
        except WaveformError as error:
            errors.append(str(error))
    if errors:
        raise WaveformError("\n".join(errors))

    lines = [f"f_{point}_ghz = {points[point]['frequency'] * 1e-9:.4f}" for point in TUNE_POINTS]
    lines += [f"amp_{point}_mv = {points[point]['amplitude'] * 1e3:.2f}" for point in TUNE_POINTS]
    lines.append(f"amp_min_mv = {min(points[point]['amplitude'] for point in TUNE_POINTS) * 1e3:.2f}")
    lines += [f"idd_{point}_ma = {logs[point]['idd_ma']:.4f}" for point in TUNE_POINTS]
    # the mid point's supply current and iref pin are the rows'
    lines += [f"{name} = {logs['mid'][name]:.4f}" for name in POINT_FIGURES]
    return lines


def run_retune(folder):
    wave = folder / RETUNE_FOLDER / RETUNE_WAVE
    print(f"measuring {wave}", file=sys.stderr)
    steps = measure_steps(wave)
    peaks = deck_figures(folder / RETUNE_FOLDER / "run.log", PEAK_FIGURES)
    lines = [f"{name} = {peaks[name]:.4f}" for name in PEAK_FIGURES]
    lines.append(f"strip_peak_v = {max(peaks[name] for name in PEAK_FIGURES[1:]):.4f}")
    for step, response in steps.items():
        lines.append(f"step_{step}_from_mv = {response['old'] * 1e3:.2f}")
        lines.append(f"step_{step}_to_mv = {response['new'] * 1e3:.2f}")
        lines.append(f"step_{step}_overshoot_pct = {response['overshoot']:.2f}")
        lines.append(f"step_{step}_settle_ns = {response['settling'] * 1e9:.3f}")
    lines.append(f"step_overshoot_pct = {max(response['overshoot'] for response in steps.values()):.2f}")
    lines.append(f"step_settle_ns = {max(response['settling'] for response in steps.values()) * 1e9:.3f}")
    return lines


def project_lines(root, path, depth=0):
    """Lines of a project file with $ROOT set and the project's own includes inlined.

    ngspice expands $ROOT in an include path but not inside a model's strings, such
    as the sequencer image of d_cosim, so the text is expanded here as signoff does.
    """
    if depth > 8:
        raise WaveformError(f"{path}: includes nest too deep")
    lines = []
    for line in Path(path).read_text().splitlines():
        line = line.replace("$ROOT", str(root))
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].startswith(str(root)):
            lines += project_lines(root, fields[1], depth + 1)
        else:
            lines.append(line)
    return lines


def run_includes():
    """The include lines of the run's models and cells, which signoff names."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise WaveformError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the run's models and cells")
    return [f".include {header}", f".include {netlist}"]


def instances(lines):
    """Subcircuit instances as (name, cell) pairs: those of each subcircuit, and the top level's under None."""
    found = {None: []}
    inside = None
    for line in lines:
        words = line.lower().split()
        if not words or words[0].startswith(("*", "+")):
            continue
        if words[0] == ".subckt" and len(words) > 1:
            inside = words[1]
            found.setdefault(inside, [])
        elif words[0] == ".ends":
            inside = None
        elif words[0].startswith("x"):
            cells = [word for word in words[1:] if "=" not in word]
            if cells:
                found.setdefault(inside, []).append((words[0], cells[-1]))
    return found


def ambient_start(lines, netlist):
    """The deck's lines with every npn13G2's thermal node held at ambient while the op starts.

    ngspice opens each junction at its critical voltage, and the bias's dummy npn13G2
    (all pins on vss) then runs its temperature to NaN; ngspice clears that NaN only once
    a run, so a second one reaches the matrix and is reported as a singular matrix at the
    dummy's base (the model bench's block decks, and the tune decks at ss_hot with the
    bias on, runs/2026-12-25-ci). The nodeset is released before the op converges, so the
    operating point is unchanged. The instances are found through the deck's own
    subcircuits and those of the run's netlist.
    """
    try:
        cells = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"{netlist}: cannot be read ({error})") from None
    found = instances(cells)
    found.update(instances(lines))  # the deck's own subcircuits and its top level
    nodes = []

    def walk(cell, path, depth):
        if depth > 12:
            raise WaveformError(f"subcircuits nest too deep at {path}")
        for name, child in found.get(cell, []):
            where = f"{path}.{name}" if path else name
            if child == "npn13g2":
                nodes.append(f"v({where}.t)=0")
            elif child in found:
                walk(child, where, depth + 1)

    walk(None, "", 0)
    if not nodes:
        return lines
    if ".control" not in lines:
        raise WaveformError("a deck without its control section")
    index = lines.index(".control")
    return lines[:index] + [f".nodeset {' '.join(nodes)}"] + lines[index:]


def set_params(deck, lines, values):
    """The lines with each '.param NAME=' line of values set, each found exactly once."""
    text = []
    found = dict.fromkeys(values, 0)
    for line in lines:
        for name, value in values.items():
            if line.startswith(f".param {name}="):
                line = f".param {name}={value}"
                found[name] += 1
        text.append(line)
    wrong = [name for name, count in found.items() if count != 1]
    if wrong:
        raise WaveformError(f"{deck}: " + ", ".join(f"{found[name]} '.param {name}=' lines" for name in wrong)
                            + ", one of each is needed")
    return text


def tune_deck_text(root, point, step=None, reltol=None, method=None):
    """The tuning deck at one point with the run's models and cells, and any halving-test change."""
    if point not in POINT_PARAMS:
        raise WaveformError(f"no tuning point '{point}': the points are {', '.join(TUNE_POINTS)}")
    deck = Path(root) / TUNE_DECK
    lines = project_lines(root, deck)
    vstart, ceq = POINT_PARAMS[point]
    values = {"vstart": vstart, "ceq": ceq}
    if step is not None:
        values["tune_step"] = step
    text = [f"{lines[0]}: {point}"] + run_includes()
    for line in set_params(deck, lines[1:], values):
        if reltol is not None and line.strip().startswith("option reltol="):
            continue
        if method is not None and line.strip().startswith("option method="):
            continue
        text.append(line)
        if reltol is not None and line.strip() == ".control":
            text.append(f"option reltol={reltol}")
        if method is not None and line.strip() == ".control":
            text.append(f"option method={method}")
    return "\n".join(ambient_start(text, os.environ["SIGNOFF_NETLIST"])) + "\n"


def retune_deck_text(root):
    """The Vtune step deck with the run's models and cells."""
    lines = project_lines(root, Path(root) / RETUNE_DECK)
    text = [lines[0]] + run_includes() + lines[1:]
    return "\n".join(ambient_start(text, os.environ["SIGNOFF_NETLIST"])) + "\n"


def run_decks(root, jobs, decks):
    """Run (name, folder, deck text) decks, at most jobs at once, each in its own folder.

    A deck fails on a non-zero exit or on a log line that reports an error, a singular
    matrix or a collapsed time step.
    """
    environment = dict(os.environ, ROOT=str(root))
    waiting = list(decks)
    running = {}
    failures = []
    while waiting or running:
        while waiting and len(running) < jobs:
            name, place, text = waiting.pop(0)
            place.mkdir(parents=True, exist_ok=True)
            (place / "run.sp").write_text(text)
            log = open(place / "run.log", "w")
            process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=place, stdout=log,
                                       stderr=subprocess.STDOUT, env=environment)
            log.close()
            running[process.pid] = (name, place, process)
            print(f"started {name} in {place}", file=sys.stderr)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        name, place, process = running.pop(pid)
        code = os.waitstatus_to_exitcode(status)
        process.returncode = code
        cpu = usage.ru_utime + usage.ru_stime
        print(f"{name} exit {code}, {cpu / 60:.2f} CPU min", file=sys.stderr)
        (place / "cpu.txt").write_text(f"{cpu:.1f}\n")
        log = (place / "run.log").read_text(errors="replace")
        errors = [line for line in log.splitlines()
                  if line.lower().startswith(("error", "warning: singular")) or "timestep too small" in line.lower()]
        if code != 0 or errors:
            failures.append(f"{name}: exit {code}" + "".join(f"\n  {line}" for line in errors[:5]))
    if failures:
        raise WaveformError("\n".join(failures))


def shared_folder():
    """The folder that the benches of this signoff run share, or None outside a bench's run.

    signoff runs a command bench in OUT/spec/BENCH/CORNER and empties OUT at every run,
    so nothing in OUT/SHARED_FOLDER outlives the run that wrote it.
    """
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        return None
    spec = Path(folder).resolve().parents[1]
    if spec.name != "spec":
        return None
    return spec.parent / SHARED_FOLDER


def deck_key(text):
    """A digest of a deck's text with the run's models and cells read in, less their
    comment lines (which name the bench), so that two benches' copies of one deck at
    one corner have the same key."""
    digest = hashlib.sha256()
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and Path(fields[1]).is_file():
            for included in Path(fields[1]).read_text(errors="replace").splitlines():
                if not included.lstrip().startswith("*"):
                    digest.update(included.encode() + b"\n")
        else:
            digest.update(line.encode() + b"\n")
    return digest.hexdigest()[:20]


class SharedDeck:
    """A deck of run_shared: its bench's name and folder, its text, and the shared run's
    folder and lock."""

    def __init__(self, name, place, text, shared):
        self.name, self.place, self.text = name, place, text
        self.run_place = shared / deck_key(text)
        self.lock = open(shared / f"{self.run_place.name}.lock", "a")

    def take(self):
        """With the lock held: release it and True if the run has finished, else False."""
        if not (self.run_place / "finished").is_file():
            return False
        fcntl.flock(self.lock, fcntl.LOCK_UN)
        print(f"{self.name}: taken from {self.run_place}", file=sys.stderr)
        return True


def run_shared(root, jobs, decks, shared):
    """Run (name, folder, deck text) decks as run_decks does, each once in a signoff run.

    Each deck runs in a folder of shared named by its key, and the bench's own folder
    links to it. The decks are taken in order, at most jobs at a time: a deck whose lock
    is free and that has no finished run there is run, its lock held until it ends; one
    with a finished run is taken; one whose lock is held by another bench is left until
    the bench's own decks have ended, then waited for and taken, or run here if that run
    failed.
    """
    shared.mkdir(parents=True, exist_ok=True)
    plans = [SharedDeck(name, place, text, shared) for name, place, text in decks]

    def run_held(held):
        try:
            run_decks(root, jobs, [(deck.name, deck.run_place, deck.text) for deck in held])
            for deck in held:
                (deck.run_place / "finished").write_text("")
        finally:
            for deck in held:
                fcntl.flock(deck.lock, fcntl.LOCK_UN)

    try:
        waiting = list(plans)
        others = []
        while waiting:
            batch = []
            while waiting and len(batch) < jobs:
                deck = waiting.pop(0)
                try:
                    fcntl.flock(deck.lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    others.append(deck)
                    continue
                if not deck.take():
                    batch.append(deck)
            run_held(batch)
        for deck in others:
            print(f"{deck.name}: waiting for the run in {deck.run_place}", file=sys.stderr)
            fcntl.flock(deck.lock, fcntl.LOCK_EX)
            if not deck.take():
                run_held([deck])
    finally:
        # link the runs made so far, failed ones too, so that their logs are read as before
        for deck in plans:
            deck.lock.close()
            if deck.run_place.is_dir() and not (deck.place.is_symlink() or deck.place.exists()):
                deck.place.parent.mkdir(parents=True, exist_ok=True)
                deck.place.symlink_to(deck.run_place)


def simulate_tune(root, folder, jobs, points=TUNE_POINTS):
    """Run the tuning decks, at most jobs at once, each in its own folder, or once in a
    signoff run where another bench runs the same deck (run_shared).

    The mid deck goes first, because the model bench runs it too and waits for it.
    """
    step = os.environ.get("TEKLO_TUNE_STEP")
    reltol = os.environ.get("TEKLO_TUNE_RELTOL")
    method = os.environ.get("TEKLO_TUNE_METHOD")
    order = sorted(points, key=lambda point: point != "mid")
    decks = [(f"tune_{point}", folder / point, tune_deck_text(root, point, step, reltol, method)) for point in order]
    shared = shared_folder()
    if shared is None:
        run_decks(root, jobs, decks)
    else:
        run_shared(root, jobs, decks, shared)


def simulate_retune(root, folder):
    """Run the Vtune step deck in its own folder of the run folder."""
    run_decks(root, 1, [("retune", folder / RETUNE_FOLDER, retune_deck_text(root))])


def step_deck_text(root, limit_fs, method=None):
    """The halving-test deck at one time step limit, with the run's models and cells."""
    deck = Path(root) / STEP_DECK
    lines = project_lines(root, deck)
    text = [lines[0]] + run_includes() + set_params(deck, lines[1:], {"step_limit": f"{limit_fs:g}f"})
    if method is not None:
        methods = [index for index, line in enumerate(text) if line.strip().startswith("option method=")]
        if len(methods) != 1:
            raise WaveformError(f"{deck}: {len(methods)} 'option method=' lines, one is needed")
        text[methods[0]] = f"option method={method}"
    return "\n".join(ambient_start(text, os.environ["SIGNOFF_NETLIST"])) + "\n"


def step_limits():
    """The halving test's limits in fs, from $TEKLO_STEP_LIMITS (a longer sweep) or the bench's own."""
    given = os.environ.get("TEKLO_STEP_LIMITS")
    if not given:
        return STEP_LIMITS_FS
    try:
        limits = tuple(float(word) for word in given.split(","))
    except ValueError:
        raise WaveformError(f"TEKLO_STEP_LIMITS='{given}': limits in fs with commas between them") from None
    if len(limits) < 2 or any(limit <= 0 for limit in limits):
        raise WaveformError(f"TEKLO_STEP_LIMITS='{given}': two limits or more, each above 0")
    return limits


def simulate_step(root, folder, jobs, limits=STEP_LIMITS_FS, method=None):
    """Run the halving-test deck at every step limit, at most jobs at once, each in its own folder."""
    decks = [(f"step run at {limit:g} fs", folder / f"{limit:g}fs", step_deck_text(root, limit, method))
             for limit in limits]
    run_decks(root, jobs, decks)


def measure_step(path):
    """Frequency, amplitude and supply current of a halving-test run over its reading window."""
    names, columns = read_waveform(path)
    if len(columns) != 3:
        raise WaveformError(f"{path}: {len(columns)} columns, expected time, output and supply current")
    time, output, current = columns
    begin, end = STEP_WINDOW_S
    if time[-1] < end:
        raise WaveformError(f"{path}: the run ends at {time[-1] * 1e9:.4f} ns, before the window's end")
    cycles = [cycle for cycle in cycles_of(time, output, start=begin) if cycle[1] <= end]
    if len(cycles) < STEP_MIN_CYCLES:
        raise WaveformError(f"{path}: {len(cycles)} cycles from {begin * 1e9:g} to {end * 1e9:g} ns,"
                            f" {STEP_MIN_CYCLES} are needed")
    first, last = cycles[0][0], cycles[-1][1]
    frequency = len(cycles) / (last - first)
    amplitude = half_swing(time, output, first, last, refine=True)
    for cycle_begin, _, cycle_amplitude in cycles:
        if abs(cycle_amplitude - amplitude) > SETTLE_BAND * amplitude:
            raise WaveformError(f"{path}: not settled, the cycle at {cycle_begin * 1e9:.4f} ns has"
                                f" {cycle_amplitude * 1e3:.1f} mV against {amplitude * 1e3:.1f} mV")
    # mean supply current over the cycles, by the trapezoidal rule
    lo, hi = bisect.bisect_left(time, first), bisect.bisect_right(time, last)
    charge = sum(0.5 * (current[i] + current[i + 1]) * (time[i + 1] - time[i]) for i in range(lo, hi - 1))
    idd = abs(charge / (time[hi - 1] - time[lo]))
    return {"frequency": frequency, "amplitude": amplitude, "idd": idd}


def halving(points):
    """The coarsest limit whose halving moves the frequency by under the band, and that move.

    points maps a step limit in fs to its figures. Where no halving stays in the band, the
    finest limit is returned with the finest pair's move, so the halving row fails and the
    frequency is read where it has moved least.
    """
    limits = sorted(points, reverse=True)
    moves = []
    for coarse, fine in zip(limits, limits[1:]):
        if fine * 2 != coarse:
            raise WaveformError(f"step limits {coarse} and {fine} fs are not a halving")
        f_coarse, f_fine = points[coarse]["frequency"], points[fine]["frequency"]
        moves.append((coarse, fine, 100.0 * abs(f_fine - f_coarse) / f_coarse))
    if not moves:
        raise WaveformError("a halving test needs two step limits or more")
    for coarse, fine, move in moves:
        if move < HALVING_BAND_PCT:
            return coarse, move, moves
    coarse, fine, move = moves[-1]
    return fine, move, moves


def run_step(folder, limits=STEP_LIMITS_FS):
    errors = []
    points = {}
    for limit in limits:
        wave = folder / f"{limit:g}fs" / STEP_WAVE
        print(f"measuring {wave}", file=sys.stderr)
        try:
            points[limit] = measure_step(wave)
        except WaveformError as error:
            errors.append(str(error))
    if errors:
        raise WaveformError("\n".join(errors))
    converged, move, moves = halving(points)
    def name(limit):
        return f"{limit:g}".replace(".", "p")

    lines = [f"f_{name(limit)}fs_ghz = {points[limit]['frequency'] * 1e-9:.4f}" for limit in limits]
    lines += [f"amp_{name(limit)}fs_mv = {points[limit]['amplitude'] * 1e3:.2f}" for limit in limits]
    lines += [f"idd_{name(limit)}fs_ma = {points[limit]['idd'] * 1e3:.3f}" for limit in limits]
    lines += [f"halving_{name(coarse)}_{name(fine)}fs_pct = {pct:.4f}" for coarse, fine, pct in moves]
    lines.append(f"step_fs = {converged:g}")
    lines.append(f"halving_pct = {move:.4f}")
    lines.append(f"f_low_ghz = {points[converged]['frequency'] * 1e-9:.4f}")
    return lines


def run_wake(folder):
    path = folder / "wake.txt"
    print(f"measuring {path}", file=sys.stderr)
    return [f"wakeup_ns = {measure_wake(path) * 1e9:.3f}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Frequency, amplitude and wake-up time from TEKLO bench waveforms.")
    parser.add_argument("bench", choices=("tune", "retune", "wake", "step"))
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--run", action="store_true", help="run the bench's decks before measuring them")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("TEKLO_TUNE_JOBS", "3")),
                        help="tuning or step decks run at once (default $TEKLO_TUNE_JOBS or 3)")
    parser.add_argument("--points", default=",".join(TUNE_POINTS),
                        help="tuning decks to run, for a halving test (default low,mid,high)")
    arguments = parser.parse_args(argv)

    try:
        folder = signoff_dir(arguments.dir)
        root = Path(__file__).resolve().parent.parent
        if arguments.run and arguments.bench == "tune":
            points = arguments.points.split(",")
            if not points or not set(points) <= set(TUNE_POINTS):
                raise WaveformError(f"--points takes some of {', '.join(TUNE_POINTS)}")
            simulate_tune(root, folder, max(1, arguments.jobs), points)
        elif arguments.run and arguments.bench == "step":
            simulate_step(root, folder, max(1, arguments.jobs), step_limits(),
                          os.environ.get("TEKLO_STEP_METHOD") or None)
        elif arguments.run and arguments.bench == "retune":
            simulate_retune(root, folder)
        elif arguments.run:
            raise WaveformError("--run applies to the tune, retune and step benches only")
        if arguments.bench == "tune":
            lines = run_tune(folder)
        elif arguments.bench == "retune":
            lines = run_retune(folder)
        elif arguments.bench == "step":
            lines = run_step(folder, step_limits())
        else:
            lines = run_wake(folder)
    except WaveformError as error:
        print(f"teklo_wave: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
