"""Comparator (felspar_comp), and the two-row drawing that it shares with the clock generator.

Two-row cells
-------------
An NMOS row sits on the substrate ring's lower side and a PMOS row hangs from an
n-well tap under the ring's upper side, with their gate bars facing a channel
between them. Every row piece has a met2 column on each source/drain strip. A
strip on the row's rail (vssa below, vdda above) is joined to it on met1. Every
other strip, and every gate bar at the fingers named for it, runs a met2
vertical into the channel and lands by via1 on the met1 track of its net. The
tracks are given by hand, bottom up, in the cell's own table.

    cell = TwoRow("felspar_comp", tracks, ports, crossed={("drainp", "drainn"): (near, far)})
    cell.piece("n", row, x)          # mos.Row on the NMOS line, diffusion at x
    cell.piece("p", row, x)          # mos.Row on the PMOS line, flipped
    cell.finish()                    # channel, rails, ring, well, labels

A track named vssa is a shield across the whole cell, tied to the ring. A
crossed pair takes two neighbouring tracks and swaps them at the axis: left of
it the first net has the lower track, right of it the upper one. Each net
crosses over by two met2 links at x = -near and far (or -far and near) and a
met3 run on the track above the pair (the first net) or below it (the second),
so both nets have equal lengths on every layer. ports maps a port net to the
side its track is carried to ("left", "right" or "both").

finish() refuses two verticals of different nets closer than met2 spacing.
"""

import gdstk

import kit
import mos

PITCH = 0.5
TRACK = 0.3
VERTICAL = 0.26
STRIP = 0.66
GAP = 0.8
CLEAR = 0.4
MET2_SPACE = 0.14


def rect(cell, layer, box):
    return mos.rect(cell, layer, box)


def union(boxes):
    boxes = list(boxes)
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def device(kind, w, l, fingers, strip=None):
    """Row of fingers given as (gate, left strip, right strip) triples that chain."""
    gates = [f[0] for f in fingers]
    strips = [fingers[0][1]] + [f[2] for f in fingers]
    for left, right in zip(fingers, fingers[1:]):
        if left[2] != right[1]:
            raise ValueError("fingers must share their strips")
    side = {g: "top" for g in gates if g not in strips}
    width = STRIP if strip is None and l < 0.5 else (strip or mos.STRIP)
    return mos.Row(kind, w, l, gates, strips, gate_side=side, bands=[], well=False, strip=width)


class TwoRow:
    def __init__(self, name, tracks, ports, rails=("vssa", "vdda"), crossed=None):
        self.cell = gdstk.Cell(name)
        self.tracks = tracks
        self.crossed = crossed or {}
        self.ports = ports
        self.rails = {"n": rails[0], "p": rails[1]}
        self.pieces = {"n": [], "p": []}

    def piece(self, line, row, x):
        self.pieces[line].append((row, mos.snap(x)))

    def _gate_points(self, placed):
        """(net, x, bar) of each gate via: fingers nearest each bar's centre, both on a tie."""
        row = placed.row
        points = []
        for net, bars in placed.gate.items():
            if all(net in row.strips and row.strips[i] == net and row.strips[i + 1] == net
                   for i, g in enumerate(row.gates) if g == net):
                continue
            for bar in bars:
                under = [i for i, g in enumerate(row.gates) if g == net
                         and placed.finger[i][0] < bar[2] + 0.3 and placed.finger[i][2] > bar[0] - 0.3]
                centre = (bar[0] + bar[2]) / 2
                distance = {i: round(abs((placed.finger[i][0] + placed.finger[i][2]) / 2 - centre), 3)
                            for i in under}
                best = min(distance.values())
                chosen = [i for i in under if distance[i] == best]
                for i in chosen:
                    points.append((net, (placed.finger[i][0] + placed.finger[i][2]) / 2, bar))
        return points

    def finish(self):
        cell = self.cell
        rows = {"n": [], "p": []}

        # nmos line on y = 0, gate bars up
        for row, x in self.pieces["n"]:
            rows["n"].append(row.place(cell, x, 0.0))
        n_top = max(p.bbox[3] for p in rows["n"])
        self.channel = n_top + CLEAR + TRACK / 2
        track_y = {}
        shields = []
        for index, names in enumerate(self.tracks):
            y = mos.snap(self.channel + index * PITCH)
            for net in names.split():
                if net == self.rails["n"]:
                    shields.append(y)
                else:
                    track_y[net] = y
        channel_top = self.channel + (len(self.tracks) - 1) * PITCH + TRACK / 2

        # a crossed pair swaps its two tracks at the axis, so each side's wiring is the image of the other's
        swap = {}
        for (first, second), (near, far) in self.crossed.items():
            low, high = sorted((track_y.pop(first), track_y.pop(second)))
            track_y[first + "<"] = track_y[second + ">"] = low
            track_y[first + ">"] = track_y[second + "<"] = high
            swap[first] = swap[second] = (low, high, near, far)

        def key(net, x):
            if net in swap:
                return net + ("<" if x < 0 else ">")
            return net

        # pmos line flipped, gate bars down, diffusion tops aligned
        p_top = channel_top + CLEAR + max(row.bbox[3] for row, _ in self.pieces["p"])
        for row, x in self.pieces["p"]:
            rows["p"].append(row.place(cell, x, p_top - row.w, True))
        every = [p.bbox for line in rows.values() for p in line]
        self.left = min(b[0] for b in every)
        self.right = max(b[2] for b in every)
        self.rows = rows

        verticals = []
        spans = {}

        def vertical(net, x, y_from, y_to=None):
            net = key(net, x)
            y = track_y[net]
            box = (x - VERTICAL / 2, min(y_from, y - 0.16), x + VERTICAL / 2, max(y_from, y + 0.16))
            rect(cell, kit.MET2, box)
            rect(cell, kit.VIA1, (x - mos.VIA1 / 2, y - mos.VIA1 / 2, x + mos.VIA1 / 2, y + mos.VIA1 / 2))
            verticals.append((net, box))
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))

        # strips to rails or tracks, gates to tracks
        rail_boxes = {"n": [], "p": []}
        for line in ("n", "p"):
            for placed in rows[line]:
                row = placed.row
                for index, net in enumerate(row.strips):
                    strip = placed.strip[index]
                    xc = (strip[0] + strip[2]) / 2
                    if net == self.rails[line]:
                        rail_boxes[line].append(strip)
                        continue
                    if key(net, xc) not in track_y:
                        continue
                    edge = strip[3] if line == "n" else strip[1]
                    start = strip[1] if line == "n" else strip[3]
                    vertical(net, xc, start)
                    verticals[-1] = (net, union([verticals[-1][1], (strip[0], min(start, edge), strip[2],
                                                                    max(start, edge))]))
                for net, x, bar in self._gate_points(placed):
                    yc = (bar[1] + bar[3]) / 2
                    rect(cell, kit.VIA1, (x - mos.VIA1 / 2, yc - mos.VIA1 / 2, x + mos.VIA1 / 2, yc + mos.VIA1 / 2))
                    pad = (x - VERTICAL / 2, yc - 0.21, x + VERTICAL / 2, yc + 0.21)
                    rect(cell, kit.MET1, pad)
                    rect(cell, kit.MET2, pad)
                    vertical(net, x, yc)
                    verticals[-1] = (net, union([verticals[-1][1], pad]))

        # links of the crossed pairs: the lower-left net over the top by met3, the other under the bottom
        for (first, second), (near, far) in self.crossed.items():
            low, high, near, far = swap[first]
            left_low = first if track_y[first + "<"] == low else second
            other = second if left_low == first else first
            for net, x0, y0, x1, y1, level in ((left_low, -near, low, far, high, high + PITCH),
                                               (other, -far, high, near, low, low - PITCH)):
                for x, y in ((x0, y0), (x1, y1)):
                    side = key(net, x)
                    rect(cell, kit.VIA1, (x - mos.VIA1 / 2, y - mos.VIA1 / 2, x + mos.VIA1 / 2, y + mos.VIA1 / 2))
                    rect(cell, kit.VIA2, (x - 0.1, level - 0.1, x + 0.1, level + 0.1))
                    box = (x - 0.14, min(y - 0.16, level - 0.185), x + 0.14, max(y + 0.16, level + 0.185))
                    rect(cell, kit.MET2, box)
                    verticals.append((side, box))
                    lo, hi = spans.get(side, (x, x))
                    spans[side] = (min(lo, x), max(hi, x))
                rect(cell, kit.MET3, (x0 - 0.165, level - 0.165, x1 + 0.165, level + 0.165))

        # spacing of the verticals and the columns over the rows
        columns = []
        for line in ("n", "p"):
            for placed in rows[line]:
                for index, net in enumerate(placed.row.strips):
                    columns.append((net, placed.strip[index]))
        shapes = verticals + columns
        for i, (net_a, a) in enumerate(shapes):
            for net_b, b in shapes[i + 1:]:
                if net_a.rstrip("<>") == net_b.rstrip("<>"):
                    continue
                if (a[0] - MET2_SPACE < b[2] and b[0] - MET2_SPACE < a[2]
                        and a[1] - MET2_SPACE < b[3] and b[1] - MET2_SPACE < a[3]):
                    raise ValueError(f"met2 of {net_a} {a} and {net_b} {b} too close")

        # tracks
        self.track_box = {}
        for net, y in track_y.items():
            if net == self.rails["n"]:
                continue
            if net not in spans:
                raise ValueError(f"track {net} has no vertical")
            low, high = spans[net]
            if net.rstrip("<>") in self.ports:
                side = self.ports[net.rstrip("<>")]
                low = min(low, self.left) if side in ("left", "both") else low
                high = max(high, self.right) if side in ("right", "both") else high
            self.track_box[net] = rect(cell, kit.MET1, (low - 0.2, y - TRACK / 2, high + 0.2, y + TRACK / 2))
        for net_a, a in self.track_box.items():
            for net_b, b in self.track_box.items():
                if net_a < net_b and abs(a[1] - b[1]) < 1e-6 and a[0] - 0.14 < b[2] and b[0] - 0.14 < a[2]:
                    raise ValueError(f"tracks {net_a} and {net_b} overlap")

        # ring, rails, well
        every = [p.bbox for line in rows.values() for p in line]
        n_box = union(p.bbox for p in rows["n"])
        p_box = union(p.bbox for p in rows["p"])
        p_diff = union(p.diff for p in rows["p"])
        tap_y = p_box[3] + CLEAR
        content = union(every + list(self.track_box.values()))
        x0, x1 = content[0] - CLEAR, content[2] + CLEAR
        ntap = mos.tap(cell, (x0, tap_y, x1, tap_y + mos.TAP_WIDTH), "n")
        well = rect(cell, kit.NWELL, (x0 - 0.2, p_diff[1] - mos.WELL_ENCLOSURE,
                                      x1 + 0.2, tap_y + mos.TAP_WIDTH + mos.WELL_ENCLOSURE))
        inner = (x0 - 0.2 - 0.6, n_box[1] - CLEAR, x1 + 0.2 + 0.6, well[3] + 0.6)
        ring = mos.ring(cell, inner, "p")
        self.ring = ring
        self.inner = inner
        for y in shields:
            rect(cell, kit.MET1, (ring[0][0], y - TRACK / 2, ring[2][2], y + TRACK / 2))
        for strip in rail_boxes["n"]:
            rect(cell, kit.MET1, (strip[0], ring[1][1], strip[2], strip[1]))
        for strip in rail_boxes["p"]:
            rect(cell, kit.MET1, (strip[0], strip[3], strip[2], ntap[3]))
        self.ntap = ntap

        # labels
        for net, box in self.track_box.items():
            if net in self.ports:
                if self.ports[net] == "left":
                    box = (box[0], box[1], box[0] + 0.6, box[3])
                elif self.ports[net] == "right":
                    box = (box[2] - 0.6, box[1], box[2], box[3])
                mos.label(cell, kit.MET1, box, net)
        mos.label(cell, kit.MET1, ntap, self.rails["p"])
        mos.label(cell, kit.MET1, ring[1], self.rails["n"])
        return cell


# comparator halves, named for the left (latchp) side
SWAP = {"inp": "inn", "drainp": "drainn", "latchp": "latchn", "setx": "resetx", "setn": "resetn",
        "srdmid": "srdbmid", "d": "db"}
SWAP.update({value: key for key, value in list(SWAP.items())})

PAIR_UNITS = "ABBABAAB"
PAIR_FINGER = 0.5
# wider than the other strips, so that a link with its via2 fits between two gate verticals
PAIR_STRIP = 0.7

# tracks bottom up, a net of one side sharing its track with its image; each pair's two tracks lie
# between two vssa shields a side, and the inner shield carries a crossed pair's met3 link, so that
# the links too see the same neighbours on both sides
COMP_TRACKS = ["tail", "vssa", "vssa", "drainp", "drainn", "vssa", "vssa", "inp", "inn", "vssa", "vssa", "latchp",
               "latchn", "vssa", "vssa", "ck", "setx resetx", "setn resetn", "d", "db", "dx", "dout"]
# ck runs the whole width, so that it crosses the verticals of both halves alike
COMP_PORTS = {"inp": "left", "inn": "right", "ck": "both", "d": "left", "db": "right", "dout": "left"}


def swapped(net):
    return SWAP.get(net, net)


def mirror(kind, w, l, fingers, **options):
    """The right-hand image of a left-half device: fingers reversed, nets swapped."""
    flipped = [(swapped(g), swapped(b), swapped(a)) for g, a, b in reversed(fingers)]
    return device(kind, w, l, flipped, **options)


def pair_row():
    """Input pair in ABBABAAB units of two drain-sharing fingers.

    The order is common-centroid and maps onto itself when mirrored with inp and inn
    exchanged, so the two drains are wired as mirror images.
    """
    fingers = []
    for unit in PAIR_UNITS:
        gate, drain = ("inp", "drainp") if unit == "A" else ("inn", "drainn")
        fingers += [(gate, "tail", drain), (gate, drain, "tail")]
    return device("nfet_01v8_lvt", PAIR_FINGER, 0.15, fingers, strip=PAIR_STRIP)


# left-half columns from the pair outward: (nmos fingers, pmos fingers), each (kind, w, l, fingers)
COMP_COLUMNS = [
    (("nfet_01v8", 1, 0.15, [("ck", "vssa", "tail")]), ("pfet_01v8", 0.5, 0.15, [("ck", "vdda", "drainp")])),
    (None, ("pfet_01v8", 1, 0.15, [("ck", "vdda", "latchp")])),
    (("nfet_01v8_lvt", 1, 0.15, [("latchn", "drainp", "latchp")]),
     ("pfet_01v8", 1, 0.15, [("latchn", "vdda", "latchp")])),
    (("nfet_01v8", 0.5, 0.15, [("latchp", "vssa", "setx")]),
     ("pfet_01v8", 1, 0.15, [("latchp", "vdda", "setx")])),
    (("nfet_01v8", 0.5, 0.15, [("setx", "vssa", "setn")]),
     ("pfet_01v8", 1, 0.15, [("setx", "vdda", "setn")])),
    (("nfet_01v8", 1, 0.15, [("setn", "vssa", "srdmid"), ("db", "srdmid", "d")]),
     ("pfet_01v8", 1, 0.15, [("setn", "vdda", "d"), ("db", "d", "vdda")])),
]

# dout driver, left end only
COMP_DRIVER = [
    (("nfet_01v8", 0.5, 0.15, [("d", "vssa", "dx")]), ("pfet_01v8", 1, 0.15, [("d", "vdda", "dx")])),
    (("nfet_01v8", 1, 0.15, [("dx", "vssa", "dout")]), ("pfet_01v8", 2, 0.15, [("dx", "vdda", "dout")])),
]

DUMMY_GAP = 0.4


def build():
    # pair on the axis; the crossed pairs link over its tail strips, which carry no vertical up there
    pair = pair_row()
    half = pair.width / 2
    tails = sorted(round((strip[0] + strip[2]) / 2 - half, 3) for strip, net in zip(pair.strip, pair.strips)
                   if net == "tail")
    links = tuple(x for x in tails if x > 0)[:2]
    two = TwoRow("felspar_comp", COMP_TRACKS, COMP_PORTS,
                 crossed={("drainp", "drainn"): links, ("latchp", "latchn"): links})
    two.piece("n", pair, -half)

    # grounded dummies at both ends of the pair
    dummy = device("nfet_01v8_lvt", PAIR_FINGER, 0.15, [("vssa", "vssa", "vssa")])
    two.piece("n", dummy, -half - DUMMY_GAP - dummy.width)
    two.piece("n", dummy, half + DUMMY_GAP)
    half += DUMMY_GAP + dummy.width
    implant = (-half - mos.IMPLANT_ENCLOSURE, -mos.IMPLANT_ENCLOSURE, half + mos.IMPLANT_ENCLOSURE,
               PAIR_FINGER + mos.IMPLANT_ENCLOSURE)
    rect(two.cell, kit.NSDM, implant)
    rect(two.cell, kit.LVTN, mos.grow(implant, mos.LVTN_ENCLOSURE - mos.IMPLANT_ENCLOSURE))

    # latch, buffers and sr latch, mirrored
    edge = half + GAP
    for columns in (COMP_COLUMNS, COMP_DRIVER):
        for n_spec, p_spec in columns:
            driver = columns is COMP_DRIVER
            pieces = [(line, spec) for line, spec in (("n", n_spec), ("p", p_spec)) if spec]
            width = max(device(*spec).width for _, spec in pieces)
            for line, spec in pieces:
                left = device(*spec)
                two.piece(line, left, -edge - width)
                if not driver:
                    two.piece(line, mirror(*spec), edge + width - left.width)
            edge += width + GAP
    return two.finish()
