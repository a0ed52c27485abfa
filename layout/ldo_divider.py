# Feedback divider layout

import argparse

from layers import CONTACT, MCON_PITCH, Canvas, column, snap

# Segment sizes in um, as in netlist/ldo_divider.sp
# Each segment is folded once, two columns joined by a bend at the bottom, so that a leg is twelve devices
# for the simulator and its heads all face the tracks at the top.
WIDTH = 0.35
COLUMN = 232.0
SEGMENTS = 12

# Row rules in um
PITCH = 1.0
HEAD = 2.08
SLOT = (0.19, 2.0)
URPM = 0.2
NPC = 0.095
PSDM = 0.11

# Track rules in um
TRACK = 0.26
TRACK_PITCH = 0.6
TRACK_CLEAR = 0.6
RISER = 0.4

# Capacitor plates in um, as in netlist/ldo_divider.sp
TOP_CAP = 35.21
BOTTOM_CAP = 33.2
PLATE = 0.3
VIA3 = 0.2
VIA3_PITCH = 1.0


class Segment:
    def __init__(self, name, slot, ends, column=COLUMN):
        self.name = name
        self.slot = slot
        self.ends = ends
        self.column = column


def leg(prefix, slots, first, last):
    """A series chain over the slots in order, entering each fold at its left head."""
    nets = [first] + [f"{prefix}{index}" for index in range(1, len(slots))] + [last]
    return [Segment(f"x{prefix}{index + 1}", slot, {"left": nets[index], "right": nets[index + 1]})
            for index, slot in enumerate(slots)]


def row():
    """Dummy, ABBA order of the two legs, dummy."""
    order = "ABBA" * (SEGMENTS // 2)
    upper = [index + 1 for index, leg_name in enumerate(order) if leg_name == "A"]
    lower = [index + 1 for index, leg_name in enumerate(order) if leg_name == "B"]
    segments = leg("top", upper, "VOUT", "FB")
    segments += leg("bottom", lower[::-1], "FB", "VSS")
    for slot in (0, len(order) + 1):
        segments.append(Segment(f"dummy{slot}", slot, {"left": "VSS", "right": "VSS"}))
    return sorted(segments, key=lambda segment: segment.slot)


def pack(spans):
    """Tracks for (net, low, high) spans, sharing a track where spans keep TRACK_CLEAR apart."""
    tracks = []
    placed = {}
    for net, low, high in sorted(spans, key=lambda span: span[1]):
        for index, used in enumerate(tracks):
            if all(high + TRACK_CLEAR < a or low - TRACK_CLEAR > b for a, b in used):
                break
        else:
            index = len(tracks)
            tracks.append([])
        tracks[index].append((low, high))
        placed[(net, low)] = index
    return placed, len(tracks)


class Divider:
    def __init__(self, segments):
        self.canvas = Canvas("ldo_divider")
        self.segments = segments
        self.x = {}
        for segment in segments:
            left = 3.0 + 2 * segment.slot * PITCH
            self.x[segment.name] = {"left": left, "right": left + PITCH}
        self.row_left = min(x["left"] for x in self.x.values()) - WIDTH / 2
        self.row_right = max(x["right"] for x in self.x.values()) + WIDTH / 2

    def heads(self):
        """Net of every head: {net: [x, ...]}."""
        nets = {}
        for segment in self.segments:
            for side in ("left", "right"):
                nets.setdefault(segment.ends[side], []).append(self.x[segment.name][side])
        return nets

    def build(self):
        canvas = self.canvas
        fb_riser = 3.0 + TOP_CAP + 2.3
        risers = {"VOUT": 1.0, "FB": fb_riser, "VSS": max(self.row_right + 2.0, fb_riser + 2.7 + BOTTOM_CAP + 1.0)}
        tap_x = risers["VSS"] + 1.5

        # Pack the joins and the ports above the heads
        spans = []
        for net, xs in self.heads().items():
            if net in risers:
                xs = xs + [risers[net]] + ([tap_x] if net == "VSS" else [])
            spans.append((net, min(xs), max(xs)))
        tracks, count = pack(spans)

        # Stack the fold, the columns and the tracks from y = 1
        bend_low = 1.5
        body_low = bend_low + WIDTH
        body_high = body_low + max(segment.column for segment in self.segments)
        track_y = {}
        for net, low, high in spans:
            track_y[("top", net)] = body_high + HEAD + 1.0 + tracks[(net, low)] * TRACK_PITCH
        tracks_top = body_high + HEAD + 1.0 + (count - 1) * TRACK_PITCH

        # Draw each fold: two columns, the bend below them, and a head on each
        for segment in self.segments:
            left, right = self.x[segment.name]["left"], self.x[segment.name]["right"]
            high = body_low + segment.column
            for x in (left, right):
                canvas.rect("poly", x - WIDTH / 2, bend_low, x + WIDTH / 2, high + HEAD)
                canvas.rect("poly_resistor", x - WIDTH / 2, bend_low, x + WIDTH / 2, high)
            canvas.rect("poly", left - WIDTH / 2, bend_low, right + WIDTH / 2, body_low)
            canvas.rect("poly_resistor", left - WIDTH / 2, bend_low, right + WIDTH / 2, body_low)
            for side, x in (("left", left), ("right", right)):
                reach = self.head(x, high, 1)
                self.stub(x, reach, track_y[("top", segment.ends[side])])

        # Mark the row's implants in one piece each
        top_poly = body_high + HEAD
        for layer, margin in (("urpm", URPM), ("npc", NPC), ("psdm", PSDM)):
            canvas.rect(layer, self.row_left - margin, bend_low - margin, self.row_right + margin, top_poly + margin)

        # Draw the tracks on met2
        for net, low, high in spans:
            ty = track_y[("top", net)]
            canvas.rect("met2", low - 0.185, ty - TRACK / 2, high + 0.185, ty + TRACK / 2)

        # Tie the substrate to VSS beside the row
        self.tap(tap_x, track_y[("top", "VSS")])

        # Place the capacitors above the tracks
        cap_low = snap(tracks_top + 2.5)
        self.capacitors(cap_low, risers, track_y)

        self.width = risers["VSS"] + 3.0
        self.height = cap_low + PLATE + TOP_CAP + PLATE + 1.0
        canvas.rect("boundary", 0, 0, self.width, self.height)
        return self

    def head(self, x, edge, direction):
        """Contacts a head from its edge outward; returns the y of the head's far end of met1."""
        canvas = self.canvas
        near, far = edge, edge + direction * SLOT[1]
        low, high = min(near, far), max(near, far)
        canvas.rect("licon", x - SLOT[0] / 2, low, x + SLOT[0] / 2, high)
        canvas.rect("li", x - 0.175, low - 0.08, x + 0.175, high + 0.08)
        cuts = column(low, high, CONTACT, MCON_PITCH)
        for y in cuts:
            canvas.rect("mcon", x - CONTACT / 2, y, x + CONTACT / 2, y + CONTACT)
        canvas.rect("met1", x - 0.145, cuts[0] - 0.06, x + 0.145, cuts[-1] + CONTACT + 0.06)
        return cuts[0] - 0.06 if direction < 0 else cuts[-1] + CONTACT + 0.06

    def stub(self, x, reach, ty):
        """Met1 from a head to its track, and a via1 onto the track."""
        canvas = self.canvas
        canvas.rect("met1", x - 0.145, reach, x + 0.145, ty)
        canvas.rect("met1", x - 0.13, ty - 0.16, x + 0.13, ty + 0.16)
        canvas.rect("via", x - 0.075, ty - 0.075, x + 0.075, ty + 0.075)
        canvas.rect("met2", x - 0.185, ty - 0.14, x + 0.185, ty + 0.14)

    def via2(self, x, y):
        canvas = self.canvas
        canvas.rect("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        canvas.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def via3_array(self, x0, y0, x1, y1):
        for x in column(x0, x1, VIA3, VIA3_PITCH):
            for y in column(y0, y1, VIA3, VIA3_PITCH):
                self.canvas.rect("via3", x, y, x + VIA3, y + VIA3)

    def tap(self, x, ty):
        canvas = self.canvas
        low, high = ty - 1.0, ty + 1.0
        canvas.rect("tap", x - 0.205, low, x + 0.205, high)
        canvas.rect("psdm", x - 0.33, low - 0.125, x + 0.33, high + 0.125)
        licons = column(low + 0.12, high - 0.12, CONTACT, 0.34)
        for y in licons:
            canvas.rect("licon", x - CONTACT / 2, y, x + CONTACT / 2, y + CONTACT)
        canvas.rect("li", x - CONTACT / 2, licons[0] - 0.08, x + CONTACT / 2, licons[-1] + CONTACT + 0.08)
        cuts = column(licons[0], licons[-1] + CONTACT, CONTACT, MCON_PITCH)
        for y in cuts:
            canvas.rect("mcon", x - CONTACT / 2, y, x + CONTACT / 2, y + CONTACT)
        canvas.rect("met1", x - 0.145, cuts[0] - 0.06, x + 0.145, cuts[-1] + CONTACT + 0.06)
        canvas.rect("via", x - 0.075, ty - 0.075, x + 0.075, ty + 0.075)
        canvas.rect("met2", x - 0.185, ty - 0.14, x + 0.185, ty + 0.14)

    def capacitors(self, y, risers, track_y):
        """xctop at left (VOUT over FB), xcbottom at right (FB over VSS)."""
        canvas = self.canvas
        top_x = 3.5
        bottom_x = risers["FB"] + 2.7
        cap_y = y + PLATE

        # Bottom plates on met3, the FB one reaching out to the FB riser
        fb_edge = risers["FB"] + 1.0
        canvas.rect("met3", top_x - PLATE, y, fb_edge, cap_y + TOP_CAP + PLATE)
        canvas.rect("met3", bottom_x - PLATE, y, risers["VSS"] + RISER / 2 + PLATE, cap_y + BOTTOM_CAP + PLATE)

        # MIM and top plates on met4
        for x, side in ((top_x, TOP_CAP), (bottom_x, BOTTOM_CAP)):
            canvas.rect("capm", x, cap_y, x + side, cap_y + side)
            canvas.rect("met4", x, cap_y, x + side, cap_y + side)
            self.via3_array(x + 0.3, cap_y + 0.3, x + side - 0.3, cap_y + side - 0.3)

        # Join xcbottom's top plate to the FB plate beside xctop
        landing = (top_x + TOP_CAP + 0.6, fb_edge - 0.2)
        canvas.rect("met4", landing[0] - 0.1, cap_y, bottom_x, cap_y + 3.0)
        self.via3_array(landing[0], cap_y + 0.3, landing[1], cap_y + 2.7)

        # Risers from the port tracks on met3
        for net in ("VOUT", "FB", "VSS"):
            x = risers[net]
            ty = track_y[("top", net)]
            self.via2(x, ty)
            canvas.rect("met3", x - RISER / 2, ty - 0.2, x + RISER / 2, y + 1.0)
            canvas.label(net, x, ty + 1.0)

        # Land xctop's top plate on the VOUT riser
        x = risers["VOUT"]
        canvas.rect("met3", x - 0.4, y, x + 0.4, y + 2.0)
        canvas.rect("met4", x - 0.4, y, top_x + 1.0, y + 2.0)
        canvas.rect("met4", top_x, y, top_x + 1.0, cap_y + 1.0)
        self.via3_array(x - 0.3, y + 0.2, x + 0.3, y + 1.8)

    def save(self, path):
        self.canvas.save(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output")
    args = parser.parse_args()
    divider = Divider(row()).build()
    divider.save(args.output)
    print(f"wrote {args.output}: {divider.width:.2f} um x {divider.height:.2f} um")


if __name__ == "__main__":
    main()
