"""First OTA of the first integrator (felspar_ota), drawn with gdstk."""

from dataclasses import astuple

import gdstk

import kit
import mim
import mos

# device sizes: (device, total width um, length um, fingers), as in circuits/felspar_ota.spice
SIZES = {
    "tail": ("pfet_01v8", 320, 2, 32),                  # xtail
    "pair": ("pfet_01v8_lvt", 200, 1, 10),              # xinp, xinn
    "sink": ("nfet_01v8", 268.8, 5, 16),                # xsinkp, xsinkn
    "cascode_n": ("nfet_01v8", 51.2, 0.5, 4),           # xcasnp, xcasnn
    "cascode_p": ("pfet_01v8_lvt", 192, 0.5, 4),        # xcaspp, xcaspn
    "source": ("pfet_01v8", 160, 2, 16),                # xsrcp, xsrcn
    "mirror": ("pfet_01v8", 10, 2, 1),                  # xmb, xmbn, xmrt, xmrs
    "bias_cascode": ("nfet_01v8", 3.2, 0.5, 1),         # xmbnd, xmbpc, xmrcn
    "bias_sink": ("nfet_01v8", 1.55, 5, 1),              # xmbnb, xmbpb
    "bias_diode": ("pfet_01v8_lvt", 3, 2, 1),           # xmbpd
    "replica_cascode": ("pfet_01v8_lvt", 12, 0.5, 1),   # xmrcp
    "replica_sink": ("nfet_01v8", 16.8, 5, 1),          # xmrn
    "switch_n": ("nfet_01v8_lvt", 0.84, 0.15, 1),       # xsa*, xsb* on p1, p2
    "switch_p": ("pfet_01v8_lvt", 0.84, 0.35, 1),       # xsa*, xsb* on p1b, p2b
}

# sense capacitors a side, in parallel
SENSE_UNITS = 2

# rows that the sink fingers, and the source and tail fingers, are spread over
# four sink rows keep the fingers 16.8 um wide, because a 33.6 um finger put its middle over 15 um from a tap
SINK_ROWS = 4
SOURCE_ROWS = 2

CMFB_CAP = 10.0
SPACE = 0.4
TRUNK = 0.5
PAD = 0.5
WELL_GAP = 1.3


def finger(name):
    device, width, length, count = SIZES[name]
    return device, width / count, length, count


def rect(cell, layer, box):
    return mos.rect(cell, layer, box)


def hline(cell, layer, x0, x1, y, width=TRUNK):
    return rect(cell, layer, (min(x0, x1), y - width / 2, max(x0, x1), y + width / 2))


def vline(cell, layer, x, y0, y1, width=TRUNK):
    return rect(cell, layer, (x - width / 2, min(y0, y1), x + width / 2, max(y0, y1)))


def via(cell, x, y, bottom, top, width=PAD, height=PAD):
    return mos.via_stack(cell, (x - width / 2, y - height / 2, x + width / 2, y + height / 2), bottom, top)


def band_via(cell, x, band, top="met3"):
    """via stack from a met2 band at x, no taller than the band."""
    return via(cell, x, (band[1] + band[3]) / 2, "met2", top, PAD, min(PAD, band[3] - band[1]))


def middle(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def union(*boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def place(cell, row, x, bottom, flip=False):
    """Place row with its outline's lower edge at bottom and its diffusion starting at x."""
    if flip:
        offset = row.w - row.bbox[3]
    else:
        offset = row.bbox[1]
    return row.place(cell, x, bottom - offset, flip)


def place_centred(cell, row, xc, bottom, flip=False):
    return place(cell, row, xc - row.width / 2, bottom, flip)


def strap(cell, bar):
    """met2 over a gate bar, with via1 along it; a short bar gets a wider pad."""
    xc = (bar[0] + bar[2]) / 2
    box = (min(bar[0], xc - 0.2), bar[1], max(bar[2], xc + 0.2), bar[3])
    return mos.via_stack(cell, box, "met1", "met2")


def unit_pattern(units):
    """ABBA order of drain-sharing finger pairs for two matched devices."""
    return ["A" if index % 4 in (0, 3) else "B" for index in range(units)]


def interdigitated(kind, w, l, nets, pattern, rail, gate, singles=(None, None), bands=None):
    """Row of drain-sharing finger pairs of two devices (drain nets A and B) in the given order.

    Shorted dummies on the rail close both ends, and a single finger of another
    device may stand outside each dummy (singles = (left drain, right drain)).
    """
    strips = [rail, rail]
    gates = [rail]
    for name in pattern:
        strips += [nets[name], rail]
        gates += [gate, gate]
    strips += [rail]
    gates += [rail]
    if singles[0]:
        strips = [singles[0]] + strips
        gates = [gate] + gates
    if singles[1]:
        strips = strips + [singles[1]]
        gates = gates + [gate]
    return mos.Row(kind, w, l, gates, strips, gate_side={gate: "top", rail: "bottom"}, bands=bands, well=False)


def pair_row(kind, w, l, half, left, right, gate_side):
    """One row of the input quad: the left device's fingers, then the right one's, around a shared tail strip.

    left and right are (gate, drain). Returns the row and whether its ends are tail strips.
    """
    outward = ["tail" if index % 2 == 0 else "D" for index in range(half + 1)]
    strips = [left[1] if s == "D" else s for s in reversed(outward)] + \
             [right[1] if s == "D" else s for s in outward[1:]]
    gates = [left[0]] * half + [right[0]] * half
    ends_on_tail = strips[0] == "tail"
    if ends_on_tail:
        strips = ["tail"] + strips + ["tail"]
        gates = ["tail"] + gates + ["tail"]
    outer = "top" if gate_side == "bottom" else "bottom"
    side = {left[0]: gate_side, right[0]: gate_side, "tail": outer}
    row = mos.Row(kind, w, l, gates, strips, gate_side=side, bands=["tail", "foldn", "foldp"], well=False)
    return row, ends_on_tail


def strip_centre(placed, index):
    box = placed.strip[index]
    return (box[0] + box[2]) / 2


def bands_to_ring(cell, rows, net, ring):
    """Runs each row's met2 band of net across to the ring's left and right sides."""
    left_side, _, right_side, _ = ring
    for row in rows:
        band = row.band[net]
        rect(cell, kit.MET2, (left_side[0], band[1], right_side[2], band[3]))
        for side_box in (left_side, right_side):
            mos.via_stack(cell, (side_box[0] - 0.05, band[1], side_box[2] + 0.05, band[3]), "met1", "met2")


def build():
    """Return the felspar_ota cell, sized from SIZES."""
    cell = gdstk.Cell("felspar_ota")
    ports = {}

    # sink rows, bottom up
    kind, w, l, nf = finger("sink")
    if nf % 2 or nf % SINK_ROWS:
        raise ValueError("sink fingers must split evenly into drain-sharing pairs on every row")
    order = unit_pattern(nf)
    per_row = nf // SINK_ROWS
    sinks = []
    sink_taps = []
    y = 0.0
    for index in range(SINK_ROWS):
        # the fold bands swap on alternate rows, so that each fold node lies beside the cmc bar equally
        folds = ["foldp", "foldn"] if index % 2 == 0 else ["foldn", "foldp"]
        row = interdigitated(kind, w, l, {"A": "foldp", "B": "foldn"}, order[index * per_row:(index + 1) * per_row],
                             "vssa", "cmc", bands=["vssa"] + folds)
        sinks.append(place_centred(cell, row, 0, y))
        # substrate tap after every row, since no n-diffusion may be 15 um from one
        y = sinks[-1].bbox[3] + SPACE
        sink_taps.append(mos.tap(cell, (sinks[-1].diff[0], y, sinks[-1].diff[2], y + mos.TAP_WIDTH), "p"))
        y += mos.TAP_WIDTH + SPACE

    # bias singles of the nmos cascode line, centred
    kind, w, l, _ = finger("bias_cascode")
    singles = [mos.transistor(kind, w, l, 1, d="vcn", g="vcn", s="nbias"),
               mos.transistor(kind, w, l, 1, d="vcp", g="vcn", s="pbias"),
               mos.transistor(kind, w, l, 1, d="cmref", g="vcn", s="frep")]
    pitch = singles[0].bbox[2] - singles[0].bbox[0] + SPACE
    centres = [-pitch, 0.0, pitch]
    kind, w, l, _ = finger("bias_sink")
    bias_sink = mos.Row(kind, w, l, ["vcn", "vcn"], ["nbias", "vssa", "pbias"], bands=["nbias", "vssa", "pbias"])
    kind, w, l, _ = finger("replica_sink")
    replica_sink = mos.transistor(kind, w, l, 1, d="frep", g="cmref", s="vssa")

    # nmos cascodes and bias singles, diffusion tops aligned so one vcn line runs over their gate bars
    kind, w, l, nf = finger("cascode_n")
    casn_p = mos.transistor(kind, w * nf, l, nf, d="outp", g="vcn", s="foldp", bands=["foldp", "outp"])
    casn_n = mos.transistor(kind, w * nf, l, nf, d="outn", g="vcn", s="foldn", bands=["foldn", "outn"])
    group = singles + [casn_p, casn_n]
    top = y + max(row.w - row.bbox[1] for row in group)
    ps = [row.place(cell, xc - row.width / 2, top - row.w) for row, xc in zip(singles, centres)]
    cnp = casn_p.place(cell, ps[0].bbox[0] - SPACE - casn_p.bbox[2], top - casn_p.w)
    cnn = casn_n.place(cell, ps[2].bbox[2] + SPACE - casn_n.bbox[0], top - casn_n.w)
    y_vcn = top + mos.BAR_GAP + mos.BAR_HEIGHT / 2

    # long bias sinks left of the cascodes and above their fold bands, the replica sink right of them
    bs = place(cell, bias_sink, cnp.bbox[0] - SPACE - bias_sink.bbox[2], cnp.diff[1] + 1.5)
    rs = place(cell, replica_sink, cnn.bbox[2] + SPACE - replica_sink.bbox[0], y)

    # input quad: two rows, gate bars facing a channel that crosses the inputs over
    kind, w, l, nf = finger("pair")
    if nf % 2:
        raise ValueError("the pair's fingers split in halves over two rows")
    half = nf // 2
    upper, tail_ends = pair_row(kind, w, l, half, ("inp", "foldn"), ("inn", "foldp"), "bottom")
    lower, _ = pair_row(kind, w, l, half, ("inn", "foldp"), ("inp", "foldn"), "top")
    dummy = None if tail_ends else mos.Row(kind, w, l, ["tail"], ["tail", "tail"], gate_side={"tail": "bottom"},
                                           bands=["tail"], band_width=w, well=False)
    dummy_low = None if tail_ends else mos.Row(kind, w, l, ["tail"], ["tail", "tail"], gate_side={"tail": "top"},
                                               bands=["tail"], band_width=w, well=False)

    # cmfb switches: nmos under pmos, strips on one pitch so met2 columns join them
    kind_n, w_n, l_n, _ = finger("switch_n")
    kind_p, w_p, l_p, _ = finger("switch_p")
    strip_n = mos.STRIP + max(l_p - l_n, 0)
    strip_p = mos.STRIP + max(l_n - l_p, 0)

    def switch_rows(strips):
        n = mos.Row(kind_n, w_n, l_n, ["p2", "p1", "p2", "p1"], strips, gate_side={"p1": "top", "p2": "bottom"},
                    bands=[], strip=strip_n)
        p = mos.Row(kind_p, w_p, l_p, ["p2b", "p1b", "p2b", "p1b"], strips, gate_side={"p1b": "top", "p2b": "bottom"},
                    bands=[], strip=strip_p, well=False)
        return n, p

    bottoms = {-1: switch_rows(["outp", "crbap", "vcmo", "crbbp", "outp"]),
               1: switch_rows(["outn", "crban", "vcmo", "crbbn", "outn"])}
    tops = {-1: switch_rows(["cmc", "crtap", "cmref", "crtbp", "cmc"]),
            1: switch_rows(["cmc", "crtan", "cmref", "crtbn", "cmc"])}

    # pmos current sources and tail share rows, with the mirror singles at the row ends
    kind, w, l, nf = finger("source")
    kind_tail, w_tail, l_tail, nf_tail = finger("tail")
    kind_m, w_m, l_m, _ = finger("mirror")
    if (kind_m, w_m, l_m) != (kind, w, l) or (kind_tail, w_tail, l_tail) != (kind, w, l):
        raise ValueError("mirror, source and tail fingers share rows, so their device, width and length must agree")
    source_units = nf // 2 // SOURCE_ROWS
    tail_units = nf_tail // 2 // SOURCE_ROWS
    if nf % (2 * SOURCE_ROWS) or nf_tail % (4 * SOURCE_ROWS):
        raise ValueError("source and tail fingers must split evenly into drain-sharing pairs over the rows")
    source_rows = []
    for index in range(SOURCE_ROWS):
        middle_units = unit_pattern(2 * source_units)
        if index % 2:
            middle_units = ["B" if u == "A" else "A" for u in middle_units]
        pattern = ["T"] * (tail_units // 2) + middle_units + ["T"] * (tail_units // 2)
        singles_here = ("vcn", "prep") if index == 0 else ("ib", "frep") if index == SOURCE_ROWS - 1 else (None, None)
        bands = ["vdda", "srcp", "srcn", "tail"] + [net for net in singles_here if net]
        source_rows.append(interdigitated(kind, w, l, {"A": "srcp", "B": "srcn", "T": "tail"}, pattern, "vdda", "ib",
                                          singles=singles_here, bands=bands))
    if SOURCE_ROWS < 2:
        raise ValueError("the four mirror singles need two source rows")
    x_vcn = -source_rows[0].width / 2 + 0.15

    # substrate ring height, set by the cascode line that the nmos switches share
    contents = [p.bbox for p in sinks] + [bs.bbox, rs.bbox, cnp.bbox, cnn.bbox] + [p.bbox for p in ps]
    ring_inner_top = union(*contents)[3] + 0.4
    ring_top = ring_inner_top + mos.TAP_WIDTH
    p_bottom = ring_top + 0.4

    # input quad in its own well, lower row first
    pair_bottom = ring_top + 0.4 + mos.TAP_WIDTH + 0.4
    main_x = -upper.width / 2
    p2 = place(cell, lower, main_x, pair_bottom)
    y_inn = p2.diff[3] + mos.BAR_GAP + mos.BAR_HEIGHT / 2 + mos.GATE_METAL / 2 + SPACE + TRUNK / 2
    y_inp = y_inn + TRUNK / 2 + SPACE + 0.2
    p1_bottom_bar = y_inp + 0.2 + SPACE + mos.GATE_METAL / 2
    p1 = upper.place(cell, main_x, p1_bottom_bar + mos.BAR_GAP + mos.BAR_HEIGHT / 2)
    quad = [p1, p2]
    dummies = []
    if dummy is not None:
        for row, dummy_row in ((p1, dummy), (p2, dummy_low)):
            dummies.append(dummy_row.place(cell, row.diff[0] - 0.3 - dummy_row.width, row.diff[1]))
            dummies.append(dummy_row.place(cell, row.diff[2] + 0.3, row.diff[1]))
    for row in quad:
        beside = [d.diff for d in dummies if abs(d.diff[1] - row.diff[1]) < 1e-6]
        rect(cell, kit.PSDM, mos.grow(union(row.diff, *beside), mos.IMPLANT_ENCLOSURE))
    pair_inner = mos.grow(union(*[p.bbox for p in quad + dummies]), 0.4)
    pair_ring = mos.ring(cell, pair_inner, "n")
    pair_outer = mos.grow(pair_inner, mos.TAP_WIDTH)
    pair_well = rect(cell, kit.NWELL, mos.grow(pair_outer, mos.WELL_ENCLOSURE))

    # pmos cascodes beside the quad, drains below to meet the output trunks, gate bars on one vcp line
    kind, w, l, nf = finger("cascode_p")
    casp_p = mos.transistor(kind, w * nf, l, nf, d="outp", g="vcp", s="srcp", bands=["outp", "srcp"],
                            gate_side={"vcp": "bottom"}, well=False)
    casp_n = mos.transistor(kind, w * nf, l, nf, d="outn", g="vcp", s="srcn", bands=["outn", "srcn"],
                            gate_side={"vcp": "bottom"}, well=False)
    kind, w, l, _ = finger("bias_diode")
    diode = mos.transistor(kind, w, l, 1, d="vcp", g="vcp", s="vdda", bands=["vcp", "vdda"],
                           gate_side={"vcp": "bottom"}, well=False)
    kind, w, l, _ = finger("replica_cascode")
    replica_cascode = mos.transistor(kind, w, l, 1, d="cmref", g="vcp", s="prep", bands=["cmref", "prep"],
                                     gate_side={"vcp": "bottom"}, well=False)
    edge = pair_well[0] - WELL_GAP - mos.WELL_ENCLOSURE - mos.TAP_WIDTH - 0.4
    cpp = place(cell, casp_p, edge - casp_p.width, p_bottom)
    cpn = place(cell, casp_n, -edge, p_bottom)
    y_vcp = cpp.diff[1] - mos.BAR_GAP - mos.BAR_HEIGHT / 2

    # switch rows flush with the sink block, the bias diode and replica cascode just inside their well taps
    gap = 1.6
    x_edge = sinks[0].diff[2] - tops[1][0].width - gap - bottoms[1][0].width
    # the sink rows are narrower than the long bias sink beside the cascodes
    x_edge = max(x_edge, -bs.bbox[0] + 4.1)
    bd = place(cell, diode, -x_edge + 0.8 + mos.TAP_WIDTH - diode.bbox[0], p_bottom)
    rc = place(cell, replica_cascode, x_edge - 0.8 - mos.TAP_WIDTH - replica_cascode.bbox[2], p_bottom)
    switches = {}
    pad_boxes = []
    for side in (-1, 1):
        inner_n, inner_p = bottoms[side]
        outer_n, outer_p = tops[side]
        if side < 0:
            x_inner = -x_edge - inner_n.width
            x_outer = x_inner - gap - outer_n.width
        else:
            x_inner = x_edge
            x_outer = x_inner + inner_n.width + gap
        placed_n = [inner_n.place(cell, x_inner, top - inner_n.w), outer_n.place(cell, x_outer, top - outer_n.w)]
        switches[side] = {"n": placed_n}
        x_pad = placed_n[1].diff[0] - 0.7 if side < 0 else placed_n[1].diff[2] + 0.7
        pad_boxes.append((x_pad - PAD / 2, placed_n[1].bbox[1], x_pad + PAD / 2, placed_n[1].bbox[3]))

        # pmos rows over the ring, strips aligned with the nmos ones
        placed_p = []
        for row, below in zip((inner_p, outer_p), placed_n):
            offset = strip_centre(below, 0) - (row.strip[0][0] + row.strip[0][2]) / 2
            placed_p.append(place(cell, row, offset, p_bottom))
        switches[side]["p"] = placed_p

    # prep and frep run down the right edge, clear of the right capacitors and switch pads
    right_n = switches[1]["n"]
    x_cap_right = (middle(right_n[0].diff)[0] + middle(right_n[1].diff)[0]) / 2
    lane_right = x_cap_right + CMFB_CAP / 2 + mim.FOREIGN_METAL3 + TRUNK / 2 + 0.1
    x_prep = max(-x_vcn, lane_right + TRUNK + SPACE, pad_boxes[1][2] + SPACE + TRUNK / 2)
    x_frep = max(source_rows[-1].width / 2 + 1.5, x_prep + TRUNK + SPACE)

    # substrate ring around the nmos
    contents += [p.bbox for side in (-1, 1) for p in switches[side]["n"]] + pad_boxes
    inner = mos.grow(union(*contents), 0.4)
    inner = (inner[0], inner[1], inner[2], ring_inner_top)
    substrate = mos.ring(cell, inner, "p")

    # pmos source rows in one vdda ring
    y = max(pair_well[3] + WELL_GAP + mos.WELL_ENCLOSURE + mos.TAP_WIDTH + 0.4,
            max(cpp.bbox[3], cpn.bbox[3], bd.bbox[3], rc.bbox[3]) + 0.4 + mos.TAP_WIDTH + 0.4)
    source_placed = []
    for row in source_rows:
        source_placed.append(place_centred(cell, row, 0, y))
        y = source_placed[-1].bbox[3] + SPACE
    top_row = source_placed[-1]
    block_inner = mos.grow(union(*[p.bbox for p in source_placed]), 0.4)
    block_inner = (block_inner[0], block_inner[1], max(block_inner[2], x_frep + 0.6), block_inner[3])
    block_inner = (min(block_inner[0], -block_inner[2]), block_inner[1], max(block_inner[2], -block_inner[0]),
                   block_inner[3])
    vdda_ring = mos.ring(cell, block_inner, "n")
    block_outer = mos.grow(block_inner, mos.TAP_WIDTH)
    rect(cell, kit.NWELL, mos.grow(block_outer, mos.WELL_ENCLOSURE))

    # vdda well down both sides, over the cascodes and pmos switches
    for side in (-1, 1):
        boxes = [cpp.diff, bd.diff] if side < 0 else [cpn.diff, rc.diff]
        boxes += [p.diff for p in switches[side]["p"]]
        # well taps beside the bias pmos and the cascode, tied to the ring by met1
        outer_row = switches[side]["p"][1]
        bias_row = bd if side < 0 else rc
        cascode_row = cpp if side < 0 else cpn
        if side < 0:
            xs = [bias_row.bbox[0] - 0.4 - mos.TAP_WIDTH, cascode_row.diff[2] + 0.4]
        else:
            xs = [bias_row.bbox[2] + 0.4, cascode_row.diff[0] - 0.4 - mos.TAP_WIDTH]
        taps = []
        ring_y = vdda_ring[1]
        ring_x = vdda_ring[0][0] if side < 0 else vdda_ring[2][2]
        for x in xs:
            inside = vdda_ring[0][0] <= x <= vdda_ring[2][2]
            stop = block_outer[1] - 0.3
            box = (x, outer_row.diff[1], x + mos.TAP_WIDTH, stop)
            taps.append(box)
            metal = mos.tap(cell, box, "n")
            # nsdm bridged to the ring's, since the gap between them is under its spacing
            rect(cell, kit.NSDM, (x - mos.IMPLANT_ENCLOSURE, stop, x + mos.TAP_WIDTH + mos.IMPLANT_ENCLOSURE,
                                  block_outer[1] + mos.IMPLANT_ENCLOSURE))
            rect(cell, kit.MET1, (metal[0], metal[1], metal[2], ring_y[3]))
            if not inside:
                rect(cell, kit.MET1, (min(metal[0], ring_x), ring_y[1], max(metal[2], ring_x), ring_y[3]))
        column = mos.grow(union(*boxes, *taps), mos.WELL_ENCLOSURE)
        rect(cell, kit.NWELL, (column[0], column[1], column[2], block_outer[1]))

    # vdda rails of the source block
    bands_to_ring(cell, source_placed, "vdda", vdda_ring)

    # ib: gate bars of every row and the diode's drain
    x_ib = (top_row.finger[0][0] + top_row.finger[0][2]) / 2
    bars = [row.gate["ib"][0] for row in source_placed]
    for bar in bars:
        via(cell, x_ib, middle(bar)[1], "met1", "met3")
    via(cell, x_ib, middle(top_row.band["ib"])[1], "met2", "met3")
    ports["ib"] = (kit.MET3, vline(cell, kit.MET3, x_ib, middle(bars[0])[1], middle(bars[-1])[1]))

    # tail to both quad rows, and the quad's rows to its ring
    x_tail = upper.width / 2 - 0.6
    for sign in (-1, 1):
        x = sign * x_tail
        stops = [middle(row.band["tail"])[1] for row in source_placed + quad]
        for y_stop in stops:
            via(cell, x, y_stop, "met2", "met3")
        vline(cell, kit.MET3, x, min(stops), max(stops))
    bands_to_ring(cell, quad, "tail", pair_ring)

    # inputs cross over in the channel: inp on met2, inn on met3
    inp_upper = p1.gate["inp"][0]
    inn_upper = p1.gate["inn"][0]
    inn_lower = p2.gate["inn"][0]
    inp_lower = p2.gate["inp"][0]
    stubs = {
        "inp": [(inp_upper[2] - 0.5, inp_upper), (inp_lower[0] + 0.5, inp_lower)],
        "inn": [(inn_upper[0] + 1.2, inn_upper), (inn_lower[2] - 1.2, inn_lower)],
    }
    for net, y_line, metal, layer in (("inp", y_inp, "met2", kit.MET2), ("inn", y_inn, "met3", kit.MET3)):
        xs = []
        for x, bar in stubs[net]:
            vline(cell, kit.MET1, x, middle(bar)[1], y_line, 0.3)
            via(cell, x, y_line, "met1", metal)
            xs.append(x)
        ports[net] = (layer, hline(cell, layer, xs[0], xs[1], y_line, 0.4 if metal == "met2" else TRUNK))

    # fold nodes: quad drains, nmos cascode sources and sinks on one trunk a side
    x_fold = upper.width / 2 - 2.0
    for sign, net, cascode in ((-1, "foldp", cnp), (1, "foldn", cnn)):
        stops = [middle(row.band[net])[1] for row in quad + [cascode] + sinks]
        for y_stop in stops:
            via(cell, sign * x_fold, y_stop, "met2", "met3")
        vline(cell, kit.MET3, sign * x_fold, min(stops), max(stops))

    # current sources to the pmos cascodes
    for net, cascode in (("srcp", cpp), ("srcn", cpn)):
        x = middle(cascode.diff)[0]
        stops = [middle(row.band[net])[1] for row in source_placed] + [middle(cascode.band[net])[1]]
        for y_stop in stops:
            via(cell, x, y_stop, "met2", "met3")
        vline(cell, kit.MET3, x, min(stops), max(stops))

    # vcn: gate straps on the cascode line, the diode's drain and the long sinks' gates
    for placed in [cnp, cnn] + ps:
        strap(cell, placed.gate["vcn"][0])
    diode_n = ps[0].band["vcn"]
    xc = middle(diode_n)[0]
    rect(cell, kit.MET2, (xc - 0.25, diode_n[1], xc + 0.25, y_vcn))
    x_long = bs.diff[0] + 1.0
    x_output = cpp.diff[2] + 0.9
    if abs(x_long - x_output) < TRUNK + SPACE + 0.2:
        x_long = x_output + TRUNK + SPACE + 0.2
    bar = bs.gate["vcn"][0]
    via(cell, x_long, middle(bar)[1], "met1", "met3")
    vline(cell, kit.MET3, x_long, middle(bar)[1], y_vcn)
    via(cell, x_long, y_vcn, "met2", "met3")

    # nbias, pbias: long sink bands across the cascode, up to the singles
    for placed, net in ((ps[0], "nbias"), (ps[1], "pbias")):
        x = middle(placed.diff)[0]
        band = bs.band[net]
        rect(cell, kit.MET2, (band[2], band[1], x + PAD / 2, band[3]))
        band_via(cell, x, placed.band[net])
        band_via(cell, x, bs.band[net])
        vline(cell, kit.MET3, x, middle(placed.band[net])[1], middle(bs.band[net])[1])

    # replica branch: frep and cmref from the replica cascode down to the replica sink
    x_rep = middle(ps[2].diff)[0]
    x_frep_local = x_rep - 0.35
    x_cmref = x_rep + 0.45
    band = rs.band["frep"]
    rect(cell, kit.MET2, (x_frep_local - PAD / 2, band[1], band[0], band[3]))
    stops = [middle(ps[2].band["frep"])[1], middle(band)[1]]
    for y_stop in stops:
        via(cell, x_frep_local, y_stop, "met2", "met3")
    vline(cell, kit.MET3, x_frep_local, stops[0], stops[1])
    cmref_top = middle(ps[2].band["cmref"])[1]
    via(cell, x_cmref, cmref_top, "met2", "met3")
    bar = rs.gate["cmref"][0]
    x_bar = bar[0] + PAD / 2
    via(cell, x_bar, middle(bar)[1], "met1", "met2")
    hline(cell, kit.MET2, x_cmref, x_bar, middle(bar)[1], mos.GATE_METAL)
    via(cell, x_cmref, middle(bar)[1], "met2", "met3")

    # prep to the replica pmos cascode
    band = source_placed[0].band["prep"]
    rect(cell, kit.MET2, (band[2], band[1], x_prep + PAD / 2, band[3]))
    via(cell, x_prep, middle(band)[1], "met2", "met3")
    band_low = rc.band["prep"]
    rect(cell, kit.MET2, (band_low[2], band_low[1], x_prep + PAD / 2, band_low[3]))
    via(cell, x_prep, middle(band_low)[1], "met2", "met3")
    vline(cell, kit.MET3, x_prep, middle(band_low)[1], middle(band)[1])

    # vcp line under the pmos cascodes
    for placed in (bd, cpp, cpn, rc):
        strap(cell, placed.gate["vcp"][0])
    hline(cell, kit.MET2, bd.gate["vcp"][0][0], rc.gate["vcp"][0][2], y_vcp, mos.GATE_METAL)
    diode_p = bd.band["vcp"]
    xc = middle(diode_p)[0]
    rect(cell, kit.MET2, (xc - 0.25, y_vcp, xc + 0.25, diode_p[3]))
    band = ps[1].band["vcp"]
    via(cell, 0.0, middle(band)[1], "met2", "met3")
    vline(cell, kit.MET3, 0.0, middle(band)[1], y_vcp)
    via(cell, 0.0, y_vcp, "met2", "met3")

    # diode source to the well tap beside it
    band = bd.band["vdda"]
    x_tap = bd.bbox[0] - 0.4 - mos.TAP_WIDTH / 2
    rect(cell, kit.MET2, (x_tap - 0.2, band[1], band[0], band[3]))
    mos.via_stack(cell, (x_tap - 0.2, band[1], x_tap + 0.2, band[3]), "met1", "met2")

    # substrate rails
    left_side, _, right_side, _ = substrate
    for tap_metal in sink_taps:
        rect(cell, kit.MET1, (left_side[0], tap_metal[1], right_side[2], tap_metal[3]))
    for placed in sinks:
        band = placed.band["vssa"]
        rect(cell, kit.MET2, (left_side[0], band[1], right_side[2], band[3]))
        for side_box in (left_side, right_side):
            mos.via_stack(cell, (side_box[0] - 0.05, band[1], side_box[2] + 0.05, band[3]), "met1", "met2")
    band = bs.band["vssa"]
    rect(cell, kit.MET2, (left_side[0], band[1], band[2], band[3]))
    mos.via_stack(cell, (left_side[0] - 0.05, band[1], left_side[2] + 0.05, band[3]), "met1", "met2")
    band = rs.band["vssa"]
    rect(cell, kit.MET2, (band[0], band[1], right_side[2], band[3]))
    mos.via_stack(cell, (right_side[0] - 0.05, band[1], right_side[2] + 0.05, band[3]), "met1", "met2")

    # cmc: sink gates up the middle
    bars = [placed.gate["cmc"][0] for placed in sinks]
    for bar in bars:
        via(cell, 0.0, middle(bar)[1], "met1", "met3")
    vline(cell, kit.MET3, 0.0, middle(bars[0])[1], middle(bars[-1])[1])
    via(cell, 0.0, middle(bars[-1])[1], "met3", "met4")

    # outputs: pmos cascode drain, nmos cascode drain and the cmfb on one trunk a side
    x_out = -x_output
    n_bar = switches[-1]["n"][0].gate["p2"][0]
    y_p2 = middle(n_bar)[1]
    y_column = y_p2 - mos.GATE_METAL / 2 - SPACE - PAD / 2
    y_join = y_column - PAD / 2 - SPACE - 0.2
    y_vcmo = y_join - 0.8
    y_cmref = y_vcmo - 0.8
    y_cmc = y_cmref - 0.8
    for sign, net, upper_row, lower_row in ((-1, "outp", cpp, cnp), (1, "outn", cpn, cnn)):
        x = sign * x_out
        high = upper_row.band[net]
        low = lower_row.band[net]
        if sign < 0:
            rect(cell, kit.MET2, (high[2], high[1], x + PAD / 2, high[3]))
            rect(cell, kit.MET2, (x - PAD / 2, low[1], low[0], low[3]))
        else:
            rect(cell, kit.MET2, (x - PAD / 2, high[1], high[0], high[3]))
            rect(cell, kit.MET2, (low[2], low[1], x + PAD / 2, low[3]))
        for y_stop in (middle(high)[1], middle(low)[1], y_join):
            via(cell, x, y_stop, "met2", "met3")
        ports[net] = (kit.MET3, vline(cell, kit.MET3, x, y_join, middle(high)[1]))

    # cmfb switches: columns, gate bars to the phase buses
    caps = {}
    pads = {"p1": [], "p2": [], "p1b": [], "p2b": []}
    cap_unit = mim.unit(CMFB_CAP, CMFB_CAP, name="felspar_ota_mim")
    open_unit = mim.unit(CMFB_CAP, CMFB_CAP, plate=None, name="felspar_ota_mim_open")
    for side in (-1, 1):
        n_inner, n_outer = switches[side]["n"]
        p_inner, p_outer = switches[side]["p"]
        y_up = [middle(p_inner.gate["p1b"][0])[1] + mos.GATE_METAL / 2 + SPACE + PAD / 2 + 0.8 * k for k in range(4)]

        for n_row, p_row, role in ((n_inner, p_inner, "inner"), (n_outer, p_outer, "outer")):
            for index in range(5):
                column = n_row.column[index]
                upper = p_row.column[index]
                x0, x1 = column[0], column[2]
                if index in (1, 3):
                    level = y_up[(0 if role == "inner" else 2) + (index == 3)]
                    rect(cell, kit.MET2, (x0, column[1], x1, level))
                    via(cell, (x0 + x1) / 2, level, "met2", "met3")
                elif index == 2:
                    rect(cell, kit.MET2, (x0, y_column, x1, upper[3]))
                    via(cell, (x0 + x1) / 2, y_column, "met2", "met3")
                    stop = y_vcmo if role == "inner" else y_cmref
                    vline(cell, kit.MET3, (x0 + x1) / 2, stop, y_column)
                    via(cell, (x0 + x1) / 2, stop, "met3", "met4")
                else:
                    stop = y_join if role == "inner" else y_cmc
                    rect(cell, kit.MET2, (x0, stop - 0.2, x1, upper[3]))
            joined = (n_row.column[0][0], n_row.column[4][2])
            if role == "inner":
                if side < 0:
                    hline(cell, kit.MET2, n_row.diff[0] - 0.8 - PAD / 2, -x_out, y_join, 0.4)
                else:
                    hline(cell, kit.MET2, x_out, n_row.diff[2] + 0.8 + PAD / 2, y_join, 0.4)
            else:
                hline(cell, kit.MET2, joined[0], joined[1], y_cmc, 0.4)
                via(cell, middle(n_row.column[3])[0], y_cmc, "met2", "met4")

        # gate bars: bridge the two rows, one pad at the outer end
        for row_pair, names in (((n_inner, n_outer), ("p1", "p2")), ((p_inner, p_outer), ("p1b", "p2b"))):
            for name in names:
                a = row_pair[0].gate[name][0]
                b = row_pair[1].gate[name][0]
                x_pad = row_pair[1].diff[0] - 0.7 if side < 0 else row_pair[1].diff[2] + 0.7
                rect(cell, kit.MET1, (min(a[0], b[0], x_pad), a[1], max(a[2], b[2], x_pad), a[3]))
                via(cell, x_pad, middle(a)[1], "met1", "met4")
                pads[name].append((x_pad, middle(a)[1]))

        # sense pair under the switches, reference pair over them
        x_cap = (middle(n_inner.diff)[0] + middle(n_outer.diff)[0]) / 2
        capm_top = y_cmc - PAD / 2 - mim.FOREIGN_METAL3 - 0.1
        units = [mim.place(cell, open_unit, x_cap, capm_top - CMFB_CAP / 2 - k * (CMFB_CAP + mim.CAPM_SPACE))
                 for k in range(SENSE_UNITS)]
        plate = rect(cell, kit.MET3, mos.grow(union(*[astuple(u.capm) for u in units]), 0.2))
        rect(cell, kit.MET4, union(*[astuple(u.top) for u in units]))
        y_near = y_up[3] + PAD / 2 + mim.FOREIGN_METAL3 + 0.1 + CMFB_CAP / 2
        y_far = y_near + CMFB_CAP + mim.UNIT_GAP + 0.1
        near_cap = mim.place(cell, cap_unit, x_cap, y_near)
        far_cap = mim.place(cell, cap_unit, x_cap, y_far)
        caps[side] = (units, near_cap, far_cap)

        # sense pair: output dropped from the join, cmc from its bus
        x_stack = n_inner.diff[0] - 0.8 if side < 0 else n_inner.diff[2] + 0.8
        via(cell, x_stack, y_join, "met2", "met3")
        vline(cell, kit.MET3, x_stack, plate[3] - 0.3, y_join)
        x_cmc = middle(n_outer.column[3])[0]
        vline(cell, kit.MET4, x_cmc, units[0].top.y1 - 0.5, y_cmc, 0.4)

        # reference pair: the columns under the near unit rise straight into it, the others take the lane
        lane_index = 1 if side < 0 else 3
        rise_index = 4 - lane_index
        x_lane = (near_cap.capm.x0 - mim.FOREIGN_METAL3 - TRUNK / 2 - 0.1 if side < 0
                  else near_cap.capm.x1 + mim.FOREIGN_METAL3 + TRUNK / 2 + 0.1)
        levels = {("inner", 1): y_up[0], ("inner", 3): y_up[1], ("outer", 1): y_up[2], ("outer", 3): y_up[3]}
        for role, row in (("inner", n_inner), ("outer", n_outer)):
            x_rise = middle(row.column[rise_index])[0]
            x_side = middle(row.column[lane_index])[0]
            y_rise = levels[(role, rise_index)]
            y_side = levels[(role, lane_index)]
            if role == "inner":
                vline(cell, kit.MET3, x_rise, y_rise, near_cap.capm.y0 + 0.5)
                hline(cell, kit.MET3, x_side, x_lane, y_side, TRUNK)
                vline(cell, kit.MET3, x_lane, y_side - TRUNK / 2, y_far + TRUNK / 2)
                hline(cell, kit.MET3, x_lane, far_cap.capm.x0 + 0.5 if side < 0 else far_cap.capm.x1 - 0.5,
                      y_far, TRUNK)
            else:
                via(cell, x_rise, y_rise, "met3", "met4")
                vline(cell, kit.MET4, x_rise, y_rise, near_cap.top.y0 + 0.5, 0.4)
                via(cell, x_side, y_side, "met3", "met4")
                hline(cell, kit.MET4, x_side, x_lane, y_side, 0.4)
                vline(cell, kit.MET4, x_lane, y_side - 0.2, y_far + 1.2, 0.4)
                hline(cell, kit.MET4, x_lane, far_cap.top.x0 + 0.5 if side < 0 else far_cap.top.x1 - 0.5,
                      y_far + 1.0, 0.4)

    # frep from the mirror single at the top right, down the right edge
    band = top_row.band["frep"]
    rect(cell, kit.MET2, (band[2], band[1], x_frep + PAD / 2, band[3]))
    via(cell, x_frep, middle(band)[1], "met2", "met3")
    # the last sink tap's row is free on met2, so frep crosses under the right switches there
    y_cross = middle(sink_taps[-1])[1]
    x_up = rs.diff[2] - 0.8
    via(cell, x_frep, y_cross, "met2", "met3")
    vline(cell, kit.MET3, x_frep, y_cross, middle(band)[1])
    hline(cell, kit.MET2, x_up, x_frep, y_cross, 0.4)
    via(cell, x_up, y_cross, "met2", "met3")
    band_via(cell, x_up, rs.band["frep"])
    vline(cell, kit.MET3, x_up, y_cross, middle(rs.band["frep"])[1])

    # vcn from the mirror single at the bottom left, over the left reference pair on met4 to the cascode line
    vcn_band = source_placed[0].band["vcn"]
    y_jog = caps[-1][2].capm.y1 + mim.FOREIGN_METAL3 + PAD / 2 + 0.1
    x_down = caps[-1][1].capm.x1 + mim.FOREIGN_METAL3 + TRUNK / 2 + 0.1
    via(cell, x_vcn, middle(vcn_band)[1], "met2", "met3")
    vline(cell, kit.MET3, x_vcn, y_jog, middle(vcn_band)[1])
    via(cell, x_vcn, y_jog, "met3", "met4")
    hline(cell, kit.MET4, x_vcn, x_down, y_jog, 0.4)
    via(cell, x_down, y_jog, "met3", "met4")
    vline(cell, kit.MET3, x_down, y_vcn, y_jog)
    via(cell, x_down, y_vcn, "met2", "met3")
    hline(cell, kit.MET2, x_down - PAD / 2, cnn.gate["vcn"][0][2], y_vcn, mos.GATE_METAL)

    # phase, vcmo, cmref and cmc buses across the cell on met4
    for name, points in pads.items():
        xs = [p[0] for p in points]
        ports[name] = (kit.MET4, hline(cell, kit.MET4, min(xs), max(xs), points[0][1], 0.4))
    vcmo_x = [middle(switches[s]["n"][0].column[2])[0] for s in (-1, 1)]
    ports["vcmo"] = (kit.MET4, hline(cell, kit.MET4, vcmo_x[0], vcmo_x[1], y_vcmo, 0.4))
    cmref_x = [middle(switches[s]["n"][1].column[2])[0] for s in (-1, 1)]
    hline(cell, kit.MET4, cmref_x[0], cmref_x[1], y_cmref, 0.4)
    y_bar = middle(rs.gate["cmref"][0])[1]
    vline(cell, kit.MET3, x_cmref, min(y_bar, y_cmref), max(y_bar, cmref_top))
    via(cell, x_cmref, y_cmref, "met3", "met4")
    band = rc.band["cmref"]
    x = middle(band)[0]
    via(cell, x, middle(band)[1], "met2", "met3")
    vline(cell, kit.MET3, x, y_cmref, middle(band)[1])
    via(cell, x, y_cmref, "met3", "met4")
    cmc_x = [middle(switches[s]["n"][1].column[3])[0] for s in (-1, 1)]
    ports["cmc"] = (kit.MET4, hline(cell, kit.MET4, cmc_x[0], cmc_x[1], y_cmc, 0.4))
    vline(cell, kit.MET4, 0.0, middle(sinks[-1].gate["cmc"][0])[1], y_cmc, 0.4)
    ports["vdda"] = (kit.MET1, vdda_ring[0])
    ports["vssa"] = (kit.MET1, substrate[0])

    for net, (layer, box) in ports.items():
        mos.label(cell, layer, box, net)
    return cell
