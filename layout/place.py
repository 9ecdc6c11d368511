"""Leaf cells placed in a parent layout, found by their port labels."""

import gdstk

import kit
import mos

DRAWING = {label: drawing for drawing, label in kit.LABEL.items()}


class Placed:
    """A leaf cell placed at (x, y), with its port labels and shapes in the parent's coordinates."""

    def __init__(self, parent, cell, x, y):
        self.cell, self.x, self.y = cell, x, y
        parent.add(gdstk.Reference(cell, (x, y)))
        self.polygons = {}
        self.ports = {}
        for label in cell.labels:
            layer = DRAWING[(label.layer, label.texttype)]
            self.ports.setdefault(label.text, []).append((layer, label.origin[0] + x, label.origin[1] + y))

    def port(self, net, index=0):
        return self.ports[net][index]

    def shape(self, layer, point):
        """Bounding box of the leaf's shape on layer under point, in the parent's coordinates."""
        if layer not in self.polygons:
            self.polygons[layer] = self.cell.get_polygons(layer=layer[0], datatype=layer[1])
        local = (point[0] - self.x, point[1] - self.y)
        for polygon in self.polygons[layer]:
            if polygon.contain(local):
                (x0, y0), (x1, y1) = polygon.bounding_box()
                return (x0 + self.x, y0 + self.y, x1 + self.x, y1 + self.y)
        raise ValueError(f"{self.cell.name} has nothing on {layer} at {local}")

    def port_shape(self, net, index=0):
        layer, x, y = self.port(net, index)
        return layer, self.shape(layer, (x, y))


def rect(cell, layer, x0, y0, x1, y1):
    return mos.rect(cell, layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def label_over(cell, leaf, net, width=1.0):
    """A port label in the parent on a piece of the leaf's labelled shape, drawn again in the parent."""
    layer, x, y = leaf.port(net)
    box = leaf.shape(layer, (x, y))
    piece = (max(box[0], x - width / 2), max(box[1], y - width / 2), min(box[2], x + width / 2), min(box[3], y + width / 2))
    mos.rect(cell, layer, piece)
    mos.label(cell, layer, piece, net)


def extent(leaf, layer, point):
    """Outline of every shape of the leaf on layer under point, in the parent's coordinates."""
    boxes = []
    for polygon in leaf.cell.get_polygons(layer=layer[0], datatype=layer[1]):
        if polygon.contain((point[0] - leaf.x, point[1] - leaf.y)):
            boxes.append(polygon.bounding_box())
    if not boxes:
        raise ValueError(f"{leaf.cell.name} has nothing on {layer} at {point}")
    return (min(b[0][0] for b in boxes) + leaf.x, min(b[0][1] for b in boxes) + leaf.y,
            max(b[1][0] for b in boxes) + leaf.x, max(b[1][1] for b in boxes) + leaf.y)
