"""Draws the second integrator: felspar_ota2, felspar_int2_sc and the wires between them.

Writes build/layout/felspar_ota2.gds, felspar_int2_sc.gds and felspar_int2.gds.
"""

import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import int2_sc  # noqa: E402
import kit  # noqa: E402
import mos  # noqa: E402
import ota2  # noqa: E402
import write  # noqa: E402
from place import Placed, label_over, extent, rect  # noqa: E402

# the ota stands GAP east of the array, and its wires turn in two columns in that gap
GAP = 3.0
COLUMNS = (1.0, 2.0)
# the clocks turn this far west of the ota's substrate ring
JOGS = (1.3, 0.5)
WIRE = ota2.WIRE
# the outputs step up this far just east of the array's exits, so that sump and x2n part by 2 um
STEP = 1.6
STEP_CLEAR = 1.0
RING_MARGIN = 2.0

SC_PORTS = ["x1p", "x1n", "vrefp", "vrefn", "vcm", "rsi", "rsib", "p1d", "p1db", "p2d", "p2db", "dp", "dpb", "dn",
            "dnb"]
# the array's own p1b and p2b pieces reach no device, so only the ota's are labelled and they stay unwired
OTA_PORTS = ["vcmo", "ib", "p1b", "p2b"]


def tracks(leaf, net):
    """The met4 tracks that the net's met3 spine meets with a via, as boxes from the bottom up."""
    _, x, y = leaf.port(net)
    spine = extent(leaf, kit.MET3, (x, y))
    found = {}
    for polygon in leaf.cell.get_polygons(layer=kit.VIA3[0], datatype=kit.VIA3[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        yc = mos.snap((y0 + y1) / 2 + leaf.y)
        if x0 + leaf.x < x < x1 + leaf.x and spine[1] <= yc <= spine[3] and yc not in found:
            found[yc] = extent(leaf, kit.MET4, (x, yc))
    return [found[yc] for yc in sorted(found)]


def middle(box):
    return (box[1] + box[3]) / 2


def horizontal(cell, y, x0, x1):
    return rect(cell, kit.MET4, x0, y - WIRE / 2, x1, y + WIRE / 2)


def route(cell, net, points):
    """met4 along x and met3 along y through points, a via at every corner, labelled at the first corner."""
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if abs(ya - yb) < 1e-6:
            horizontal(cell, ya, min(xa, xb) - WIRE / 2, max(xa, xb) + WIRE / 2)
        else:
            rect(cell, kit.MET3, xa - WIRE / 2, ya, xa + WIRE / 2, yb)
    for x, y in points[1:-1]:
        ota2.pad(cell, x, y, "met3", "met4")
    x, y = points[1]
    mos.label(cell, kit.MET4, (x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2), net)


def sum_lines(cell, sc, amp):
    """sumn to inp and sump to inn, straight on met4 from under the array."""
    for net, pin in (("sumn", "inp"), ("sump", "inn")):
        bus = tracks(sc, net)[-1]
        _, x, y = amp.port(pin)
        if abs(middle(bus) - y) > 1e-6:
            raise ValueError(f"{net} meets {pin} off its track")
        line = horizontal(cell, y, bus[2] - 0.5, x + WIRE / 2)
        mos.label(cell, kit.MET4, (line[0] + 0.5, line[1], line[0] + 1.5, line[3]), net)


def output_lines(cell, sc, amp):
    """x2p and x2n from under the array onto the ota's output spines, a step up past the array's last exits."""
    y_sump = middle(tracks(sc, "sump")[-1])
    nets = ("sumn", "sump", "x2p", "x2n")
    buses = [min(tracks(sc, net), key=lambda box: abs(middle(box) - y_sump)) for net in nets]
    x_step = max(bus[2] for bus in buses) + STEP_CLEAR
    for bus, net, spine, x_turn in zip(buses[2:], ("x2p", "x2n"), ("outp", "outn"), (x_step, x_step + ota2.PITCH)):
        y0 = middle(bus)
        y1 = y0 + STEP
        _, x_spine, _ = amp.port(spine)
        # the spine must run past the stepped line
        extent(amp, kit.MET3, (x_spine, y1))
        horizontal(cell, y0, bus[2] - 0.5, x_turn + WIRE / 2)
        rect(cell, kit.MET4, x_turn - WIRE / 2, y0, x_turn + WIRE / 2, y1)
        line = horizontal(cell, y1, x_turn - WIRE / 2, x_spine + WIRE / 2)
        ota2.pad(cell, x_spine, y1, "met3", "met4")
        mos.label(cell, kit.MET4, (line[0], line[1], line[0] + 1.0, line[3]), net)


def clock_lines(cell, sc, amp, columns):
    """p1 and p2 from the array's lowest switch channel to the ota's, far below the sum lines.

    Across the ota's spines they run level with its lowest rows, where no track lies, and turn onto their
    own tracks just west of the rows. Running along their tracks' heights instead puts them next to outn and
    crtn over 15 um.
    """
    y_low, y_high = amp.port("p2")[2], amp.port("vssa")[2]
    lanes = [(y_low + y_high) / 2 + offset for offset in (-ota2.PITCH / 2, ota2.PITCH / 2)]
    west = lowest(amp, kit.MET1)[0]
    for net, x, lane, jog in zip(("p1", "p2"), columns, lanes, JOGS):
        x_jog = west - jog
        source = min(tracks(sc, net), key=middle)
        _, x_end, y_end = amp.port(net)
        route(cell, net, [(source[2] - 0.5, middle(source)), (x, middle(source)), (x, lane), (x_jog, lane),
                          (x_jog, y_end), (x_end, y_end)])


def supply_lines(cell, sc, amp, columns):
    """vdda from the array's pmos channel onto the ota's vdda spine."""
    _, x, y = sc.port("vdda")
    source = extent(sc, kit.MET4, (x, y))
    _, x_end, y_end = amp.port("vdda")
    # the east column, because the array's dummy capacitors stand within 1.34 um of the west one
    route(cell, "vdda", [(source[2] - 0.5, y), (columns[1], y), (columns[1], y_end), (x_end, y_end)])


def lowest(leaf, layer):
    """The leaf's lowest shape on layer, which for both leaves is the south side of the substrate ring."""
    polygons = leaf.cell.get_polygons(layer=layer[0], datatype=layer[1])
    (x0, y0), (x1, y1) = min((p.bounding_box() for p in polygons), key=lambda box: box[0][1])
    return (x0 + leaf.x, y0 + leaf.y, x1 + leaf.x, y1 + leaf.y)


def substrate_ring(cell, sc, amp):
    """p-tap ring around both cells on vssa, strapped up to the south side of each leaf's own ring."""
    (x0, y0), (x1, y1) = cell.bounding_box()
    inner = (x0 - RING_MARGIN, y0 - RING_MARGIN, x1 + RING_MARGIN, y1 + RING_MARGIN)
    left, bottom, _, _ = mos.ring(cell, inner, "p")
    mos.label(cell, kit.MET1, left, "vssa")
    for leaf in (sc, amp):
        side = lowest(leaf, kit.MET1)
        x = mos.snap((side[0] + side[2]) / 2)
        rect(cell, kit.MET1, x - 0.5, bottom[1], x + 0.5, side[3])


def build():
    """The parent, with the two leaf cells it places."""
    sc_cell = int2_sc.build()
    ota_cell = ota2.build()
    cell = gdstk.Cell("felspar_int2")
    sc = Placed(cell, sc_cell, 0.0, 0.0)

    # the ota's input tracks sit level with the summing tracks under the array
    east = sc_cell.bounding_box()[1][0]
    sumn = tracks(sc, "sumn")[-1]
    inp_y = next(label.origin[1] for label in ota_cell.labels if label.text == "inp")
    amp = Placed(cell, ota_cell, mos.snap(east + GAP - ota_cell.bounding_box()[0][0]), mos.snap(middle(sumn) - inp_y))
    columns = [mos.snap(east + offset) for offset in COLUMNS]

    sum_lines(cell, sc, amp)
    output_lines(cell, sc, amp)
    clock_lines(cell, sc, amp, columns)
    supply_lines(cell, sc, amp, columns)
    substrate_ring(cell, sc, amp)

    for net in SC_PORTS:
        label_over(cell, sc, net)
    for net in OTA_PORTS:
        label_over(cell, amp, net)
    return cell, sc_cell, ota_cell


def main():
    out = write.folder(__doc__)
    cell, sc_cell, ota_cell = build()
    for leaf in (ota_cell, sc_cell, cell):
        write.gds(leaf, out)


if __name__ == "__main__":
    main()
