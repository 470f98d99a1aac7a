# tolfuse bitline load layout
import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import SOURCE_DRAIN, Drawing, Mirrored, mos, tap, via, write_gds  # noqa: E402
from tolfuse_array import BL_X, CELL_WIDTH, HALF  # noqa: E402

# Strip: one array column wide, the BL side left of the centre line
WIDTH = CELL_WIDTH
CENTRE = HALF
TOP_CLEAR = 1.0
SIDE_CLEAR = 1.0
BL_CENTRE = (BL_X[0] + BL_X[1]) / 2

# Horizontal buses on met1, edge to edge (y ranges, um)
VSS_Y = (0.3, 0.8)
DIS_Y = (3.1, 3.5)
V2V_Y = (3.75, 4.25)
LOADS_B_Y = (11.3, 11.7)
LW1_B_Y = (12.0, 12.4)
LW0_B_Y = (12.7, 13.1)
HEIGHT = LW0_B_Y[1] + TOP_CLEAR

# Devices (w, l): the BL-side ones, mirrored for BLB
STRONG = (5.5, 1.0)
WEAK = (3.5, 2.0)
DISCHARGE = (1.0, 0.5)

# The weak load's drain (right column) and the discharge drain sit on BL, so
# their vias drop straight onto it. The strong load's diffusion tops align
# with the weak load's, and its drain reaches BL on a met1 bar under the weak load.
WEAK_X = BL_CENTRE + SOURCE_DRAIN / 2 - (WEAK[1] + 2 * SOURCE_DRAIN)
STRONG_Y = 4.8
WEAK_Y = STRONG_Y + STRONG[0] - WEAK[0]
STRONG_X = WEAK_X - 0.7 - (STRONG[1] + 2 * SOURCE_DRAIN)
DISCHARGE_X = BL_CENTRE + SOURCE_DRAIN / 2 - (DISCHARGE[1] + 2 * SOURCE_DRAIN)
DISCHARGE_Y = 1.3
BL_BAR_Y = (WEAK_Y - 0.6, WEAK_Y - 0.2)

# Wells and taps
TAP_X = (5.5, WIDTH - 5.5)
NWELL = (5.0, 3.3, WIDTH - 5.0, STRONG_Y + STRONG[0] + 0.5)
SUBSTRATE_TAP_X = (1.2, WIDTH - 1.2)

PORTS = ["BL", "BLB", "LOADS_B", "LW1_B", "LW0_B", "DIS", "V2V", "VSS"]



def build(layout=None):
    if layout is None:
        layout = db.Layout()
        layout.dbu = 0.001
    top = layout.create_cell("tolfuse_load")
    draw = Drawing(layout, top)
    both = Mirrored(draw, CENTRE)

    # BL-side loads and discharge, each drawn again as its BLB-side mirror
    strong = mos(both, STRONG_X, STRONG_Y, *STRONG, fingers=1, kind="p", gate="top")
    weak = mos(both, WEAK_X, WEAK_Y, *WEAK, fingers=1, kind="p", gate="top")
    discharge = mos(both, DISCHARGE_X, DISCHARGE_Y, *DISCHARGE, fingers=1, kind="n", gate="top")

    # n-well round both pairs, its tap on V2V, and the substrate tap on VSS
    draw.rect("nwell", *NWELL)
    tap(draw, TAP_X[0], V2V_Y[0], TAP_X[1], V2V_Y[1], kind="n")
    tap(draw, SUBSTRATE_TAP_X[0], VSS_Y[0], SUBSTRATE_TAP_X[1], VSS_Y[1], kind="p")

    # buses
    buses = {"VSS": VSS_Y, "DIS": DIS_Y, "V2V": V2V_Y, "LOADS_B": LOADS_B_Y, "LW1_B": LW1_B_Y, "LW0_B": LW0_B_Y}
    for name, (y1, y2) in buses.items():
        draw.rect("met1", 0, y1, WIDTH, y2)
        draw.label("met1", name, 0.5, (y1 + y2) / 2)

    # strong load: source down to V2V, drain down to the BL bar, gate up to LOADS_B
    source, drain = strong.columns
    both.rect("met1", source - 0.2, V2V_Y[1] - 0.1, source + 0.2, STRONG_Y + 0.5)
    both.rect("met1", drain - 0.2, BL_BAR_Y[0], BL_CENTRE + 0.2, BL_BAR_Y[1])
    gx, gy = strong.contact
    both.rect("met1", gx - 0.2, gy, gx + 0.2, LOADS_B_Y[0] + 0.1)

    # weak load: drain column down to the BL bar, source over met2 to V2V
    source, drain = weak.columns
    both.rect("met1", drain - 0.2, BL_BAR_Y[0], drain + 0.2, WEAK_Y + 0.5)
    jump = WEAK_Y + 0.25
    both.rect("met2", source - 0.25, (V2V_Y[0] + V2V_Y[1]) / 2 - 0.2, source + 0.25, jump + 0.2)
    for y in (jump, (V2V_Y[0] + V2V_Y[1]) / 2):
        via(both, source, y)

    # weak gates over met2 to their own buses: LW1_B for BL, LW0_B for BLB
    gx, gy = weak.contact
    for x, bus in ((gx, LW1_B_Y), (2 * CENTRE - gx, LW0_B_Y)):
        bus_y = (bus[0] + bus[1]) / 2
        draw.rect("met2", x - 0.25, gy - 0.2, x + 0.25, bus_y + 0.2)
        via(draw, x, gy)
        via(draw, x, bus_y)

    # discharge: source down to VSS, gate up to DIS
    source, drain = discharge.columns
    both.rect("met1", source - 0.2, VSS_Y[1] - 0.1, source + 0.2, DISCHARGE_Y + 0.5)
    gx, gy = discharge.contact
    both.rect("met1", gx - 0.2, gy, gx + 0.2, DIS_Y[0] + 0.1)

    # BL and BLB straight through, with the drain vias
    both.rect("met2", BL_X[0], 0, BL_X[1], HEIGHT)
    for y in ((BL_BAR_Y[0] + BL_BAR_Y[1]) / 2, WEAK_Y + WEAK[0] / 2, DISCHARGE_Y + DISCHARGE[0] / 2):
        via(both, BL_CENTRE, y)
    draw.label("met2", "BL", BL_CENTRE, HEIGHT / 2)
    draw.label("met2", "BLB", 2 * CENTRE - BL_CENTRE, HEIGHT / 2)

    # thick oxide over the strip
    draw.rect("hvi", 0, 0, WIDTH, HEIGHT)
    return layout, top, {"strong": strong, "weak": weak, "discharge": discharge}


def main():
    parser = argparse.ArgumentParser(description="Write the tolfuse bitline load GDS")
    parser.add_argument("--output", default="build/gds/tolfuse_load.gds")
    args = parser.parse_args()

    print("layout: drawing tolfuse_load")
    layout, top, _ = build()
    write_gds(layout, top, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
