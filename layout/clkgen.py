"""Clock generator (felspar_clkgen): phase 1 left of the axis, phase 2 its mirror image on the right."""

import comp

SWAP = {}
for one, two in [("p1", "p2"), ("p1b", "p2b"), ("p1d", "p2d"), ("p1db", "p2db"), ("env1", "env2"),
                 ("env1mid", "env2mid"), ("env1late", "env2late"), ("pre1", "pre2"), ("pre1d", "pre2d"),
                 ("pre1dmid", "pre2dmid"), ("nor1mid", "nor2mid"), ("fb1", "fb2"), ("fb1a", "fb2a"),
                 ("fb1b", "fb2b"), ("clkn", "clkbuf")]:
    SWAP[one] = two
    SWAP[two] = one

N = "nfet_01v8"
P = "pfet_01v8"

# inverter pmos wider than this take two fingers
SPLIT = 4


def chain(d, g, s, nf):
    strips = [s if index % 2 == 0 else d for index in range(nf + 1)]
    return [(g, a, b) for a, b in zip(strips, strips[1:])]


def inverter(source, out, n_w, p_w, l=0.15):
    """Column of an inverter: (nmos spec, pmos spec)."""
    p_nf = 2 if p_w > SPLIT else 1
    return ((N, n_w, l, chain(out, source, "vssa", 1)),
            (P, p_w / p_nf, l, chain(out, source, "vdda", p_nf)))


def gate2(first, second, out, mid, n_w, p_w, nor):
    """Two-input gate, parallel on one side and stacked on the other, in one diffusion each."""
    parallel = [(first, "rail", out), (second, out, "rail")]
    stack = [(first, "rail", mid), (second, mid, out)]
    if nor:
        n, p = parallel, stack
    else:
        n, p = stack, parallel
    n = [(g, "vssa" if a == "rail" else a, "vssa" if b == "rail" else b) for g, a, b in n]
    p = [(g, "vdda" if a == "rail" else a, "vdda" if b == "rail" else b) for g, a, b in p]
    return (N, n_w, 0.15, n), (P, p_w, 0.15, p)


# phase 1 path from the axis outward; phase 2 is drawn as its mirror image
PHASE = [
    gate2("clkn", "fb2", "env1", "nor1mid", 1, 4, nor=True),
    inverter("env1", "env1mid", 0.5, 1, 1.15),
    inverter("env1mid", "env1late", 0.5, 1, 1.15),
    gate2("env1", "env1late", "pre1d", "pre1dmid", 1, 4, nor=True),
    inverter("env1", "pre1", 1, 2),
    inverter("pre1", "p1", 3, 6),
    inverter("p1", "p1b", 3, 6),
    inverter("pre1d", "p1d", 2, 4),
    inverter("p1d", "p1db", 3, 6),
    inverter("p1db", "fb1a", 0.5, 1, 1.8),
    inverter("fb1a", "fb1b", 0.5, 1, 1.8),
    inverter("fb1b", "fb1", 0.5, 1, 1.8),
]

# outer columns of each side that have no image
LEFT_END = [
    inverter("pre1", "ck", 1, 2),
    inverter("rst", "rstn", 0.5, 1),
    inverter("rstn", "rstbuf", 0.5, 1),
    inverter("rstn", "rsi", 1, 2),
    inverter("rstbuf", "rsib", 1, 2),
]
RIGHT_END = [
    gate2("pre2d", "db", "dp", "dpmid", 1.5, 6, nor=True),
    gate2("pre2d", "d", "dn", "dnmid", 1.5, 6, nor=True),
    inverter("dp", "dpb", 3, 6),
    inverter("dn", "dnb", 3, 6),
]

# input buffer astride the axis
INPUT = [inverter("clk", "clkn", 1, 2), inverter("clkn", "clkbuf", 1, 2)]

TRACKS = ["clk", "clkn", "clkbuf", "fb1", "fb2", "env1 env2", "env1mid env2mid", "env1late env2late",
          "pre1 pre2", "pre1d pre2d", "p1 p2", "p1b p2b", "p1d p2d", "p1db p2db", "fb1a fb2a", "fb1b fb2b",
          "ck dp", "dn", "dpb rst", "dnb rstn", "d rstbuf", "db rsi", "rsib"]
PORTS = {"clk": "left", "rst": "left", "d": "right", "db": "right", "p1": "left", "p1b": "left", "p2": "right",
         "p2b": "right", "p1d": "left", "p1db": "left", "p2d": "right", "p2db": "right", "ck": "left",
         "dp": "right", "dpb": "right", "dn": "right", "dnb": "right", "rsi": "left", "rsib": "left"}


def swapped(net):
    return SWAP.get(net, net)


def mirror(spec):
    kind, w, l, fingers = spec
    return kind, w, l, [(swapped(g), swapped(b), swapped(a)) for g, a, b in reversed(fingers)]


def build():
    # fb1 and fb2 each run from one side's far end to the other side's nor gate: their tracks cross at the
    # axis, linked in the gaps beside the first nor columns
    half = comp.GAP / 2
    width = max(comp.device(*spec).width for spec in INPUT[0] + INPUT[1])
    nor = max(comp.device(*spec).width for spec in PHASE[0])
    near = half + width + comp.GAP / 2
    far = near + comp.GAP / 2 + nor + comp.GAP / 2
    two = comp.TwoRow("felspar_clkgen", TRACKS, PORTS, crossed={("fb1", "fb2"): (near, far)})

    def column(specs, x_right=None, x_left=None):
        pieces = [(line, comp.device(*spec)) for line, spec in zip(("n", "p"), specs) if spec]
        width = max(row.width for _, row in pieces)
        for line, row in pieces:
            two.piece(line, row, x_left if x_left is not None else x_right - width)
        return width

    # input buffer, one inverter each side of the axis
    column(INPUT[0], x_right=-half)
    column(INPUT[1], x_left=half)
    edge = half + width + comp.GAP

    # phase paths, mirrored
    for specs in PHASE:
        width = column(specs, x_right=-edge)
        column([mirror(spec) for spec in specs], x_left=edge)
        edge += width + comp.GAP

    # ends without images
    left = right = edge
    for specs in LEFT_END:
        left += column(specs, x_right=-left) + comp.GAP
    for specs in RIGHT_END:
        right += column(specs, x_left=right) + comp.GAP
    return two.finish()
