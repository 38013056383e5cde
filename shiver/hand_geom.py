"""Drawn geometry of nets for hand capacitance estimates (issue 29).

Builds the flat connectivity of a GDS cell with klayout.db (GatPoly, Cont, Metal1..Metal4,
Via1..Via3 and the Metal1..Metal4 pin/label layers, GDS numbers from shiver.layout.tech /
shiver.layout.route), finds a net by its label or by a probe point, and measures:

- per net and layer: area (um^2), perimeter (um);
- between two nets on one layer: the facing parallel edge pairs (Region.separation_check with
  projection metrics) as runs (spacing um, parallel run um), each run cut where a shape of a
  third net on that layer stands in the gap (that part of the run is shielded);
- between two nets on different layers: the overlap area of the upper over the lower, less
  the part shielded by any shape on a layer in between.

`probe_points` takes a point on a net named in the kit LVS database (.lvsdb): the centre of
one of its Cont / Via1..Via3 shapes (which always lies on the net's Metal1 / upper metal), so
internal nets (the ring's n0, ENd) are found without labels.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from shiver.layout import route, tech

METALS = ("GatPoly", "Metal1", "Metal2", "Metal3", "Metal4")
VIAS = {"Cont": ("GatPoly", "Metal1"), "Via1": ("Metal1", "Metal2"),
        "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4")}
TEXTS = {"Metal1": [(8, 25), (8, 2)], "Metal2": [(10, 25), (10, 2)],
         "Metal3": [(30, 25), (30, 2)], "Metal4": [(50, 25), (50, 2)]}


def gds_layer(name: str) -> tuple:
    """GDS (layer, datatype) of a drawing layer; an unknown name raises KeyError."""
    if name in tech.LAYERS:
        return tech.LAYERS[name]
    if name in route.LAYER_NUM:
        return route.LAYER_NUM[name]
    raise KeyError(f"no GDS number for layer {name!r} in shiver.layout.tech / route")


class Geometry:
    """Flat nets of `cell` in `gds` on METALS joined by VIAS, labels from TEXTS."""

    def __init__(self, gds, cell=None):
        gds = Path(gds)
        if not gds.is_file():
            raise FileNotFoundError(gds)
        self.ly = kdb.Layout()
        self.ly.read(str(gds))
        self.top = self.ly.cell(cell) if cell else self.ly.top_cell()
        if self.top is None:
            raise KeyError(f"no cell {cell!r} in {gds}")
        self.top.flatten(-1, True)          # one circuit: every net and shape in top coordinates
        self.dbu = self.ly.dbu
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.ly, self.top, []))
        self.reg = {}
        for name in METALS + tuple(VIAS):
            self.reg[name] = self.l2n.make_layer(self.ly.layer(*gds_layer(name)), name)
        for name in METALS + tuple(VIAS):
            self.l2n.connect(self.reg[name])
        for via, (lo, hi) in VIAS.items():
            self.l2n.connect(self.reg[via], self.reg[lo])
            self.l2n.connect(self.reg[via], self.reg[hi])
        for metal, tl in TEXTS.items():
            for k, (l, d) in enumerate(tl):
                t = self.l2n.make_text_layer(self.ly.layer(l, d), f"{metal}.t{k}")
                self.l2n.connect(self.reg[metal], t)
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(self.top.name)
        self._all = {n: kdb.Region(self.top.begin_shapes_rec(self.ly.layer(*gds_layer(n)))).merged()
                     for n in METALS + ("Activ",)}

    # ---------------------------------------------------------------- nets
    def net(self, label=None, point=None, layer="Metal1"):
        """The net named `label`, or the one under `point` (x, y um) on `layer`."""
        if label is not None:          # flattened kit cells add their pin labels: "A,D,EN,RESET_B"
            got = [n for n in self.circuit.each_net() if label in n.name.split(",")]
            if len(got) != 1:
                raise KeyError(f"{len(got)} nets labelled {label!r}")
            return got[0]
        if layer not in self.reg:
            raise KeyError(f"unknown layer {layer!r}")
        n = self.l2n.probe_net(self.reg[layer], kdb.DPoint(*point))
        if n is None:
            raise KeyError(f"no net on {layer} at {point}")
        return n

    def shapes(self, net, layer) -> kdb.Region:
        if layer not in self.reg:
            raise KeyError(f"unknown layer {layer!r}")
        return self.l2n.shapes_of_net(net, self.reg[layer], True).merged()

    def area_perimeter(self, net) -> dict:
        """{layer: (area um^2, perimeter um)} of the net's merged shapes."""
        out = {}
        for L in METALS:
            r = self.shapes(net, L)
            if not r.is_empty():
                out[L] = (r.area() * self.dbu ** 2, r.perimeter() * self.dbu)
        return out

    # ---------------------------------------------------------------- pairs
    def runs(self, a, b, layer, dmax=3.0) -> list:
        """[(spacing um, run um)] of a's edges facing b's on `layer` within dmax, each run
        less the parts a third shape on the layer shields (lies in the gap)."""
        ra, rb = self.shapes(a, layer), self.shapes(b, layer)
        if ra.is_empty() or rb.is_empty():
            return []
        others = self._all[layer] - ra - rb
        eps = ra.separation_check(rb, int(round(dmax / self.dbu)), False, kdb.Metrics.Projection,
                                  None, None, None, False)
        out = []
        for ep in eps.each():
            e1, e2 = ep.first, ep.second
            s = ep.distance() * self.dbu
            horiz = e1.dy() == 0
            if not (horiz and e2.dy() == 0) and not (e1.dx() == 0 and e2.dx() == 0):
                continue                                  # non-Manhattan: not counted
            lo = max(min(e1.p1.x, e1.p2.x), min(e2.p1.x, e2.p2.x)) if horiz else \
                max(min(e1.p1.y, e1.p2.y), min(e2.p1.y, e2.p2.y))
            hi = min(max(e1.p1.x, e1.p2.x), max(e2.p1.x, e2.p2.x)) if horiz else \
                min(max(e1.p1.y, e1.p2.y), max(e2.p1.y, e2.p2.y))
            if hi <= lo:
                continue
            gap = kdb.Box(lo, min(e1.p1.y, e2.p1.y), hi, max(e1.p1.y, e2.p1.y)) if horiz else \
                kdb.Box(min(e1.p1.x, e2.p1.x), lo, max(e1.p1.x, e2.p1.x), hi)
            shade = []
            for p in (others & kdb.Region(gap)).each():
                bb = p.bbox()
                shade.append((bb.left, bb.right) if horiz else (bb.bottom, bb.top))
            free = (hi - lo) - covered(shade, lo, hi)
            if free > 0:
                out.append((s, free * self.dbu))
        return out

    def overlap(self, upper, lower, lu, ll) -> float:
        """Area (um^2) of net `upper` on layer lu over net `lower` on layer ll, less what
        shapes on the layers between them cover."""
        iu, il = METALS.index(lu), METALS.index(ll)
        if iu <= il:
            raise ValueError(f"{lu} is not above {ll}")
        r = self.shapes(upper, lu) & self.shapes(lower, ll)
        for m in METALS[il + 1:iu]:
            r -= self._all[m]
        return r.area() * self.dbu ** 2

    def neighbours(self, net, layer, dmax=3.0) -> dict:
        """{other net: [(s, run)]} for every net facing `net` on `layer` within dmax."""
        ra = self.shapes(net, layer)
        if ra.is_empty():
            return {}
        near = self._all[layer].interacting(ra.sized(int(round(dmax / self.dbu)))) - ra
        out, seen = {}, set()
        for p in near.each():
            c = p.bbox().center()
            o = self.l2n.probe_net(self.reg[layer], kdb.DPoint(c.x * self.dbu, c.y * self.dbu))
            if o is None or o.cluster_id == net.cluster_id:
                pt = next(iter(p.each_point_hull()))
                o = self.l2n.probe_net(self.reg[layer], kdb.Point(pt.x, pt.y))
            if o is None or o.cluster_id in seen or o.cluster_id == net.cluster_id:
                continue
            seen.add(o.cluster_id)
            r = self.runs(net, o, layer, dmax)
            if r:
                out[o] = r
        return out

    def over_under(self, net) -> dict:
        """{(other net, net's layer, other's layer): area um^2} of every overlap of `net`
        with another net on a different layer (either above or below)."""
        out = {}
        for i, la in enumerate(METALS):
            ra = self.shapes(net, la)
            if ra.is_empty():
                continue
            for lb in METALS:
                if lb == la:
                    continue
                hits = self._all[lb] & ra
                for p in hits.each():
                    c = p.bbox().center()
                    o = self.l2n.probe_net(self.reg[lb], kdb.Point(c.x, c.y))
                    if o is None or o.cluster_id == net.cluster_id:
                        continue
                    k = (o, la, lb)
                    if k not in out:
                        up = METALS.index(la) > METALS.index(lb)
                        out[k] = self.overlap(net, o, la, lb) if up else self.overlap(o, net, lb, la)
        return {k: v for k, v in out.items() if v > 0}

    def name(self, net) -> str:
        return net.expanded_name()


def covered(intervals, lo, hi) -> int:
    """Length of [lo, hi] covered by the union of `intervals`."""
    tot, cur = 0, lo
    for a, b in sorted((max(a, lo), min(b, hi)) for a, b in intervals):
        if b <= cur:
            continue
        a = max(a, cur)
        tot += b - a
        cur = b
    return tot


def probe_points(lvsdb, names, via_layers=((6, 0), (19, 0), (29, 0), (49, 0))) -> dict:
    """{schematic net name: (x, y um, layer name)}: a point on each named net of the kit
    LVS database's top circuit (the centre of one of its Cont/Via shapes, on the metal
    above the cut).  A name the database lacks raises KeyError."""
    l = kdb.LayoutVsSchematic()
    l.read(str(lvsdb))
    ref = l.xref().other_circuit_for(l.netlist().top_circuit())
    ly = l.internal_layout()
    idx = {(ly.get_info(i).layer, ly.get_info(i).datatype): i for i in l.layer_indexes()
           if not ly.get_info(i).is_named() and ly.get_info(i).layer >= 0}
    above = {(6, 0): "Metal1", (19, 0): "Metal2", (29, 0): "Metal3", (49, 0): "Metal4"}
    out = {}
    for nm in names:
        sn = ref.net_by_name(nm)
        if sn is None:
            raise KeyError(f"no schematic net {nm!r} in {lvsdb}")
        ln = l.xref().other_net_for(sn)
        if ln is None:
            raise KeyError(f"schematic net {nm!r} has no layout net in {lvsdb}")
        for v in via_layers:
            if v not in idx:
                continue
            r = l.shapes_of_net(ln, l.layer_by_index(idx[v]), True)
            if not r.is_empty():
                c = next(iter(r.each())).bbox().center()
                out[nm] = (c.x * ly.dbu, c.y * ly.dbu, above[v])
                break
        else:
            raise KeyError(f"net {nm!r} has no contact or via in {lvsdb}")
    return out
