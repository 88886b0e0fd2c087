#!/usr/bin/env python3
"""TEKLO model bench"""

import argparse
import datetime
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import teklo_wave

ROOT = Path(__file__).resolve().parent.parent
LINE = ROOT / "spice" / "teklo_line.sp"
MACRO = ROOT / "spice" / "teklo.sp"
FIXTURE = ROOT / "benches" / "teklo_fixture.sp"
HARNESS = ROOT / "benches" / "teklo_vco_bench.sv"
MODEL_SOURCES = [ROOT / "rtl" / "teklo_vco.sv", ROOT / "rtl" / "teklo_seq.sv"]
PARAMS = "teklo_vco.params"
RECORDS = ROOT / "runs" / "model"

# Drive and grids of the block runs
START_V = 0.5e-3                 # a side, the benches' 1 mV differential start
SWINGS = [0.001, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.95, 1.1]
VAR_FREQ = 60e9
VAR_STEP_V = 0.075               # gate-to-channel grid, centred on vcc/2
VAR_BEYOND_V = 0.15              # grid reaches this far past 0 and vcc
VAR_HALVES = 2
PAIR_FREQS = [56e9, 66e9]
LOAD_FREQS = (40e9, 80e9, 17)
LOAD_LS_FREQ = 60e9
TRIP_FREQ = 60e9
TRIP_RATES = [0.2e9, 0.4e9]      # V/s of the envelope ramp
TRIP_TOP_V = 0.8
POINTS_PER_CYCLE = 40            # time step limit of the driven runs
END_MARGIN_S = 2e-12             # runs end this much after their last window

# Time plan of the driven runs
VAR_RAMP_CYCLES = 0.25           # vtune and swing move between stairs
VAR_STAIR_CYCLES = 1.75          # the last cycle of a stair is read
VAR_SMALL_CYCLES = 2.0           # more for the small-signal stairs, which settle slowest
VAR_CHECK_CYCLES = 0.25          # an earlier window shows the settling
PAIR_FIRST_S = 0.3e-9
PAIR_STAIR_S = 1.1e-9
PAIR_RAMP_S = 0.1e-9
PAIR_WINDOW_CYCLES = 4
PAIR_CHECK_S = 0.3e-9            # a second window this much earlier shows the settling
PAIR_SETTLED = 0.01              # largest move of G (against |Y|) or C (against C) between the two windows
VAR_SETTLED = 0.005
BIAS_ENABLE_S = 6e-9
BIAS_RUN_S = 22e-9
BIAS_FRACTION = 0.9              # the bias counts as settled at this fraction of the pair current

TANK_DEAD = "error: the tank did not start within the run"


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- measurements

def admittance(time, current, frequency, amplitude, start, cycles):
    """G and C of a current answering a drive amplitude*sin(2 pi f t), over whole cycles from start.

    The current is taken as piecewise linear between its samples, and its products with
    the sine and cosine are integrated exactly, so uneven time steps need no resampling.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    stop = start + cycles / frequency
    if amplitude <= 0.0 or cycles <= 0:
        raise BenchError("admittance needs a positive amplitude and a whole number of cycles")
    if len(time) < 2 or start < time[0] or stop > time[-1]:
        raise BenchError(f"the window {start:.6e} to {stop:.6e} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    steps = np.diff(points)
    keep = steps > 0.0
    omega = 2.0 * math.pi * frequency
    begin = points[:-1][keep]
    step = steps[keep]
    level = values[:-1][keep]
    slope = np.diff(values)[keep] / step

    # integral of (level + slope tau) exp(-j omega (begin + tau)) over each step
    turn = np.exp(-1j * omega * step)
    constant = (1.0 - turn) / (1j * omega)
    linear = (turn * (1.0 + 1j * omega * step) - 1.0) / omega ** 2
    total = np.sum(np.exp(-1j * omega * (begin - start)) * (level * constant + slope * linear))
    total *= np.exp(-1j * omega * start)
    span = stop - start
    in_phase = -2.0 * total.imag / span
    quadrature = 2.0 * total.real / span
    return in_phase / amplitude, quadrature / (omega * amplitude)


def mean_over(time, signal, start, stop):
    """Time average of a piecewise-linear signal between start and stop."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise BenchError(f"the window {start:.6e} to {stop:.6e} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (stop - start))


def first_rise(time, signal, level, after):
    """Time at which signal first rises through level after the given time, or None."""
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        if signal[index - 1] < level <= signal[index]:
            return teklo_wave.crossing_time(time[index - 1], signal[index - 1], time[index], signal[index], level)
    return None


def read_columns(path, count):
    names, columns = teklo_wave.read_waveform(path)
    if len(columns) != count:
        raise BenchError(f"{path}: {len(columns)} columns, {count} expected ({' '.join(names)})")
    return [np.array(column) for column in columns]


def deck_figures(path, names):
    try:
        return teklo_wave.deck_figures(path, names)
    except teklo_wave.WaveformError as error:
        raise BenchError(str(error)) from None


# ---------------------------------------------------------------- source files

def line_structure(path=LINE):
    """Section count and the parameter names of the line's R, L, C and TC1, checked for every section."""
    text = Path(path).read_text()
    body = re.search(r"^\.subckt teklo_line .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise BenchError(f"{path}: no teklo_line subcircuit")
    lines = body.group(0).splitlines()
    params = {}
    for line in lines:
        match = re.match(r"^\.param\s+(\w+)\s*=\s*(.+?)\s*$", line, re.IGNORECASE)
        if match:
            params[match.group(1).lower()] = match.group(2)
    found = {"r": {}, "l": {}, "c": {}, "tc": {}}
    nodes = {}
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        name = fields[0].lower()
        resistor = re.match(r"^r([ab])(\d+)$", name)
        inductor = re.match(r"^l([ab])(\d+)$", name)
        capacitor = re.match(r"^xc(\d+)$", name)
        if resistor:
            value = re.fullmatch(r"\{(\w+)\}", fields[3])
            tc = re.fullmatch(r"tc1=\{(\w+)\}", fields[4]) if len(fields) > 4 else None
            if not value or not tc:
                raise BenchError(f"{path}: unparsed line '{line}'")
            found["r"][name] = value.group(1).lower()
            found["tc"][name] = tc.group(1).lower()
            nodes[name] = fields[1:3]
        elif inductor:
            value = re.fullmatch(r"\{(\w+)\}", fields[3])
            if not value:
                raise BenchError(f"{path}: unparsed line '{line}'")
            found["l"][name] = value.group(1).lower()
            nodes[name] = fields[1:3]
        elif capacitor:
            value = re.fullmatch(r"c=\{(\w+)\}", fields[4], re.IGNORECASE)
            if fields[3].lower() != "cparasitic" or not value:
                raise BenchError(f"{path}: unparsed line '{line}'")
            found["c"][name] = value.group(1).lower()
            nodes[name] = fields[1:3]
    sections = len(found["c"])
    if sections == 0:
        raise BenchError(f"{path}: no strip capacitors")
    for kind, count in (("r", 2 * sections), ("l", 2 * sections), ("tc", 2 * sections)):
        if len(found[kind]) != count:
            raise BenchError(f"{path}: {len(found[kind])} {kind} elements for {sections} sections")

    # Uniform sections from the open end to a differential short
    names = {}
    for kind in found:
        used = set(found[kind].values())
        if len(used) != 1:
            raise BenchError(f"{path}: the sections do not share one {kind} value ({', '.join(sorted(used))})")
        names[kind] = used.pop()
        if names[kind] not in params:
            raise BenchError(f"{path}: no .param {names[kind]}")
    for k in range(1, sections + 1):
        if nodes.get(f"xc{k}") != [f"a{k}", f"b{k}"]:
            raise BenchError(f"{path}: XC{k} does not join a{k} and b{k}")
        for strip in "ab":
            ahead = f"{strip}{k + 1}" if k < sections else None
            if nodes.get(f"r{strip}{k}", [None])[0] != f"{strip}{k}":
                raise BenchError(f"{path}: R{strip}{k} does not start at {strip}{k}")
            inductor_end = nodes.get(f"l{strip}{k}", [None, None])[1]
            if ahead and inductor_end != ahead:
                raise BenchError(f"{path}: L{strip}{k} does not end at {ahead}")
            if not ahead:
                end = inductor_end
    if nodes["la" + str(sections)][1] != nodes["lb" + str(sections)][1]:
        raise BenchError(f"{path}: the strips do not end on one node")
    return {"sections": sections, "names": names, "params": params, "short": end}


def route_capacitance(path=MACRO):
    """The c= text of the routing capacitors from ta and tb to vss, which must agree."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^X\S+\s+(ta|tb)\s+vss\s+cparasitic\s+c=(\S+)\s*$", line, re.IGNORECASE)
        if match:
            if match.group(1).lower() in values:
                raise BenchError(f"{path}: two routing capacitors on {match.group(1)}")
            values[match.group(1).lower()] = match.group(2)
    if set(values) != {"ta", "tb"}:
        raise BenchError(f"{path}: no routing capacitor from ta or tb to vss")
    if values["ta"].lower() != values["tb"].lower():
        raise BenchError(f"{path}: the routing differs between ta ({values['ta']}) and tb ({values['tb']})")
    return values["ta"]


def netlist_sources(netlist):
    """Cells of the run's netlist, each with how signoff says it was made."""
    sources = {}
    for line in Path(netlist).read_text().splitlines():
        match = re.match(r"^\*\s+(teklo_\w+)(?:,\s*(.+))?$", line)
        if match and match.group(1) not in sources:
            sources[match.group(1)] = match.group(2) or "schematic"
        elif match and match.group(2):
            sources[match.group(1)] = match.group(2)
    return sources


# ---------------------------------------------------------------- decks

class Corner:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                                     "SIGNOFF_CORNER") if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set: run the bench through signoff")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.name = os.environ["SIGNOFF_CORNER"]
        try:
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except ValueError:
            raise BenchError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None


def deck_head(corner, title):
    return [f"TEKLO model block run: {title}", f".include {corner.header}", f".include {corner.netlist}",
            f".include {FIXTURE}", ""]


def ambient_start(text, netlist):
    """The block deck with every npn13G2's thermal node held at ambient (teklo_wave.ambient_start)."""
    try:
        return "\n".join(teklo_wave.ambient_start(text.split("\n"), netlist))
    except teklo_wave.WaveformError as error:
        raise BenchError(f"block deck: {error}") from None


def control(lines, shunt=True):
    # 1 TOhm from every node to ground in the decks with the bias, as in the tune
    # decks: without it the first Newton step of the operating point at ss_hot finds
    # a node of the bias's dummy npn13G2 singular. The varactor decks go without it,
    # because with it the first time step of the array at ss_cold collapses.
    head = [".control", "set num_threads=1"] + (["option rshunt=1e12"] if shunt else [])
    return head + ["set wr_singlescale", "set wr_vecnames", "option numdgt=10"] + lines + [".endc", ".end"]


def line_deck(corner, line, route):
    names = line["names"]
    text = deck_head(corner, "strip capacitance, routing and line resistance")
    text += [f".param {name}={value}" for name, value in line["params"].items()]
    text += [
        "* one strip capacitor and one routing capacitor as the netlists write them",
        "Vstrip strip 0 dc 0 ac 1",
        f"Xstrip strip 0 cparasitic c={{{names['c']}}}",
        "Vroute route 0 dc 0 ac 1",
        f"Xroute route 0 cparasitic c={route}",
        "* one strip resistor at the corner temperature",
        "Vres res 0 dc 1",
        f"Rstrip res 0 {{{names['r']}}} tc1={{{names['tc']}}}",
        f".csparam line_l={{{names['l']}}}",
        f".csparam line_tc1={{{names['tc']}}}",
        f".csparam line_c_typed={{{names['c']}}}",
    ]
    text += control([
        "op",
        "let r_ohm = -1/i(vres)",
        'echo "line_r_ohm = $&r_ohm"',
        'echo "line_l_h = $&line_l"',
        'echo "line_tc1 = $&line_tc1"',
        f"ac lin 1 {VAR_FREQ:g} {VAR_FREQ:g}",
        "let c_strip = imag(-i(vstrip))/(2*pi*frequency)",
        "let c_route = imag(-i(vroute))/(2*pi*frequency)",
        "let factor = c_strip/line_c_typed",
        "let c_strip_r = real(c_strip)",
        "let c_route_r = real(c_route)",
        "let factor_r = real(factor)",
        'echo "line_c_f = $&c_strip_r"',
        'echo "route_c_f = $&c_route_r"',
        'echo "cpara_factor = $&factor_r"',
    ])
    return "\n".join(text) + "\n"


def var_grid(vdd):
    count = math.ceil((vdd / 2 + VAR_BEYOND_V) / VAR_STEP_V - 1e-9)
    return [round(vdd / 2 + k * VAR_STEP_V, 6) for k in range(-count, count + 1)]


def var_plan(biases):
    """Stairs (gate-to-channel voltage, swing), the swing running up and down in turn."""
    stairs = []
    for index, bias in enumerate(biases):
        swings = SWINGS if index % 2 == 0 else SWINGS[::-1]
        stairs += [(bias, swing) for swing in swings]
    return stairs


def staircase(levels, times, ramp):
    """PWL points that hold each level over its (begin, end), moving to it over the ramp."""
    points = [(0.0, levels[0])]
    for index, (level, (begin, _)) in enumerate(zip(levels, times)):
        if index > 0:
            points.append((begin, levels[index - 1]))
            points.append((begin + ramp, level))
    points.append((times[-1][1], levels[-1]))
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def var_times(stairs):
    """Begin and end of each varactor stair."""
    period = 1.0 / VAR_FREQ
    times = []
    begin = 0.0
    for _, swing in stairs:
        length = VAR_STAIR_CYCLES + (VAR_SMALL_CYCLES if swing == SWINGS[0] else 0.0)
        times.append((begin, begin + length * period))
        begin += length * period
    return times


def var_deck(corner, stairs):
    period = 1.0 / VAR_FREQ
    times = var_times(stairs)
    tunes = [corner.vdd - bias for bias, _ in stairs]
    swings = [swing for _, swing in stairs]
    stop = times[-1][1] + END_MARGIN_S
    strip_a = " ".join(["sa"] * 16)
    strip_b = " ".join(["sb"] * 16)
    text = deck_head(corner, "varactor array driven a side at vcc +/- A sin(wt)")
    text += [
        f".param fdrive={VAR_FREQ:g}",
        f"Vamp amp 0 pwl({staircase(swings, times, VAR_RAMP_CYCLES * period)})",
        f"Vtune vtune 0 pwl({staircase(tunes, times, VAR_RAMP_CYCLES * period)})",
        "Bsa sa_src 0 V = {vdd} + v(amp)*sin(2*pi*fdrive*time)",
        "Bsb sb_src 0 V = {vdd} - v(amp)*sin(2*pi*fdrive*time)",
        "* meters of the strip currents",
        "Vma sa_src sa 0",
        "Vmb sb_src sb 0",
        "* every strip node of the array on its side's drive",
        f"Xvar {strip_a} {strip_b} vtune 0 teklo_varactors",
    ]
    step = period / POINTS_PER_CYCLE
    text += control([
        "save i(vma) i(vmb)",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        "wrdata wave.txt i(vma) i(vmb)",
    ], shunt=False)
    return "\n".join(text) + "\n"


def pair_plan():
    """Start and end of each pair stair."""
    times = [(0.0, PAIR_FIRST_S)]
    for index in range(1, len(SWINGS)):
        begin = PAIR_FIRST_S + (index - 1) * PAIR_STAIR_S
        times.append((begin, begin + PAIR_STAIR_S))
    return times


def supply_block(enable):
    return [
        "* supplies, reference and enable as in the macro's benches",
        "Vvcc vcc_src 0 {vdd}",
        "Xrail_vcc vcc_src vcc_rail bench_rail",
        "Vvcc_meter vcc_rail vcc 0",
        "Vvddd vddd_src 0 {vddd}",
        "Xrail_vddd vddd_src vddd bench_rail",
        "Xiref iref_src vcc_src 0 bench_iref",
        "Vref_meter iref_src iref 0",
        f"Ven en_in 0 {enable}",
        "Xen en_in en vddd 0 bench_driver",
        "* the amplitude loop is open in the macro, so det sits on vss",
        "Xbias vcc 0 iref en 0 0 vbp vbn vccs off teklo_bias",
    ]


def swing_stairs():
    """PWL points of the drive's swing, one stair of the pair plan for each swing."""
    plan = pair_plan()
    points = [(0.0, SWINGS[0])]
    for index in range(1, len(SWINGS)):
        begin = plan[index][0]
        points += [(begin, SWINGS[index - 1]), (begin + PAIR_RAMP_S, SWINGS[index])]
    points.append((plan[-1][1], SWINGS[-1]))
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def pair_deck(corner, frequency):
    period = 1.0 / frequency
    pwl = swing_stairs()
    text = deck_head(corner, f"cross-coupled pair driven at {frequency / 1e9:g} GHz")
    text += supply_block("{vddd}")
    text += [
        "Xpair ta tb vbp off 0 teklo_pair",
        f".param fdrive={frequency:g}",
        f"Vamp amp 0 pwl({pwl})",
        "Bsa sa 0 V = {vdd} + v(amp)*sin(2*pi*fdrive*time)",
        "Bsb sb 0 V = {vdd} - v(amp)*sin(2*pi*fdrive*time)",
        "Vma sa ta 0",
        "Vmb sb tb 0",
    ]
    step = period / POINTS_PER_CYCLE
    text += control([
        "save i(vma) i(vmb)",
        f"tran {step:.4e} {pair_plan()[-1][1] + END_MARGIN_S:.6e} 0 {step:.4e}",
        "wrdata wave.txt i(vma) i(vmb)",
    ])
    return "\n".join(text) + "\n"


def load_deck(corner):
    start, stop, count = LOAD_FREQS
    text = deck_head(corner, "followers with the mixer model and the detector by AC")
    text += [
        "Vvcc vcc_src 0 {vdd}",
        "Vvddd vddd_src 0 {vddd}",
        "Xrail_vddd vddd_src vddd bench_rail",
        "Ven en_in 0 {vddd}",
        "",
        "* followers with the mixer model, on their own bias",
        "Xrail_f vcc_src vcc_f bench_rail",
        "Xiref_f iref_f vcc_src 0 bench_iref",
        "Xen_f en_in en_f vddd 0 bench_driver",
        "Xbias_f vcc_f 0 iref_f en_f 0 0 vbp_f vbn_f vccs_f off_f teklo_bias",
        "Xfol_f fa fb outp outn vcc_f vccs_f vbn_f off_f 0 teklo_follower",
        "Xmixp outp 0 mixer_load",
        "Xmixn outn 0 mixer_load",
        "* the inputs are AC-coupled, so 100 MOhm only fixes their DC level",
        "Rdc_fa fa vcc_f 100meg",
        "Rdc_fb fb vcc_f 100meg",
        "If fb fa dc 0 ac 1",
        "",
        "* detector with the comparator, on its own bias",
        "Xrail_d vcc_src vcc_d bench_rail",
        "Xiref_d iref_d vcc_src 0 bench_iref",
        "Xen_d en_in en_d vddd 0 bench_driver",
        "Xbias_d vcc_d 0 iref_d en_d 0 0 vbp_d vbn_d vccs_d off_d teklo_bias",
        "Xdet_d da db vccs_d vbn_d det_d ref_d off_d 0 teklo_detector",
        "Xcmp_d det_d ref_d vcc_d vbn_d off_d ok_d 0 teklo_comparator",
        "Rdc_da da vcc_d 100meg",
        "Rdc_db db vcc_d 100meg",
        "Id db da dc 0 ac 1",
    ]
    text += control([
        "op",
        f"ac lin {count} {start:g} {stop:g}",
        "* a side is twice the differential admittance",
        "let y_side = 2/(v(fa) - v(fb)) + 2/(v(da) - v(db))",
        "let g_side = real(y_side)",
        "let c_side = imag(y_side)/(2*pi*real(frequency))",
        "let gain = mag((v(outp) - v(outn))/(v(fa) - v(fb)))",
        "let f_hz = real(frequency)",
        "wrdata load.txt f_hz g_side c_side gain",
    ])
    return "\n".join(text) + "\n"


def load_ls_deck(corner):
    """Followers, detector and comparator on the macro's shared bias, driven in stairs of swing."""
    frequency = LOAD_LS_FREQ
    pwl = swing_stairs()
    text = deck_head(corner, f"followers and detector driven at {frequency / 1e9:g} GHz")
    text += supply_block("{vddd}")
    text += [
        f".param fdrive={frequency:g}",
        f"Vamp amp 0 pwl({pwl})",
        "Bsa sa 0 V = {vdd} + v(amp)*sin(2*pi*fdrive*time)",
        "Bsb sb 0 V = {vdd} - v(amp)*sin(2*pi*fdrive*time)",
        "Vfa sa fa 0",
        "Vfb sb fb 0",
        "Vda sa da 0",
        "Vdb sb db 0",
        "Xfol fa fb outp outn vcc vccs vbn off 0 teklo_follower",
        "Xmixp outp 0 mixer_load",
        "Xmixn outn 0 mixer_load",
        "Xdet da db vccs vbn det ref off 0 teklo_detector",
        "Xcmp det ref vcc vbn off osc_ok 0 teklo_comparator",
    ]
    step = 1.0 / frequency / POINTS_PER_CYCLE
    text += control([
        "save i(vfa) i(vfb) i(vda) i(vdb) v(outp) v(outn) i(vvcc_meter)",
        f"tran {step:.4e} {pair_plan()[-1][1] + END_MARGIN_S:.6e} 0 {step:.4e}",
        "wrdata wave.txt i(vfa) i(vfb) i(vda) i(vdb) v(outp) v(outn) i(vvcc_meter)",
    ])
    return "\n".join(text) + "\n"


def drive_loads(frequency):
    return [
        f".param fdrive={frequency:g}",
        "Bsa sa 0 V = {vdd} + v(amp)*sin(2*pi*fdrive*time)",
        "Bsb sb 0 V = {vdd} - v(amp)*sin(2*pi*fdrive*time)",
        "* the follower and detector inputs on the drive, as on the open end",
        "Xfol sa sb outp outn vcc vccs vbn off 0 teklo_follower",
        "Xmixp outp 0 mixer_load",
        "Xmixn outn 0 mixer_load",
        "Xdet sa sb vccs vbn det ref off 0 teklo_detector",
        "Xcmp det ref vcc vbn off osc_ok 0 teklo_comparator",
    ]


def trip_deck(corner, rate):
    stop = 0.1e-9 + TRIP_TOP_V / rate
    text = deck_head(corner, f"qualifier on a sine whose amplitude rises at {rate / 1e9:g} V/ns")
    text += supply_block("{vddd}")
    text += [f"Vamp amp 0 pwl(0 0 0.1n 0 {stop:.6e} {TRIP_TOP_V:g})"]
    text += drive_loads(TRIP_FREQ)
    step = 1.0 / TRIP_FREQ / POINTS_PER_CYCLE
    text += control([
        "save v(osc_ok) v(amp)",
        f"stop when v(osc_ok) > {corner.vdd / 2:g}",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        "let t_end = time[length(time) - 1]",
        'echo "t_end_s = $&t_end"',
        "wrdata wave.txt v(osc_ok) v(amp)",
    ])
    return "\n".join(text) + "\n"


def bias_deck(corner):
    enable = f"pwl(0 0 {BIAS_ENABLE_S:.6e} 0 {BIAS_ENABLE_S + 50e-12:.6e} {{vddd}})"
    strip_a = " ".join(["vcc"] * 16)
    text = deck_head(corner, "power-down, enable and rest current of the analog blocks")
    text += supply_block(enable)
    text += [
        "* the pair's collectors and the varactor strips sit on vcc through the line",
        "Vma vcc ta 0",
        "Vmb vcc tb 0",
        "Xpair ta tb vbp off 0 teklo_pair",
        f"Xvar {strip_a} {strip_a} vtune 0 teklo_varactors",
        "Vtune vtune_src 0 {vdd/2}",
        "Rtune vtune_src vtune 1k",
        "Xfol ta tb outp outn vcc vccs vbn off 0 teklo_follower",
        "Xmixp outp 0 mixer_load",
        "Xmixn outn 0 mixer_load",
        "Xdet ta tb vccs vbn det ref off 0 teklo_detector",
        "Xcmp det ref vcc vbn off osc_ok 0 teklo_comparator",
    ]
    text += control([
        "save v(en) i(vvcc_meter) i(vref_meter) i(vma) i(vmb)",
        f"tran 10p {BIAS_ENABLE_S + BIAS_RUN_S:.6e}",
        "wrdata wave.txt v(en) i(vvcc_meter) i(vref_meter) i(vma) i(vmb)",
    ])
    return "\n".join(text) + "\n"


# ---------------------------------------------------------------- runs

RETRY_OPTION = "option reltol=3e-4"


def retry_text(text):
    """The deck with a looser tolerance, for one more run after a collapsed time step."""
    marker = "set num_threads=1"
    if marker not in text:
        raise BenchError("a block deck without its control section")
    return text.replace(marker, f"{marker}\n{RETRY_OPTION}", 1)


def run_decks(folder, decks, jobs):
    """Run ngspice decks, at most jobs at once, each in its own folder.

    The SG13G2 HBT models now and then collapse the time step ("Timestep too small")
    in the cold at the largest swings. Such a deck is run once more with a looser
    tolerance, and the retry is reported. Returns CPU seconds by deck and the retried decks.
    """
    waiting = [(name, text, weight, False) for name, text, weight in sorted(decks, key=lambda item: -item[2])]
    running = {}
    cpu = {}
    retried = []
    failures = []
    environment = dict(os.environ, ROOT=str(ROOT))
    while waiting or running:
        while waiting and len(running) < jobs:
            name, text, weight, retry = waiting.pop(0)
            place = folder / name
            place.mkdir(parents=True, exist_ok=True)
            (place / "run.sp").write_text(text)
            with open(place / "run.log", "w") as log:
                process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log,
                                           stderr=subprocess.STDOUT, env=environment)
            running[process.pid] = (name, text, weight, retry, process)
            print(f"started {name} in {place}" + (f" with {RETRY_OPTION}" if retry else ""), file=sys.stderr)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        name, text, weight, retry, process = running.pop(pid)
        code = os.waitstatus_to_exitcode(status)
        process.returncode = code
        cpu[name] = cpu.get(name, 0.0) + usage.ru_utime + usage.ru_stime
        print(f"{name} exit {code}, {cpu[name] / 60:.2f} CPU min", file=sys.stderr)
        log = (folder / name / "run.log").read_text(errors="replace")
        errors = [line for line in log.splitlines()
                  if line.lower().startswith(("error", "warning: singular")) or "timestep too small" in line.lower()]
        collapsed = any("timestep too small" in line.lower() for line in errors)
        if (code != 0 or errors) and collapsed and not retry:
            print(f"{name}: the time step collapsed, running it again with {RETRY_OPTION}", file=sys.stderr)
            retried.append(name)
            waiting.insert(0, (name, retry_text(text), weight, True))
        elif code != 0 or errors:
            failures.append(f"{name}: exit {code}" + "".join(f"\n  {line}" for line in errors[:5]))
    if failures:
        raise BenchError("block runs failed:\n" + "\n".join(failures))
    return cpu, retried


def block_decks(corner, line, route):
    biases = var_grid(corner.vdd)
    halves = np.array_split(np.array(biases), VAR_HALVES)
    plans = {}
    decks = [("line", line_deck(corner, line, route), 1), ("load", load_deck(corner), 2),
             ("bias", bias_deck(corner), 5)]
    for index, half in enumerate(halves, start=1):
        plans[f"var_{index}"] = var_plan([float(value) for value in half])
        decks.append((f"var_{index}", var_deck(corner, plans[f"var_{index}"]), 60))
    for frequency in PAIR_FREQS:
        decks.append((f"pair_{frequency / 1e9:g}", pair_deck(corner, frequency), 50))
    for rate in TRIP_RATES:
        decks.append((f"trip_{rate / 1e9:g}", trip_deck(corner, rate), 8))
    decks.append(("load_ls", load_ls_deck(corner), 55))
    decks = [(name, ambient_start(text, corner.netlist), weight) for name, text, weight in decks]
    return decks, plans, biases


def read_line(folder):
    return deck_figures(folder / "line" / "run.log", ("line_r_ohm", "line_l_h", "line_tc1", "line_c_f", "route_c_f",
                                                      "cpara_factor"))


def read_var(folder, plans, sections):
    rows = {}
    worst = 0.0
    period = 1.0 / VAR_FREQ
    for name, plan in plans.items():
        time, current_a, current_b = read_columns(folder / name / "wave.txt", 3)
        current = 0.5 * (current_a - current_b)
        for (bias, swing), (_, end) in zip(plan, var_times(plan)):
            g, c = admittance(time, current, VAR_FREQ, swing, end - period, 1)
            g_early, c_early = admittance(time, current, VAR_FREQ, swing, end - (1.0 + VAR_CHECK_CYCLES) * period, 1)
            worst = max(worst, abs(c - c_early) / abs(c))
            rows[(bias, swing)] = (c / sections, g / sections)
    if worst > VAR_SETTLED:
        raise BenchError(f"varactor stairs not settled: C moved by {worst * 100:.2f}% within a stair")
    negative = [key for key, (c, g) in rows.items() if c <= 0.0 or g <= 0.0]
    if negative:
        raise BenchError(f"varactor rows with C or G not positive at {negative[:3]}")
    return rows, worst


def read_pair(folder, frequency):
    period = 1.0 / frequency
    time, current_a, current_b = read_columns(folder / f"pair_{frequency / 1e9:g}" / "wave.txt", 3)
    current = 0.5 * (current_a - current_b)
    rows = []
    worst = 0.0
    for swing, (begin, end) in zip(SWINGS, pair_plan()):
        start = end - PAIR_WINDOW_CYCLES * period
        g, c = admittance(time, current, frequency, swing, start, PAIR_WINDOW_CYCLES)
        idc = mean_over(time, current_a + current_b, start, end)
        if begin > 0.0:
            g_early, c_early = admittance(time, current, frequency, swing, start - PAIR_CHECK_S, PAIR_WINDOW_CYCLES)
            size = math.hypot(g, 2.0 * math.pi * frequency * c)
            worst = max(worst, abs(g - g_early) / size, abs(c - c_early) / abs(c))
        rows.append((swing, g, c, idc))
    if worst > PAIR_SETTLED:
        raise BenchError(f"pair at {frequency / 1e9:g} GHz not settled: G or C moved by {worst * 100:.2f}%"
                         f" over the last {PAIR_CHECK_S * 1e9:g} ns of a stair")
    return rows, worst


def read_table(path, names):
    """Columns of a wrdata file whose header must be exactly the given names."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot be read ({error})") from None
    lines = [line for line in lines if line.strip()]
    if not lines or lines[0].split() != list(names):
        raise BenchError(f"{path}: the header is not '{' '.join(names)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: unparsed line '{line.strip()}'") from None
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: unparsed line '{line.strip()}'")
        rows.append(values)
    if len(rows) < 2:
        raise BenchError(f"{path}: only {len(rows)} data lines")
    return [list(column) for column in zip(*rows)]


def read_load(folder):
    """Follower and detector rows on the frequency and swing grid.

    AC gives the frequency dependence and the stairs at LOAD_LS_FREQ the change with
    the swing, which is taken as the same at every frequency: Y(f, A) = Y_ac(f) +
    Y_ls(A) - Y_ls(A_min), and the gain scales by gain_ls(A) / gain_ls(A_min).
    """
    columns = read_table(folder / "load" / "load.txt", ("frequency", "f_hz", "g_side", "c_side", "gain"))
    ac = list(zip(columns[1], columns[2], columns[3], columns[4]))
    frequency = LOAD_LS_FREQ
    period = 1.0 / frequency
    omega = 2.0 * math.pi * frequency
    time, fa, fb, da, db, outp, outn, supply = read_columns(folder / "load_ls" / "wave.txt", 8)
    current = 0.5 * (fa - fb + da - db)
    output = 0.5 * (outp - outn)
    swings = []
    worst = 0.0
    for swing, (begin, end) in zip(SWINGS, pair_plan()):
        start = end - PAIR_WINDOW_CYCLES * period
        g, c = admittance(time, current, frequency, swing, start, PAIR_WINDOW_CYCLES)
        real, imaginary = admittance(time, output, frequency, swing, start, PAIR_WINDOW_CYCLES)
        gain = math.hypot(real, imaginary * omega)
        idc = mean_over(time, supply, start, end)
        if begin > 0.0:
            g_early, c_early = admittance(time, current, frequency, swing, start - PAIR_CHECK_S, PAIR_WINDOW_CYCLES)
            real, imaginary = admittance(time, output, frequency, swing, start - PAIR_CHECK_S, PAIR_WINDOW_CYCLES)
            size = math.hypot(g, omega * c)
            worst = max(worst, abs(g - g_early) / size, abs(c - c_early) / abs(c),
                        abs(gain - math.hypot(real, imaginary * omega)) / gain)
        swings.append((swing, g, c, gain, idc))
    if worst > PAIR_SETTLED:
        raise BenchError(f"followers and detector not settled: G, C or gain moved by {worst * 100:.2f}%"
                         f" over the last {PAIR_CHECK_S * 1e9:g} ns of a stair")
    _, g_small, c_small, gain_small, _ = swings[0]
    rows = []
    for f_ac, g_ac, c_ac, gain_ac in ac:
        for swing, g, c, gain, idc in swings:
            rows.append((f_ac, swing, g_ac + g - g_small, c_ac + c - c_small, gain_ac * gain / gain_small, idc))
    return rows, swings, worst


def read_trip(folder, vdd):
    """Trip amplitude and delay from two ramp rates: the trip is seen at A = trip + rate * delay."""
    seen = []
    for rate in TRIP_RATES:
        time, ok, amp = read_columns(folder / f"trip_{rate / 1e9:g}" / "wave.txt", 3)
        rise = first_rise(time, ok, vdd / 2, 0.0)
        if rise is None:
            raise BenchError(f"trip_{rate / 1e9:g}: osc_ok did not rise while the swing reached {TRIP_TOP_V} V a side")
        seen.append(float(np.interp(rise, time, amp)))
    (rate_1, rate_2), (seen_1, seen_2) = TRIP_RATES, seen
    delay = (seen_2 - seen_1) / (rate_2 - rate_1)
    trip = seen_1 - rate_1 * delay
    return trip, max(delay, 0.0), seen


def read_bias(folder, vdd):
    time, enable, supply, reference, pair_a, pair_b = read_columns(folder / "bias" / "wave.txt", 6)
    stop = time[-1]
    off = abs(mean_over(time, supply, BIAS_ENABLE_S / 2, BIAS_ENABLE_S)) + \
        abs(mean_over(time, reference, BIAS_ENABLE_S / 2, BIAS_ENABLE_S))
    pair = pair_a + pair_b
    final = mean_over(time, pair, stop - 1e-9, stop)
    earlier = mean_over(time, pair, stop - 3e-9, stop - 2e-9)
    if abs(final - earlier) > 0.01 * abs(final):
        raise BenchError(f"bias: the pair current still moves ({earlier * 1e3:.3f} to {final * 1e3:.3f} mA)")
    edge = first_rise(time, enable, float(np.max(enable)) / 2, 0.0)
    settled = first_rise(time, pair, BIAS_FRACTION * final, BIAS_ENABLE_S / 2)
    if edge is None or settled is None:
        raise BenchError("bias: no enable edge or the pair current never rose")
    rest = mean_over(time, supply, stop - 1e-9, stop) - final
    return {"settle": settled - edge, "pd": off, "rest": rest, "pair": final}


def params_text(corner, line, sections, var_rows, biases, pair_rows, load_rows, trip, bias, comments):
    lines = [f"# {comment}" for comment in comments]
    lines += [
        f"line_sections {sections}",
        f"line_l_h {line['line_l_h']:.6e}",
        f"line_r_ohm {line['line_r_ohm']:.6e}",
        f"line_r_temp_c {corner.temp:g}",
        f"line_tc1 {line['line_tc1']:.6e}",
        f"line_c_f {line['line_c_f']:.6e}",
        f"route_c_f {line['route_c_f']:.6e}",
        f"start_v {START_V:g}",
        f"bias_settle_s {bias['settle']:.6e}",
        f"trip_v {trip[0]:.6e}",
        f"trip_delay_s {trip[1]:.6e}",
        f"idd_pd_a {bias['pd']:.6e}",
        "",
    ]
    for bias_v in biases:
        for swing in SWINGS:
            c, g = var_rows[(bias_v, swing)]
            lines.append(f"var {bias_v:.6g} {swing:g} {c:.6e} {g:.6e}")
    lines.append("")
    for frequency in PAIR_FREQS:
        for swing, g, c, idc in pair_rows[frequency]:
            lines.append(f"pair {frequency:g} {swing:g} {g:.6e} {c:.6e} {idc:.6e}")
    lines.append("")
    for frequency, swing, g, c, gain, idc in load_rows:
        lines.append(f"load {frequency:.6e} {swing:g} {g:.6e} {c:.6e} {gain:.6e} {idc:.6e}")
    return "\n".join(lines) + "\n"


def run_model(folder, vdd, temp, points):
    """Run the model in Icarus with the harness; returns the parsed points."""
    image = folder / "teklo_vco_bench.vvp"
    command = ["iverilog", "-g2012", "-s", "teklo_vco_bench", "-o", str(image), str(HARNESS)] + \
        [str(source) for source in MODEL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    result = subprocess.run(["vvp", "-n", str(image), f"+vcc={vdd:g}", f"+temp={temp:g}", f"+points={points}"],
                            cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model stopped (exit {result.returncode}):\n{result.stdout[-2000:]}{result.stderr}")
    return parse_model_output(result.stdout, points)


POINT_KEYS = ("vtune_v", "freq_hz", "amp_v", "wakeup_s", "ready", "timeout", "osc_ok_s", "ready_s",
              "osc_ok_after_pd", "idd_pd_a", "idd_active_a")


def parse_model_output(text, points):
    found = []
    for line in text.splitlines():
        if not line.startswith("point "):
            continue
        fields = line.split()[1:]
        values = {}
        for field in fields:
            name, equals, number = field.partition("=")
            if not equals or name not in POINT_KEYS or name in values:
                raise BenchError(f"unparsed model line '{line}'")
            try:
                values[name] = float(number)
            except ValueError:
                raise BenchError(f"unparsed model line '{line}'") from None
            if not math.isfinite(values[name]):
                raise BenchError(f"a value is not finite in '{line}'")
        if set(values) != set(POINT_KEYS):
            raise BenchError(f"model line without {', '.join(sorted(set(POINT_KEYS) - set(values)))}: '{line}'")
        found.append(values)
    if len(found) != points:
        raise BenchError(f"the model printed {len(found)} points, {points} expected")
    for point in found:
        if point["osc_ok_after_pd"] != 0:
            raise BenchError(f"osc_ok stayed high after power-down at vtune {point['vtune_v']} V")
    return found


def whole_circuit(folder):
    """f and amplitude of the whole circuit at vcc/2 by the mid point of benches/tune.sp, or None when the tank is dead."""
    place = folder / "transistors"
    try:
        teklo_wave.simulate_tune(ROOT, place, 1, ("mid",))
    except teklo_wave.WaveformError as error:
        log = place / "mid" / "run.log"
        lines = log.read_text(errors="replace").splitlines() if log.exists() else []
        others = [line for line in lines if line.lower().startswith("error") and line.strip() != TANK_DEAD]
        if any(line.strip() == TANK_DEAD for line in lines) and not others:
            return None, float((place / "mid" / "cpu.txt").read_text())
        raise BenchError(f"whole circuit: {error}") from None
    cpu = float((place / "mid" / "cpu.txt").read_text())
    try:
        point = teklo_wave.measure_point(place / "mid" / teklo_wave.TUNE_WAVE)
    except teklo_wave.WaveformError as error:
        raise BenchError(f"whole circuit: {error}") from None
    return point, cpu


def characterise(corner, jobs):
    """Block runs at the corner, the parameter file, and the figures behind it."""
    line = line_structure()
    route = route_capacitance()
    blocks = corner.folder / "blocks"
    decks, plans, biases = block_decks(corner, line, route)
    cpu, retried = run_decks(blocks, decks, jobs)

    print("reading the block runs", file=sys.stderr)
    line_values = read_line(blocks)
    var_rows, var_settle = read_var(blocks, plans, line["sections"])
    pair_rows = {}
    pair_settle = 0.0
    for frequency in PAIR_FREQS:
        pair_rows[frequency], worst = read_pair(blocks, frequency)
        pair_settle = max(pair_settle, worst)
    load_rows, load_swings, load_settle = read_load(blocks)
    trip = read_trip(blocks, corner.vdd)
    bias = read_bias(blocks, corner.vdd)
    figures = {
        "line_l_ph": line_values["line_l_h"] * 1e12,
        "line_r_mohm": line_values["line_r_ohm"] * 1e3,
        "cpara_factor": line_values["cpara_factor"],
        "c_var_mid_ff": var_rows[(var_grid(corner.vdd)[len(biases) // 2], SWINGS[0])][0] * 1e15,
        "g_var_mid_ms": var_rows[(var_grid(corner.vdd)[len(biases) // 2], SWINGS[0])][1] * 1e3,
        "g_pair_small_ms": pair_rows[PAIR_FREQS[0]][0][1] * 1e3,
        "c_pair_small_ff": pair_rows[PAIR_FREQS[0]][0][2] * 1e15,
        "c_load_small_ff": load_swings[0][2] * 1e15,
        "follower_gain_small": load_swings[0][3],
        "load_settle_pct": load_settle * 100,
        "bias_settle_ns": bias["settle"] * 1e9,
        "trip_mv": trip[0] * 1e3,
        "trip_delay_ns": trip[1] * 1e9,
        "var_settle_pct": var_settle * 100,
        "pair_settle_pct": pair_settle * 100,
        "idd_rest_ma": bias["rest"] * 1e3,
        "cpu_blocks_min": sum(cpu.values()) / 60,
        "retried_decks": len(retried),
    }
    return line, line_values, var_rows, biases, pair_rows, load_rows, trip, bias, figures


def write_params(path, corner, comments, line, line_values, var_rows, biases, pair_rows, load_rows, trip, bias):
    path.write_text(params_text(corner, line_values, line["sections"], var_rows, biases, pair_rows, load_rows,
                                trip, bias, comments))
    print(f"wrote {path}", file=sys.stderr)


def bench(jobs):
    corner = Corner()
    line, line_values, var_rows, biases, pair_rows, load_rows, trip, bias, figures = characterise(corner, jobs)
    comments = [f"teklo_vco parameters from the block runs of the model bench at {corner.name}",
                f"vcc {corner.vdd:g} V, {corner.temp:g} C, netlist {corner.netlist}"]
    write_params(corner.folder / PARAMS, corner, comments, line, line_values, var_rows, biases, pair_rows,
                 load_rows, trip, bias)

    print("running the model", file=sys.stderr)
    model = run_model(corner.folder, corner.vdd, corner.temp, 1)[0]

    print("running the whole circuit at vcc/2", file=sys.stderr)
    point, cpu_whole = whole_circuit(corner.folder)

    lines = []
    if point is None:
        lines.append("tank_started = 0")
    else:
        f_transistor = point["frequency"]
        lines.append("tank_started = 1")
        if model["freq_hz"] <= 0.0:
            lines.append("model_started = 0")
        else:
            lines.append(f"error_pct = {abs(model['freq_hz'] - f_transistor) / f_transistor * 100:.4f}")
        lines.append(f"f_transistor_ghz = {f_transistor * 1e-9:.4f}")
        lines.append(f"amp_transistor_mv = {point['amplitude'] * 1e3:.2f}")
    lines.append(f"f_model_ghz = {model['freq_hz'] * 1e-9:.4f}")
    lines.append(f"amp_mv = {model['amp_v'] * 1e3:.2f}")
    if model["wakeup_s"] > 0.0:
        lines.append(f"wakeup_ns = {model['wakeup_s'] * 1e9:.3f}")
    lines.append(f"pd_ua = {model['idd_pd_a'] * 1e6:.4f}")
    lines.append(f"idd_model_ma = {model['idd_active_a'] * 1e3:.3f}")
    lines.append(f"ready = {int(model['ready'])}")
    lines += [f"{name} = {value:.4f}" for name, value in figures.items()]
    lines.append(f"cpu_whole_min = {cpu_whole / 60:.2f}")
    return lines


def records(jobs, points=41):
    corner = Corner()
    line, line_values, var_rows, biases, pair_rows, load_rows, trip, bias, figures = characterise(corner, jobs)
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    sources = netlist_sources(corner.netlist)
    comments = [f"generated by make model-records at {corner.name} ({corner.vdd:g} V, {corner.temp:g} C), {stamp}",
                "cells: " + ", ".join(f"{cell} ({how})" for cell, how in sorted(sources.items()))]
    RECORDS.mkdir(parents=True, exist_ok=True)
    params = corner.folder / PARAMS
    write_params(params, corner, comments, line, line_values, var_rows, biases, pair_rows, load_rows, trip, bias)
    (RECORDS / f"params-{corner.name}.txt").write_text(params.read_text())

    print(f"running the model at {points} points", file=sys.stderr)
    curve = run_model(corner.folder, corner.vdd, corner.temp, points)
    rows = [f"# generated by make model-records at {corner.name} ({corner.vdd:g} V, {corner.temp:g} C), {stamp}",
            "vtune_v,freq_ghz,amp_mv,wakeup_ns"]
    for point in curve:
        wake = f"{point['wakeup_s'] * 1e9:.3f}" if point["wakeup_s"] > 0.0 else ""
        rows.append(f"{point['vtune_v']:.4f},{point['freq_hz'] * 1e-9:.4f},{point['amp_v'] * 1e3:.2f},{wake}")
    (RECORDS / f"curve-{corner.name}.csv").write_text("\n".join(rows) + "\n")
    write_readme(corner, stamp, sources, figures)
    lines = [f"{name} = {value:.4f}" for name, value in figures.items()]
    mid = curve[len(curve) // 2]
    lines.append(f"f_mid_model_ghz = {mid['freq_hz'] * 1e-9:.4f}")
    lines.append(f"amp_mid_mv = {mid['amp_v'] * 1e3:.2f}")
    return lines


def write_readme(corner, stamp, sources, figures):
    """Rewrite runs/model/README.md with this corner's entry beside those already there."""
    path = RECORDS / "README.md"
    entries = {}
    if path.exists():
        for line in path.read_text().splitlines():
            match = re.match(r"^\| (\w+) \| (.+) \|$", line)
            if match and match.group(1) not in ("Corner",) and not set(match.group(1)) <= {"-"}:
                entries[match.group(1)] = line
    cells = ", ".join(f"{cell} {how}" for cell, how in sorted(sources.items()))
    entries[corner.name] = (f"| {corner.name} | {stamp} | {corner.vdd:g} V, {corner.temp:g} C |"
                            f" {figures['cpu_blocks_min']:.2f} | {cells} |")
    order = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
    names = sorted(entries, key=lambda name: (order.index(name) if name in order else len(order), name))
    text = [
        "# Model records",
        "",
        "`make model-records` runs the model bench's block runs (`python3 tools/teklo_model.py records` through"
        " `signoff sim benches/model.toml model_records`) at each corner, one after another, writes the"
        " parameter file of rtl/teklo_vco.sv as params-CORNER.txt, and runs the model in Icarus at 41 points"
        " of Vtune from 0 to vcc (curve-CORNER.csv). The whole circuit is not run. A point whose tank does not"
        " start has no wake-up time.",
        "",
        "| Corner | Run | Supply and temperature | Block runs (CPU min) | Netlists |",
        "|---|---|---|---|---|",
    ]
    text += [entries[name] for name in names]
    path.write_text("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block runs, parameter file and Icarus runs of the TEKLO model.")
    parser.add_argument("command", choices=("bench", "records"))
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("TEKLO_MODEL_JOBS", "2")),
                        help="block runs at once (default $TEKLO_MODEL_JOBS or 2)")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "bench":
            lines = bench(max(1, arguments.jobs))
        else:
            lines = records(max(1, arguments.jobs))
    except (BenchError, teklo_wave.WaveformError, OSError) as error:
        print(f"teklo_model: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
