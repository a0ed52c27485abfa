# Pass device and compensation layout

import argparse

from layers import CONTACT, Canvas, column, contact_column, snap

# Pass device in um
FINGERS = 30
FINGER_W = 10.0
FINGER_L = 0.5
SOURCE_DRAIN = 0.29
PITCH = SOURCE_DRAIN + FINGER_L
DEVICE_X = 1.5
DEVICE_Y = 1.9
ENDCAP = 0.13

# Implant and marker enclosures of the device in um
NSDM = 0.125
HVNTM = 0.185
LVTN = 0.18
LVID = 0.1
HVI = 0.3

# Substrate ties in um
TAP = 0.41
TAP_LEFT = 0.3
TAP_BELOW = 0.3
TAP_ABOVE = DEVICE_Y + FINGER_W + 0.7
PSDM = 0.125

# Gate strap below the fingers in um
GATE_BAR = (1.1, 1.47)

# Source and drain straps on met2 in um
DRAIN_BAR = (DEVICE_Y + 0.4, DEVICE_Y + 4.6)
SOURCE_BAR = (DEVICE_Y + 5.4, DEVICE_Y + 9.6)
VIA = 0.15
VIA_PITCH = 0.5

# res_xhigh_po segments in um
# Each head runs 2.08 um beyond the body marker. Magic grows the contact region 0.08 um into the body and
# wants it 2.16 um long, and reads each segment's l between the two cuts.
SEGMENTS = 4
SEGMENT_L = 41.0
RES_W = 0.35
HEAD = 2.08
XPC_CUT = (0.19, 2.0)
RES_PITCH = 1.0
RES_X = 28.9

# MIM units in um
CAP = 42.0
CAP_GAP = 1.0
CAP_X = 1.0
CAP_Y = 15.4
PLATE_ENCLOSURE = 0.14
PLATE_BOTTOM = 13.6
VIA3 = 0.2
VIA3_PITCH = 4.0


def cut_grid(canvas, layer, box, size, pitch):
    x0, y0, x1, y1 = box
    for x in column(x0, x1, size, pitch):
        for y in column(y0, y1, size, pitch):
            canvas.rect(layer, x, y, x + size, y + size)


def contact_row(canvas, x0, x1, y0, y1, enclosure):
    """Licon, li and mcon along a horizontal strip from x0 to x1, centred between y0 and y1."""
    y = snap((y0 + y1 - CONTACT) / 2)
    licons = column(x0 + enclosure, x1 - enclosure, CONTACT, 0.34)
    for x in licons:
        canvas.rect("licon", x, y, x + CONTACT, y + CONTACT)
    low, high = licons[0], licons[-1] + CONTACT
    canvas.rect("li", low - 0.08, y, high + 0.08, y + CONTACT)
    for x in column(low, high, CONTACT, 0.36):
        canvas.rect("mcon", x, y, x + CONTACT, y + CONTACT)


def draw_device(canvas):
    """Draws the thirty fingers on one diffusion, drains on the even columns, and returns the right edge of the taps."""
    left, bottom = DEVICE_X, DEVICE_Y
    right = left + FINGERS * PITCH + SOURCE_DRAIN
    top = bottom + FINGER_W
    canvas.rect("diff", left, bottom, right, top)

    # Draw the gates and their strap
    gates = [left + SOURCE_DRAIN + i * PITCH for i in range(FINGERS)]
    for x in gates:
        canvas.rect("poly", x, GATE_BAR[0], x + FINGER_L, top + ENDCAP)
    canvas.rect("poly", gates[0], GATE_BAR[0], gates[-1] + FINGER_L, GATE_BAR[1])
    cut_low = snap((GATE_BAR[0] + GATE_BAR[1] - CONTACT) / 2)
    for x in gates:
        centre = x + FINGER_L / 2
        canvas.rect("licon", centre - 0.085, cut_low, centre + 0.085, cut_low + CONTACT)
        canvas.rect("mcon", centre - 0.085, cut_low, centre + 0.085, cut_low + CONTACT)
    first, last = gates[0] + FINGER_L / 2, gates[-1] + FINGER_L / 2
    canvas.rect("li", first - 0.165, cut_low, last + 0.165, cut_low + CONTACT)
    canvas.rect("npc", gates[0] - 0.1, GATE_BAR[0] - 0.1, gates[-1] + FINGER_L + 0.1, GATE_BAR[1] + 0.1)

    # Contact each source and drain column and strap it on met2
    for k in range(FINGERS + 1):
        x = left + k * PITCH + 0.06
        contact_column(canvas, x, bottom, top, 0.06)
        centre = x + CONTACT / 2
        canvas.rect("met1", centre - 0.13, bottom + 0.1, centre + 0.13, top - 0.1)
        low, high = DRAIN_BAR if k % 2 == 0 else SOURCE_BAR
        for y in column(low + 0.1, high - 0.1, VIA, VIA_PITCH):
            canvas.rect("via", centre - VIA / 2, y, centre + VIA / 2, y + VIA)
    canvas.rect("met2", TAP_LEFT, DRAIN_BAR[0], right + 0.2, DRAIN_BAR[1])
    canvas.rect("met2", TAP_LEFT, SOURCE_BAR[0], right + 0.2, SOURCE_BAR[1])

    # Mark the native thick-oxide device
    canvas.rect("nsdm", left - NSDM, bottom - NSDM, right + NSDM, top + NSDM)
    canvas.rect("hvntm", left - HVNTM, bottom - HVNTM, right + HVNTM, top + HVNTM)
    canvas.rect("lvtn", gates[0] - LVTN, bottom - LVTN, gates[-1] + FINGER_L + LVTN, top + LVTN)
    canvas.rect("lvid", gates[0] - LVID, bottom - LVID, gates[-1] + FINGER_L + LVID, top + LVID)

    # Tie the substrate below and above the device
    tap_right = right + 0.6
    for y in (TAP_BELOW, TAP_ABOVE):
        canvas.rect("tap", TAP_LEFT, y, tap_right, y + TAP)
        canvas.rect("psdm", TAP_LEFT - PSDM, y - PSDM, tap_right + PSDM, y + TAP + PSDM)
        contact_row(canvas, TAP_LEFT, tap_right, y, y + TAP, 0.12)
        canvas.rect("met1", TAP_LEFT, y, tap_right, y + TAP)
    canvas.rect("met1", TAP_LEFT, TAP_BELOW, TAP_LEFT + 0.5, TAP_ABOVE + TAP)
    canvas.rect("hvi", TAP_LEFT - HVI, TAP_BELOW - HVI, tap_right + HVI, TAP_ABOVE + TAP + HVI)
    return tap_right


def draw_resistor(canvas):
    """Draws straight segments joined by met1 at alternate ends, and returns the centres of the GATE and CZ heads."""
    length = SEGMENT_L + 2 * HEAD
    centres = [snap((GATE_BAR[0] + GATE_BAR[1]) / 2) + i * RES_PITCH for i in range(SEGMENTS)]
    for y in centres:
        low, high = y - RES_W / 2, y + RES_W / 2
        canvas.rect("poly", RES_X, low, RES_X + length, high)
        canvas.rect("poly_resistor", RES_X + HEAD, low, RES_X + HEAD + SEGMENT_L, high)

        # Contact both heads
        for start in (RES_X, RES_X + HEAD + SEGMENT_L - 0.08):
            canvas.rect("licon", start + 0.08, y - XPC_CUT[0] / 2, start + 0.08 + XPC_CUT[1], y + XPC_CUT[0] / 2)
            canvas.rect("li", start, low, start + HEAD + 0.08, high)
            for x in column(start + 0.08, start + 2.08, CONTACT, 0.36):
                canvas.rect("mcon", x, y - CONTACT / 2, x + CONTACT, y + CONTACT / 2)
            canvas.rect("met1", start, low, start + HEAD + 0.08, high)

    # Join the segments in series
    for i in range(SEGMENTS - 1):
        start = RES_X + HEAD + SEGMENT_L - 0.08 if i % 2 == 0 else RES_X
        canvas.rect("met1", start, centres[i] - RES_W / 2, start + HEAD + 0.08, centres[i + 1] + RES_W / 2)

    # Mark the 2 kOhm/sq implant
    low, high = centres[0] - RES_W / 2, centres[-1] + RES_W / 2
    canvas.rect("urpm", RES_X - 0.2, low - 0.2, RES_X + length + 0.2, high + 0.2)
    canvas.rect("psdm", RES_X - 0.13, low - 0.13, RES_X + length + 0.13, high + 0.13)
    canvas.rect("npc", RES_X - 0.1, low - 0.1, RES_X + length + 0.1, high + 0.1)
    head = RES_X + (HEAD + 0.08) / 2
    return (head, centres[0]), (head, centres[-1])


def draw_capacitors(canvas):
    """Draws two MIM units on one met3 plate, with their top plates joined on met4."""
    units = [(CAP_X, CAP_Y), (CAP_X + CAP + CAP_GAP, CAP_Y)]
    for x, y in units:
        canvas.rect("capm", x, y, x + CAP, y + CAP)
        canvas.rect("met4", x, y, x + CAP, y + CAP)
        cut_grid(canvas, "via3", (x + 1.0, y + 1.0, x + CAP - 1.0, y + CAP - 1.0), VIA3, VIA3_PITCH)
    right = units[-1][0] + CAP
    canvas.rect("met3", CAP_X - PLATE_ENCLOSURE, PLATE_BOTTOM, right + PLATE_ENCLOSURE, CAP_Y + CAP + PLATE_ENCLOSURE)
    canvas.rect("met4", CAP_X + CAP - 1.0, CAP_Y + 10.0, CAP_X + CAP + CAP_GAP + 1.0, CAP_Y + CAP - 10.0)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output")
    args = parser.parse_args()
    canvas = Canvas("ldo_pass")

    tap_right = draw_device(canvas)
    gate_head, cz_head = draw_resistor(canvas)
    draw_capacitors(canvas)

    # Run GATE from the strap to the resistor
    canvas.rect("met1", DEVICE_X + 0.2, GATE_BAR[0] + 0.035, gate_head[0] + 1.0, GATE_BAR[1] - 0.035)

    # Stack vias from the CZ head up to the top plates
    x, y = cz_head
    canvas.rect("via", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    canvas.rect("met2", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    canvas.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    canvas.rect("met3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    canvas.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    canvas.rect("met4", x - 0.5, y - 0.3, x + 0.5, CAP_Y + 1.0)

    # Bring VSS up under the plate and tie the plate to it
    x0, x1 = 9.0, 12.0
    canvas.rect("met2", x0, TAP_ABOVE - 0.1, x1, CAP_Y - 0.4)
    for cut in column(x0 + 0.1, x1 - 0.1, VIA, VIA_PITCH):
        canvas.rect("via", cut, TAP_ABOVE + TAP / 2 - VIA / 2, cut + VIA, TAP_ABOVE + TAP / 2 + VIA / 2)
    cut_grid(canvas, "via2", (x0 + 0.2, PLATE_BOTTOM + 0.2, x1 - 0.2, CAP_Y - 0.6), 0.2, 0.5)

    # Label the ports
    canvas.label("VSS", TAP_LEFT + 0.25, (TAP_BELOW + TAP_ABOVE) / 2, "met1_label")
    canvas.label("GATE", (tap_right + RES_X) / 2, (GATE_BAR[0] + GATE_BAR[1]) / 2, "met1_label")
    canvas.label("VIN", TAP_LEFT + 0.25, sum(DRAIN_BAR) / 2, "met2_label")
    canvas.label("VOUT", TAP_LEFT + 0.25, sum(SOURCE_BAR) / 2, "met2_label")

    # Draw the boundary around everything
    box = canvas.top.bbox().to_dtype(canvas.layout.dbu)
    width, height = snap(box.right + 0.3), snap(box.top + 0.3)
    canvas.rect("boundary", 0, 0, width, height)
    canvas.save(args.output)
    print(f"wrote {args.output}: {width:.2f} um x {height:.2f} um")


if __name__ == "__main__":
    main()
