#!/usr/bin/env python3
# ==============================================================================
# sspd.py  layout of the sampler and gm pump
# ==============================================================================

import os
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
sys.path += [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# ------------------------------------------------------------------------------
# Layers and wiring pitch (um)
# ------------------------------------------------------------------------------

LAYERS = {
    "GatPoly": (5, 0),  "Cont": (6, 0),     "Metal1": (8, 0),   "pSD": (14, 0),
    "Via1": (19, 0),    "Metal2": (10, 0),  "Via2": (29, 0),    "Metal3": (30, 0),
    "Via3": (49, 0),    "Metal4": (50, 0),  "Via4": (66, 0),    "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}
TEXT = {"Metal3": (30, 25), "Metal4": (50, 25), "TopMetal1": (126, 25)}

CUT       = 0.19    # Via1 to Via4
PAD       = 0.145   # half a via pad along the wire
STUB_W    = 0.20    # Metal2, vertical
TRACK_W   = 0.30    # Metal3, horizontal
TRUNK_W   = 0.30    # Metal4, vertical
PITCH     = 0.60    # Metal3 tracks
GATE_DROP = 0.33    # gate contact centre below the active, Metal1 0.18 clear
EDGE      = 0.40    # channel margin above the first and below the last track

# ------------------------------------------------------------------------------
# Devices: name, PCell, W, L, fingers, drain, gate, source
# ------------------------------------------------------------------------------

# {S} and {s} stand for the sampler's side, P or N
SAMPLER = """
MS{S} nmos 2   0.13 1 s{s} ckt h{s}
MD{S} nmos 2   0.13 1 s{s} ckc d{s}
MI{S} nmos 0.5 0.13 1 h{s} ckc g{s}
MQ{S} nmos 0.5 0.13 1 g{s} ckt vcm
MR{S} nmos 0.3 0.13 1 g{s} enb vcm
"""

PUMP = """
MTP  pmos   4    1    1 ta    pb    vdd
MTN  pmos   4    1    1 tb    pb    vdd
M1   pmos   3    0.13 1 da    gp    ta
M2   pmos   3    0.13 1 db    gn    tb
MC3  nmosHV 18   0.45 4 da    vcasn xa
M3   nmos   9    2    1 xa    da    vss
MC4  nmosHV 18   0.45 4 db    vcasn xb
M4   nmos   9    2    1 xb    db    vss
M5   nmos   9    2    1 x5    da    vss
MC5  nmosHV 18   0.45 4 ns    vcasn x5
M6   nmos   9    2    1 x6    db    vss
MC6  nmosHV 18   0.45 4 pg    vcasn x6
M7   pmos   32   1.5  2 pg    pg    vdd
M8   pmos   32   1.5  2 ps    pg    vdd
MPV  pmos   2    0.13 1 vtune enb   ps
MPD  pmos   2    0.13 1 vdum  enx   ps
MSV  nmos   1    0.13 1 vtune en    ns
MSD  nmos   1    0.13 1 vdum  enxb  ns
MNL1 pmos   8    2    1 n1    n1    vdd
MNL2 pmos   8    2    1 vdum  n1    vdd
MN1  nmos   2    1    1 n1    vtune tn
MN2  nmos   2    1    1 vdum  vdum  tn
MNT  nmos   2    1    1 tn    ibias vss
MPT  pmos   4    1    1 tp    pb    vdd
MP1  pmos   4    1    1 p1    vtune tp
MP2  pmos   4    1    1 vdum  vdum  tp
MPL1 nmos   4    2    1 p1    p1    vss
MPL2 nmos   4    2    1 vdum  p1    vss
MB1  nmos   10   1    2 ibias ibias vss
MB2  nmos   2.4  1    1 pb    ibias vss
MB3  pmos   4    1    1 pb    pb    vdd
MTC  pmos   4    1    1 vcasn pb    vdd
MCB  nmosHV 1    1    1 vcasn vcasn vss
MCAP pmos   2    0.13 1 ckb   ck_ref vdd
MCAN nmos   1    0.13 1 ckb   ck_ref vss
MCBP pmos   6    0.13 3 ckt   ckb   vdd
MCBN nmos   3    0.13 3 ckt   ckb   vss
MCCP pmos   2    0.13 1 cki   ck_ref vdd
MCCN nmos   1    0.13 1 cki   ck_ref vss
MCDN nmos   1    0.13 1 cki   vdd   ckc
MCDP pmos   2    0.13 1 ckc   vss   cki
MEIP pmos   1    0.13 1 enb   en    vdd
MEIN nmos   0.5  0.13 1 enb   en    vss
MEBP pmos   1    0.13 1 enx   enb   vdd
MEBN nmos   0.5  0.13 1 enx   enb   vss
MECP pmos   1    0.13 1 enxb  enx   vdd
MECN nmos   0.5  0.13 1 enxb  enx   vss
"""

# rppd: name, leg length, bends, first and last net
RESISTORS = """
RB{S}  12.18  2  vcm  s{s}
RVT    11.68  13 vdd  vcm
RVB    10.94  4  vcm  vss
RDEG   8.635  1  ta   tb
"""

# MIM: name, side, where the top plate is reached (a tab down or up to a Metal5
# island, or TopMetal1 from the cell's edge)
CAPS = """
CC{S} 3.5  edge
CH{S} 2.6  down
CD{S} 2.75 down
CVCM  18   up
CDUM  14   down
"""


def table(text, sides=("",)):
    rows = {}
    for line in text.strip().splitlines():
        for side in sides:
            words = line.format(S=side.upper(), s=side).split()
            rows[words[0]] = words[1:]
    return rows


MOS = table(SAMPLER, "pn") | table(PUMP)
RES = table(RESISTORS, "pn")
CAP = table(CAPS, "pn")

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Rows from the top. The sampler row holds the n half, which is mirrored about
# x = 0 into the p half. Items are placed left to right with GAP between them,
# "gap:D" widens one space, "@X" moves on to x = X, and "ntap:NET" ties a well
# that is not at vdd. The input pair sits at the ends of the sampler row, the
# bias resistors right below it and the clock inverters below them, so that sp,
# sn, gp, gn, ckt and ckc stay short.
GAP = 0.8
ROWS = [
    ("sampler", "nmos", ["ptap", "MSN", "MIN", "MQN", "MRN", "MDN", "ptap", "@12.6", "ntap:tb", "M2"]),
    ("bias",    "rppd", []),
    ("clock_p", "pmos", ["ntap", "MCAP", "MCBP", "MCCP", "MCDP", "MEIP", "MEBP", "MECP", "ntap"]),
    ("clock_n", "nmos", ["ptap", "MCAN", "MCBN", "MCCN", "MCDN", "MEIN", "MEBN", "MECN", "ptap"]),
    ("tails",   "pmos", ["ntap", "MTP", "MTN", "MB3", "MTC", "MPT", "ntap", "M7", "M8", "ntap"]),
    ("cascode", "nmos", ["MC3", "MC5", "MC6", "MC4", "MCB"]),
    ("sinks",   "nmos", ["ptap", "M3", "M5", "ptap", "M6", "M4", "ptap", "MB1", "MB2", "ptap"]),
    ("steer_n", "nmos", ["ptap", "MN1", "MN2", "MNT", "ptap", "MPL1", "MPL2", "MSV", "MSD", "ptap"]),
    ("steer_p", "pmos", ["ntap", "MPV", "MPD", "MP1", "MP2", "MNL1", "MNL2", "ntap"]),
]
SAMPLER_START = 0.5
MIRRORED = {"M2": "M1", "ntap:tb": "ntap:ta"}

# The kit's deck grows an nBuLay inside every NWell 1 um from its edge. A tap's
# own nBuLay must lie wholly inside that one, or the two leave notches (NBL.a),
# so the well reaches 1.3 um past every ntap.
WELL_OVER_TAP = 1.3

# Left edge of each resistor; RBP mirrors RBN
RES_X = {"RBN": 10.0, "RVT": -8.75, "RDEG": 1.5, "RVB": 3.53}

# Sampler MIMs of the n half (left edge), all with their lower edge on MIM_BOTTOM
MIM_BOTTOM = -5.0
SAMPLER_CAPS = {"CHN": 2.0, "CDN": 6.34, "CCN": 10.83}

# Caps over the pump: MIM left edge, the row that places it and the MIM's lower
# edge from that row's top, the x of the top-plate tab, and the x of the
# plate's Via4, which lands on a vss trunk
BIG_CAPS = {
    "CVCM": (-9.0, "tails", -19.2, -5.1, -0.9),
    "CDUM": (-7.0, "tails", -35.0,  5.1,  0.9),
}

# ------------------------------------------------------------------------------
# Channels, tracks and trunks
# ------------------------------------------------------------------------------

# The clock and enable inputs come in from the left, next to their inverters.
# Every other port leaves at the bottom edge on a Metal4 trunk, but vcop and vcon,
# which come down from the top edge on TopMetal1. The enable nets run down to the
# steering switches on the right of the pump, clear of its mirror nodes.
LEFT_PORTS = {"ck_ref": "ch4", "en": "ch4"}
LEFT_EDGE = -15.9

# Metal3 tracks of each channel from the top; nets joined by "|" share one track.
# Channel chN lies above row N. A row's sources, drains and taps reach up into
# its channel and its gates down into the next one, and the nets reached from
# above come first, so that no two Metal2 stubs of different nets overlap. A vss
# track parts the held nodes hp and hn from the rest in ch1, and gp and gn from
# the clocks in ch2.
TRACKS = {
    "ch1":  ["hp|hn", "vss", "gp|gn", "vcm", "dp|dn", "sp|sn", "ta|tb", "da|db"],
    "ch2":  ["gp|gn", "vss", "ckt", "ckc", "enb", "sp|sn"],
    "ch3":  ["vcm", "ta|tb", "vdd", "ckb|enb|enx", "ckt|enxb", "cki", "ckc"],
    "ch4":  ["ck_ref", "en", "ckb|enb", "enx", "vss", "ckt", "enxb", "cki", "ckc"],
    "ch5":  ["ck_ref|en|enx", "ckb|enb", "vdd", "ta|ps", "tb", "pb|vcasn|pg", "tp"],
    "ch6":  ["pb", "pg", "vss", "xa|x5|vcasn", "da|x6|xb", "ns|db"],
    "ch7":  ["vcasn", "vss", "xa|pb", "x5|x6|xb|ibias"],
    "ch8":  ["da|db|ibias", "vss", "tn|ns", "n1", "vdum", "vtune", "p1"],
    "ch9":  ["ibias", "en", "enxb", "vtune|p1", "vdum", "vdd", "ps|tp|n1"],
    "ch10": ["enb", "enx", "vtune|vdum", "n1"],
}

# Metal4 trunks: net, x, and what they join (channels, a cap's top or bottom
# plate, or the bottom edge for a port). A trunk drops a Via3 on every track of
# its own net that it crosses.
TRUNKS = [
    # supplies, and grounded trunks on both sides of the clocks
    ("vss",      -15.0, "ch1", "edge"),
    ("vdd",       15.0, "ch3", "edge"),
    ("vss",       -0.9, "ch1", "ch8"),
    ("vss",        0.9, "ch1", "ch8"),
    ("vss",       14.4, "ch1", "ch2"),
    # clocks between the sampler pairs
    ("ckt",       -0.3, "ch2", "ch4"),
    ("ckc",        0.3, "ch2", "ch4"),
    # grounded trunks beside the mirror input db and the mirror gate pg
    ("vss",        3.6, "ch4", "ch8"),
    ("vss",        5.7, "ch4", "ch8"),
    # plates of the MIMs
    ("vss",        2.2, "CHN.bottom", "ch1"),
    ("vss",       -2.2, "CHP.bottom", "ch1"),
    ("hn",         3.3, "CHN.top", "ch1"),
    ("hp",        -3.3, "CHP.top", "ch1"),
    ("vss",       6.54, "CDN.bottom", "ch1"),
    ("vss",      -6.54, "CDP.bottom", "ch1"),
    ("dn",       7.715, "CDN.top", "ch1"),
    ("dp",      -7.715, "CDP.top", "ch1"),
    ("sn",       11.03, "CCN.bottom", "ch2"),
    ("sp",      -11.03, "CCP.bottom", "ch2"),
    ("vcm",       -5.1, "CVCM.top", "ch3"),
    ("vdum",       5.1, "CDUM.top", "ch10"),
    # ports at the bottom edge
    ("ibias",      7.2, "ch7", "ch9", "edge"),
    ("vtune",     -4.8, "ch8", "ch10", "edge"),
    # enable, outside the pump
    ("enxb",      11.7, "ch3", "ch9"),
    ("enx",       12.6, "ch3", "ch10"),
    ("enb",       13.5, "ch4", "ch10"),
    # sampler, clock inverters and pump
    ("enb",        1.8, "ch2", "ch4"),
    ("tb",         7.8, "ch1", "ch5"),
    ("ta",        -7.8, "ch1", "ch5"),
    ("db",         4.2, "ch1", "ch8"),
    ("da",        -4.2, "ch1", "ch8"),
    ("ckb",       -3.6, "ch3", "ch5"),
    ("en",         2.7, "ch4", "ch9"),
    ("pb",        -5.7, "ch5", "ch7"),
    ("vcasn",      0.3, "ch5", "ch7"),
    ("n1",         4.2, "ch8", "ch10"),
    ("gn",         6.9, "ch1", "ch2"),
    ("gp",        -6.9, "ch1", "ch2"),
    ("vcm",        2.7, "ch1", "ch3"),
    ("cki",       -1.5, "ch3", "ch4"),
    ("ck_ref",    -3.0, "ch4", "ch5"),
    ("tp",        -1.5, "ch5", "ch9"),
    ("pg",         5.1, "ch5", "ch6"),
    ("ps",        -6.6, "ch5", "ch9"),
    ("xa",        -8.4, "ch6", "ch7"),
    ("x5",        -3.6, "ch6", "ch7"),
    ("ns",        -0.3, "ch6", "ch8"),
    ("x6",        -2.1, "ch6", "ch7"),
    ("xb",         5.1, "ch6", "ch7"),
    ("p1",         1.2, "ch8", "ch9"),
]


# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("sspd")
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}


def nm(value):
    return 5 * int(round(value * 200))


def rect(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


def label(layer, text, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, nm(x), nm(y)))


def device(kind, **params):
    return layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})


def put(cell, x, y, mirror=False):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.M90 if mirror else db.Trans.R0, nm(x), nm(y))))


def microns(value):
    return f"{value:g}u"


# ------------------------------------------------------------------------------
# Devices and their pins
# ------------------------------------------------------------------------------

# A pin is (net, x, y, channel): a Via1 on the device's Metal1, wired on Metal2
# straight up or down to its net's track in that channel.
PINS = []


# The kit's MOS PCell: 0.34 um of active beyond the outer gates, 0.38 um between
# gates, Metal1 strips 0.16 um wide centred 0.15 um in from each gap's edge.
def mos_width(name):
    _, _, l, ng, *_ = MOS[name]
    return 0.68 + int(ng) * float(l) + (int(ng) - 1) * 0.38


def place_mos(name, x, top_y, above, below, mirror=False):
    kind, w, l, ng, drain, gate, source = MOS[name]
    w, l, ng = float(w), float(l), int(ng)
    finger, pitch = w / ng, l + 0.38
    y0 = top_y - finger
    sign = -1 if mirror else 1
    put(device(kind, w=microns(w), l=microns(l), ng=ng), sign * x, y0, mirror)

    def at(local):
        return sign * (x + local)

    # source and drain pins at the top of the strips; a short finger gets a
    # wider pad to reach the Metal1 minimum area
    pad = 0.105 if finger > 0.45 else 0.15
    for strip in range(ng + 1):
        sx = at(0.15 + strip * pitch)
        rect("Metal1", sx - pad, top_y - 0.3, sx + pad, top_y)
        PINS.append((drain if strip % 2 else source, sx, top_y - PAD, above))

    # gate bar and contact below the active, far enough down on a short finger
    # that its Metal2 clears the source and drain pads
    left, right = at(0.34), at(0.34 + (ng - 1) * pitch + l)
    gx, gy = (left + right) / 2, min(y0 - GATE_DROP, top_y - 0.65)
    rect("GatPoly", min(left, right), gy - 0.15, max(left, right), y0 - 0.15)
    square("GatPoly", gx, gy, 0.15)
    square("Cont", gx, gy, 0.08)
    square("Metal1", gx, gy, 0.15)
    if kind == "pmos":
        rect("pSD", min(left, right) - 0.1, gy - 0.25, max(left, right) + 0.1, y0)
    PINS.append((gate, gx, gy, below))
    return y0 - 0.48


def place_tap(kind, x, top_y, net, above, mirror=False):
    side = 1.0 if kind == "ntap" else 0.78
    sign = -1 if mirror else 1
    put(device(kind + "1", w=microns(side), l=microns(side)), sign * x, top_y - side, mirror)
    PINS.append((net, sign * (x + side / 2), top_y - side / 2, above))


def place_resistor(name, x, top_y, above, below, mirror=False):
    length, bends, first, last = RES[name]
    length = float(length)
    sign = -1 if mirror else 1
    cell = device("rppd", w="0.5u", l=microns(length), b=bends)
    y0 = top_y + 0.18 - cell.bbox().top / 1000
    put(cell, sign * x, y0, mirror)
    heads = sorted((shape.bbox() for shape in cell.shapes(LAYER["Metal1"]).each()), key=lambda box: box.left)
    for net, head in zip((first, last), heads):
        hx, hy = head.center().x / 1000, head.center().y / 1000
        PINS.append((net, sign * (x + hx), y0 + hy, above if hy > length / 2 else below))
    return y0 - 0.61


def place_cap(name, x, y, mirror=False, tab_x=None, plate_x=None):
    """MIM with its lower-left corner at (x, y); returns the Metal4 points of its plates."""
    side, reach = float(CAP[name][0]), CAP[name][1]
    sign = -1 if mirror else 1
    put(device("cmim", w=microns(side), l=microns(side)), sign * x, y, mirror)
    plate = (sign * (x + 0.2) if plate_x is None else plate_x, y - 0.3)
    square("Via4", *plate, CUT / 2)
    pins = {"bottom": plate}
    if reach != "edge":
        # the island stays 0.6 clear of the plate, which is wide metal
        tab = sign * (x + side / 2) if tab_x is None else tab_x
        if reach == "down":
            island = y - 1.6
            rect("TopMetal1", tab - 0.82, island - 0.63, tab + 0.82, y + 0.5)
        else:
            island = y + side + 1.6
            rect("TopMetal1", tab - 0.82, y + side - 0.5, tab + 0.82, island + 0.63)
        square("Metal5", tab, island, 0.4)
        square("TopVia1", tab, island, 0.21)
        square("Via4", tab, island, CUT / 2)
        pins["top"] = (tab, island)
    return pins


def item_width(item):
    if item.startswith("gap:"):
        return float(item[4:]) - GAP
    if item.startswith("ntap"):
        return 1.0
    if item == "ptap":
        return 0.78
    return mos_width(item)


def place_row(index, kind, items, top_y):
    above, below = f"ch{index}", f"ch{index + 1}"
    if kind == "rppd":
        bottom = top_y
        for name in RES:
            x, mirror = (RES_X[name], False) if name in RES_X else (RES_X[name[:-1] + "N"], True)
            bottom = min(bottom, place_resistor(name, x, top_y, above, below, mirror))
        return bottom

    # x cursor: the sampler starts at the axis, other rows are centred unless placed with "@X"
    placed = [item for item in items if not item.startswith("@")]
    width = sum(map(item_width, placed)) + GAP * (len(placed) - 1)
    start = SAMPLER_START if index == 1 else -width / 2
    bottom, extents = top_y - 1.0, []
    for mirror in (False, True) if index == 1 else (False,):
        x, group, sign = start, [], -1 if mirror else 1
        for item in items + ["@end"]:
            if item.startswith(("@", "gap:")) and group:
                extents.append(group)
                group = []
            if item.startswith("@"):
                x = float(item[1:]) if item != "@end" else x
                continue
            if item.startswith("gap:"):
                x += item_width(item) + GAP
                continue
            if mirror:
                item = MIRRORED.get(item, item[:-1] + "P" if item in MOS else item)
            if item.startswith(("ntap", "ptap")):
                net = item[5:] or ("vdd" if item.startswith("ntap") else "vss")
                place_tap(item[:4], x, top_y, net, above, mirror)
            else:
                bottom = min(bottom, place_mos(item, x, top_y, above, below, mirror))
            group.append((item, *sorted((sign * x, sign * (x + item_width(item))))))
            x += item_width(item) + GAP

    # one NWell over each group that holds an ntap
    for group in extents:
        if any(item.startswith("ntap") for item, *_ in group):
            group.sort(key=lambda entry: entry[1])
            (first, left, _), (last, _, right) = group[0], group[-1]
            left -= WELL_OVER_TAP if first.startswith("ntap") else 0.31
            right += WELL_OVER_TAP if last.startswith("ntap") else 0.31
            rect("NWell", left, bottom + 0.15, right, top_y + WELL_OVER_TAP)
    if any(MOS.get(item, [""])[0] == "nmosHV" for item in items):
        lefts, rights = zip(*((left, right) for group in extents for _, left, right in group))
        rect("ThickGateOx", min(lefts) - 0.27, bottom - 0.1, max(rights) + 0.27, top_y + 0.52)
    return bottom


def channel_height(name):
    return 2 * EDGE + TRACK_W + (len(TRACKS.get(name, [""] * 8)) - 1) * PITCH


def build():
    cap_pins = {}
    for name, x in SAMPLER_CAPS.items():
        cap_pins[name] = place_cap(name, x, MIM_BOTTOM)
        cap_pins[name[:-1] + "P"] = place_cap(name[:-1] + "P", x, MIM_BOTTOM, mirror=True)

    # rows and channels, top down
    y = MIM_BOTTOM - 2.4
    channel_top, row_top = {}, {}
    for index, (name, kind, items) in enumerate(ROWS, start=1):
        channel_top[f"ch{index}"] = y
        y -= channel_height(f"ch{index}")
        row_top[name] = y
        y = place_row(index, kind, items, y) - 0.2
    last = f"ch{len(ROWS) + 1}"
    channel_top[last] = y
    bottom = y - channel_height(last)

    for name, (x, row, dy, tab_x, plate_x) in BIG_CAPS.items():
        cap_pins[name] = place_cap(name, x, row_top[row] + dy, tab_x=tab_x, plate_x=plate_x)

    track_y = {}
    for channel, tracks in TRACKS.items():
        for k, nets in enumerate(tracks):
            for net in nets.split("|"):
                track_y[channel, net] = channel_top[channel] - EDGE - TRACK_W / 2 - k * PITCH
    spans = {}

    def reach(channel, net, x):
        low, high = spans.get((channel, net), (x, x))
        spans[channel, net] = (min(low, x), max(high, x))

    # Metal2 stubs
    for net, x, y, channel in PINS:
        if (channel, net) not in track_y:
            raise SystemExit(f"no track for {net} in {channel}")
        ty = track_y[channel, net]
        square("Via1", x, y, CUT / 2)
        square("Via2", x, ty, CUT / 2)
        rect("Metal2", x - STUB_W / 2, min(y, ty) - PAD, x + STUB_W / 2, max(y, ty) + PAD)
        reach(channel, net, x)

    # Metal4 trunks
    def end(net, spec):
        if spec == "edge":
            return bottom
        if "." in spec:
            cap, plate = spec.split(".")
            return cap_pins[cap][plate][1]
        return track_y[spec, net]

    for net, x, *ends in TRUNKS:
        ys = [end(net, spec) for spec in ends]
        low, high = min(ys), max(ys)
        rect("Metal4", x - TRUNK_W / 2, low - (0 if "edge" in ends else PAD), x + TRUNK_W / 2, high + PAD)
        for (channel, other), ty in track_y.items():
            if other == net and low - 1e-6 <= ty <= high + 1e-6:
                square("Via3", x, ty, CUT / 2)
                reach(channel, net, x)
        if "edge" in ends:
            label("Metal4", net, x, bottom + 0.2)

    # ports that enter from the left edge on their Metal3 track
    for net, channel in LEFT_PORTS.items():
        spans[channel, net] = (LEFT_EDGE + PAD, spans[channel, net][1])
        label("Metal3", net, LEFT_EDGE + 0.2, track_y[channel, net])

    for (channel, net), (low, high) in spans.items():
        ty = track_y[channel, net]
        if high - low < 0.2:
            low, high = (low + high) / 2 - 0.1, (low + high) / 2 + 0.1
        rect("Metal3", low - PAD, ty - TRACK_W / 2, high + PAD, ty + TRACK_W / 2)

    # tank inputs on TopMetal1 from the top edge
    side = float(CAP["CCN"][0])
    for net, sign in (("vcop", -1), ("vcon", 1)):
        centre = sign * (SAMPLER_CAPS["CCN"] + side / 2)
        rect("TopMetal1", centre - 1.0, MIM_BOTTOM + side - 0.5, centre + 1.0, 0.0)
        label("TopMetal1", net, centre, -0.5)
    return channel_top, row_top, track_y, spans, bottom, cap_pins


if __name__ == "__main__":
    build()
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/sspd.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
