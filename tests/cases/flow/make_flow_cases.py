#!/usr/bin/env python3
"""Generates the flow report cases in this folder for tests/test_flow.py.

Run it from anywhere with python3; it rewrites every case beside it. The
files follow the reports of the OpenROAD flow and of flow/corners.tcl.
"""

import json
from pathlib import Path

HERE = Path(__file__).resolve().parent


def write(name, text):
    (HERE / name).write_text(text)
    print(f"wrote {name} ({len(text.splitlines())} lines)")


def slack_table(groups):
    lines = ["Group                                    Slack",
             "----------------------------------------------"]
    lines += [f"{name:<40s}{value:>7.4f}" if value >= 0 else f"{name:<39s}{value:>8.4f}"
              for name, value in groups]
    return "\n".join(lines) + "\n\n"


def corners(sections):
    text = ""
    for (check, corner), groups in sections.items():
        text += f"==== {check} {corner}\n" + slack_table(groups)
    text += "==== path setup slow\nStartpoint: rst_n (input port)\n   1.6638   slack (MET)\n\n"
    return text


def drc_record(kind, net, layer, box):
    return (f"violation type: {kind}\n"
            f"\tsrcs: net:{net} net:VSS\n"
            f"\tbbox = ( {box[0]}, {box[1]} ) - ( {box[2]}, {box[3]} ) on Layer {layer}\n")


# Final DRC reports
write("drc_clean.rpt", "")
write("drc_two.rpt", drc_record("Short", "ready", "Metal2", (40.1, 52.3, 40.4, 52.6))
      + drc_record("Metal2 EOL spacing", "_28_", "Metal2", (61.2, 30.0, 61.5, 30.2)))
write("drc_garbled.rpt", drc_record("Short", "ready", "Metal2", (40.1, 52.3, 40.4, 52.6))
      + "[ERROR DRT-0001] the router stopped here\n")

# Route logs with an earlier iteration ahead of the final counts
route_start = ("[INFO DRT-0195] Start 0th optimization iteration.\n"
               "    Completing 100% with 6 violations.\n"
               "[INFO DRT-0199]   Number of violations = 6.\n"
               "[INFO DRT-0195] Start 1st optimization iteration.\n"
               "    Completing 100% with 2 violations.\n"
               "[INFO DRT-0199]   Number of violations = 2.\n"
               "[INFO DRT-0198] Complete detail routing.\n")
antenna = ("[INFO ANT-0002] Found 3 net violations.\n"
           "[INFO ANT-0001] Found 4 pin violations.\n"
           "[INFO ANT-0002] Found 1 net violations.\n"
           "[INFO ANT-0001] Found 1 pin violations.\n")
write("route_two.log", route_start + antenna)
write("route_no_antenna.log", route_start)

# Corner slack tables, the worst group first in one section and last in another
known = {
    ("setup", "slow"): [("path delay", 1.6638), ("clk", -0.2500)],
    ("hold", "slow"): [("clk", 0.3973)],
    ("setup", "fast"): [("clk", 0.5000), ("path delay", 2.4855)],
    ("hold", "fast"): [("clk", 0.1334), ("path delay", 0.9000)],
}
write("corners_known.rpt", corners(known))
write("corners_no_fast_hold.rpt", corners({key: value for key, value in known.items()
                                           if key != ("hold", "fast")}))
garbled = corners(known).replace("0.3973", "0.39x3")
write("corners_garbled.rpt", garbled)
write("corners_no_paths.rpt", corners(known).replace(
    "==== hold fast\n" + slack_table(known[("hold", "fast")]), "==== hold fast\nNo paths found.\n\n"))

# Final metrics of the flow, worst of both corners
write("metrics_known.json", json.dumps({"finish__timing__setup__ws": -0.25,
                                        "finish__timing__hold__ws": 0.1334}, indent=2) + "\n")
write("metrics_other.json", json.dumps({"finish__timing__setup__ws": 1.6638,
                                        "finish__timing__hold__ws": 0.1334}, indent=2) + "\n")

# Final SDC, with and without the derates
sdc = ("create_clock -name clk -period 10.0000 [get_ports {clk}]\n"
       "set_timing_derate -early 0.9500\n"
       "set_timing_derate -late 1.0500\n")
write("final.sdc", sdc)
write("final_no_derate.sdc", sdc.replace("set_timing_derate -late 1.0500\n", ""))
