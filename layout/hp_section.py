#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# hp_section.py       Highpass section and unit OTA, drawn
# ------------------------------------------------------------------------------
"""Draw the unit OTA and the highpass section and write their GDS files."""

import argparse
import math
import os
import sys

import gdstk

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# ---- layers
POLY   = (5, 0)
CONT   = (6, 0)
M1     = (8, 0)
V1     = (19, 0)
M2     = (10, 0)
V2     = (29, 0)
M3     = (30, 0)
V3     = (49, 0)
M4     = (50, 0)
V4     = (66, 0)
M5     = (67, 0)
TV1    = (125, 0)
TM1    = (126, 0)
NWELL  = (31, 0)
TGO    = (44, 0)
PIN    = 2
LABEL  = 25

# ---- unit OTA, rows from the bottom
# MOS rows are (type, w, l, net, gate, net, well); the two source/drain nets
# go to the left or right end of the device as their tracks fall.
OTA_ROWS = [
    ("ptap", "vss"),
    ("n", 1,   30,  "vcn",    "vcn",    "vss"),
    ("n", 1,   30,  "vcp",    "vcn",    "vss"),
    ("n", 6,   40,  "dp",     "dp",     "vss"),
    ("n", 3,   40,  "sp",     "dp",     "vss"),
    ("n", 4,   2,   "out",    "vcn",    "sp"),
    ("n", 4,   2,   "g7",     "vcn",    "sm"),
    ("n", 3,   40,  "sm",     "dm",     "vss"),
    ("n", 6,   40,  "dm",     "dm",     "vss"),
    ("ptap", "vss"),
    ("ntap", "tail"),
    ("p", 1,   18,  "jp",     "inp",    "tail",   "tail"),
    ("p", 1,   18,  "dp",     "inp",    "jp",     "tail"),
    ("p", 1,   18,  "jm",     "inm",    "tail",   "tail"),
    ("p", 1,   18,  "dm",     "inm",    "jm",     "tail"),
    ("p", 1,   20,  "tail",   "vbias",  "avdd",   "avdd"),
    ("p", 1,   20,  "td",     "g7",     "avdd",   "avdd"),
    ("p", 2,   2,   "g7",     "vcp",    "td",     "avdd"),
    ("p", 2,   2,   "out",    "vcp",    "to",     "avdd"),
    ("p", 1,   20,  "to",     "g7",     "avdd",   "avdd"),
    ("p", 1,   40,  "vcn",    "vbias",  "avdd",   "avdd"),
    ("p", 1,   30,  "cj",     "vcp",    "avdd",   "avdd"),
    ("p", 1,   30,  "vcp",    "vcp",    "cj",     "avdd"),
    ("ntap", "avdd"),
]
# Each short cascode sits on its gate track, between its drain and source tracks.
OTA_TRACKS = ["avdd", "vbias", "cj", "tail", "inp", "jp", "jm", "inm", "td", "to", "vcp", "g7", "out",
              "vcn", "sp", "sm", "dp", "dm", "vss"]
OTA_PORTS  = ["inp", "inm", "out", "vbias", "avdd", "vss"]

# ---- switches and their inverters
SWITCH_ROWS = [
    ("ptap", "vss"),
    ("n", 0.5, 0.5, "yrelb",  "yrel",   "vss"),
    ("n", 0.5, 0.5, "y",      "yrelb",  "hp"),
    ("n", 0.5, 0.5, "hprelb", "hprel",  "vss"),
    ("n", 0.5, 0.5, "hp",     "hprelb", "inn"),
    ("p", 0.5, 0.5, "yrelb",  "yrel",   "avdd",   "avdd"),
    ("p", 0.5, 0.5, "y",      "yrel",   "hp",     "avdd"),
    ("p", 0.5, 0.5, "hprelb", "hprel",  "avdd",   "avdd"),
    ("p", 0.5, 0.5, "hp",     "hprel",  "inn",    "avdd"),
    ("ntap", "avdd"),
]
SWITCH_TRACKS = ["y", "yrelb", "yrel", "hp", "avdd", "vss", "hprel", "hprelb", "inn"]
SWITCH_PORTS  = ["y", "yrel", "hp", "avdd", "vss", "hprel", "inn"]

# ---- section floorplan
ROWS, COLUMNS = 3, 9                  # dummy columns at both ends
NB            = (1, 4)
COLUMN_PITCH  = 44.0
R_SEGMENTS    = 89
R_LENGTH      = 190.0                 # 89 x 190u = 10 x 1691u
R_PITCH       = 1.8
C_UNIT        = 57.7                  # all ten, C and Cy
C_PITCH       = 61.9                  # 3u between bottom plates
SECTION_PORTS = ["inp", "inn", "hp", "vbias_a", "vbias_b", "yrel", "hprel", "avdd", "vss"]


def grid(value):
    """Nearest point of the 5 nm drawing grid."""
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = grid(x0), grid(y0), grid(x1), grid(y1)
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y, port=True):
    """Text and a small pin box on a metal, at a point on its wire."""
    datatype = PIN if port else LABEL
    if port:
        rect(cell, (layer[0], PIN), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=datatype))


def via(cell, x, y, lower, upper):
    """A stack of square vias from metal `lower` to `upper` (1 is Metal1, 6 TopMetal1)."""
    for level in range(lower, upper):
        cut, half = CUTS[level]
        rect(cell, cut, x - half, y - half, x + half, y + half)
        for metal in (METALS[level], METALS[level + 1]):
            half_x, half_y = PADS[metal]
            rect(cell, metal, x - half_x, y - half_y, x + half_x, y + half_y)


METALS = {1: M1, 2: M2, 3: M3, 4: M4, 5: M5, 6: TM1}
CUTS   = {1: (V1, 0.095), 2: (V2, 0.095), 3: (V3, 0.095), 4: (V4, 0.095), 5: (TV1, 0.21)}
PADS   = {M1: (0.18, 0.18), M2: (0.15, 0.2), M3: (0.2, 0.2), M4: (0.2, 0.2), M5: (0.35, 0.35), TM1: (0.85, 0.85)}


class Kit:
    """The kit's PCells, one generation for each distinct device."""

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.cells = {}

    def device(self, name, **params):
        values = {k: v if isinstance(v, str) else f"{v:g}u" for k, v in params.items()}
        key = name + "".join(f"_{k}{v}" for k, v in sorted(values.items())).replace(".", "p").replace("u", "")
        if key not in self.cells:
            pcell = self.layout.create_cell(name, "SG13_dev", values)
            cell = gdstk.Cell(key)
            dbu = self.layout.dbu
            for index in self.layout.layer_indexes():
                info = self.layout.get_info(index)
                shapes = pcell.begin_shapes_rec(index)
                while not shapes.at_end():
                    shape = shapes.shape()
                    if shape.is_box() or shape.is_polygon() or shape.is_path():
                        polygon = shape.polygon.transformed(shapes.trans())
                        points = [(p.x * dbu, p.y * dbu) for p in polygon.each_point_hull()]
                        cell.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
                    shapes.next()
            self.cells[key] = cell
        return self.cells[key]


def column(kit, name, rows, tracks, ports, pitch=0.8):
    """A stack of MOS rows and taps under vertical Metal2 tracks, one a net.

    Source and drain reach their tracks on Metal1 at mid-height, and the gate
    through a contact at its track above the channel."""
    cell = gdstk.Cell(name)
    track = {net: 1.0 + i * pitch for i, net in enumerate(tracks)}
    x_lo = min(0.0, min(track.values()) - 1.0)
    x_hi = max([max(track.values()) + 1.0] + [row[2] + 0.68 for row in rows if row[0] in ("n", "p") and row[2] > 5])
    reach = {}
    wells = []
    y, previous = 0.0, None

    def touch(net, ypos):
        low, high = reach.get(net, (ypos, ypos))
        reach[net] = (min(low, ypos), max(high, ypos))

    for row in rows:
        kind = row[0]
        region = "sub" if kind in ("n", "ptap") else row[-1] if kind == "p" else row[1]
        if previous is not None:
            prev_region, prev_top = previous
            if region == prev_region:
                y = prev_top + 1.2
            elif "sub" in (region, prev_region):
                y = prev_top + 1.6
            else:
                y = prev_top + 3.2
        if kind in ("ptap", "ntap"):
            net = row[1]
            tap = kit.device(kind + "1", w=grid(x_hi - x_lo), l=1)
            cell.add(gdstk.Reference(tap, (x_lo, y)))
            via(cell, track[net], y + 0.5, 1, 2)
            touch(net, y + 0.5)
            top = y + 1.0
            x_span = (x_lo, x_hi)
        else:
            w, l, a, g, b = row[1:6]
            device = kit.device("pmosHV" if kind == "p" else "nmosHV", w=w, l=l)
            x = 0.0 if l > 5 else track[g] - 0.34 - l / 2
            cell.add(gdstk.Reference(device, (x, y)))
            if track[a] > track[b]:
                a, b = b, a
            pads = (x + 0.15, x + l + 0.53)
            yc = y + w / 2
            spans = []
            for net, pad in zip((a, b), pads):
                x0, x1 = min(pad - 0.08, track[net] - 0.18), max(pad + 0.08, track[net] + 0.18)
                rect(cell, M1, x0, yc - 0.18, x1, yc + 0.18)
                via(cell, track[net], yc, 1, 2)
                touch(net, yc)
                spans.append((x0, x1))
            assert a == b or spans[0][1] + 0.18 <= spans[1][0], f"{name}: stubs of {a} and {b} meet"
            yg = y + w + 0.45
            assert x + 0.34 + 0.15 <= track[g] <= x + 0.34 + l - 0.15, f"{name}: gate track off the gate"
            rect(cell, POLY, track[g] - 0.15, y + w, track[g] + 0.15, yg + 0.15)
            rect(cell, CONT, track[g] - 0.08, yg - 0.08, track[g] + 0.08, yg + 0.08)
            via(cell, track[g], yg, 1, 2)
            touch(g, yg)
            top = y + w
            x_span = (x, x + l + 0.68)
        if region != "sub":
            if wells and wells[-1][0] == region and previous[0] == region:
                wells[-1][1].append((x_span, (y, top)))
            else:
                wells.append((region, [(x_span, (y, top))]))
        previous = (region, top)

    # ---- wells and thick oxide
    for _, parts in wells:
        rect(cell, NWELL, min(p[0][0] for p in parts) - 0.62, min(p[1][0] for p in parts) - 0.62,
             max(p[0][1] for p in parts) + 0.62, max(p[1][1] for p in parts) + 0.62)
    height = previous[1]
    rect(cell, TGO, x_lo - 0.7, -0.7, x_hi + 0.7, height + 0.7)

    # ---- tracks, ports over the full height
    for net, (low, high) in reach.items():
        if net in ports:
            low, high = min(low, 0.0), max(high, height)
        rect(cell, M2, track[net] - 0.15, low - 0.2, track[net] + 0.15, high + 0.2)
    for net in ports:
        label(cell, M2, net, track[net], height / 2)
    return cell, track, height


def dummy_rows(rows):
    """The same rows with every terminal and well on the device's own rail."""
    rail = {"n": "vss", "ptap": "vss", "p": "avdd", "ntap": "avdd"}
    result = []
    for row in rows:
        net = rail[row[0]]
        if row[0] in ("ptap", "ntap"):
            result.append((row[0], net))
        else:
            result.append(row[:3] + (net, net, net) + ((net,) if row[0] == "p" else ()))
    return result


def section(kit, blocks):
    top = gdstk.Cell("hp_section")
    ota, ota_track, ota_height = blocks["ota"]
    row_pitch = ota_height + 3.0
    spines = ["vss", "avdd", "inp", "vbias_a", "vbias_b", "hp", "y", "inn", "yrel", "hprel"]
    spine_x = {net: -3.0 - 2.5 * i for i, net in enumerate(spines)}
    spine_y = {}
    array_right = COLUMNS * COLUMN_PITCH

    def on_spine(net, x, y, layer_from):
        """Metal3 from (x, y) to the net's spine, with the vias at both ends."""
        rect(top, M3, min(x, spine_x[net]) - 0.5, y - 0.5, max(x, spine_x[net]) + 0.5, y + 0.5)
        via(top, x, y, min(layer_from, 3), max(layer_from, 3))
        via(top, spine_x[net], y, 3, 4)
        low, high = spine_y.get(net, (y, y))
        spine_y[net] = (min(low, y), max(high, y))

    # ---- OTA array, Nb in the middle, dummy columns at the ends
    buses = ["vss", "avdd", "inp", "hp", "y", "vbias_a", "vbias_b"]
    na = {"inp": "inp", "inm": "hp", "out": "y", "vbias": "vbias_a", "avdd": "avdd", "vss": "vss"}
    nb = {"inp": "hp", "inm": "y", "out": "y", "vbias": "vbias_b", "avdd": "avdd", "vss": "vss"}
    for r in range(ROWS):
        y0 = r * row_pitch
        bus_y = {net: grid(y0 + 4.0 + k * (ota_height - 8.0) / (len(buses) - 1)) for k, net in enumerate(buses)}
        for net, y in bus_y.items():
            on_spine(net, array_right, y, 3)
        for c in range(COLUMNS):
            x0 = c * COLUMN_PITCH
            if c in (0, COLUMNS - 1):
                dummy, track, _ = blocks["ota_dummy"]
                top.add(gdstk.Reference(dummy, (x0, y0)))
                wiring = {"avdd": "avdd", "vss": "vss"}
            else:
                top.add(gdstk.Reference(ota, (x0, y0)))
                wiring, track = nb if (r, c) == NB else na, ota_track
            for port, net in wiring.items():
                via(top, x0 + track[port], bus_y[net], 2, 3)

    # ---- dummy rows under and over the array
    edges = {"dummy_below": -blocks["dummy_below"][2] - 1.2, "dummy_above": (ROWS - 1) * row_pitch + ota_height + 1.2}
    for name, y0 in edges.items():
        cell, track, height = blocks[name]
        net = next(iter(track))
        for c in range(COLUMNS):
            top.add(gdstk.Reference(cell, (c * COLUMN_PITCH, y0)))
            via(top, c * COLUMN_PITCH + track[net], grid(y0 + height / 2), 2, 3)
        on_spine(net, array_right, grid(y0 + height / 2), 3)

    # ---- switches, under the array
    switch, switch_track, switch_height = blocks["switches"]
    sx, sy = 2.0, grid(edges["dummy_below"] - switch_height - 6.0)
    top.add(gdstk.Reference(switch, (sx, sy)))
    for k, net in enumerate(SWITCH_PORTS):
        on_spine(net, sx + switch_track[net], grid(sy + 1.0 + k * (switch_height - 2.0) / (len(SWITCH_PORTS) - 1)), 2)

    # ---- capacitors, common centroid: Cy C C C C / C C C C Cy
    cap_x, cap_y = -21.0, edges["dummy_above"] + blocks["dummy_above"][2] + 14.0
    unit = kit.device("cmim", w=C_UNIT, l=C_UNIT)
    xs = [cap_x + 0.6 + k * C_PITCH for k in range(5)]
    ys = [cap_y + 0.6 + k * C_PITCH for k in range(2)]
    for x in xs:
        for y in ys:
            top.add(gdstk.Reference(unit, (x, y)))
    rect(top, M5, xs[0], ys[0], xs[3] + C_UNIT, ys[0] + C_UNIT)
    rect(top, M5, xs[1], ys[0], xs[3] + C_UNIT, ys[1] + C_UNIT)
    rect(top, M5, xs[1], ys[1], xs[4] + C_UNIT, ys[1] + C_UNIT)

    # ---- top plates, y
    middle = xs[2] + C_UNIT / 2
    line = {"hp": cap_y - 3.0, "y": cap_y - 6.0, "inn": cap_y - 9.0}
    for y in ys:
        rect(top, TM1, xs[0] + 20.0, y + 24.0, xs[4] + 40.0, y + 34.0)
    rect(top, TM1, middle - 5.0, line["y"] - 1.0, middle + 5.0, ys[1] + 34.0)
    on_spine("y", middle, line["y"], 6)

    # ---- bottom plates, hp and inn
    tab_x = xs[1] + 30.0
    rect(top, M5, tab_x - 1.0, line["hp"], tab_x + 1.0, ys[0])
    on_spine("hp", tab_x, line["hp"], 5)
    rect(top, M5, xs[4] + 20.0, line["inn"], xs[4] + 22.0, ys[0])
    on_spine("inn", xs[4] + 21.0, line["inn"], 5)
    strap_x = xs[0] - 4.6
    rect(top, M5, strap_x - 1.0, line["inn"], strap_x + 1.0, ys[1] + 22.0)
    rect(top, M5, strap_x - 1.0, ys[1] + 20.0, xs[0], ys[1] + 22.0)
    on_spine("inn", strap_x, line["inn"], 5)

    # ---- R, mostly under the capacitors, bars joined at alternate ends
    bar = kit.device("rhigh", w=0.5, l=R_LENGTH, b="0")
    rx, ry = middle - R_LENGTH / 2, cap_y + 3.0
    for i in range(R_SEGMENTS):
        top.add(gdstk.Reference(bar, (rx, ry + i * R_PITCH), rotation=-math.pi / 2))
        if i < R_SEGMENTS - 1:
            x = rx + R_LENGTH + 0.15 if i % 2 == 0 else rx - 0.41
            rect(top, M1, x, ry + i * R_PITCH - 0.48, x + 0.26, ry + (i + 1) * R_PITCH - 0.02)
    hp_end = (rx - 0.28, ry - 0.25)
    via(top, *hp_end, 1, 2)
    rect(top, M2, hp_end[0] - 0.25, line["hp"], hp_end[0] + 0.25, hp_end[1])
    on_spine("hp", hp_end[0], line["hp"], 2)
    inn_end = (rx + R_LENGTH + 0.28, ry + (R_SEGMENTS - 1) * R_PITCH - 0.25)
    via(top, *inn_end, 1, 2)
    rect(top, M2, inn_end[0], inn_end[1] - 0.25, inn_end[0] + 2.0, inn_end[1] + 0.25)
    rect(top, M2, inn_end[0] + 1.75, line["inn"], inn_end[0] + 2.25, inn_end[1] + 0.25)
    on_spine("inn", inn_end[0] + 2.0, line["inn"], 2)

    # ---- spines and labels
    for net, (low, high) in spine_y.items():
        rect(top, M4, spine_x[net] - 0.5, low - 0.5, spine_x[net] + 0.5, high + 0.5)
    for net in SECTION_PORTS + ["y"]:
        low, high = spine_y[net]
        label(top, M4, net, spine_x[net], (low + high) / 2, port=net != "y")
    return top


def write(cell, path):
    library = gdstk.Library(cell.name)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)

    kit = Kit()
    blocks = {
        "ota":         column(kit, "ota", OTA_ROWS, OTA_TRACKS, OTA_PORTS),
        "ota_dummy":   column(kit, "ota_dummy", dummy_rows(OTA_ROWS), ["avdd", "vss"], ["avdd", "vss"]),
        "dummy_below": column(kit, "dummy_below", dummy_rows(OTA_ROWS[:3]), ["vss"], ["vss"]),
        "dummy_above": column(kit, "dummy_above", dummy_rows(OTA_ROWS[-3:]), ["avdd"], ["avdd"]),
        "switches":    column(kit, "switches", SWITCH_ROWS, SWITCH_TRACKS, SWITCH_PORTS),
    }
    top = section(kit, blocks)
    ota = blocks["ota"][0]

    os.makedirs(args.out, exist_ok=True)
    write(ota, os.path.join(args.out, "ota.gds"))
    write(top, os.path.join(args.out, "hp_section.gds"))


if __name__ == "__main__":
    main()
