# tolfuse cell array layout
import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import CUTS, LAYERS, Drawing, Mirrored, box, grid, write_gds  # noqa: E402

# Cell and array
ROWS = 4
COLUMNS = 8
CELL_HEIGHT = 13.4

# Link: res_generic_po neck under 66/13 between two wide contacted heads
NECK_WIDTH = 1.1
NECK_LENGTH = 1.90
HEAD_WIDTH = 6.0
HEAD_COLUMNS = 17
HEAD_ROWS = 5
HEAD_CONTACTS = HEAD_COLUMNS * HEAD_ROWS
HEAD_PITCH = 0.34
HEAD_OUTER = 0.15

# No li or metal within CLEARANCE of a neck. The first contact row therefore sits
# 1.17 um into the head, so that its li edge is 1.005 um from the neck.
CLEARANCE = 1.0
HEAD_INNER = 1.085
HEAD_LENGTH = HEAD_INNER + HEAD_ROWS * HEAD_PITCH - CUTS["licon"][0] + HEAD_OUTER
LINK_X = 0.35
NECK_X = LINK_X + (HEAD_WIDTH - NECK_WIDTH) / 2
NECK_Y = 6.2
LINK_Y = NECK_Y - HEAD_LENGTH
LINK_TOP = NECK_Y + NECK_LENGTH + HEAD_LENGTH

# Program NMOS: 4 fingers of 8 um, l 0.5
PROG_FINGERS = 4
PROG_FINGER_WIDTH = 8.0
GATE_LENGTH = 0.5
SOURCE_DRAIN = 0.6
PROG_X = LINK_X + HEAD_WIDTH + 0.5
PROG_Y = 3.2
PROG_RIGHT = PROG_X + PROG_FINGERS * (GATE_LENGTH + SOURCE_DRAIN) + SOURCE_DRAIN

# Read NMOS: one finger of 2 um
READ_WIDTH = 2.0
READ_X = PROG_RIGHT - 2.35
READ_Y = 0.9

# Centre substrate tap between the two program NMOS, 0.4 um from their diffusion
TAP_WIDTH = 0.4
HALF = PROG_RIGHT + 0.4 + TAP_WIDTH / 2
CELL_WIDTH = 2 * HALF

# Column wires on met2 (x ranges in the A half of a cell)
PD_X = (PROG_X + 1.15, PROG_X + 1.65)
BL_X = (PROG_RIGHT - 0.35, PROG_RIGHT + 0.15)

# Row wires: met1 RWL, met3 VSS band below the necks and met3 SL band above
# them, each kept 1.05 um clear of the neck. The VSS band widens into a tab over
# the two program NMOS, where the VSS via stacks land. Bands are wider than 3 um,
# so they keep 0.4 um apart (m3.3d).
RWL_Y = (0.2, 0.7)
VSS_BAND_Y = (0.2, NECK_Y - CLEARANCE - 0.05)
SL_BAND_Y = (NECK_Y + NECK_LENGTH + CLEARANCE + 0.05, CELL_HEIGHT - 0.2)
VSS_TAB_Y = (VSS_BAND_Y[0], SL_BAND_Y[0] - 0.4)
VSS_TAB_X = NECK_X + NECK_WIDTH + CLEARANCE + 0.05
VSS_STACK_Y = (3.3, VSS_TAB_Y[1] - 0.05)
SL_WIDTH = SL_BAND_Y[1] - SL_BAND_Y[0]
VSS_WIDTH = VSS_BAND_Y[1] - VSS_BAND_Y[0]
VSS_TAB_WIDTH = VSS_TAB_Y[1] - VSS_TAB_Y[0]

# Edge: substrate tap ring and met2 VSS spines
RING_WIDTH = 0.5
RING_GAP = 0.6
SPINE_WIDTH = 5.0

# Sheet and via resistance, the kit's highest: rm1, rm2, rm3, rcl1, rcvia and
# rcvia2 of $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_low.spice,
# raised to 125 C with their tc1 and tc2 from combined/continuous/models_resistors.spice
HOT_C = 125.0
TNOM_C = 30.0
KIT_RESISTANCE = {
    # name: (ohm per square or per cut, tc1, tc2)
    "met1": (0.145, 3.179e-3, 3.094e-7),
    "met2": (0.145, 3.161e-3, -7.272e-7),
    "met3": (0.056, 3.424e-3, -7.739e-7),
    "mcon": (22.6, 1.067e-3, -5.324e-6),
    "via": (15.0, 1.081e-3, -1.903e-7),
    "via2": (8.0, 2.366e-3, -1.025e-5),
}


def hot(name):
    value, tc1, tc2 = KIT_RESISTANCE[name]
    delta = HOT_C - TNOM_C
    return value * (1 + tc1 * delta + tc2 * delta * delta)


def head_contacts(head, inner):
    """The licon array of a head, HEAD_COLUMNS by HEAD_ROWS, centred across it.

    inner is the side that faces the neck ('top' for the lower head).
    """
    x1, y1, x2, y2 = head
    if inner == "top":
        y1, y2 = y1 + HEAD_OUTER, y2 - HEAD_INNER
    else:
        y1, y2 = y1 + HEAD_INNER, y2 - HEAD_OUTER
    size, space = CUTS["licon"]
    pitch = HEAD_PITCH
    left = (x1 + x2) / 2 - (HEAD_COLUMNS * pitch - space) / 2
    bottom = (y1 + y2) / 2 - (HEAD_ROWS * pitch - space) / 2
    return [(left + c * pitch, bottom + r * pitch, left + c * pitch + size, bottom + r * pitch + size)
            for c in range(HEAD_COLUMNS) for r in range(HEAD_ROWS)]


def head_metal(head, inner):
    """The li and met1 box over the contacts of a head."""
    cuts = head_contacts(head, inner)
    return (min(c[0] for c in cuts) - 0.08, min(c[1] for c in cuts) - 0.08,
            max(c[2] for c in cuts) + 0.08, max(c[3] for c in cuts) + 0.08)


def draw_link(draw, x, y):
    """One dogbone link with its heads at (x, y), the lower left of the lower head.

    Returns the lower (LA) and upper (SL) head boxes.
    """
    neck_left = x + (HEAD_WIDTH - NECK_WIDTH) / 2
    lower = (x, y, x + HEAD_WIDTH, y + HEAD_LENGTH)
    neck_bottom = y + HEAD_LENGTH
    neck_top = neck_bottom + NECK_LENGTH
    upper = (x, neck_top, x + HEAD_WIDTH, neck_top + HEAD_LENGTH)

    # poly dogbone and resistor marker over the neck
    draw.rect("poly", *lower)
    draw.rect("poly", neck_left, neck_bottom, neck_left + NECK_WIDTH, neck_top)
    draw.rect("poly", *upper)
    draw.rect("polyres", neck_left, neck_bottom, neck_left + NECK_WIDTH, neck_top)

    # contacts, npc, li and met1 in each head
    for head, inner in ((lower, "top"), (upper, "bottom")):
        for cut in head_contacts(head, inner):
            draw.rect("licon", *cut)
        x1, y1, x2, y2 = head_metal(head, inner)
        draw.rect("npc", x1 - 0.02, y1 - 0.02, x2 + 0.02, y2 + 0.02)
        draw.rect("li", x1, y1, x2, y2)
        draw.cuts("mcon", x1 + 0.03, y1 + 0.03, x2 - 0.03, y2 - 0.03)
        draw.rect("met1", x1, y1, x2, y2)
    return lower, upper


def draw_cell(layout):
    cell = layout.create_cell("tolfuse_cell")
    draw = Drawing(layout, cell)
    both = Mirrored(draw, CELL_WIDTH / 2)

    # links A and B at the outer edges
    lower, upper = draw_link(draw, LINK_X, LINK_Y)
    draw_link(draw, CELL_WIDTH - LINK_X - HEAD_WIDTH, LINK_Y)

    # SL head: via stack up to the SL band, which starts clear of the neck
    x1, y1, x2, y2 = upper
    mx1, _, mx2, my2 = head_metal(upper, "bottom")
    y1 = SL_BAND_Y[0]
    both.rect("met2", x1, y1, x2, y2)
    both.cuts("via", mx1 + 0.1, y1 + 0.1, mx2 - 0.1, my2 - 0.1)
    both.cuts("via2", x1 + 0.15, y1 + 0.15, x2 - 0.15, y2 - 0.15)

    # LA: head down to the LA bar, which takes the drains and the read source
    la_bar = (2.05, 2.55)
    both.rect("met1", LINK_X + 0.15, la_bar[0], LINK_X + HEAD_WIDTH - 0.15, max(lower[1] + 0.5, la_bar[1]))
    both.rect("met1", LINK_X + 0.15, la_bar[0], READ_X + READ_WIDTH, la_bar[1])

    # program NMOS diffusion and gates
    finger_pitch = GATE_LENGTH + SOURCE_DRAIN
    prog_right = PROG_RIGHT
    prog_top = PROG_Y + PROG_FINGER_WIDTH
    both.rect("diff", PROG_X, PROG_Y, prog_right, prog_top)
    gate_bar = (prog_top + 0.2, prog_top + 0.7)
    for finger in range(PROG_FINGERS):
        gx = PROG_X + SOURCE_DRAIN + finger * finger_pitch
        both.rect("poly", gx, PROG_Y - 0.13, gx + GATE_LENGTH, gate_bar[1])
    first_gate = PROG_X + SOURCE_DRAIN
    last_gate = PROG_X + SOURCE_DRAIN + (PROG_FINGERS - 1) * finger_pitch + GATE_LENGTH
    both.rect("poly", first_gate, gate_bar[0], last_gate, gate_bar[1])

    # source and drain columns: contacts, li and met1 straps
    vss_bar = (gate_bar[1] + 0.2, gate_bar[1] + 0.8)
    for column in range(PROG_FINGERS + 1):
        sx = PROG_X + column * finger_pitch
        cx = sx + SOURCE_DRAIN / 2
        both.cuts("licon", cx - 0.085, PROG_Y + 0.06, cx + 0.085, prog_top - 0.06)
        both.rect("li", cx - 0.165, PROG_Y, cx + 0.165, prog_top)
        both.cuts("mcon", cx - 0.085, PROG_Y + 0.1, cx + 0.085, prog_top - 0.1)
        if column % 2:
            both.rect("met1", cx - 0.2, la_bar[0], cx + 0.2, prog_top - 0.04)
        else:
            both.rect("met1", cx - 0.2, PROG_Y + 0.04, cx + 0.2, vss_bar[1])
    both.rect("met1", PROG_X + 0.1, vss_bar[0], CELL_WIDTH - PROG_X - 0.1, vss_bar[1])

    # VSS stacks from the outer sources up to the VSS band
    for column in (0, 2):
        cx = PROG_X + column * finger_pitch + SOURCE_DRAIN / 2
        both.rect("met2", cx - 0.25, VSS_STACK_Y[0], cx + 0.25, VSS_STACK_Y[1])
        both.cuts("via", cx - 0.075, VSS_STACK_Y[0] + 0.1, cx + 0.075, VSS_STACK_Y[1] - 0.1)
        both.cuts("via2", cx - 0.1, VSS_STACK_Y[0] + 0.1, cx + 0.1, VSS_STACK_Y[1] - 0.1)

    # PD contact on the gate bar
    px = PROG_X + SOURCE_DRAIN + GATE_LENGTH + SOURCE_DRAIN / 2
    gy = (gate_bar[0] + gate_bar[1]) / 2
    both.rect("licon", px - 0.085, gy - 0.085, px + 0.085, gy + 0.085)
    both.rect("npc", px - 0.185, gy - 0.185, px + 0.185, gy + 0.185)
    both.rect("li", px - 0.165, gy - 0.165, px + 0.165, gy + 0.165)
    both.rect("mcon", px - 0.085, gy - 0.085, px + 0.085, gy + 0.085)
    both.rect("met1", PD_X[0], gy - 0.3, PD_X[1], gy + 0.3)
    both.rect("via", px - 0.075, gy - 0.075, px + 0.075, gy + 0.075)

    # read NMOS: drain to BL below the gate, source to the LA bar above
    read_gate = (READ_Y + SOURCE_DRAIN, READ_Y + SOURCE_DRAIN + GATE_LENGTH)
    read_top = read_gate[1] + SOURCE_DRAIN
    both.rect("diff", READ_X, READ_Y, READ_X + READ_WIDTH, read_top)
    draw.rect("poly", READ_X - 0.13, read_gate[0], CELL_WIDTH - READ_X + 0.13, read_gate[1])
    for y1, y2 in ((READ_Y, read_gate[0]), (read_gate[1], read_top)):
        cy = (y1 + y2) / 2
        both.cuts("licon", READ_X + 0.06, cy - 0.085, READ_X + READ_WIDTH - 0.06, cy + 0.085)
        both.rect("li", READ_X, cy - 0.165, READ_X + READ_WIDTH, cy + 0.165)
        both.cuts("mcon", READ_X + 0.1, cy - 0.085, READ_X + READ_WIDTH - 0.1, cy + 0.085)
    drain_y = READ_Y + SOURCE_DRAIN / 2
    both.rect("met1", READ_X + 0.05, drain_y - 0.25, BL_X[1], drain_y + 0.25)
    bl_x = (BL_X[0] + BL_X[1]) / 2
    both.rect("via", bl_x - 0.075, drain_y - 0.075, bl_x + 0.075, drain_y + 0.075)

    # RWL: gate contact at the centre line, strapped to the met1 row wire
    ry = (read_gate[0] + read_gate[1]) / 2
    draw.rect("licon", HALF - 0.085, ry - 0.085, HALF + 0.085, ry + 0.085)
    draw.rect("npc", HALF - 0.185, ry - 0.185, HALF + 0.185, ry + 0.185)
    draw.rect("li", HALF - 0.165, ry - 0.165, HALF + 0.165, ry + 0.165)
    draw.rect("mcon", HALF - 0.085, ry - 0.085, HALF + 0.085, ry + 0.085)
    draw.rect("met1", HALF - 0.25, RWL_Y[0], HALF + 0.25, ry + 0.3)
    draw.rect("met1", 0, RWL_Y[0], CELL_WIDTH, RWL_Y[1])

    # centre substrate tap
    draw.rect("tap", HALF - TAP_WIDTH / 2, PROG_Y, HALF + TAP_WIDTH / 2, prog_top)
    draw.rect("psdm", HALF - TAP_WIDTH / 2 - 0.125, PROG_Y - 0.125, HALF + TAP_WIDTH / 2 + 0.125, prog_top + 0.125)
    draw.cuts("licon", HALF - 0.085, PROG_Y + 0.12, HALF + 0.085, prog_top - 0.12)
    draw.rect("li", HALF - 0.165, PROG_Y, HALF + 0.165, prog_top)
    draw.cuts("mcon", HALF - 0.085, PROG_Y + 0.1, HALF + 0.085, prog_top - 0.1)
    draw.rect("met1", HALF - 0.2, PROG_Y + 0.04, HALF + 0.2, vss_bar[1])

    # implant over both NMOS of a side
    both.rect("nsdm", PROG_X - 0.125, READ_Y - 0.125, prog_right + 0.125, prog_top + 0.125)

    # column wires
    both.rect("met2", PD_X[0], 0, PD_X[1], CELL_HEIGHT)
    both.rect("met2", BL_X[0], 0, BL_X[1], CELL_HEIGHT)

    # row bands, the VSS band with its tab over the program NMOS
    draw.rect("met3", 0, VSS_BAND_Y[0], CELL_WIDTH, VSS_BAND_Y[1])
    draw.rect("met3", VSS_TAB_X, VSS_TAB_Y[0], CELL_WIDTH - VSS_TAB_X, VSS_TAB_Y[1])
    draw.rect("met3", 0, SL_BAND_Y[0], CELL_WIDTH, SL_BAND_Y[1])
    return cell


def draw_dummy(draw, x, y):
    """A dummy link; returns the met1 boxes of its two heads, each tied to VSS on its own."""
    lower, upper = draw_link(draw, x, y)
    return head_metal(lower, "top"), head_metal(upper, "bottom")


def spines():
    """x ranges of the left and right VSS spines; the row bands span both.

    A spine stops short of the side dummies' necks and covers only the outer
    part of their heads.
    """
    width = COLUMNS * CELL_WIDTH
    inner = LINK_X + (HEAD_WIDTH + NECK_WIDTH) / 2 + CLEARANCE + 0.05
    outer = max(LINK_X + HEAD_WIDTH + 0.35 + RING_GAP + RING_WIDTH, inner + SPINE_WIDTH)
    return (-outer, -inner), (width + inner, width + outer)


def column_x(column, side):
    """Left edge of the link of a column, side 'a' or 'b'."""
    base = column * CELL_WIDTH
    if side == "a":
        return base + LINK_X
    return base + CELL_WIDTH - LINK_X - HEAD_WIDTH


def build(layout=None):
    if layout is None:
        layout = db.Layout()
        layout.dbu = 0.001
    cell = draw_cell(layout)
    top = layout.create_cell("tolfuse_array")
    draw = Drawing(layout, top)

    # cells, stepped 4 rows by 8 columns
    step = db.Vector(grid(CELL_WIDTH), 0), db.Vector(0, grid(CELL_HEIGHT))
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(), step[0], step[1], COLUMNS, ROWS))

    width = COLUMNS * CELL_WIDTH
    left_dummy = -LINK_X - HEAD_WIDTH
    right_dummy = width + LINK_X
    spine_left, spine_right = spines()
    bottom = LINK_Y - CELL_HEIGHT
    top_y = LINK_Y + ROWS * CELL_HEIGHT
    link_height = 2 * HEAD_LENGTH + NECK_LENGTH
    outer_bottom = bottom - 0.35 - RING_GAP - RING_WIDTH
    outer_top = top_y + link_height + 0.35 + RING_GAP + RING_WIDTH

    # dummy ring: a column at each side, a row below and above
    side_heads = []
    for row in range(-1, ROWS + 1):
        y = LINK_Y + row * CELL_HEIGHT
        side_heads += draw_dummy(draw, left_dummy, y)
        side_heads += draw_dummy(draw, right_dummy, y)
    for y in (bottom, top_y):
        for column in range(COLUMNS):
            for side in "ab":
                draw_dummy(draw, column_x(column, side), y)
        # join the lower and the upper heads of the row on met1 to the ring,
        # each bar clear of the necks
        draw.rect("met1", spine_left[0], y + 0.45, spine_right[1], y + 1.1)
        draw.rect("met1", spine_left[0], y + link_height - 1.1, spine_right[1], y + link_height - 0.45)

    # VSS spines on met2, with vias to every head of the side dummies
    for x1, x2 in (spine_left, spine_right):
        draw.rect("met2", x1, outer_bottom, x2, outer_top)
    for x1, y1, x2, y2 in side_heads:
        for spine in (spine_left, spine_right):
            left, right = max(x1, spine[0]), min(x2, spine[1])
            if right - left > 0.4:
                draw.cuts("via", left + 0.1, y1 + 0.1, right - 0.1, y2 - 0.1)

    # VSS and SL bands reach across the spines; VSS lands on both with via2
    for row in range(ROWS):
        base = row * CELL_HEIGHT
        draw.rect("met3", spine_left[0], base + VSS_BAND_Y[0], spine_right[1], base + VSS_BAND_Y[1])
        draw.rect("met3", spine_left[0], base + SL_BAND_Y[0], spine_right[1], base + SL_BAND_Y[1])
        for x1, x2 in (spine_left, spine_right):
            draw.cuts("via2", x1 + 0.1, base + VSS_BAND_Y[0] + 0.1, x2 - 0.1, base + VSS_BAND_Y[1] - 0.1)

    # substrate tap ring inside the spines' outer edge
    ring_x = (spine_left[0], spine_right[1])
    ring_y = (outer_bottom, outer_top)
    sides = [
        (ring_x[0], ring_y[0], ring_x[0] + RING_WIDTH, ring_y[1]),
        (ring_x[1] - RING_WIDTH, ring_y[0], ring_x[1], ring_y[1]),
        (ring_x[0], ring_y[0], ring_x[1], ring_y[0] + RING_WIDTH),
        (ring_x[0], ring_y[1] - RING_WIDTH, ring_x[1], ring_y[1]),
    ]
    for x1, y1, x2, y2 in sides:
        draw.rect("tap", x1, y1, x2, y2)
        draw.rect("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        draw.rect("li", x1, y1, x2, y2)
        draw.rect("met1", x1, y1, x2, y2)
    for x1, y1, x2, y2 in sides[:2]:
        draw.cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
        draw.cuts("mcon", x1 + 0.1, y1 + 0.2, x2 - 0.1, y2 - 0.2)
        draw.cuts("via", x1 + 0.1, y1 + 0.2, x2 - 0.1, y2 - 0.2)
    for x1, y1, x2, y2 in sides[2:]:
        draw.cuts("licon", x1 + RING_WIDTH + 0.12, y1 + 0.12, x2 - RING_WIDTH - 0.12, y2 - 0.12)
        draw.cuts("mcon", x1 + RING_WIDTH + 0.1, y1 + 0.1, x2 - RING_WIDTH - 0.1, y2 - 0.1)

    # thick oxide over everything
    draw.rect("hvi", ring_x[0] - 0.3, ring_y[0] - 0.3, ring_x[1] + 0.3, ring_y[1] + 0.3)

    # column wires run out to the ring, then port labels
    for column in range(COLUMNS):
        base = column * CELL_WIDTH
        wires = {"PD": PD_X, "BL": BL_X,
                 "PDB": (CELL_WIDTH - PD_X[1], CELL_WIDTH - PD_X[0]),
                 "BLB": (CELL_WIDTH - BL_X[1], CELL_WIDTH - BL_X[0])}
        for name, (x1, x2) in wires.items():
            draw.rect("met2", base + x1, outer_bottom, base + x2, outer_top)
            draw.label("met2", f"{name}{column}", base + (x1 + x2) / 2, outer_bottom + 0.3)
    for row in range(ROWS):
        base = row * CELL_HEIGHT
        draw.rect("met1", -0.3, base + RWL_Y[0], 0, base + RWL_Y[1])
        draw.label("met1", f"RWL{row}", -0.15, base + (RWL_Y[0] + RWL_Y[1]) / 2)
        draw.label("met3", f"SL{row}", spine_left[0] + 0.3, base + (SL_BAND_Y[0] + SL_BAND_Y[1]) / 2)
    draw.label("met2", "VSS", (spine_left[0] + spine_left[1]) / 2, outer_bottom + 0.3)
    draw.label("met2", "VSS", (spine_right[0] + spine_right[1]) / 2, outer_bottom + 0.3)
    return layout, top


def wire_resistance():
    """SL row end to end and the worst cell's VSS path to the array edge, ohm, at the hot corner."""
    spine_left, spine_right = spines()
    length = spine_right[1] - spine_left[0]
    sl_ohm = hot("met3") * length / SL_WIDTH

    # Count the VSS cuts of one cell: mcon on the source columns and the tap,
    # via and via2 in the stacks on the outer sources.
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw_cell(layout)
    pitch = GATE_LENGTH + SOURCE_DRAIN
    sources = [PROG_X + column * pitch + SOURCE_DRAIN / 2 for column in range(0, PROG_FINGERS + 1, 2)]
    sources += [CELL_WIDTH - x for x in sources] + [HALF]
    counts = {}
    for name in ("mcon", "via", "via2"):
        count = 0
        for shape in cell.shapes(layout.layer(*LAYERS[name])).each():
            centre = shape.bbox().center()
            x, y = centre.x * 0.001, centre.y * 0.001
            if name == "mcon":
                count += any(abs(x - source) < 0.01 for source in sources) and PROG_Y < y < PROG_Y + PROG_FINGER_WIDTH
            else:
                count += any(abs(x - source) < 0.01 for source in sources) and VSS_STACK_Y[0] < y < VSS_STACK_Y[1]
        counts[name] = count

    # A middle cell is fed from both spines, so it sees a quarter of the band.
    # The band is VSS_WIDTH wide past the links and VSS_TAB_WIDTH over the tabs.
    tabs = COLUMNS * (CELL_WIDTH - 2 * VSS_TAB_X)
    squares = (length - tabs) / VSS_WIDTH + tabs / VSS_TAB_WIDTH
    band = hot("met3") * squares / 4
    stack = sum(hot(name) / count for name, count in counts.items())
    return {"sl_ohm": sl_ohm, "vss_ohm": band + stack}


def main():
    parser = argparse.ArgumentParser(description="Write the tolfuse array GDS")
    parser.add_argument("--output", default="build/gds/tolfuse_array.gds")
    args = parser.parse_args()

    layout, top = build()
    write_gds(layout, top, args.output)
    for name, value in wire_resistance().items():
        print(f"layout: {name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
