"""res_high_po_0p35 strips for gdstk layouts, drawn as Magic's device generator draws them.

Strips run along x, side by side in y at PITCH. A strip's body (POLYRES) is the resistor length l
that Magic extracts, and each end carries a 2 um licon slot, li1, mcon and a met1 pad. strips()
returns the met1 pads as (left, right) pairs, bottom strip first.
"""

import kit
import mos

WIDTH = 0.35
PITCH = 0.83
SLOT = 2.0
POLY_END = 0.08
SLOT_WIDTH = 0.19
PAD = 0.32
NPC_ENCLOSURE = 0.095
PSDM_ENCLOSURE = 0.11
RPM_END = 0.2
RPM_SIDE = 0.46


def strips(cell, x, y, length, count, pitch=PITCH):
    """count strips of body length length, the first one's poly at lower-left (x, y)."""
    reach = SLOT + POLY_END
    body = (x + reach, x + reach + length)
    span = (x, body[1] + reach)
    pads = []
    for index in range(count):
        y0 = y + index * pitch
        y1 = y0 + WIDTH
        yc = (y0 + y1) / 2
        mos.rect(cell, kit.POLY, (span[0], y0, span[1], y1))
        mos.rect(cell, kit.POLYRES, (body[0], y0, body[1], y1))
        mos.rect(cell, kit.NPC, (span[0] - NPC_ENCLOSURE, y0 - NPC_ENCLOSURE, span[1] + NPC_ENCLOSURE,
                                 y1 + NPC_ENCLOSURE))
        ends = []
        for slot in ((body[0] - SLOT, body[0]), (body[1], body[1] + SLOT)):
            mos.rect(cell, kit.LICON, (slot[0], yc - SLOT_WIDTH / 2, slot[1], yc + SLOT_WIDTH / 2))
            mos.rect(cell, kit.LI, (slot[0] - POLY_END, y0, slot[1] + POLY_END, y1))
            for cut in mos.cut_positions(slot[0], slot[1], mos.MCON, 0.19):
                mos.rect(cell, kit.MCON, (cut, yc - mos.MCON / 2, cut + mos.MCON, yc + mos.MCON / 2))
            ends.append(mos.rect(cell, kit.MET1, (slot[0] - 0.055, yc - PAD / 2, slot[1] + 0.05, yc + PAD / 2)))
        pads.append(tuple(ends))
    top = y + (count - 1) * pitch + WIDTH
    mos.rect(cell, kit.PSDM, (span[0] - PSDM_ENCLOSURE, y - PSDM_ENCLOSURE, span[1] + PSDM_ENCLOSURE,
                              top + PSDM_ENCLOSURE))
    outline = mos.rect(cell, kit.RPM, (span[0] - RPM_END, y - RPM_SIDE, span[1] + RPM_END, top + RPM_SIDE))
    return pads, outline
