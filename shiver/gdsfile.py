"""A GDS file before the kit's decks or an extractor read it: `readable()` (the file reads whole
and holds its top cell, or an error), `flat_copy()` (every cell flattened into the top, the
lower cells' labels removed, for an extraction that numbers every net once)."""
from __future__ import annotations

from pathlib import Path

from . import paths


def readable(gds, topcell) -> None:
    """The GDS reads whole in KLayout and holds `topcell`; else an error (a truncated or
    garbled file fails here, before the kit's decks spend minutes on what part of it read)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    try:
        ly.read(str(paths.need(gds, "the cell's build()")))
    except RuntimeError as e:
        raise RuntimeError(f"{gds}: not a readable GDS ({str(e)[:200]})") from None
    if ly.cell(topcell) is None:
        raise RuntimeError(f"{gds}: no cell {topcell}")


def flat_copy(gds, topcell, out) -> Path:
    """A copy of `gds` for extraction with every cell flattened into `topcell`, the labels of
    the cells below it removed first (a kit cell's pin labels A, Y ... would name unrelated
    nets alike at the top), so an extractor sees one level and numbers every net once.
    Written to out/<topcell>.gds; the drawn geometry is unchanged."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(paths.need(gds, "the cell's build()")))
    top = ly.cell(topcell)
    if top is None:
        raise paths.ShiverError(f"{gds}: no cell {topcell}")
    for c in ly.each_cell():
        if c.cell_index() != top.cell_index():
            for li in ly.layer_indexes():
                for t in list(c.shapes(li).each(kdb.Shapes.STexts)):
                    c.shapes(li).erase(t)
    top.flatten(-1, True)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    ly.write(str(out / f"{topcell}.gds"))
    return out / f"{topcell}.gds"
