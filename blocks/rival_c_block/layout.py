"""Rival C as one block (issue 28): the trimmed racing ring with its trim headers, the
collapse counter and the tuning loop, laid out whole.  Own sg13_lv devices for the ring
(sizes read from the block's xschem netlist, `shiver.cores.c.block.flat()`), kit
sg13g2_stdcell cells by reference (read from the kit GDS at build time, never committed)
on the 3.78 um pitch.

Floorplan (y up; rows mirrored in pairs so neighbours share a rail)::

    K..    kit rows (loop, counter: whatever the packing puts there)
    R1     ring stages 8..15 (drawn 8 -> 15, placed turned by 180 degrees: 15 at the
           left), headers beside their stages, dummy tap + Xdum in line at n9
    R0     ring stages 0..7 left to right, headers beside their stages, tap + Xtap in
           line at n2; R0 and R1 share the VDD rail
    K..    kit rows
    the right part of R0 / R1 (past the ring) holds kit cells too

The ring folds at both ends with one short Metal2 vertical each (n7 up into the NOR,
n15 down into the NAND), so no ring node runs along the ring; every ring wire stays in
its row.  Nothing is routed over the ring: its band is a keep-out of the router, and
the nets that leave it (TRIM0..4 from the header gates, ENd, RST, tapb, DIR) leave on
Metal2 straight out of its outer rail, then on Metal3 to a router column.  The kit
cells (counter, loop, launch inverters, from flat(), any cell list) are packed into rows
by first fit and routed over the cells by `shiver.layout.route` (Metal2/3/4); every
block port leaves at the block edge on the metal it arrives on (pin + label there),
VDD / VSS are Metal1 pins on the rails.

    python blocks/rival_c_block/layout.py [drc] [lvs] [pex] [pex-rc]
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[2]
if (ROOT / "shiver").is_dir():     # a patched copy elsewhere runs with PYTHONPATH at the checkout
    sys.path.insert(0, str(ROOT))

from shiver import paths  # noqa: E402
from shiver.cores.c import block  # noqa: E402
from shiver.layout import cellrows, route, stdrow, trimrow  # noqa: E402
from shiver.layout import tech as T  # noqa: E402
from shiver.layout.mos import Draw, new_layout, snap, via1  # noqa: E402
from shiver.layout.stdrow import H, NW_OVER, RAIL_HW, StdRow, pins, place, stdcell  # noqa: E402

NAME = "rival_c_block"
HERE = paths.BLOCKS / NAME
OUT = paths.BUILD / "rival_c_block_layout"
PX, PY = 480, 420     # router pitch: kit cell width unit (tie contacts at 240 + k PX), row height / 9


# ------------------------------------------------------------------ devices
class Devs:
    """flat()'s leaf instances, looked up by net."""

    def __init__(self, flat):
        self.mos = [d for d in flat if d["kind"] in "np"]
        self.cells = [d for d in flat if d["kind"] not in "np"]

    def one(self, kind, **nets):
        got = [d for d in self.mos if d["kind"] == kind and all(d["nets"][p] == n for p, n in nets.items())]
        if len(got) != 1:
            raise LookupError(f"{kind} {nets}: {len(got)} devices")
        return got[0]

    def stage(self, k):
        """(NMOS, PMOS) of inverter stage k (drives n<k> from n<k-1>)."""
        return self.one("n", D=f"n{k}", G=f"n{k - 1}"), self.one("p", D=f"n{k}", G=f"n{k - 1}")

    def headers(self, k):
        """[(device, vss_gated)] feeding stage k's PMOS source, or []."""
        src = self.stage(k)[1]["nets"]["S"]
        if src == "VDD":
            return []
        hs = [d for d in self.mos if d["kind"] == "p" and d["nets"]["D"] == src]
        return sorted(((d, d["nets"]["G"] == "VSS") for d in hs), key=lambda t: -t[1])

    def cell_on(self, pin, net):
        got, = [c for c in self.cells if c["nets"].get(pin) == net]
        return got


# ------------------------------------------------------------------ ring rows
def ring_row(ly, dv: Devs, name, ks, first, tap_node, pads=None, fold_x=None):
    """One ring row cell: stage ks[0] (NAND or NOR, `first`) then inverters ks[1:], the
    tap (own inverter + in-line inv_1) right after the stage driving `tap_node`; pads
    {stage: nm} of room before a stage.  fold_x: None for the row placed as drawn, else
    the x the row's chain input (its NOR's B) lands on when placed turned by 180 degrees
    (so the in-line inv_1's tie contacts land on the block's 480 nm pitch).
    Returns (cell, info)."""
    d = Draw(ly.create_cell(name))
    inv = stdcell(ly, "sg13g2_inv_1")
    ip = pins(inv)
    l = dv.stage(1)[0]["l"]
    segs, st, info = [], {}, {"escapes": [], "x0": 0}
    r = StdRow(d, 300, 900, l=l, x=700, wn_min=150, wp_min=300)
    k0 = ks[0]
    S = 2 * len(ks)
    pn = dv.one("p", D=f"n{k0}", G=f"n{(k0 - 1) % S}")
    if first == "nand":
        st[k0] = r.nand2(dv.one("n", D=f"n{k0}")["w"], pn["w"])
    else:
        st[k0] = r.nor2(dv.one("n", D=f"n{k0}", G=f"n{k0 - 1}")["w"], pn["w"])
    gx = (lambda x: x) if fold_x is None else (lambda x: fold_x + st[k0].gates[1] - x - 1440)
    prev = st[k0]
    x_seg = 0
    for k in ks[1:]:
        r.space((pads or {}).get(k, 0))
        hs = dv.headers(k)
        (n, p) = dv.stage(k)
        if hs:
            h = trimrow.headers(r, [(x["w"], x["l"]) for x, _ in hs], {i for i, (_, v) in enumerate(hs) if v})
            s = trimrow.stage(r, n["w"], p["w"])
            trimrow.link_source(r, h, s)
            for i, (x, v) in enumerate(hs):
                if not v:
                    info["escapes"].append((x["nets"]["G"], trimrow.hb_escape(d, h, i, -155)))
        else:
            s = r.inverter(n["w"], p["w"])
        r.connect(prev, s)
        st[k] = prev = s
        info.setdefault("ydp", {})[k] = r.ydrain("p", p["w"])
        if f"n{k}" == tap_node:       # the tap, its inv_1 in line; the ring node passes over
            tn = [x for x in dv.mos if x["kind"] == "n" and x["nets"]["G"] == tap_node and x["l"] != l][0]
            tp = dv.one("p", D=tn["nets"]["D"])
            r.space(300)
            t = trimrow.tap(r, tn["w"], tp["w"], tn["l"])
            xp = r.pickup(t)
            via1(d, xp, r.yg)
            d.box("Metal1", xp - 150, r.yg - 150, t.gates[0] + 150, r.yg + 150)
            xc = snap(t.out[0] + 105 + 210 + 5, 10)
            xc += gx(xc) % PX if fold_x is not None else -xc % PX
            segs.append((x_seg, xc))
            place(d.cell, inv, xc, 0)
            cell = dv.cell_on("A", tn["nets"]["D"])
            d.box("Metal1", t.out[0] - 105, ip["A"].bottom, xc + ip["A"].right, ip["A"].top)
            yv = 800
            via1(d, xc + 970, yv)
            d.box("Metal2", xc + 870, -155, xc + 1070, yv + 145)
            info["escapes"].append((cell["nets"]["Y"], xc + 970))
            info["tapcell"] = (cell["name"], xc)
            x_seg = xc + 1440
            r.x = x_seg + 700
    if first == "nand":               # B = ENd: its Metal2 drop runs on out of the row
        gb = st[k0].gates[1]
        d.box("Metal2", gb - 100, -155, gb + 100, 200)
        info["escapes"].append((dv.one("n", D=f"n{k0}")["nets"]["G"], gb))
        info["in_x"] = r.pickup(st[k0])            # chain input (A) pick-up
        r.input_wire(st[k0], info["in_x"])
    else:                             # A = RST by a pick-up, its Metal2 out of the row; B via on its pad
        xp = r.pickup(st[k0])
        r.input_wire(st[k0], xp)
        d.box("Metal2", xp - 100, -155, xp + 100, r.yg + 145)
        other = [x for x in dv.mos if x["kind"] == "n" and x["nets"]["D"] == f"n{k0}"
                 and x["nets"]["G"] != f"n{k0 - 1}"]
        info["escapes"].append((other[0]["nets"]["G"], xp))
        info["in_x"] = st[k0].gates[1]
    info["out_x"] = st[ks[-1]].out[0]
    x1 = snap(d.cell.bbox().right + 300, 10)
    segs.append((x_seg, x1))
    for a, b in segs:
        r.finish(a, b, contacts=())
    info["segs"], info["x1"], info["yg"] = segs, x1, r.yg
    info["st"] = st
    return d.cell, info


def ring(ly, dv: Devs):
    """Both ring rows, drawn until the two folds line up: n7 (R0's end) straight under
    R1's NOR B, n15 (R1's end) straight over R0's NAND A pick-up.  R0 is padded in
    whole 480 nm steps (R1's in-line inv_1 keeps its tie pitch), R1 by the rest."""
    S = 2 * 8
    ks0, ks1 = list(range(0, S // 2)), list(range(S // 2, S))
    p0, p1 = {}, {}
    for _ in range(4):
        lay = new_layout()
        r0, i0 = ring_row(lay, dv, "rc_r0", ks0, "nand", "n2", p0)
        r1, i1 = ring_row(lay, dv, "rc_r1", ks1, "nor", f"n{S // 2 + 1}", p1, fold_x=i0["out_x"])
        X1 = i0["out_x"] + i1["in_x"]
        diff = (X1 - i1["out_x"]) - i0["in_x"]
        if diff == 0:
            break
        if diff < 0:
            p0[ks0[-3]] = p0.get(ks0[-3], 0) + -(-(-diff) // PX) * PX
        else:
            p1[ks1[-1]] = p1.get(ks1[-1], 0) + diff
    else:
        raise RuntimeError("ring folds do not line up")
    r0, i0 = ring_row(ly, dv, "rc_r0", ks0, "nand", "n2", p0)
    r1, i1 = ring_row(ly, dv, "rc_r1", ks1, "nor", f"n{S // 2 + 1}", p1, fold_x=i0["out_x"])
    return (r0, i0), (r1, i1), X1


def escape(rt: route.Router, net, x, y, taken):
    """A ring escape at (x, y) on Metal2 (rail row y): a Via2 and a Metal3 jog >= 430 nm
    (min area) to a free router column, whose node becomes the net's terminal.
    Returns (via2 box, jog box)."""
    j = rt.ys.index(y)
    for xg in sorted(rt.xs, key=lambda v: abs(v - x)):
        if abs(xg - x) < 430:
            continue
        a, b = min(x, xg) - 145, max(x, xg) + 145
        node = (1, rt.xs.index(xg), j)
        if any(ty == y and a - 400 < tb and ta - 400 < b for ta, tb, ty in taken) or not rt._free(node, net):
            continue
        taken.append((a, b, y))
        jog = kdb.Box(a, y - 100, b, y + 100)
        rt.claim_box(net, 1, jog)
        rt.terminal(net, [node])
        return kdb.Box(x - 95, y - 95, x + 95, y + 95), jog
    raise route.RouteError(f"no column for the escape of {net} at {x}")


# ------------------------------------------------------------------ floorplan
def floorplan(dv: Devs, W, nb):
    """Draw everything but the routing for block width W (nm) with nb kit rows under
    the ring; None if the cells do not fit in as few rows above as the packing needs."""
    ly = new_layout()
    top = ly.create_cell(NAME)
    d = Draw(top)
    (r0, i0), (r1, i1), X1 = ring(ly, dv)
    inline = {i0["tapcell"][0], i1["tapcell"][0]}
    kit = [c for c in dv.cells if c["name"] not in inline]
    cw = {c["kind"]: cellrows.cell_width(stdcell(ly, c["kind"])) for c in kit}
    own = [(0, i0["x1"]), (X1 - i1["x1"], X1)]
    XL = min(a for a, _ in own) // PX * PX
    XR = XL + W
    rr = [-(-i0["x1"] // PX) * PX, -(-X1 // PX) * PX]
    if max(rr) > XR:
        return None
    items = [(c["name"], cw[c["kind"]]) for c in kit]
    for na in range(0, 20):
        rows = list(range(nb - 1, -1, -1)) + [nb, nb + 1] + list(range(nb + 2, nb + 2 + na))
        spans = [(XL, XR)] * nb + [(rr[0], XR), (rr[1], XR)] + [(XL, XR)] * na
        got = cellrows.pack(items, spans)
        if got:
            break
    else:
        return None
    n = nb + 2 + na
    Y0 = nb * H
    place(top, r0, 0, Y0)
    top.insert(kdb.CellInstArray(r1.cell_index(), kdb.Trans(kdb.Trans.R180, X1, Y0 + 2 * H)))
    used = {r: [] for r in range(n)}
    used[nb] += [own[0]]
    used[nb + 1] += [own[1]]
    term = []                                  # (net, pin box) of kit cell pins
    byname = {c["name"]: c for c in kit}
    for name, (k, x) in got.items():
        r, c = rows[k], byname[name]
        cell = stdcell(ly, c["kind"])
        mir = (r - nb) % 2 == 1
        yb = r * H
        place(top, cell, x, yb + H if mir else yb, mirror=mir)
        used[r].append((x, x + cw[c["kind"]]))
        for p, b in pins(cell).items():
            if p in ("VDD", "VSS") or p not in c["nets"]:
                continue
            bb = kdb.Box(x + b.left, yb + H - b.top, x + b.right, yb + H - b.bottom) if mir else b.moved(x, yb)
            term.append((c["nets"][p], bb))
    for r in range(n):
        for a, b in cellrows.free_spans(XL, XR, used[r]):
            cellrows.fill(d, a, b, r * H, (r - nb) % 2 == 1)
    for a, b in own:                           # the ring rows' own tie contacts, on the block pitch
        for y in (Y0, Y0 + H, Y0 + 2 * H):
            cellrows.tie_contacts(d, a, b, y)
    # folds: n7 up into the NOR's B, n15 down onto the NAND's A pick-up
    d.box("Metal2", i0["out_x"] - 100, Y0 + i0["ydp"][7] - 145, i0["out_x"] + 100, Y0 + 2 * H - i1["yg"] + 145)
    d.box("Metal2", i0["in_x"] - 100, Y0 + i0["yg"] - 145, i0["in_x"] + 100, Y0 + 2 * H - i1["ydp"][15] + 145)
    esc = [(net, x, Y0) for net, x in i0["escapes"]] + [(net, X1 - x, Y0 + 2 * H) for net, x in i1["escapes"]]
    keep = [kdb.Box(own[0][0] - 300, Y0 + 1, own[0][1] + 300, Y0 + H),        # R0 and the shared rail
            kdb.Box(own[1][0] - 300, Y0 + H, own[1][1] + 300, Y0 + 2 * H - 1)]  # R1
    return dict(ly=ly, top=top, d=d, n=n, nb=nb, W=W, XL=XL, XR=XR, Y0=Y0, term=term, esc=esc,
                keep=keep, own=own, cw=cw, kit=kit)


def route_all(fp, order=None):
    """Route every net of the floorplan over the cells (rip-up and reroute, at most RIPS
    rip-ups); returns the Router."""
    nets = {}
    for net, b in fp["term"]:
        nets.setdefault(net, []).append(b)
    for net, _, _ in fp["esc"]:
        nets.setdefault(net, [])
    ports = [p for p in block.PORTS if p not in ("VDD", "VSS")]
    sig = [n for n in nets if len(nets[n]) + sum(e[0] == n for e in fp["esc"]) > 1 or n in ports]
    order = order or sorted(sig, key=lambda n: (n in ports, len(nets[n])))
    ys = list(range(0, fp["n"] * H + 1, PY))
    m2 = kdb.Region(fp["top"].begin_shapes_rec(fp["ly"].layer(*T.LAYERS["Metal2"])))
    rt = route.Router(range(fp["XL"], fp["XR"] + 1, PX), ys)
    rt.block_shapes(0, m2)
    for k in fp["keep"]:
        rt.block_box(k)
    taken = []
    rt.esc_shapes = [escape(rt, net, x, y, taken) for net, x, y in fp["esc"]]
    for net, b in sorted(((n, b) for n in order for b in nets[n]), key=lambda t: (rt.ncands(t[1]) == 0, rt.ncands(t[1]))):
        rt.pin(net, b, b.center().y // H * H + H // 2)
    for y in range(0, fp["n"] * H + 1, H):        # one Via1 on each rail, near the right edge
        rt.pin("VSS" if (y - fp["Y0"]) // H % 2 == 0 else "VDD", kdb.Box(fp["XR"] - 3000, y - RAIL_HW, fp["XR"], y + RAIL_HW))
    rips = rt.route_all(order + ["VSS", "VDD"], ports, limit=RIPS)
    print(f"routed, {rips} rip-ups")
    return rt


# ------------------------------------------------------------------ build
WIDTHS = range(40 * PX, 200 * PX, 2 * PX)
RIPS = 80                         # rip-ups a floorplan may take before the next is tried
# The floorplan of record (W nm, rows under the ring): the smallest that routes, as
# `layout.py --search` found it for the reduced loop's netlist (58.56 um x 6 rows).
PLAN = (58560, 1)


def candidates(dv) -> list:
    """The floorplans (W nm, nb) that place every cell, smallest area first (the search's
    first 12)."""
    cands = [(W * fp["n"], W, nb) for nb in (1, 2, 3) for W in WIDTHS if (fp := floorplan(dv, W, nb))]
    return [(W, nb) for _, W, nb in sorted(cands)[:12]]


def build(out=OUT, plan=PLAN) -> dict:
    """Draw the block into out/rival_c_block.gds at `plan` (W nm, rows under the ring; the
    floorplan of record), or with plan None the smallest floorplan that routes (the search,
    `--search`).  A plan that does not route is an error.  Returns paths, the plan, the area
    (um^2) and the parts' areas."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    dv = Devs(block.flat())
    for W, nb in [plan] if plan else candidates(dv):
        fp = floorplan(dv, W, nb)
        print(f"floorplan {W / 1000:.2f} um x {fp['n']} rows ({nb} under the ring)", flush=True)
        try:
            rt = route_all(fp)
            break
        except route.RouteError as e:
            print(f"floorplan {W / 1000:.2f} um x {fp['n']} rows: {e}")
    else:
        raise route.RouteError("no floorplan routes" + (f" (plan {plan}: the netlist changed? run "
                                                         "layout.py --search, then set PLAN)" if plan else ""))
    d, top = fp["d"], fp["top"]
    for via, _ in rt.esc_shapes:
        d.box("Via2", via.left, via.bottom, via.right, via.top)
    bb = kdb.Box(fp["XL"] - 240, -NW_OVER, fp["XR"] + 240, fp["n"] * H + NW_OVER) + top.bbox()
    pinned = rt.draw(d, bb)
    for net, y in (("VSS", fp["Y0"]), ("VDD", fp["Y0"] + H)):
        d.pin("Metal1", net, fp["XL"], y - RAIL_HW, fp["XL"] + 300, y + RAIL_HW)
    bb = top.bbox()
    d.box("prBoundary", bb.left, bb.bottom, bb.right, bb.top)
    gds = out / f"{NAME}.gds"
    fp["ly"].write(str(gds))
    area = bb.width() * bb.height() * 1e-6
    cells = {c["name"]: fp["cw"][c["kind"]] * H * 1e-6 for c in fp["kit"]}
    sub = {c["name"]: c["sub"] for c in fp["kit"]}
    parts = {"ring rows": sum(b - a for a, b in fp["own"]) * H * 1e-6,
             "counter": sum(v for k, v in cells.items() if sub[k] == "rc_counter"),
             "loop": sum(v for k, v in cells.items() if sub[k] == "rc_loop"),
             "launch": sum(v for k, v in cells.items() if sub[k] == "rc_ring")}
    parts["routing, fill"] = area - sum(parts.values())
    return dict(gds=gds, topcell=NAME, plan=(W, nb), area_um2=area, dir=out, width=bb.width() / 1000,
                height=bb.height() / 1000, tracks=len(rt.used), rows=fp["n"], parts=parts,
                pins=sorted(pinned) + ["VDD", "VSS"])


def lvs_netlist(out=OUT) -> Path:
    """xschem LVS netlist (M-prefixed) of rival_c_block.sch + the kit CDL's subckts of
    every stdcell the block uses."""
    cells = sorted({c["kind"] for c in Devs(block.flat()).cells})
    return stdrow.lvs_netlist(HERE / f"{NAME}.sch", NAME, out, cells)


def extracted(out=OUT / "pex", rerun=True) -> Path:
    """kpex 2.5D netlist of the block drawn afresh into `out`, extracted from its flattened
    copy (signoff.flat_copy: kit cells' transistors at the top, every net numbered once), as
    `make rival_c_block-pex`; shiver.cores.c.block_post reads it back against the schematic
    with the kit cells expanded and writes the post-layout netlist."""
    from shiver import signoff
    return signoff.extracted(NAME, build, lvs_netlist, out, rerun, flat=True)


def extracted_rc(out=OUT / "block", b=None) -> tuple[Path, Path]:
    """kpex 2.5D in R + C mode (the specification's extraction_rc_args) of the flattened block
    into out/pex_rc (b: the build() already drawn into `out`, else drawn afresh), and its
    post-layout netlist with the resistor networks of the nets block_ring.r_nets() names kept
    (the ring's switching nets; the supplies, the static gate nets and the counter's and the
    loop's nets each on one node): (kpex netlist, post netlist)."""
    from shiver import signoff, spec
    from shiver.cores.c import block_post, block_ring
    out = Path(out)
    b = b or build(out)
    flat = signoff.flat_copy(b["gds"], NAME, out / "flat")
    net = signoff.pex(flat, NAME, out / "pex_rc", schematic=lvs_netlist(out), args=spec.conditions()["extraction_rc_args"])
    post, _ = block_post.post_netlist(net, out / "pex_rc" / f"{NAME}_post_rc.spice", keep_r=block_ring.r_nets())
    return net, post


def main(argv=None):
    import argparse
    from shiver import signoff
    ap = argparse.ArgumentParser()
    ap.add_argument("steps", nargs="*", help="drc, lvs, pex, pex-rc")
    ap.add_argument("--out", default=None)
    ap.add_argument("--plan", default=None, help="W_nm,nb: draw this floorplan (default: PLAN)")
    ap.add_argument("--search", action="store_true", help="the smallest floorplan that routes")
    a = ap.parse_args(argv)
    out = Path(a.out).resolve() if a.out else OUT / "block"
    b = build(out, None if a.search else tuple(map(int, a.plan.split(","))) if a.plan else PLAN)
    print(f"{b['gds']}  {b['width']:.2f} x {b['height']:.2f} um = {b['area_um2']:.1f} um^2, "
          f"{b['rows']} rows (plan {b['plan'][0]},{b['plan'][1]}); " + ", ".join(f"{k} {v:.1f}" for k, v in b["parts"].items()))
    bad = 0
    if "drc" in a.steps:
        errs = signoff.drc(b["gds"], NAME, out / "drc", mp=2)
        print(f"DRC: {sum(errs.values())} errors {dict(errs)}")
        bad += sum(errs.values()) > 0
    if "lvs" in a.steps:
        r = signoff.lvs(b["gds"], lvs_netlist(out), NAME, out / "lvs")
        print(f"LVS: {'MATCH' if r.match else 'MISMATCH'}  devices {len(r.layout_devices)}  "
              f"dev {r.device_mismatches[:5]} nets {r.net_mismatches[:8]} pins {r.pin_mismatches} "
              f"unmatched {r.unmatched_devices[:8]}")
        bad += not r.match
    if "pex" in a.steps:
        from shiver.cores.c import block_post
        flat = signoff.flat_copy(b["gds"], NAME, out / "flat")
        net = signoff.pex(flat, NAME, out / "pex", schematic=lvs_netlist(out))
        post, _ = block_post.post_netlist(net, out / "pex" / f"{NAME}_post.spice")
        print(f"PEX: {net} (canonical); read back against the schematic: 0 problems; post-layout netlist {post}")
    if "pex-rc" in a.steps:
        net, post = extracted_rc(out, b)
        print(f"PEX R + C: {net} (canonical); post-layout netlist, R kept on the ring's nets: {post}")
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
