# SKY130 devices for gdstk

import os
import subprocess
import sys
from dataclasses import dataclass, field

import gdstk

LAYER = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
METALS = ["li", "met1", "met2", "met3", "met4"]

# Rules in um
GRID = 0.005
CONTACT = 0.17
CONTACT_SPACE = 0.17
MCON_SPACE = 0.19
STRIP = 0.29
GATE_GAP = 0.25
ENDCAP = 0.13
TAP_WIDTH = 0.41
NWELL_WIDTH = 0.84
IMPLANT = 0.125
LVT = 0.18
WELL = 0.18
MIM_VIA_MARGIN = 0.2
MIM_PLATE_MARGIN = 0.14

# Cut between two metals: size, space, lower and upper pad enclosure
CUTS = {
    ("li", "met1"): ("mcon", 0.17, 0.19, 0.0, 0.06),
    ("met1", "met2"): ("via", 0.15, 0.17, 0.085, 0.085),
    ("met2", "met3"): ("via2", 0.2, 0.2, 0.085, 0.065),
    ("met3", "met4"): ("via3", 0.2, 0.2, 0.09, 0.065),
}
MIN_AREA = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}
MIN_WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)


def box(x0, y0, x1, y1):
    return Box(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


def bounds(boxes):
    boxes = list(boxes)
    return box(min(b.x0 for b in boxes), min(b.y0 for b in boxes),
               max(b.x1 for b in boxes), max(b.y1 for b in boxes))


def add(cell, layer, shape):
    cell.add(gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1),
                             layer=LAYER[layer][0], datatype=LAYER[layer][1]))
    return shape


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def centers(low, high, size, space):
    """Centres of the most cuts of one size that fit between low and high."""
    pitch = size + space
    count = max(1, int((high - low - size - GRID + 1e-6) // pitch) + 1)

    # Snap only the first centre. Snapping each one splits the pitch when the midpoint is on half the grid.
    first = snap((low + high) / 2 - (count - 1) * pitch / 2)
    return [snap(first + index * pitch) for index in range(count)]


def square(x, y, size):
    return box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


@dataclass
class Mos:
    strips: list
    gates: list
    diff: Box
    outline: Box
    li_strips: list = field(default_factory=list)

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]


def mos(cell, kind, w, l, fingers=1, x=0.0, y=0.0, gate="top"):
    """Draw a MOS device with vertical gates; the diffusion starts at (x, y)."""
    pitch = STRIP + l
    diff = add(cell, "diff", box(x, y, x + fingers * pitch + STRIP, y + w))
    shapes = [diff]

    # Contact every diffusion strip
    strips, li_strips = [], []
    for index in range(fingers + 1):
        center = x + index * pitch + STRIP / 2
        licons = [add(cell, "licon", square(center, cy, CONTACT))
                  for cy in centers(y + 0.04, y + w - 0.04, CONTACT, CONTACT_SPACE)]
        li = add(cell, "li", box(center - CONTACT / 2, min(licons[0].y0 - 0.08, y),
                                 center + CONTACT / 2, max(licons[-1].y1 + 0.08, y + w)))
        mcons = [add(cell, "mcon", square(center, cy, CONTACT))
                 for cy in centers(li.y0, li.y1, CONTACT, MCON_SPACE)]
        metal = add(cell, "met1", box(center - CONTACT / 2 - 0.03, min(mcons[0].y0 - 0.06, y),
                                      center + CONTACT / 2 + 0.03, max(mcons[-1].y1 + 0.06, y + w)))
        strips.append(metal)
        li_strips.append(li)

    # Draw gate fingers
    sides = {"top": ["top"], "bottom": ["bottom"], "both": ["bottom", "top"]}[gate]
    low = y - (GATE_GAP if "bottom" in sides else ENDCAP)
    high = y + w + (GATE_GAP if "top" in sides else ENDCAP)
    fingers_x = [x + STRIP + index * pitch for index in range(fingers)]
    for left in fingers_x:
        shapes.append(add(cell, "poly", box(left, low, left + l, high)))

    # Contact gates on a poly bar
    gates = []
    for side in sides:
        bottom = y + w + GATE_GAP if side == "top" else y - GATE_GAP - 2 * 0.08 - CONTACT
        cy = bottom + 0.08 + CONTACT / 2
        cxs = [left + l / 2 for left in fingers_x]
        licons = [add(cell, "licon", square(cx, cy, CONTACT)) for cx in cxs]
        cuts = bounds(licons)
        shapes.append(add(cell, "poly", bounds([cuts.grow(0.08), box(fingers_x[0], cy, fingers_x[-1] + l, cy)])))
        shapes.append(add(cell, "npc", cuts.grow(0.1)))
        add(cell, "li", cuts.grow(0.08))
        for cx in cxs:
            add(cell, "mcon", square(cx, cy, CONTACT))
        gates.append(add(cell, "met1", cuts.grow(0.06)))

    # Add implants and well
    shapes += implants(cell, kind, diff)
    return Mos(strips, gates, diff, bounds(shapes + strips + gates), li_strips)


def implants(cell, kind, diff):
    """Draw the implant of a device's diffusion, lvtn for an lvt device and the n-well of a pfet."""
    pmos = kind.startswith("pfet")
    shapes = [add(cell, "psdm" if pmos else "nsdm", diff.grow(IMPLANT))]
    if kind.endswith("lvt"):
        shapes.append(add(cell, "lvtn", diff.grow(LVT)))
    if pmos:
        shapes.append(add(cell, "nwell", diff.grow(max(WELL, (NWELL_WIDTH - diff.width) / 2),
                                                   max(WELL, (NWELL_WIDTH - diff.height) / 2))))
    return shapes


def contact_strip(cell, center, y, w, metal=True):
    """Contact a diffusion strip centred at x = center with licon and li, and mcon and met1 unless metal is
    false; returns (met1 or None, li)."""
    licons = [add(cell, "licon", square(center, cy, CONTACT))
              for cy in centers(y + 0.04, y + w - 0.04, CONTACT, CONTACT_SPACE)]
    li = add(cell, "li", box(center - CONTACT / 2, min(licons[0].y0 - 0.08, y),
                             center + CONTACT / 2, max(licons[-1].y1 + 0.08, y + w)))
    if not metal:
        return None, li
    mcons = [add(cell, "mcon", square(center, cy, CONTACT))
             for cy in centers(li.y0, li.y1, CONTACT, MCON_SPACE)]
    metal = add(cell, "met1", box(center - CONTACT / 2 - 0.03, min(mcons[0].y0 - 0.06, y),
                                  center + CONTACT / 2 + 0.03, max(mcons[-1].y1 + 0.06, y + w)))
    return metal, li


def mos_line(cell, kind, w, strips, fingers, y=0.0, gate="top", li_only=()):
    """Draw single-finger devices on one diffusion that runs from the first contacted strip to the last.

    strips holds the x centres of the contacted strips, left to right. fingers holds (left, l, head) for
    each gate, where head is the x centre of its gate contact. A head may sit off its finger to clear its
    neighbour's, and a gap between a finger and the next strip stays as plain diffusion of that strip.
    Strips whose index is in li_only stop at li, and their entry in Mos.strips is that li.
    """
    diff = add(cell, "diff", box(strips[0] - STRIP / 2, y, strips[-1] + STRIP / 2, y + w))
    shapes = [diff]

    # Contact the strips
    metals, li_strips = [], []
    for index, center in enumerate(strips):
        metal, li = contact_strip(cell, center, y, w, metal=index not in li_only)
        metals.append(metal or li)
        li_strips.append(li)

    # Draw each finger with its own gate contact
    top = gate == "top"
    gates = []
    for left, l, head in fingers:
        low = y - (ENDCAP if top else GATE_GAP)
        high = y + w + (GATE_GAP if top else ENDCAP)
        shapes.append(add(cell, "poly", box(left, low, left + l, high)))
        bottom = y + w + GATE_GAP if top else y - GATE_GAP - 2 * 0.08 - CONTACT
        cy = bottom + 0.08 + CONTACT / 2
        cut = add(cell, "licon", square(head, cy, CONTACT))
        shapes.append(add(cell, "poly", bounds([cut.grow(0.08), box(left, cy, left + l, cy)])))
        shapes.append(add(cell, "npc", cut.grow(0.1)))
        add(cell, "li", cut.grow(0.08))
        add(cell, "mcon", cut)
        gates.append(add(cell, "met1", cut.grow(0.06)))

    # Add implants and well
    shapes += implants(cell, kind, diff)
    return Mos(metals, gates, diff, bounds(shapes + metals + gates), li_strips)


@dataclass
class Tap:
    metal: Box
    li: Box
    outline: Box


def tap(cell, kind, x0, y0, x1, y1):
    """Draw a p (substrate) or n (well) tap over a rectangle at least 0.41 um on its short side."""
    area = add(cell, "tap", box(x0, y0, x1, y1))
    horizontal = area.width >= area.height
    inner = area.grow(-0.12)
    if horizontal:
        licons = [square(cx, area.cy, CONTACT) for cx in centers(inner.x0, inner.x1, CONTACT, CONTACT_SPACE)]
    else:
        licons = [square(area.cx, cy, CONTACT) for cy in centers(inner.y0, inner.y1, CONTACT, CONTACT_SPACE)]
    for licon in licons:
        add(cell, "licon", licon)
    li = add(cell, "li", bounds(licons).grow(0.08))
    if horizontal:
        mcons = [square(cx, li.cy, CONTACT) for cx in centers(li.x0, li.x1, CONTACT, MCON_SPACE)]
    else:
        mcons = [square(li.cx, cy, CONTACT) for cy in centers(li.y0, li.y1, CONTACT, MCON_SPACE)]
    for mcon in mcons:
        add(cell, "mcon", mcon)
    metal = add(cell, "met1", bounds(mcons).grow(0.06))
    shapes = [area, add(cell, "nsdm" if kind == "n" else "psdm", area.grow(IMPLANT))]
    if kind == "n":
        shapes.append(add(cell, "nwell", area.grow(max(WELL, (NWELL_WIDTH - min(area.width, area.height)) / 2))))
    return Tap(metal, li, bounds(shapes + [metal]))


def via(cell, x, y, bottom="li", top="met1", columns=1, rows=1):
    """Draw a via stack centred at (x, y); returns the pad of every metal it touches."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    pads = {}
    for lower, upper in zip(levels, levels[1:]):
        name, size, space, below, above = CUTS[(lower, upper)]
        pitch = size + space
        cuts = [square(x + (column - (columns - 1) / 2) * pitch, y + (row - (rows - 1) / 2) * pitch, size)
                for column in range(columns) for row in range(rows)]
        for cut in cuts:
            add(cell, name, cut)
        span = bounds(cuts)
        for metal, margin in ((lower, below), (upper, above)):
            pad = span.grow(margin)
            pads[metal] = bounds([pads[metal], pad]) if metal in pads else pad

    # Meet minimum width and area
    for metal, pad in pads.items():
        grow = max(0.0, (MIN_WIDTH[metal] - min(pad.width, pad.height)) / 2)
        pad = pad.grow(grow)
        while pad.width * pad.height < MIN_AREA[metal] - 1e-9:
            pad = pad.grow(GRID)
        pads[metal] = add(cell, metal, pad)
    return pads


@dataclass
class Mim:
    top: Box
    plate: Box
    capm: Box


def mim(cell, x, y, w, l, margin=MIM_PLATE_MARGIN):
    """Draw a cap_mim_m3_1 of w by l um with its corner at (x, y); top on met4, bottom on met3."""
    capm = add(cell, "capm", box(x, y, x + w, y + l))
    plate = add(cell, "met3", capm.grow(margin))
    inner = capm.grow(-MIM_VIA_MARGIN)
    cuts = [square(cx, cy, 0.2) for cx in centers(inner.x0, inner.x1, 0.2, 0.2)
            for cy in centers(inner.y0, inner.y1, 0.2, 0.2)]
    for cut in cuts:
        add(cell, "via3", cut)
    top = add(cell, "met4", bounds(cuts).grow(0.1))
    return Mim(top, plate, capm)


RENDER = """
import sys
import klayout.lay as lay
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(sys.argv[1])
view.load_layer_props(sys.argv[5])
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], int(sys.argv[3]), int(sys.argv[4]))
"""


def render(gds, png, width=1000):
    """Render a GDS file to a PNG with KLayout's Python ($PYTHON_EXE) and the kit's layer colours."""
    (x0, y0), (x1, y1) = gdstk.read_gds(gds).top_level()[0].bounding_box()
    height = max(200, int(width * (y1 - y0) / (x1 - x0)) + 40)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    python = os.environ.get("PYTHON_EXE", sys.executable)
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    subprocess.run([python, "-c", RENDER, gds, png, str(width), str(height), properties], check=True)
