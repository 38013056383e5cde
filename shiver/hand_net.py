"""A net's capacitance by 2-D slices of the drawn geometry (issue 29's hand estimate).

The net's merged shapes on each layer (GatPoly less its gate part over Activ, which the
device model holds; Metal1..Metal4) are cut into boxes (horizontal trapezoid decomposition);
each box is sampled by cuts across its long axis, one in each interval between consecutive
shape edges nearby (where the cross-section does not change, `stations`).  A cut is the 2-D
cross-section of everything drawn within `halfwidth` um of the box on every layer, each
shape at its ITF height (`shiver.hand_cap.Stack`): the box itself is conductor "T", the
net's other shapes one conductor "self", each other net one conductor, Activ tied to the
ground plane.  `shiver.cap2d` gives T's row of the Maxwell matrix per um; times the cut's
share of the box length and summed over the net's boxes it is the net's capacitance to each
other net and to ground (the Maxwell matrix is linear in the partition of a conductor, and
the couplings between the net's own pieces drop out).

What it misses: the field along the run direction (wire ends, vias, the crossing of a wire
under the cut is taken as infinitely long in that cut), so it is a 2.5-D estimate; kit cell
shapes count as drawn (flattened).
"""
from __future__ import annotations

import math
import multiprocessing
import os

import klayout.db as kdb

from shiver import cap2d
from shiver.hand_cap import Stack
from shiver.hand_geom import METALS, Geometry

GRID = dict(h0=0.02, ratio=1.5, hmax=1.0)
MARGIN = 6.0        # um of dielectric beyond the outermost shape of a cut (sides) and above it


def boxes(g: Geometry, net, layer) -> list:
    """The net's shapes on `layer` as boxes (dbu), each polygon cut into slabs along its
    longer side (a vertical wire with a pad stays one long box); GatPoly less its part over
    Activ."""
    r = g.shapes(net, layer)
    if layer == "GatPoly":
        r = r - g._all["Activ"]
    out = []
    for p in r.each():
        bb = p.bbox()
        mode = kdb.Polygon.TD_vtrapezoids if bb.height() > bb.width() else kdb.Polygon.TD_htrapezoids
        out += [t.bbox() for t in p.decompose_trapezoids(mode)]
    return out


def cut(g: Geometry, stack: Stack, net, layer, box, pos, halfwidth=3.0) -> list:
    """Conductors [(name, u0, u1, z0, z1)] of the cut across `box` (dbu) at `pos` (dbu along
    its long axis); u is um across the cut from the box's centre line."""
    horiz = box.width() >= box.height()
    hw = int(round(halfwidth / g.dbu))
    c = box.center()
    if horiz:
        win = kdb.Box(pos - 1, c.y - hw, pos + 1, c.y + hw)
        span = lambda b: (b.bottom - c.y, b.top - c.y)
        at = lambda b: kdb.Point(pos, (b.bottom + b.top) // 2)
    else:
        win = kdb.Box(c.x - hw, pos - 1, c.x + hw, pos + 1)
        span = lambda b: (b.left - c.x, b.right - c.x)
        at = lambda b: kdb.Point((b.left + b.right) // 2, pos)
    u0, u1 = span(box)
    z0, z1 = stack.z(layer)
    out = [("T", u0 * g.dbu, u1 * g.dbu, z0, z1)]
    za = stack.z("Activ")
    for b in (g._all["Activ"] & kdb.Region(win)).each():
        a0, a1 = span(b.bbox())
        out.append((cap2d.GROUND, a0 * g.dbu, a1 * g.dbu, za[0], za[1]))
    for L in METALS:
        reg = g._all[L] - kdb.Region(box) if L == layer else g._all[L]
        zl = stack.z(L)
        for p in (reg & kdb.Region(win)).each():
            bb = p.bbox()
            o = g.l2n.probe_net(g.reg[L], at(bb))
            name = "?" if o is None else ("self" if o.cluster_id == net.cluster_id else str(o.cluster_id))
            a0, a1 = span(bb)
            out.append((name, a0 * g.dbu, a1 * g.dbu, zl[0], zl[1]))
    return out


def stations(g: Geometry, box, halfwidth=3.0, step=None) -> list:
    """[(pos dbu, weight um)] along the box's long axis: the middles of the intervals
    between consecutive shape edges (any layer) within `halfwidth` of it, where the 2-D
    section does not change; intervals under 5 nm join their neighbour; with `step` an
    interval longer than that is split (for tests of the sampling only)."""
    horiz = box.width() >= box.height()
    hw = int(round(halfwidth / g.dbu))
    a, b = (box.left, box.right) if horiz else (box.bottom, box.top)
    win = kdb.Box(a, box.bottom - hw, b, box.top + hw) if horiz else kdb.Box(box.left - hw, a, box.right + hw, b)
    cuts = {a, b}
    for L in METALS + ("Activ",):
        for p in (g._all[L] & kdb.Region(win)).each():
            for q in p.each_point_hull():
                v = q.x if horiz else q.y
                if a < v < b:
                    cuts.add(v)
    xs = sorted(cuts)
    keep = [xs[0]]
    for v in xs[1:]:
        if v - keep[-1] >= 5 or v == xs[-1]:
            keep.append(v)
        else:
            continue
    if len(keep) > 2 and keep[-1] - keep[-2] < 5:
        keep.pop(-2)
    out = []
    for lo, hi in zip(keep, keep[1:]):
        n = max(1, math.ceil((hi - lo) * g.dbu / step)) if step else 1
        for k in range(n):
            out.append((int(lo + (k + 0.5) * (hi - lo) / n), (hi - lo) * g.dbu / n))
    return out


def _row(args) -> dict:
    bands, cond, grid = args
    us = [v for c in cond for v in c[1:3]]
    return cap2d.Section(bands, cond, width=max(us) - min(us) + 2 * MARGIN,
                         top=max(c[4] for c in cond) + MARGIN, **grid).row("T")


def net_caps(g: Geometry, stack: Stack, net, step=None, halfwidth=3.0, layers=METALS, grid=None,
             jobs=None) -> dict:
    """{other net cluster id (str) | "ground": fF} of `net`, and "total"; plus "by_layer":
    {layer: fF} (each layer's boxes' totals) and "length": {layer: um sampled}.  The cuts'
    2-D solutions run in `jobs` processes (default: all cores)."""
    grid = grid or GRID
    bands = stack.cap2d_bands()
    work, length = [], {}
    for L in layers:
        for box in boxes(g, net, L):
            horiz = box.width() >= box.height()
            a, b = (box.left, box.right) if horiz else (box.bottom, box.top)
            for pos, w in stations(g, box, halfwidth, step):
                work.append((L, w, cut(g, stack, net, L, box, pos, halfwidth)))
            length[L] = length.get(L, 0.0) + (b - a) * g.dbu
    args = [(bands, c, grid) for _, _, c in work]
    jobs = jobs or os.cpu_count() or 1
    if jobs > 1 and len(args) > 8:
        with multiprocessing.get_context("fork").Pool(jobs) as pool:
            rows = pool.map(_row, args, chunksize=4)
    else:
        rows = [_row(a) for a in args]
    out, by_layer = {"ground": 0.0}, {}
    for (L, w, _), row in zip(work, rows):
        for o, v in row.items():
            if o not in ("total", "self"):
                out[o] = out.get(o, 0.0) + v * w * 1e-3
        by_layer[L] = by_layer.get(L, 0.0) + (row["total"] - row.get("self", 0.0)) * w * 1e-3
    out["total"] = sum(out.values())
    out["by_layer"], out["length"] = by_layer, length
    return out
