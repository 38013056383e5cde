"""Helpers for the planted layout faults, which are patches on copies (tests/faults/*.patch,
applied by shiver.faultpatch), never switches in a product layout.

Each core's layout is planted with the same four faults, each caught by the check meant to
catch it (tests/test_core_layouts.py):

- ``short``:   a Metal1 bridge between two ring nodes -> LVS fails (nets);
- ``poly``:    a GatPoly stub to 150 nm of the next gate pad -> DRC ``Gat.b`` (180 nm);
- ``missize``: one key device drawn 10 nm long (L + 10 nm, two 5 nm grid steps) -> LVS fails
  with a property (L) mismatch on that device;
- ``open``:    one Via1 on a signal net left out (`open_via`, called by the patch) -> that
  net splits, LVS fails.
"""
from __future__ import annotations

import klayout.db as kdb

from . import tech as T


def open_via(cell: kdb.Cell, x, y) -> int:
    """Leave out the Via1 of `cell` (its own shapes) at (x, y): the open fault.
    Returns the number removed (exactly one, else an error: the fault must cut
    one connection, not miss or cut several)."""
    layer = cell.layout().layer(*T.LAYERS["Via1"])
    shapes = cell.shapes(layer)
    p = kdb.Point(int(round(x)), int(round(y)))
    hit = [s for s in shapes.each() if s.is_box() and s.box.contains(p)]
    if len(hit) != 1:
        raise ValueError(f"open_via: {len(hit)} Via1 at ({x}, {y}) in {cell.name}, expected 1")
    shapes.erase(hit[0])
    return 1
