# Capacitor network layout on sky130A, drawn with plain klayout.db shapes
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
from opamp import Canvas, RING_MARGIN, RING_TAP, check_sizes, column, cut_array, drop, ring, via1

# Unit capacitors, top row first. A is C1, B is C3, F is C2, V is Cv and D a dummy.
# C1 and C3 alternate in a checkerboard of two rows, so that every unit of either touches a dummy row and leaves
# the array over dummies alone, and C2 and then Cv sit in mirror image either side.
UNITS = [
    "DDDDDDDDDDDDDDDDDDDDDDDD",
    "DVVVFFF" "BABABABABA" "FFFVVVD",
    "DVVVFFF" "ABABABABAB" "FFFVVVD",
    "DDDDDDDDDDDDDDDDDDDDDDDD",
]

# letter: schematic prefix, top plate, bottom plate
PLATES = {
    "A": ("xc1", "c1t", "c1b"),
    "B": ("xc3", "c3t", "c3b"),
    "F": ("xc2", "vg", "out"),
    "V": ("xcv", "cvt", "vss"),
    "D": ("xcd", "vss", "vss"),
}
UNIT = 10
PITCH = 13
SHEET = 0.5

# Switches left to right, each a single finger: type, W, L, left, gate, right.
# The PMOS of S1 and S6 share one n-well, and vg's three switches sit under the array's centre.
PMOS = {
    "xs1in_p": ("plvt", 2, 0.35, "vin", "sel_in_b", "c1b"),
    "xs1l_p":  ("plvt", 2, 0.35, "vrefl", "sel_l_b", "c1b"),
    "xs1h_p":  ("plvt", 2, 0.35, "vrefh", "sel_h_b", "c1b"),
    "xs6_p":   ("plvt", 2, 0.35, "c3b", "p2b", "out"),
}
NMOS = {
    "xs1in_n": ("nlvt", 1, 0.15, "vin", "sel_in", "c1b"),
    "xs1l_n":  ("nlvt", 1, 0.15, "vrefl", "sel_l", "c1b"),
    "xs1h_n":  ("nlvt", 1, 0.15, "vrefh", "sel_h", "c1b"),
    "xs3":     ("n", 0.42, 2, "c1b", "p2", "vss"),
    "xs2":     ("n", 0.42, 1, "vss", "p1e", "c1t"),
    "xs4":     ("n", 1, 0.3, "c1t", "p2e", "vg"),
    "xs8":     ("n", 2, 0.15, "vg", "p1e", "cvt"),
    "xs7":     ("n", 1, 0.3, "vg", "p2e", "c3t"),
    "xs5b":    ("n", 0.42, 1, "c3t", "p1e", "vss"),
    "xs6_n":   ("nlvt", 1, 0.15, "out", "p2", "c3b"),
    "xs5a":    ("n", 0.42, 2, "c3b", "p1", "vss"),
}

# Tracks below the array, each list nearest first. The bottom-plate nets run on met2 and the top-plate nets on met4.
BOTTOM_TRACKS = ["c1b", "c3b", "out", "vss"]
TOP_TRACKS = ["c1t", "c3t", "cvt", "vg"]

# buses below the switches, on met2
BUSES = ["p1", "p1e", "p2", "p2b", "p2e", "sel_in", "sel_in_b", "sel_l", "sel_l_b", "sel_h", "sel_h_b",
         "vin", "vrefl", "vrefh"]

# Every unit is drawn alike, so that C1, C3 and C2 carry the same fringe a unit and their ratios stay those of
# the unit counts. Its met4 plate covers its met3 sheet, one via4 takes it to met5 and one via2 takes the sheet to
# a met2 strap at its net's height in the row, and a met4 grid on vss fills every gap between the units, so that
# no top plate sees another capacitor's bottom plate.
# C1 and C3 leave on met5 across the dummy rows, the lower row's units straight down to their tracks and the upper
# row's to collectors above the array. C2 and Cv leave on met5 straps sideways over Cv and the dummies. So no
# wire of c1t or c3t passes over vg or cvt, whose coupling would move a held output while c1t floats.
TOP_OFFSET = {"vg": 0.0, "cvt": -3.4, "c1t": 0.0, "c3t": 0.0}
BOTTOM_OFFSET = {"c1b": 3.0, "c3b": 1.0, "out": -1.0, "vss": -3.0}

# trunks outside the array, nearest first: vg and cvt on met3 either side, c1t and c3t on met4 on the left
SIDE_TRUNKS = ["vg", "cvt"]
FAR_TRUNKS = ["c1t", "c3t"]
BOTTOM_TRUNKS = ["out", "c1b", "c3b", "vss"]

EXTRA_LAYERS = {"via4": (71, 44), "met5": (72, 20), "met4.label": (71, 5)}

FIRST_BOTTOM_TRACK = -2.5
TOP_PITCH = 2.0
WIDE = 1.2
STRAP5 = 1.6
STRAP2 = 0.4
GRID = 1.2
TRUNK_PITCH = 2.4
COLLECTOR_PITCH = 1.6
BOTTOM_TRUNK_PITCH = 1.0
BOTTOM_TRUNK_WIDTH = 0.4
CONTACT = 0.7
ISLAND_GAP = 1.5
HEAD = 0.55
ROW_GAP = 1.4
SECTION_GAP = 3.0
BUS_PITCH = 0.7
BOTTOM_PITCH = 0.7
PAD = 0.13
RAIL = 0.185


def check_table(path):
    table = {name: device[:3] for name, device in {**PMOS, **NMOS}.items()}
    counts = Counter("".join(UNITS))
    for letter, (prefix, *_) in PLATES.items():
        table.update({f"{prefix}_{k}": ("capmimm31", UNIT, UNIT) for k in range(counts[letter])})
    check_sizes(table, path)


def unit_box(c, r):
    x, y = c * PITCH, r * PITCH
    return x, y, x + UNIT, y + UNIT


def letter_at(c, r):
    rows = len(UNITS)
    if 0 <= r < rows and 0 <= c < len(UNITS[0]):
        return UNITS[rows - 1 - r][c]
    return None


def box(x0, y0, x1, y1):
    return db.Region(db.Box(*(round(value * 1000) for value in (x0, y0, x1, y1))))


def draw_array(canvas):
    """Units and the vss grid between them; returns the top plates' exits and the bottom plates' straps."""
    columns, rows = len(UNITS[0]), len(UNITS)
    risers, side_straps, bottom_straps = [], {}, {}
    plates = db.Region()
    for r in range(rows):
        for c in range(columns):
            letter = letter_at(c, r)
            _, top, bottom = PLATES[letter]
            x0, y0, x1, y1 = unit_box(c, r)
            middle_x, middle_y = (x0 + x1) / 2, (y0 + y1) / 2

            # plate, sheet and the via3 array
            # Magic's cap-contact width rule trips where a via4 meets the via3 array, so no via3 sits under a via4.
            canvas.box("capm", x0, y0, x1, y1)
            canvas.box("met3", x0 - SHEET, y0 - SHEET, x1 + SHEET, y1 + SHEET)
            plates += box(x0 - SHEET, y0 - SHEET, x1 + SHEET, y1 + SHEET)
            via4 = (middle_x, middle_y + TOP_OFFSET[top]) if letter != "D" else None
            for x in column(x0 + 0.5, x1 - 0.5, 0.2, 1.0):
                for y in column(y0 + 0.5, y1 - 0.5, 0.2, 1.0):
                    if not via4 or abs(x - via4[0]) > 0.7 or abs(y - via4[1]) > 0.7:
                        canvas.square("via3", x, y, 0.2)

            # dummy plates join the grid and their sheets on the array's edge
            if letter == "D":
                plates += box(x0 - PITCH / 2 + UNIT / 2, y0 - PITCH / 2 + UNIT / 2,
                              x1 + PITCH / 2 - UNIT / 2, y1 + PITCH / 2 - UNIT / 2)
                edges = [(c == 0, (x0 - SHEET - 0.6, y0, x0 - SHEET, y1)),
                         (c == columns - 1, (x1 + SHEET, y0, x1 + SHEET + 0.6, y1)),
                         (r == 0, (x0, y0 - SHEET - 0.6, x1, y0 - SHEET)),
                         (r == rows - 1, (x0, y1 + SHEET, x1, y1 + SHEET + 0.6))]
                for wanted, (u0, v0, u1, v1) in edges:
                    if wanted:
                        canvas.box("met3", u0, v0, u1, v1)
                        plates += box(u0, v0, u1, v1)
                        cut_array(canvas, "via3", u0 + 0.1, v0 + 0.1, u1 - 0.1, v1 - 0.1, 0.6)
            elif letter in "AB":
                canvas.square("via4", *via4, 0.8)
                risers.append((top, middle_x, middle_y, r))
            else:
                canvas.square("via4", *via4, 0.8)
                side = "left" if middle_x < columns * PITCH / 2 else "right"
                side_straps.setdefault((top, via4[1], side), []).append(middle_x)

            # bottom plate down to its strap, from the sheet's margin because no via2 may sit under the capm
            x, y = x1 + SHEET - 0.2, middle_y + BOTTOM_OFFSET[bottom]
            canvas.square("via2", x, y, 0.2)
            canvas.square("met2", x, y, 0.6)
            bottom_straps.setdefault((bottom, y), []).append(x)

    # vss grid in the gaps
    for c in range(1, columns):
        x = c * PITCH - (PITCH - UNIT) / 2
        plates += box(x - GRID / 2, -SHEET, x + GRID / 2, rows * PITCH - (PITCH - UNIT) + SHEET)
    for r in range(1, rows):
        y = r * PITCH - (PITCH - UNIT) / 2
        plates += box(-SHEET, y - GRID / 2, columns * PITCH - (PITCH - UNIT) + SHEET, y + GRID / 2)
    plates.merge()
    canvas.region("met4", plates)
    return risers, side_straps, bottom_straps


def draw_switch(canvas, device, x0, y0, stubs):
    """One finger with its contacts, and its gate's head below the diffusion."""
    kind, width, length, left, gate, right = device
    top = y0 + width
    for net, centre in ((left, x0 + CONTACT / 2), (right, x0 + 1.5 * CONTACT + length)):
        cuts = column(y0 + 0.1, top - 0.1, 0.17, 0.34)
        for y in cuts:
            canvas.square("licon", centre, y, 0.17)
        low, high = cuts[0] - 0.165, cuts[-1] + 0.165
        canvas.box("li", centre - 0.085, low, centre + 0.085, high)
        for y in column(low + 0.06, high - 0.06, 0.17, 0.36):
            canvas.square("mcon", centre, y, 0.17)
        stubs.append((net, centre, low, high))

    # gate and its head, widened on short gates to enclose the contact
    x = x0 + CONTACT
    centre = x + length / 2
    cut = y0 - 0.385
    canvas.box("poly", x, y0 - HEAD, x + length, top + 0.13)
    pad = max(length, 0.35)
    canvas.box("poly", centre - pad / 2, cut - 0.165, centre + pad / 2, cut + 0.165)
    canvas.square("licon", centre, cut, 0.17)
    canvas.square("mcon", centre, cut, 0.17)
    canvas.box("li", centre - 0.105, cut - 0.165, centre + 0.105, cut + 0.165)
    canvas.box("npc", x0, cut - 0.185, x0 + 2 * CONTACT + length, cut + 0.185)
    stubs.append((gate, centre, cut - 0.145, cut + 0.145))

    right_edge = x0 + 2 * CONTACT + length
    canvas.box("diff", x0, y0, right_edge, top)
    implant = "psdm" if kind.startswith("p") else "nsdm"
    canvas.box(implant, x0 - 0.125, y0 - 0.125, right_edge + 0.125, top + 0.125)
    if kind.endswith("lvt"):
        canvas.box("lvtn", x0 - 0.18, y0 - 0.18 - HEAD, right_edge + 0.18, top + 0.18)
    return right_edge


def main(gds="build/layout/sc_network.gds", schematic="ip/sc_network.spice"):
    check_table(schematic)
    canvas = Canvas("sc_network")
    canvas.index.update({name: canvas.layout.layer(*number) for name, number in EXTRA_LAYERS.items()})

    # capacitor array
    risers, side_straps, bottom_straps = draw_array(canvas)
    array_right = len(UNITS[0]) * PITCH - (PITCH - UNIT)

    # track heights below the array
    # The bottom plates' tracks run nearest the array, so that the top plates' stubs from the switches stay short
    # and cross none of them.
    bottom_y = {net: FIRST_BOTTOM_TRACK - k * BOTTOM_PITCH for k, net in enumerate(BOTTOM_TRACKS)}
    first_top = bottom_y[BOTTOM_TRACKS[-1]] - 2.0
    top_y = {net: first_top - k * TOP_PITCH - (k >= 2) * TOP_PITCH for k, net in enumerate(TOP_TRACKS)}
    ring_top = top_y[TOP_TRACKS[-1]] - WIDE / 2 - ROW_GAP
    tallest = max(device[1] for device in {**PMOS, **NMOS}.values())
    row_y = ring_top - RING_TAP - RING_MARGIN - tallest
    ring_bottom = row_y - HEAD - RING_MARGIN - RING_TAP
    bus_y = {net: ring_bottom - ROW_GAP - k * BUS_PITCH for k, net in enumerate(BUSES)}

    # switches, PMOS in its n-well on the left, centred under the array
    stubs = []
    widths = [2 * CONTACT + device[2] for device in {**PMOS, **NMOS}.values()]
    inside = 2 * (RING_TAP + RING_MARGIN + 0.5)
    span = sum(widths) + ISLAND_GAP * (len(widths) - 2) + 2 * inside + SECTION_GAP
    x = (array_right - span) / 2
    sections = {}
    for kind, devices in (("p", PMOS), ("n", NMOS)):
        left = x
        x += inside / 2
        for device in devices.values():
            x = draw_switch(canvas, device, x, row_y, stubs) + ISLAND_GAP
        right = x - ISLAND_GAP + inside / 2
        ring(canvas, kind, left, ring_bottom, right, ring_top, [])
        sections[kind] = (left, right)
        x = right + SECTION_GAP

    # vertical met1 of every net and every via1, checked for clearance before the met1 is drawn
    verticals = []
    vias = []

    # stubs up to the plate tracks, down to the buses or onto the substrate ring
    stacks = []
    for net, x, low, high in stubs:
        if net == "vss":
            y = ring_bottom + RING_TAP / 2
            canvas.square("mcon", x, y, 0.17)
            verticals.append((net, x, y - 0.145, high, PAD))
        elif net in BUSES:
            y = bus_y[net]
            via1(canvas, x, y)
            vias.append((x, y))
            verticals.append((net, x, y - 0.16, high, PAD))
        else:
            y = top_y.get(net, bottom_y.get(net))
            if net in top_y:
                drop(canvas, x, y, "met4")
                stacks.append((net, x))
            else:
                via1(canvas, x, y)
            vias.append((x, y))
            verticals.append((net, x, low, y + 0.16, PAD))

    # substrate ring up to its track
    rail = sections["n"][0] + RING_TAP / 2
    via1(canvas, rail, bottom_y["vss"])
    verticals.append(("vss", rail, ring_top - 0.5, bottom_y["vss"] + 0.16, RAIL))

    # bottom-plate straps right to their met1 trunks, and the trunks down to the tracks
    bottom_x = {net: array_right + SHEET + 1.5 + k * BOTTOM_TRUNK_PITCH for k, net in enumerate(BOTTOM_TRUNKS)}
    for (net, y), xs in bottom_straps.items():
        canvas.box("met2", min(xs) - 0.3, y - STRAP2 / 2, bottom_x[net] + 0.3, y + STRAP2 / 2)
        via1(canvas, bottom_x[net], y)
    for net, x in bottom_x.items():
        top = max(y for (name, y) in bottom_straps if name == net)
        canvas.box("met1", x - BOTTOM_TRUNK_WIDTH / 2, bottom_y[net] - 0.16, x + BOTTOM_TRUNK_WIDTH / 2, top + 0.16)
        via1(canvas, x, bottom_y[net])

    for k, (x, y) in enumerate(vias):
        if any(abs(x - u) < 0.6 and abs(y - v) < 0.6 for u, v in vias[k + 1:]):
            sys.exit(f"two via1 crowd each other at ({x:.2f}, {y:.2f})")
    for k, (net, x, low, high, half) in enumerate(verticals):
        for other, u, bottom, top, reach in verticals[k + 1:]:
            if other != net and abs(u - x) < half + reach + 0.14 and bottom < high and low < top:
                sys.exit(f"{net} and {other} run too close at x = {x:.2f} and {u:.2f}")
        width = 0.115 if half == PAD else half
        canvas.box("met1", x - width, low, x + width, high)

    # C2 and Cv straps sideways to their met3 trunks, and the trunks down to their tracks
    array_top = len(UNITS) * PITCH - (PITCH - UNIT)
    reach = {net: [x for name, x in stacks if name == net] for net in TOP_TRACKS}
    side_x = {}
    for k, net in enumerate(SIDE_TRUNKS):
        side_x[(net, "left")] = -SHEET - 2.2 - k * TRUNK_PITCH
        side_x[(net, "right")] = bottom_x[BOTTOM_TRUNKS[-1]] + 2.0 + k * TRUNK_PITCH
    for (net, y, side), xs in side_straps.items():
        x = side_x[(net, side)]
        canvas.box("met5", min(xs + [x]) - STRAP5 / 2, y - STRAP5 / 2, max(xs + [x]) + STRAP5 / 2, y + STRAP5 / 2)
        canvas.square("via4", x, y, 0.8)
        canvas.square("met4", x, y, WIDE)
        canvas.square("via3", x, y, 0.2)
    for (net, side), x in side_x.items():
        top = max(y for (name, y, where) in side_straps if (name, where) == (net, side))
        canvas.box("met3", x - WIDE / 2, top_y[net] - WIDE / 2, x + WIDE / 2, top + WIDE / 2)
        canvas.square("via3", x, top_y[net], 0.2)
        reach[net].append(x)

    # C1 and C3 units of the lower row straight down to their tracks, of the upper row up to collectors above the
    # array, and the collectors round the left side on met4 trunks
    collector_y = {net: array_top + 1.5 + 0.4 + WIDE / 2 + k * COLLECTOR_PITCH for k, net in enumerate(FAR_TRUNKS)}
    far_x = {net: side_x[(SIDE_TRUNKS[-1], "left")] - (k + 1) * TRUNK_PITCH for k, net in enumerate(FAR_TRUNKS)}
    for net, x, y, r in risers:
        end = top_y[net] if r == 1 else collector_y[net]
        canvas.box("met5", x - STRAP5 / 2, min(y, end) - STRAP5 / 2, x + STRAP5 / 2, max(y, end) + STRAP5 / 2)
        canvas.square("via4", x, end, 0.8)
        if r == 1:
            reach[net].append(x)
    for net, y in collector_y.items():
        xs = [x for name, x, _, r in risers if name == net and r != 1]
        canvas.box("met4", far_x[net] - WIDE / 2, y - WIDE / 2, max(xs) + WIDE / 2, y + WIDE / 2)
        canvas.box("met4", far_x[net] - WIDE / 2, top_y[net] - WIDE / 2, far_x[net] + WIDE / 2, y + WIDE / 2)
        reach[net].append(far_x[net])

    # plate tracks on met4, the others on met2
    for net, y in top_y.items():
        canvas.box("met4", min(reach[net]) - WIDE / 2, y - WIDE / 2, max(reach[net]) + WIDE / 2, y + WIDE / 2)
    for net, y in {**bottom_y, **bus_y}.items():
        xs = [x for name, x, *_ in verticals if name == net]
        if net in bottom_x:
            xs.append(bottom_x[net])
        canvas.box("met2", min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15)

    # port and net labels
    for net, y in top_y.items():
        canvas.label("met4", net, min(reach[net]), y)
    for net, y in {**bottom_y, **bus_y}.items():
        xs = [x for name, x, *_ in verticals if name == net]
        canvas.label("met2", net, (min(xs) + max(xs)) / 2, y)

    Path(gds).parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(gds)


if __name__ == "__main__":
    main(*sys.argv[1:3])
