"""Bias block (felspar_bias): self-cascoded nmos mirror, MODE switches, VCMO divider and bypass."""

from dataclasses import astuple

import gdstk

import kit
import mim
import mos
import res

# unit halves, as in circuits/felspar_bias.spice: (device, total width um, length um, fingers)
TOP = ("nfet_01v8", 48, 3, 4)
BOTTOM = ("nfet_01v8", 2, 4, 1)
SWITCH = ("nfet_01v8", 1, 0.15, 1)

# unit placement, lower row then upper row; the upper row mirrors the lower one through the array's
# centre, so every group but the single ib2 unit (paired with an ib2sw one) has its centroid there
ROWS = [["b", "e", "r", "a", "b", "r", "c", "b"],
        ["b", "e", "r", "b", "a", "r", "e", "b"]]
DRAIN = {"r": "iref", "a": "ib1", "b": "ib1sw", "c": "ib2", "e": "ib2sw"}

# channel trunks from the bottom up, on met3 at TRUNK_PITCH about the channel's centre
TRUNKS = ["ib1sw", "ib1", "iref", "ib2", "ib2sw"]
TRUNK_PITCH = 0.9
TRUNK = 0.5
# top-device diffusions stand this far each side of the channel's centre, clear of the outer trunks' pads
CHANNEL = 2.5
# from a bottom device's diffusion to its top device's
STACK = 3.2
GAP = 1.0
SPACE = 0.4
STUB = 0.5

# divider: four segments between two dummy strips, l = 50 um each
SEGMENT = 50.0
DIVIDER = ["vssa", "r0", "r1", "r2", "r3", "vssa"]

BYPASS = 20.0
BYPASS_UNITS = (2, 2)


def rect(cell, layer, box):
    return mos.rect(cell, layer, box)


def middle(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def union(*boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def via1(cell, x, y):
    """One via1 with square met1 and met2 pads."""
    rect(cell, kit.VIA1, (x - 0.075, y - 0.075, x + 0.075, y + 0.075))
    rect(cell, kit.MET1, (x - 0.16, y - 0.16, x + 0.16, y + 0.16))
    rect(cell, kit.MET2, (x - 0.16, y - 0.16, x + 0.16, y + 0.16))


def via2(cell, x, y):
    """One via2 with met2 and met3 pads, 0.4 by 0.5."""
    rect(cell, kit.VIA2, (x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    rect(cell, kit.MET2, (x - 0.2, y - 0.25, x + 0.2, y + 0.25))
    rect(cell, kit.MET3, (x - 0.2, y - 0.25, x + 0.2, y + 0.25))


def stack(cell, x, y, bottom, top, size=0.6):
    return mos.via_stack(cell, (x - size / 2, y - size / 2, x + size / 2, y + size / 2), bottom, top)


def vline(cell, layer, x, y0, y1, width=STUB):
    return rect(cell, layer, (x - width / 2, min(y0, y1), x + width / 2, max(y0, y1)))


def hline(cell, layer, x0, x1, y, width=STUB):
    return rect(cell, layer, (min(x0, x1), y - width / 2, max(x0, x1), y + width / 2))


def rows():
    """Unit and dummy rows, cached by mos."""
    kind, width, length, count = TOP
    kind_b, width_b, length_b, _ = BOTTOM
    units = {}
    for letter, drain in DRAIN.items():
        units[letter] = (mos.transistor(kind, width, length, count, d=drain, g="iref", s="src_" + letter),
                         mos.transistor(kind_b, width_b, length_b, 1, d="src_" + letter, g="iref", s="vssa"))
    dummies = (mos.Row(kind, width / count, length, ["vssa"], ["vssa", "vssa"]),
               mos.Row(kind_b, width_b, length_b, ["vssa"], ["vssa", "vssa"]))
    return units, dummies


def build():
    """Return the felspar_bias cell."""
    cell = gdstk.Cell("felspar_bias")
    ports = {}
    units, dummies = rows()
    top_w = TOP[1] / TOP[3]
    unit_width = units["r"][0].width
    dummy_width = dummies[0].width
    pitch = unit_width + GAP

    # rows: bottom devices outward, top devices facing the channel
    y0 = 0.0
    yc = y0 + STACK + top_w + CHANNEL
    columns = [dummy_width + GAP + index * pitch for index in range(len(ROWS[0]))]
    right_dummy = columns[-1] + unit_width + GAP
    placed = []
    for row_index, letters in enumerate(ROWS):
        flip = row_index == 1
        row = []
        for x, letter in zip(columns, letters):
            top_row, bottom_row = units[letter]
            xb = x + (unit_width - bottom_row.width) / 2
            if flip:
                top = top_row.place(cell, x, yc + CHANNEL, flip=True)
                bottom = bottom_row.place(cell, xb, yc + CHANNEL + top_w + STACK - BOTTOM[1], flip=True)
            else:
                top = top_row.place(cell, x, yc - CHANNEL - top_w)
                bottom = bottom_row.place(cell, xb, y0)
            row.append((letter, top, bottom))
        ends = []
        for x in (0.0, right_dummy):
            xb = x + (dummy_width - dummies[1].width) / 2
            if flip:
                top = dummies[0].place(cell, x, yc + CHANNEL, flip=True)
                bottom = dummies[1].place(cell, xb, yc + CHANNEL + top_w + STACK - BOTTOM[1], flip=True)
            else:
                top = dummies[0].place(cell, x, yc - CHANNEL - top_w)
                bottom = dummies[1].place(cell, xb, y0)
            ends.append((top, bottom))
        placed.append((row, ends))

    # mode switches right of the array, on the channel's centre line
    kind, width, length, _ = SWITCH
    switch_rows = [mos.transistor(kind, width, length, 1, d=d, g="mode", s=s, bands=[], strip=0.8)
                   for d, s in (("ib1", "ib1sw"), ("ib2", "ib2sw"))]
    x_switch = right_dummy + dummy_width + 2.0
    switches = []
    for row in switch_rows:
        switches.append(row.place(cell, x_switch, yc - width / 2))
        x_switch += row.width + 2.0
    array = union(*[p.bbox for row, ends in placed for _, t, b in row for p in (t, b)],
                  *[p.bbox for _, ends in placed for pair in ends for p in pair],
                  *[p.bbox for p in switches])

    # divider above the array, over a tap strip of its own
    y_split = array[3] + SPACE
    split = (array[0], y_split, array[2], y_split + mos.TAP_WIDTH)
    y_res = split[3] + 1.0 + res.RPM_SIDE
    x_res = array[2] - 2 * (res.SLOT + res.POLY_END) - SEGMENT - res.RPM_END - 2.0
    pads, outline = res.strips(cell, x_res, y_res, SEGMENT, len(DIVIDER))
    inner = mos.grow(union(array, outline), SPACE)
    inner = (inner[0], inner[1], inner[2], outline[3] + 1.0)
    ring = mos.ring(cell, inner, "p")
    left_side, bottom_side, right_side, top_side = ring
    # the vertical sides' met1 stops short of the corners by less than a spacing, so fill the corners
    for side in (left_side, right_side):
        x = middle(side)[0]
        for y, inward in ((middle(bottom_side)[1], 2.0), (middle(top_side)[1], -2.0)):
            vline(cell, kit.MET1, x, y, y + inward, 0.32)
    split_metal = mos.tap(cell, (inner[0], split[1], inner[2], split[3]), "p")
    rect(cell, kit.MET1, (left_side[0], split_metal[1], right_side[2], split_metal[3]))

    # channel tap, tied to the ring's left side
    channel_end = right_dummy + dummy_width + 0.6
    channel_metal = mos.tap(cell, (inner[0], yc - mos.TAP_WIDTH / 2, channel_end, yc + mos.TAP_WIDTH / 2), "p")
    rect(cell, kit.MET1, (left_side[0], channel_metal[1], channel_metal[2], channel_metal[3]))

    # trunks
    trunk_y = {net: yc + (index - (len(TRUNKS) - 1) / 2) * TRUNK_PITCH for index, net in enumerate(TRUNKS)}
    trunk_x = {net: [] for net in TRUNKS}

    for row_index, (row, ends) in enumerate(placed):
        upper = row_index == 1

        # gate lines of the top and the bottom devices
        for attribute in (1, 2):
            bars = [entry[attribute].gate["iref"][0] for entry in row]
            rect(cell, kit.MET1, (bars[0][0], bars[0][1], bars[-1][2], bars[0][3]))

        for letter, top, bottom in row:
            net = DRAIN[letter]
            x_stub = top.diff[0] + (11.4 if upper else 2.0)

            # drain stub to its trunk
            band = top.band[net]
            y_band = middle(band)[1]
            vline(cell, kit.MET2, x_stub, y_band, trunk_y[net])
            via2(cell, x_stub, trunk_y[net])
            trunk_x[net].append(x_stub)

            # the pair's middle node
            x_mid = middle(bottom.diff)[0]
            source = "src_" + letter
            vline(cell, kit.MET2, x_mid, middle(bottom.band[source])[1], middle(top.band[source])[1], 1.0)

            # source to the ring or the split tap
            y_rail = middle(split_metal if upper else bottom_side)[1]
            vline(cell, kit.MET2, x_mid, middle(bottom.band["vssa"])[1], y_rail, 1.0)
            for dx in (-0.25, 0.25):
                via1(cell, x_mid + dx, y_rail)

        # iref riser in the middle gap, through both gate lines
        gap_x = (row[3][1].diff[2] + row[4][1].diff[0]) / 2
        y_gates = [middle(row[0][2].gate["iref"][0])[1], middle(row[0][1].gate["iref"][0])[1]]
        vline(cell, kit.MET2, gap_x, y_gates[0], trunk_y["iref"], 0.4)
        for y in y_gates:
            via1(cell, gap_x, y)
        if not upper:
            via2(cell, gap_x, trunk_y["iref"])
            trunk_x["iref"].append(gap_x)

        # dummies tied to the ring sides
        for (top, bottom), side in zip(ends, (left_side, right_side)):
            for dummy in (top, bottom):
                band = dummy.band["vssa"]
                x_side = middle(side)[0]
                rect(cell, kit.MET2, (min(band[0], x_side - 0.3), band[1], max(band[2], x_side + 0.3), band[3]))
                via1(cell, x_side, middle(band)[1])

    # switches: columns down (ib1) or up (ib2) to their trunks, gates joined on met1
    for placed_switch, (drain, source) in zip(switches, (("ib1", "ib1sw"), ("ib2", "ib2sw"))):
        for column, net in ((placed_switch.column[0], source), (placed_switch.column[1], drain)):
            x = middle(column)[0]
            vline(cell, kit.MET2, x, middle(column)[1], trunk_y[net], 0.26)
            via2(cell, x, trunk_y[net])
            trunk_x[net].append(x)
    bars = [placed_switch.gate["mode"][0] for placed_switch in switches]
    mode_line = rect(cell, kit.MET1, (bars[0][0], bars[0][1], inner[2] - 0.6, bars[0][3]))
    ports["mode"] = (kit.MET1, mode_line)

    for net, xs in trunk_x.items():
        x_end = max(xs) + 0.2
        if net in ("ib1", "ib2", "iref"):
            x_end = inner[2] - 0.6
        box = hline(cell, kit.MET3, min(xs) - 0.2, x_end, trunk_y[net], TRUNK)
        if net in ("ib1", "ib2", "iref"):
            ports[net] = (kit.MET3, (x_end - 1.0, box[1], x_end, box[3]))

    # divider: vdda, rtop, vcmo and rbot by met1 jumpers, dummies and the bottom end to the ring
    def jump(first, second, side):
        a = pads[first][side]
        b = pads[second][side]
        return rect(cell, kit.MET1, union(a, b))

    left, right = 0, 1
    jump(1, 2, left)
    jump(3, 4, left)
    vcmo_jump = jump(2, 3, right)
    jump(4, 5, right)
    for side in (left, right):
        pad = pads[0][side]
        rect(cell, kit.MET1, (pad[0], split_metal[1], pad[2], pad[3]))
        pad = pads[5][side]
        rect(cell, kit.MET1, (pad[0], pad[1], pad[2], top_side[3]))

    # vdda out to the right on met2, vcmo up to met4
    pad = pads[1][right]
    y_vdda = middle(pad)[1]
    x_out = pad[2] + 1.0
    for dx in (0.6, 1.2, 1.8):
        via1(cell, pad[0] + dx, y_vdda)
    vdda_line = hline(cell, kit.MET2, pad[0] + 0.4, inner[2] - 0.6, y_vdda, 0.32)
    ports["vdda"] = (kit.MET2, (inner[2] - 1.6, vdda_line[1], inner[2] - 0.6, vdda_line[3]))
    y_vcmo = middle(vcmo_jump)[1]
    for dx in (0.6, 1.2, 1.8):
        via1(cell, vcmo_jump[0] + dx, y_vcmo)
    hline(cell, kit.MET2, vcmo_jump[0] + 0.4, x_out, y_vcmo, 0.32)
    stack(cell, x_out, y_vcmo, "met2", "met4", 0.8)

    # bypass: units on one met3 plate right of the ring, top plates joined on met4
    columns_cap, rows_cap = BYPASS_UNITS
    unit = mim.unit(BYPASS, BYPASS, plate=None, name="felspar_bias_mim")
    step = BYPASS + mim.CAPM_SPACE
    x_cap = ring[2][2] + 4.0 + BYPASS / 2
    y_cap = inner[3] - BYPASS / 2
    caps = [mim.place(cell, unit, x_cap + i * step, y_cap - j * step) for i in range(columns_cap)
            for j in range(rows_cap)]
    capm = union(*[astuple(c.capm) for c in caps])
    plate = rect(cell, kit.MET3, (capm[0] - 2.0, capm[1] - 0.2, capm[2] + 0.2, capm[3] + 0.2))
    top_plate = rect(cell, kit.MET4, union(*[astuple(c.top) for c in caps]))

    # plate to the ring's right side down a via column
    mos.via_stack(cell, (plate[0] + 0.2, capm[1], plate[0] + 1.0, capm[3]), "met1", "met3")
    for y in (capm[1] + 2.0, middle(capm)[1], capm[3] - 2.0):
        hline(cell, kit.MET1, right_side[0], plate[0] + 0.6, y, 1.0)

    # vcmo over the ring to the top plate
    vcmo_line = hline(cell, kit.MET4, x_out, top_plate[0] + 1.0, y_vcmo, 0.8)
    ports["vcmo"] = (kit.MET4, vcmo_line)
    ports["vssa"] = (kit.MET1, left_side)

    for net, (layer, box) in ports.items():
        mos.label(cell, layer, box, net)
    return cell
