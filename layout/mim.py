"""cap_mim_m3_1 units for gdstk layouts.

A unit is capm over a met3 bottom plate, with a via3 array from the capm to a met4 top plate.
Its capm is centred on the cell origin, so units can be mirrored about their centre.

Spacing rules the caller must keep, all in um:

- CAPM_SPACE between two capm of one shared (continuous) met3 bottom plate.
- FOREIGN_METAL3 from a capm to any met3 that is not its own bottom plate (Magic capm.11),
  so two units on different bottom plates need UNIT_GAP between their capm.
- via2 never under a capm, and VIA2_CLEAR from it. via3 that lands on met3 outside a capm
  stays CAPM_VIA3 from the capm.
- The met4 top plate is wider than 3 um, so other met4 keeps 0.4 from it.

Typical use::

    cap = mim.unit(10, 10)
    placed = mim.place(cell, cap, x, y)
    placed.top      # met4 box on the top plate (the first terminal in the netlist)
    placed.bottom   # met3 box of the bottom plate
"""

from dataclasses import dataclass
import math

import gdstk

import kit

CAPM_SPACE = 0.84
CAPM_METAL3 = 0.14
CAPM_VIA3 = 0.14
FOREIGN_METAL3 = 1.34
UNIT_GAP = CAPM_METAL3 + FOREIGN_METAL3
VIA2_CLEAR = 0.1

VIA3_SIZE = 0.2
VIA3_PITCH = 0.4
VIA3_METAL4 = 0.065
VIA4_SIZE = 0.8
VIA4_PITCH = 1.6
VIA4_METAL4 = 0.19
VIA4_METAL5 = 0.31
VIA2_SIZE = 0.2
VIA2_PITCH = 0.4
VIA2_METAL = 0.085

GRID = 0.005

_units = {}


def snap(value):
    return round(value / GRID) * GRID


@dataclass(frozen=True)
class Box:
    """An axis-aligned rectangle in um."""

    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def centre(self):
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, margin):
        return Box(self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin)

    def rectangle(self, layer):
        return gdstk.rectangle((snap(self.x0), snap(self.y0)), (snap(self.x1), snap(self.y1)),
                               layer=layer[0], datatype=layer[1])


@dataclass(frozen=True)
class Unit:
    """A drawn unit: its cell, its size and its plates in cell coordinates."""

    cell: gdstk.Cell
    w: float
    l: float
    capm: Box
    top: Box
    bottom: Box | None


@dataclass(frozen=True)
class Placed:
    """A unit placed in a parent, with its plates in the parent's coordinates."""

    unit: Unit
    x: float
    y: float
    capm: Box
    top: Box
    bottom: Box | None


def box(cell, layer, shape):
    """Draws a Box on a (layer, datatype) pair and returns the box."""
    cell.add(shape.rectangle(layer))
    return shape


def cuts(cell, layer, area, size, pitch):
    """Fills a Box with square cuts on a pitch, centred, and returns the box they span.

    Returns None when not even one cut fits.
    """
    columns = int(math.floor((area.width - size) / pitch + 1e-9)) + 1
    rows = int(math.floor((area.height - size) / pitch + 1e-9)) + 1
    if area.width < size - 1e-9 or area.height < size - 1e-9:
        return None
    span_x = (columns - 1) * pitch + size
    span_y = (rows - 1) * pitch + size
    x0 = snap(area.x0 + (area.width - span_x) / 2)
    y0 = snap(area.y0 + (area.height - span_y) / 2)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            cell.add(gdstk.rectangle((snap(x), snap(y)), (snap(x + size), snap(y + size)),
                                     layer=layer[0], datatype=layer[1]))
    return Box(x0, y0, x0 + span_x, y0 + span_y)


def via2(cell, area):
    """via2 cuts in a Box, with met2 and met3 drawn around them. Returns the metal box."""
    span = cuts(cell, kit.VIA2, area, VIA2_SIZE, VIA2_PITCH)
    metal = span.grown(VIA2_METAL)
    box(cell, kit.MET2, metal)
    box(cell, kit.MET3, metal)
    return metal


def via3(cell, area):
    """via3 cuts in a Box (outside any capm), with met3 and met4 around them."""
    span = cuts(cell, kit.VIA3, area, VIA3_SIZE, VIA3_PITCH)
    metal = span.grown(0.09)
    box(cell, kit.MET3, metal)
    box(cell, kit.MET4, metal)
    return metal


def via4(cell, area):
    """via4 cuts in a Box, with met4 and met5 around them. Returns the met5 box."""
    span = cuts(cell, kit.VIA4, area, VIA4_SIZE, VIA4_PITCH)
    box(cell, kit.MET4, span.grown(VIA4_METAL4))
    metal = span.grown(VIA4_METAL5)
    box(cell, kit.MET5, metal)
    return metal


def unit(w, l, plate=CAPM_METAL3, name=None):
    """Draws one cap_mim_m3_1 of w by l um (w along x).

    plate is the met3 margin of the bottom plate around the capm (at least CAPM_METAL3),
    or None to leave the met3 to the caller, as arrays with shared bottom plates do.
    The top plate is met4 over a via3 array that fills the capm less CAPM_VIA3.
    Units of equal arguments share one cell, so several layout scripts can place them in one library.
    """
    key = (w, l, plate, name)
    if key in _units:
        return _units[key]
    if name is None:
        suffix = "" if plate is not None else "_open"
        name = f"mim_{w:g}x{l:g}{suffix}".replace(".", "p")
    cell = gdstk.Cell(name)
    capm = box(cell, kit.CAPM, Box(-w / 2, -l / 2, w / 2, l / 2))
    span = cuts(cell, kit.VIA3, capm.grown(-CAPM_VIA3), VIA3_SIZE, VIA3_PITCH)
    top = box(cell, kit.MET4, span.grown(VIA3_METAL4))
    bottom = None
    if plate is not None:
        bottom = box(cell, kit.MET3, capm.grown(max(plate, CAPM_METAL3)))
    _units[key] = Unit(cell, w, l, capm, top, bottom)
    return _units[key]


def place(cell, unit, x, y):
    """Adds a reference to a unit centred at (x, y) and returns its plates there."""
    cell.add(gdstk.Reference(unit.cell, (snap(x), snap(y))))
    bottom = unit.bottom.moved(x, y) if unit.bottom is not None else None
    return Placed(unit, x, y, unit.capm.moved(x, y), unit.top.moved(x, y), bottom)


def label(cell, layer, text, x, y):
    """A port label on the label purpose of a routing layer."""
    purpose = kit.LABEL[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=purpose[0], texttype=purpose[1]))
