# Op-amp core layout on sky130A, drawn with plain klayout.db shapes
import math
import re
import sys
from pathlib import Path

import klayout.db as db

# Device sizes in um. They must agree with ip/opamp.spice, which the script checks before it draws.
DEVICES = {
    # name      type    W      L    drain      gate       source
    "xmpb":   ("plvt", 24,    2,   "ibias",   "ibias",   "vdd"),
    "xmpn":   ("plvt", 12,    2,   "nbias",   "pbias_f", "vdd"),
    "xmnb":   ("n",    1,     4,   "nbias",   "nbias",   "vss"),
    "xmtail": ("plvt", 182.4, 2,   "tail",    "pbias_f", "vdd"),
    "xm1a":   ("p",    20,    6,   "n1",      "inp",     "tail"),
    "xm2a":   ("p",    20,    6,   "nm",      "inn",     "tail"),
    "xm2b":   ("p",    20,    6,   "nm",      "inn",     "tail"),
    "xm1b":   ("p",    20,    6,   "n1",      "inp",     "tail"),
    "xm3":    ("nlvt", 24,    8,   "nm",      "nm",      "vss"),
    "xm4":    ("nlvt", 24,    8,   "n1",      "nm",      "vss"),
    "xm5":    ("nlvt", 19,    8,   "n2d",     "n1",      "vss"),
    "xm6":    ("plvt", 5,     4,   "n2d",     "n2d",     "vdd"),
    "xm7":    ("plvt", 5,     4,   "n2",      "n2d",     "vdd"),
    "xm8":    ("n",    4.66,  4,   "n2",      "nbias_f", "vss"),
    "xm9":    ("nlvt", 20,    0.5, "out",     "n2",      "vss"),
    "xm10":   ("plvt", 164,   2,   "out",     "pg",      "vdd"),
    "xcf1":   ("n",    10,    12,  "vss",     "nbias_f", "vss"),
    "xcf2":   ("n",    10,    12,  "vss",     "nbias_f", "vss"),
    "xcf3":   ("n",    10,    12,  "vss",     "nbias_f", "vss"),
    "xcf4":   ("n",    10,    12,  "vss",     "nbias_f", "vss"),
    "xmpor":  ("plvt", 1.2,   2,   "por",     "pbias_f", "vdd"),
    "xpor1p": ("p",    1,     0.5, "porb",    "por",     "vdd"),
    "xpor1n": ("n",    1,     0.5, "porb",    "por",     "vss"),
    "xpor2p": ("p",    1,     0.5, "bypass",  "porb",    "vdd"),
    "xpor2n": ("n",    1,     0.5, "bypass",  "porb",    "vss"),
    "xsp":    ("plvt", 3,     0.5, "ibias",   "bypass",  "pbias_f"),
    "xsq":    ("plvt", 3,     0.5, "ibias",   "bypass",  "pg"),
}

# MIM capacitors: W, L, top plate, bottom plate, column (0 is left of the rings), and the rows beside which
# the top and bottom plates' leads run. A capacitor's name in place of a row joins the bottom plate to its sheet.
CAPS = {
    "xcp":   (44.7, 44.7, "pbias_f", "vdd", 0, 0, 0),
    "xcpor": (38.7, 38.7, "por",     "vss", 0, 4, 4),
    "xcq":   (50,   50,   "pg",      "n2",  1, 1, 1),
    "xcc2":  (50,   50,   "n2",      "out", 1, 4, 4),
    "xcc1":  (89.4, 89.4, "n1",      "out", 2, 2, "xcc2"),
}

# xcc1's lead reaches its trunk between xcq and xcc2, level with this row's middle
CORRIDOR_ROW = 2

# res_high_po resistors, W, L and their two ends, each folded into a U of two legs, the first nearest the trunks
RESISTORS = {
    "xrq1": (0.35, 200, "ibias", "pq1"),
    "xrq2": (0.35, 200, "pq1", "pg"),
    "xrp1": (0.35, 200, "ibias", "pf1"),
    "xrp2": (0.35, 200, "pf1", "pbias_f"),
    "xrf1": (0.35, 200, "nbias", "nbias_f"),
}

# Rows from top to bottom. A chain shares diffusion wherever its nets allow, "xm3/2" is half of xm3's
# fingers, and the nets in "up" leave the row upwards. Stage 3 ends its rows on the right, nearest xcq and xrq.
ROWS = [
    dict(kind="p", finger=12.5, up={"vdd", "n2d", "por", "bypass", "ibias"}, dummies=False,
         chains=[["xm6", "xm7"], ["xpor1p", "xpor2p"], ["xsp", "xsq"], ["xm10"]]),
    dict(kind="p", finger=12.5, up={"ibias", "nbias", "por"}, dummies=False,
         chains=[["xmpb"], ["xmpn"], ["xmpor"], ["xmtail"]]),
    dict(kind="p", finger=10, up={"tail", "vdd"}, dummies=True,
         chains=[["xm1a", "xm2a", "xm2b", "xm1b"]]),
    dict(kind="n", finger=12, up={"n1", "nm"}, dummies=True,
         chains=[["xm3/2", "xm4/2", "xm4/2", "xm3/2"]]),
    dict(kind="n", finger=10, up={"n1", "n2d", "n2", "nbias", "por"}, dummies=False,
         chains=[["xmnb"], ["xm8"], ["xm5"], ["xpor1n", "xpor2n"], ["xm9"]]),
    dict(kind="n", finger=10, up={"nbias_f"}, dummies=False,
         chains=[["xcf1", "xcf2", "xcf3", "xcf4"]]),
]

# vertical met1 wires right of the rows, inner first
TRUNKS = ["tail", "nm", "n1", "n2d", "n2", "out", "pg", "bypass", "porb", "por", "nbias", "nbias_f", "ibias",
          "pbias_f"]
RAILS = {"p": "vdd", "n": "vss"}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
    "met1.label": (68, 5), "met2.label": (69, 5),
}

# Contacts sit 0.12 um from the gate, more than the 0.055 um rule, so that met1 via pads clear the
# gate stubs beside them on the 0.5 um driver.
CONTACT_GAP = 0.12
REGION = 0.17 + 2 * CONTACT_GAP
HEAD = 0.55
FIRST_TRACK = 1.0
TRACK_PITCH = 0.7
TRUNK_PITCH = 0.8
ISLAND_GAP = 1.0
RING_TAP = 0.41
RING_MARGIN = 0.6
LEG_PITCH = 0.83
RES_HEAD = 2.08
FOOT_PITCH = 0.5
SHEET = 0.5
CORRIDOR = 4.0
COLUMN_GAP = 3.0
LEAD_PITCH = 1.2
LEAD_WIDTH = 0.8


def schematic_sizes(path):
    """Each device's kind, W and L in a schematic."""
    netlist = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"(x\w+)\s.*sky130_fd_pr__(\w+)\s+w=([\d.]+)\s+l=([\d.]+)", line)
        if match:
            kind = match.group(2).replace("fet_01v8", "").replace("_", "")
            netlist[match.group(1)] = (kind, float(match.group(3)), float(match.group(4)))
    return netlist


def check_sizes(table, path):
    """Stop before drawing if a script's size table differs from the schematic."""
    netlist = schematic_sizes(path)
    stale = [f"{name} {table.get(name)} against {size}" for name, size in netlist.items() if table.get(name) != size]
    stale += [f"{name} is not in {path}" for name in table if name not in netlist]
    if stale:
        sys.exit("size table differs from the schematic: " + "; ".join(stale))


def check_table(path):
    table = {name: device[:3] for name, device in DEVICES.items()}
    table.update({name: ("capmimm31", cap[0], cap[1]) for name, cap in CAPS.items()})
    table.update({name: ("reshighpo", res[0], res[1]) for name, res in RESISTORS.items()})
    check_sizes(table, path)


def snap(value):
    return round(value * 200) / 200


def column(lo, hi, size, pitch):
    count = max(1, int((hi - lo - size) / pitch + 1e-9) + 1)
    start = (lo + hi) / 2 - (count - 1) * pitch / 2
    return [start + k * pitch for k in range(count)]


class Canvas:
    def __init__(self, top):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(top)
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def region(self, layer, region):
        self.cell.shapes(self.index[layer]).insert(region)

    def label(self, metal, text, x, y):
        self.cell.shapes(self.index[metal + ".label"]).insert(db.DText(text, snap(x), snap(y)))


# fingers and islands

def fingers_of(name, finger_max, even):
    width = DEVICES[name][1]
    count = max(1, math.ceil(width / finger_max - 1e-9))
    while (even and count % 2) or abs(width / count * 200 - round(width / count * 200)) > 1e-6:
        count += 1
    return count


def build_islands(row):
    """Turn a row's chains into islands of diffusion, each a list of region nets with gates between."""
    islands = []
    for chain in row["chains"]:
        parts = []
        for entry in chain:
            name, _, half = entry.partition("/")
            count = fingers_of(name, row["finger"], bool(half))
            parts.append((name, count // 2 if half else count, DEVICES[name][1] / count))
        island = None
        for k, (name, count, width) in enumerate(parts):
            kind, _, length, drain, gate, source = DEVICES[name]
            starts = [source, drain]
            if island:
                starts.sort(key=lambda net: net != island["regions"][-1])
            elif k + 1 < len(parts) and count % 2:
                following = DEVICES[parts[k + 1][0]]
                starts.sort(key=lambda net: net in (following[3], following[5]))
            first = starts[0]
            other = drain if first == source else source
            if not island or island["regions"][-1] != first or island["width"] != width:
                island = dict(kind=kind, width=width, length=length, regions=[first], gates=[])
                islands.append(island)
            assert island["length"] == length and island["kind"] == kind, name
            for finger in range(count):
                island["gates"].append(gate)
                island["regions"].append(other if finger % 2 == 0 else first)

    # Dummies get their own diffusion, so that gate, source and drain all sit on the rail.
    if row["dummies"]:
        rail = RAILS[row["kind"]]
        for model, position in ((islands[0], 0), (islands[-1], len(islands) + 1)):
            islands.insert(position, dict(model, regions=[rail, rail], gates=[rail]))
    return islands


def side_nets(row, upwards):
    nets = []
    for island in row["islands"]:
        for net in island["regions"] + island["gates"]:
            if (net in row["up"]) == upwards and net not in nets:
                nets.append(net)
    return nets


def place_rows(rows):
    """Stack the rows from the bottom with room for their tracks, and return each guard ring's extent and straps."""
    rings = {}
    y = 0.0
    below = None
    for row in reversed(rows):
        row["height"] = max(island["width"] for island in row["islands"])
        row["nets_up"], row["nets_down"] = side_nets(row, True), side_nets(row, False)
        down = max(1, len(row["nets_down"]))
        if below is None or below["kind"] != row["kind"]:
            if below is not None:
                y = below["ring_top"] + 1.0
            rings[row["kind"]] = [y, None, []]
            y += RING_TAP + RING_MARGIN + (down - 1) * TRACK_PITCH + FIRST_TRACK
        else:
            y += 2 * FIRST_TRACK + (max(1, len(below["nets_up"])) + down - 1) * TRACK_PITCH
            rings[row["kind"]][2].append((below["y"] + below["height"] + y) / 2)
        row["y"] = y
        y += row["height"]
        row["ring_top"] = y + FIRST_TRACK + (max(1, len(row["nets_up"])) - 1) * TRACK_PITCH + RING_MARGIN + RING_TAP
        rings[row["kind"]][1] = row["ring_top"]
        below = row
    return rings


# shapes

def draw_rows(canvas, rows, rings):
    """Each row's islands left to right, and the guard rings round them; returns the rings' right edge."""
    for row in rows:
        x = RING_TAP + RING_MARGIN + 0.5
        for island in row["islands"]:
            x = draw_island(canvas, island, x, row["y"], row["up"], row["stubs"]) + ISLAND_GAP
        row["right"] = x - ISLAND_GAP
    right = max(row["right"] for row in rows) + 0.5 + RING_MARGIN + RING_TAP
    for kind, (bottom, top, straps) in rings.items():
        ring(canvas, kind, 0, bottom, right, top, straps)
    return right


def draw_island(canvas, island, x0, y0, up, stubs):
    width, length = island["width"], island["length"]
    top = y0 + width
    x = x0
    heads = set()
    for k, net in enumerate(island["regions"]):
        centre = x + REGION / 2
        cuts = column(y0 + 0.1, top - 0.1, 0.17, 0.34)
        for y in cuts:
            canvas.square("licon", centre, y, 0.17)
        low, high = cuts[0] - 0.165, cuts[-1] + 0.165
        canvas.box("li", centre - 0.085, low, centre + 0.085, high)
        for y in column(low + 0.06, high - 0.06, 0.17, 0.36):
            canvas.square("mcon", centre, y, 0.17)
        stubs.append((net, centre, low, high))
        x += REGION
        if k == len(island["gates"]):
            break

        # gate with its contact head above or below the diffusion
        gate = island["gates"][k]
        centre = x + length / 2
        sign = 1 if gate in up else -1
        edge = top if sign > 0 else y0
        canvas.box("poly", x, y0 - 0.13 if sign > 0 else top + 0.13, x + length, edge + sign * HEAD)
        cut = edge + sign * 0.385
        canvas.square("licon", centre, cut, 0.17)
        canvas.square("mcon", centre, cut, 0.17)
        canvas.box("li", centre - 0.105, cut - 0.165, centre + 0.105, cut + 0.165)
        heads.add(cut)
        stubs.append((gate, centre, cut - 0.145, cut + 0.145))
        x += length

    canvas.box("diff", x0, y0, x, top)
    for cut in heads:
        canvas.box("npc", x0, cut - 0.185, x, cut + 0.185)
    implant = "psdm" if island["kind"].startswith("p") else "nsdm"
    canvas.box(implant, x0 - 0.125, y0 - 0.125, x + 0.125, top + 0.125)
    if island["kind"].endswith("lvt"):
        canvas.box("lvtn", x0 - 0.18, y0 - 0.18 - HEAD, x + 0.18, top + 0.18 + HEAD)
    return x


def via1(canvas, x, y):
    canvas.square("via", x, y, 0.15)
    canvas.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def cut_array(canvas, cut, x0, y0, x1, y1, pitch):
    for x in column(x0, x1, 0.2, pitch):
        for y in column(y0, y1, 0.2, pitch):
            canvas.square(cut, x, y, 0.2)


def ring(canvas, kind, x0, y0, x1, y1, straps):
    """Tap ring on li, strapped across between rows for latch-up, with its rail on met1 down the left side."""
    outer = db.Region(db.Box(*(round(value * 1000) for value in (x0, y0, x1, y1))))
    taps = outer - outer.sized(-round(RING_TAP * 1000))
    for y in straps:
        taps += db.Region(db.Box(*(round(value * 1000) for value in (x0, y - RING_TAP / 2, x1, y + RING_TAP / 2))))
    taps.merge()
    canvas.region("tap", taps)
    canvas.region("nsdm" if kind == "p" else "psdm", taps.sized(125))
    canvas.region("li", taps.sized(-80))
    middle = RING_TAP / 2
    for y in (y0 + middle, y1 - middle):
        for x in column(x0 + middle - 0.085, x1 - middle + 0.085, 0.17, 0.5):
            canvas.square("licon", x, y, 0.17)
    for y in straps:
        for x in column(x0 + RING_TAP + 0.2, x1 - RING_TAP - 0.2, 0.17, 0.5):
            canvas.square("licon", x, y, 0.17)
    for x in (x0 + middle, x1 - middle):
        for y in column(y0 + RING_TAP + 0.2, y1 - RING_TAP - 0.2, 0.17, 0.5):
            canvas.square("licon", x, y, 0.17)
    canvas.box("met1", x0 + 0.02, y0, x0 + RING_TAP - 0.02, y1)
    for y in column(y0 + 0.1, y1 - 0.1, 0.17, 0.5):
        canvas.square("mcon", x0 + middle, y, 0.17)
    canvas.label("met1", RAILS[kind], x0 + middle, (y0 + y1) / 2)
    if kind == "p":
        canvas.box("nwell", x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)


def draw_resistors(canvas, x0, y0):
    """U folds left to right from x0 with their bodies from y0 up, and each leg's foot as (net, x)."""
    feet = []
    x = x0
    for width, length, *ends in RESISTORS.values():
        # Magic counts the bend's two corner squares as half a square each, so each leg is shortened to
        # give exactly the schematic's length.
        leg = (length - LEG_PITCH + 2 * width) / 2
        for k, net in enumerate(ends):
            left = x + k * LEG_PITCH
            canvas.box("poly", left, y0 - RES_HEAD, left + width, y0 + leg)
            canvas.box("polyres", left, y0, left + width, y0 + leg)
            canvas.box("licon", left + 0.08, y0 - 2.0, left + width - 0.08, y0)
            canvas.box("li", left, y0 - RES_HEAD, left + width, y0 + 0.08)
            for y in column(y0 - 2.0, y0, 0.17, 0.36):
                canvas.square("mcon", left + width / 2, y, 0.17)
            canvas.box("met1", left + 0.05, y0 - 2.05, left + width - 0.05, y0 + 0.055)
            feet.append((net, left + width / 2))
        canvas.box("poly", x, y0 + leg - width, x + LEG_PITCH + width, y0 + leg)
        canvas.box("polyres", x + width, y0 + leg - width, x + LEG_PITCH, y0 + leg)
        x += 2 * LEG_PITCH
    right, top = x - LEG_PITCH + width, y0 + leg
    for layer, margin in (("npc", 0.095), ("psdm", 0.11), ("rpm", 0.2)):
        canvas.box(layer, x0 - margin, y0 - RES_HEAD - margin, right + margin, top + margin)
    return right, feet


def drop(canvas, x, y, layer):
    """Vias from a lead on met3 or met4 down to a met1 trunk or rail."""
    if layer == "met4":
        canvas.square("via3", x, y, 0.2)
        canvas.square("met3", x, y, 0.6)
    canvas.square("via2", x, y, 0.2)
    canvas.square("met2", x, y, 0.6)
    via1(canvas, x, y)


def draw_capacitors(canvas, rows, trunk_x, tracks, res_right):
    """MIM capacitors in columns, with met4 and met3 leads level with the middles of rows, where no met2 lies."""
    def middle(row):
        return rows[row]["y"] + rows[row]["height"] / 2

    # lead heights, spread about their rows' middles
    beside = {}
    for name, (*_, top_row, bottom_row) in CAPS.items():
        for end, row in (("top", top_row), ("bottom", bottom_row)):
            if isinstance(row, int):
                beside.setdefault(row, []).append((name, end))
    lead_y = {}
    for row, ends in beside.items():
        for k, end in enumerate(ends):
            lead_y[end] = middle(row) + (k - (len(ends) - 1) / 2) * LEAD_PITCH

    # plates, the first of a column above the corridor and the second below it
    corridor = middle(CORRIDOR_ROW)
    plates = {}
    x = res_right + COLUMN_GAP
    for column in sorted({cap[4] for cap in CAPS.values()}):
        names = [name for name, cap in CAPS.items() if cap[4] == column]
        for k, name in enumerate(names):
            width, length = CAPS[name][:2]
            if len(names) == 1:
                bottom = corridor - length / 2
            else:
                bottom = corridor + CORRIDOR / 2 if k == 0 else corridor - CORRIDOR / 2 - length
            left = -COLUMN_GAP - width if column == 0 else x
            plates[name] = (left, bottom, left + width, bottom + length)
        if column:
            x += max(CAPS[name][0] for name in names) + COLUMN_GAP

    for name, (x0, y0, x1, y1) in plates.items():
        canvas.box("capm", x0, y0, x1, y1)
        canvas.box("met4", x0, y0, x1, y1)
        cut_array(canvas, "via3", x0 + 0.5, y0 + 0.5, x1 - 0.5, y1 - 0.5, 1.0)
        canvas.box("met3", x0 - SHEET, y0 - SHEET, x1 + SHEET, y1 + SHEET)
        shared = CAPS[name][6]
        if isinstance(shared, str):
            other = plates[shared]
            canvas.box("met3", other[2], max(y0, other[1]) - SHEET, x0, min(y1, other[3]) + SHEET)

    # leads to the trunks, or to the rail on a ring's left side
    for (name, end), y in lead_y.items():
        x0, y0, x1, y1 = plates[name]
        net, layer = (CAPS[name][2], "met4") if end == "top" else (CAPS[name][3], "met3")
        assert y0 + 1 < y < y1 - 1, f"the {net} lead misses {name}"
        landing = trunk_x.get(net, RING_TAP / 2)
        overlap = 1.0 if end == "top" else 0
        if CAPS[name][4] == 0:
            span = (x1 - overlap, landing + 0.3)
        else:
            span = (landing - 0.3, x0 + overlap)
        for other, (u0, v0, u1, v1) in plates.items():
            if other != name and span[0] < u1 and u0 < span[1]:
                assert not v0 - 1.5 < y < v1 + 1.5, f"the {net} lead crosses {other}"
        canvas.box(layer, span[0], y - LEAD_WIDTH / 2, span[1], y + LEAD_WIDTH / 2)
        drop(canvas, landing, y, layer)
        tracks[net].append((y, landing, landing))


def main(gds="build/layout/opamp.gds", schematic="ip/opamp.spice"):
    check_table(schematic)
    canvas = Canvas("opamp")
    rows = [dict(row, islands=build_islands(row), stubs=[]) for row in ROWS]
    rings = place_rows(rows)

    right = draw_rows(canvas, rows, rings)

    # met1 stubs from the devices to one met2 track a net on each side of a row
    tracks = {}
    for row in rows:
        for sign, nets in ((1, row["nets_up"]), (-1, row["nets_down"])):
            edge = row["y"] + row["height"] if sign > 0 else row["y"]
            for k, net in enumerate(nets):
                y = edge + sign * (FIRST_TRACK + k * TRACK_PITCH)
                xs = []
                for stub, x, low, high in row["stubs"]:
                    if stub == net:
                        canvas.box("met1", x - 0.115, low if sign > 0 else high, x + 0.115, y)
                        via1(canvas, x, y)
                        xs.append(x)
                tracks.setdefault(net, []).append((y, min(xs), max(xs)))

    trunk_x = {net: right + 1.0 + k * TRUNK_PITCH for k, net in enumerate(TRUNKS)}
    for net, spans in tracks.items():
        for y, x0, x1 in spans:
            if net in RAILS.values():
                x0 = RING_TAP / 2
                via1(canvas, x0, y)
            if net in trunk_x:
                x1 = trunk_x[net]
                via1(canvas, x1, y)
            canvas.box("met2", x0 - 0.2, y - 0.15, x1 + 0.2, y + 0.15)

    # res_high_po resistors right of the trunks
    # Their feet hang below the rows, where each end's met2 runs to its trunk under every track.
    foot_y = rings["n"][0] - 2.0
    res_right, feet = draw_resistors(canvas, trunk_x[TRUNKS[-1]] + 1.5, foot_y)
    level = foot_y - 0.25
    for (net, x), (following, x_next) in zip(feet, feet[1:] + [(None, None)]):
        if net == following:
            canvas.box("met1", x - 0.125, foot_y - 2.05, x_next + 0.125, foot_y + 0.055)
            canvas.label("met1", net, (x + x_next) / 2, foot_y - 1.0)
        elif net in trunk_x:
            canvas.box("met1", x - 0.125, level, x + 0.125, foot_y - 2.0)
            via1(canvas, x, level)
            via1(canvas, trunk_x[net], level)
            canvas.box("met2", trunk_x[net] - 0.2, level - 0.15, x + 0.2, level + 0.15)
            tracks[net].append((level, trunk_x[net], trunk_x[net]))
            level -= FOOT_PITCH

    draw_capacitors(canvas, rows, trunk_x, tracks, res_right)

    for net, x in trunk_x.items():
        ys = [y for y, _, _ in tracks[net]]
        canvas.box("met1", x - 0.16, min(ys) - 0.16, x + 0.16, max(ys) + 0.16)

    # net labels, the rails' are on the rings
    for net in tracks:
        if net in RAILS.values():
            continue
        y, x0, x1 = tracks[net][0]
        if net in trunk_x:
            canvas.label("met1", net, trunk_x[net], y)
        else:
            canvas.label("met2", net, (x0 + x1) / 2, y)

    Path(gds).parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(gds)


if __name__ == "__main__":
    main(*sys.argv[1:3])
