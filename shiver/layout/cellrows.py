"""Kit standard cells in rows: widths, first-fit packing into rows of given free spans,
and the fill of a row's empty stretches (rails, ties, wells: no devices).

Rows are on the 3.78 um pitch; a row is `normal` (VSS rail at its bottom) or mirrored
(VSS at its top), so neighbours share a rail.  Every tie contact of a row (the fill's,
like the kit cells' own) sits at 240 + k * 480 nm from the block's x origin, so two rows
that share a rail put their contacts on the same spots.
"""
from __future__ import annotations

from . import tech as T
from .mos import Draw
from .stdrow import H, NW_OVER, NW_X, PSD_X, PSD_Y0, PSD_Y1, RAIL_HW, pins

PITCH = 480


def cell_width(cell) -> int:
    """A kit cell's width: its VSS rail pin's length (the cells abut at it)."""
    b = pins(cell)["VSS"]
    return b.right - b.left


def pack(items, spans):
    """First fit: items [(key, width)] in order, each into the first span [(x0, x1)]
    with room left (cells abut from x0).  Returns {key: (span index, x)} or None if an
    item does not fit."""
    at = [x0 for x0, _ in spans]
    out = {}
    for key, w in items:
        for k, (_, x1) in enumerate(spans):
            if at[k] + w <= x1:
                out[key] = (k, at[k])
                at[k] += w
                break
        else:
            return None
    return out


def free_spans(x0, x1, used):
    """The stretches of [x0, x1] not covered by the `used` [(a, b)] spans."""
    out, a = [], x0
    for u0, u1 in sorted(used):
        if u0 > a:
            out.append((a, u0))
        a = max(a, u1)
    if a < x1:
        out.append((a, x1))
    return out


def tie_contacts(d: Draw, a, b, y):
    """Tie contacts along a rail at y over [a, b] on the block's 480 nm pitch."""
    k = -(-(a + 160 - 240) // PITCH)
    x = 240 + k * PITCH
    while x + 160 <= b:
        d.cbox("Cont", x, y, T.CNT, T.CNT)
        x += PITCH


def fill(d: Draw, a, b, ybase, mirror):
    """Rails, ties (with contacts), the VSS tie's pSD and the NWell of a row over [a, b]:
    no devices.  ybase: the row's bottom rail; mirror: VSS at the top."""
    yv, yd = (ybase + H, ybase) if mirror else (ybase, ybase + H)
    for y in (yv, yd):
        d.box("Activ", a, y - 150, b, y + 150)
        d.box("Metal1", a, y - RAIL_HW, b, y + RAIL_HW)
        tie_contacts(d, a, b, y)
    d.box("pSD", a - PSD_X, yv - 180, b + PSD_X, yv + 180)
    d.box("pSD", a - PSD_X, ybase + (H - PSD_Y1 if mirror else PSD_Y0),
          b + PSD_X, ybase + (H - PSD_Y0 if mirror else PSD_Y1))     # as the cells' (pSD.b)
    nw0 = 1750
    if mirror:
        d.box("NWell", a - NW_X, ybase - NW_OVER, b + NW_X, ybase + H - nw0)
    else:
        d.box("NWell", a - NW_X, ybase + nw0, b + NW_X, ybase + H + NW_OVER)
