#!/usr/bin/env python3
"""TEKLO datasheet plots"""

import argparse
import csv
import math
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import teklo_wave  # noqa: E402

LIMITS = ROOT / "signoff" / "teklo.limits.toml"
MODEL_COLUMNS = ["vtune_v", "freq_ghz", "amp_mv", "wakeup_ns"]
MODEL_POINTS = 41
CI_COLUMNS = ["row", "where", "value", "unit", "netlist"]
CI_ROWS = {"band_low": "GHz", "band_high": "GHz", "amplitude": "mV"}
SOURCES = ("schematic", "extracted core")
PLOTS = ("tuning", "amplitude", "wakeup")
WAKE_CORNER = "tt"
DPI = 120
SIZE = (6.4, 4.6)
WAKE_SIZE = (6.4, 6.0)
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue",
           "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}
LIMIT_COLOUR = "tab:purple"


class RecordError(Exception):
    pass


def read_limits(path=LIMITS):
    """Corner supplies and the bounds of the rows that the plots draw."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{path}: cannot be read ({error})") from None
    corners = {corner["name"]: float(corner["vdd"]) for corner in table.get("corner", [])}
    if not corners:
        raise RecordError(f"{path}: no corners")
    rows = {spec["name"]: spec for spec in table.get("spec", [])}
    bounds = {}
    for name, key in (("band_low", "max"), ("band_high", "min"), ("amplitude", "min")):
        if name not in rows or key not in rows[name]:
            raise RecordError(f"{path}: no {key} for the row {name}")
        bounds[name] = float(rows[name][key])
    return corners, bounds


def number(path, line_number, field, text):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{path}:{line_number}: {field} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{path}:{line_number}: {field} '{text}' is not finite")
    return value


def read_model_curve(path, vcc):
    """Comment and columns of one model record, checked against the corner's supply."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file (make model-records writes it)") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot be read ({error})") from None

    # check the comment and the header
    if not lines or not lines[0].startswith("#"):
        raise RecordError(f"{path}:1: expected a comment line beginning with '#'")
    if len(lines) < 2 or [name.strip() for name in lines[1].split(",")] != MODEL_COLUMNS:
        raise RecordError(f"{path}:2: expected the header {','.join(MODEL_COLUMNS)}")

    # read every point strictly
    columns = {name: [] for name in MODEL_COLUMNS}
    for line_number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        if len(fields) != len(MODEL_COLUMNS):
            raise RecordError(f"{path}:{line_number}: {len(fields)} fields where the header names"
                              f" {len(MODEL_COLUMNS)}")
        for name, field in zip(MODEL_COLUMNS, fields):
            columns[name].append(number(path, line_number, name, field.strip()))

    # check the sweep against the corner
    vtune = columns["vtune_v"]
    if len(vtune) != MODEL_POINTS:
        raise RecordError(f"{path}: {len(vtune)} points, expected {MODEL_POINTS}")
    if abs(vtune[0]) > 1e-6 or abs(vtune[-1] - vcc) > 1e-3:
        raise RecordError(f"{path}: Vtune runs from {vtune[0]:g} to {vtune[-1]:g} V, expected 0 to {vcc:g} V")
    if any(later <= earlier for earlier, later in zip(vtune, vtune[1:])):
        raise RecordError(f"{path}: Vtune does not rise at every point")
    if min(columns["freq_ghz"]) <= 0 or min(columns["amp_mv"]) < 0:
        raise RecordError(f"{path}: a frequency or amplitude is not positive")
    return lines[0].lstrip("#").strip(), columns


def read_model(folder, corners):
    return {corner: read_model_curve(Path(folder) / f"curve-{corner}.csv", vcc)
            for corner, vcc in corners.items()}


def read_ci(folder, corners):
    """band_low, band_high and amplitude at every corner from a run record's values.csv."""
    path = Path(folder) / "values.csv"
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise RecordError(f"{path}: cannot be read ({error})") from None
    if not rows or rows[0] != CI_COLUMNS:
        raise RecordError(f"{path}:1: expected the header {','.join(CI_COLUMNS)}")

    found = {}
    for line_number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(CI_COLUMNS):
            raise RecordError(f"{path}:{line_number}: {len(fields)} fields, expected {len(CI_COLUMNS)}")
        row, where, value, unit, netlist = fields
        if row not in CI_ROWS or where not in corners:
            continue
        if unit != CI_ROWS[row]:
            raise RecordError(f"{path}:{line_number}: {row} in '{unit}', expected {CI_ROWS[row]}")
        value = number(path, line_number, row, value)
        if (row, where) in found and found[row, where][0] != value:
            raise RecordError(f"{path}:{line_number}: {row} at {where} is given twice with different values")
        found[row, where] = (value, netlist)

    missing = [f"{row} at {corner}" for row in CI_ROWS for corner in corners if (row, corner) not in found]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return {key: value for key, (value, _) in found.items()}


def rising_edge(time, level, supply):
    for index in range(1, len(time)):
        before = level[index - 1] - 0.5 * supply[index - 1]
        after = level[index] - 0.5 * supply[index]
        if before < 0.0 <= after:
            return teklo_wave.crossing_time(time[index - 1], before, time[index], after)
    return None


def read_wake(folder):
    """Waveform, envelope and edges of a wake run, with the commit it ran on."""
    folder = Path(folder)
    candidates = [folder / "wake.txt", folder / "spec" / "wake" / WAKE_CORNER / "wake.txt"]
    path = next((candidate for candidate in candidates if candidate.exists()), None)
    if path is None:
        raise RecordError(f"{folder}: no wake.txt (make wake-record writes it)")
    commit_path = folder / "commit.txt"
    try:
        commit = commit_path.read_text().strip()
    except FileNotFoundError:
        raise RecordError(f"{commit_path}: no such file (make wake-record writes it)") from None
    if not commit or "\n" in commit:
        raise RecordError(f"{commit_path}: expected one line naming the commit")

    try:
        names, columns = teklo_wave.read_waveform(path)
        if len(names) < 5 or names[4].lower() != "v(ready)":
            raise RecordError(f"{path}: no v(ready) column after time, outp - outn, pd and vddd")
        time, signal, pd, vddd, ready = columns[:5]
        wakeup = teklo_wave.measure_wake(path)
        enable = teklo_wave.falling_edge(time, pd, vddd)
        cycles = teklo_wave.cycles_of(time, signal, start=enable)
    except teklo_wave.WaveformError as error:
        raise RecordError(str(error)) from None
    ready_time = rising_edge(time, ready, vddd)
    if ready_time is None:
        raise RecordError(f"{path}: ready does not rise through vddd/2")
    if ready_time <= enable:
        raise RecordError(f"{path}: ready rises at {ready_time * 1e9:.3f} ns, before the enable")
    return {"path": path, "commit": commit, "time": time, "signal": signal, "cycles": cycles,
            "enable": enable, "ready": ready_time, "wakeup": wakeup}


def caption(figure, lines):
    text = "\n".join(textwrap.fill(line, 125) for line in lines)
    figure.text(0.01, 0.01, text, fontsize=6.5, va="bottom", ha="left", color="0.25")


def save(figure, folder, name):
    path = Path(folder) / f"{name}.png"
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot.close(figure)
    print(f"wrote {path}, {path.stat().st_size / 1024:.1f} kB")
    return path


def model_caption(model_dir, model):
    comment = model["tt"][0] or "no comment"
    return f"Curves: model, {model_dir}/curve-<corner>.csv (tt record: {comment})."


def plot_tuning(folder, corners, bounds, model, model_dir, ci, ci_dir, ci_source):
    figure, axes = pyplot.subplots(figsize=SIZE)
    figure.subplots_adjust(left=0.1, right=0.72, top=0.91, bottom=0.19)
    for corner, vcc in corners.items():
        columns = model[corner][1]
        colour = COLOURS.get(corner, "tab:gray")
        axes.plot(columns["vtune_v"], columns["freq_ghz"], color=colour, linewidth=1.2, label=corner)
        axes.plot([0.0], [ci["band_low", corner]], "o", color=colour, markeredgecolor="black", markersize=5)
        axes.plot([vcc], [ci["band_high", corner]], "s", color=colour, markeredgecolor="black", markersize=5)
        print(f"tuning {corner}: model {columns['freq_ghz'][0]:.2f} to {columns['freq_ghz'][-1]:.2f} GHz,"
              f" transistors {ci['band_low', corner]:.2f} and {ci['band_high', corner]:.2f} GHz")

    # draw the band limits
    axes.axhline(bounds["band_low"], color=LIMIT_COLOUR, linestyle="--", linewidth=1,
                 label=f"band_low limit,\nat most {bounds['band_low']:.1f} GHz at 0")
    axes.axhline(bounds["band_high"], color=LIMIT_COLOUR, linestyle=":", linewidth=1.2,
                 label=f"band_high limit,\nat least {bounds['band_high']:.1f} GHz at vcc")

    axes.plot([], [], "o", color="white", markeredgecolor="black", label="f at 0, transistors")
    axes.plot([], [], "s", color="white", markeredgecolor="black", label="f at vcc, transistors")
    axes.set_xlabel("Vtune (V)")
    axes.set_ylabel("oscillation frequency (GHz)")
    axes.set_title("TEKLO frequency against Vtune at five corners", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0))
    caption(figure, [model_caption(model_dir, model),
                     f"Markers: {ci_source}, band_low and band_high from the tune bench transients of {ci_dir}."])
    return save(figure, folder, "tuning")


def plot_amplitude(folder, corners, bounds, model, model_dir, ci, ci_dir, ci_source):
    figure, axes = pyplot.subplots(figsize=SIZE)
    figure.subplots_adjust(left=0.1, right=0.72, top=0.91, bottom=0.19)
    for corner, vcc in corners.items():
        columns = model[corner][1]
        colour = COLOURS.get(corner, "tab:gray")
        axes.plot(columns["vtune_v"], columns["amp_mv"], color=colour, linewidth=1.2, label=corner)

        # The row is the least of three tuning points, so it is drawn across the range.
        axes.errorbar([vcc / 2], [ci["amplitude", corner]], xerr=[vcc / 2], fmt="D", color=colour,
                      markeredgecolor="black", markersize=4, capsize=3, linewidth=0.8)
        print(f"amplitude {corner}: model least {min(columns['amp_mv']):.0f} mV,"
              f" transistors {ci['amplitude', corner]:.0f} mV")

    # draw the amplitude limit
    axes.axhline(bounds["amplitude"], color=LIMIT_COLOUR, linestyle="--", linewidth=1,
                 label=f"amplitude limit,\nat least {bounds['amplitude']:.0f} mV")

    axes.errorbar([], [], xerr=[], fmt="D", color="white", markeredgecolor="black", capsize=3,
                  label="transistors, least of\nVtune = 0, vcc/2, vcc")
    axes.set_ylim(bottom=0)
    axes.set_xlabel("Vtune (V)")
    axes.set_ylabel("output amplitude, differential (mV)")
    axes.set_title("TEKLO output amplitude against Vtune at five corners", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0))
    caption(figure, [model_caption(model_dir, model),
                     f"Markers: {ci_source}, amplitude row from the tune bench transients of {ci_dir}."])
    return save(figure, folder, "amplitude")


def plot_wakeup(folder, wake, wake_source):
    time_ns = [value * 1e9 for value in wake["time"]]
    signal_mv = [value * 1e3 for value in wake["signal"]]
    middles = [0.5 * (begin + end) * 1e9 for begin, end, _ in wake["cycles"]]
    envelope = [amplitude * 1e3 for _, _, amplitude in wake["cycles"]]
    enable, ready = wake["enable"] * 1e9, wake["ready"] * 1e9
    settled = enable + wake["wakeup"] * 1e9
    edges = ((enable, "tab:green", f"enable (pd falls), {enable:.2f} ns"),
             (settled, "tab:purple", f"envelope within 10%, {settled - enable:.2f} ns after the enable"),
             (ready, "tab:red", f"ready rises, {ready - enable:.2f} ns after the enable"))

    figure, (whole, start) = pyplot.subplots(2, 1, figsize=WAKE_SIZE)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.94, bottom=0.22, hspace=0.45)
    for axes in (whole, start):
        axes.plot(time_ns, signal_mv, color="tab:blue", linewidth=0.5, antialiased=False, label="outp - outn")
        axes.plot(middles, envelope, color="black", linewidth=1.0, label="envelope, peak of each cycle")
        axes.plot(middles, [-value for value in envelope], color="black", linewidth=1.0)
        for at, colour, text in edges:
            axes.axvline(at, color=colour, linestyle="--", linewidth=1, label=text)
        axes.set_ylabel("outp - outn (mV)")
        axes.grid(alpha=0.3)
    print(f"wakeup: enable {enable:.3f} ns, settled {settled - enable:.3f} ns and ready {ready - enable:.3f} ns"
          f" after it, {len(envelope)} cycles")

    # show the whole run, then the growth from the first counted cycle to the settled envelope
    whole.set_xlim(0, time_ns[-1])
    whole.set_xlabel("time (ns)")
    whole.set_title("TEKLO wake-up at tt: output from the enable to ready", fontsize=10)
    first = wake["cycles"][0][0] * 1e9
    start.set_xlim(max(0.0, first - 0.3), min(time_ns[-1], settled + 0.5))
    start.set_xlabel("time (ns)")
    start.set_title("start of oscillation, enlarged", fontsize=9)
    handles, labels = whole.get_legend_handles_labels()
    figure.legend(handles, labels, fontsize=7, loc="lower center", ncol=2, bbox_to_anchor=(0.5, 0.03))
    caption(figure, [f"Waveform: {wake_source}, wake bench at {WAKE_CORNER} ({wake['path']}, commit {wake['commit']})."])
    return save(figure, folder, "wakeup")


def main(argv=None):
    parser = argparse.ArgumentParser(description="TEKLO datasheet plots from run records.")
    parser.add_argument("--model", help="folder of the model's curve-CORNER.csv records")
    parser.add_argument("--ci", help="CI run record folder with values.csv")
    parser.add_argument("--ci-source", choices=SOURCES, default="extracted core",
                        help="netlists of the CI run (default: extracted core)")
    parser.add_argument("--wake", help="wake run folder (signoff sim --out) with wake.txt and commit.txt")
    parser.add_argument("--wake-source", choices=SOURCES, default="extracted core",
                        help="netlists of the wake run (default: extracted core)")
    parser.add_argument("--plots", default=",".join(PLOTS), help="plots to make (default: all three)")
    parser.add_argument("--out", default="doc", help="folder for the PNG files (default: doc)")
    arguments = parser.parse_args(argv)

    plots = arguments.plots.split(",")
    unknown = [name for name in plots if name not in PLOTS]
    if unknown or not plots:
        print(f"datasheet_plots: --plots takes some of {', '.join(PLOTS)}", file=sys.stderr)
        return 1

    # read and check every input before anything is drawn
    try:
        corners, bounds = read_limits()
        model = ci = wake = None
        if "tuning" in plots or "amplitude" in plots:
            if not arguments.model or not arguments.ci:
                raise RecordError("the tuning and amplitude plots need --model and --ci")
            print(f"reading the model's records in {arguments.model}")
            model = read_model(arguments.model, corners)
            print(f"reading {arguments.ci}/values.csv")
            ci = read_ci(arguments.ci, corners)
        if "wakeup" in plots:
            if not arguments.wake:
                raise RecordError("the wakeup plot needs --wake")
            print(f"reading the wake run in {arguments.wake}")
            wake = read_wake(arguments.wake)
    except RecordError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    if "tuning" in plots:
        plot_tuning(out, corners, bounds, model, arguments.model, ci, arguments.ci, arguments.ci_source)
    if "amplitude" in plots:
        plot_amplitude(out, corners, bounds, model, arguments.model, ci, arguments.ci, arguments.ci_source)
    if "wakeup" in plots:
        plot_wakeup(out, wake, arguments.wake_source)
    return 0


if __name__ == "__main__":
    sys.exit(main())
