#!/usr/bin/env python3
"""TEKLO sign-off run record"""

import argparse
import csv
import json
import re
import shutil
import sys
from pathlib import Path

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
# a spice bench logs to run.log and post.log, a command bench (tune, model, seq, flow) to command.log
LOGS = ("run.log", "post.log", "command.log")


class RecordError(Exception):
    pass


def printed_figures(spec):
    """Every 'name = number' line that a bench printed at a corner, in file order."""
    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for corner in sorted(path for path in bench.iterdir() if path.is_dir()):
            if "_sample_" in corner.name:
                continue
            for log in LOGS:
                path = corner / log
                if not path.exists():
                    continue
                for line in path.read_text(errors="replace").splitlines():
                    match = FIGURE_LINE.match(line)
                    if not match:
                        continue
                    try:
                        float(match.group(2))
                    except ValueError:
                        continue
                    rows.append((bench.name, corner.name, match.group(1), match.group(2)))
    return rows


def cell_figures(signoff):
    """Verdict and area of every configuration that the run left a report for."""
    reports = sorted(signoff.glob("*/report.json"))
    if not reports:
        raise RecordError(f"{signoff}: no report.json under any configuration")
    verdicts = []
    areas = []
    for report in reports:
        try:
            data = json.loads(report.read_text())
            verdicts.append((data["name"], data["verdict"]))
            for name, value in data["figures"].items():
                if name.endswith(".area_um2"):
                    areas.append((name.split(".")[0], f"{float(value):.1f}"))
        except (KeyError, TypeError, ValueError, json.JSONDecodeError) as error:
            raise RecordError(f"{report}: unreadable report ({error})") from None
    return verdicts, areas


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def record(signoff, target, top="teklo"):
    spec = signoff / top / "spec"
    for name in ("table.md", "values.csv"):
        if not (spec / name).is_file():
            raise RecordError(f"{spec / name}: missing, so the run of {top} did not finish")
    target.mkdir(parents=True, exist_ok=True)

    # Copy the specification table unchanged
    for name in ("table.md", "values.csv"):
        shutil.copyfile(spec / name, target / name)
        print(f"copied {spec / name}")

    # Collect the printed figures and the cells' verdicts and areas
    printed = printed_figures(spec)
    if not printed:
        raise RecordError(f"{spec}: no bench printed a figure")
    write_csv(target / "printed.csv", ("bench", "corner", "name", "value"), printed)
    print(f"wrote {len(printed)} printed figures to {target / 'printed.csv'}")
    verdicts, areas = cell_figures(signoff)
    write_csv(target / "verdicts.csv", ("configuration", "verdict"), verdicts)
    write_csv(target / "areas.csv", ("cell", "area_um2"), areas)
    print(f"wrote {len(verdicts)} verdicts and {len(areas)} cell areas")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Copy the figures of a finished signoff run into a record folder.")
    parser.add_argument("target", help="record folder, for example runs/2026-12-24-ci")
    parser.add_argument("--signoff", default="build/signoff", help="signoff's output folder (default build/signoff)")
    arguments = parser.parse_args(argv)
    try:
        record(Path(arguments.signoff), Path(arguments.target))
    except (RecordError, OSError) as error:
        print(f"record_run: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
