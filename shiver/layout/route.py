"""Over-the-cell grid maze router on Metal2 (vertical), Metal3 (horizontal) and Metal4 (vertical), for
blocks of kit standard cells (which draw on Metal1 only) and own rows.

The grid: columns `xs` (Metal2 / Metal4 tracks, >= 410 nm apart = min width + min space) and rows
`ys` (Metal3 tracks, >= 410 nm apart). A wire is 200 nm wide and ends EXT = 155 nm past its last
node (a via's 50 nm end cap plus margin), so two nets never take neighbouring nodes of one track
(one free node between them: `_free`), a run of two nodes on a vertical layer is 730 nm long (Mn.d
0.144 um^2) and a path leaves a layer only after one step along it (the search state carries that
flag). Obstacles are the shapes already drawn (`block_shapes`, grown by half a wire + Mn.b) and
keep-out boxes (`block_box`). Terminals are pads the caller claims for a net (`pin`: a Via1 onto a
Metal1 pin box with a two-node Metal2 pad; `claim_node` for a node the caller joins by its own
shapes); nets are routed one terminal at a time onto the growing tree by A* (`route`), a port net
finally onto a free boundary node (its pin). `draw` writes the wires, vias, pins and labels.
"""
from __future__ import annotations

import heapq

import klayout.db as kdb

from .mos import Draw

METALS = ("Metal2", "Metal3", "Metal4")
VIAS = ("Via2", "Via3")
VERT = (True, False, True)
LAYER_NUM = {**{m: (n, 0) for m, n in (("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Via1", 19),
                                          ("Via2", 29), ("Via3", 49))},
             **{f"{m}.{k}": (n, d) for m, n in (("Metal2", 10), ("Metal3", 30), ("Metal4", 50))
                for k, d in (("pin", 2), ("text", 25))}}
W, SP, VIA, EXT = 200, 210, 190, 155
VIA_COST, STEP = 12, {0: 1.0, 1: 1.0, 2: 1.3}
BLOCK = "#"

class RouteError(RuntimeError):
    """A net that cannot be routed; .holders: the nets in its way (rip-up)."""


class Router:
    def __init__(self, xs, ys, nl=3):
        self.xs, self.ys, self.nl = list(xs), list(ys), nl
        self.own = {}                      # (l, i, j) -> net or BLOCK
        self.used = {}                     # net -> set of (l, i, j) carrying wire
        self.vias = {}                     # net -> set of (l, i, j): via l -> l + 1 at (i, j)
        self.v1 = {}                       # net -> [(x, y)] Via1 centres
        self.pads = {}                     # net -> [(layer, box)] caller's pad shapes
        self.ports = {}                    # net -> (l, i, j, side) boundary pin
        self.terms = {}                    # net -> [[(l, i, j)], ...] terminal node groups
        self._pinned = set()               # every terminal node
        self.hist = {}                     # node -> times it was fought over (rip-up cost)

    # ---------------------------------------------------------------- occupancy
    def _nodes_near(self, l, box, grow_a, grow_b):
        """Nodes of layer l whose centre lies within `box` grown by grow_a across the
        track and grow_b along it (strictly inside)."""
        gx, gy = (grow_a, grow_b) if VERT[l] else (grow_b, grow_a)
        x0, x1, y0, y1 = box.left - gx, box.right + gx, box.bottom - gy, box.top + gy
        for i, x in enumerate(self.xs):
            if x0 < x < x1:
                for j, y in enumerate(self.ys):
                    if y0 < y < y1:
                        yield (l, i, j)

    def block_box(self, box, layers=None):
        """Keep-out: every node of `layers` (default all) inside `box` (kdb.Box)."""
        for l in layers if layers is not None else range(self.nl):
            for n in self._nodes_near(l, box, 1, 1):
                self.own.setdefault(n, BLOCK)

    def block_shapes(self, l, region: kdb.Region):
        """Nodes of layer l a wire could not take next to the drawn shapes `region`."""
        for poly in region.merged().each():
            for n in self._nodes_near(l, poly.bbox(), W // 2 + SP, EXT + SP):
                self.own.setdefault(n, BLOCK)

    def claim_node(self, net, node, used=True, force=False):
        o = self.own.get(node)
        if o not in (None, net) and not (force and o == BLOCK):
            raise RouteError(f"{net}: node {node} taken by {o}")
        self.own[node] = net
        if used:
            self.used.setdefault(net, set()).add(node)

    def claim_box(self, net, l, box):
        """A pad shape of `net` on layer l drawn by the caller: the nodes next to it are
        the net's (not drawn unless a route uses them)."""
        for n in self._nodes_near(l, box, W // 2 + SP, EXT + SP):
            if self.own.get(n) in (None, BLOCK, net):
                self.own[n] = net
            else:
                raise RouteError(f"{net}: pad {box} on {METALS[l]} meets {self.own[n]}")
        self.pads.setdefault(net, []).append((METALS[l], box))

    def _free(self, node, net):
        """May `net` put wire on node: not another net's, not blocked, and no other
        net on a neighbouring node of the same track."""
        if self.own.get(node) not in (None, net):
            return False
        l, i, j = node
        for n in (((l, i, j - 1), (l, i, j + 1)) if VERT[l] else ((l, i - 1, j), (l, i + 1, j))):
            o = self.own.get(n)
            if o not in (None, BLOCK, net):
                return False
        return True

    # ---------------------------------------------------------------- terminals
    def ncands(self, box: kdb.Box) -> int:
        """How many grid nodes take a Via1 inside the pin box (0: off-grid access)."""
        return sum(1 for x in self.xs if box.left + 105 <= x <= box.right - 105
                   for y in self.ys if box.bottom + 105 <= y <= box.top - 105
                   and (box.left + 145 <= x <= box.right - 145 or box.bottom + 145 <= y <= box.top - 145))

    def pin(self, net, box: kdb.Box, ymid=None):
        """A terminal on a Metal1 pin box: a Via1 at a grid node inside it (with its Metal1
        enclosure, 145 / 105 nm) and a two-node Metal2 pad along the column (away from ymid,
        the middle of the pin's row, first); else (off-grid, or every such node taken) a Via1
        at the box centre and a Metal2 jog to a free node within 1.5 um.  Returns its nodes."""
        on = [(0, (i, j), (x, y)) for i, x in enumerate(self.xs) for j, y in enumerate(self.ys)
              if any(box.left + ex <= x <= box.right - ex and box.bottom + ey <= y <= box.top - ey
                     for ex, ey in ((145, 105), (105, 145)))]
        vx, vy = box.center().x // 5 * 5, box.center().y // 5 * 5
        off = [(1 + abs(x - vx) + abs(y - vy), (i, j), (vx, vy)) for i, x in enumerate(self.xs)
               for j, y in enumerate(self.ys) if abs(x - vx) < 1500 and abs(y - vy) < 1500
               and min(box.width(), box.height()) >= 210 and max(box.width(), box.height()) >= 290]
        got = self._pin_at(net, box, ymid, on) or self._pin_at(net, box, ymid, off)
        if not got:
            raise RouteError(f"{net}: no access to its pin at {box}")
        return got

    def _pin_at(self, net, box, ymid, cands):
        """The first of `cands` [(cost, (i, j), (Via1 x, y))] where the terminal fits; its
        nodes, or None."""
        for _, (i, j), (vx, vy) in sorted(cands, key=lambda c: c[0]):
            for dj in ((1, -1) if ymid is None or self.ys[j] > ymid else (-1, 1)):
                a, b = (0, i, j), (0, i, j + dj)
                if not (0 <= j + dj < len(self.ys)) or not (self._free(a, net) and self._free(b, net)):
                    continue
                if (vx, vy) != (self.xs[i], self.ys[j]):
                    xi, yj = self.xs[i], self.ys[j]
                    jogs = [kdb.Box(min(vx, xi) - 145, vy - W // 2, max(vx, xi) + 145, vy + W // 2),
                            kdb.Box(xi - W // 2, min(vy, yj) - 145, xi + W // 2, max(vy, yj) + 145)]
                    save = dict(self.own), list(self.pads.get(net, []))
                    try:
                        for jog in jogs:
                            self.claim_box(net, 0, jog)
                    except RouteError:
                        self.own, self.pads[net] = save
                        continue
                self.claim_node(net, a)
                self.claim_node(net, b)
                self.v1.setdefault(net, []).append((vx, vy))
                self.terms.setdefault(net, []).append([a, b])
                self._pinned |= {a, b}
                return [a, b]
        return None

    def terminal(self, net, nodes):
        """A terminal of nodes the caller has joined to its own shapes."""
        for n in nodes:
            self.claim_node(net, n, force=True)
        self.terms.setdefault(net, []).append(list(nodes))
        self._pinned |= set(nodes)

    # ---------------------------------------------------------------- search
    def _soft_ok(self, node, net):
        """In a rip-up search: may the path cross `node` once its holders are ripped up
        (held by routed wire of other nets only, no block, pad or terminal)?"""
        l, i, j = node
        nb = ((l, i, j - 1), (l, i, j + 1)) if VERT[l] else ((l, i - 1, j), (l, i + 1, j))
        for n in (node, *nb):
            o = self.own.get(n)
            if o in (None, net) or (o == BLOCK and n != node):
                continue
            if o == BLOCK or n in self._pinned or n not in self.used.get(o, ()):
                return False
        return True

    def _fail(self, net, src, targets, tbox, why):
        """Raise a RouteError naming the nets (.holders) whose wire the cheapest crossing
        path meets; the nodes of that path cost more from now on (negotiation)."""
        soft = self._search(net, src, targets, tbox, soft=True)
        err = RouteError(f"{net}: {why}")
        err.holders = self._holders(soft, net) if soft else set()
        for n in soft or ():
            self.hist[n] = self.hist.get(n, 0) + 1
        raise err

    def _holders(self, path, net):
        out = set()
        for l, i, j in path:
            nb = ((l, i, j - 1), (l, i, j + 1)) if VERT[l] else ((l, i - 1, j), (l, i + 1, j))
            for n in ((l, i, j), *nb):
                o = self.own.get(n)
                if o not in (None, BLOCK, net):
                    out.add(o)
        return out

    def _search(self, net, src, targets, tbox, soft=False):
        """A* from src nodes to any node of `targets` (a set); returns [(l, i, j)].
        soft: nodes held by other nets' routed wire cost RIP more instead of stopping."""
        x0, y0, x1, y1 = tbox

        def h(l, i, j):
            x, y = self.xs[i], self.ys[j]
            return (max(x0 - x, 0, x - x1) + max(y0 - y, 0, y - y1)) / 100

        openl, best, prev = [], {}, {}
        for n in src:
            s = (*n, 1)
            best[s] = 0
            heapq.heappush(openl, (h(*n), 0, s))
        nx, ny = len(self.xs), len(self.ys)
        while openl:
            f, g, s = heapq.heappop(openl)
            if g > best.get(s, 1e18):
                continue
            l, i, j, k = s
            if (l, i, j) in targets and (l, i, j) not in src:
                path = [s]
                while path[-1] in prev:
                    path.append(prev[path[-1]])
                return [p[:3] for p in reversed(path)]
            nxt = []
            steps = ((i, j - 1), (i, j + 1)) if VERT[l] else ((i - 1, j), (i + 1, j))
            for a, b in steps:
                if 0 <= a < nx and 0 <= b < ny:
                    d = abs(self.xs[a] - self.xs[i]) + abs(self.ys[b] - self.ys[j])
                    nxt.append(((l, a, b, 1), d / 100 * STEP[l]))
            if k:
                for m in (l - 1, l + 1):
                    if 0 <= m < self.nl:
                        nxt.append(((m, i, j, 0), VIA_COST))
            for t, c in nxt:
                if not self._free(t[:3], net):
                    if not (soft and self._soft_ok(t[:3], net)):
                        continue
                    c += 40
                c += 4 * self.hist.get(t[:3], 0)
                if t[3] == 0 and t[:3] in targets and not self._run2(net, t[:3]):
                    continue
                g2 = g + c
                if g2 < best.get(t, 1e18):
                    best[t] = g2
                    prev[t] = s
                    heapq.heappush(openl, (g2 + h(*t[:3]), g2, t))
        return None

    def _run2(self, net, node):
        """Is `node` (of net's wire) part of a run of at least two nodes?"""
        l, i, j = node
        u = self.used.get(net, set())
        nb = ((l, i, j - 1), (l, i, j + 1)) if VERT[l] else ((l, i - 1, j), (l, i + 1, j))
        return any(n in u for n in nb)

    def _commit(self, net, path):
        for a, b in zip(path, path[1:]):
            if a[0] != b[0]:
                self.vias.setdefault(net, set()).add((min(a[0], b[0]), a[1], a[2]))
        for n in path:
            self.claim_node(net, n)

    def route_net(self, net, port=False):
        """Join the net's terminals (nearest first) and, for a port, reach the boundary."""
        groups = [list(g) for g in self.terms.get(net, [])]
        if not groups:
            raise RouteError(f"{net}: no terminals")
        tree = set(groups.pop(0))
        while groups:
            bb = self._bbox(tree)
            groups.sort(key=lambda g: min(self._dist(n, bb) for n in g))
            g = groups.pop(0)
            path = self._search(net, set(g), tree, bb) or self._fail(
                net, set(g), tree, bb, f"terminal at {self._xy(g[0])} unreachable")
            self._commit(net, path)
            tree |= set(path) | set(g)
        if port:
            nx, ny = len(self.xs), len(self.ys)
            edge = {(l, i, j) for l in range(self.nl) for i in range(nx) for j in range(ny)
                    if (VERT[l] and j in (0, ny - 1)) or (not VERT[l] and i in (0, nx - 1))}
            edge = {n for n in edge if self._free(n, net)}
            near = min(sorted(tree), key=self._edge_dist)
            path = self._search(net, tree, edge, self._edge_box(near)) or self._fail(
                net, tree, edge, self._edge_box(near), "no way to the block edge")
            self._commit(net, path)
            l, i, j = path[-1]
            self.ports[net] = (l, i, j)

    def _edge_dist(self, n):
        _, i, j = n
        return min(i, len(self.xs) - 1 - i, j, len(self.ys) - 1 - j)

    def _edge_box(self, n):
        _, i, j = n
        x, y = self.xs[i], self.ys[j]
        X0, X1, Y0, Y1 = self.xs[0], self.xs[-1], self.ys[0], self.ys[-1]
        side = min(((i, (X0, y, X0, y)), (len(self.xs) - 1 - i, (X1, y, X1, y)),
                    (j, (x, Y0, x, Y0)), (len(self.ys) - 1 - j, (x, Y1, x, Y1))))
        return side[1]

    def _xy(self, n):           # (x, y, metal) of a node
        return (self.xs[n[1]], self.ys[n[2]], METALS[n[0]])

    def _bbox(self, nodes):
        xs, ys = [self.xs[n[1]] for n in nodes], [self.ys[n[2]] for n in nodes]
        return (min(xs), min(ys), max(xs), max(ys))

    def _dist(self, n, bb):
        x, y = self.xs[n[1]], self.ys[n[2]]
        return max(bb[0] - x, 0, x - bb[2]) + max(bb[1] - y, 0, y - bb[3])

    def route_all(self, nets, ports=(), limit=600):
        """Route `nets` in order; a net that fails rips up the nets whose wire its
        cheapest crossing path meets and goes again first, they after it (up to
        `limit` rip-ups)."""
        queue, rips = list(nets), 0
        while queue:
            net = queue.pop(0)
            try:
                self.route_net(net, port=net in ports)
            except RouteError as e:
                self.rip(net)
                hold = getattr(e, "holders", set())
                rips += 1
                if not hold or rips > limit:
                    raise
                for v in sorted(hold):
                    self.rip(v)
                    if v in queue:
                        queue.remove(v)
                queue = [net] + sorted(hold) + queue
        return rips

    def rip(self, net):
        """Remove a net's routed wire (its terminals' pads stay)."""
        keep = {n for g in self.terms.get(net, []) for n in g}
        for n in list(self.used.get(net, ())):
            if n not in keep:
                self.used[net].discard(n)
                if self.own.get(n) == net:
                    del self.own[n]
        self.vias.pop(net, None)
        self.ports.pop(net, None)

    # ---------------------------------------------------------------- drawing
    def runs(self, net):
        """[(layer, box)] of the net's wire: maximal runs of used nodes along tracks."""
        out = []
        u = self.used.get(net, set())
        for l in range(self.nl):
            nodes = sorted((n for n in u if n[0] == l),
                           key=lambda n: (n[1], n[2]) if VERT[l] else (n[2], n[1]))
            run = []
            for n in nodes + [None]:
                if run and (n is None or not self._next(run[-1], n)):
                    a, b = run[0], run[-1]
                    xa, ya, xb, yb = self.xs[a[1]], self.ys[a[2]], self.xs[b[1]], self.ys[b[2]]
                    if VERT[l]:
                        out.append((l, kdb.Box(xa - W // 2, ya - EXT, xa + W // 2, yb + EXT)))
                    else:
                        out.append((l, kdb.Box(xa - EXT, ya - W // 2, xb + EXT, ya + W // 2)))
                    run = []
                if n is not None:
                    run.append(n)
        return out

    def _next(self, a, b):
        if VERT[a[0]]:
            return a[1] == b[1] and b[2] == a[2] + 1
        return a[2] == b[2] and b[1] == a[1] + 1

    def draw(self, d: Draw, bbox: kdb.Box):
        """Wires, vias, pads; each port's wire on to the boundary `bbox` with a pin and
        its label there.  Returns {net: (metal, pin box)}."""
        lay = lambda name: d.ly.layer(*LAYER_NUM[name])
        box = lambda name, b: d.cell.shapes(lay(name)).insert(b)
        pins = {}
        for net in sorted(self.used):
            for l, b in self.runs(net):
                box(METALS[l], b)
            for l, i, j in self.vias.get(net, ()):
                x, y = self.xs[i], self.ys[j]
                box(VIAS[l], kdb.Box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))
            for x, y in self.v1.get(net, ()):
                box("Via1", kdb.Box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))
            for name, b in self.pads.get(net, ()):
                box(name, b)
            if net in self.ports:
                l, i, j = self.ports[net]
                x, y, m = self.xs[i], self.ys[j], METALS[l]
                if VERT[l]:      # on to the edge; the pin: its last 200 nm
                    y2 = bbox.bottom if j == 0 else bbox.top
                    b, p = kdb.Box(x - W // 2, y, x + W // 2, y2), kdb.Box(x - W // 2, y2, x + W // 2, y2 - (y2 - y) // abs(y2 - y) * 200)
                else:
                    x2 = bbox.left if i == 0 else bbox.right
                    b, p = kdb.Box(x, y - W // 2, x2, y + W // 2), kdb.Box(x2, y - W // 2, x2 - (x2 - x) // abs(x2 - x) * 200, y + W // 2)
                box(m, b)
                box(m + ".pin", p)
                d.cell.shapes(lay(m + ".text")).insert(kdb.Text(net, kdb.Trans(p.center().x, p.center().y)))
                pins[net] = (m, p)
        return pins
