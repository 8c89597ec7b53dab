# Capacitor network layout on sky130A, drawn with plain klayout.db shapes
import re
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
from opamp import Canvas, RING_MARGIN, RING_TAP, column, drop, ring, via1

# Unit capacitors, top row first. A is C1, B is C3, F is C2, V is Cv and D a dummy.
# C1 and C3 alternate by rows about the array's centre, and C2 and Cv sit in mirror image either side.
UNITS = [
    "DDDDDDDDDDDDD",
    "DVVFAAAAAFVVD",
    "DVFFBBBBBFFVD",
    "DVFFBBBBBFFVD",
    "DVVFAAAAAFVVD",
    "DDDDDDDDDDDDD",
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
SHEET = 0.8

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

# Tracks below the array, nearest first. The top-plate nets run on met4 and the bottom-plate nets on met2.
# vg's track is nearest the array and furthest from the bottom plates' tracks, whose coupling to vg moves the
# charge that a step leaves on C2.
TOP_TRACKS = ["vg", "c1t", "c3t", "cvt"]
BOTTOM_TRACKS = ["c1b", "c3b", "out"]

# buses below the switches, on met2
BUSES = ["p1", "p1e", "p2", "p2b", "p2e", "sel_in", "sel_in_b", "sel_l", "sel_l_b", "sel_h", "sel_h_b",
         "vin", "vrefl", "vrefh"]

# Met5 drops from top plates to their tracks: net, column, rows with a via4 to the plate.
# Each group's own units are joined on met4 first, so that a drop crosses no other drop.
TOP_DROPS = [
    ("cvt", 1, [1]), ("vg", 3, [1]), ("c1t", 5, [1, 4]), ("c3t", 7, [2, 3]), ("vg", 9, [1]), ("cvt", 11, [1]),
]

# Met1 drops from bottom plates to their tracks: net, x, and the heights of their via2 on the sheets
BOTTOM_DROPS = [
    ("out", 3 * PITCH + 2.5, [PITCH - 0.45]),
    ("c1b", 4 * PITCH + UNIT + 2.4, [PITCH + UNIT / 2, 4 * PITCH + UNIT / 2]),
    ("c3b", 7 * PITCH + UNIT + 0.6, [2 * PITCH + UNIT / 2, 3 * PITCH + UNIT / 2]),
    ("out", 9 * PITCH + UNIT - 2.5, [PITCH - 0.45]),
]

EXTRA_LAYERS = {"via4": (71, 44), "met5": (72, 20), "met4.label": (71, 5)}

FIRST_TOP_TRACK = -4.0
TOP_PITCH = 2.0
TOP_WIDTH = 1.2
BOTTOM_PITCH = 0.7
BRIDGE = 1.0
DROP5 = 1.6
CONTACT = 0.7
ISLAND_GAP = 1.5
HEAD = 0.55
ROW_GAP = 1.4
SECTION_GAP = 3.0
BUS_PITCH = 0.7
PAD = 0.13
RAIL = 0.185


def check_table(path):
    netlist = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"(x\w+)\s.*sky130_fd_pr__(\w+)\s+w=([\d.]+)\s+l=([\d.]+)", line)
        if match:
            kind = match.group(2).replace("fet_01v8", "").replace("_", "")
            netlist[match.group(1)] = (kind, float(match.group(3)), float(match.group(4)))
    table = {name: device[:3] for name, device in {**PMOS, **NMOS}.items()}
    counts = Counter("".join(UNITS))
    for letter, (prefix, *_) in PLATES.items():
        table.update({f"{prefix}_{k}": ("capmimm31", UNIT, UNIT) for k in range(counts[letter])})
    stale = [f"{name} {table.get(name)} against {size}" for name, size in netlist.items() if table.get(name) != size]
    stale += [f"{name} is not in {path}" for name in table if name not in netlist]
    if stale:
        sys.exit("size table differs from the schematic: " + "; ".join(stale))


def unit_box(c, r):
    x, y = c * PITCH, r * PITCH
    return x, y, x + UNIT, y + UNIT


def letter_at(c, r):
    rows = len(UNITS)
    if 0 <= r < rows and 0 <= c < len(UNITS[0]):
        return UNITS[rows - 1 - r][c]
    return None


def drop_x(net, c):
    # vg's drops keep 5 um from out's met1 drops under the same units
    x = c * PITCH + UNIT / 2
    if net == "vg":
        x += 2.5 if c < len(UNITS[0]) / 2 else -2.5
    return x


def draw_array(canvas):
    """Units with their met3 sheets and met4 plates, sheets merged where neighbours share a bottom plate."""
    # Magic's cap-contact width rule trips where a via4 meets the via3 array, so no via3 sits under a via4.
    via4s = [(drop_x(net, c), r * PITCH + UNIT / 2) for net, c, rows in TOP_DROPS for r in rows]
    def box(x0, y0, x1, y1):
        return db.Region(db.Box(*(round(value * 1000) for value in (x0, y0, x1, y1))))

    sheets = {}
    plates = db.Region()
    for r in range(len(UNITS)):
        for c in range(len(UNITS[0])):
            letter = letter_at(c, r)
            _, top, bottom = PLATES[letter]
            x0, y0, x1, y1 = unit_box(c, r)
            canvas.box("capm", x0, y0, x1, y1)
            for x in column(x0 + 0.5, x1 - 0.5, 0.2, 1.0):
                for y in column(y0 + 0.5, y1 - 0.5, 0.2, 1.0):
                    if all(abs(x - u) > 0.7 or abs(y - v) > 0.7 for u, v in via4s):
                        canvas.square("via3", x, y, 0.2)
            plates += box(x0, y0, x1, y1)
            sheet = sheets.setdefault(bottom, db.Region())
            sheet += box(x0 - SHEET, y0 - SHEET, x1 + SHEET, y1 + SHEET)

            # Sheets and plates of C1 and C3 join along their rows only, so that every unit of either sees the
            # same edges of its own sheet and the same met4 bridges over it. The others join both ways.
            right, above = letter_at(c + 1, r), letter_at(c, r + 1)
            upwards = letter not in "AB"
            if right and PLATES[right][2] == bottom:
                sheet += box(x1, y0 - SHEET, x1 + PITCH - UNIT, y1 + SHEET)
            if upwards and above and PLATES[above][2] == bottom:
                sheet += box(x0 - SHEET, y1, x1 + SHEET, y1 + PITCH - UNIT)
            corner = letter_at(c + 1, r + 1)
            if upwards and right and above and corner and {PLATES[n][2] for n in (right, above, corner)} == {bottom}:
                sheet += box(x1, y1, x1 + PITCH - UNIT, y1 + PITCH - UNIT)
            if right == letter and letter in "ABFV":
                middle = (y0 + y1) / 2
                plates += box(x1, middle - BRIDGE / 2, x1 + PITCH - UNIT, middle + BRIDGE / 2)
            if above == letter and letter in "FV":
                middle = (x0 + x1) / 2
                plates += box(middle - BRIDGE / 2, y1, middle + BRIDGE / 2, y1 + PITCH - UNIT)

            # dummy top plate to its own sheet, outwards
            if letter == "D":
                outward = [(c == 0, (x0 - 0.55, y0 + 2, x0, y1 - 2)),
                           (c == len(UNITS[0]) - 1, (x1, y0 + 2, x1 + 0.55, y1 - 2)),
                           (r == 0, (x0 + 2, y0 - 0.55, x1 - 2, y0)),
                           (r == len(UNITS) - 1, (x0 + 2, y1, x1 - 2, y1 + 0.55))]
                for wanted, (u0, v0, u1, v1) in outward:
                    if wanted:
                        plates += box(u0, v0, u1, v1)
                        if u1 - u0 < 1:
                            x = u0 + 0.2 if u0 < x0 else u1 - 0.2
                            for y in column(v0, v1, 0.2, 0.6):
                                canvas.square("via3", x, y, 0.2)
                        else:
                            y = v0 + 0.2 if v0 < y0 else v1 - 0.2
                            for x in column(u0, u1, 0.2, 0.6):
                                canvas.square("via3", x, y, 0.2)
    plates.merge()
    canvas.region("met4", plates)
    for region in sheets.values():
        region.merge()
        canvas.region("met3", region)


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
    draw_array(canvas)
    array_right = len(UNITS[0]) * PITCH - (PITCH - UNIT)

    # track heights below the array
    top_y = {net: FIRST_TOP_TRACK - k * TOP_PITCH for k, net in enumerate(TOP_TRACKS)}
    first_bottom = top_y[TOP_TRACKS[-1]] - 1.5
    bottom_y = {net: first_bottom - k * BOTTOM_PITCH for k, net in enumerate(BOTTOM_TRACKS)}
    ring_top = bottom_y[BOTTOM_TRACKS[-1]] - ROW_GAP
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
                stacks.append((net, x, y))
            else:
                via1(canvas, x, y)
            vias.append((x, y))
            verticals.append((net, x, low, y + 0.16, PAD))

    # substrate ring up to the array's vss sheet
    rail = sections["n"][0] + RING_TAP / 2
    via1(canvas, rail, -0.45)
    canvas.square("via2", rail, -0.45, 0.2)
    canvas.square("met2", rail, -0.45, 0.6)
    verticals.append(("vss", rail, ring_top - 0.5, -0.29, RAIL))

    # bottom plates down to their tracks
    for net, x, heights in BOTTOM_DROPS:
        for y in heights:
            canvas.square("via2", x, y, 0.2)
            canvas.square("met2", x, y, 0.6)
            via1(canvas, x, y)
        via1(canvas, x, bottom_y[net])
        vias.append((x, bottom_y[net]))
        verticals.append((net, x, bottom_y[net] - 0.16, max(heights) + 0.16, PAD))

    for k, (x, y) in enumerate(vias):
        if any(abs(x - u) < 0.6 and abs(y - v) < 0.6 for u, v in vias[k + 1:]):
            sys.exit(f"two via1 crowd each other at ({x:.2f}, {y:.2f})")
    for k, (net, x, low, high, half) in enumerate(verticals):
        for other, u, bottom, top, reach in verticals[k + 1:]:
            if other != net and abs(u - x) < half + reach + 0.14 and bottom < high and low < top:
                sys.exit(f"{net} and {other} run too close at x = {x:.2f} and {u:.2f}")
        width = 0.115 if half == PAD else half
        canvas.box("met1", x - width, low, x + width, high)

    # top plates down to their tracks on met5
    landings = {}
    for net, c, rows in TOP_DROPS:
        x = drop_x(net, c)
        y = top_y[net]
        for r in rows:
            canvas.square("via4", x, r * PITCH + UNIT / 2, 0.8)
        canvas.square("via4", x, y, 0.8)
        canvas.box("met5", x - DROP5 / 2, y - DROP5 / 2, x + DROP5 / 2, max(rows) * PITCH + UNIT / 2 + DROP5 / 2)
        landings.setdefault(net, []).append(x)

    # plate tracks on met4 and met2, buses on met2
    for net, y in top_y.items():
        xs = landings[net] + [x for name, x, _ in stacks if name == net]
        canvas.box("met4", min(xs) - TOP_WIDTH / 2, y - TOP_WIDTH / 2, max(xs) + TOP_WIDTH / 2, y + TOP_WIDTH / 2)
    for net, y in {**bottom_y, **bus_y}.items():
        xs = [x for name, x, *_ in verticals if name == net]
        canvas.box("met2", min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15)

    # port and net labels
    for net, y in top_y.items():
        canvas.cell.shapes(canvas.index["met4.label"]).insert(db.DText(net, min(landings[net]), y))
    for net, y in {**bottom_y, **bus_y}.items():
        xs = [x for name, x, *_ in verticals if name == net]
        canvas.label("met2", net, (min(xs) + max(xs)) / 2, y)

    Path(gds).parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(gds)


if __name__ == "__main__":
    main(*sys.argv[1:3])
