"""Draws felspar_int2_sc: the Ci2/Cs2/Cd2 array in its dummy ring, and the switches."""

import gdstk

import kit
import mim
import mos
import ota2
from ota2 import Level, Stack, Terminal, WIRE, pad, rect

# switches: kind, total w, l, fingers, drain, gate, source
DEVICES = {
    "xin_p_n": ("nfet_01v8_lvt", 2, 0.15, 1, "csbot_p", "p1d", "x1p"),
    "xin_p_p": ("pfet_01v8_lvt", 5, 0.35, 2, "csbot_p", "p1db", "x1p"),
    "xin_n_n": ("nfet_01v8_lvt", 2, 0.15, 1, "csbot_n", "p1d", "x1n"),
    "xin_n_p": ("pfet_01v8_lvt", 5, 0.35, 2, "csbot_n", "p1db", "x1n"),
    "xsh_n": ("nfet_01v8_lvt", 2, 0.15, 1, "csbot_p", "p2d", "csbot_n"),
    "xsh_p": ("pfet_01v8_lvt", 5, 0.35, 2, "csbot_p", "p2db", "csbot_n"),
    "xcstop_cm_p": ("nfet_01v8_lvt", 1, 0.15, 1, "cstop_p", "p1", "vcm"),
    "xcstop_sum_p": ("nfet_01v8_lvt", 1, 0.15, 1, "cstop_p", "p2", "sump"),
    "xcdtop_cm_p": ("nfet_01v8_lvt", 1, 0.15, 1, "cdtop_p", "p1", "vcm"),
    "xcdtop_sum_p": ("nfet_01v8_lvt", 1, 0.15, 1, "cdtop_p", "p2", "sump"),
    "xcstop_cm_n": ("nfet_01v8_lvt", 1, 0.15, 1, "cstop_n", "p1", "vcm"),
    "xcstop_sum_n": ("nfet_01v8_lvt", 1, 0.15, 1, "cstop_n", "p2", "sumn"),
    "xcdtop_cm_n": ("nfet_01v8_lvt", 1, 0.15, 1, "cdtop_n", "p1", "vcm"),
    "xcdtop_sum_n": ("nfet_01v8_lvt", 1, 0.15, 1, "cdtop_n", "p2", "sumn"),
    "xcdbot_cm_p": ("nfet_01v8_lvt", 1, 0.15, 1, "cdbot_p", "p1d", "vcm"),
    "xcdbot_cm_n": ("nfet_01v8_lvt", 1, 0.15, 1, "cdbot_n", "p1d", "vcm"),
    "xrefp_p": ("pfet_01v8_lvt", 8, 0.35, 2, "cdbot_p", "dpb", "vrefp"),
    "xrefn_n": ("nfet_01v8_lvt", 1, 0.15, 1, "cdbot_n", "dp", "vrefn"),
    "xrefp_n": ("pfet_01v8_lvt", 8, 0.35, 2, "cdbot_n", "dnb", "vrefp"),
    "xrefn_p": ("nfet_01v8_lvt", 1, 0.15, 1, "cdbot_p", "dn", "vrefn"),
    "xrst_sum_p": ("nfet_01v8_lvt", 1, 0.15, 1, "sump", "rsi", "vcm"),
    "xrst_sum_n": ("nfet_01v8_lvt", 1, 0.15, 1, "sumn", "rsi", "vcm"),
    "xrst_out_n": ("nfet_01v8_lvt", 2, 0.15, 1, "x2p", "rsi", "x2n"),
    "xrst_out_p": ("pfet_01v8_lvt", 5, 0.35, 2, "x2p", "rsib", "x2n"),
}

# switch levels, bottom up, each with its gate bars down into the channel below; the pmos level stands over
# the array
WIDE_N = ["xin_p_n", "xsh_n", "xrst_out_n", "xin_n_n"]
NARROW_N = [["xrefn_p", "xcdbot_cm_p", "xcdtop_cm_p", "xcdtop_sum_p", "xcdtop_sum_n", "xcdtop_cm_n", "xcdbot_cm_n",
             "xrefn_n"],
            ["xrst_sum_p", "xcstop_cm_p", "xcstop_sum_p", "xcstop_sum_n", "xcstop_cm_n", "xrst_sum_n"]]
PMOS = ["xin_p_p", "xrefp_p", "xsh_p", "xrst_out_p", "xrefp_n", "xin_n_p"]
GAP = 2.6

# array: 8 columns of 4 units, point-symmetric about its centre, in a ring of dummies
PITCH_X = 8.0
PITCH_Y = 7.5
COLUMNS = [
    ["ci_p", "ci_n", "ci_n", "ci_p"],
    ["cs_p", "cs_n", "cs_p", "cs_n"],
    ["ci_n", "ci_p", "ci_p", "ci_n"],
    ["cd_p", "cd_n", "cs_p", "cs_n"],
    ["cs_n", "cs_p", "cd_n", "cd_p"],
    ["ci_n", "ci_p", "ci_p", "ci_n"],
    ["cs_n", "cs_p", "cs_n", "cs_p"],
    ["ci_p", "ci_n", "ci_n", "ci_p"],
]
TOP = {"ci_p": "sump", "ci_n": "sumn", "cs_p": "cstop_p", "cs_n": "cstop_n", "cd_p": "cdtop_p", "cd_n": "cdtop_n"}
BOTTOM = {"ci_p": "x2p", "ci_n": "x2n", "cs_p": "csbot_p", "cs_n": "csbot_n", "cd_p": "cdbot_p", "cd_n": "cdbot_n"}
# met5 top-plate lines at x -1.6 and +1.6 of a column, met2 bottom-plate lines at the other four places
TOP_LINES = [-1.6, 1.6]
BOTTOM_LINES = [-2.4, -0.8, 0.8, 2.4]
HALF = 2.5
TAB = 0.9
PLATE = 2.8
EXIT = 5.0


def switch(name):
    kind, w, l, nf, drain, gate, source = DEVICES[name]
    return mos.transistor(kind, w, l, nf, d=drain, g=gate, s=source, well=False)


def array_level(cell, x, y):
    """Draws the array with its lower-left dummy centred at (x + 4, y + EXIT + 1); returns bbox and exits."""
    unit = mim.unit(5, 5, plate=None)
    x0 = x + 4.0
    y0 = y + EXIT + 1.0
    columns = len(COLUMNS)
    rows = len(COLUMNS[0])
    terminals = []

    def centre(i, j):
        return x0 + i * PITCH_X, y0 + j * PITCH_Y

    def plate(i, j):
        xc, yc = centre(i, j)
        mim.place(cell, unit, xc, yc)
        rect(cell, kit.MET3, (xc - PLATE, yc - HALF - TAB, xc + PLATE, yc + HALF + 0.14))
        return xc, yc

    # dummies: top plate to bottom plate through the tab, top plates bridged round the ring
    ring = [(i, 0) for i in range(columns + 2)] + [(columns + 1, j) for j in range(1, rows + 2)]
    ring += [(i, rows + 1) for i in range(columns, -1, -1)] + [(0, j) for j in range(rows, 0, -1)]
    for i, j in ring:
        xc, yc = plate(i, j)
        mim.via3(cell, mim.Box(xc - 0.6, yc - HALF - 0.75, xc + 0.6, yc - HALF - 0.2))
        rect(cell, kit.MET4, (xc - 0.69, yc - HALF - 0.84, xc + 0.69, yc - HALF + 0.3))
    for (i0, j0), (i1, j1) in zip(ring, ring[1:]):
        (xa, ya), (xb, yb) = centre(i0, j0), centre(i1, j1)
        if j0 == j1:
            rect(cell, kit.MET4, (min(xa, xb) + 2.0, ya - 1.0, max(xa, xb) - 2.0, ya + 1.0))
        else:
            rect(cell, kit.MET4, (xa - 1.0, min(ya, yb) + 2.0, xa + 1.0, max(ya, yb) - 2.0))
    xd, yd = centre(0, 0)
    y_low = yd - EXIT
    rect(cell, kit.MET3, (xd - WIRE / 2, y_low, xd + WIRE / 2, yd - HALF - TAB + 0.1))
    terminals.append(Terminal("vssa", xd, xd, y_low, "down", "met3", fixed=True))

    # core units: top plates up to met5 lines, bottom plates down to met2 lines
    y_high = centre(0, rows + 1)[1] + EXIT
    for index, groups in enumerate(COLUMNS):
        i = index + 1
        xc = centre(i, 0)[0]
        tops = {}
        bottoms = {}
        for j, group in enumerate(groups, start=1):
            _, yc = plate(i, j)
            tops.setdefault(TOP[group], []).append(yc)
            bottoms.setdefault(BOTTOM[group], []).append(yc)

        # a top net on both halves takes a whole line down, one on a half exits on its side
        middle = centre(0, rows / 2 + 0.5)[1]
        lines = []
        for net, ys in tops.items():
            if max(ys) < middle:
                lines.append((net, ys, "down"))
            elif min(ys) > middle:
                lines.append((net, ys, "up"))
            else:
                lines.append((net, ys, "both"))
        taken = {"down": [], "up": []}
        for net, ys, direction in lines:
            sides = ["down", "up"] if direction == "both" else [direction]
            offset = next(o for o in TOP_LINES if all(o not in taken[side] for side in sides))
            for side in sides:
                taken[side].append(offset)
            xl = xc + offset
            # via4 stands on a tab of the top plate below the capm, since Magic breaks up a via3 array under it
            vias = [yc - HALF - 0.6 for yc in ys]
            for yc, yv in zip(ys, vias):
                rect(cell, kit.MET4, (xl - 0.6, yv - 0.6, xl + 0.6, yc - HALF + 0.3))
                mim.via4(cell, mim.Box(xl - 0.45, yv - 0.45, xl + 0.45, yv + 0.45))
            ys = vias
            exit_side = "up" if direction == "up" else "down"
            if exit_side == "down":
                rect(cell, kit.MET5, (xl - 0.8, y_low - 0.71, xl + 0.8, max(ys) + 0.71))
                y_exit = y_low
            else:
                rect(cell, kit.MET5, (xl - 0.8, min(ys) - 0.71, xl + 0.8, y_high + 0.71))
                y_exit = y_high
            mim.via4(cell, mim.Box(xl - 0.45, y_exit - 0.45, xl + 0.45, y_exit + 0.45))
            pad(cell, xl, y_exit, "met3", "met4")
            terminals.append(Terminal(net, xl, xl, y_exit, exit_side, "met3", fixed=True))
        # bottom lines, all down
        for offset, (net, ys) in zip(BOTTOM_LINES, bottoms.items()):
            xl = xc + offset
            for yc in ys:
                mim.via2(cell, mim.Box(xl - 0.2, yc - HALF - 0.7, xl + 0.2, yc - HALF - 0.3))
            rect(cell, kit.MET2, (xl - WIRE / 2, y_low, xl + WIRE / 2, max(ys) - HALF - 0.2))
            pad(cell, xl, y_low, "met2", "met3")
            terminals.append(Terminal(net, xl, xl, y_low, "down", "met3", fixed=True))
    x_east = centre(columns + 1, 0)[0] + PLATE
    return (x, y_low - 0.5, x_east, y_high + 0.9), terminals


def build():
    cell = gdstk.Cell("felspar_int2_sc")
    stack = Stack(cell)

    floor = Level("s").extra(lambda cell, x, y: ((x, y, x + 1.0, y), []))
    wide = Level("s")
    for name in WIDE_N:
        drain, source = DEVICES[name][4], DEVICES[name][6]
        wide.add(switch(name), bands={drain: "down", source: "down"}, flip=True, gap=GAP, reach=GAP - 0.6)
    narrow = []
    for names in NARROW_N:
        level = Level("s")
        for name in names:
            drain, source = DEVICES[name][4], DEVICES[name][6]
            level.add(switch(name), bands={drain: "down", source: "down"}, flip=True, gap=GAP, reach=GAP - 0.6)
        narrow.append(level)
    array = Level("c").extra(array_level)
    pmos = Level("v").tie("vdda", "down")
    for name in PMOS:
        drain, source = DEVICES[name][4], DEVICES[name][6]
        pmos.add(switch(name), bands={drain: "down", source: "down"}, flip=True, gap=GAP, reach=GAP - 0.6)

    levels = [floor, wide] + narrow + [array, pmos]
    placed = stack.place(levels)
    rings = [ota2.draw_ring(stack, placed[1:4], "p", "vssa", "up"),
             ota2.draw_ring(stack, placed[5:6], "n", "vdda", "down")]
    west = min(r[0] for r in rings) - 0.5
    ports = ["x1p", "x1n", "vrefp", "vrefn", "vcm", "sump", "sumn", "x2p", "x2n", "rsi", "rsib", "p1", "p2", "p1d",
             "p1db", "p2d", "p2db", "dp", "dpb", "dn", "dnb", "vdda", "vssa"]
    stack.route(ports, west)

    # p1b and p2b reach no device here, so they are labelled pieces of met4
    x = west - 1.0 - len(stack.spine) * ota2.SPINE_PITCH - 2.0
    for index, net in enumerate(("p1b", "p2b")):
        box = (x, index * 2.0, x + 1.0, index * 2.0 + 1.0)
        rect(cell, kit.MET4, box)
        mos.label(cell, kit.MET4, box, net)
    return cell

