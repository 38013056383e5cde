"""Cells built on the row template: inverter and N-stage ring with enable.

Both are drawn from our own primitives (`mos.py`), with pins on Metal1/Metal2
(pin shape + text label) as the kit LVS expects.  The sign-off tests' planted
layout faults of the ring are patches on a copy of this file (tests/faults/ring_*.patch:
short, open, poly, size, size1pct), loaded by shiver.faultpatch.load_patched and drawn by
shiver.signoff.build(..., draw=the copy); never a switch here.
"""
from __future__ import annotations

from dataclasses import dataclass

from . import tech as T
from .mos import Draw
from .row import PAD, PICK, Row

@dataclass(frozen=True)
class RingSize:
    n: int = 5          # stages in the loop (odd): one NAND2 + n-1 inverters
    wn: int = 500       # inverter NMOS W (nm)   defaults = shiver.ringdeck.Ring
    wp: int = 1000      # inverter PMOS W (nm)
    l: int = 130        # L (nm)
    wn_nand: int = 1000  # NAND2 NMOS W (two in series)
    wp_nand: int = 1000  # NAND2 PMOS W (two in parallel)


def _pins(d: Draw, row: Row, x0, x1):
    d.pin("Metal1", "vdd", x1 - PAD, row.H - 150, x1, row.H + 150)
    d.pin("Metal1", "vss", x1 - PAD, -150, x1, 150)


def inverter_cell(layout, wn=300, wp=600, l=130, name="inv"):
    d = Draw(layout.create_cell(name))
    row = Row(d, wn, wp, l)
    st = row.inverter()
    g = st.gates[0]
    d.pin("Metal1", "in", g - PAD / 2, row.yg - PAD / 2, g + PAD / 2, row.yg + PAD / 2)
    x = st.out[0]
    d.pin("Metal2", "out", x - T.M2_W / 2, row.yg - T.M2_W / 2, x + T.M2_W / 2, row.yg + T.M2_W / 2)
    x0, x1 = row.finish()
    _pins(d, row, x0, x1)
    return d.cell


def ring_cell(layout, size: RingSize = RingSize(), name="ring"):
    """Stage 1 is NAND2(A = loop feedback, B = en); stages 2..n inverters;
    out = output of stage n (fed back to stage 1 over the top Metal2 track)."""
    assert size.n % 2 == 1 and size.n >= 3
    d = Draw(layout.create_cell(name))
    s = size
    row = Row(d, max(s.wn, s.wn_nand), max(s.wp, s.wp_nand), s.l)
    st = [row.nand2(s.wn_nand, s.wp_nand)]
    for k in range(2, s.n + 1):
        st.append(row.inverter(wn=s.wn, wp=s.wp))
    for k, (a, b) in enumerate(zip(st, st[1:]), start=1):   # a drives node n<k>
        row.connect(a, b)
    # loop: out (stage n) -> top Metal2 track -> pick-up left of stage 1 -> gate A
    xin = row.pickup(st[0])
    row.input_wire(st[0], xin)
    xo = st[-1].out[-1]
    row._strap(xin, row.yg, row.H)
    row._strap(xo, row.yg, row.H)
    row._strap_h(xin - T.M2_W / 2, xo + T.M2_W / 2, row.H)
    x0, x1 = row.finish()
    gb = st[0].gates[1]
    row._strap_h(x0, gb + T.M2_W / 2, 0)          # en: bottom track to the left edge
    d.pin("Metal2", "en", x0, -T.M2_W / 2, x0 + PAD, T.M2_W / 2)
    d.pin("Metal2", "out", xo - T.M2_W / 2, row.H - T.M2_W / 2, xo + T.M2_W / 2, row.H + T.M2_W / 2)
    _pins(d, row, x0, x1)
    return d.cell


def area_um2(cell) -> float:
    """Cell area as the bounding box of its drawn shapes (um^2)."""
    bb = cell.dbbox()
    return bb.width() * bb.height()


def inverter_chain(layout, stages=((400, 800, 1, 130),), name="chain"):
    """A chain of inverters (wn, wp, ng, l) per stage, wired stage to stage;
    pins a (input), y (output), vdd, vss.  A base for tapped delay lines."""
    d = Draw(layout.create_cell(name))
    row = Row(d, max(s[0] // s[2] for s in stages), max(s[1] // s[2] for s in stages))
    st = [row.inverter(wn, wp, ng, l) for wn, wp, ng, l in stages]
    for a, b in zip(st, st[1:]):
        row.connect(a, b)
    g, x = st[0].gates[0], st[-1].out[-1]
    d.pin("Metal1", "a", g - PAD / 2, row.yg - PAD / 2, g + PAD / 2, row.yg + PAD / 2)
    d.pin("Metal2", "y", x - T.M2_W / 2, row.yg - T.M2_W / 2, x + T.M2_W / 2, row.yg + T.M2_W / 2)
    x0, x1 = row.finish()
    _pins(d, row, x0, x1)
    return d.cell
