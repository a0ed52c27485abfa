# Shared layers and contacts

import os

import klayout.db as db

# Kit layers (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5), "met4_label": (71, 5),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "hvi": (75, 20),
    "rpm": (86, 20), "poly_resistor": (66, 13), "capm": (89, 44), "boundary": (235, 4),
    "hvntm": (125, 20), "urpm": (79, 20), "lvid": (81, 60),
}

# Contact stack rules in um
CONTACT = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36

# Manufacturing grid in um
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def rect(self, layer, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.top.shapes(self.index[layer]).insert(box)

    def label(self, text, x, y, layer="met3_label"):
        self.top.shapes(self.index[layer]).insert(db.DText(text, snap(x), snap(y)))

    def save(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)


def column(span_start, span_end, size, pitch):
    """Positions of as many cuts of `size` at `pitch` as fit in the span, centred."""
    count = int((span_end - span_start - size) / pitch + 1e-9) + 1
    used = (count - 1) * pitch + size
    start = snap(span_start + (span_end - span_start - used) / 2)
    return [start + i * pitch for i in range(count)]


def contact_column(canvas, x0, y0, y1, enclosure):
    """Licon, li and mcon along a vertical strip from y0 to y1 whose left edge is x0."""
    licons = column(y0 + enclosure, y1 - enclosure, CONTACT, LICON_PITCH)
    for y in licons:
        canvas.rect("licon", x0, y, x0 + CONTACT, y + CONTACT)
    low, high = licons[0], licons[-1] + CONTACT
    canvas.rect("li", x0, low - 0.08, x0 + CONTACT, high + 0.08)
    mcons = column(low, high, CONTACT, MCON_PITCH)
    for y in mcons:
        canvas.rect("mcon", x0, y, x0 + CONTACT, y + CONTACT)
    return mcons[0] - 0.06, mcons[-1] + CONTACT + 0.06
