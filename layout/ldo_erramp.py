# Error amplifier layout

import argparse

from layers import CONTACT, Canvas, contact_column, snap

# Device rules in um
SOURCE_DRAIN = 0.29
ENDCAP = 0.13
IMPLANT = 0.125
WELL = 0.18
LVTN = 0.18
TAP = 0.41
GAP = 0.30

# Channel and spine rules in um
TRACK_PITCH = 0.48
TRACK = 0.26
SPINE = 0.40
SPINE_PITCH = 0.80
CHANNEL_BELOW = 0.63
CHANNEL_ABOVE = 1.0
WELL_GAP = 2.2


class Device:
    """One drawn finger: kind n, p or lvt, terminals drain, gate, source."""

    def __init__(self, kind, w, l, drain, gate, source):
        self.kind, self.w, self.l = kind, w, l
        self.drain, self.gate, self.source = drain, gate, source

    @property
    def width(self):
        return 2 * SOURCE_DRAIN + self.l


class Tap:
    def __init__(self, net):
        self.net = net
        self.width = TAP


class Row:
    def __init__(self, kind, elements, well=None):
        self.kind = kind
        self.elements = elements
        self.well = well
        self.height = max(e.w for e in elements if isinstance(e, Device))

    def up_nets(self):
        nets = []
        for e in self.elements:
            for net in ([e.source, e.drain] if isinstance(e, Device) else [e.net]):
                if net not in nets:
                    nets.append(net)
        return nets

    def down_nets(self):
        nets = []
        for e in self.elements:
            if isinstance(e, Device) and e.gate not in nets:
                nets.append(e.gate)
        return nets


def draw_device(canvas, device, x, y):
    """Draws the finger with its diffusion at (x, y) and returns its stubs."""
    w, l = device.w, device.l
    right = x + device.width
    canvas.rect("diff", x, y, right, y + w)
    gate_x = x + SOURCE_DRAIN
    centre = gate_x + l / 2
    canvas.rect("poly", gate_x, y - 0.485, gate_x + l, y + w + ENDCAP)

    # Contact the source and drain
    stubs = []
    for left, net in ((x + 0.06, device.source), (right - 0.06 - CONTACT, device.drain)):
        low, high = contact_column(canvas, left, y, y + w, 0.06)
        stubs.append((left + CONTACT / 2, low, "up", net))

    # Contact the gate below the diffusion
    # Magic wants 0.235 um from a poly contact to p diffusion (licon.9 with psdm.5a), so every head keeps it.
    pad = max(l, 0.27)
    canvas.rect("poly", centre - pad / 2, y - 0.485, centre + pad / 2, y)
    canvas.rect("licon", centre - 0.085, y - 0.405, centre + 0.085, y - 0.235)
    canvas.rect("npc", centre - 0.185, y - 0.505, centre + 0.185, y - 0.135)
    canvas.rect("li", centre - 0.085, y - 0.485, centre + 0.085, y - 0.155)
    canvas.rect("mcon", centre - 0.085, y - 0.405, centre + 0.085, y - 0.235)
    stubs.append((centre, y - 0.175, "down", device.gate))
    return stubs


def draw_tap(canvas, tap, x, y, height):
    canvas.rect("tap", x, y, x + TAP, y + height)
    low, high = contact_column(canvas, x + 0.12, y, y + height, 0.12)
    return [(x + TAP / 2, low, "up", tap.net)]


class Stack:
    """Rows with their channels, and the spines that their tracks run to on one side."""

    def __init__(self, rows, spine_order, spines_on):
        self.rows = rows
        self.spine_order = spine_order
        self.spines_on = spines_on
        self.widths = [sum(e.width for e in row.elements) + GAP * (len(row.elements) - 1) for row in rows]
        self.width = max(self.widths)

        # Size each channel from the nets it carries
        channels = []
        for index in range(len(rows) + 1):
            lower = rows[index - 1].up_nets() if index > 0 else []
            upper = rows[index].down_nets() if index < len(rows) else []
            channels.append((lower, upper))

        # Stack rows and channels from the bottom
        y = 0.0
        self.track_y = []
        self.row_y = []
        for index, (lower, upper) in enumerate(channels):
            base = y + CHANNEL_BELOW if index > 0 else y + 0.5
            tracks = {}
            for i, net in enumerate(lower):
                tracks[("up", net)] = base + i * TRACK_PITCH
            for j, net in enumerate(upper):
                tracks[("down", net)] = base + (len(lower) + j) * TRACK_PITCH
            self.track_y.append(tracks)
            count = len(lower) + len(upper)
            top = base + (count - 1) * TRACK_PITCH + CHANNEL_ABOVE
            if 0 < index < len(rows) and rows[index - 1].well != rows[index].well:
                top = max(top, y + WELL_GAP)
            y = snap(top)
            if index < len(rows):
                self.row_y.append(y)
                y += rows[index].height + ENDCAP
        self.height = y

        self.spans = {}
        for tracks in self.track_y:
            for (_, net), ty in tracks.items():
                low, high = self.spans.get(net, (ty, ty))
                self.spans[net] = (min(low, ty), max(high, ty))

    def assign_columns(self):
        """Shares a spine column between nets whose spans do not overlap."""
        taken = []
        self.column = {}
        for net in self.spine_order:
            low, high = self.spans[net][0] - 1.0, self.spans[net][1] + 1.0
            for i, used in enumerate(taken):
                if all(high < a or low > b for a, b in used):
                    break
            else:
                i = len(taken)
                taken.append([])
            taken[i].append((low, high))
            self.column[net] = i
        self.columns = len(taken)

    def row_spans(self, offset):
        return [(offset + y, offset + y + row.height) for row, y in zip(self.rows, self.row_y)]


class Floorplan:
    """Stacks placed left to right: one with its spines on its right, then one with its spines on its left."""

    def __init__(self, name, stacks):
        self.canvas = Canvas(name)
        self.stacks = stacks
        self.extent = {}

    def build(self):
        left_stack, right_stack = self.stacks
        height = max(left_stack.height, right_stack.height)
        offsets = [height - left_stack.height, 0.0]

        # Find where the spines of a net that both stacks carry can be joined
        shared = [net for net in left_stack.spine_order if net in right_stack.spans]
        band = self.quiet_band(offsets, len(shared))
        joins = {net: band + i * 0.6 for i, net in enumerate(shared)}
        for stack, offset in zip(self.stacks, offsets):
            for net, jy in joins.items():
                low, high = stack.spans[net]
                stack.spans[net] = (min(low, jy - offset), max(high, jy - offset))
            stack.assign_columns()

        # Place the stacks and their spine columns
        left_x = 1.0
        left_spines = left_x + left_stack.width + 1.0
        right_spines = left_spines + left_stack.columns * SPINE_PITCH
        right_x = right_spines + right_stack.columns * SPINE_PITCH + 1.0
        placements = [
            (left_stack, left_x, offsets[0], left_spines),
            (right_stack, right_x, offsets[1], right_spines),
        ]

        reach = {}
        spine_x = {}
        for stack, x0, y0, spine0 in placements:
            for net, column in stack.column.items():
                spine_x[(id(stack), net)] = spine0 + 0.5 + column * SPINE_PITCH
            wires = self.draw_stack(stack, x0, y0)
            self.draw_tracks(stack, y0, wires, spine_x, reach)

        # Join the spines of a net that both stacks carry inside rows, where no track runs
        for net, jy in joins.items():
            x0 = spine_x[(id(left_stack), net)]
            x1 = spine_x[(id(right_stack), net)]
            self.canvas.rect("met2", x0 - 0.185, jy - 0.14, x1 + 0.185, jy + 0.14)
            for x, stack in ((x0, left_stack), (x1, right_stack)):
                self.canvas.rect("via2", x - 0.1, jy - 0.1, x + 0.1, jy + 0.1)
                reach[(id(stack), net)].append(jy)

        # Draw the spines on met3 and label each net once
        labelled = set()
        for (key, net), ys in reach.items():
            x = spine_x[(key, net)]
            low, high = min(ys) - 0.2, max(ys) + 0.2
            if high - low < 1.0:
                high = low + 1.0
            self.canvas.rect("met3", x - SPINE / 2, low, x + SPINE / 2, high)
            if net not in labelled:
                self.canvas.label(net, x, (low + high) / 2)
                labelled.add(net)
        self.width = right_x + right_stack.width + 1.0
        self.top_y = height
        self.canvas.rect("boundary", 0, 0, self.width, self.top_y)
        return self

    def draw_stack(self, stack, x0, y0):
        canvas = self.canvas
        centre = x0 + stack.width / 2
        wires = {}
        for index, row in enumerate(stack.rows):
            x = snap(centre - stack.widths[index] / 2)
            self.extent[id(row)] = (x, x + stack.widths[index])
            ry = y0 + stack.row_y[index]
            spans = []
            for element in row.elements:
                if isinstance(element, Device):
                    stubs = draw_device(canvas, element, x, ry)
                    spans.append((x, ry, x + element.width, ry + element.w, False))
                else:
                    stubs = draw_tap(canvas, element, x, ry, row.height)
                    spans.append((x, ry, x + TAP, ry + row.height, True))
                for sx, sy, direction, net in stubs:
                    channel = index + 1 if direction == "up" else index
                    ty = y0 + stack.track_y[channel][(direction, net)]
                    canvas.rect("met1", sx - 0.115, sy, sx + 0.115, ty)
                    canvas.rect("met1", sx - 0.13, ty - 0.16, sx + 0.13, ty + 0.16)
                    canvas.rect("via", sx - 0.075, ty - 0.075, sx + 0.075, ty + 0.075)
                    wires.setdefault((channel, direction, net), []).append(sx)
                x += element.width + GAP
            self.implants(row, spans)
        self.wells(stack, y0)
        return wires

    def draw_tracks(self, stack, y0, wires, spine_x, reach):
        """Each track runs from its stubs to its net's spine."""
        for (channel, direction, net), xs in wires.items():
            ty = y0 + stack.track_y[channel][(direction, net)]
            x = spine_x[(id(stack), net)]
            if stack.spines_on == "left":
                self.canvas.rect("met2", x - 0.185, ty - TRACK / 2, max(xs) + 0.16, ty + TRACK / 2)
            else:
                self.canvas.rect("met2", min(xs) - 0.16, ty - TRACK / 2, x + 0.185, ty + TRACK / 2)
            self.canvas.rect("met2", x - 0.185, ty - 0.14, x + 0.185, ty + 0.14)
            self.canvas.rect("via2", x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)
            reach.setdefault((id(stack), net), []).append(ty)

    def quiet_band(self, offsets, count):
        """Lowest y inside a row of both stacks with room for `count` joins."""
        need = count * 0.6 + 0.4
        left, right = self.stacks
        for a0, a1 in right.row_spans(offsets[1]):
            for b0, b1 in left.row_spans(offsets[0]):
                low, high = max(a0, b0), min(a1, b1)
                if high - low >= need:
                    return snap(low + 0.5)
        raise SystemExit("no band inside rows of both stacks for the spine joins")

    def implants(self, row, spans):
        """Each element's implant reaches halfway to its neighbours, so the boxes abut."""
        canvas = self.canvas
        device_implant, tap_implant = ("nsdm", "psdm") if row.kind == "n" else ("psdm", "nsdm")
        y0 = min(span[1] for span in spans) - IMPLANT
        y1 = max(span[3] for span in spans) + IMPLANT
        for x0, _, x1, _, is_tap in spans:
            layer = tap_implant if is_tap else device_implant
            canvas.rect(layer, x0 - GAP / 2, y0, x1 + GAP / 2, y1)
        if row.kind == "lvt":
            grow = LVTN - IMPLANT
            devices = [span for span in spans if not span[4]]
            canvas.rect("lvtn", devices[0][0] - LVTN, y0 - grow, devices[-1][2] + LVTN, y1 + grow)

    def wells(self, stack, y0):
        groups = {}
        for row, y in zip(stack.rows, stack.row_y):
            if row.kind == "n":
                continue
            groups.setdefault(row.well, []).append((row, y0 + y))
        for members in groups.values():
            x0 = min(self.extent[id(r)][0] for r, _ in members) - WELL
            x1 = max(self.extent[id(r)][1] for r, _ in members) + WELL
            low = min(y for _, y in members) - WELL
            high = max(y + r.height for r, y in members) + WELL
            self.canvas.rect("nwell", x0, low, x1, high)

    def save(self, path):
        self.canvas.save(path)


def chunks(count, most):
    """Group sizes of at most `most` that read the same from both ends."""
    groups = -(-count // most)
    while True:
        base, extra = divmod(count, groups)
        sizes = [base] * groups
        if extra % 2 and not groups % 2:
            groups += 1
            continue
        if extra % 2:
            sizes[groups // 2] += 1
            extra -= 1
        for i in range(extra // 2):
            sizes[i] += 1
            sizes[-1 - i] += 1
        return sizes


def tapped(kind, devices, net, most, well=None):
    """A row with a tap at each end and between groups, so every diffusion is within 15 um of a tap."""
    elements = [Tap(net)]
    start = 0
    for size in chunks(len(devices), most):
        elements += devices[start:start + size] + [Tap(net)]
        start += size
    return Row(kind, elements, well)


def nfet(w, l, drain, gate, source="VSS"):
    return Device("n", w, l, drain, gate, source)


def pfet(w, l, drain, gate, source="VIN"):
    return Device("p", w, l, drain, gate, source)


# Device sizes in um
INPUT = (35, 4)
NMOS_UNIT = (2, 8)
PMOS_UNIT = (4, 8)
NMOS_BOOST = (1, 4)
PMOS_BOOST = (2, 4)
DAC_UNIT = (1.3, 20)
SWITCH = (0.42, 4)
INVERTER = (0.42, 1)
EQUALISER = (0.42, 1)
CASCODE = (8, 0.5)
CASCODE_DIODE = (0.6, 20)
CASCODE_SOURCE = (1, 8)

# Trim DAC array: 13 rows by 5 columns about XDUH, in a ring of dummies
# The pitch only orders the pairs by distance from the centre; the drawn one is about 21.6 um by 5 um to 6 um.
DAC_ROWS = 13
DAC_COLUMNS = 5
DAC_PITCH = (21.0, 6.5)

# Steering pairs: drain, gate and source of the DN and DP switch of each bit
STEERING = [
    (("X0", "T0", "DN"), ("X0", "TB0", "DP")),
    (("X1", "T1", "DN"), ("X1", "TB1", "DP")),
    (("X2", "T2", "DN"), ("X2", "TB2", "DP")),
    (("X3", "T3", "DN"), ("X3", "TB3", "DP")),
    (("X4", "T4", "DN"), ("X4", "TB4", "DP")),
    (("X5", "T5", "DN"), ("X5", "TB5", "DP")),
]

SPINES = ["VSS", "NBIAS", "XH", "X0", "X1", "X2", "X3", "X4", "X5",
          "T0", "T1", "T2", "T3", "T4", "T5", "TB0", "TB1", "TB2", "TB3", "TB4", "TB5",
          "EQ", "DP", "DN", "OC", "UC", "RU", "RD", "PU", "VCN", "OUT", "VIN", "PBIAS", "TAIL"]
PAIR_SPINES = ["INP", "INN", "TAIL", "DP", "DN"]


def dac_map():
    """Bit of each core position (row, column) about the centre; -1 is a dummy."""
    half = [(r, c) for r in range(-(DAC_ROWS // 2), DAC_ROWS // 2 + 1)
            for c in range(-(DAC_COLUMNS // 2), DAC_COLUMNS // 2 + 1) if r > 0 or (r == 0 and c > 0)]
    half.sort(key=lambda rc: ((rc[1] * DAC_PITCH[0]) ** 2 + (rc[0] * DAC_PITCH[1]) ** 2, rc[0], rc[1]))
    bits = {(0, 0): "H"}

    # Pair bit 0 with a dummy and bit 1 with itself next to the centre
    r, c = half[0]
    bits[(r, c)], bits[(-r, -c)] = 0, -1
    r, c = half[1]
    bits[(r, c)] = bits[(-r, -c)] = 1

    # Spread bits 2 to 5 over the other pairs in a ruler sequence
    for k, (r, c) in enumerate(half[2:], start=1):
        zeros = (k & -k).bit_length() - 1
        bit = 5 if k == 16 else max(2, 5 - zeros)
        bits[(r, c)] = bits[(-r, -c)] = bit
    return bits


def dac_rows():
    bits = dac_map()
    dummy = nfet(*DAC_UNIT, "VSS", "VSS")
    rows = [tapped("n", [dummy] * (DAC_COLUMNS + 2), "VSS", 1)]
    for r in range(-(DAC_ROWS // 2), DAC_ROWS // 2 + 1):
        units = []
        for c in range(-(DAC_COLUMNS // 2), DAC_COLUMNS // 2 + 1):
            bit = bits[(r, c)]
            units.append(dummy if bit == -1 else nfet(*DAC_UNIT, f"X{bit}", "NBIAS"))
        rows.append(tapped("n", [dummy] + units + [dummy], "VSS", 1))
    rows.append(tapped("n", [dummy] * (DAC_COLUMNS + 2), "VSS", 1))
    return rows


def amplifier_rows():
    """The input pair's rows, and the rows of everything else from the bottom up."""
    n_dummy = nfet(*NMOS_UNIT, "VSS", "VSS")
    p_dummy = pfet(*PMOS_UNIT, "VIN", "VIN")

    # Switches, trim inverters and the cascode diode
    switches = []
    for on, off in STEERING:
        switches += [nfet(*SWITCH, *on), nfet(*SWITCH, *off)]
    switches.append(nfet(*SWITCH, "XH", "VIN", "DP"))
    switches.append(nfet(*EQUALISER, "DP", "EQ", "DN"))
    inverters = [nfet(*INVERTER, f"TB{bit}", f"T{bit}") for bit in range(6)]
    switch_row = tapped("n", switches + inverters + [nfet(*CASCODE_DIODE, "VCN", "VCN")], "VSS", 5)

    # Input-pair loads interdigitated with their mirror copies
    units = {
        "LDP": nfet(*NMOS_UNIT, "DP", "DP"), "LDN": nfet(*NMOS_UNIT, "DN", "DN"),
        "MO": nfet(*NMOS_UNIT, "OC", "DP"), "MU": nfet(*NMOS_UNIT, "UC", "DN"),
        "RUN": nfet(*NMOS_UNIT, "RU", "DP"), "RDN": nfet(*NMOS_UNIT, "RD", "DP"),
        "RUD": nfet(*NMOS_BOOST, "RU", "RU"), "BU": nfet(*NMOS_BOOST, "PU", "RU"),
    }
    half = ["LDP", "MU", "MO", "LDN", "MO", "MU", "MO", "MU"]
    mirror_rows = []
    for centre in ("RUN", "RDN"):
        names = half[::-1] + [centre] + half
        mirror_rows.append(tapped("n", [n_dummy] + [units[n] for n in names] + [n_dummy], "VSS", 3))
    boost = [units["BU"]] * 4 + [units["RUD"]] + [units["BU"]] * 4
    boost_dummy = nfet(*NMOS_BOOST, "VSS", "VSS")
    cascodes = [nfet(*CASCODE, "OUT", "VCN", "OC"), nfet(*CASCODE, "PU", "VCN", "UC")]
    mirror_rows.append(tapped("n", [boost_dummy] + boost + [boost_dummy] + cascodes, "VSS", 3))

    # PMOS mirrors, pull-down boost, tail and cascode source
    pd = pfet(*PMOS_UNIT, "PU", "PU")
    po = pfet(*PMOS_UNIT, "OUT", "PU")
    p1 = [pd, po] * 4 + [pfet(*PMOS_UNIT, "RU", "PU")] + [po, pd] * 4
    p2 = [pfet(*PMOS_UNIT, "RD", "PU")] + [po, pd] * 7 + [pfet(*PMOS_UNIT, "RD", "PU")]
    rdd = pfet(*PMOS_BOOST, "RD", "RD")
    bd = pfet(*PMOS_BOOST, "DP", "RD")
    tail = pfet(*PMOS_UNIT, "TAIL", "PBIAS")
    p3 = [bd, bd, rdd, bd, rdd, bd, bd, tail, pfet(*CASCODE_SOURCE, "VCN", "PBIAS"), tail]
    p3 += [pfet(*INVERTER, f"TB{bit}", f"T{bit}") for bit in range(6)]
    pmos_rows = [tapped("p", [p_dummy] + devices + [p_dummy], "VIN", 3, "VIN") for devices in (p1, p2, p3)]

    # Input pair: cross-quad of four fingers a side with dummies, in its own well at TAIL
    a = Device("lvt", *INPUT, "DP", "INP", "TAIL")
    b = Device("lvt", *INPUT, "DN", "INN", "TAIL")
    d = Device("lvt", *INPUT, "TAIL", "TAIL", "TAIL")
    pair_rows = [tapped("lvt", [d] + order + [d], "TAIL", 3, "TAIL") for order in ([a, b, b, a], [b, a, a, b])]

    return pair_rows, dac_rows() + [switch_row] + mirror_rows + pmos_rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output")
    args = parser.parse_args()
    pair_rows, main_rows = amplifier_rows()
    stacks = [Stack(pair_rows, PAIR_SPINES, "right"), Stack(main_rows, SPINES, "left")]
    plan = Floorplan("ldo_erramp", stacks)
    plan.build()
    plan.save(args.output)
    print(f"wrote {args.output}: {plan.width:.2f} um x {plan.top_y:.2f} um")


if __name__ == "__main__":
    main()
