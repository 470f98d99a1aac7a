# tolfuse sense amplifier strip layout
import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, grid, mos, poly_contact, tap, via, write_gds  # noqa: E402

# Strip: one array column wide. Shapes are placed with the top edge at y = 0 and
# the strip is moved up by its height at the end, so its bounding box starts at 0.
WIDTH = 24.9
CENTRE = WIDTH / 2
EDGE = 1.0
BL_X = (11.5, 12.0)
BLB_X = (12.9, 13.4)

# Buses on met3, edge to edge (y ranges from the top edge)
BUSES = {
    "VSS": (-0.6, -1.5),
    "REF": (-1.9, -2.5),
    "V2V": (-2.9, -3.8),
    "SWN": (-4.2, -4.7),
    "SW1": (-5.1, -5.6),
    "SW0": (-6.0, -6.5),
    "DIS": (-6.9, -7.4),
    "SAE": (-7.8, -8.3),
    "DLAT": (-8.7, -9.2),
    "VCCD": (-9.6, -10.4),
}

# Hold capacitors: two 10 x 10 um top plates over one bottom plate, which joins
# the lower VSS bus. Other met3 keeps 1.34 um from a top plate.
CAP_SIDE = 10.0
CAP_GAP = 0.84
CAP_PAD_Y = (-10.8, -11.4)
CAP_TOP = CAP_PAD_Y[1] - 1.34
CAP_X = (CENTRE - CAP_GAP / 2 - CAP_SIDE, CENTRE + CAP_GAP / 2)
PLATE_MARGIN = 0.14
LOWER_VSS_Y = (CAP_TOP - CAP_SIDE - PLATE_MARGIN, CAP_TOP - CAP_SIDE - PLATE_MARGIN - 0.9)

# Input switches (NMOS, w = 2) and hold capacitor clears (w = 1)
SWITCH_TOP = -2.35
SWITCH_W = 2.0
SWITCH_BOTTOM = SWITCH_TOP - SWITCH_W
GATE_PAD_Y = SWITCH_TOP + 0.45
BLB_TRACK = (-0.65, -0.95)
BL_TRACK = (-1.25, -1.55)
INPUT_TRACK = (-4.6, -4.9)

# Latch PMOS well: tail, enable inverter PMOS and the input pair
WELL_TOP = -4.75
NTAP_Y = (-5.1, -5.55)
TAIL_TOP = -5.85
TAIL_W = 2.0
TAIL_BOTTOM = TAIL_TOP - TAIL_W
SAEB_TRACK = (-8.85, -9.15)
TAIL_STRAP = (-9.5, -9.8)
PAIR_BAR_Y = (-9.89, -10.39)
PAIR_TOP = -10.59
PAIR_W = 3.0
PAIR_L = 1.0
PAIR_BOTTOM = PAIR_TOP - PAIR_W
PAIR_LOW_BAR = (-13.93, -14.43)
WELL_BOTTOM = -14.0
OUTP_STRAP = (-14.55, -14.92)
OUTN_STRAP = (-15.15, -15.45)

# Input pair: ten fingers of w 3, l 1 on one diffusion, dummy (D), INP (A) and
# INN (B) fingers in the order D A A B B B B A A D, so both devices share one
# centroid on the centre line.
PAIR_FINGERS = "DAABBBBAAD"
PAIR_PITCH = PAIR_L + 0.6
PAIR_X = CENTRE - (len(PAIR_FINGERS) * PAIR_PITCH + 0.6) / 2
PAIR_COLUMNS = ["TAIL", "TAIL", "OUTN", "TAIL", "OUTP", "TAIL", "OUTP", "TAIL", "OUTN", "TAIL", "TAIL"]

# Latch NMOS: cross-coupled pair and reset pair on the centre line
CROSS_TOP = -15.9
CROSS_W = 4.0
CROSS_BOTTOM = CROSS_TOP - CROSS_W
RESET_TOP = -21.8
RESET_W = 1.0
RESET_BOTTOM = RESET_TOP - RESET_W

# Output latch write halves (w = 6), mirrored about the centre line
WRITE_TOP = -16.3
WRITE_W = 6.0
WRITE_BOTTOM = WRITE_TOP - WRITE_W
WRITE_X = 7.6
WRITE_LOW_PAD = WRITE_BOTTOM - 0.45
WRITE_JOG_Y = -22.75

# Output stage: NMOS row over a PMOS row, gates shared across the gap
OUT_N_BOTTOM = -25.45
OUT_P_TOP = -27.0
GAP_PAD_HIGH = -25.85
GAP_PAD_LOW = -26.6
CROSSING_Y = -26.6
LOWER_WELL_TOP = -26.2
LOWER_TAP_Y = (-28.3, -28.72)
OUT_TAP_Y = (-29.3, -29.72)
VSS_DROP_Y = -23.3

# Thin-oxide output buffer: the thick-oxide marker leaves out the lower left
# corner, 0.7 um clear of its n-well
HVI_NOTCH = (4.5, -24.1)


class Strip:
    """The drawing with the vias and wires of this block."""

    def __init__(self, layout, cell):
        self.draw = Drawing(layout, cell)

    def rect(self, layer, x1, y1, x2, y2):
        self.draw.rect(layer, x1, y1, x2, y2)

    def via1(self, x, y):
        via(self.draw, x, y)
        self.rect("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.rect("met2", x - 0.13, y - 0.19, x + 0.13, y + 0.19)

    def via2(self, x, y):
        self.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.rect("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via3(self, x, y):
        self.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.rect("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def met1(self, x1, y1, x2, y2, width=0.3):
        """A met1 wire, horizontal or vertical, from centre to centre."""
        self.wire("met1", x1, y1, x2, y2, width)

    def met2(self, x1, y1, x2, y2, width=0.26):
        self.wire("met2", x1, y1, x2, y2, width)

    def wire(self, layer, x1, y1, x2, y2, width):
        half = width / 2
        self.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def column(self, x, edge, y):
        """Stretch a source or drain column's met1 strip from the diffusion edge to y."""
        inside = edge - 0.1 if y > edge else edge + 0.1
        self.rect("met1", x - 0.2, min(inside, y), x + 0.2, max(inside, y))

    def bus_drop(self, x, bus, y):
        """A met2 stub from a met1 point at y up or down to a bus."""
        bus_y = (BUSES[bus][0] + BUSES[bus][1]) / 2
        self.via1(x, y)
        self.met2(x, y, x, bus_y)
        self.via2(x, bus_y)

    def gate(self, finger, diff_edge, pad_y, met1=True):
        """Stretch a finger's poly from the diffusion edge to a contact at pad_y."""
        gx1, gx2 = finger
        x = (gx1 + gx2) / 2
        half = max(0.25, (gx2 - gx1) / 2)
        if pad_y > diff_edge:
            self.rect("poly", gx1, diff_edge, gx2, pad_y + 0.25)
        else:
            self.rect("poly", gx1, pad_y - 0.25, gx2, diff_edge)
        self.rect("poly", x - half, pad_y - 0.25, x + half, pad_y + 0.25)
        poly_contact(self.draw, x, pad_y, met1=met1)
        return x


def finger_x(device, index):
    gx1, gx2 = device.gates[index]
    return (gx1 + gx2) / 2


def draw_switches(strip):
    """Input switches and hold capacitor clears; returns the INP and INN columns."""
    # columns: INP |SW0| BLB, BL |SW1| INP |SWN| BL, BLB |SWN| INN |SW1| REF |SW0| INN
    y = SWITCH_BOTTOM
    left = mos(strip.draw, 7.25, y, SWITCH_W, 0.5, 1, "n", gate=None)
    middle = mos(strip.draw, 9.25, y, SWITCH_W, 0.5, 2, "n", gate=None)
    right = mos(strip.draw, 12.85, y, SWITCH_W, 0.5, 3, "n", gate=None)
    clear_left = mos(strip.draw, 5.25, SWITCH_TOP - 1.0, 1.0, 0.5, 1, "n", gate=None)
    clear_right = mos(strip.draw, 17.05, SWITCH_TOP - 1.0, 1.0, 0.5, 1, "n", gate=None)

    # gate contacts above the diffusion, each to its bus
    gates = [
        (left, 0, "SW0"), (middle, 0, "SW1"), (middle, 1, "SWN"),
        (right, 0, "SWN"), (right, 1, "SW1"), (right, 2, "SW0"),
        (clear_left, 0, "DIS"), (clear_right, 0, "DIS"),
    ]
    for device, index, bus in gates:
        top = device.diff[3]
        x = strip.gate(device.gates[index], top, GATE_PAD_Y)
        strip.bus_drop(x, bus, GATE_PAD_Y)

    # BL: two columns joined over the gates, then up to the BL wire
    bl_columns = (middle.columns[0], middle.columns[2])
    for x in bl_columns:
        strip.column(x, SWITCH_TOP, BL_TRACK[0])
    strip.rect("met1", bl_columns[0] - 0.2, BL_TRACK[1], bl_columns[1] + 0.2, BL_TRACK[0])
    strip.via1(middle.columns[2], (BL_TRACK[0] + BL_TRACK[1]) / 2)

    # BLB: the left switch's column and the right switch's first column
    blb_columns = (left.columns[1], right.columns[0])
    for x in blb_columns:
        strip.column(x, SWITCH_TOP, BLB_TRACK[0])
    strip.rect("met1", blb_columns[0] - 0.2, BLB_TRACK[1], blb_columns[1] + 0.2, BLB_TRACK[0])
    strip.via1(right.columns[0], (BLB_TRACK[0] + BLB_TRACK[1]) / 2)

    # REF: straight up to its bus
    ref_x = right.columns[2]
    ref_y = (BUSES["REF"][0] + BUSES["REF"][1]) / 2
    strip.column(ref_x, SWITCH_TOP, ref_y - 0.2)
    strip.via1(ref_x, ref_y)
    strip.via2(ref_x, ref_y)

    # BL and BLB wires from the top edge
    strip.rect("met2", BL_X[0], (BL_TRACK[0] + BL_TRACK[1]) / 2 - 0.2, BL_X[1], 0)
    strip.rect("met2", BLB_X[0], (BLB_TRACK[0] + BLB_TRACK[1]) / 2 - 0.2, BLB_X[1], 0)

    # INP and INN tracks under the switches
    inp = [clear_left.columns[1], left.columns[0], middle.columns[1]]
    inn = [right.columns[1], right.columns[3], clear_right.columns[0]]
    for x in inp + inn:
        strip.column(x, SWITCH_BOTTOM, INPUT_TRACK[1])
    for x in (inp[0], inn[2]):
        strip.column(x, SWITCH_TOP - 1.0, INPUT_TRACK[1])

    # one implant over the row
    strip.rect("nsdm", clear_left.diff[0] - 0.125, SWITCH_BOTTOM - 0.125, clear_right.diff[2] + 0.125, SWITCH_TOP + 0.125)

    # substrate taps beside the clears, tied to their sources and up to VSS
    for device, column, x1 in ((clear_left, 0, 4.35), (clear_right, 1, 19.15)):
        x2 = x1 + 0.5
        tap(strip.draw, x1, SWITCH_BOTTOM + 0.5, x2, SWITCH_TOP, kind="p")
        source = device.columns[column]
        ty = SWITCH_TOP - 0.3
        strip.rect("met1", min(x1, source), ty - 0.15, max(x2, source), ty + 0.15)
        strip.bus_drop((x1 + x2) / 2, "VSS", SWITCH_TOP - 0.7)
    return inp, inn


def draw_pair_well(strip, inp, inn):
    """The V2V well: tail, enable PMOS and the interdigitated input pair."""
    draw = strip.draw

    # n tap along the top of the well, fed from the V2V bus at both ends
    tap(draw, 1.4, NTAP_Y[1], WIDTH - 1.4, NTAP_Y[0], kind="n")
    tap_y = (NTAP_Y[0] + NTAP_Y[1]) / 2
    for x in (3.3, WIDTH - 3.3):
        strip.bus_drop(x, "V2V", tap_y)

    # tail: two fingers on the centre line, V2V outside, TAIL in the middle
    tail = mos(draw, CENTRE - 1.4, TAIL_BOTTOM, TAIL_W, 0.5, 2, "p", gate="bottom", contact=CENTRE - 0.55)
    for x in (tail.columns[0], tail.columns[2]):
        strip.column(x, TAIL_TOP, NTAP_Y[1] + 0.04)
    strip.column(tail.columns[1], TAIL_BOTTOM, TAIL_STRAP[1])
    tail_bar_y = tail.contact[1]
    second = (CENTRE + 0.55, tail_bar_y)
    poly_contact(draw, *second)

    # enable inverter PMOS left of the tail
    enable = mos(draw, 7.9, TAIL_BOTTOM, TAIL_W, 0.5, 1, "p", gate="bottom")
    strip.column(enable.columns[1], TAIL_TOP, NTAP_Y[1] + 0.04)
    strip.via1(*enable.contact)
    sae_y = (BUSES["SAE"][0] + BUSES["SAE"][1]) / 2 + 0.05
    strip.met2(enable.contact[0], enable.contact[1], enable.contact[0], sae_y)
    strip.via2(enable.contact[0], sae_y)

    # SAEB: enable drain to the tail gate
    saeb_y = (SAEB_TRACK[0] + SAEB_TRACK[1]) / 2
    strip.column(enable.columns[0], TAIL_BOTTOM, SAEB_TRACK[1])
    strip.met1(enable.columns[0], saeb_y, tail.contact[0], saeb_y)
    strip.met1(tail.contact[0], tail.contact[1], tail.contact[0], saeb_y)

    # input pair with its dummies
    pair = mos(draw, PAIR_X, PAIR_BOTTOM, PAIR_W, PAIR_L, len(PAIR_FINGERS), "p", gate=None)
    columns = pair.columns
    for x, net in zip(columns, PAIR_COLUMNS):
        if net == "TAIL":
            strip.column(x, PAIR_TOP, TAIL_STRAP[0])
    strip.rect("met1", columns[0] - 0.2, TAIL_STRAP[1], columns[-1] + 0.2, TAIL_STRAP[0])

    # INN fingers: bar above; INP fingers: bar below, clear of the INN finger ends
    inn_fingers = [i for i, kind in enumerate(PAIR_FINGERS) if kind == "B"]
    inp_fingers = [i for i, kind in enumerate(PAIR_FINGERS) if kind == "A"]
    for i in inn_fingers:
        gx1, gx2 = pair.gates[i]
        draw.rect("poly", gx1, PAIR_TOP, gx2, PAIR_BAR_Y[0])
    draw.rect("poly", pair.gates[inn_fingers[0]][0], PAIR_BAR_Y[1], pair.gates[inn_fingers[-1]][1], PAIR_BAR_Y[0])
    for i in inp_fingers:
        gx1, gx2 = pair.gates[i]
        draw.rect("poly", gx1, PAIR_LOW_BAR[1], gx2, PAIR_BOTTOM)
    draw.rect("poly", pair.gates[inp_fingers[0]][0], PAIR_LOW_BAR[1], pair.gates[inp_fingers[-1]][1], PAIR_LOW_BAR[0])
    bar_y = (PAIR_BAR_Y[0] + PAIR_BAR_Y[1]) / 2
    low_y = (PAIR_LOW_BAR[0] + PAIR_LOW_BAR[1]) / 2
    inn_x = finger_x(pair, inn_fingers[1]) + 0.25
    inp_x = finger_x(pair, inp_fingers[0])
    poly_contact(draw, inn_x, bar_y)
    poly_contact(draw, inp_x, low_y)
    strip.via1(inn_x, bar_y)
    strip.via1(inp_x, low_y)

    # Tie each dummy's gate to TAIL, which both its sides already are, so it is
    # off and a shorted device that LVS drops and the macro need not simulate.
    for i, outer in ((0, columns[0]), (len(PAIR_FINGERS) - 1, columns[-1])):
        x = strip.gate(pair.gates[i], PAIR_TOP, bar_y)
        strip.met1(outer, bar_y, x, bar_y)

    # OUTP and OUTN straps under the pair
    outp = [x for x, net in zip(columns, PAIR_COLUMNS) if net == "OUTP"]
    outn = [x for x, net in zip(columns, PAIR_COLUMNS) if net == "OUTN"]
    for x in outp:
        strip.column(x, PAIR_BOTTOM, OUTP_STRAP[1])
    for x in outn:
        strip.column(x, PAIR_BOTTOM, OUTN_STRAP[1])
    # The OUTP strap runs out to the OUTN drains and is a little wider, so both
    # latch nodes carry about the same wire: 0.6 fF between them moves the
    # offset by 5 mV.
    strip.rect("met1", outn[0] + 0.34, OUTP_STRAP[1], outn[-1] - 0.34, OUTP_STRAP[0])
    strip.rect("met1", outn[0] - 0.2, OUTN_STRAP[1], outn[-1] + 0.2, OUTN_STRAP[0])

    # INP and INN tracks down to the pair's bars and the capacitor pads
    input_y = (INPUT_TRACK[0] + INPUT_TRACK[1]) / 2
    pad_y = (CAP_PAD_Y[0] + CAP_PAD_Y[1]) / 2
    strip.rect("met1", min(inp + [inp_x]) - 0.2, INPUT_TRACK[1], max(inp + [inp_x]) + 0.2, INPUT_TRACK[0])
    strip.rect("met1", min(inn + [inn_x]) - 0.2, INPUT_TRACK[1], max(inn + [inn_x]) + 0.2, INPUT_TRACK[0])
    strip.via1(inp_x, input_y)
    strip.via1(inn_x, input_y)
    strip.met2(inp_x, input_y, inp_x, low_y)
    strip.met2(inn_x, input_y, inn_x, pad_y)
    strip.via2(inp_x, pad_y)
    strip.via2(inn_x, pad_y)

    draw.rect("nwell", EDGE, WELL_BOTTOM, WIDTH - EDGE, WELL_TOP)
    return {"tail_gate": second, "enable_drain": enable.columns[0], "inp": inp_x, "inn": inn_x}


def draw_latch(strip, nets):
    """Cross-coupled and reset NMOS, mirrored about the centre line."""
    draw = strip.draw
    cross = mos(draw, CENTRE - 1.4, CROSS_BOTTOM, CROSS_W, 0.5, 2, "n", gate=None)
    left, middle, right = cross.columns

    # OUTP strap to the left drain over met2; OUTN strap straight to the right drain
    strap_y = (OUTP_STRAP[0] + OUTP_STRAP[1]) / 2
    strip.via1(left, strap_y)
    strip.met2(left, strap_y, left, CROSS_TOP - 0.4)
    strip.via1(left, CROSS_TOP - 0.4)
    strip.column(right, CROSS_TOP, OUTN_STRAP[0])

    # cross gates: left gate (OUTN) over li to the right drain, right gate (OUTP)
    # over met1 to the left drain
    high = CROSS_BOTTOM - 0.45
    low = CROSS_BOTTOM - 1.2
    strip.gate(cross.gates[0], CROSS_BOTTOM, high, met1=False)
    strip.gate(cross.gates[1], CROSS_BOTTOM, low)
    strip.rect("li", finger_x(cross, 0) - 0.165, high - 0.165, right + 0.165, high + 0.165)
    strip.rect("li", right - 0.165, high - 0.165, right + 0.165, CROSS_BOTTOM)
    strip.column(left, CROSS_BOTTOM, low - 0.2)
    strip.rect("met1", left - 0.2, low - 0.2, finger_x(cross, 1) + 0.2, low + 0.2)

    # reset pair: drains to the same nets, gates on SAEB
    reset = mos(draw, CENTRE - 1.4, RESET_BOTTOM, RESET_W, 0.5, 2, "n", gate="bottom", contact=CENTRE + 0.55)
    strip.column(reset.columns[0], RESET_TOP, low)
    strip.rect("li", right - 0.165, high, right + 0.165, RESET_TOP)

    # SAEB from the tail gate down to the reset gate
    tx, ty = nets["tail_gate"]
    strip.via1(tx, ty)
    strip.met2(tx, ty, reset.contact[0], reset.contact[1])
    strip.via1(*reset.contact)

    # VSS spine on the centre line, from the upper bus to the lower one
    top = (BUSES["VSS"][0] + BUSES["VSS"][1]) / 2
    strip.via2(CENTRE, top)
    strip.met2(CENTRE, top, CENTRE, GAP_PAD_HIGH, width=0.32)
    strip.via1(CENTRE, (CROSS_TOP + CROSS_BOTTOM) / 2)
    strip.via1(CENTRE, (RESET_TOP + RESET_BOTTOM) / 2)
    strip.via2(CENTRE, VSS_DROP_Y)
    strip.via2(CENTRE, CAP_TOP - CAP_SIDE / 2)
    return cross, reset


def draw_write(strip):
    """Output latch write halves: Q side left, QB side right, mirrored."""
    draw = strip.draw
    # left, from the left: Q |OUTPB| CLRQ |DLAT| VSS
    left = mos(draw, WRITE_X, WRITE_BOTTOM, WRITE_W, 0.5, 2, "n", gate=None)
    # right, from the left: VSS |DLAT| SETQ |OUTNB| QB
    right = mos(draw, 2 * CENTRE - WRITE_X - 2.8, WRITE_BOTTOM, WRITE_W, 0.5, 2, "n", gate=None)
    pad_y = WRITE_TOP + 0.45
    for device, index in ((left, 1), (right, 0)):
        x = strip.gate(device.gates[index], WRITE_TOP, pad_y)
        strip.bus_drop(x, "DLAT", pad_y)
    jogs = {}
    for device, index, name in ((left, 0, "OUTPB"), (right, 1, "OUTNB")):
        x = strip.gate(device.gates[index], WRITE_BOTTOM, WRITE_LOW_PAD)
        jogs[name] = x
    # sources to the lower VSS bus
    for x in (left.columns[2], right.columns[0]):
        strip.column(x, WRITE_BOTTOM, VSS_DROP_Y)
        strip.via1(x, VSS_DROP_Y)
        strip.via2(x, VSS_DROP_Y)
    return left, right, jogs


def draw_enable_nmos(strip, nets):
    """Enable inverter NMOS at the left, SAE from its bus and SAEB to the tail gate."""
    device = mos(strip.draw, 1.7, WRITE_TOP - 1.0, 1.0, 0.5, 1, "n", gate=None)
    pad_y = WRITE_TOP + 0.45
    x = strip.gate(device.gates[0], WRITE_TOP, pad_y)
    strip.bus_drop(x, "SAE", pad_y)
    saeb = device.columns[0]
    saeb_y = (SAEB_TRACK[0] + SAEB_TRACK[1]) / 2
    strip.via1(saeb, WRITE_TOP - 0.5)
    strip.met2(saeb, WRITE_TOP - 0.5, saeb, saeb_y)
    strip.via1(saeb, saeb_y)
    strip.met1(saeb, saeb_y, nets["enable_drain"], saeb_y)
    source = device.columns[1]
    strip.column(source, WRITE_TOP - 1.0, VSS_DROP_Y)
    strip.via1(source, VSS_DROP_Y)
    strip.via2(source, VSS_DROP_Y)
    return device


def device(draw, x1, x2, y, w, gates, kind):
    """A diffusion from x1 to x2 with poly fingers at gates [(gx1, gx2), ...] and a
    contacted column centred in every source or drain; returns the column centres."""
    draw.rect("diff", x1, y, x2, y + w)
    draw.rect("nsdm" if kind == "n" else "psdm", x1 - 0.125, y - 0.125, x2 + 0.125, y + w + 0.125)
    edges = [x1] + [edge for gate in gates for edge in gate] + [x2]
    columns = []
    for left, right in zip(edges[0::2], edges[1::2]):
        cx = (left + right) / 2
        columns.append(cx)
        draw.cuts("licon", cx - 0.085, y + 0.06, cx + 0.085, y + w - 0.06)
        draw.rect("li", cx - 0.165, y, cx + 0.165, y + w)
        draw.cuts("mcon", cx - 0.085, y + 0.1, cx + 0.085, y + w - 0.1)
        draw.rect("met1", cx - 0.2, y + 0.04, cx + 0.2, y + w - 0.04)
    for gx1, gx2 in gates:
        draw.rect("poly", gx1, y - 0.13, gx2, y + w + 0.13)
    return columns


def substrate_tap(strip, x1, y1, x2, y2, drop):
    """A p tap strip whose met1 runs down to a VSS drop at (x, y)."""
    tap(strip.draw, x1, y1, x2, y2, kind="p")
    x, y = drop
    strip.rect("met1", x1 + 0.04, y, x2 - 0.04, y1 + 0.1)
    strip.via1(x, y)
    strip.via2(x, y)


def draw_output(strip, reset, write, jogs, tap_drop):
    """Latch output buffers, keepers, level stage and the thin output buffer."""
    draw = strip.draw
    left_write, right_write = write
    n_top = OUT_N_BOTTOM + 1.0

    # buffers: NMOS under the reset drains, PMOS below, one poly line each
    buffer_n = [mos(draw, 10.5, OUT_N_BOTTOM, 1.0, 0.5, 1, "n", gate=None, implant=False),
                mos(draw, 12.7, OUT_N_BOTTOM, 1.0, 0.5, 1, "n", gate=None, implant=False)]
    buffer_p = [mos(draw, 10.5, OUT_P_TOP - 1.0, 1.0, 0.5, 1, "p", gate=None, implant=False),
                mos(draw, 12.7, OUT_P_TOP - 1.0, 1.0, 0.5, 1, "p", gate=None, implant=False)]
    pad_y = n_top + 0.45
    for buffer, drain in zip(buffer_n, reset.columns[0::2]):
        x = strip.gate(buffer.gates[0], n_top, pad_y)
        strip.column(drain, RESET_BOTTOM, pad_y)
        gx1, gx2 = buffer.gates[0]
        draw.rect("poly", gx1, OUT_P_TOP, gx2, OUT_N_BOTTOM)

    # buffer outputs: NMOS to PMOS drain, up to the write gates over met2
    for n, p, name, write_x in ((buffer_n[0], buffer_p[0], "OUTPB", 0), (buffer_n[1], buffer_p[1], "OUTNB", 1)):
        x = n.columns[0] if write_x == 0 else n.columns[1]
        strip.column(x, OUT_N_BOTTOM, OUT_P_TOP - 0.1)
        strip.column(x, n_top, WRITE_JOG_Y)
        strip.via1(x, WRITE_JOG_Y)
        strip.via1(jogs[name], WRITE_JOG_Y)
        strip.met2(x, WRITE_JOG_Y, jogs[name], WRITE_JOG_Y)

    # buffer sources: VSS across the gap to the spine, V2V down to the tap
    vss = (buffer_n[0].columns[1], buffer_n[1].columns[0])
    for x in vss:
        strip.column(x, OUT_N_BOTTOM, GAP_PAD_HIGH)
    strip.met1(vss[0], GAP_PAD_HIGH, vss[1], GAP_PAD_HIGH)
    strip.via1(CENTRE, GAP_PAD_HIGH)
    lower_tap = (LOWER_TAP_Y[0] + LOWER_TAP_Y[1]) / 2
    for x in vss:
        strip.column(x, OUT_P_TOP - 1.0, lower_tap)

    # keepers: cross-coupled, NMOS (l 0.5) over PMOS (l 1) on shared gate lines
    keeper_x = (15.0, 18.8)
    p_gates = [(15.6, 16.6), (17.2, 18.2)]
    n_gates = [(15.85, 16.35), (17.45, 17.95)]
    keeper_n = device(draw, *keeper_x, OUT_N_BOTTOM, 0.5, n_gates, "n")
    keeper_p = device(draw, *keeper_x, OUT_P_TOP - 0.5, 0.5, p_gates, "p")
    for gx1, gx2 in n_gates:
        draw.rect("poly", gx1, OUT_P_TOP, gx2, OUT_N_BOTTOM)
    q_x, middle_x, qb_x = keeper_n
    # left gate (QB) over li to the QB column, right gate (Q) over met1 to the Q column
    strip.gate(n_gates[0], OUT_N_BOTTOM, GAP_PAD_HIGH, met1=False)
    strip.gate(n_gates[1], OUT_N_BOTTOM, GAP_PAD_LOW)
    strip.rect("li", (n_gates[0][0] + n_gates[0][1]) / 2 - 0.165, GAP_PAD_HIGH - 0.165, qb_x + 0.165, GAP_PAD_HIGH + 0.165)
    strip.rect("li", qb_x - 0.165, GAP_PAD_HIGH - 0.165, qb_x + 0.165, OUT_N_BOTTOM + 0.1)
    strip.met1(q_x, GAP_PAD_LOW, (n_gates[1][0] + n_gates[1][1]) / 2, GAP_PAD_LOW)
    for x in (q_x, qb_x):
        strip.column(x, OUT_N_BOTTOM, OUT_P_TOP - 0.1)
    # keeper sources
    strip.via1(middle_x, OUT_N_BOTTOM + 0.25)
    strip.met2(middle_x, OUT_N_BOTTOM + 0.25, middle_x, VSS_DROP_Y)
    strip.via2(middle_x, VSS_DROP_Y)
    strip.column(middle_x, OUT_P_TOP - 0.5, lower_tap)
    # QB from the right write half
    qb_y = n_top + 0.2
    strip.column(right_write.columns[2], WRITE_BOTTOM, qb_y)
    strip.met1(right_write.columns[2], qb_y, qb_x, qb_y)
    strip.column(qb_x, OUT_N_BOTTOM + 0.5, qb_y)

    # V2V well under the buffers and keepers, fed down the right side
    tap(draw, 10.5, LOWER_TAP_Y[1], keeper_x[1], LOWER_TAP_Y[0], kind="n")
    draw.rect("nwell", 10.5 - 0.33, LOWER_TAP_Y[1] - 0.33, keeper_x[1] + 0.33, LOWER_WELL_TOP)
    tap_y = (LOWER_TAP_Y[0] + LOWER_TAP_Y[1]) / 2
    v2v_x = WIDTH - 3.3
    strip.met2(v2v_x, (NTAP_Y[0] + NTAP_Y[1]) / 2, v2v_x, tap_y)
    strip.via1(v2v_x, tap_y)
    strip.met1(keeper_x[1] - 0.2, tap_y, v2v_x, tap_y)

    # implants of both rows
    draw.rect("nsdm", 10.5 - 0.125, OUT_N_BOTTOM - 0.125, 14.4 + 0.125, n_top + 0.125)
    draw.rect("psdm", 10.5 - 0.125, OUT_P_TOP - 1.125, 14.4 + 0.125, OUT_P_TOP + 0.125)
    draw.rect("nsdm", 14.4, OUT_N_BOTTOM - 0.125, keeper_x[0], OUT_N_BOTTOM + 0.625)
    draw.rect("psdm", 14.4, OUT_P_TOP - 0.625, keeper_x[0], OUT_P_TOP + 0.125)

    # Q down the left write half's drain, across under the buffers to the keepers
    q_drain = left_write.columns[0]
    strip.via1(q_drain, WRITE_BOTTOM + 0.3)
    strip.met2(q_drain, WRITE_BOTTOM + 0.3, q_drain, CROSSING_Y)
    strip.met2(q_drain, CROSSING_Y, q_x, CROSSING_Y)
    strip.via1(q_x, CROSSING_Y)

    # level stage: NMOS over a thick PMOS in its own VCCD well
    level_x = 6.12
    level_n = mos(draw, level_x, OUT_N_BOTTOM, 1.0, 0.5, 1, "n", gate=None)
    level_p = mos(draw, level_x, OUT_P_TOP - 2.0, 2.0, 0.5, 1, "p", gate=None)
    gx1, gx2 = level_n.gates[0]
    draw.rect("poly", gx1, OUT_P_TOP, gx2, OUT_N_BOTTOM)
    x = strip.gate(level_n.gates[0], OUT_N_BOTTOM, GAP_PAD_HIGH)
    strip.met1(x, GAP_PAD_HIGH, q_drain, GAP_PAD_HIGH)
    strip.via1(q_drain, GAP_PAD_HIGH)
    strip.column(level_n.columns[1], n_top, VSS_DROP_Y)
    strip.met1(level_n.columns[1], VSS_DROP_Y, tap_drop, VSS_DROP_Y)
    doutb = level_n.columns[0]
    strip.column(doutb, OUT_N_BOTTOM, OUT_P_TOP - 0.1)
    rail_y = (OUT_TAP_Y[0] + OUT_TAP_Y[1]) / 2
    strip.column(level_p.columns[1], OUT_P_TOP - 2.0, rail_y)

    # thin output buffer in its own well, outside the thick-oxide marker
    thin_x = (1.4, 3.59)
    thin_gate = [(2.42, 2.57)]
    out_n = device(draw, *thin_x, OUT_N_BOTTOM, 1.0, thin_gate, "n")
    out_p = device(draw, *thin_x, OUT_P_TOP - 2.0, 2.0, thin_gate, "p")
    draw.rect("poly", thin_gate[0][0], OUT_P_TOP, thin_gate[0][1], OUT_N_BOTTOM)
    x = strip.gate(thin_gate[0], OUT_P_TOP, GAP_PAD_LOW)
    strip.met1(doutb, GAP_PAD_LOW, x, GAP_PAD_LOW)
    dout = out_n[0]
    strip.column(dout, OUT_N_BOTTOM, OUT_P_TOP - 0.1)
    strip.column(out_n[1], n_top, VSS_DROP_Y)
    strip.column(out_p[1], OUT_P_TOP - 2.0, rail_y)

    # VCCD taps of both wells on one rail, fed from the VCCD bus
    tap(draw, thin_x[0], OUT_TAP_Y[1], thin_x[1], OUT_TAP_Y[0], kind="n")
    tap(draw, level_x, OUT_TAP_Y[1], level_x + 1.7, OUT_TAP_Y[0], kind="n")
    strip.met1(thin_x[0], rail_y, level_x + 1.7, rail_y)
    vccd_x = 3.6
    strip.bus_drop(vccd_x, "VCCD", rail_y)
    draw.rect("nwell", thin_x[0] - 0.18, OUT_TAP_Y[1] - 0.18, thin_x[1] + 0.18, OUT_P_TOP + 0.18)
    draw.rect("nwell", level_x - 0.33, OUT_TAP_Y[1] - 0.33, level_x + 1.7 + 0.33, OUT_P_TOP + 0.33)

    # DOUT down to the bottom edge
    strip.via1(dout, OUT_P_TOP - 1.0)
    strip.met2(dout, OUT_P_TOP - 1.0, dout, OUT_TAP_Y[1] - 0.33 + 0.13)
    return dout


def draw_write_taps(strip, write):
    """Substrate taps beside both write halves, tied to the lower VSS bus."""
    left, right = write
    x2 = left.diff[0] - 0.37
    substrate_tap(strip, x2 - 0.42, WRITE_BOTTOM, x2, WRITE_TOP, (x2 - 0.21, VSS_DROP_Y))
    x1 = right.diff[2] + 0.37
    substrate_tap(strip, x1, WRITE_BOTTOM, x1 + 0.42, WRITE_TOP, (x1 + 0.21, VSS_DROP_Y))
    return x2 - 0.21


def draw_capacitors(strip, nets):
    """Bottom plate on VSS under both top plates; each top plate up to met4 and across to its pad."""
    draw = strip.draw
    bottom = CAP_TOP - CAP_SIDE
    draw.rect("met3", EDGE, LOWER_VSS_Y[0], WIDTH - EDGE, CAP_TOP + PLATE_MARGIN)
    draw.rect("met3", 0, LOWER_VSS_Y[1], WIDTH, LOWER_VSS_Y[0])
    pad_y = (CAP_PAD_Y[0] + CAP_PAD_Y[1]) / 2
    for x1, net in ((CAP_X[0], "inp"), (CAP_X[1], "inn")):
        x2 = x1 + CAP_SIDE
        draw.rect("capm", x1, bottom, x2, CAP_TOP)
        draw.rect("met4", x1 + 0.1, bottom + 0.1, x2 - 0.1, CAP_TOP - 0.1)
        draw.cuts("via3", x1 + 0.3, bottom + 0.3, x2 - 0.3, CAP_TOP - 0.3)
        px = nets[net]
        strip.via3(px, pad_y)
        draw.rect("met3", px - 0.3, CAP_PAD_Y[1], px + 0.3, CAP_PAD_Y[0])
        # strap from the plate's top edge, then across to the pad above the plates
        sx = min(max(px, x1 + 0.5), x2 - 0.5)
        draw.rect("met4", sx - 0.3, CAP_TOP - 0.5, sx + 0.3, pad_y + 0.3)
        draw.rect("met4", min(px, sx) - 0.3, pad_y - 0.3, max(px, sx) + 0.3, pad_y + 0.3)


def build(layout=None):
    if layout is None:
        layout = db.Layout()
        layout.dbu = 0.001
    cell = layout.create_cell("tolfuse_sa")
    strip = Strip(layout, cell)
    draw = strip.draw

    print("layout: input switches")
    inp, inn = draw_switches(strip)
    print("layout: input pair and tail")
    nets = draw_pair_well(strip, inp, inn)
    print("layout: latch")
    cross, reset = draw_latch(strip, nets)
    print("layout: output latch write")
    left, right, jogs = draw_write(strip)
    draw_enable_nmos(strip, nets)
    tap_drop = draw_write_taps(strip, (left, right))
    print("layout: output stage")
    dout = draw_output(strip, reset, (left, right), jogs, tap_drop)
    print("layout: hold capacitors")
    draw_capacitors(strip, nets)

    # buses
    for name, (y1, y2) in BUSES.items():
        draw.rect("met3", 0, y2, WIDTH, y1)
        draw.label("met3", name, 0.3, (y1 + y2) / 2)
    draw.label("met2", "BL", sum(BL_X) / 2, -0.2)
    draw.label("met2", "BLB", sum(BLB_X) / 2, -0.2)

    # thick oxide over all but the thin output buffer
    box = cell.bbox()
    height = -box.bottom / 1000.0
    draw.rect("hvi", 0, HVI_NOTCH[1], WIDTH, 0)
    draw.rect("hvi", HVI_NOTCH[0], -height, WIDTH, HVI_NOTCH[1])
    draw.label("met2", "DOUT", dout, -height + 0.2)

    # move the strip up so that its bounding box starts at y = 0
    cell.transform(db.Trans(0, grid(height)))
    return layout, cell


def main():
    parser = argparse.ArgumentParser(description="Draw the tolfuse sense amplifier strip")
    parser.add_argument("--output", default="build/gds/tolfuse_sa.gds")
    args = parser.parse_args()
    print("layout: drawing tolfuse_sa")
    layout, cell = build()
    write_gds(layout, cell, args.output)


if __name__ == "__main__":
    main()
