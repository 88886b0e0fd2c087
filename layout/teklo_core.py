# TEKLO core layout
import os
import sys

import pya

# device sizes from the schematics
VARACTORS = {"sections": 16, "fingers": 6, "w": 2.5, "l": 0.13}
PAIR = {
    "nx": 8,                  # QA1, QB1, drawn as two halves each
    "coupler": (10.0, 10.0),  # CCA1, CCB1 cap_cmim w, l
    "tail": (16.0, 1.0),      # REA1, REB1 rppd w, l, one at each end
    "feed": (0.5, 0.6),       # RBA1, RBB1 rhigh w, l
    "pulldown": (1.0, 0.13),  # MDA1, MDB1 sg13_lv_nmos w, l
}
# name, w, l, ng, drain, gate, source; parallel schematic units are drawn as fingers of one PCell
BIAS_PMOS = [
    ("MI1", 2.0, 0.13, 2, "off", "en", "vcc"),
    ("MI3", 1.0, 0.13, 1, "on", "off", "vcc"),
    ("MS1", 8.0, 0.13, 4, "vbn", "off", "iref"),
    ("MP3", 2.0, 0.13, 1, "pg", "on", "vcc"),
    ("MP4", 2.0, 0.13, 1, "pgr", "on", "vcc"),
    ("MP1", 160.0, 0.25, 80, "pg", "pg", "vcc"),
    ("MP2", 288.0, 0.25, 144, "vbp", "pgr", "vcc"),
    ("MH1", 32.0, 0.25, 16, "vccs", "off", "vcc"),
    ("MO1", 17.6, 0.25, 8, "refl", "pg", "vcc"),
    ("MT1", 106.0, 0.25, 53, "lt", "pg", "vcc"),
]
# MLA and MLB in halves, A B B A in their own well on lt
BIAS_LOOP = [
    ("MLA", 20.0, 0.25, 10, "vss", "det", "lt"),
    ("MLB", 20.0, 0.25, 10, "lo", "refl", "lt"),
    ("MLB", 20.0, 0.25, 10, "lo", "refl", "lt"),
    ("MLA", 20.0, 0.25, 10, "vss", "det", "lt"),
]
BIAS_NMOS = [
    ("MI2", 1.0, 0.13, 1, "off", "en", "vss"),
    ("MI4", 0.5, 0.13, 1, "on", "off", "vss"),
    ("MG1", 1.0, 0.13, 1, "vbn", "off", "vss"),
    ("MN1-2", 8.0, 0.25, 4, "vbn", "vbn", "vss"),
    ("MR1-6", 24.0, 0.25, 12, "pg", "vbn", "sr"),
    ("MLZ", 4.0, 0.25, 2, "lo", "vbn", "sr"),
    ("MRS", 80.0, 0.13, 40, "sr", "on", "vss"),
    ("MLD", 4.0, 0.5, 2, "lo", "lo", "vss"),
    ("MLS", 32.0, 0.5, 16, "vbp", "lg", "vss"),
    ("MLG", 0.5, 0.13, 1, "lg", "off", "vss"),
    ("MV1", 1.0, 0.13, 1, "vbp", "off", "vss"),
]
# name, kind, w, l, series pieces, top net, other net
BIAS_RES = [
    ("RRP", "rppd", 2.0, 0.5, 1, "pg", "pgr"),
    ("RLF", "rhigh", 0.5, 1.6, 1, "lo", "lg"),
    ("ROS", "rppd", 0.5, 20.0, 2, "refl", "ref"),
    ("RVS", "rppd", 0.5, 48.0, 4, "refl", "vss"),
    ("RBR", "rhigh", 0.5, 5.4, 1, "vbp", "brp"),
]
BIAS = {
    "replica_nx": 1,                # QR1, with a shorted dummy beside it
    "replica_r": (2.0, 1.0),        # RR1 rppd w, l
    "hold": (10.0, 10.0),           # CV1 cap_cmim w, l
    "filter": (8.0, 8.0),           # CLF cap_cmim w, l
    "ramp": (5.0, 5.0),             # CRP cap_cmim w, l
}
BIAS_TRACKS = ["iref", "en", "off", "on", "vbn", "sr", "pg", "refl", "det", "ref",
               "lt", "lo", "vss", "vccs", "brp", "pgr", "lg", "vbp"]
BIAS_PORTS = {"vcc", "iref", "en", "det", "ref", "vbp", "vbn", "vccs", "off"}

# layers
ACTIV, GATPOLY, METAL1, METAL2, METAL3 = (1, 0), (5, 0), (8, 0), (10, 0), (30, 0)
NWELL, METAL5, TOPMETAL1 = (31, 0), (67, 0), (126, 0)
PIN = 2

# varactor section pitch and tie width in um
PITCH = 5.0
TAP = 0.5


def um(value):
    return "%gu" % value


def pcell(layout, name, params):
    """A kit PCell variant, or exit code 1 when the kit's library lacks it (KLayout ends a script
    that calls sys.exit with a message with code 0, which would leave make going on)."""
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        print("teklo_core: PCell %s is missing; set KLAYOUT_PATH to the kit's klayout folder" % name, file=sys.stderr)
        sys.exit(1)
    return cell


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.name = name
        self.top = self.layout.create_cell(name)

    def layer(self, spec):
        return self.layout.layer(spec[0], spec[1])

    def box(self, spec, x1, y1, x2, y2):
        self.top.shapes(self.layer(spec)).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def place(self, name, params, x, y, rotation=0, mirror=False):
        cell = pcell(self.layout, name, params)
        trans = pya.DCplxTrans(1.0, rotation, mirror, x, y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell.dbbox().transformed(trans)

    def via(self, bottom, top, x, y, columns=1, rows=1):
        return self.place("via_stack", {"b_layer": bottom, "t_layer": top,
                                        "vn_columns": columns, "vn_rows": rows}, x, y)

    def pin(self, spec, name, x1, y1, x2, y2):
        self.box(spec, x1, y1, x2, y2)
        self.box((spec[0], PIN), x1, y1, x2, y2)
        text = pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
        self.top.shapes(self.layout.layer(spec[0], PIN)).insert(text)

    def write(self, folder):
        path = os.path.join(folder, self.name + ".gds")
        self.layout.write(path)
        bbox = self.top.dbbox()
        print("wrote %s, %.2f x %.2f um" % (path, bbox.width(), bbox.height()))


def varactor_group(drawing, x, flip, strip):
    """Six gate fingers on one diffusion, gates to a strip pad, source and drain down to y = 0."""
    fingers, w = VARACTORS["fingers"], VARACTORS["w"]
    sign = -1 if flip else 1
    base = 0.6
    drawing.place("nmos", {"w": um(fingers * w), "l": um(VARACTORS["l"]), "ng": str(fingers)},
                  x, sign * base, 0, flip)
    width = 0.81 + (fingers - 1) * 0.51

    # run the source and drain fingers down to the vtune bar
    for k in range(fingers + 1):
        left = x + 0.07 + 0.51 * k
        drawing.box(METAL1, left, 0, left + 0.16, sign * (base + 0.2))

    # join the gates by a contacted bar, then via up to the strip pad
    top = base + w
    gate_y = sign * (top + 0.27)
    first, last = x + 0.34, x + 0.34 + 0.51 * (fingers - 1) + 0.13
    drawing.box(GATPOLY, first, sign * (top + 0.12), last, sign * (top + 0.42))
    drawing.via("GatPoly", "Metal1", (first + last) / 2, gate_y, columns=fingers + 2)
    drawing.box(METAL1, x + 0.25, sign * (top + 0.19), x + width - 0.25, sign * (top + 0.75))
    pad_y = sign * (top + 0.54)
    for k in range(4):
        drawing.via("Metal1", "Metal2", x + 0.6 + k * (width - 1.2) / 3, pad_y)
    drawing.pin(METAL2, strip, x + 0.25, sign * (top + 0.3), x + width - 0.25, sign * (top + 1.2))
    return width, top + 1.2


def draw_varactors(folder):
    drawing = Drawing("teklo_varactors")
    sections = VARACTORS["sections"]
    height = 0.0

    # place one section per pitch, strip a above, strip b below, a vtune strap between
    for section in range(sections):
        x = section * PITCH + TAP + 0.6
        width, height = varactor_group(drawing, x, False, "a%d" % (section + 1))
        varactor_group(drawing, x, True, "b%d" % (section + 1))
        drawing.box(METAL1, x, -0.25, x + width, 0.25)
        drawing.via("Metal1", "Metal3", x + width / 2, 0, columns=6, rows=1)

    # tie the substrate between sections and join the ties by vss rails
    rail = height + 0.4
    for section in range(sections + 1):
        x = section * PITCH
        drawing.place("ptap1", {"w": um(TAP), "l": um(2 * rail)}, x, -rail)
    length = sections * PITCH + TAP
    drawing.box(METAL1, 0, rail - 0.2, length, rail + 0.3)
    drawing.pin(METAL1, "vss", 0, -rail - 0.3, length, -rail + 0.2)

    # join every strap into the vtune bus
    drawing.pin(METAL3, "vtune", 0, -0.3, length, 0.3)
    drawing.write(folder)


def pair_column(drawing, side, mirror, buses):
    """Tail resistor beside the ring, then base feed and pull-down below the outer device."""
    def x_of(x):
        return mirror - x if mirror else x

    def box(spec, x1, y1, x2, y2):
        drawing.box(spec, x_of(x1), y1, x_of(x2), y2)

    def place(name, params, x, y, flip=False, rotation=0):
        turn = (180 - rotation) % 360 if mirror else rotation
        drawing.place(name, params, x_of(x), y, turn, bool(mirror) != flip)

    # stand the tail resistor beside the ring, vss bar inward, emitter bar outward
    tail_w, tail_l = PAIR["tail"]
    ring = buses["ring"]
    x = ring - 1.21
    place("rppd", {"w": um(tail_w), "l": um(tail_l), "b": 0}, x, -tail_w / 2, rotation=90)
    outer = x - tail_l - 0.28
    box(METAL1, outer - 0.15, -tail_w / 2 - 0.3, outer + 0.15, tail_w / 2 + 0.3)
    drawing.via("Metal1", "Metal3", x_of(outer), 0, columns=1, rows=int(tail_w / 0.5))
    box(METAL3, outer - 0.2, -tail_w / 2, outer + 0.2, tail_w / 2)
    box(METAL3, outer - 0.2, -0.6, ring + 2.0, 0.6)
    inner = x + 0.28
    box(METAL1, inner - 0.15, -tail_w / 2 - 0.3, inner + 0.15, tail_w / 2 + 0.3)
    for y in (-3.2, 3.2):
        box(METAL1, inner - 0.15, y - 0.3, ring + 1.0, y + 0.3)

    # feed the base from vbp
    left = ring + 0.9
    feed_w, feed_l = PAIR["feed"]
    x, y = left + 0.6, -13.0
    place("rhigh", {"w": um(feed_w), "l": um(feed_l), "b": 0}, x, y)
    drawing.via("Metal1", "Metal2", x_of(x + feed_w / 2), y + feed_l + 0.28)
    box(METAL2, x - 0.05, y + feed_l + 0.18, x + feed_w + 0.05, buses["b" + side] + 0.3)
    drawing.via("Metal2", "Metal3", x_of(x + feed_w / 2), buses["b" + side], rows=2)
    box(METAL1, x + 0.02, y - 0.3, x + feed_w - 0.02, buses["vbp"] - 0.3)
    drawing.via("Metal1", "Metal3", x_of(x + feed_w / 2), buses["vbp"], columns=2, rows=2)

    # pull the base down, gate contact on top, source to the vss rail
    down_w, down_l = PAIR["pulldown"]
    x, y = left + 2.6, buses["rail"] + 0.8
    place("nmos", {"w": um(down_w), "l": um(down_l), "ng": "1"}, x, y)
    box(GATPOLY, x + 0.34, y + down_w, x + 0.34 + down_l, y + down_w + 0.3)
    drawing.via("GatPoly", "Metal1", x_of(x + 0.405), y + down_w + 0.35)
    box(METAL1, x + 0.255, y + down_w + 0.2, x + 0.555, y + down_w + 0.5)
    drawing.via("Metal1", "Metal2", x_of(x + 0.405), y + down_w + 0.35)
    box(METAL2, x + 0.26, y + down_w + 0.25, x + 0.55, buses["off"] + 0.3)
    drawing.via("Metal2", "Metal3", x_of(x + 0.405), buses["off"], columns=2, rows=2)
    box(METAL1, x + 0.07, y, x + 0.23, buses["rail"])
    drawing.via("Metal1", "Metal2", x_of(x + 0.66), y + 0.5)
    box(METAL2, x + 0.515, y + 0.4, x + 1.6, y + 0.6)
    box(METAL2, x + 1.3, y + 0.4, x + 1.6, buses["b" + side] + 0.3)
    drawing.via("Metal2", "Metal3", x_of(x + 1.45), buses["b" + side], rows=2)

    # tie the bottom vss rail up to the ring rails
    place("ptap1", {"w": um(4.4), "l": um(0.5)}, left, buses["rail"] - 0.25)
    box(METAL2, left - 1.0, buses["rail"] - 0.2, left - 0.4, 3.5)
    for y in (buses["rail"], -3.3, 3.3):
        box(METAL1, left - 1.0, y - 0.2, left + 0.4, y + 0.2)
        drawing.via("Metal1", "Metal2", x_of(left - 0.7), y)


def draw_pair(folder):
    drawing = Drawing("teklo_pair")
    nx = PAIR["nx"] // 2
    span = 1.85 * (nx - 1)
    pitch = span + 5.8
    centre = 1.5 * pitch
    ring = -span / 2 - 3.15
    left, right = ring - 2.9, 3 * pitch - ring + 2.9
    buses = {"ta": 4.3, "tb": 6.5, "ba": -6.0, "bb": -4.3,
             "vbp": -20.0, "off": -21.2, "rail": -24.6, "ring": ring}
    cap_w, cap_l = PAIR["coupler"]
    strap_a = centre - 1.5 - cap_w - 1.6

    # place the ABBA row, collectors up, bases down, emitters on the tail bus
    row = [("a", 0.0), ("b", pitch), ("b", 2 * pitch), ("a", 3 * pitch)]
    columns = int(span / 0.41) + 3
    for side, x in row:
        drawing.place("npn13G2", {"Nx": nx}, x - span / 2, 0)
        drawing.via("Metal1", "Metal2", x, 1.24, columns=columns)
        drawing.via("Metal1", "Metal2", x, -1.14, columns=columns)
        collector, base = buses["t" + side], buses["b" + side]
        drawing.box(METAL2, x - 0.5, 1.1, x + 0.5, collector + 0.3)
        drawing.box(METAL2, x - 0.3, -1.24, x + 0.3, base - 0.3)
        drawing.via("Metal2", "Metal3", x, collector, columns=2)
        drawing.via("Metal2", "Metal3", x, base, columns=2)
        drawing.via("Metal2", "Metal3", x, 0, columns=columns, rows=3)

    # tie the ring sides to the substrate and join them above and below the row
    for k in range(5):
        drawing.place("ptap1", {"w": um(0.5), "l": um(6.71)}, ring + k * pitch, -3.13)
    drawing.box(METAL1, ring, 2.9, 3 * pitch - ring, 3.5)
    drawing.pin(METAL1, "vss", ring, -3.5, 3 * pitch - ring, -2.9)

    # keep tank and base buses as short as their taps, tail and control buses full width
    extent = {"ta": (-0.6, 3 * pitch + 0.6), "tb": (strap_a, 2 * pitch + 0.6),
              "ba": (ring + 1.3, 3 * pitch + 0.4), "bb": (pitch - 0.4, 3 * pitch - ring - 1.3)}
    for net in ("ta", "tb"):
        drawing.pin(METAL3, net, extent[net][0], buses[net] - 0.2, extent[net][1], buses[net] + 0.2)
    for net in ("ba", "bb"):
        drawing.box(METAL3, extent[net][0], buses[net] - 0.2, extent[net][1], buses[net] + 0.2)
    for net in ("vbp", "off"):
        drawing.pin(METAL3, net, ring - 0.2, buses[net] - 0.3, 3 * pitch - ring + 0.2, buses[net] + 0.3)
    drawing.box(METAL3, ring, -0.6, 3 * pitch - ring, 0.6)

    # mirror the couplers below the row, bottom plates up to the far tank bus
    top = -8.0
    for side, x, other in (("a", centre - 1.5 - cap_w, "tb"), ("b", centre + 1.5, "ta")):
        drawing.place("cmim", {"w": um(cap_w), "l": um(cap_l)}, x, top - cap_l)
        strap = x - 1.6 if side == "a" else x + cap_w + 0.6
        drawing.box(METAL5, strap, top, strap + 1.0, buses[other] + 0.35)
        drawing.via("Metal3", "Metal5", strap + 0.5, buses[other], columns=2, rows=2)
        middle = x + cap_w / 2
        tab = buses["b" + side]
        drawing.box(TOPMETAL1, middle - 1.0, top - 0.6, middle + 1.0, tab + 0.82)
        drawing.via("Metal3", "TopMetal1", middle, tab, columns=2, rows=2)

    # draw the tail, feed and pull-down at both ends
    pair_column(drawing, "a", None, buses)
    pair_column(drawing, "b", 3 * pitch, buses)
    drawing.write(folder)


def shapes_of(cell, layout, spec):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(spec[0], spec[1]))).merged()
    return sorted([polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()],
                  key=lambda box: box.left)


def bias_mos(drawing, kind, device, x, rail, tracks):
    """One MOS with gate bar and straps down to the tracks; sources on the rail join it directly."""
    name, w, l, ng, drain, gate, source = device
    ws = w / ng
    cell = pcell(drawing.layout, kind, {"w": um(w), "l": um(l), "ng": str(ng)})
    drawing.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, 0)))
    gates = [box.moved(x, 0) for box in shapes_of(cell, drawing.layout, GATPOLY)]
    stripes = [box.moved(x, 0) for box in shapes_of(cell, drawing.layout, METAL1)
               if box.height() >= ws - 0.01]
    active = shapes_of(cell, drawing.layout, ACTIV)[0].moved(x, 0)

    # contact the gates below the diffusion and strap down to the gate's track
    middle = (gates[0].left + gates[-1].right) / 2
    drawing.box(GATPOLY, min(gates[0].left, middle - 0.15), -0.52,
                max(gates[-1].right, middle + 0.15), -0.12)
    columns = max(1, int((gates[-1].right - gates[0].left - 0.14 + 0.18) / 0.34))
    drawing.via("GatPoly", "Metal1", middle, -0.37, columns=columns)
    drawing.box(METAL1, middle - 0.3, -0.45, middle + 0.3, -0.29)
    drawing.via("Metal1", "Metal2", middle, -0.37)
    drawing.box(METAL2, middle - 0.15, -0.47, middle + 0.15, tracks[gate] - 0.2)
    drawing.via("Metal2", "Metal3", middle, tracks[gate], rows=2)

    # join the sources above the diffusion, to the rail or down the left side
    sources, drains = stripes[0::2], stripes[1::2]
    drawing.box(METAL1, sources[0].left, ws + 0.25, sources[-1].right, ws + 0.55)
    for stripe in sources:
        drawing.box(METAL1, stripe.left, ws - 0.1, stripe.right, ws + 0.3)
    if source in ("vcc", "vss"):
        drawing.box(METAL1, sources[0].left, ws + 0.25, sources[-1].right, rail + 0.2)
    else:
        strap = active.left - 0.45
        drawing.box(METAL1, strap - 0.15, ws + 0.25, sources[0].right, ws + 0.55)
        drawing.via("Metal1", "Metal2", strap, ws + 0.4)
        drawing.box(METAL2, strap - 0.15, ws + 0.5, strap + 0.15, tracks[source] - 0.2)
        drawing.via("Metal2", "Metal3", strap, tracks[source], rows=2)

    # join the drains across the middle and strap down the right side
    strap = active.right + 0.45
    for stripe in drains:
        drawing.via("Metal1", "Metal2", stripe.center().x, ws / 2)
    drawing.box(METAL2, drains[0].center().x - 0.1, ws / 2 - 0.1, strap + 0.15, ws / 2 + 0.1)
    drawing.box(METAL2, strap - 0.15, ws / 2 + 0.1, strap + 0.15, tracks[drain] - 0.2)
    drawing.via("Metal2", "Metal3", strap, tracks[drain], rows=2)
    return active.right + 1.5


def bias_resistor(drawing, resistor, x, tracks):
    """Series pieces standing under the tracks, first end strapped on the left, last on the right."""
    name, kind, w, l, pieces, first, last = resistor
    length = l / pieces
    pitch = w + 1.2
    top = 0.3
    bottom = top - length - 0.56
    for k in range(pieces):
        left = x + k * pitch
        drawing.place(kind, {"w": um(w), "l": um(length), "b": 0}, left, top - 0.28 - length)

        # join neighbouring pieces at alternate ends
        if k + 1 < pieces:
            y = bottom if k % 2 == 0 else top
            drawing.box(METAL1, left + 0.02, y - 0.15, left + pitch + w - 0.02, y + 0.15)

    # strap the first piece's top to its track on the left
    strap = x - 0.5
    drawing.box(METAL1, strap - 0.15, top - 0.15, x + w - 0.02, top + 0.15)
    drawing.via("Metal1", "Metal2", strap, top)
    drawing.box(METAL2, strap - 0.15, top + 0.1, strap + 0.15, tracks[first] - 0.2)
    drawing.via("Metal2", "Metal3", strap, tracks[first], rows=2)

    # strap the last piece's free end on the right
    end = x + (pieces - 1) * pitch
    y = top if pieces % 2 == 0 else bottom
    strap = end + w + 0.5
    drawing.box(METAL1, end + 0.02, y - 0.15, strap + 0.15, y + 0.15)
    drawing.via("Metal1", "Metal2", strap, y)
    drawing.box(METAL2, strap - 0.15, min(y, tracks[last]) - 0.2, strap + 0.15, max(y, tracks[last]) + 0.2)
    drawing.via("Metal2", "Metal3", strap, tracks[last], rows=2)
    return strap + 1.5


def bias_tie(drawing, x, net, y, tracks):
    """Metal2 from a tap rail down to its track."""
    drawing.via("Metal1", "Metal2", x, y)
    drawing.box(METAL2, x - 0.15, tracks[net] - 0.2, x + 0.15, y + 0.1)
    drawing.via("Metal2", "Metal3", x, tracks[net], rows=2)


def bias_npn(drawing, x, dummy, tracks):
    """Replica with collector on vbp, base on brp and emitter to the right, or a dummy shorted to vss."""
    drawing.place("npn13G2", {"Nx": BIAS["replica_nx"]}, x, 0)
    for side in (-1, 1):
        drawing.place("ptap1", {"w": um(0.5), "l": um(6.71)}, x + side * 2.9 - 0.25, -3.13)
    if dummy:
        drawing.box(METAL1, x - 2.9, 1.03, x + 0.9, 1.23)
        drawing.box(METAL1, x - 2.9, -1.24, x + 0.9, -1.04)
        drawing.box(METAL1, x - 0.3, 0.6, x + 0.3, 1.1)
        return

    # take the collector round the right side down to vbp, the base straight down to brp
    drawing.via("Metal1", "Metal2", x, 1.13, columns=3)
    drawing.via("Metal1", "Metal2", x, -1.14, columns=3)
    drawing.box(METAL2, x + 0.3, 1.03, x + 1.5, 1.23)
    drawing.box(METAL2, x + 1.2, tracks["vbp"] - 0.2, x + 1.5, 1.23)
    drawing.via("Metal2", "Metal3", x + 1.35, tracks["vbp"], rows=2)
    drawing.box(METAL2, x - 0.3, -1.24, x + 0.3, tracks["brp"] - 0.2)
    drawing.via("Metal2", "Metal3", x, tracks["brp"], columns=2)

    # place the emitter resistor right of the ring, its far end on the ring's tie
    res_w, res_l = BIAS["replica_r"]
    drawing.via("Metal2", "Metal3", x, 0, columns=3, rows=3)
    left = x + 4.0
    drawing.place("rppd", {"w": um(res_w), "l": um(res_l), "b": 0}, left, -0.7)
    drawing.box(METAL3, x - 0.5, -0.3, left + res_w / 2 + 0.3, 0.3)
    drawing.box(METAL1, left + 0.02, -0.7 + res_l + 0.13, left + res_w - 0.02, -0.7 + res_l + 0.43)
    drawing.via("Metal1", "Metal3", left + res_w / 2, -0.7 + res_l + 0.28, columns=2, rows=2)
    drawing.box(METAL3, left + res_w / 2 - 0.3, 0, left + res_w / 2 + 0.3, -0.7 + res_l + 0.28)
    drawing.box(METAL1, x + 2.75, -1.13, left + res_w - 0.02, -0.83)
    return left + res_w


def bias_cap(drawing, size, x, rail, net, tracks, plate_right=False):
    """MIM hanging from the rail, bottom plate to the rail, top plate down to its track."""
    cap_w, cap_l = size
    top = rail + 1.3
    drawing.place("cmim", {"w": um(cap_w), "l": um(cap_l)}, x, top - cap_l)
    strap = x + cap_w if plate_right else x - 1.4
    drawing.box(METAL5, strap, rail - 0.3, strap + 1.4, rail + 0.8)
    drawing.via("Metal1", "Metal5", strap + (1.0 if plate_right else 0.4), rail + 0.25,
                columns=2, rows=2)
    middle = x + cap_w / 2
    drawing.box(TOPMETAL1, middle - 1.0, tracks[net] - 0.82, middle + 1.0, top - cap_l + 1.0)
    drawing.via("Metal3", "TopMetal1", middle, tracks[net], columns=2, rows=2)
    return middle


def draw_bias(folder):
    drawing = Drawing("teklo_bias")
    tracks = {net: -1.4 - 0.8 * k for k, net in enumerate(BIAS_TRACKS)}
    rail = 3.08
    reach = {}

    # hang the pg filter capacitor left of the pMOS row, its bottom plate on vcc
    ramp_w = BIAS["ramp"][0]
    reach["pgr"] = bias_cap(drawing, BIAS["ramp"], -ramp_w - 2.9, rail, "pgr", tracks, True) - 1.2

    # place the pMOS row in one well, its tap on vcc above
    x = 1.0
    for device in BIAS_PMOS:
        x = bias_mos(drawing, "pmos", device, x, rail, tracks)
    pmos_end = x
    drawing.place("ntap1", {"w": um(pmos_end), "l": um(1.0)}, 0, rail)
    drawing.box(NWELL, -0.5, -0.6, pmos_end + 0.3, rail + 1.24)
    drawing.pin(METAL1, "vcc", -2.4, rail + 0.2, pmos_end - 0.1, rail + 0.8)

    # place the loop pair A B B A in its own well, tapped to lt through the first source strap
    start = pmos_end + 2.5
    x = start + 1.0
    for device in BIAS_LOOP:
        x = bias_mos(drawing, "pmos", device, x, rail, tracks)
    loop_end = x
    drawing.place("ntap1", {"w": um(loop_end - start), "l": um(1.0)}, start, rail)
    drawing.box(NWELL, start - 0.5, -0.6, loop_end + 0.3, rail + 1.24)
    drawing.box(METAL1, start + 0.1, rail + 0.2, loop_end - 0.1, rail + 0.8)
    tie = start + 1.0 - 0.45
    drawing.box(METAL2, tie - 0.15, 2.0, tie + 0.15, rail + 0.6)
    drawing.via("Metal1", "Metal2", tie, rail + 0.5)

    # place the nMOS row and the resistors, its tap on vss above
    x = loop_end + 2.0
    start = x - 0.8
    bias_tie(drawing, x, "vss", rail + 0.25, tracks)
    x += 1.5
    for device in BIAS_NMOS:
        x = bias_mos(drawing, "nmos", device, x, rail, tracks)
    x += 0.5
    for resistor in BIAS_RES:
        x = bias_resistor(drawing, resistor, x, tracks)
    row_end = x

    # place the dummy and the replica, then the hold and loop filter capacitors
    dummy = x + 3.0
    replica = dummy + 5.8
    bias_npn(drawing, dummy, True, tracks)
    right = bias_npn(drawing, replica, False, tracks)
    drawing.place("ptap1", {"w": um(dummy - 3.8 - start), "l": um(0.5)}, start, rail)
    drawing.box(METAL1, dummy - 3.15, -3.1, replica + 3.15, -2.7)
    cap_x = right + 2.0
    reach["vbp"] = bias_cap(drawing, BIAS["hold"], cap_x, rail, "vbp", tracks) + 0.5
    cap_x += BIAS["hold"][0] + 2.5
    reach["lg"] = bias_cap(drawing, BIAS["filter"], cap_x, rail, "lg", tracks) + 0.5
    reach["brp"] = replica + 0.6
    drawing.pin(METAL1, "vss", start, rail + 0.05, cap_x - 0.5, rail + 0.45)

    # run the tracks under the rows, out to the capacitors and the replica where they need to
    for net, y in tracks.items():
        left = reach["pgr"] if net == "pgr" else 0.2
        end = reach.get(net, row_end)
        if net == "pgr":
            end = row_end
        if net in BIAS_PORTS:
            drawing.pin(METAL3, net, left, y - 0.2, end, y + 0.2)
        else:
            drawing.box(METAL3, left, y - 0.2, end, y + 0.2)
    drawing.write(folder)


def main():
    folder = os.environ.get("TEKLO_GDS", "build/layout")
    os.makedirs(folder, exist_ok=True)
    print("drawing teklo_varactors")
    draw_varactors(folder)
    print("drawing teklo_pair")
    draw_pair(folder)
    print("drawing teklo_bias")
    draw_bias(folder)


main()
