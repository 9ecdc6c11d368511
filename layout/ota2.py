"""Second OTA (felspar_ota2), drawn with gdstk."""

import gdstk

import kit
import mim
import mos
import ota

# met3 risers and met4 tracks, on one pitch
PITCH = 0.8
SPINE_PITCH = 1.6
WIRE = 0.4
SPACE = 0.6
REGION_GAP = 3.6

# tracks and spines run in this order, the two halves mirrored about cmc and fenced by the supplies,
# because a coupling from one output alone into cmc, crbp or crbn turns differential swing into common mode
ORDER = ["vssa", "outp", "srcp", "foldp", "inp", "crtp", "crbp", "cmc", "crbn", "crtn", "inn", "foldn", "srcn",
         "outn", "vdda"]


def order(net):
    return (ORDER.index(net), "") if net in ORDER else (len(ORDER), net)


def rect(cell, layer, box):
    return mos.rect(cell, layer, (min(box[0], box[2]), min(box[1], box[3]), max(box[0], box[2]), max(box[1], box[3])))


def pad(cell, x, y, bottom, top, height=WIRE):
    return mos.via_stack(cell, (x - WIRE / 2, y - height / 2, x + WIRE / 2, y + height / 2), bottom, top)


class Terminal:
    """One net's exit from a row: a met3 pad and a riser up or down to a track of that net."""

    def __init__(self, net, low, high, y, direction, bottom, height=WIRE, fixed=False):
        self.net = net
        self.low = low
        self.high = high
        self.y = y
        self.direction = direction
        self.bottom = bottom
        self.height = height
        self.fixed = fixed
        self.x = None
        self.span = None


class Level:
    """Rows placed side by side on one baseline, with their terminals."""

    def __init__(self, region):
        self.region = region
        self.items = []
        self.extras = []
        self.ties = []

    def add(self, row, bands=None, columns=None, gates=None, flip=False, gap=SPACE, skip=(), reach=0.0):
        """reach lets band pads stand that far east of the row, and gate pads that far west."""
        self.items.append((row, dict(bands or {}), dict(columns or {}), dict(gates or {}), flip, gap, set(skip),
                           reach))
        return self

    def tie(self, net, direction):
        """A net that only the ring brings into the channel on that side."""
        self.ties.append((net, direction))
        return self

    def extra(self, draw):
        """A callable that draws free items at (cell, x, y) and returns (bbox, terminals)."""
        self.extras.append(draw)
        return self


class Stack:
    """Levels stacked bottom up with a routing channel between each pair.

    Every terminal rises on met3 into the channel beside its level and meets its net's
    met4 track there. Tracks of a net in several channels meet on a met3 spine west of the rows.
    """

    def __init__(self, cell):
        self.cell = cell

    def place(self, levels, x0=0.0):
        cell = self.cell
        placed_levels = []
        y = 0.0
        for index, level in enumerate(levels):
            if index:
                previous = levels[index - 1]
                needed = self.channel_tracks(placed_levels[-1], level)
                height = len(needed) * PITCH + 1.2
                if previous.region != level.region:
                    height = max(height, REGION_GAP + 1.2)
                y = placed_levels[-1]["bbox"][3] + height
            placed_levels.append(self.place_level(level, x0, y))
        self.placed = placed_levels
        return placed_levels

    def channel_tracks(self, below, level):
        nets = {t.net for t in below["terminals"] if t.direction == "up"}
        nets |= {t.net for t in self.pending_terminals(level) if t.direction == "down"}
        nets |= {net for net, direction in level.ties if direction == "down"}
        nets |= {net for net, direction in below["level"].ties if direction == "up"}
        return nets

    def pending_terminals(self, level):
        trial = gdstk.Cell("trial")
        return self.place_level(level, 0.0, 0.0, trial)["terminals"]

    def place_level(self, level, x0, y0, cell=None):
        cell = cell or self.cell
        x = x0
        terminals = []
        boxes = []
        for number, (row, bands, columns, gates, flip, gap, skip, reach) in enumerate(level.items):
            if number == 0:
                # room for the first row's gate pads west of it
                x += reach
            offset = row.w - row.bbox[3] if flip else row.bbox[1]
            placed = row.place(cell, x - row.bbox[0], y0 - offset, flip)
            boxes.append(placed.bbox)
            x = placed.bbox[2] + gap
            middle_y = (placed.diff[1] + placed.diff[3]) / 2
            for net, direction in bands.items():
                band = placed.band[net]
                terminal = Terminal(net, band[0] + 0.25, band[2] - 0.25 + reach, (band[1] + band[3]) / 2,
                                    direction, "met2", band[3] - band[1])
                if reach:
                    terminal.join_band = band
                terminals.append(terminal)
            for index, direction in columns.items():
                column = placed.column[index]
                xc = (column[0] + column[2]) / 2
                terminals.append(Terminal(row.strips[index], xc, xc, middle_y, direction, "met2", fixed=True))
            for net, bars in placed.gate.items():
                if net in skip:
                    continue
                for bar in bars:
                    yc = (bar[1] + bar[3]) / 2
                    direction = gates.get(net) or ("up" if yc > middle_y else "down")
                    # the pad may stand anywhere over the bar's own fingers, joined to the bar on met1
                    fingers = [f for f, g in zip(placed.finger, row.gates)
                               if g == net and f[2] > bar[0] - 0.6 and f[0] < bar[2] + 0.6]
                    low = min([bar[0] + 0.2 - reach] + [f[0] + 0.2 for f in fingers])
                    high = max([bar[2] - 0.2] + [f[2] - 0.2 for f in fingers])
                    if high < low:
                        low = high = (bar[0] + bar[2]) / 2
                    terminal = Terminal(net, low, high, yc, direction, "met1", bar[3] - bar[1])
                    terminal.join = bar
                    terminals.append(terminal)
        for draw in level.extras:
            bbox, more = draw(cell, x, y0)
            boxes.append(bbox)
            terminals += more
            x = bbox[2] + SPACE
        bbox = ota.union(*boxes)
        if level.items and level.items[-1][7]:
            # and for the last row's band pads east of it
            bbox = (x0, bbox[1], max(bbox[2], x - SPACE), bbox[3])
        return {"level": level, "bbox": bbox, "terminals": terminals, "rows": boxes}

    def route(self, ports, spine_west=None):
        cell = self.cell
        levels = self.placed
        channels = []
        for below, above in zip(levels, levels[1:]):
            channels.append((below["bbox"][3], above["bbox"][1]))
        # terminals into channels
        for index, level in enumerate(levels):
            for t in level["terminals"]:
                if t.direction == "up":
                    if index == len(levels) - 1:
                        raise ValueError(f"{t.net} rises from the top level")
                    t.channel = index
                    t.span = (t.y - t.height / 2, channels[index][1])
                else:
                    if index == 0:
                        raise ValueError(f"{t.net} falls from the bottom level")
                    t.channel = index - 1
                    t.span = (channels[index - 1][0], t.y + t.height / 2)
        everything = [t for level in levels for t in level["terminals"]]

        # riser columns: fixed ones first, then the rest by their last allowed place
        placed = []

        def clear(t, x):
            for other in placed:
                if abs(other.x - x) < PITCH - 1e-6 and other.span[0] < t.span[1] and t.span[0] < other.span[1]:
                    return False
            return True

        for t in sorted(everything, key=lambda t: (not t.fixed, t.high)):
            x = mos.snap(t.low)
            while x <= t.high + 1e-6 and not clear(t, x):
                x = mos.snap(x + mos.GRID)
            if x > t.high + 1e-6:
                raise ValueError(f"no room for a riser of {t.net} near y = {t.y:.2f}")
            t.x = x
            placed.append(t)

        # tracks: one a net in each channel
        track = {}
        for number, (low, high) in enumerate(channels):
            nets = sorted({t.net for t in everything if t.channel == number}, key=order)
            if len(nets) * PITCH + 1.2 > high - low + 1e-6:
                raise ValueError(f"channel {number} holds {len(nets)} tracks")
            start = low + (high - low - (len(nets) - 1) * PITCH) / 2
            for position, net in enumerate(nets):
                track[(number, net)] = mos.snap(start + position * PITCH)

        # spines for nets in more than one channel, and for ports
        channel_sets = {}
        for (number, net) in track:
            channel_sets.setdefault(net, []).append(number)
        west = min(level["bbox"][0] for level in levels) if spine_west is None else spine_west
        spine = {}
        for net in sorted(channel_sets, key=order, reverse=True):
            if len(channel_sets[net]) > 1:
                spine[net] = mos.snap(west - 1.0 - len(spine) * SPINE_PITCH)

        for t in everything:
            y_track = track[(t.channel, t.net)]
            pad(cell, t.x, t.y, t.bottom, "met3", min(t.height, WIRE) if t.bottom != "met3" else WIRE)
            band = getattr(t, "join_band", None)
            if band:
                rect(cell, kit.MET2, (band[0], band[1], max(band[2], t.x + WIRE / 2), band[3]))
            bar = getattr(t, "join", None)
            if bar:
                rect(cell, kit.MET1, (min(bar[0], t.x - WIRE / 2), bar[1], max(bar[2], t.x + WIRE / 2), bar[3]))
            rect(cell, kit.MET3, (t.x - WIRE / 2, t.y, t.x + WIRE / 2, y_track))
            pad(cell, t.x, y_track, "met3", "met4")
        for (number, net), y_track in track.items():
            xs = [t.x for t in everything if t.channel == number and t.net == net]
            if net in spine:
                xs.append(spine[net])
            x0, x1 = min(xs) - WIRE / 2, max(xs) + WIRE / 2
            if x1 - x0 < 1.0:
                x1 = x0 + 1.0
            rect(cell, kit.MET4, (x0, y_track - WIRE / 2, x1, y_track + WIRE / 2))
        for net, x in spine.items():
            ys = [track[(number, net)] for number in channel_sets[net]]
            rect(cell, kit.MET3, (x - WIRE / 2, min(ys) - WIRE / 2, x + WIRE / 2, max(ys) + WIRE / 2))
            for y_track in ys:
                pad(cell, x, y_track, "met3", "met4")

        # port labels on a track of each port
        for net in ports:
            number = min(channel_sets[net])
            y_track = track[(number, net)]
            xs = [t.x for t in everything if t.channel == number and t.net == net]
            x = spine.get(net, min(xs))
            mos.label(cell, kit.MET4, (x - WIRE / 2, y_track - WIRE / 2, x + WIRE / 2, y_track + WIRE / 2), net)
        self.track = track
        self.spine = spine
        return track


def draw_ring(stack, levels, kind, net, into):
    """Tap ring around levels; a tie rises from its top side (into "up") or falls from its bottom side."""
    cell = stack.cell
    inner = mos.grow(ota.union(*[level["bbox"] for level in levels]), 0.6, 0.5)
    sides = mos.ring(cell, inner, kind)
    # the side's met1 may stop short of the corner, so each vertical side's met1 runs on over it
    left, bottom, right, top = sides
    for vertical in (left, right):
        rect(cell, kit.MET1, (vertical[0], bottom[1], vertical[2], top[3]))
    outer = mos.grow(inner, mos.TAP_WIDTH)
    if kind == "n":
        rect(cell, kit.NWELL, mos.grow(outer, mos.WELL_ENCLOSURE))
    side = sides[3] if into == "up" else sides[1]
    yc = (side[1] + side[3]) / 2
    level = levels[-1] if into == "up" else levels[0]
    level["terminals"].append(Terminal(net, side[0] + 1.0, side[2] - 1.0, yc, into, "met1", 0.42))
    return outer


def cap_level(units):
    """Draws (top net, bottom net) units of 5x5 um in a row; both plates exit below."""
    def draw(cell, x, y):
        unit = mim.unit(5, 5)
        terminals = []
        boxes = []
        for index, (top_net, bottom_net) in enumerate(units):
            xc = x + 12.0 + index * 7.0
            yc = y + 5.0
            placed = mim.place(cell, unit, xc, yc)
            capm = placed.capm
            # bottom plate: a met3 tab straight down
            xb = capm.x0 + 1.0
            yb = capm.y0 - 1.4
            rect(cell, kit.MET3, (xb - WIRE / 2, yb, xb + WIRE / 2, placed.bottom.y0 + 0.1))
            terminals.append(Terminal(bottom_net, xb, xb, yb, "down", "met3", fixed=True))
            # top plate: a met4 tab down past the capm, via3 clear of it
            xt = capm.x1 - 1.0
            yt = capm.y0 - 1.8
            rect(cell, kit.MET4, (xt - WIRE / 2, yt, xt + WIRE / 2, placed.top.y0 + 0.1))
            pad(cell, xt, yt, "met3", "met4")
            terminals.append(Terminal(top_net, xt, xt, yt, "down", "met3", fixed=True))
            boxes.append((placed.bottom.x0, yt - WIRE / 2 - 0.2, placed.bottom.x1, placed.bottom.y1))
        return ota.union(*boxes), terminals
    return draw


def interleaved(order, nets, rail):
    """Strips for fingers in the given order of two devices with five fingers each, drains shared in pairs.

    The row starts and ends on a drain strip, so its dummies are separate diffusions.
    """
    strips = [order[0]]
    for index in range(1, len(order) + 1):
        strips.append(rail if index % 2 else order[index - 1] if index < len(order) else order[-1])
    return [nets.get(strip, strip) for strip in strips]


def cmfb_rows(kind_n, kind_p):
    """Transmission-gate rows of the cmfb: strips on one 0.8 um pitch in both polarities."""
    rows = {}
    for polarity, kind, l, clocks in (("n", kind_n, 0.15, ("p1", "p2")), ("p", kind_p, 0.35, ("p1b", "p2b"))):
        first, second = clocks
        for name, strips in (("top", ["outp", "crtp", "vcmo", "crtn", "outn"]),
                             ("bottom", ["cmc", "crbp", "vbn", "crbn", "cmc"])):
            rows[(polarity, name)] = mos.Row(kind, 0.42, l, [first, second, second, first], strips,
                                             gate_side={first: "top", second: "bottom"}, bands=[],
                                             strip=PITCH - l, well=False)
    return rows


CMFB_COLUMNS = {0: "up", 1: "down", 2: "up", 3: "down", 4: "up"}


def build():
    cell = gdstk.Cell("felspar_ota2")
    stack = Stack(cell)
    nmos = "nfet_01v8"
    pmos = "pfet_01v8_lvt"
    cmfb = cmfb_rows("nfet_01v8_lvt", "pfet_01v8_lvt")

    # substrate: cmfb nmos and bias, cascodes, sinks
    bias = Level("s")
    bias.add(cmfb[("n", "top")], columns=CMFB_COLUMNS)
    bias.add(cmfb[("n", "bottom")], columns=CMFB_COLUMNS)
    bias.add(mos.transistor(nmos, 1.2, 2, 1, d="vbn", g="vbn", s="vssa"), bands={"vssa": "up", "vbn": "up"})
    bias.add(mos.transistor(nmos, 0.6, 2, 1, d="vbpc", g="vbn", s="vssa", bands=[]), columns={0: "up", 1: "up"})
    bias.add(mos.transistor(nmos, 0.42, 5, 1, d="vbnc", g="vbnc", s="vssa", bands=[]),
             columns={0: "up", 1: "up"})

    cascodes = Level("s")
    for out, fold in (("outp", "foldp"), ("outn", "foldn")):
        cascodes.add(mos.transistor(nmos, 10, 1, 4, d=out, g="vbnc", s=fold, bands=[fold, out]),
                     bands={out: "down", fold: "up"}, gap=1.0)

    # sinks keep the 1.2 um finger of the vbn diode, because the kit bins its models by width; with three
    # nets a band no longer fits such a finger, so every strip rises on its own
    sinks = Level("s")
    sink_strips = interleaved("ABBAABBAAB", {"A": "foldp", "B": "foldn"}, "vssa")
    sink_dummy = mos.Row(nmos, 1.2, 2, ["vssa"], ["vssa", "vssa"], bands=[])
    sink_row = mos.Row(nmos, 1.2, 2, ["cmc"] * 10, sink_strips, bands=[])
    columns = {index: "up" if net == "vssa" else "down" for index, net in enumerate(sink_strips)}
    sinks.add(sink_dummy, columns={0: "up", 1: "up"}, gap=0.4, skip={"vssa"})
    sinks.add(sink_row, columns=columns, gap=0.4)
    sinks.add(sink_dummy, columns={0: "up", 1: "up"}, skip={"vssa"})

    # input quad in its own well on the tail
    lower, _ = ota.pair_row(pmos, 14, 0.5, 2, ("inn", "foldp"), ("inp", "foldn"), "top")
    upper, _ = ota.pair_row(pmos, 14, 0.5, 2, ("inp", "foldn"), ("inn", "foldp"), "bottom")
    quad_low = Level("q").add(lower, bands={"tail": "down", "foldp": "down", "foldn": "down"}, skip={"tail"})
    quad_high = Level("q").add(upper, bands={"tail": "up", "foldp": "up", "foldn": "up"}, skip={"tail"})

    # vdda well: tail and mirror, sources, cascodes, cmfb pmos
    mirror = Level("v")
    tail_strips = ["ib"] + ["vdda", "tail"] * 5 + ["vdda", "ib"]
    mirror.add(mos.Row(pmos, 1.6, 1, ["ib"] * 12, tail_strips, bands=["vdda", "tail", "ib"], well=False),
               bands={"vdda": "down", "tail": "down"})
    mirror.add(mos.Row(pmos, 1.6, 1, ["ib"] * 3, ["vbnc", "vdda", "vbn", "vdda"], bands=["vdda", "vbn", "vbnc"],
                       well=False), bands={"vdda": "down", "vbn": "down", "vbnc": "down"})

    sources = Level("v")
    dummy = mos.Row(pmos, 1.6, 1, ["vdda"], ["vdda", "vdda"], bands=["vdda"], well=False)
    order = "ABBAABBAAB"
    strips = interleaved(order, {"A": "srcp", "B": "srcn"}, "vdda")
    sources.add(dummy, bands={"vdda": "down"}, gap=0.4, skip={"vdda"})
    sources.add(mos.Row(pmos, 1.6, 1, ["ib"] * len(order), strips, bands=["vdda", "srcp", "srcn"], well=False),
                bands={"vdda": "down", "srcp": "up", "srcn": "up"}, gap=0.4)
    sources.add(dummy, bands={"vdda": "down"}, skip={"vdda"}, gap=1.0)
    sources.add(mos.transistor(pmos, 0.5, 1.5, 1, d="vbpc", g="vbpc", s="vdda", bands=[], well=False),
                columns={0: "down", 1: "up"})

    cascodes_p = Level("v")
    for out, src in (("outp", "srcp"), ("outn", "srcn")):
        cascodes_p.add(mos.transistor(pmos, 16, 1, 4, d=out, g="vbpc", s=src, bands=[src, out],
                                      gate_side={"vbpc": "bottom"}, well=False),
                       bands={src: "down", out: "up"}, gap=1.0)

    cmfb_p = Level("v")
    cmfb_p.add(cmfb[("p", "top")], columns=CMFB_COLUMNS)
    cmfb_p.add(cmfb[("p", "bottom")], columns=CMFB_COLUMNS)

    caps = Level("c").extra(cap_level([("outp", "cmc"), ("outn", "cmc"), ("crtp", "crbp"), ("crtn", "crbn")]))

    floor = Level("s").extra(lambda cell, x, y: ((x, y, x + 1.0, y), []))
    levels = [floor, bias, cascodes, sinks, quad_low, quad_high, mirror, sources, cascodes_p, cmfb_p, caps]
    placed = stack.place(levels)

    # rings: substrate, tail well, vdda well
    rings = [draw_ring(stack, placed[1:4], "p", "vssa", "up"),
             draw_ring(stack, placed[4:6], "n", "tail", "down"),
             draw_ring(stack, placed[6:10], "n", "vdda", "down")]
    west = min(r[0] for r in rings) - 0.5
    ports = ["inp", "inn", "outp", "outn", "cmc", "vcmo", "ib", "p1", "p1b", "p2", "p2b", "vdda", "vssa"]
    stack.route(ports, west)
    return cell

