#!/usr/bin/env python3
"""TEKLO datasheet tables from run records"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
CORE = "extracted core"
MODEL = "model"

# Rows of the characteristics table: source of the figure, row or printed figure, label, conditions, unit, limit
CHARACTERISTICS = (
    ("row", "band_low", "Frequency at Vtune = 0", "transient", "GHz", "at most 58.0", CORE),
    ("printed", "tune.f_mid_ghz", "Frequency at Vtune = vcc/2", "transient", "GHz", "", CORE),
    ("row", "band_high", "Frequency at Vtune = vcc", "transient", "GHz", "at least 63.0", CORE),
    ("row", "amplitude", "Differential output amplitude", "least of Vtune = 0, vcc/2, vcc", "mV", "at least 300", CORE),
    ("row", "gneg_low", "Start-up ratio at Vtune = 0", "AC, full pair current", "", "at least 2", CORE),
    ("row", "gneg_high", "Start-up ratio at Vtune = vcc", "AC, full pair current", "", "at least 2", CORE),
    ("row", "gneg_sweep", "Start-up ratio, least of 11 Vtune points", "AC", "", "at least 2", CORE),
    ("row", "wakeup", "Wake-up time", "enable to 10% of final amplitude", "ns", "at most 30", CORE),
    ("row", "function", "Ready raised without timeout", "wake run", "", "1", CORE),
    ("row", "active_current", "Active supply current", "Vtune = vcc/2", "mA", "at most 25 at tt", CORE),
    ("printed", "tune.idd_ma", "Supply current at every corner", "Vtune = vcc/2", "mA", "", CORE),
    ("row", "pd_current", "Power-down supply current", "pd high", "uA", "at most 2 at ff_hot", CORE),
    ("row", "collector_peak", "Pair collector-emitter peak", "whole tune run", "V", "at most 1.6", CORE),
    ("row", "varactor_peak", "Strip peak against vss and vtune", "whole tune run", "V", "at most 1.6", CORE),
    ("row", "loop_settling", "Amplitude settling after a Vtune step", "0 to vcc and back", "ns", "at most 10", CORE),
    ("row", "iref_headroom", "vcc less the iref pin voltage", "running", "V", "at least 0.25", CORE),
    ("row", "phase_noise", "Phase noise at 1 MHz (Leeson estimate)", "estimate from .noise", "dBc/Hz", "at most -85 (stretch)", CORE),
    ("row", "model_match", "Model error on mid-tune frequency", "model against transistors", "%", "at most 1", MODEL),
    ("row", "model_amplitude", "Model output amplitude at mid-tune", "model", "mV", "at least 300", MODEL),
)

MARKER = re.compile(r"\{\{(\w+)\}\}")


class DatasheetError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not finite")
    return value


def read_values(run):
    """Row figures of a run record: {row: {where: value}}."""
    path = run / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: expected the columns row, where, value")
        for number_, line in enumerate(reader, start=2):
            if not line["value"]:
                continue
            values.setdefault(line["row"], {})[line["where"]] = number(line["value"], f"{path}:{number_}")
    return values


def read_printed(run):
    """Printed figures of a run record: {bench.name: {corner: value}}."""
    path = run / "printed.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    printed = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"bench", "corner", "name", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: expected the columns bench, corner, name, value")
        for number_, line in enumerate(reader, start=2):
            key = f"{line['bench']}.{line['name']}"
            printed.setdefault(key, {})[line["corner"]] = number(line["value"], f"{path}:{number_}")
    return printed


def read_areas(run):
    path = run / "areas.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    with open(path, newline="") as handle:
        return {line["cell"]: number(line["area_um2"], str(path)) for line in csv.DictReader(handle)}


def read_curve(model, corner):
    """The model's tuning curve at a corner: rows of (vtune, freq, amp, wake)."""
    path = model / f"curve-{corner}.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not lines or lines[0].split(",") != ["vtune_v", "freq_ghz", "amp_mv", "wakeup_ns"]:
        raise DatasheetError(f"{path}: expected the header vtune_v,freq_ghz,amp_mv,wakeup_ns")
    rows = []
    for index, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != 4:
            raise DatasheetError(f"{path}: data line {index} has {len(fields)} fields")
        rows.append(tuple(number(field, f"{path}: data line {index}") for field in fields))
    if len(rows) < 11:
        raise DatasheetError(f"{path}: {len(rows)} points, expected at least 11")
    return rows


def fmt(value, digits=3):
    if value is None:
        return ""
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 10:
        return f"{value:.2f}"
    return f"{value:.{digits}g}" if magnitude < 1 else f"{value:.3g}"


def spread(figures):
    """Least, typical (tt) and greatest of the corner figures, with the corners they came from."""
    corners = {where: value for where, value in figures.items() if where in CORNERS}
    if not corners:
        return None
    least = min(corners, key=corners.get)
    greatest = max(corners, key=corners.get)
    return corners[least], least, corners.get("tt"), corners[greatest], greatest


def characteristics(values, printed, run_name):
    lines = ["| Parameter | Conditions | Least | Typical (tt) | Greatest | Unit | Limit | Source |",
             "|---|---|---|---|---|---|---|---|"]
    for kind, key, label, conditions, unit, limit, source in CHARACTERISTICS:
        figures = values.get(key) if kind == "row" else printed.get(key)
        result = spread(figures) if figures else None
        if result is None:
            lines.append(f"| {label} | {conditions} | not measured | | | {unit} | {limit} | {source} |")
            continue
        least, least_at, typical, greatest, greatest_at = result
        one = least_at == greatest_at
        least_text = f"{fmt(least)}" if one else f"{fmt(least)} ({least_at})"
        greatest_text = "" if one else f"{fmt(greatest)} ({greatest_at})"
        lines.append(f"| {label} | {conditions} | {least_text} | {fmt(typical)} | {greatest_text} | {unit} | {limit} | {source} |")
    lines.append("")
    lines.append(f"Figures from {run_name}.")
    return "\n".join(lines)


def corner_table(values, rows, run_name, printed=None):
    lines = ["| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for key, label in rows:
        source = (printed or {}).get(key) if "." in key else values.get(key)
        source = source or {}
        lines.append(f"| {label} | " + " | ".join(fmt(source.get(corner)) for corner in CORNERS) + " |")
    lines.append("")
    lines.append(f"Figures from {run_name}.")
    return "\n".join(lines)


def tuning(model, model_name):
    curves = {corner: read_curve(model, corner) for corner in CORNERS}
    points = 11
    lines = ["| Vtune (x vcc) | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for index in range(points):
        cells = []
        for corner in CORNERS:
            rows = curves[corner]
            top = rows[-1][0]
            target = top * index / (points - 1)
            row = min(rows, key=lambda item: abs(item[0] - target))
            cells.append(f"{row[1]:.2f} GHz, {row[2]:.0f} mV")
        lines.append(f"| {index / (points - 1):.1f} | " + " | ".join(cells) + " |")
    lines.append("")
    lines.append(f"Model curves from {model_name} (frequency and differential output amplitude).")
    return "\n".join(lines)


def areas_table(areas, run_name):
    lines = ["| Cell | Area (um2) |", "|---|---|"]
    for cell in sorted(areas):
        lines.append(f"| {cell} | {areas[cell]:.1f} |")
    lines.append(f"| drawn core in all | {sum(areas.values()):.1f} |")
    lines.append("")
    lines.append(f"Areas from the LVS of each cell's configuration in {run_name}.")
    return "\n".join(lines)


def sections(run, model):
    values = read_values(run)
    printed = read_printed(run)
    run_name = f"the CI run in {run.as_posix()}"
    model_name = f"{model.as_posix()} (make model-records)"
    return {
        "run": run.as_posix(),
        "characteristics": characteristics(values, printed, run_name),
        "startup": corner_table(values, (("gneg_low", "ratio at Vtune = 0"), ("gneg_high", "ratio at Vtune = vcc"),
                                         ("gneg_sweep", "least of 11 Vtune points")), run_name),
        "band": corner_table(values, (("band_low", "f at Vtune = 0 (GHz)"), ("tune.f_mid_ghz", "f at vcc/2 (GHz)"),
                                      ("band_high", "f at Vtune = vcc (GHz)"), ("amplitude", "least amplitude (mV)")),
                             run_name, printed),
        "model_match": corner_table(values, (("model_match", "error on mid-tune frequency (%)"),
                                             ("model_amplitude", "model output amplitude (mV)"),
                                             ("model.f_model_ghz", "model frequency (GHz)"),
                                             ("model.f_transistor_ghz", "transistor frequency (GHz)")),
                                    run_name, printed),
        "noise": corner_table(values, (("phase_noise", "dBc/Hz at 1 MHz, Leeson estimate"),), run_name),
        "tuning": tuning(model, model_name),
        "area": areas_table(read_areas(run), run_name),
    }


def render(template, filled):
    text = template.read_text()
    missing = sorted(set(MARKER.findall(text)) - set(filled))
    if missing:
        raise DatasheetError(f"{template}: no table for {', '.join(missing)}")
    body = MARKER.sub(lambda match: filled[match.group(1)], text)
    header = (f"<!-- Generated by tools/datasheet.py from {template.as_posix()} and the records in "
              f"{filled['run']}; edit the template and rerun make datasheet. -->\n")
    return header + body


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the TEKLO datasheet from its template and run records.")
    parser.add_argument("--run", required=True, help="CI run record folder under runs/")
    parser.add_argument("--model", default="runs/model", help="model records (default runs/model)")
    parser.add_argument("--template", default="doc/datasheet.in.md")
    parser.add_argument("--output", default="doc/datasheet.md")
    parser.add_argument("--check", action="store_true", help="fail if the output differs from what is committed")
    arguments = parser.parse_args(argv)
    try:
        text = render(Path(arguments.template), sections(Path(arguments.run), Path(arguments.model)))
        output = Path(arguments.output)
        if arguments.check:
            if not output.is_file() or output.read_text() != text:
                raise DatasheetError(f"{output} is not what its template and records give; run make datasheet")
            print(f"{output} matches its template and records")
        else:
            output.write_text(text)
            print(f"wrote {output}")
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
