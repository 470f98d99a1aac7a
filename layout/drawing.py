# Layout helpers: layers, cuts and a contacted MOS
import os

import klayout.db as db

# GDS layers (cifinput of $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
    "rpm": (86, 20),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "capm": (89, 44),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
}

# Cuts: size and spacing (um)
CUTS = {
    "licon": (0.17, 0.17),
    "mcon": (0.17, 0.19),
    "via": (0.15, 0.17),
    "via2": (0.20, 0.20),
    "via3": (0.20, 0.20),
}

# Every drawn source and drain: 0.6 um of diffusion between gates holds a licon
# column 0.055 um or more from each gate, as in the array's program NMOS.
SOURCE_DRAIN = 0.6
# poly past the diffusion, and the gate bar's gap to it and its height
GATE_END = 0.13
BAR_GAP = 0.2
BAR = 0.5
# implant around diffusion
IMPLANT = 0.125


def grid(value):
    """um to database units on the 5 nm grid."""
    return int(round(value * 200)) * 5


def box(x1, y1, x2, y2):
    return db.Box(grid(x1), grid(y1), grid(x2), grid(y2))


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def rect(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cuts(self, layer, x1, y1, x2, y2):
        """Fill a box with as many cuts as fit, centred, and return the count."""
        size, space = CUTS[layer]
        pitch = size + space
        columns = int((x2 - x1 - size) / pitch + 1e-6) + 1
        rows = int((y2 - y1 - size) / pitch + 1e-6) + 1
        if x2 - x1 < size - 1e-9 or y2 - y1 < size - 1e-9:
            raise ValueError(f"no room for {layer} in {x1},{y1},{x2},{y2}")
        left = (x1 + x2) / 2 - (columns * pitch - space) / 2
        bottom = (y1 + y2) / 2 - (rows * pitch - space) / 2
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.rect(layer, x, y, x + size, y + size)
        return columns * rows

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LAYERS[layer + "_label"])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(grid(x), grid(y))))


class Mirrored:
    """Draws a shape and its mirror about the vertical line x = centre."""

    def __init__(self, drawing, centre):
        self.drawing = drawing
        self.centre = centre

    def rect(self, layer, x1, y1, x2, y2):
        self.drawing.rect(layer, x1, y1, x2, y2)
        self.drawing.rect(layer, 2 * self.centre - x1, y1, 2 * self.centre - x2, y2)

    def cuts(self, layer, x1, y1, x2, y2):
        self.drawing.cuts(layer, 2 * self.centre - x2, y1, 2 * self.centre - x1, y2)
        return self.drawing.cuts(layer, x1, y1, x2, y2)


def poly_contact(draw, x, y, met1=True):
    """A licon on poly at (x, y) with its npc, li and, if met1, an mcon and a met1 pad."""
    draw.rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    draw.rect("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    draw.rect("li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    if met1:
        draw.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        draw.rect("met1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via(draw, x, y):
    """One met1-to-met2 via centred at (x, y); the caller draws the metal round it."""
    draw.rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via_stack(draw, x1, y1, x2, y2, top="met2"):
    """Vias from met1 up to top inside a box, with the metal of every level."""
    levels = ["met1", "met2", "met3", "met4"]
    cut_of = {"met2": "via", "met3": "via2", "met4": "via3"}
    draw.rect("met1", x1, y1, x2, y2)
    for level in levels[1:levels.index(top) + 1]:
        draw.rect(level, x1, y1, x2, y2)
        margin = 0.06 if level != "met4" else 0.065
        draw.cuts(cut_of[level], x1 + margin, y1 + margin, x2 - margin, y2 - margin)


class Mos:
    """Where a drawn MOS put its parts (um)."""

    def __init__(self, diff, columns, gates, bar, contact):
        self.diff = diff            # (x1, y1, x2, y2)
        self.columns = columns      # x centre of each source or drain, left to right
        self.gates = gates          # (x1, x2) of each finger
        self.bar = bar              # gate bar box, or None
        self.contact = contact      # (x, y) of the gate contact, or None

    def column_metal(self, index):
        """The met1 strip over a source or drain column."""
        x = self.columns[index]
        return (x - 0.2, self.diff[1] + 0.04, x + 0.2, self.diff[3] - 0.04)


def mos(draw, x, y, w, l, fingers=1, kind="n", gate="top", contact=None, implant=True):
    """A MOS with its lower left diffusion corner at (x, y): fingers of width w and
    length l side by side, a contacted source or drain column (licon, li, mcon and a
    met1 strip) between and outside them, and the fingers joined by a poly bar above
    (gate "top") or below ("bottom") the diffusion, contacted at x = contact (default
    the bar's middle). gate None leaves each finger's poly open for the caller.
    No well or oxide marker: the caller draws those round a group of devices.
    """
    pitch = l + SOURCE_DRAIN
    width = fingers * pitch + SOURCE_DRAIN
    diff = (x, y, x + width, y + w)
    draw.rect("diff", *diff)
    if implant:
        draw.rect("nsdm" if kind == "n" else "psdm", x - IMPLANT, y - IMPLANT, x + width + IMPLANT, y + w + IMPLANT)

    gates = []
    low, high = y - GATE_END, y + w + GATE_END
    if gate == "top":
        high = y + w + BAR_GAP + BAR
    elif gate == "bottom":
        low = y - BAR_GAP - BAR
    for finger in range(fingers):
        gx = x + SOURCE_DRAIN + finger * pitch
        draw.rect("poly", gx, low, gx + l, high)
        gates.append((gx, gx + l))

    columns = []
    for column in range(fingers + 1):
        cx = x + column * pitch + SOURCE_DRAIN / 2
        columns.append(cx)
        draw.cuts("licon", cx - 0.085, y + 0.06, cx + 0.085, y + w - 0.06)
        draw.rect("li", cx - 0.165, y, cx + 0.165, y + w)
        draw.cuts("mcon", cx - 0.085, y + 0.1, cx + 0.085, y + w - 0.1)
        draw.rect("met1", cx - 0.2, y + 0.04, cx + 0.2, y + w - 0.04)

    bar = None
    point = None
    if gate in ("top", "bottom"):
        by = (y + w + BAR_GAP, y + w + BAR_GAP + BAR) if gate == "top" else (y - BAR_GAP - BAR, y - BAR_GAP)
        bar = (gates[0][0], by[0], gates[-1][1], by[1])
        draw.rect("poly", *bar)
        cx = contact if contact is not None else (bar[0] + bar[2]) / 2
        point = (cx, (by[0] + by[1]) / 2)
        if bar[2] - bar[0] < 0.33:
            # a short finger: widen the bar under the contact
            draw.rect("poly", cx - 0.25, by[0], cx + 0.25, by[1])
        poly_contact(draw, *point)
    return Mos(diff, columns, gates, bar, point)


def tap(draw, x1, y1, x2, y2, kind="p"):
    """A substrate ("p") or n-well ("n") tap strip with contacts up to met1."""
    draw.rect("tap", x1, y1, x2, y2)
    draw.rect("psdm" if kind == "p" else "nsdm", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    draw.cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    draw.rect("li", x1, y1, x2, y2)
    draw.cuts("mcon", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
    draw.rect("met1", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)


def write_gds(layout, top, output):
    """Write a block's GDS and print its size."""
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    layout.write(output)
    bbox = top.dbbox()
    print(f"layout: wrote {output}, {bbox.width():.2f} by {bbox.height():.2f} um")
