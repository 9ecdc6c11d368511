"""Draws the first integrator: felspar_ota, felspar_int1_sc and the wires between them.

Writes build/layout/felspar_ota.gds, felspar_int1_sc.gds and felspar_int1.gds.
"""

import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import int1_sc  # noqa: E402
import kit  # noqa: E402
import mos  # noqa: E402
import ota  # noqa: E402
import write  # noqa: E402
from place import Placed, label_over, rect  # noqa: E402

# the array's exits go up to met5 at X_UP; the clocks come down the gap between the cells from X_CLOCK
X_UP = 340.6
X_CLOCK = 343.0
# ota origin; its well starts 2 um past the last clock riser
OTA_X = 392.0
# sum lines on met5 run 2 um under the inn stub
SUM_DROP = 2.0
CLOCKS = ["p1", "p2", "p1b", "p2b"]
RING_MARGIN = 2.0

NORTH_PORTS = ["p1", "p2", "rsi", "p1d", "p1db", "p2d", "p2db", "p1b", "p2b", "vcm", "x2p", "x2n", "vdda"]
SOUTH_PORTS = ["dp", "dpb", "dn", "dnb", "rsib", "inp", "inn", "vrefp", "vrefn"]


def sum_lines(cell, sc, amp):
    """sump to inn and sumn to inp: met4 out of the array, met5 over the ota, down onto its input stubs."""
    _, inn_x, inn_y = amp.port("inn")
    _, inp_x, inp_y = amp.port("inp")
    # inn is a met3 stub and inp a met2 stub half a micron over it; the drops stand apart along x
    drops = {"sump": (inn_x - 1.1, inn_y, "met3"), "sumn": (inp_x + 0.4, inp_y, "met2")}
    for net, (x_drop, y_stub, bottom) in drops.items():
        layer, bus = sc.port_shape(net)
        y = (bus[1] + bus[3]) / 2
        rect(cell, kit.MET4, bus[2] - 0.5, bus[1], X_UP, bus[3])
        int1_sc.pad(cell, X_UP, y, "met4", "met5")
        rect(cell, kit.MET5, X_UP - 0.8, y - 0.8, x_drop + 0.8, y + 0.8)
        int1_sc.pad(cell, x_drop, y, "met4", "met5")
        int1_sc.vertical(cell, kit.MET4, x_drop, y, y_stub, 0.4)
        int1_sc.pad(cell, x_drop, y_stub, bottom, "met4")


def output_lines(cell, sc, amp):
    """x1p and x1n from the ota's output risers to the array's met3 buses, on met5."""
    # between the p1 and p2b buses the ota leaves met4 free
    y_up = (amp.port("p1")[2] + amp.port("p2b")[2]) / 2
    for net, riser in (("x1p", "outp"), ("x1n", "outn")):
        _, x, _ = amp.port(riser)
        amp.shape(kit.MET3, (x, y_up))
        int1_sc.pad(cell, x, y_up, "met3", "met5")
        _, bus = sc.port_shape(net)
        y = (bus[1] + bus[3]) / 2
        int1_sc.vertical(cell, kit.MET5, x, y - 0.8, y_up + 0.8, 1.6)
        rect(cell, kit.MET5, X_UP - 0.8, y - 0.8, x + 0.8, y + 0.8)
        rect(cell, kit.MET3, bus[2] - 0.5, bus[1], X_UP, bus[3])
        int1_sc.pad(cell, X_UP, y, "met3", "met5")
        mos.label(cell, kit.MET3, (bus[2] - 0.5, bus[1], bus[2] + 0.5, bus[3]), net)


def clock_lines(cell, sc, amp):
    """The phases from the array's met1 buses down the gap on met3, into the ota's met4 buses."""
    for index, net in enumerate(CLOCKS):
        x = X_CLOCK + index
        _, bus = sc.port_shape(net)
        y_top = (bus[1] + bus[3]) / 2
        rect(cell, kit.MET1, bus[2] - 0.5, bus[1], x + 0.25, bus[3])
        int1_sc.pad(cell, x, y_top, "met1", "met3")
        _, target = amp.port_shape(net)
        y_bottom = (target[1] + target[3]) / 2
        int1_sc.vertical(cell, kit.MET3, x, y_bottom, y_top, 0.4)
        int1_sc.pad(cell, x, y_bottom, "met3", "met4")
        rect(cell, kit.MET4, x, target[1], target[0] + 0.5, target[3])


def supply_lines(cell, sc, amp):
    """vdda from the array's north bus onto the ota's well ring, over the top of the ota."""
    _, bus = sc.port_shape("vdda")
    layer, x_ring, y_ring = amp.port("vdda")
    ring = amp.shape(layer, (x_ring, y_ring))
    x = ring[0] + 6.5
    top = amp.shape(kit.MET1, (x, ring[3] - 0.1))
    rect(cell, kit.MET4, bus[2] - 0.5, bus[1], x + 0.5, bus[3])
    rect(cell, kit.MET1, x - 0.5, top[1], x + 0.5, top[3] + 1.2)
    int1_sc.pad(cell, x, top[3] + 0.85, "met1", "met4")
    rect(cell, kit.MET4, x - 0.25, top[3] + 0.6, x + 0.25, bus[1])


def substrate_ring(cell, sc, amp):
    """p-tap ring around both cells on vssa, strapped to each leaf's own ring."""
    (x0, y0), (x1, y1) = cell.bounding_box()
    inner = (x0 - RING_MARGIN, y0 - RING_MARGIN, x1 + RING_MARGIN, y1 + RING_MARGIN)
    left, bottom, _, _ = mos.ring(cell, inner, "p")
    mos.label(cell, kit.MET1, left, "vssa")

    # the array's south switch ring, west along its label's height
    _, x, y = sc.port("vssa")
    rect(cell, kit.MET1, left[0], y - 0.25, x, y + 0.25)

    # the ota's substrate ring, down from its bottom side
    layer, x, y = amp.port("vssa")
    side = amp.shape(layer, (x, y))
    foot = amp.shape(kit.MET1, (amp.x, side[1] + 0.1))
    rect(cell, kit.MET1, amp.x - 0.5, bottom[1], amp.x + 0.5, foot[3])


def build():
    """The parent, with the two leaf cells it places."""
    sc_cell = int1_sc.build()
    ota_cell = ota.build()
    cell = gdstk.Cell("felspar_int1")
    sc = Placed(cell, sc_cell, 0.0, 0.0)

    # the ota sits where its inn stub is SUM_DROP over the array's sump bus
    _, _, y_sump = sc.port("sump")
    inn_y = next(label.origin[1] for label in ota_cell.labels if label.text == "inn")
    amp = Placed(cell, ota_cell, OTA_X, mos.snap(y_sump + SUM_DROP - inn_y))

    sum_lines(cell, sc, amp)
    output_lines(cell, sc, amp)
    clock_lines(cell, sc, amp)
    supply_lines(cell, sc, amp)
    substrate_ring(cell, sc, amp)

    for net in NORTH_PORTS:
        label_over(cell, sc, net)
    for net in SOUTH_PORTS:
        label_over(cell, sc, net)
    for net in ("vcmo", "ib"):
        label_over(cell, amp, net)
    return cell, sc_cell, ota_cell


def main():
    out = write.folder(__doc__)
    cell, sc_cell, ota_cell = build()
    for leaf in (ota_cell, sc_cell, cell):
        write.gds(leaf, out)


if __name__ == "__main__":
    main()
