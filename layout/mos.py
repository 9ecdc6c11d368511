"""sky130A MOSFETs, contacts, via stacks and taps drawn with gdstk.

Units are um. Every coordinate is snapped to the 5 nm grid.

MOSFET rows
-----------
A row is one diffusion crossed by vertical poly fingers, all of one finger
width w and length l. The diffusion strips between and beside the fingers
(source/drain strips, numbered 0..nf from the left) are each contacted over
their whole width by licon, li1, mcon and a met1 strip. Each strip is given a
net, and every net of the strips gets one horizontal met2 band over the
diffusion with via1 on the strips of that net, so a net is reached anywhere
along the row on met2. Each finger has a gate net. The fingers of one gate
net that stand next to each other form a span, which a poly bar joins on the
top or bottom side, contacted by licon, li1, mcon and a met1 bar 0.42 um high
(room for a via stack). Where the gate nets of one side do not interleave,
the spans of each net are joined into one bar over the dummies between them.

    row = mos.Row("nfet_01v8", w=8.4, l=7, gates=["cmc"] * 4,
                  strips=["vssa", "foldp", "vssa", "foldn", "vssa"])
    placed = row.place(cell, x, y)
    placed.band["foldp"]      # met2 rect (x0, y0, x1, y1) over the row
    placed.gate["cmc"]        # list of met1 rects, one a span
    placed.strip[1]           # met1 rect of strip 1
    placed.diff, placed.bbox  # diffusion, and the outline of everything drawn

bands=[] puts a met2 column over every strip in place of the bands
(placed.column[i]), for short fingers whose strips the caller routes one by
one. strip=W widens the source/drain strips, for example so that NMOS and
PMOS rows of different lengths keep one strip pitch.

mos.transistor(kind, w, l, nf) builds the common case of one device of total
width w in nf fingers, drain on the odd strips and source on the even ones.

A finger whose gate and both strips are on one net is a shorted dummy, which
LVS drops. Its gate bar is joined to that net's met2 band by the row itself
(a met1 stub and via1 down the strip beside it) when dummy_tie is left on.

Row arguments: kind is nfet_01v8, nfet_01v8_lvt, pfet_01v8 or pfet_01v8_lvt.
gate_side maps a gate net to "top", "bottom" or "both" (default "top"; nets
equal to a strip net default to the side opposite the first gate net). Two
spans on one side must not share a strip edge if their fingers are shorter
than the bar contact needs (about 0.3 um), so short-gate rows use one net a
side. bands lists the strip nets from bottom to top (default: in order of
first appearance), band_width is each band's height. well=True draws the
n-well of a PMOS row (diffusion plus 0.18 um); pass well=False where the
caller draws one well over several rows. The row's implants (nsdm or psdm)
and lvtn are always drawn.

Row.cell is a gdstk.Cell cached on its parameters, so rows of equal
parameters share one cell even when two layout scripts place them in one
library. place(parent, x, y, flip=False) adds a reference with the row's
lower-left diffusion corner at (x, y); flip=True mirrors it top to bottom
(the gate bars change sides, placed.flipped tells).

Other drawing
-------------
rect(cell, layer, box)                       one rectangle on a kit layer
via_stack(cell, box, bottom, top)            cut arrays and plates from
                                             bottom to top metal in box,
                                             layers "li", "met1".."met4"
poly_contact(cell, box)                      poly to li1 contact
tap(cell, box, kind)                         straight substrate ("p") or
                                             n-well ("n") tap, contacted to
                                             met1 over its length
ring(cell, inner, kind, width)               tap ring around inner box,
                                             returns its four met1 sides
label(cell, layer, box, text)                port label at the box centre

Rectangles are tuples (x0, y0, x1, y1).
"""

import hashlib
import math

import gdstk

import kit

GRID = 0.005

KINDS = {
    "nfet_01v8": ("n", False),
    "nfet_01v8_lvt": ("n", True),
    "pfet_01v8": ("p", False),
    "pfet_01v8_lvt": ("p", True),
}

METAL = {"li": kit.LI, "met1": kit.MET1, "met2": kit.MET2, "met3": kit.MET3, "met4": kit.MET4}
ORDER = ["li", "met1", "met2", "met3", "met4"]

# cut size, cut spacing, lower enclosure, upper enclosure (largest of the kit's one-direction values)
CUTS = {
    "li": (kit.MCON, 0.17, 0.19, 0.0, 0.06),
    "met1": (kit.VIA1, 0.15, 0.17, 0.085, 0.085),
    "met2": (kit.VIA2, 0.20, 0.20, 0.085, 0.065),
    "met3": (kit.VIA3, 0.20, 0.20, 0.09, 0.065),
}
MIN_WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30}

LICON = 0.17
LICON_SPACE = 0.17
LICON_GATE = 0.055
DIFF_ENCLOSURE = 0.06
LI_END = 0.08
MCON = 0.17
MCON_SPACE = 0.19
M1_END = 0.06
VIA1 = 0.15
VIA1_SPACE = 0.17
VIA1_ENCLOSURE = 0.055
VIA1_END = 0.085
ENDCAP = 0.13
BAR_GAP = 0.35
BAR_HEIGHT = 0.33
GATE_METAL = 0.42
NPC_ENCLOSURE = 0.10
IMPLANT_ENCLOSURE = 0.125
WELL_ENCLOSURE = 0.18
LVTN_ENCLOSURE = 0.18
STRIP = 0.28
END_STRIP = 0.29
M1_STRIP = 0.26
TAP_WIDTH = 0.34

_cells = {}


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def rect(cell, layer, box):
    """Add box (x0, y0, x1, y1) on layer (layer, datatype) to cell."""
    x0, y0, x1, y1 = (snap(v) for v in box)
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def cut_positions(start, stop, size, space):
    """Lower edges of as many cuts of size as fit in [start, stop], centred."""
    count = int(math.floor((stop - start - size) / (size + space) + 1e-9)) + 1
    if stop - start < size - 1e-9:
        return []
    used = count * size + (count - 1) * space
    first = snap(start + (stop - start - used) / 2)
    if first < start - 1e-9:
        first = snap(first + GRID)
    return [snap(first + i * (size + space)) for i in range(count)]


def cut_array(cell, layer, box, size, space):
    """Fill box with square cuts, centred; returns the number drawn."""
    xs = cut_positions(box[0], box[2], size, space)
    ys = cut_positions(box[1], box[3], size, space)
    for x in xs:
        for y in ys:
            rect(cell, layer, (x, y, x + size, y + size))
    return len(xs) * len(ys)


def via_stack(cell, box, bottom, top):
    """Plates on every metal from bottom to top over box, with cut arrays between.

    bottom and top are "li", "met1", "met2", "met3" or "met4". The box must be
    at least 0.38 um on each side when it reaches met3 or met4, 0.32 um for
    via1 and 0.29 um for mcon.
    """
    levels = ORDER[ORDER.index(bottom): ORDER.index(top) + 1]
    for level in levels:
        rect(cell, METAL[level], box)
    for lower in levels[:-1]:
        layer, size, space, below, above = CUTS[lower]
        inset = max(below, above)
        if not cut_array(cell, layer, grow(box, -inset), size, space):
            raise ValueError(f"no {lower} cut fits in {box}")
    return box


def poly_contact(cell, box):
    """Poly pad, licons, npc and li1 over box (at least 0.33 um a side); returns the li1 rect."""
    rect(cell, kit.POLY, box)
    inner = grow(box, -0.08)
    xs = cut_positions(inner[0], inner[2], LICON, LICON_SPACE)
    ys = cut_positions(inner[1], inner[3], LICON, LICON_SPACE)
    for x in xs:
        for y in ys:
            rect(cell, kit.LICON, (x, y, x + LICON, y + LICON))
    cuts = (xs[0], ys[0], xs[-1] + LICON, ys[-1] + LICON)
    rect(cell, kit.NPC, grow(cuts, NPC_ENCLOSURE))
    return rect(cell, kit.LI, (cuts[0] - LI_END, cuts[1], cuts[2] + LI_END, cuts[3]))


def li_to_met1(cell, box, vertical):
    """mcons along an li1 box and the met1 over them; returns the met1 rect."""
    if vertical:
        ys = cut_positions(box[1] + M1_END, box[3] - M1_END, MCON, MCON_SPACE)
        xc = (box[0] + box[2]) / 2
        for y in ys:
            rect(cell, kit.MCON, (xc - MCON / 2, y, xc + MCON / 2, y + MCON))
        return (xc - MCON / 2 - 0.03, ys[0] - M1_END, xc + MCON / 2 + 0.03, ys[-1] + MCON + M1_END)
    xs = cut_positions(box[0] + M1_END, box[2] - M1_END, MCON, MCON_SPACE)
    yc = (box[1] + box[3]) / 2
    for x in xs:
        rect(cell, kit.MCON, (x, yc - MCON / 2, x + MCON, yc + MCON / 2))
    return (xs[0] - M1_END, yc - MCON / 2 - M1_END, xs[-1] + MCON + M1_END, yc + MCON / 2 + M1_END)


def tap(cell, box, kind):
    """Tap diffusion over box, long in one direction, contacted to li1 and met1.

    kind "p" is a substrate tap (psdm), "n" an n-well tap (nsdm, and the
    n-well 0.18 um around it). The short side must be 0.34 um or more.
    Returns the met1 rect, which runs along the tap's length.
    """
    box = tuple(snap(v) for v in box)
    vertical = (box[3] - box[1]) >= (box[2] - box[0])
    rect(cell, kit.TAP, box)
    rect(cell, kit.PSDM if kind == "p" else kit.NSDM, grow(box, IMPLANT_ENCLOSURE))
    if kind == "n":
        rect(cell, kit.NWELL, grow(box, WELL_ENCLOSURE))
    if vertical:
        xc = (box[0] + box[2]) / 2
        ys = cut_positions(box[1] + 0.12, box[3] - 0.12, LICON, LICON_SPACE)
        for y in ys:
            rect(cell, kit.LICON, (xc - LICON / 2, y, xc + LICON / 2, y + LICON))
        li = rect(cell, kit.LI, (xc - LICON / 2, ys[0] - LI_END, xc + LICON / 2, ys[-1] + LICON + LI_END))
    else:
        yc = (box[1] + box[3]) / 2
        xs = cut_positions(box[0] + 0.12, box[2] - 0.12, LICON, LICON_SPACE)
        for x in xs:
            rect(cell, kit.LICON, (x, yc - LICON / 2, x + LICON, yc + LICON / 2))
        li = rect(cell, kit.LI, (xs[0] - LI_END, yc - LICON / 2, xs[-1] + LICON + LI_END, yc + LICON / 2))
    return rect(cell, kit.MET1, li_to_met1(cell, li, vertical))


def ring(cell, inner, kind, width=TAP_WIDTH):
    """Tap ring whose inner edge is the box inner; returns met1 sides (left, bottom, right, top).

    The met1 sides overlap at the corners, so the ring is one net on met1.
    """
    x0, y0, x1, y1 = (snap(v) for v in inner)
    w = width
    sides = [
        (x0 - w, y0 - w, x0, y1 + w),
        (x0, y0 - w, x1, y0),
        (x1, y0 - w, x1 + w, y1 + w),
        (x0, y1, x1, y1 + w),
    ]
    metal = []
    for index, side in enumerate(sides):
        if index in (1, 3):
            # the corner squares belong to the vertical sides, so the horizontal ones keep clear of their cuts
            inset = (side[0] + 0.2, side[1], side[2] - 0.2, side[3])
            rect(cell, kit.TAP, side)
            rect(cell, kit.PSDM if kind == "p" else kit.NSDM, grow(side, 0, IMPLANT_ENCLOSURE))
            if kind == "n":
                rect(cell, kit.NWELL, grow(side, 0, WELL_ENCLOSURE))
            yc = (side[1] + side[3]) / 2
            xs = cut_positions(inset[0] + 0.12, inset[2] - 0.12, LICON, LICON_SPACE)
            for x in xs:
                rect(cell, kit.LICON, (x, yc - LICON / 2, x + LICON, yc + LICON / 2))
            li = rect(cell, kit.LI, (side[0] - w, yc - LICON / 2, side[2] + w, yc + LICON / 2))
            m1 = li_to_met1(cell, (xs[0] - LI_END, li[1], xs[-1] + LICON + LI_END, li[3]), False)
            metal.append(rect(cell, kit.MET1, (side[0] - w, m1[1], side[2] + w, m1[3])))
        else:
            metal.append(tap(cell, side, kind))
    return metal


def label(cell, layer, box, text):
    """Label text at the centre of box on the label purpose of metal layer."""
    x = snap((box[0] + box[2]) / 2)
    y = snap((box[1] + box[3]) / 2)
    purpose = kit.LABEL[layer]
    cell.add(gdstk.Label(text, (x, y), layer=purpose[0], texttype=purpose[1]))


def _transform(box, x, y, flip):
    if flip:
        return (snap(box[0] + x), snap(y - box[3]), snap(box[2] + x), snap(y - box[1]))
    return (snap(box[0] + x), snap(box[1] + y), snap(box[2] + x), snap(box[3] + y))


class Placed:
    """A placed row: terminal rects in the parent's coordinates."""

    def __init__(self, row, x, y, flip):
        self.row = row
        self.flipped = flip
        move = lambda box: _transform(box, x, y, flip)  # noqa: E731
        self.diff = move(row.diff)
        self.bbox = move(row.bbox)
        self.band = {net: move(box) for net, box in row.band.items()}
        self.gate = {net: [move(box) for box in boxes] for net, boxes in row.gate.items()}
        self.strip = [move(box) for box in row.strip]
        self.column = [move(box) for box in row.column]
        self.finger = [move(box) for box in row.finger]


class Row:
    """One diffusion row of fingers; see the module docstring."""

    def __init__(self, kind, w, l, gates, strips, gate_side=None, bands=None, band_width=None,
                 well=True, dummy_tie=True, strip=STRIP):
        if kind not in KINDS:
            raise ValueError(f"unknown device {kind}")
        if len(strips) != len(gates) + 1:
            raise ValueError("a row of n fingers has n + 1 strips")
        self.kind = kind
        self.w = snap(w)
        self.l = snap(l)
        self.gates = list(gates)
        self.strips = list(strips)
        self.polarity, self.lvt = KINDS[kind]
        self.well = well and self.polarity == "p"
        self.dummy_tie = dummy_tie
        self.strip_width = snap(max(strip, STRIP))
        nets = list(dict.fromkeys(strips))
        self.bands = list(nets if bands is None else bands)
        if self.bands and set(self.bands) != set(nets):
            raise ValueError("bands must list every strip net once")
        self.band_width = band_width or self._default_band()
        side = dict(gate_side or {})
        first = next((g for g in gates if g not in nets), gates[0])
        side.setdefault(first, "top")
        for net in dict.fromkeys(gates):
            if net not in side:
                side[net] = ("bottom" if side[first] == "top" else "top") if net in nets else side[first]
        self.gate_side = side
        key = repr((kind, self.w, self.l, self.gates, self.strips, sorted(side.items()), self.bands,
                    self.band_width, self.well, dummy_tie, self.strip_width))
        name = f"mos_{kind}_{hashlib.md5(key.encode()).hexdigest()[:10]}"
        if name in _cells:
            self.__dict__.update(_cells[name].__dict__)
            return
        self.cell = gdstk.Cell(name)
        self._draw()
        _cells[name] = self

    def _default_band(self):
        count = max(len(set(self.strips)), 1)
        usable = self.w - 0.1
        return snap(min(max((usable - 0.14 * (count - 1)) / count, 0.26), 1.0))

    def _sides(self, net):
        return ["top", "bottom"] if self.gate_side[net] == "both" else [self.gate_side[net]]

    def _draw(self):
        cell = self.cell
        w, l = self.w, self.l
        nf = len(self.gates)

        # strip and finger positions
        x = 0.0
        self.strip = []
        self.finger = []
        strip_boxes = []
        for index in range(nf + 1):
            width = max(END_STRIP, self.strip_width) if index in (0, nf) else self.strip_width
            strip_boxes.append((x, 0.0, x + width, w))
            x += width
            if index < nf:
                self.finger.append((x, 0.0, x + l, w))
                x += l
        self.diff = rect(cell, kit.DIFF, (0.0, 0.0, x, w))

        # contacts down each strip
        ys = cut_positions(DIFF_ENCLOSURE, w - DIFF_ENCLOSURE, LICON, LICON_SPACE)
        for index, box in enumerate(strip_boxes):
            if index == 0 and self.strip_width <= END_STRIP:
                xc = box[2] - LICON_GATE - LICON / 2
            elif index == nf and self.strip_width <= END_STRIP:
                xc = box[0] + LICON_GATE + LICON / 2
            else:
                xc = (box[0] + box[2]) / 2
            for y in ys:
                rect(cell, kit.LICON, (xc - LICON / 2, y, xc + LICON / 2, y + LICON))
            li = rect(cell, kit.LI, (xc - LICON / 2, ys[0] - LI_END, xc + LICON / 2, ys[-1] + LICON + LI_END))
            li_to_met1(cell, li, True)
            # met1 past the diffusion ends, so via1 at a band's edge keeps its end enclosure
            self.strip.append(rect(cell, kit.MET1, (xc - M1_STRIP / 2, -0.03, xc + M1_STRIP / 2, w + 0.03)))

        # met2 bands, or a met2 column on every strip
        self.band = {}
        self.column = []
        count = len(self.bands)
        if count:
            pitch = (w - self.band_width) / (count - 1) if count > 1 else 0
            if count > 1 and pitch - self.band_width < 0.14 - 1e-9:
                raise ValueError("bands do not fit the finger width")
            left = self.strip[0][0] - 0.03
            right = self.strip[-1][2] + 0.03
            for position, net in enumerate(self.bands):
                y0 = snap(pitch * position) if count > 1 else snap((w - self.band_width) / 2)
                band = (left, y0, right, y0 + self.band_width)
                self.band[net] = rect(cell, kit.MET2, band)
                for index, strip in enumerate(self.strip):
                    if self.strips[index] == net:
                        self._via1(strip[0], strip[2], band[1], band[3])
        else:
            for strip in self.strip:
                self.column.append(rect(cell, kit.MET2, strip))
                self._via1(strip[0], strip[2], 0.0, w)

        # gate bars, one a net and side where the nets of a side do not interleave
        bar_y = {
            "top": (w + BAR_GAP, w + BAR_GAP + BAR_HEIGHT),
            "bottom": (-BAR_GAP - BAR_HEIGHT, -BAR_GAP),
        }
        spans = []
        for index, net in enumerate(self.gates):
            if spans and spans[-1][0] == net and spans[-1][2] == index - 1:
                spans[-1][2] = index
            else:
                spans.append([net, index, index])
        self.gate = {}
        self.gate_bar_side = {}
        reach = {}
        for side in ("top", "bottom"):
            mine = [s for s in spans if side in self._sides(s[0])]
            extents = {}
            for net, first, last in mine:
                low, high = extents.get(net, (first, last))
                extents[net] = (min(low, first), max(high, last))
            ordered = sorted(extents.items(), key=lambda item: item[1][0])
            disjoint = all(a[1][1] < b[1][0] for a, b in zip(ordered, ordered[1:]))
            groups = [[net, low, high] for net, (low, high) in ordered] if disjoint else mine
            y0, y1 = bar_y[side]
            for net, first, last in groups:
                f0 = self.finger[first]
                f1 = self.finger[last]
                centre = (f0[0] + f1[2]) / 2
                half = max((f1[2] - f0[0]) / 2, 0.165)
                bar = (centre - half, y0, centre + half, y1)
                li = poly_contact(cell, bar)
                m1 = li_to_met1(cell, li, False)
                yc = (m1[1] + m1[3]) / 2
                box = rect(cell, kit.MET1, (m1[0], yc - GATE_METAL / 2, m1[2], yc + GATE_METAL / 2))
                self.gate.setdefault(net, []).append(box)
                self.gate_bar_side.setdefault(net, []).append(side)
                for index in range(first, last + 1):
                    if self.gates[index] == net:
                        reach.setdefault(index, set()).add(side)
            if groups:
                # one npc over the side, since npc pieces closer than 0.27 um must be merged
                bars = [b for b, s in zip(sum(self.gate.values(), []), sum(self.gate_bar_side.values(), []))
                        if s == side]
                left = min(b[0] for b in bars) - 0.02
                right = max(b[2] for b in bars) + 0.02
                rect(cell, kit.NPC, (left, y0 - 0.02, right, y1 + 0.02))
        for index, finger in enumerate(self.finger):
            sides = reach.get(index, set())
            bottom = bar_y["bottom"][1] if "bottom" in sides else -ENDCAP
            top = bar_y["top"][0] if "top" in sides else w + ENDCAP
            rect(cell, kit.POLY, (finger[0], bottom, finger[2], top))

        # dummies tied to their strips' band
        if self.dummy_tie:
            for net, first, last in spans:
                if net not in self.strips:
                    continue
                if self.strips[first] != net or self.strips[last + 1] != net:
                    continue
                side = self._sides(net)[0]
                bar = next(b for b, s in zip(self.gate[net], self.gate_bar_side[net]) if s == side
                           and b[0] <= self.finger[first][2] and b[2] >= self.finger[first][0])
                if first == 0:
                    strip = self.strip[0]
                elif last == nf - 1:
                    strip = self.strip[nf]
                else:
                    strip = self.strip[first]
                if side == "top":
                    rect(cell, kit.MET1, (strip[0], strip[3] - 0.3, strip[2], bar[3]))
                else:
                    rect(cell, kit.MET1, (strip[0], bar[1], strip[2], strip[1] + 0.3))
                rect(cell, kit.MET1, (min(strip[0], bar[0]), bar[1], max(strip[2], bar[2]), bar[3]))

        # implants, well, threshold
        rect(cell, kit.NSDM if self.polarity == "n" else kit.PSDM, grow(self.diff, IMPLANT_ENCLOSURE))
        if self.lvt:
            rect(cell, kit.LVTN, grow(self.diff, LVTN_ENCLOSURE))
        if self.well:
            rect(cell, kit.NWELL, grow(self.diff, WELL_ENCLOSURE))
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.bbox = (snap(x0), snap(y0), snap(x1), snap(y1))

    def _via1(self, x0, x1, y0, y1):
        xc = (x0 + x1) / 2
        for y in cut_positions(y0 + VIA1_ENCLOSURE, y1 - VIA1_ENCLOSURE, VIA1, VIA1_SPACE):
            rect(self.cell, kit.VIA1, (xc - VIA1 / 2, y, xc + VIA1 / 2, y + VIA1))

    @property
    def width(self):
        return self.diff[2] - self.diff[0]

    def place(self, parent, x, y, flip=False):
        """Reference the row in parent with its diffusion's lower-left corner at (x, y).

        flip=True mirrors the row top to bottom about y + w/2, so the
        diffusion covers the same area and the gate bars change sides.
        """
        x, y = snap(x), snap(y)
        if flip:
            top = snap(y + self.w)
            parent.add(gdstk.Reference(self.cell, (x, top), x_reflection=True))
            return Placed(self, x, top, True)
        parent.add(gdstk.Reference(self.cell, (x, y)))
        return Placed(self, x, y, False)


def transistor(kind, w, l, nf=1, d="d", g="g", s="s", **options):
    """One device of total width w in nf fingers; drain on odd strips, source on even ones."""
    strips = [s if index % 2 == 0 else d for index in range(nf + 1)]
    options.setdefault("bands", [s, d])
    return Row(kind, w / nf, l, [g] * nf, strips, **options)
