# Beta-multiplier bias layout on sky130A, drawn with the op-amp core's primitives
import sys
from pathlib import Path

from opamp import (FIRST_TRACK, RES_HEAD, RING_MARGIN, RING_TAP, TRACK_PITCH, TRUNK_PITCH, Canvas, check_sizes,
                   column, draw_rows, place_rows, ring, via1)

# Device sizes in um. They must agree with ip/bias.spice, which the script checks before it draws.
DEVICES = {
    "xmp1": ("plvt", 4, 4), "xmp2": ("plvt", 4, 4),
    "xmn1": ("n", 4, 4), "xmn2a": ("n", 4, 4), "xmn2b": ("n", 4, 4), "xmn2c": ("n", 4, 4), "xmn2d": ("n", 4, 4),
    "xms1": ("plvt", 0.42, 20), "xms2": ("plvt", 0.42, 20), "xms3": ("plvt", 0.42, 20),
    "xms4": ("plvt", 0.42, 20), "xms5": ("nlvt", 2, 0.5), "xms6": ("nlvt", 0.42, 1),
    **{f"xmo{k}": ("n", 4, 4) for k in range(1, 11)},
}
RESISTORS = {f"xr{k}": ("reshighpo", 1, 30) for k in range(1, 7)}

# degeneration row from left to right, each segment's top and bottom nets
SEGMENTS = [
    ("dummy", "vss", "vss"),
    ("xr6", "vss", "nr5"), ("xr5", "nr4", "nr5"), ("xr4", "nr4", "nr3"),
    ("xr3", "nr2", "nr3"), ("xr2", "nr2", "nr1"), ("xr1", "ns", "nr1"),
    ("dummy", "vss", "vss"),
]
SEGMENT_PITCH = 1.6
SEGMENT_MARGIN = 1.0
SLOT_OFFSETS = (-0.18, 0.18)

TRUNKS = ["pb", "nb", "nsu1", "st", "ns"]
LOCAL = {"nsu2", "nsu3"}


def check_table(path):
    check_sizes({**DEVICES, **RESISTORS}, path)


def island(device, regions, gates, fingers=1):
    kind, width, length = DEVICES[device]
    return dict(kind=kind, width=width / fingers, length=length, regions=regions, gates=gates)


def dummy(model, rail):
    return dict(model, regions=[rail, rail], gates=[rail])


def rows():
    # pmos mirror, xmp1 and xmp2 in halves as ABBA, then the first start-up device
    # The 2 um halves fall in another model bin than the schematic's 4 um devices, and the extracted ibias
    # reads 0.43% higher at tt for that alone.
    mirror = island("xmp1", ["pb", "vdd", "nb", "vdd", "pb"], ["pb"] * 4, fingers=2)
    mirror_row = dict(kind="p", up={"vdd", "nb"}, islands=[
        dummy(mirror, "vdd"), mirror, dummy(mirror, "vdd"), island("xms1", ["vdd", "nsu1"], ["nb"]),
    ])

    # rest of the start-up chain, xms2 to xms4 in series
    startup_row = dict(kind="p", up={"nb", "nsu1"}, islands=[
        island("xms2", ["nsu1", "nsu2", "nsu3", "st"], ["nb"] * 3),
    ])

    # K = 4 core as BBABB, then the start-up sink and injector
    pair = island("xmn2a", ["pb", "ns", "pb"], ["nb", "nb"])
    core_row = dict(kind="n", up={"pb", "nb"}, islands=[
        dummy(pair, "vss"), pair, island("xmn1", ["nb", "vss"], ["nb"]), pair, dummy(pair, "vss"),
        island("xms5", ["vss", "st"], ["nb"]), island("xms6", ["nb", "pb"], ["st"]),
    ])

    # output mirror as ABBAABBAAB, ibias on A and ibias2 on B
    # Five copies on each output cannot share one centroid in a row, so the two centroids stay 0.2 of a
    # finger pitch apart.
    regions = ["ibias", "vss", "ibias2", "vss", "ibias", "vss", "ibias2", "vss", "ibias", "vss", "ibias2"]
    outputs = island("xmo1", regions, ["nb"] * 10)
    output_row = dict(kind="n", up={"nb"}, islands=[dummy(outputs, "vss"), outputs, dummy(outputs, "vss")])

    return [dict(row, stubs=[]) for row in (mirror_row, startup_row, core_row, output_row)]


def draw_segments(canvas, x0, y0):
    """Straight res_high_po segments from x0 with their bodies from y0 up, and each head as (net, x, y)."""
    heads = []
    _, width, length = RESISTORS["xr1"]
    for k, (_, top, bottom) in enumerate(SEGMENTS):
        left = x0 + k * SEGMENT_PITCH
        centre = left + width / 2
        canvas.box("poly", left, y0 - RES_HEAD, left + width, y0 + length + RES_HEAD)
        canvas.box("polyres", left, y0, left + width, y0 + length)
        for net, inner, outer in ((bottom, y0, y0 - 2.0), (top, y0 + length, y0 + length + 2.0)):
            for offset in SLOT_OFFSETS:
                canvas.box("licon", centre + offset - 0.095, inner, centre + offset + 0.095, outer)
            sign = 1 if outer > inner else -1
            canvas.box("li", left, inner - sign * 0.08, left + width, outer + sign * 0.08)
            for y in column(min(inner, outer), max(inner, outer), 0.17, 0.36):
                canvas.square("mcon", centre, y, 0.17)
            canvas.box("met1", left + 0.05, inner - sign * 0.055, left + width - 0.05, outer + sign * 0.05)
            heads.append((net, centre, (inner + outer) / 2))
    right, top = x0 + (len(SEGMENTS) - 1) * SEGMENT_PITCH + width, y0 + length
    for layer, margin in (("npc", 0.095), ("psdm", 0.11), ("rpm", 0.2)):
        canvas.box(layer, x0 - margin, y0 - RES_HEAD - margin, right + margin, top + RES_HEAD + margin)
    return heads


def main(gds="build/layout/bias.gds", schematic="ip/bias.spice"):
    check_table(schematic)
    canvas = Canvas("bias")
    layout_rows = rows()
    rings = place_rows(layout_rows)

    # devices and guard rings
    right = draw_rows(canvas, layout_rows, rings)

    # met1 stubs to one met2 track a net on each side of a row
    tracks = {}
    for row in layout_rows:
        for sign, nets in ((1, row["nets_up"]), (-1, row["nets_down"])):
            edge = row["y"] + row["height"] if sign > 0 else row["y"]
            for k, net in enumerate(nets):
                if net in LOCAL:
                    for stub, x, low, high in row["stubs"]:
                        if stub == net:
                            canvas.box("met1", x - 0.14, low, x + 0.14, high)
                            canvas.label("met1", net, x, (low + high) / 2)
                    continue
                y = edge + sign * (FIRST_TRACK + k * TRACK_PITCH)
                xs = []
                for stub, x, low, high in row["stubs"]:
                    if stub == net:
                        canvas.box("met1", x - 0.115, low if sign > 0 else high, x + 0.115, y)
                        via1(canvas, x, y)
                        xs.append(x)
                tracks.setdefault(net, []).append([y, min(xs), max(xs)])

    # tracks to the rails on the left and the trunks on the right
    trunk_x = {net: right + 1.0 + k * TRUNK_PITCH for k, net in enumerate(TRUNKS)}
    for net, spans in tracks.items():
        for span in spans:
            if net in ("vdd", "vss"):
                span[1] = RING_TAP / 2
                via1(canvas, span[1], span[0])
            if net in trunk_x:
                span[2] = trunk_x[net]
                via1(canvas, span[2], span[0])

    # degeneration row in its own ring right of the trunks
    _, width, length = RESISTORS["xr1"]
    ring_left = trunk_x[TRUNKS[-1]] + 1.5
    segments_left = ring_left + RING_TAP + RING_MARGIN + SEGMENT_MARGIN
    segments_bottom = rings["n"][0] + RING_TAP + RING_MARGIN + SEGMENT_MARGIN + RES_HEAD
    heads = draw_segments(canvas, segments_left, segments_bottom)
    segments_right = segments_left + (len(SEGMENTS) - 1) * SEGMENT_PITCH + width
    ring_right = segments_right + SEGMENT_MARGIN + RING_MARGIN + RING_TAP
    ring_top = max(rings["p"][1], segments_bottom + length + RES_HEAD + SEGMENT_MARGIN + RING_MARGIN + RING_TAP)
    ring(canvas, "n", ring_left, rings["n"][0], ring_right, ring_top, [])

    # head straps, the dummies' heads to the ring on both sides
    for end in (0, 1):
        for (net, x, y), (following, x_next, _) in zip(heads[end::2], heads[end + 2::2]):
            if net == following:
                canvas.box("met1", x - 0.45, y - 1.0, x_next + 0.45, y + 1.0)
                if net != "vss":
                    canvas.label("met1", net, (x + x_next) / 2, y)
    for _, x, y in heads[:2]:
        canvas.box("met1", ring_left + 0.02, y - 1.0, x + 0.45, y + 1.0)
    for _, x, y in heads[-2:]:
        canvas.box("li", x - 0.5, y - 1.0, ring_right - RING_TAP + 0.1, y + 1.0)

    # ns to the top of xr1, and vss joined to the degeneration ring
    _, x, y = next(head for head in heads if head[0] == "ns")
    via1(canvas, x, y)
    via1(canvas, trunk_x["ns"], y)
    tracks["ns"].append([y, trunk_x["ns"], x])
    lowest = min(tracks["vss"])
    lowest[2] = ring_left + RING_TAP / 2
    via1(canvas, lowest[2], lowest[0])

    for net, spans in tracks.items():
        for y, x0, x1 in spans:
            canvas.box("met2", x0 - 0.2, y - 0.15, x1 + 0.2, y + 0.15)
    for net, x in trunk_x.items():
        ys = [span[0] for span in tracks[net]]
        canvas.box("met1", x - 0.16, min(ys) - 0.16, x + 0.16, max(ys) + 0.16)

    # labels, the rails' are on the rings
    for net, spans in tracks.items():
        if net in ("vdd", "vss"):
            continue
        y, x0, x1 = spans[0]
        if net in trunk_x:
            canvas.label("met1", net, trunk_x[net], y)
        else:
            canvas.label("met2", net, (x0 + x1) / 2, y)

    Path(gds).parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(gds)


if __name__ == "__main__":
    main(*sys.argv[1:3])
