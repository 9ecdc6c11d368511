"""Draws felspar_int1_sc: the Cs1/Ci1 array, the g1 T network and their switches."""

import gdstk

import kit
import mim
import mos

# switches: kind, total w, l, fingers, drain, gate, source
DEVICES = {
    "xin_p_n": ("nfet_01v8_lvt", 4.5, 0.15, 2, "csbot_p", "p1d", "inp"),
    "xin_p_p": ("pfet_01v8_lvt", 10.5, 0.35, 3, "csbot_p", "p1db", "inp"),
    "xin_n_n": ("nfet_01v8_lvt", 4.5, 0.15, 2, "csbot_n", "p1d", "inn"),
    "xin_n_p": ("pfet_01v8_lvt", 10.5, 0.35, 3, "csbot_n", "p1db", "inn"),
    "xtop_cm_p": ("nfet_01v8_lvt", 2, 0.15, 1, "cstop_p", "p1", "vcm"),
    "xtop_sum_p": ("nfet_01v8_lvt", 2, 0.15, 1, "cstop_p", "p2", "sump"),
    "xtop_cm_n": ("nfet_01v8_lvt", 2, 0.15, 1, "cstop_n", "p1", "vcm"),
    "xtop_sum_n": ("nfet_01v8_lvt", 2, 0.15, 1, "cstop_n", "p2", "sumn"),
    "xrefp_p": ("pfet_01v8_lvt", 15, 0.35, 4, "csbot_p", "dpb", "vrefp"),
    "xrefn_n": ("nfet_01v8_lvt", 2, 0.15, 1, "csbot_n", "dp", "vrefn"),
    "xrefp_n": ("pfet_01v8_lvt", 15, 0.35, 4, "csbot_n", "dnb", "vrefp"),
    "xrefn_p": ("nfet_01v8_lvt", 2, 0.15, 1, "csbot_p", "dn", "vrefn"),
    "xtin_p_n": ("nfet_01v8_lvt", 1, 0.15, 1, "tin_p", "p1d", "x2p"),
    "xtin_p_p": ("pfet_01v8_lvt", 2, 0.35, 1, "tin_p", "p1db", "x2p"),
    "xtmid_p": ("nfet_01v8_lvt", 1, 0.15, 1, "tmid_p", "p1", "vcm"),
    "xtout_cm_p": ("nfet_01v8_lvt", 1, 0.15, 1, "tout_p", "p1", "vcm"),
    "xtout_sum_p": ("nfet_01v8_lvt", 1, 0.15, 1, "tout_p", "p2", "sumn"),
    "xtin_n_n": ("nfet_01v8_lvt", 1, 0.15, 1, "tin_n", "p1d", "x2n"),
    "xtin_n_p": ("pfet_01v8_lvt", 2, 0.35, 1, "tin_n", "p1db", "x2n"),
    "xtmid_n": ("nfet_01v8_lvt", 1, 0.15, 1, "tmid_n", "p1", "vcm"),
    "xtout_cm_n": ("nfet_01v8_lvt", 1, 0.15, 1, "tout_n", "p1", "vcm"),
    "xtout_sum_n": ("nfet_01v8_lvt", 1, 0.15, 1, "tout_n", "p2", "sump"),
    "xtin_sh_n": ("nfet_01v8_lvt", 1, 0.15, 1, "tin_p", "p2d", "tin_n"),
    "xtin_sh_p": ("pfet_01v8_lvt", 2, 0.35, 1, "tin_p", "p2db", "tin_n"),
    "xrst_sum_p": ("nfet_01v8_lvt", 2, 0.15, 1, "sump", "rsi", "vcm"),
    "xrst_sum_n": ("nfet_01v8_lvt", 2, 0.15, 1, "sumn", "rsi", "vcm"),
    "xrst_out_n": ("nfet_01v8_lvt", 4, 0.15, 2, "x1p", "rsi", "x1n"),
    "xrst_out_p": ("pfet_01v8_lvt", 10, 0.35, 4, "x1p", "rsib", "x1n"),
}

# n-well of each pmos
WELL = {"xrefp_p": "vrefp", "xrefp_n": "vrefp"}

# main array: 28 columns of 5 units, mirrored about the centre so every group has its centroid there.
# ci columns go in pairs to halve the sump-sumn edges, and each cs_p column stands beside a ci_p one.
PITCH = 10 + 1.5
COLUMNS = 28
ROWS = 5
HALF = ["ci_p", "ci_n", "ci_n", "ci_p", "ci_p", "ci_n", "ci_n", "ci_p", "ci_p", "ci_n", "ci_n", "ci_p", "cs_p", "cs_n"]
# the switch rows and the t network keep their places against the centre of the array
SHIFT = (COLUMNS - 20) / 2 * PITCH
GROUP = HALF + HALF[::-1]
TOP = {"ci_p": "sump", "ci_n": "sumn", "cs_p": "cstop_p", "cs_n": "cstop_n"}
BOTTOM = {"ci_p": "x1p", "ci_n": "x1n", "cs_p": "csbot_p", "cs_n": "csbot_n"}

# t network: one row of 5x5 units over a row of dummies
T_PITCH = 5 + 1.9
# input plates in the middle and output plates at the ends, so that no tin wire runs beside a tout wire
T_ROW = ["d", "tb_p", "sh_p", "sh_p", "ta_p", "d", "d", "ta_n", "sh_n", "sh_n", "tb_n", "d"]
T_X = 160.0 + SHIFT
T_Y = 92.0

STUB = 1.2
# met2 bottom-plate straps and met5 top-plate straps are narrow where they pass the dummy ring
STRAP = 2.0
PAD = 0.5
RISER = 0.5

# heights of the routing levels
SUMP_BUS = (76.0, 78.0)
SUMN_BUS = (79.5, 81.5)
CSTOP_N_JOIN = (84.0, 86.0)
CSTOP_P_JOIN = (88.0, 90.0)
NORTH_ROW = 110.0
X1P_BUS = (-10.0, -8.0)
X1N_BUS = (-13.5, -11.5)
CSBOT_N_JOIN = (-17.5, -16.0)
CSBOT_P_JOIN = (-21.5, -20.0)
CSBOT_N_TRACK = (-26.0, -24.5)
SOUTH_ROW = -30.0
# the east cs_n column carries csbot_n down to its track
CSBOT_N_X = (max(c for c, g in enumerate(GROUP) if g == "cs_n") + 1) * PITCH

NORTH_CLOCKS = ["p1", "p2", "rsi", "p1d", "p1db", "p2d", "p2db", "p1b", "p2b"]
SOUTH_CLOCKS = ["p1d", "p1db", "dp", "dpb", "dn", "dnb", "rsi", "rsib"]
NORTH_PORTS = ["vcm", "x2p", "x2n", "vdda"]
SOUTH_PORTS = ["inp", "inn", "vrefp", "vrefn", "vdda"]

# clocks and supply carried between the two switch rows, west of the array
WEST = {"vdda": -12.0, "rsi": -14.0, "p1d": -16.0, "p1db": -18.0}


def rect(cell, layer, x0, y0, x1, y1):
    return mos.rect(cell, layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def pad(cell, x, y, bottom, top):
    """A via stack centred on (x, y) from bottom to top, met1 to met5."""
    box = (x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    upper = "met4" if top == "met5" else top
    if bottom != upper:
        mos.via_stack(cell, box, bottom, upper)
    if top == "met5":
        mim.via4(cell, mim.Box(x - 0.45, y - 0.45, x + 0.45, y + 0.45))
        rect(cell, kit.MET5, x - 0.8, y - 0.8, x + 0.8, y + 0.8)


def vertical(cell, layer, x, y0, y1, width=RISER):
    return rect(cell, layer, x - width / 2, y0, x + width / 2, y1)


def horizontal(cell, layer, y, x0, x1, width):
    return rect(cell, layer, x0, y - width / 2, x1, y + width / 2)


class Switch:
    """A placed switch with a met3 pad beside the diffusion for each of its two nets."""

    def __init__(self, cell, name, x, y, flip, drain_side):
        kind, w, l, nf, drain, gate, source = DEVICES[name]
        self.name = name
        self.kind = kind
        self.gate_net = gate
        row = mos.transistor(kind, w, l, nf, d=drain, g=gate, s=source)
        # y is the diffusion edge away from the gate bar
        self.placed = row.place(cell, x, y - row.w if flip else y, flip)
        diff = self.placed.diff
        self.diff = diff
        self.flip = flip
        pmos = kind.startswith("pfet")
        sides = {drain: drain_side, source: "left" if drain_side == "right" else "right"}
        self.pad = {}
        for net, side in sides.items():
            band = self.placed.band[net]
            yc = (band[1] + band[3]) / 2
            # a pmos keeps its n-well tap between the diffusion and the source pad
            offset = STUB + (0.8 if pmos and net == source else 0)
            px = diff[0] - offset if side == "left" else diff[2] + offset
            rect(cell, kit.MET2, px, band[1], band[0] if side == "left" else band[2], band[3])
            pad(cell, px, yc, "met2", "met3")
            self.pad[net] = (px, yc)

        # gate to met2, for the drop to its clock bus
        bar = self.placed.gate[gate][0]
        self.gate = ((bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2)
        pad(cell, *self.gate, "met1", "met2")

        # n-well tap on the source side, its pad on the gate side
        self.well_pad = None
        if pmos:
            port_side = sides[source]
            if port_side == "left":
                tap = (diff[0] - 0.84, diff[1], diff[0] - 0.5, diff[3])
            else:
                tap = (diff[2] + 0.5, diff[1], diff[2] + 0.84, diff[3])
            mos.tap(cell, tap, "n")
            tx = (tap[0] + tap[2]) / 2
            ty = diff[1] - 0.55 if flip else diff[3] + 0.55
            rect(cell, kit.MET1, tx - 0.15, (diff[1] + diff[3]) / 2, tx + 0.15, ty)
            pad(cell, tx, ty, "met1", "met3")
            rect(cell, kit.NWELL, min(tap[0], diff[0]) - 0.18, diff[1] - 0.18,
                 max(tap[2], diff[2]) + 0.18, diff[3] + 0.18)
            self.well_pad = (tx, ty)
            self.well_net = WELL.get(name, "vdda")

    @property
    def extent(self):
        xs = [p[0] for p in self.pad.values()]
        if self.well_pad:
            xs.append(self.well_pad[0])
        return (min(xs + [self.diff[0]]) - PAD, max(xs + [self.diff[2]]) + PAD)


def place_row(cell, names, start, y, flip, gap=1.5):
    """Places switches left to right from start; names are (name, drain_side)."""
    switches = []
    x = start
    for name, drain_side in names:
        trial = Switch(gdstk.Cell("trial"), name, 0, y, flip, drain_side)
        left = trial.extent[0]
        switch = Switch(cell, name, x - left, y, flip, drain_side)
        switches.append(switch)
        x = switch.extent[1] + gap
    return switches


def draw_array(cell):
    big = mim.unit(10, 10, plate=None)
    columns = {}
    span = COLUMNS + 1
    for i in range(span + 1):
        for j in range(ROWS + 2):
            mim.place(cell, big, i * PITCH, j * PITCH)

    # core columns
    for column, group in enumerate(GROUP):
        x = (column + 1) * PITCH
        rect(cell, kit.MET3, x - 5.14, PITCH - 5.14, x + 5.14, ROWS * PITCH + 5.14)
        for j in range(1, ROWS):
            mim.via2(cell, mim.Box(x - STRAP / 2, j * PITCH + 5.1, x + STRAP / 2, (j + 1) * PITCH - 5.1))
        for j in range(1, ROWS + 1):
            mim.via4(cell, mim.Box(x - 0.8, j * PITCH - 2.4, x + 0.8, j * PITCH + 2.4))
        columns[column] = x

    # dummy ring, both plates on vssa
    right = span * PITCH
    top = (ROWS + 1) * PITCH
    for x0, y0, x1, y1 in ((0, 0, right, 0), (0, top, right, top), (0, 0, 0, top), (right, 0, right, top)):
        rect(cell, kit.MET3, x0 - 5.14, y0 - 5.14, x1 + 5.14, y1 + 5.14)
    ring = [(i, 0) for i in range(span + 1)] + [(span, j) for j in range(1, ROWS + 2)]
    ring += [(i, ROWS + 1) for i in range(span - 1, -1, -1)] + [(0, j) for j in range(ROWS, 0, -1)]
    edge = big.top.x1 - 0.1
    for (i0, j0), (i1, j1) in zip(ring, ring[1:]):
        xa, ya = min(i0, i1) * PITCH, min(j0, j1) * PITCH
        if j0 == j1:
            gap = mim.Box(xa + 5.15, ya - 1.4, xa + PITCH - 5.15, ya + 1.4)
            bridge = (xa + edge, ya - 1.5, xa + PITCH - edge, ya + 1.5)
        else:
            gap = mim.Box(xa - 1.4, ya + 5.15, xa + 1.4, ya + PITCH - 5.15)
            bridge = (xa - 1.5, ya + edge, xa + 1.5, ya + PITCH - edge)
        mim.via3(cell, gap)
        rect(cell, kit.MET4, *bridge)
    return columns


def draw_tnet(cell):
    """The two T networks in one row of 5x5 units over a row of dummies; returns the exits."""
    small = mim.unit(5, 5, plate=None)
    y_row = T_Y
    y_dummy = y_row - T_PITCH
    xs = [T_X + k * T_PITCH for k in range(len(T_ROW))]
    for x in xs:
        mim.place(cell, small, x, y_row)
        mim.place(cell, small, x, y_dummy)
    rect(cell, kit.MET3, xs[0] - 2.64, y_dummy - 2.64, xs[-1] + 2.64, y_dummy + 2.64)
    for x0, x1 in zip(xs, xs[1:]):
        mim.via3(cell, mim.Box(x0 + 2.65, y_dummy - 1.2, x1 - 2.65, y_dummy + 1.2))
        rect(cell, kit.MET4, x0 + 2.0, y_dummy - 1.2, x1 - 2.0, y_dummy + 1.2)

    # dummies to the main ring's vssa plate
    rect(cell, kit.MET3, xs[0] - 1.0, (ROWS + 1) * PITCH, xs[0] + 1.0, y_dummy)

    exits = {}
    for k, (x, role) in enumerate(zip(xs, T_ROW)):
        rect(cell, kit.MET3, x - 2.64, y_row - 2.64, x + 2.64, y_row + 2.64)
        if role == "d" or role.startswith("sh"):
            # bottom plate joined to the dummy row
            rect(cell, kit.MET3, x - 2.64, y_dummy, x + 2.64, y_row)
        if role == "d":
            mim.via3(cell, mim.Box(x - 1.2, y_dummy + 2.65, x + 1.2, y_row - 2.65))
            rect(cell, kit.MET4, x - 1.2, y_dummy + 2.0, x + 1.2, y_row - 2.0)
        if role.startswith("t"):
            net = {"ta": "tin", "tb": "tout"}[role[:2]] + role[2:]
            rect(cell, kit.MET3, x - 1.0, y_row, x + 1.0, y_row + 5.0)
            exits[net] = (x, y_row + 5.0)
        if k + 1 < len(T_ROW) and role != "d" and T_ROW[k + 1] != "d":
            rect(cell, kit.MET4, x + 2.0, y_row - 0.6, x + T_PITCH - 2.0, y_row + 0.6)
    for net, k in (("tmid_p", 2), ("tmid_n", 9)):
        x = xs[k]
        rect(cell, kit.MET4, x - 0.5, y_row + 2.0, x + 0.5, y_row + 4.55)
        pad(cell, x, y_row + 4.3, "met3", "met4")
        exits[net] = (x, y_row + 4.3)
    return exits


def build():
    cell = gdstk.Cell("felspar_int1_sc")
    columns = draw_array(cell)
    exits = draw_tnet(cell)

    # top plates up to the summing buses and the cstop joins
    reach = {"sump": SUMP_BUS, "sumn": SUMN_BUS, "cstop_n": CSTOP_N_JOIN, "cstop_p": CSTOP_P_JOIN}
    for column, x in columns.items():
        net = TOP[GROUP[column]]
        low, high = reach[net]
        rect(cell, kit.MET5, x - 0.8, PITCH - 2.31, x + 0.8, high)
        if net in ("sump", "sumn"):
            mim.via4(cell, mim.Box(x - 0.8, low + 0.1, x + 0.8, high - 0.1))
    bus_west = columns[0] - STRAP / 2
    bus_east = (COLUMNS + 1) * PITCH + 5.0
    horizontal(cell, kit.MET4, sum(SUMP_BUS) / 2, bus_west, bus_east, 2.0)
    horizontal(cell, kit.MET4, sum(SUMN_BUS) / 2, bus_west, bus_east, 2.0)
    cs_p = [x for c, x in columns.items() if GROUP[c] == "cs_p"]
    cs_n = [x for c, x in columns.items() if GROUP[c] == "cs_n"]
    rect(cell, kit.MET5, min(cs_n) - 0.8, CSTOP_N_JOIN[0], max(cs_n) + 0.8, CSTOP_N_JOIN[1])
    rect(cell, kit.MET5, min(cs_p) - 0.8, CSTOP_P_JOIN[0], max(cs_p) + 0.8, CSTOP_P_JOIN[1])

    # bottom plates down to the x1 buses and the csbot joins
    reach = {"x1p": X1P_BUS, "x1n": X1N_BUS, "csbot_n": CSBOT_N_JOIN, "csbot_p": CSBOT_P_JOIN}
    for column, x in columns.items():
        net = BOTTOM[GROUP[column]]
        low, high = reach[net]
        rect(cell, kit.MET2, x - STRAP / 2, low, x + STRAP / 2, ROWS * PITCH - 5.1)
        mim.via2(cell, mim.Box(x - STRAP / 2 + 0.1, low + 0.1, x + STRAP / 2 - 0.1, high - 0.1))
    horizontal(cell, kit.MET3, sum(X1P_BUS) / 2, bus_west, bus_east, 2.0)
    horizontal(cell, kit.MET3, sum(X1N_BUS) / 2, bus_west, bus_east, 2.0)
    rect(cell, kit.MET3, min(cs_n) - STRAP / 2, CSBOT_N_JOIN[0], max(cs_n) + STRAP / 2, CSBOT_N_JOIN[1])
    rect(cell, kit.MET3, min(cs_p) - STRAP / 2, CSBOT_P_JOIN[0], max(cs_p) + STRAP / 2, CSBOT_P_JOIN[1])

    # one csbot_n strap goes on under the csbot_p join to the csbot_n track
    x = CSBOT_N_X
    rect(cell, kit.MET2, x - STRAP / 2, CSBOT_N_TRACK[0], x + STRAP / 2, CSBOT_N_JOIN[1])
    mim.via2(cell, mim.Box(x - 0.9, CSBOT_N_TRACK[0] + 0.1, x + 0.9, CSBOT_N_TRACK[1] - 0.1))

    # port labels at the east end, towards the ota
    for net, layer, (low, high) in (("sump", kit.MET4, SUMP_BUS), ("sumn", kit.MET4, SUMN_BUS),
                                    ("x1p", kit.MET3, X1P_BUS), ("x1n", kit.MET3, X1N_BUS)):
        mos.label(cell, layer, (bus_east - 1.0, low, bus_east, high), net)

    # north switches
    north = place_row(cell, [("xrst_sum_p", "right"), ("xtop_cm_p", "right"), ("xtop_sum_p", "right")],
                      104.0 + SHIFT, NORTH_ROW, False)
    north += place_row(cell, [("xtop_sum_n", "left"), ("xtop_cm_n", "left"), ("xrst_sum_n", "left")],
                       121.0 + SHIFT, NORTH_ROW, False)
    north += place_row(cell, [("xtout_sum_p", "right"), ("xtout_cm_p", "left")], 150.0 + SHIFT, NORTH_ROW, False)
    north += place_row(cell, [("xtmid_p", "left")], exits["tmid_p"][0] - PAD, NORTH_ROW, False)
    north += place_row(cell, [("xtin_p_n", "left"), ("xtin_p_p", "left"), ("xtin_sh_n", "left"),
                              ("xtin_sh_p", "left"), ("xtin_n_n", "left"), ("xtin_n_p", "left")],
                       178.5 + SHIFT, NORTH_ROW, False)
    north += place_row(cell, [("xtmid_n", "left")], exits["tmid_n"][0] - PAD, NORTH_ROW, False)
    north += place_row(cell, [("xtout_cm_n", "left")], exits["tmid_n"][0] + 5.2, NORTH_ROW, False)
    # the sump riser passes east of the t network
    north += place_row(cell, [("xtout_sum_n", "left")], T_X + 11 * T_PITCH + 0.6, NORTH_ROW, False)

    # south switches
    south = place_row(cell, [("xrst_out_p", "right"), ("xrst_out_n", "right")], 70.0 + SHIFT, SOUTH_ROW, True)
    south += place_row(cell, [("xrefp_p", "right"), ("xin_p_p", "right"), ("xin_p_n", "right"),
                              ("xrefn_p", "right")], 97.0 + SHIFT, SOUTH_ROW, True)
    south += place_row(cell, [("xrefn_n", "left"), ("xin_n_n", "left"), ("xin_n_p", "left"),
                              ("xrefp_n", "left")], 131.0 + SHIFT, SOUTH_ROW, True)

    north_links = route_north(cell, north, exits)
    route_south(cell, south, north_links)
    return cell


def rows_box(switches):
    boxes = [s.placed.bbox for s in switches]
    x0 = min(min(b[0] for b in boxes), min(s.extent[0] for s in switches))
    x1 = max(max(b[2] for b in boxes), max(s.extent[1] for s in switches))
    return (x0, min(b[1] for b in boxes), x1, max(b[3] for b in boxes))


def buses(cell, names, y0, step, x0, x1, layer, width, west_margin):
    """Horizontal buses from y0 in steps, reaching west to WEST for the carried nets; returns each bus's height."""
    heights = {}
    for index, name in enumerate(names):
        y = y0 + index * step
        left = WEST[name] - west_margin if name in WEST else x0
        horizontal(cell, layer, y, left, x1, width)
        if layer == kit.MET1:
            mos.label(cell, kit.MET1, (x1 - 1.0, y - width / 2, x1, y + width / 2), name)
        heights[name] = y
    return heights


def clock_buses(cell, names, y0, step, x0, x1):
    """met1 clock buses, labelled at their east ends."""
    return buses(cell, names, y0, step, x0, x1, kit.MET1, 0.5, 1.0)


def port_buses(cell, names, y0, step, x0, x1):
    return buses(cell, names, y0, step, x0, x1, kit.MET4, 1.5, 0.5)


def drop_gates(cell, switches, clocks):
    for switch in switches:
        x, y = switch.gate
        target = clocks[switch.gate_net]
        vertical(cell, kit.MET2, x, y, target, 0.4)
        pad(cell, x, target, "met1", "met2")


def route_north(cell, switches, exits):
    box = rows_box(switches)
    inner = (box[0] - 1.0, box[1] - 1.0, box[2] + 1.0, box[3] + 1.0)
    mos.ring(cell, inner, "p")
    clocks = clock_buses(cell, NORTH_CLOCKS, inner[3] + 2.0, 1.0, inner[0], inner[2])
    ports = port_buses(cell, NORTH_PORTS, inner[3] + 2.0 + len(NORTH_CLOCKS) + 1.5, 2.5, inner[0], inner[2])
    drop_gates(cell, switches, clocks)

    # vssa: ring to the dummy ring's north-west corner
    y_tie = (inner[1] + inner[3]) / 2
    horizontal(cell, kit.MET1, y_tie, 0.0, inner[0], 0.5)
    pad(cell, 0.0, y_tie, "met1", "met4")
    vertical(cell, kit.MET4, 0.0, (ROWS + 1) * PITCH, y_tie, 1.0)

    low = {"sump": sum(SUMP_BUS) / 2, "sumn": sum(SUMN_BUS) / 2, "cstop_p": sum(CSTOP_P_JOIN) / 2,
           "cstop_n": sum(CSTOP_N_JOIN) / 2}
    tracks = ["tout_p", "tout_n", "tin_p", "tin_n"]
    track_y = {net: T_Y + 7.0 + 1.6 * index for index, net in enumerate(tracks)}
    spans = {}
    for switch in switches:
        for net, (x, y) in switch.pad.items():
            if net in ports:
                vertical(cell, kit.MET3, x, y, ports[net])
                pad(cell, x, ports[net], "met3", "met4")
            elif net in low:
                vertical(cell, kit.MET3, x, low[net], y)
                pad(cell, x, low[net], "met3", "met5" if net.startswith("cstop") else "met4")
            elif net in track_y:
                vertical(cell, kit.MET3, x, track_y[net], y)
                pad(cell, x, track_y[net], "met3", "met4")
                spans.setdefault(net, []).append(x)
            else:
                vertical(cell, kit.MET3, x, exits[net][1], y)
        if switch.well_pad:
            x, y = switch.well_pad
            vertical(cell, kit.MET3, x, y, ports[switch.well_net])
            pad(cell, x, ports[switch.well_net], "met3", "met4")
    for net in tracks:
        x, y = exits[net]
        vertical(cell, kit.MET3, x, y - 0.5, track_y[net])
        pad(cell, x, track_y[net], "met3", "met4")
        spans[net].append(x)
        horizontal(cell, kit.MET4, track_y[net], min(spans[net]) - 0.3, max(spans[net]) + 0.3, 0.6)

    for net, y in ports.items():
        mos.label(cell, kit.MET4, (inner[2] - 1.0, y - 0.5, inner[2], y + 0.5), net)
    return west_links(cell, clocks, ports)


def west_links(cell, clocks, ports):
    """Pads on the west ends of the buses that the south row shares; returns their heights."""
    heights = {}
    for net, x in WEST.items():
        y = ports[net] if net in ports else clocks[net]
        heights[net] = y
        pad(cell, x, y, "met4" if net in ports else "met1", "met4")
    return heights


def route_south(cell, switches, north_links):
    box = rows_box(switches)
    inner = (box[0] - 1.0, box[1] - 1.0, box[2] + 1.0, box[3] + 1.0)
    mos.ring(cell, inner, "p")
    clocks = clock_buses(cell, SOUTH_CLOCKS[::-1], inner[1] - 2.0 - len(SOUTH_CLOCKS) + 1, 1.0,
                         inner[0], inner[2])
    ports = port_buses(cell, SOUTH_PORTS[::-1], inner[1] - 2.0 - len(SOUTH_CLOCKS) - 1.5 - 2.5 * 4, 2.5,
                       inner[0], inner[2])
    drop_gates(cell, switches, clocks)

    # vssa: ring to a dummy of the south row
    x_tie = 5 * PITCH
    pad(cell, x_tie, inner[3] + 0.17, "met1", "met4")
    vertical(cell, kit.MET4, x_tie, inner[3], 0.0, 1.0)
    mos.label(cell, kit.MET1, (inner[0] - 0.34, inner[1], inner[0], inner[3]), "vssa")

    centre = CSBOT_N_X
    for switch in switches:
        for net, (x, y) in switch.pad.items():
            if net in ports:
                vertical(cell, kit.MET3, x, ports[net], y)
                pad(cell, x, ports[net], "met3", "met4")
            elif net == "csbot_p":
                vertical(cell, kit.MET3, x, y, sum(CSBOT_P_JOIN) / 2)
            elif net == "csbot_n":
                vertical(cell, kit.MET3, x, y, sum(CSBOT_N_TRACK) / 2)
            elif net == "x1n":
                vertical(cell, kit.MET3, x, y, sum(X1N_BUS) / 2)
            elif net == "x1p":
                turn = X1N_BUS[0] - 1.5
                vertical(cell, kit.MET3, x, y, turn)
                pad(cell, x, turn, "met3", "met4")
                vertical(cell, kit.MET4, x, turn, sum(X1P_BUS) / 2)
                pad(cell, x, sum(X1P_BUS) / 2, "met3", "met4")
        if switch.well_pad:
            x, y = switch.well_pad
            vertical(cell, kit.MET3, x, ports[switch.well_net], y)
            pad(cell, x, ports[switch.well_net], "met3", "met4")
    xs = [x for s in switches for net, (x, y) in s.pad.items() if net == "csbot_n"]
    horizontal(cell, kit.MET3, sum(CSBOT_N_TRACK) / 2, centre - 1.0, max(xs) + 0.25, 1.5)

    for net, y in ports.items():
        mos.label(cell, kit.MET4, (inner[2] - 1.0, y - 0.5, inner[2], y + 0.5), net)
    for net, x in WEST.items():
        y = ports[net] if net in ports else clocks[net]
        pad(cell, x, y, "met4" if net in ports else "met1", "met4")
        vertical(cell, kit.MET4, x, y, north_links[net], 1.0)
