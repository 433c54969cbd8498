#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lowifpole_pole2.py : layout of the second complex pole, I and Q
# ----------------------------------------------------------------------------
"""python3 layout/lowifpole_pole2.py [GDS]

Writes build/layout/lowifpole_pole2.gds unless GDS is given. The kit's
devices are made by layout/pcells.py under $PYTHON_EXE."""

import json
import math
import os
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "layout")
CELL = "lowifpole_pole2"

# ============================================================================
# Device sizes (um), as in ip/lowifpole_pole2.sp
# ============================================================================
COUPLE_SIDE   = 36.5     # xcouple, cap_cmim
LOAD_SIDE     = 51.3     # xload, cap_cmim
BIAS_WIDTH    = 0.5      # xbias, rppd
BIAS_LENGTH   = 1055.0
BIAS_BENDS    = 19
IN_WIDTH      = 42.0     # xin, sg13_lv_pmos
IN_FINGERS    = 21
RE_WIDTH      = 2.345    # xre, sg13_lv_nmos
NEG_WIDTH     = 2.06     # xneg
IM_WIDTH      = 3.75     # xim
IM_FINGERS    = 3
LENGTH        = 2.0      # every MOS
TAP_LENGTH    = IN_FINGERS * (LENGTH + 0.38) + 0.3   # PMOS active, PCell pitch l + 0.38

# The kit's rppd model adds 2 w / 1.85 + ps to the length at every bend, so
# the legs are shortened by that to simulate the schematic's resistance. LVS
# counts about 1.18 um a bend and reads the result 0.8% long, inside its 1%.
BIAS_SPACE    = 0.18
BEND_LENGTH   = 2 * (BIAS_WIDTH + 0.006) / 1.85 + BIAS_SPACE
BIAS_LEG      = round((BIAS_LENGTH - BIAS_BENDS * BEND_LENGTH) / (BIAS_BENDS + 1) / 0.005) * 0.005

# ============================================================================
# Floorplan (um)
# ============================================================================
# u runs from the I/Q mirror line into a channel, v from the +/- mirror line
# into a node. The centre holds the matched NMOS groups, each quadrant holds
# one node's PMOS, load MIM, coupling MIM and bias resistor. Places past the
# PMOS follow the MIM sizes, so a retuned MIM needs no other edit.
GRID          = 0.005
PLATE_OVER    = 0.6      # MIM bottom plate past the MIM
CENTRE_GAP    = 1.5      # I/Q mirror line to a MIM bottom plate
NWELL_OVER    = 0.31
ROW_PITCH     = 4.5      # rows of both NMOS groups
BUS_U         = {"p": 6.0, "n": 7.5}
BUS_JOIN_U    = 6.75     # both node buses once out of the centre
GROUP_INNER   = 9.0      # drain edge of the M_RE/M_NEG group
RING_U        = 13.0     # ptap ring round the centre
RING_V        = 13.9
STRIP         = 0.6      # ptap strip width
JOG_V         = 15.2
TAP_V         = 16.0     # ntap under each PMOS
PMOS_U        = 2.5
PMOS_V        = 17.6
OUT_STACK_V   = 21.5
LOAD_U        = CENTRE_GAP + PLATE_OVER
LOAD_V        = 23.5
LOAD_TOP      = LOAD_V + LOAD_SIDE + PLATE_OVER
GATE_U        = max(LOAD_U + LOAD_SIDE + PLATE_OVER, PMOS_U + TAP_LENGTH + NWELL_OVER) + 1.2
VDD_U         = GATE_U + 1.0
OUTER_U       = GATE_U + 1.8                          # ptap ring round the cell
BIAS_V        = LOAD_TOP + 2.9
COUPLE_V      = LOAD_TOP + 3.6
OUTER_V       = max(BIAS_V + BIAS_LEG + 1.1, COUPLE_V + COUPLE_SIDE + PLATE_OVER) + 0.8
C_STUB_U      = 5.0      # end of each M_IM gate stub, past the column

# MOS wiring, local to a device whose active area starts at (0, 0)
GATE_GAP      = 0.25     # active edge to gate poly bar
GATE_BAR      = 0.4
RAIL_GAP      = 0.5      # active edge to source rail
RAIL          = 0.4
EDGE_GAP      = 0.5      # active edge to the vss line beside a group
EDGE          = 0.3
PAD           = 0.4
BUS           = 0.5

# ============================================================================
# Layers
# ============================================================================
ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
VIA1      = (19, 0)
METAL2    = (10, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
NWELL     = (31, 0)
TEXT      = 25       # datatype of a metal's text

LEVELS = ["poly", "m1", "m2", "m3", "m4", "m5", "tm1"]
LEVEL_LAYER = dict(zip(LEVELS, [GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]))
CUTS = {  # lower level: cut layer, cut size
    "poly": (CONT, 0.16),
    "m1":   (VIA1, 0.19),
    "m2":   (VIA2, 0.19),
    "m3":   (VIA3, 0.19),
    "m4":   (VIA4, 0.19),
    "m5":   (TOPVIA1, 0.42),
}
PAD_SIZE = {"poly": 0.36, "m1": PAD, "m2": PAD, "m3": PAD, "m4": PAD, "m5": 0.8, "tm1": 1.64}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# ============================================================================
# Kit devices
# ============================================================================
def um(value):
    return f"{value:g}u"


DEVICES = {
    "pole2_in": ["pmos", {"w": um(IN_WIDTH), "l": um(LENGTH), "ng": IN_FINGERS}],
    "pole2_re": ["nmos", {"w": um(RE_WIDTH), "l": um(LENGTH), "ng": 1}],
    "pole2_neg": ["nmos", {"w": um(NEG_WIDTH), "l": um(LENGTH), "ng": 1}],
    "pole2_im": ["nmos", {"w": um(IM_WIDTH), "l": um(LENGTH), "ng": IM_FINGERS}],
    "pole2_load": ["cmim", {"w": um(LOAD_SIDE), "l": um(LOAD_SIDE)}],
    "pole2_couple": ["cmim", {"w": um(COUPLE_SIDE), "l": um(COUPLE_SIDE)}],
    "pole2_bias": ["rppd", {"w": um(BIAS_WIDTH), "l": um(BIAS_LEG), "b": BIAS_BENDS,
                           "ps": um(BIAS_SPACE)}],
    "pole2_ntap": ["ntap1", {"w": um(TAP_LENGTH), "l": "1u"}],
}


def add_ptap(name, width, height):
    DEVICES[name] = ["ptap1", {"w": um(width), "l": um(height)}]
    return name


class Device:
    """A kit cell with the features its wiring needs."""

    def __init__(self, cell):
        self.cell = cell
        self.strips = self.rects(METAL1)
        self.fingers = self.rects(GATPOLY)
        active = self.rects(ACTIV)
        if active:
            self.active = max(active, key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
            self.finger_width = self.active[3] - self.active[1]

    def rects(self, layer):
        found = set()
        for polygon in self.cell.get_polygons(layer=layer[0], datatype=layer[1], depth=0):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add((snap(x0), snap(y0), snap(x1), snap(y1)))
        return sorted(found)

    def strip_x(self, index):
        x0, _, x1, _ = self.strips[index]
        return (x0 + x1) / 2

    def strip_y(self, index):
        _, y0, _, y1 = self.strips[index]
        return (y0 + y1) / 2

    def extend_strip(self, frame, index, y0, y1):
        x0, _, x1, _ = self.strips[index]
        frame.rect(METAL1, x0, y0, x1, y1)


def make_devices():
    folder = os.path.join(BUILD, "devices")
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    helper = os.path.join(ROOT, "layout", "pcells.py")
    subprocess.run([python, helper, folder], input=json.dumps(DEVICES), text=True, check=True)
    devices = {}
    for name in DEVICES:
        library = gdstk.read_gds(os.path.join(folder, name + ".gds"))
        cell = next(c for c in library.cells if c.name == name)
        devices[name] = Device(cell)
    return devices


# ============================================================================
# Drawing
# ============================================================================
class Frame:
    """Local coordinates (x, y) drawn at (x0 + sx x, y0 + sy y)."""

    def __init__(self, cell, x0=0.0, y0=0.0, sx=1, sy=1):
        self.cell, self.x0, self.y0, self.sx, self.sy = cell, x0, y0, sx, sy

    def point(self, x, y):
        return (snap(self.x0 + self.sx * x), snap(self.y0 + self.sy * y))

    def sub(self, x, y, sx=1, sy=1):
        return Frame(self.cell, *self.point(x, y), self.sx * sx, self.sy * sy)

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle(self.point(x0, y0), self.point(x1, y1),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hline(self, layer, x0, x1, y, width):
        self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def vline(self, layer, x, y0, y1, width):
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    def via(self, x, y, bottom, top):
        for level in LEVELS[LEVELS.index(bottom):LEVELS.index(top)]:
            cut, size = CUTS[level]
            self.square(cut, x, y, size)
            self.square(LEVEL_LAYER[level], x, y, PAD_SIZE[level])
        self.square(LEVEL_LAYER[top], x, y, PAD_SIZE[top])

    def place(self, device, x=0.0, y=0.0):
        mirror_x, mirror_y = self.sx < 0, self.sy < 0
        rotation = math.pi if mirror_x else 0.0
        self.cell.add(gdstk.Reference(device.cell, self.point(x, y), rotation=rotation,
                                      x_reflection=mirror_x != mirror_y))

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, self.point(x, y), layer=layer[0], texttype=TEXT))


# ---- MOS wiring --------------------------------------------------------------
def gate_bar(frame, device, joined_to=None):
    """Poly bar over the gate ends, a contact on every finger, Metal1 above."""
    top = device.finger_width
    bar = top + GATE_GAP + GATE_BAR / 2
    for x0, _, x1, _ in device.fingers:
        frame.rect(GATPOLY, x0, top, x1, top + GATE_GAP)
    first, last = device.fingers[0], device.fingers[-1]
    frame.rect(GATPOLY, first[0], top + GATE_GAP, last[2], top + GATE_GAP + GATE_BAR)
    centres = [(f[0] + f[2]) / 2 for f in device.fingers]
    for x in centres:
        frame.via(x, bar, "poly", "m1")
    x_end = joined_to if joined_to is not None else centres[-1]
    frame.hline(METAL1, min(centres[0], x_end), max(centres[-1], x_end), bar, GATE_BAR)
    return centres, bar


def source_rail(frame, device, strips, x0, x1):
    for index in strips:
        device.extend_strip(frame, index, -RAIL_GAP - RAIL, 0)
    frame.hline(METAL1, x0, x1, -RAIL_GAP - RAIL / 2, RAIL)


def drain_bar(frame, device, strips, x_to, y):
    """Via1 on each drain strip and a Metal2 bar out to x_to at height y."""
    xs = [device.strip_x(index) for index in strips]
    for x in xs:
        frame.via(x, y, "m1", "m2")
    frame.hline(METAL2, min(xs + [x_to]), max(xs + [x_to]), y, PAD)
    return y


# ============================================================================
# Centre: M_RE/M_NEG groups and the M_IM group
# ============================================================================
# Rows top to bottom. Each load group is mirrored into both channels, each
# M_IM row names its channel and node. Dummies have every pin on vss.
LOAD_ROWS = [
    ("pole2_re", None, None),
    ("pole2_re", "p", "p"),
    ("pole2_neg", "p", "n"),
    ("pole2_neg", "n", "p"),
    ("pole2_re", "n", "n"),
    ("pole2_re", None, None),
]
IM_ROWS = [None, ("i", "p"), ("q", "p"), ("q", "n"), ("i", "n"), None]
CHANNEL_SIGN = {"i": -1, "q": 1}
NODE_SIGN = {"p": 1, "n": -1}


def row_frame(frame, device, row, x_origin):
    """Frame of one row's device, its gate away from the +/- mirror line."""
    centre = (len(LOAD_ROWS) - 1) / 2 - row
    flip = 1 if centre > 0 else -1
    v0 = snap(centre * ROW_PITCH - flip * device.finger_width / 2)
    middle = round(flip * (centre * ROW_PITCH - v0), 3)
    return frame.sub(x_origin, v0, -1, flip), middle


def draw_load_group(top, devices, channel):
    """M_RE and M_NEG of both nodes of a channel. Gives the heights that
    each node bus must reach."""
    frame = Frame(top, sx=CHANNEL_SIGN[channel])
    outer = GROUP_INNER + devices["pole2_re"].active[2]
    edge = -EDGE_GAP - EDGE / 2
    bus_ends = {"p": [], "n": []}
    for row, (name, drain, gate) in enumerate(LOAD_ROWS):
        device = devices[name]
        local, middle = row_frame(frame, device, row, outer)
        local.place(device)
        source_rail(local, device, [0, 1] if drain is None else [0], edge, device.active[2])
        if drain is None:
            gate_bar(local, device, joined_to=edge)
            continue
        gate_centres, gate_y = gate_bar(local, device)
        drain_y = drain_bar(local, device, [1], outer - BUS_U[drain], middle)
        local.via(outer - BUS_U[drain], drain_y, "m2", "m3")
        x_gate = gate_centres[0]
        local.via(x_gate, gate_y, "m1", "m2")
        local.hline(METAL2, x_gate, outer - BUS_U[gate], gate_y, PAD)
        local.via(outer - BUS_U[gate], gate_y, "m2", "m3")
        bus_ends[drain].append(local.point(0, drain_y)[1])
        bus_ends[gate].append(local.point(0, gate_y)[1])
    frame.vline(METAL1, outer + EDGE_GAP, -RING_V - STRIP / 2, RING_V + STRIP / 2, EDGE)
    return bus_ends


def draw_im_group(top, devices, bus_ends, ports):
    """The four M_IM in one column on the I/Q mirror line, each differential
    pair placed symmetrically about its centre."""
    device = devices["pole2_im"]
    half = device.active[2] / 2
    edge = half + EDGE_GAP + EDGE / 2
    drains = [i for i in range(len(device.strips)) if i % 2 == 0]
    sources = [i for i in range(len(device.strips)) if i % 2 == 1]
    for row, entry in enumerate(IM_ROWS):
        channel = entry[0] if entry else "i"
        frame = Frame(top, sx=CHANNEL_SIGN[channel])
        local, middle = row_frame(frame, device, row, half)
        local.place(device)
        if entry is None:
            source_rail(local, device, drains + sources, half - edge, half + edge)
            gate_bar(local, device)
            local.hline(METAL1, half - edge, half + edge,
                        device.finger_width + GATE_GAP + GATE_BAR / 2, GATE_BAR)
            continue
        node = entry[1]
        source_rail(local, device, sources, half - edge, half + edge)
        drain_y = drain_bar(local, device, drains, half - BUS_U[node], middle)
        local.via(half - BUS_U[node], drain_y, "m2", "m3")
        bus_ends[channel][node].append(local.point(0, drain_y)[1])
        gate_centres, gate_y = gate_bar(local, device)
        x_gate = gate_centres[-1]
        local.via(x_gate, gate_y, "m1", "m2")
        local.hline(METAL2, x_gate, half + C_STUB_U, gate_y, PAD)
        ports["c" + channel + node] = (local, METAL2, half + C_STUB_U - 0.2, gate_y)
    for side in (-1, 1):
        Frame(top, sx=side).vline(METAL1, half + EDGE_GAP, -RING_V - STRIP / 2,
                                  RING_V + STRIP / 2, EDGE)


def draw_buses(frame, ends):
    """Node buses up the centre, then jogged onto one track for every node."""
    for node, sign in NODE_SIGN.items():
        far = min(sign * v for v in ends[node])
        frame.vline(METAL3, BUS_U[node], *sorted((sign * far, sign * JOG_V)), BUS)
        frame.hline(METAL3, *sorted((BUS_U[node], BUS_JOIN_U)), sign * JOG_V, BUS)


def draw_ptap_ring(top, devices, names, u, v):
    """ptap strips round the box |x| < u, |y| < v, joined on Metal1.

    The strips along y stop short of the ones along x, since overlapping
    ptap cells would put their contacts too close."""
    across, up = names
    for sign in (-1, 1):
        frame = Frame(top, sx=sign, sy=sign)
        frame.place(devices[across], -u - STRIP, v)
        frame.place(devices[up], u, -v + 0.4)
        for corner in (-1, 1):
            frame.vline(METAL1, u + STRIP / 2, corner * (v - STRIP), corner * (v + STRIP / 2), 0.16)


# ============================================================================
# Quadrants: one node's PMOS, load MIM, coupling MIM and bias resistor
# ============================================================================
def draw_node(top, devices, channel, node, ports):
    frame = Frame(top, sx=CHANNEL_SIGN[channel], sy=NODE_SIGN[node])
    name = channel + node

    # NWell tie and PMOS
    pmos, ntap = devices["pole2_in"], devices["pole2_ntap"]
    tap_v = TAP_V + 0.5
    frame.place(ntap, PMOS_U, TAP_V)
    local = frame.sub(PMOS_U, PMOS_V)
    local.place(pmos)
    frame.rect(NWELL, PMOS_U - NWELL_OVER, TAP_V - NWELL_OVER,
               PMOS_U + pmos.active[2] + NWELL_OVER, PMOS_V + pmos.finger_width + NWELL_OVER)
    count = len(pmos.strips)
    for index in range(0, count, 2):
        pmos.extend_strip(local, index, tap_v - PMOS_V, 0)
    drain_y = drain_bar(local, pmos, range(1, count, 2), BUS_JOIN_U - PMOS_U, pmos.finger_width / 2)
    local.via(BUS_JOIN_U - PMOS_U, drain_y, "m2", "m3")
    _, gate_y = gate_bar(local, pmos, joined_to=GATE_U - PMOS_U)
    gate_v = PMOS_V + gate_y
    frame.via(GATE_U, gate_v, "m1", "m3")

    # vdd out to the side strap
    frame.hline(METAL1, PMOS_U + pmos.active[2] - 0.5, VDD_U + PAD / 2, tap_v, PAD)
    frame.via(VDD_U, tap_v, "m1", "m2")

    # node bus to the load MIM top plate
    tab = PAD_SIZE["tm1"]
    frame.vline(METAL3, BUS_JOIN_U, JOG_V - BUS / 2, OUT_STACK_V, BUS)
    frame.via(BUS_JOIN_U, OUT_STACK_V, "m3", "tm1")
    frame.vline(TOPMETAL1, BUS_JOIN_U, OUT_STACK_V - tab / 2, LOAD_V + 1.2, tab)
    frame.place(devices["pole2_load"], LOAD_U, LOAD_V)
    middle = LOAD_U + LOAD_SIDE / 2, LOAD_V + LOAD_SIDE / 2
    ports["o" + name] = (frame, TOPMETAL1, *middle)

    # bottom plate to the outer ptap ring
    frame.hline(METAL5, LOAD_U + LOAD_SIDE, OUTER_U + STRIP / 2 + 0.4, middle[1], 2.0)
    frame.via(OUTER_U + STRIP / 2, middle[1], "m1", "m5")

    # bias resistor, gate head on the gate bus, vbp head to the centre
    bias = devices["pole2_bias"]
    frame.sub(GATE_U + bias.strip_x(0), BIAS_V, -1, 1).place(bias)
    frame.via(GATE_U, BIAS_V + bias.strip_y(0), "m1", "m3")
    vbp_u = GATE_U + bias.strip_x(0) - bias.strip_x(1)
    vbp_v = BIAS_V + bias.strip_y(1)
    frame.via(vbp_u, vbp_v, "m1", "m4")
    frame.hline(METAL4, 0, vbp_u, vbp_v, PAD)

    # coupling MIM beside the resistor, top plate over to the gate bus
    bias_left = GATE_U + bias.strip_x(0) - bias.cell.bounding_box()[1][0]
    couple_u = snap(bias_left - 1.2 - PLATE_OVER - COUPLE_SIDE)
    if couple_u - PLATE_OVER < CENTRE_GAP:
        sys.exit("lowifpole_pole2.py: the coupling MIM no longer fits beside the bias resistor")
    frame.place(devices["pole2_couple"], couple_u, COUPLE_V)
    tab_v = COUPLE_V + 2.0
    frame.hline(TOPMETAL1, couple_u + COUPLE_SIDE - 1.5, GATE_U + tab / 2, tab_v, tab)
    frame.via(GATE_U, tab_v, "m3", "tm1")
    frame.vline(METAL3, GATE_U, gate_v, tab_v, BUS)
    ports["in" + name] = (frame, METAL5, couple_u + COUPLE_SIDE / 2, COUPLE_V + COUPLE_SIDE / 2)
    if name == "ip":
        ports["vbp"] = (frame, METAL1, vbp_u, vbp_v)
        ports["vdd"] = (frame, METAL1, VDD_U, tap_v)
    return vbp_v


# ============================================================================
# Cell
# ============================================================================
def build():
    ring = (add_ptap("pole2_ring_across", 2 * (RING_U + STRIP), STRIP),
            add_ptap("pole2_ring_up", STRIP, 2 * RING_V - 0.8))
    outer = (add_ptap("pole2_outer_across", 2 * (OUTER_U + STRIP), STRIP),
             add_ptap("pole2_outer_up", STRIP, 2 * OUTER_V - 0.8))
    spoke = add_ptap("pole2_spoke", OUTER_U - RING_U - STRIP - 0.8, STRIP)
    devices = make_devices()

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = gdstk.Cell(CELL)
    ports = {}

    # matched NMOS in the centre
    bus_ends = {channel: draw_load_group(top, devices, channel) for channel in CHANNEL_SIGN}
    draw_im_group(top, devices, bus_ends, ports)
    for channel in CHANNEL_SIGN:
        draw_buses(Frame(top, sx=CHANNEL_SIGN[channel]), bus_ends[channel])

    # substrate ties
    draw_ptap_ring(top, devices, ring, RING_U, RING_V)
    draw_ptap_ring(top, devices, outer, OUTER_U, OUTER_V)
    for side in (-1, 1):
        frame = Frame(top, sx=side)
        frame.place(devices[spoke], RING_U + STRIP + 0.4, -STRIP / 2)
        frame.hline(METAL1, RING_U + STRIP / 2, OUTER_U + STRIP / 2, 0, 0.16)
    ports["vss"] = (Frame(top), METAL1, -OUTER_U - STRIP / 2, 0)

    # four nodes, mirrored
    for channel in CHANNEL_SIGN:
        for node in NODE_SIGN:
            vbp_v = draw_node(top, devices, channel, node, ports)

    # straps between the mirrored halves
    Frame(top).vline(METAL4, 0, -vbp_v - PAD / 2, vbp_v + PAD / 2, PAD)
    for sign in (-1, 1):
        Frame(top, sy=sign).hline(METAL1, -PMOS_U - 0.5, PMOS_U + 0.5, TAP_V + 0.5, PAD)
        Frame(top, sx=sign).vline(METAL2, VDD_U, -TAP_V - 0.5, TAP_V + 0.5, PAD)

    # port labels
    for name, (frame, layer, x, y) in ports.items():
        frame.label(layer, name, x, y)

    for device in devices.values():
        library.add(device.cell)
    library.add(top)
    return library


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(BUILD, CELL + ".gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    library = build()
    library.write_gds(path)
    (x0, y0), (x1, y1) = library.top_level()[0].bounding_box()
    print(f"{path}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
