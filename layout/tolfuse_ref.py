# tolfuse verify reference layout
import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, box, mos, tap, via, write_gds  # noqa: E402

# prBoundary, which the shared layer table lacks
BOUNDARY = (235, 4)

LEGS = 8

# Outline: nothing but port wires within EDGE of a side, and a substrate tap
# ring just inside that
EDGE = 1.0
RING_INSET = 1.3
RING_WIDTH = 0.5

# Legs and resistors: one leg per PITCH, a dummy resistor beyond each end
PITCH = 4.0
RES_X = 3.2
RES_Y = 2.9

# res_high_po_1p41: the schematic's l is the length of the 66/13 marker. The
# poly runs HEAD past each end of it, and the contact slots start at its edge,
# as in the kit's own device, so Magic reads l less 0.16 um of body and adds
# the 0.16 um back.
RES_WIDTH = 1.41
RES_LENGTH = 33.9
HEAD = 2.08
SLOT = (0.19, 2.0)
SLOT_SPACE = 0.52
RES_HEIGHT = 2 * HEAD + RES_LENGTH
RES_TOP = RES_Y + RES_HEIGHT

# Substrate tap strip between the resistors and the replicas, which keeps
# every n-diffusion within the latch-up distance of a tap
LATCH_TAP = (RES_TOP + 0.84, RES_TOP + 1.34)

# Replica NMOS above its resistor, weak PMOS above that
NMOS_Y = LATCH_TAP[1] + 0.6
PMOS_Y = NMOS_Y + 8.1
WELL_MARGIN = 0.53

# Horizontal wires on met2 (y ranges)
NMOS_TRACKS = {"V2V": (NMOS_Y + 3.2, NMOS_Y + 3.7), "LEG5": (NMOS_Y + 4.1, NMOS_Y + 4.6),
               "LEG67": (NMOS_Y + 5.0, NMOS_Y + 5.5)}
REF_BUS = (NMOS_Y + 6.0, NMOS_Y + 7.0)
PMOS_TRACKS = {"LOADREF_B": (PMOS_Y + 4.6, PMOS_Y + 5.1), "LOADMARGIN_B": (PMOS_Y + 5.5, PMOS_Y + 6.0)}
NTAP_Y = (PMOS_Y + 6.6, PMOS_Y + 7.1)
V2V_BUS = (NTAP_Y[0] - 0.1, NTAP_Y[1] + 0.1)

# Gate nets of each leg, as in the schematic
NMOS_GATE = ["V2V"] * 5 + ["LEG5", "LEG67", "LEG67"]
PMOS_GATE = ["LOADREF_B"] * 6 + ["LOADMARGIN_B"] * 2

# MIM: 13 by 13 um of capm on a met3 plate
CAP_SIDE = 13.0
CAP_Y = 34.4
CAP_PLATE = 0.2
VIA3_PITCH = 1.0


def resistor_x(index):
    """Left poly edge of resistor index, 0 and LEGS + 1 being the dummies."""
    return RES_X + index * PITCH


def draw_resistor(draw, x):
    """One res_high_po_1p41 from RES_Y up; returns the met1 boxes of its lower and upper heads."""
    body = (RES_Y + HEAD, RES_TOP - HEAD)
    draw.rect("poly", x, RES_Y, x + RES_WIDTH, RES_TOP)
    draw.rect("polyres", x, body[0], x + RES_WIDTH, body[1])

    # two slots per head, each running from the marker's edge outwards
    centre = x + RES_WIDTH / 2
    offset = (SLOT[0] + SLOT_SPACE) / 2
    heads = []
    for inner, outer in ((body[0], RES_Y), (body[1], RES_TOP)):
        sign = 1 if outer > inner else -1
        y1, y2 = sorted((inner, inner + sign * SLOT[1]))
        for side in (-1, 1):
            sx = centre + side * offset
            draw.rect("licon", sx - SLOT[0] / 2, y1, sx + SLOT[0] / 2, y2)
        metal = (centre - offset - SLOT[0] / 2 - 0.08, min(inner, outer),
                 centre + offset + SLOT[0] / 2 + 0.08, max(inner, outer))
        draw.rect("li", *metal)
        draw.cuts("mcon", metal[0] + 0.09, metal[1] + 0.09, metal[2] - 0.09, metal[3] - 0.09)
        draw.rect("met1", *metal)
        heads.append(metal)
    return heads



def build(layout=None):
    if layout is None:
        layout = db.Layout()
        layout.dbu = 0.001
    top = layout.create_cell("tolfuse_ref")
    draw = Drawing(layout, top)

    last = resistor_x(LEGS + 1)
    cap_x = last + RES_WIDTH + 1.8
    width = cap_x + CAP_SIDE + 2 * CAP_PLATE + 1.0 + RING_WIDTH + RING_INSET
    height = NTAP_Y[1] + WELL_MARGIN + 1.2 + RING_WIDTH + RING_INSET
    print(f"layout: outline {width:.2f} by {height:.2f} um")

    # substrate tap ring
    inner = (RING_INSET, RING_INSET, width - RING_INSET, height - RING_INSET)
    sides = [
        (inner[0], inner[1], inner[0] + RING_WIDTH, inner[3]),
        (inner[2] - RING_WIDTH, inner[1], inner[2], inner[3]),
        (inner[0] + RING_WIDTH, inner[1], inner[2] - RING_WIDTH, inner[1] + RING_WIDTH),
        (inner[0] + RING_WIDTH, inner[3] - RING_WIDTH, inner[2] - RING_WIDTH, inner[3]),
    ]
    for side in sides:
        tap(draw, *side, kind="p")
        draw.rect("met1", *side)

    # latch-up tap strip from side to side of the ring, li only, so that the
    # replicas' source wires cross it on met1
    band = LATCH_TAP
    draw.rect("tap", inner[0], band[0], inner[2], band[1])
    draw.rect("psdm", inner[0], band[0] - 0.125, inner[2], band[1] + 0.125)
    draw.cuts("licon", inner[0] + RING_WIDTH + 0.12, band[0] + 0.12, inner[2] - RING_WIDTH - 0.12, band[1] - 0.12)
    draw.rect("li", inner[0], band[0], inner[2], band[1])

    # resistors in one row under shared implants
    print("layout: ten res_high_po_1p41, two of them dummies")
    heads = [draw_resistor(draw, resistor_x(index)) for index in range(LEGS + 2)]
    row = (resistor_x(0) - 0.2, RES_Y - 0.2, last + RES_WIDTH + 0.2, RES_TOP + 0.2)
    draw.rect("rpm", *row)
    draw.rect("psdm", row[0] + 0.09, row[1] + 0.09, row[2] - 0.09, row[3] - 0.09)
    draw.rect("npc", row[0] + 0.1, row[1] + 0.1, row[2] - 0.1, row[3] - 0.1)

    # tie the dummies' heads to the ring: lower heads straight down, the left
    # upper head across to the ring, the right one to a VSS strip by the MIM
    for lower, _ in (heads[0], heads[-1]):
        draw.rect("met1", lower[0], inner[1], lower[2], lower[3])
    upper = heads[0][1]
    draw.rect("met1", inner[0], upper[1], upper[2], upper[3])
    vss_strip = (last + RES_WIDTH + 0.5, last + RES_WIDTH + 1.1)
    upper = heads[-1][1]
    draw.rect("met1", upper[0], upper[1], vss_strip[1], upper[3])
    draw.rect("met1", vss_strip[0], inner[1], vss_strip[1], upper[3])

    # REFRET bus over the legs' lower heads
    lower_heads = [heads[index][0] for index in range(1, LEGS + 1)]
    draw.rect("met2", 0, RES_Y, lower_heads[-1][2], RES_Y + HEAD)
    for x1, y1, x2, y2 in lower_heads:
        draw.cuts("via", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)

    # legs: replica NMOS and weak PMOS over each resistor
    print("layout: eight legs")
    pmos_all = []
    for leg in range(LEGS):
        x = resistor_x(leg + 1)
        mid = heads[leg + 1][1]

        # replica NMOS, source down onto the resistor's upper head
        nmos = mos(draw, x + 0.25, NMOS_Y, 2.0, 0.5, fingers=1, kind="n", gate="top")
        source = nmos.columns[0]
        draw.rect("met1", source - 0.2, mid[1], source + 0.2, NMOS_Y + 0.5)
        drain = nmos.columns[1]
        draw.rect("met1", drain - 0.2, NMOS_Y + 1.0, drain + 0.2, REF_BUS[1])
        via(draw, drain, sum(REF_BUS) / 2)
        gx, gy = nmos.contact
        track = NMOS_TRACKS[NMOS_GATE[leg]]
        draw.rect("met1", gx - 0.2, gy - 0.2, gx + 0.2, track[1])
        via(draw, gx, sum(track) / 2)

        # weak PMOS as a column draws it, drain (REF) on the right-hand column
        pmos = mos(draw, x - 0.6, PMOS_Y, 3.5, 2.0, fingers=1, kind="p", gate="top")
        pmos_all.append(pmos)
        drain = pmos.columns[1]
        draw.rect("met1", drain - 0.2, REF_BUS[0], drain + 0.2, PMOS_Y + 1.0)
        via(draw, drain, sum(REF_BUS) / 2)
        source = pmos.columns[0]
        draw.rect("met1", source - 0.2, PMOS_Y + 2.5, source + 0.2, NTAP_Y[1])
        gx, gy = pmos.contact
        track = PMOS_TRACKS[PMOS_GATE[leg]]
        draw.rect("met1", gx - 0.2, gy - 0.2, gx + 0.2, track[1])
        via(draw, gx, sum(track) / 2)

    # n-well with its tap under the V2V bus
    left = pmos_all[0].diff[0]
    right = pmos_all[-1].diff[2]
    tap(draw, left, NTAP_Y[0], right, NTAP_Y[1], kind="n")
    draw.rect("nwell", left - WELL_MARGIN, PMOS_Y - WELL_MARGIN, right + WELL_MARGIN, NTAP_Y[1] + WELL_MARGIN)
    draw.rect("met2", 0, V2V_BUS[0], right, V2V_BUS[1])
    for leg in range(LEGS):
        x = pmos_all[leg].columns[0]
        draw.cuts("via", x - 0.2, NTAP_Y[0] + 0.05, x + 0.2, NTAP_Y[1] - 0.05)

    # gate tracks: V2V for the first five replicas rises to the V2V bus at the left
    riser = (inner[0] + RING_WIDTH + 0.6, inner[0] + RING_WIDTH + 1.0)
    for name, (y1, y2) in NMOS_TRACKS.items():
        legs = [leg for leg in range(LEGS) if NMOS_GATE[leg] == name]
        end = resistor_x(legs[-1] + 1) + 1.35
        start = riser[0] if name == "V2V" else 0
        draw.rect("met2", start, y1, end, y2)
    draw.rect("met1", riser[0], NMOS_TRACKS["V2V"][0], riser[1], V2V_BUS[1])
    via(draw, sum(riser) / 2, sum(NMOS_TRACKS["V2V"]) / 2)
    via(draw, sum(riser) / 2, sum(V2V_BUS) / 2)
    for name, (y1, y2) in PMOS_TRACKS.items():
        legs = [leg for leg in range(LEGS) if PMOS_GATE[leg] == name]
        end = resistor_x(legs[-1] + 1) + 1.35
        draw.rect("met2", 0, y1, end, y2)

    # MIM: met3 plate on VSS, capm, via3 onto the met4 top plate (REF)
    print("layout: MIM 13 by 13 um")
    capm = (cap_x + CAP_PLATE, CAP_Y, cap_x + CAP_PLATE + CAP_SIDE, CAP_Y + CAP_SIDE)
    plate = (vss_strip[0], capm[1] - CAP_PLATE, capm[2] + CAP_PLATE, capm[3] + CAP_PLATE)
    draw.rect("met3", *plate)
    draw.rect("capm", *capm)
    count = int(CAP_SIDE / VIA3_PITCH)
    start = (CAP_SIDE - (count - 1) * VIA3_PITCH) / 2
    for column in range(count):
        for line in range(count):
            vx = capm[0] + start + column * VIA3_PITCH
            vy = capm[1] + start + line * VIA3_PITCH
            draw.rect("via3", vx - 0.1, vy - 0.1, vx + 0.1, vy + 0.1)
    landing = (capm[0] + 2.0, REF_BUS[0] - 0.1, capm[0] + 5.0, REF_BUS[1] + 0.1)
    draw.rect("met4", capm[0] - 0.1, capm[1] - 0.1, capm[2] + 0.1, landing[3])
    draw.rect("met3", *landing)
    draw.cuts("via3", landing[0] + 0.1, landing[1] + 0.1, landing[2] - 0.1, landing[3] - 0.1)
    draw.rect("met2", *landing)
    draw.cuts("via2", landing[0] + 0.1, landing[1] + 0.1, landing[2] - 0.1, landing[3] - 0.1)

    # plate onto the VSS strip
    draw.rect("met2", vss_strip[0], plate[1], vss_strip[1], plate[3])
    draw.cuts("via", vss_strip[0] + 0.1, plate[1] + 0.2, vss_strip[1] - 0.1, min(plate[3], heads[-1][1][3]) - 0.2)
    draw.cuts("via2", vss_strip[0] + 0.1, plate[1] + 0.2, vss_strip[1] - 0.1, plate[3] - 0.2)

    # REF bus from the left edge to the MIM's landing
    draw.rect("met2", 0, REF_BUS[0], landing[2], REF_BUS[1])

    # thick oxide over everything, and the outline on the kit's boundary layer
    draw.rect("hvi", EDGE, EDGE, width - EDGE, height - EDGE)
    top.shapes(layout.layer(*BOUNDARY)).insert(box(0, 0, width, height))

    # ports on the left edge, VSS on the ring
    ports = {"REF": REF_BUS, "REFRET": (RES_Y, RES_Y + HEAD), "V2V": V2V_BUS,
             "LEG5": NMOS_TRACKS["LEG5"], "LEG67": NMOS_TRACKS["LEG67"],
             "LOADREF_B": PMOS_TRACKS["LOADREF_B"], "LOADMARGIN_B": PMOS_TRACKS["LOADMARGIN_B"]}
    for name, (y1, y2) in ports.items():
        draw.label("met2", name, 0.3, (y1 + y2) / 2)
    draw.label("met1", "VSS", inner[0] + RING_WIDTH / 2, height / 2)
    return layout, top


def main():
    parser = argparse.ArgumentParser(description="Write the tolfuse verify reference GDS")
    parser.add_argument("--output", default="build/gds/tolfuse_ref.gds")
    args = parser.parse_args()

    layout, top = build()
    write_gds(layout, top, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
