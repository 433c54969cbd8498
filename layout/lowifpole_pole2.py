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
# Device sizes, as in ip/lowifpole_pole2.sp
# ============================================================================
# A new size set is entered here and nowhere else in the script.
#                w (um)     l (um)  fingers
IN            = (35.805,    2.0,    21)    # xin, sg13_lv_pmos
RE            = ( 4.65,     3.5,     3)    # xre, sg13_lv_nmos, also the load group's dummies
NEG           = ( 4.17,     3.5,     3)    # xneg
IM            = ( 7.5,      3.5,     6)    # xim, also the M_IM column's dummies
SWITCH        = (16.0,      0.13,    8)    # xswitch
INV_P         = ( 2.0,      0.13,    1)    # xsw_inv_p, sg13_lv_pmos
INV_N         = ( 1.0,      0.13,    1)    # xsw_inv_n
#                w (um)     l (um)
FIX           = (32.34,    32.34)          # xfix, cap_cmim
SWITCHED      = (37.56,    37.56)          # xsw, cap_cmim
COUPLE        = (36.5,     36.5)           # xcouple, cap_cmim
BIAS          = ( 0.5,   1055.0)           # xbias, rppd
LOSS          = ( 2.0,      3.35)          # xrx, rppd

FIX_W, FIX_L             = FIX
SW_W, SW_L               = SWITCHED
COUPLE_W, COUPLE_L       = COUPLE
BIAS_WIDTH, BIAS_LENGTH  = BIAS

# The kit's rppd model adds 2 w / 1.85 + ps to the length at every bend, so
# the legs are shortened by that to simulate the schematic's resistance. LVS
# counts about 1.18 um a bend and reads the result 0.8% long, inside its 1%.
BIAS_BENDS    = 19
BIAS_SPACE    = 0.18
BEND_LENGTH   = 2 * (BIAS_WIDTH + 0.006) / 1.85 + BIAS_SPACE
BIAS_LEG      = round((BIAS_LENGTH - BIAS_BENDS * BEND_LENGTH) / (BIAS_BENDS + 1) / 0.005) * 0.005

# ============================================================================
# Floorplan rules (um)
# ============================================================================
# u runs from the I/Q mirror line into a channel, v from the +/- mirror line
# into a node. The centre holds the matched NMOS groups, each quadrant holds
# one node's PMOS, load MIM, coupling MIM and bias resistor. Every place
# follows from the devices and the spacings below (see Floorplan).
GRID          = 0.005
PLATE_OVER    = 0.6      # MIM bottom plate past the MIM
CENTRE_GAP    = 1.5      # I/Q mirror line to a MIM bottom plate
NWELL_OVER    = 0.31
STRIP         = 0.6      # ptap strip width
PMOS_U        = 2.5

# inverter of the switch gates, between the rings left of the centre
INV_U         = 40.0
INV_N_V       = 2.0
INV_P_V       = 6.0
INV_JOIN      = 1.0      # gate join left of the inverter
INV_OUT_V     = 4.5

# centre, across
STUB_PAST     = 0.4      # M_IM gate stub end past the column's vss line
STUB_TO_BUS   = 1.0
BUS_PITCH     = 1.5      # p bus to n bus to the load group
RING_GAP      = 0.5      # vss line to the ptap ring

# centre, along
ROW_GAP       = 0.6      # gate bar of one row to the source rail of the next
RING_GAP_V    = 0.8      # outer gate bar to the ptap ring

# quadrant, along
JOG_PAST      = 0.7      # ptap ring to the node bus jog
TAP_PAST      = 0.8      # jog to the NWell tie
PMOS_PAST     = 1.6      # NWell tie to the PMOS active
STACK_PAST    = 1.9      # PMOS active to the node via stack
LOAD_PAST     = 2.0      # node via stack to the fixed MIM
MIM_GAP       = 3.0      # fixed MIM to the switched MIM
SIDE_GAP      = 2.0      # MIM bottom plate to R_x or the switch
GATE_PAST     = 1.2      # quadrant devices to the gate bus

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


def grid_up(value, step):
    return round(math.ceil(round(value / step, 6)) * step, 3)


# ============================================================================
# Kit devices
# ============================================================================
def um(value):
    return f"{value:g}u"


def mos(kind, size):
    width, length, fingers = size
    return [kind, {"w": um(width), "l": um(length), "ng": fingers}]


SIZED = {
    "pole2_in": mos("pmos", IN),
    "pole2_re": mos("nmos", RE),
    "pole2_neg": mos("nmos", NEG),
    "pole2_im": mos("nmos", IM),
    "pole2_fix": ["cmim", {"w": um(FIX_W), "l": um(FIX_L)}],
    "pole2_sw": ["cmim", {"w": um(SW_W), "l": um(SW_L)}],
    "pole2_rx": ["rppd", {"w": um(LOSS[0]), "l": um(LOSS[1])}],
    "pole2_switch": mos("nmos", SWITCH),
    "pole2_inv_p": mos("pmos", INV_P),
    "pole2_inv_n": mos("nmos", INV_N),
    "pole2_couple": ["cmim", {"w": um(COUPLE_W), "l": um(COUPLE_L)}],
    "pole2_bias": ["rppd", {"w": um(BIAS_WIDTH), "l": um(BIAS_LEG), "b": BIAS_BENDS,
                           "ps": um(BIAS_SPACE)}],
}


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
        self.right = cell.bounding_box()[1][0]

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


def make_devices(specs):
    folder = os.path.join(BUILD, "devices")
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    helper = os.path.join(ROOT, "layout", "pcells.py")
    subprocess.run([python, helper, folder], input=json.dumps(specs), text=True, check=True)
    devices = {}
    for name in specs:
        library = gdstk.read_gds(os.path.join(folder, name + ".gds"))
        cell = next(c for c in library.cells if c.name == name)
        devices[name] = Device(cell)
    return devices


def tie_specs(plan, pmos):
    """ptap rings, the spoke between them and the NWell tie under each PMOS."""
    def ptap(width, height):
        return ["ptap1", {"w": um(width), "l": um(height)}]

    return {
        "pole2_ring_across": ptap(2 * (plan.ring_u + STRIP), STRIP),
        "pole2_ring_up": ptap(STRIP, 2 * plan.ring_v - 0.8),
        "pole2_outer_across": ptap(2 * (plan.outer_u + STRIP), STRIP),
        "pole2_outer_up": ptap(STRIP, 2 * plan.outer_v - 0.8),
        "pole2_spoke": ptap(plan.outer_u - plan.ring_u - STRIP - 0.8, STRIP),
        "pole2_ntap": ["ntap1", {"w": um(pmos.active[2]), "l": "1u"}],
        "pole2_inv_tap": ["ntap1", {"w": "1u", "l": "2u"}],
    }


# ============================================================================
# Floorplan
# ============================================================================
class Floorplan:
    """Places of the cell, from the sized devices outwards."""

    def __init__(self, devices):
        pmos, im = devices["pole2_in"], devices["pole2_im"]
        loads = [devices["pole2_re"], devices["pole2_neg"]]

        # centre, across: M_IM column, gate stubs, node buses, load group, ring
        self.im_half = im.active[2] / 2
        self.c_stub_u = grid_up(self.im_half + EDGE_GAP + EDGE + STUB_PAST, 0.5)
        p_bus = self.c_stub_u + STUB_TO_BUS
        self.bus_u = {"p": p_bus, "n": p_bus + BUS_PITCH}
        self.bus_join_u = p_bus + BUS_PITCH / 2
        group_inner = p_bus + 2 * BUS_PITCH
        self.group_outer = group_inner + max(device.active[2] for device in loads)
        self.ring_u = grid_up(self.group_outer + EDGE_GAP + EDGE + RING_GAP, 0.5)

        # centre, along: rows of both groups, ring
        widest = max(device.finger_width for device in loads + [im])
        self.row_pitch = grid_up(widest + GATE_GAP + GATE_BAR + RAIL_GAP + RAIL + ROW_GAP, 0.1)
        row_top = (len(LOAD_ROWS) - 1) / 2 * self.row_pitch + widest / 2 + GATE_GAP + GATE_BAR
        self.ring_v = grid_up(row_top + RING_GAP_V, 0.1)

        # quadrant, along: jog, NWell tie, PMOS, via stack, fixed and switched
        # MIMs, resistor
        self.jog_v = self.ring_v + STRIP + JOG_PAST
        self.tap_v = self.jog_v + TAP_PAST
        self.pmos_v = self.tap_v + PMOS_PAST
        self.out_stack_v = snap(self.pmos_v + pmos.finger_width + STACK_PAST)
        self.fix_v = self.out_stack_v + LOAD_PAST
        self.sw_v = self.fix_v + FIX_L + MIM_GAP
        self.load_top = self.sw_v + SW_L + PLATE_OVER
        self.bias_v = self.load_top + 2.9
        self.couple_v = self.load_top + 3.6

        # quadrant, across: the gate bus clears the load MIM, the PMOS and the
        # coupling MIM with the resistor beside it
        bias = devices["pole2_bias"]
        self.bias_reach = bias.right - bias.strip_x(0)
        self.load_u = CENTRE_GAP + PLATE_OVER
        self.gate_u = snap(max(self.load_u + max(FIX_W, SW_W) + PLATE_OVER,
                               PMOS_U + pmos.active[2] + NWELL_OVER,
                               CENTRE_GAP + 2 * PLATE_OVER + COUPLE_W + GATE_PAST
                               + self.bias_reach) + GATE_PAST)
        self.vdd_u = self.gate_u + 1.0
        self.outer_u = self.gate_u + 1.8
        self.outer_v = max(self.bias_v + BIAS_LEG + 1.1,
                           self.couple_v + COUPLE_L + PLATE_OVER) + 0.8

        if not self.bus_join_u + BUS < PMOS_U + pmos.active[2]:
            sys.exit("lowifpole_pole2.py: the node buses no longer land on the PMOS drains")

        # R_x beside the fixed MIM, the switch beside the switched one
        self.rx_u = snap(self.load_u + FIX_W + PLATE_OVER + SIDE_GAP)
        self.rx_v = snap(self.fix_v + SIDE_GAP)
        self.switch_u = snap(self.load_u + SW_W + PLATE_OVER + SIDE_GAP)
        self.switch_v = snap(self.sw_v + SW_L / 2)
        room = self.gate_u - GATE_PAST
        if not (self.rx_u + devices["pole2_rx"].right < room
                and self.switch_u + devices["pole2_switch"].right < room):
            sys.exit("lowifpole_pole2.py: R_x or the switch no longer fits beside its MIM")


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


def row_frame(plan, frame, device, row, x_origin):
    """Frame of one row's device, its gate away from the +/- mirror line."""
    centre = (len(LOAD_ROWS) - 1) / 2 - row
    flip = 1 if centre > 0 else -1
    v0 = snap(centre * plan.row_pitch - flip * device.finger_width / 2)
    middle = round(flip * (centre * plan.row_pitch - v0), 3)
    return frame.sub(x_origin, v0, -1, flip), middle


def draw_load_group(top, devices, plan, channel):
    """M_RE and M_NEG of both nodes of a channel, sources on the outer side.
    Gives the heights that each node bus must reach."""
    frame = Frame(top, sx=CHANNEL_SIGN[channel])
    outer = plan.group_outer
    edge = -EDGE_GAP - EDGE / 2
    bus_ends = {"p": [], "n": []}
    for row, (name, drain, gate) in enumerate(LOAD_ROWS):
        device = devices[name]
        strips = range(len(device.strips))
        local, middle = row_frame(plan, frame, device, row, outer)
        local.place(device)
        if drain is None:
            source_rail(local, device, strips, edge, device.active[2])
            gate_bar(local, device, joined_to=edge)
            continue
        source_rail(local, device, strips[0::2], edge, device.active[2])
        gate_centres, gate_y = gate_bar(local, device)
        drain_y = drain_bar(local, device, strips[1::2], outer - plan.bus_u[drain], middle)
        local.via(outer - plan.bus_u[drain], drain_y, "m2", "m3")
        x_gate = gate_centres[0]
        local.via(x_gate, gate_y, "m1", "m2")
        local.hline(METAL2, x_gate, outer - plan.bus_u[gate], gate_y, PAD)
        local.via(outer - plan.bus_u[gate], gate_y, "m2", "m3")
        bus_ends[drain].append(local.point(0, drain_y)[1])
        bus_ends[gate].append(local.point(0, gate_y)[1])
    frame.vline(METAL1, outer + EDGE_GAP, -plan.ring_v - STRIP / 2, plan.ring_v + STRIP / 2, EDGE)
    return bus_ends


def draw_im_group(top, devices, plan, bus_ends, ports):
    """The four M_IM in one column on the I/Q mirror line, each differential
    pair placed symmetrically about its centre."""
    device = devices["pole2_im"]
    half = plan.im_half
    edge = half + EDGE_GAP + EDGE / 2
    strips = range(len(device.strips))
    drains, sources = strips[0::2], strips[1::2]
    for row, entry in enumerate(IM_ROWS):
        channel = entry[0] if entry else "i"
        frame = Frame(top, sx=CHANNEL_SIGN[channel])
        local, middle = row_frame(plan, frame, device, row, half)
        local.place(device)
        if entry is None:
            source_rail(local, device, strips, half - edge, half + edge)
            gate_bar(local, device)
            local.hline(METAL1, half - edge, half + edge,
                        device.finger_width + GATE_GAP + GATE_BAR / 2, GATE_BAR)
            continue
        node = entry[1]
        source_rail(local, device, sources, half - edge, half + edge)
        drain_y = drain_bar(local, device, drains, half - plan.bus_u[node], middle)
        local.via(half - plan.bus_u[node], drain_y, "m2", "m3")
        bus_ends[channel][node].append(local.point(0, drain_y)[1])
        gate_centres, gate_y = gate_bar(local, device)
        x_gate = gate_centres[-1]
        local.via(x_gate, gate_y, "m1", "m2")
        local.hline(METAL2, x_gate, half + plan.c_stub_u, gate_y, PAD)
        ports["c" + channel + node] = (local, METAL2, half + plan.c_stub_u - 0.2, gate_y)
    for side in (-1, 1):
        Frame(top, sx=side).vline(METAL1, half + EDGE_GAP, -plan.ring_v - STRIP / 2,
                                  plan.ring_v + STRIP / 2, EDGE)


def draw_buses(frame, plan, ends):
    """Node buses up the centre, then jogged onto one track for every node."""
    for node, sign in NODE_SIGN.items():
        far = min(sign * v for v in ends[node])
        frame.vline(METAL3, plan.bus_u[node], *sorted((sign * far, sign * plan.jog_v)), BUS)
        frame.hline(METAL3, *sorted((plan.bus_u[node], plan.bus_join_u)), sign * plan.jog_v, BUS)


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
def draw_node(top, devices, plan, channel, node, ports):
    frame = Frame(top, sx=CHANNEL_SIGN[channel], sy=NODE_SIGN[node])
    name = channel + node

    # NWell tie and PMOS
    pmos, ntap = devices["pole2_in"], devices["pole2_ntap"]
    tap_v = plan.tap_v + 0.5
    frame.place(ntap, PMOS_U, plan.tap_v)
    local = frame.sub(PMOS_U, plan.pmos_v)
    local.place(pmos)
    frame.rect(NWELL, PMOS_U - NWELL_OVER, plan.tap_v - NWELL_OVER,
               PMOS_U + pmos.active[2] + NWELL_OVER, plan.pmos_v + pmos.finger_width + NWELL_OVER)
    count = len(pmos.strips)
    for index in range(0, count, 2):
        pmos.extend_strip(local, index, tap_v - plan.pmos_v, 0)
    drain_y = drain_bar(local, pmos, range(1, count, 2), plan.bus_join_u - PMOS_U,
                        pmos.finger_width / 2)
    local.via(plan.bus_join_u - PMOS_U, drain_y, "m2", "m3")
    _, gate_y = gate_bar(local, pmos, joined_to=plan.gate_u - PMOS_U)
    gate_v = plan.pmos_v + gate_y
    frame.via(plan.gate_u, gate_v, "m1", "m3")

    # vdd out to the side strap
    frame.hline(METAL1, PMOS_U + pmos.active[2] - 0.5, plan.vdd_u + PAD / 2, tap_v, PAD)
    frame.via(plan.vdd_u, tap_v, "m1", "m2")

    # node bus to the fixed MIM's top plate, bridged to the switched one
    tab = PAD_SIZE["tm1"]
    frame.vline(METAL3, plan.bus_join_u, plan.jog_v - BUS / 2, plan.out_stack_v, BUS)
    frame.via(plan.bus_join_u, plan.out_stack_v, "m3", "tm1")
    frame.vline(TOPMETAL1, plan.bus_join_u, plan.out_stack_v - tab / 2, plan.fix_v + 1.2, tab)
    frame.place(devices["pole2_fix"], plan.load_u, plan.fix_v)
    frame.place(devices["pole2_sw"], plan.load_u, plan.sw_v)
    frame.vline(TOPMETAL1, plan.bus_join_u, plan.fix_v + FIX_L - 1.2, plan.sw_v + 1.2, tab)
    middle = plan.load_u + FIX_W / 2, plan.fix_v + FIX_L / 2
    ports["o" + name] = (frame, TOPMETAL1, *middle)

    # R_x from the fixed MIM's bottom plate to the outer ptap ring
    rx = devices["pole2_rx"]
    frame.place(rx, plan.rx_u, plan.rx_v)
    plate_u = plan.load_u + FIX_W + PLATE_OVER
    head_v = plan.rx_v + rx.strip_y(0)
    frame.hline(METAL5, plate_u - 1.0, plate_u + 1.2, head_v, 1.0)
    frame.via(plate_u + 0.8, head_v, "m1", "m5")
    frame.hline(METAL1, plate_u + 0.8, plan.rx_u + rx.strip_x(0), head_v, 0.3)
    frame.hline(METAL1, plan.rx_u + rx.strip_x(1), plan.outer_u + STRIP / 2,
                plan.rx_v + rx.strip_y(1), 0.3)

    # switch from the switched MIM's bottom plate to the outer ptap ring
    switch = devices["pole2_switch"]
    local = frame.sub(plan.switch_u, plan.switch_v)
    local.place(switch)
    strips = range(len(switch.strips))
    source_rail(local, switch, strips[0::2], 0, plan.outer_u + STRIP / 2 - plan.switch_u)
    plate_u = plan.load_u + SW_W + PLATE_OVER
    drain_y = drain_bar(local, switch, strips[1::2], plate_u + 0.8 - plan.switch_u,
                        switch.finger_width / 2)
    frame.via(plate_u + 0.8, plan.switch_v + drain_y, "m2", "m5")
    frame.hline(METAL5, plate_u - 1.0, plate_u + 1.2, plan.switch_v + drain_y, 1.0)
    _, gate_y = gate_bar(local, switch, joined_to=plan.vdd_u - plan.switch_u)
    frame.via(plan.vdd_u, plan.switch_v + gate_y, "m1", "m4")
    frame.vline(METAL4, plan.vdd_u, 0, plan.switch_v + gate_y + PAD / 2, PAD)

    # bias resistor, gate head on the gate bus, vbp head to the centre
    bias = devices["pole2_bias"]
    frame.sub(plan.gate_u + bias.strip_x(0), plan.bias_v, -1, 1).place(bias)
    frame.via(plan.gate_u, plan.bias_v + bias.strip_y(0), "m1", "m3")
    vbp_u = plan.gate_u + bias.strip_x(0) - bias.strip_x(1)
    vbp_v = plan.bias_v + bias.strip_y(1)
    frame.via(vbp_u, vbp_v, "m1", "m4")
    frame.hline(METAL4, 0, vbp_u, vbp_v, PAD)

    # coupling MIM beside the resistor, top plate over to the gate bus
    couple_u = snap(plan.gate_u - plan.bias_reach - GATE_PAST - PLATE_OVER - COUPLE_W)
    frame.place(devices["pole2_couple"], couple_u, plan.couple_v)
    tab_v = plan.couple_v + 2.0
    frame.hline(TOPMETAL1, couple_u + COUPLE_W - 1.5, plan.gate_u + tab / 2, tab_v, tab)
    frame.via(plan.gate_u, tab_v, "m3", "tm1")
    frame.vline(METAL3, plan.gate_u, gate_v, tab_v, BUS)
    ports["in" + name] = (frame, METAL5, couple_u + COUPLE_W / 2, plan.couple_v + COUPLE_L / 2)
    if name == "ip":
        ports["vbp"] = (frame, METAL1, vbp_u, vbp_v)
        ports["vdd"] = (frame, METAL1, plan.vdd_u, tap_v)
    return vbp_v


# ============================================================================
# Inverter: narrow = not wide, for the switches of all four nodes
# ============================================================================
def draw_inverter(frame, devices, plan, ports):
    nmos, pmos, tap = devices["pole2_inv_n"], devices["pole2_inv_p"], devices["pole2_inv_tap"]

    # NMOS above the spoke, its source down onto it
    lower = frame.sub(INV_U, INV_N_V)
    lower.place(nmos)
    nmos.extend_strip(lower, 0, -INV_N_V, 0)
    _, lower_gate = gate_bar(lower, nmos, joined_to=-INV_JOIN)

    # PMOS in its own NWell with a tie, source to the vdd strap
    upper = frame.sub(INV_U, INV_P_V)
    upper.place(pmos)
    tap_u = INV_U + pmos.active[2] + 1.2
    frame.place(tap, tap_u, INV_P_V)
    frame.rect(NWELL, INV_U - NWELL_OVER, INV_P_V - NWELL_OVER,
               tap_u + tap.right + NWELL_OVER, INV_P_V + pmos.finger_width + NWELL_OVER)
    pmos.extend_strip(upper, 0, -RAIL_GAP - RAIL, 0)
    rail_v = INV_P_V - RAIL_GAP - RAIL / 2
    frame.hline(METAL1, INV_U + pmos.strips[0][0], plan.vdd_u + PAD / 2, rail_v, RAIL)
    frame.vline(METAL1, tap_u + tap.strip_x(0), rail_v, INV_P_V + 1.0, 0.3)
    frame.via(plan.vdd_u, rail_v, "m1", "m2")
    _, upper_gate = gate_bar(upper, pmos, joined_to=-INV_JOIN)

    # gates joined on Metal1, the wide pin
    frame.vline(METAL1, INV_U - INV_JOIN, INV_N_V + lower_gate - GATE_BAR / 2,
                INV_P_V + upper_gate + GATE_BAR / 2, GATE_BAR)
    ports["wide"] = (frame, METAL1, INV_U - INV_JOIN, (INV_N_V + INV_P_V) / 2 + 1.0)

    # drains joined on Metal3, out to the switch gate line
    drain_u = INV_U + nmos.strip_x(1)
    frame.via(drain_u, INV_N_V + nmos.finger_width / 2, "m1", "m3")
    frame.via(drain_u, INV_P_V + pmos.finger_width / 2, "m1", "m3")
    frame.vline(METAL3, drain_u, INV_N_V + nmos.finger_width / 2,
                INV_P_V + pmos.finger_width / 2, PAD)
    frame.hline(METAL3, drain_u, plan.vdd_u, INV_OUT_V, PAD)
    frame.via(plan.vdd_u, INV_OUT_V, "m3", "m4")


# ============================================================================
# Cell
# ============================================================================
def build():
    devices = make_devices(SIZED)
    plan = Floorplan(devices)
    devices.update(make_devices(tie_specs(plan, devices["pole2_in"])))

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = gdstk.Cell(CELL)
    ports = {}

    # matched NMOS in the centre
    bus_ends = {channel: draw_load_group(top, devices, plan, channel) for channel in CHANNEL_SIGN}
    draw_im_group(top, devices, plan, bus_ends, ports)
    for channel in CHANNEL_SIGN:
        draw_buses(Frame(top, sx=CHANNEL_SIGN[channel]), plan, bus_ends[channel])

    # substrate ties
    draw_ptap_ring(top, devices, ("pole2_ring_across", "pole2_ring_up"), plan.ring_u, plan.ring_v)
    draw_ptap_ring(top, devices, ("pole2_outer_across", "pole2_outer_up"),
                   plan.outer_u, plan.outer_v)
    for side in (-1, 1):
        frame = Frame(top, sx=side)
        frame.place(devices["pole2_spoke"], plan.ring_u + STRIP + 0.4, -STRIP / 2)
        frame.hline(METAL1, plan.ring_u + STRIP / 2, plan.outer_u + STRIP / 2, 0, 0.16)
    ports["vss"] = (Frame(top), METAL1, -plan.outer_u - STRIP / 2, 0)

    # four nodes, mirrored
    for channel in CHANNEL_SIGN:
        for node in NODE_SIGN:
            vbp_v = draw_node(top, devices, plan, channel, node, ports)

    # switch gate line across the centre, and its inverter
    Frame(top).hline(METAL5, -plan.vdd_u, plan.vdd_u, 0, BUS)
    for side in (-1, 1):
        Frame(top, sx=side).via(plan.vdd_u, 0, "m4", "m5")
    draw_inverter(Frame(top, sx=-1), devices, plan, ports)

    # straps between the mirrored halves
    Frame(top).vline(METAL4, 0, -vbp_v - PAD / 2, vbp_v + PAD / 2, PAD)
    for sign in (-1, 1):
        Frame(top, sy=sign).hline(METAL1, -PMOS_U - 0.5, PMOS_U + 0.5, plan.tap_v + 0.5, PAD)
        Frame(top, sx=sign).vline(METAL2, plan.vdd_u, -plan.tap_v - 0.5, plan.tap_v + 0.5, PAD)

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
