"""Rival C core layout: own sg13_lv devices for the 16-stage racing ring, its
NAND/NOR launch gates and the tap / dummy-tap devices; kit sg13g2_stdcell
inv_1 and dfrbp_1 cells by reference (read from the kit GDS at build time,
never committed), on the 3.78 um stdcell pitch.

Floorplan (y up; R1 mirrored so R0/R1 share the VDD rail)::

    R2  (normal)    Xq5 Xq6 Xq7 Xovf                        kit flops, pins drop
    --  channel     Metal1 tracks, Metal2 verticals        EN pin at the right edge
    R1  (mirrored)  Xq0 .. Xq4                              kit flops, pins rise
    R0  (normal)    NOR(8) 9..15 NAND(0) 1..7 dum | Xdum | tap | Xtap Xend Xrst
    left edge: Metal2 straps join the VSS and VDD rails

R0 has no Metal2 tracks of its own: the ring's loop (n7 -> NOR B), the taps
(n2, n9), RST (-> NOR A) rise through R1 (the kit cells hold no Metal2) into
the channel.  ENd runs on the Metal2 bottom track (y = 0) from Xend.Y to the
NAND's B drop.  Q0..Q7 / OVF pins are labelled on the flops' Q pins.

Planted faults are patches on a copy of this file (tests/faults/rival_c_*.patch, applied by
tests/test_core_layouts.py), never a switch here.

    python blocks/rival_c/layout.py [drc] [lvs]
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[2]
if (ROOT / "shiver").is_dir():     # a patched copy elsewhere runs with PYTHONPATH at the checkout
    sys.path.insert(0, str(ROOT))

from shiver import paths  # noqa: E402
from shiver.layout import tech as T  # noqa: E402
from shiver.layout.mos import Draw, new_layout, snap, via1  # noqa: E402
from shiver.layout import stdrow  # noqa: E402
from shiver.layout.stdrow import (place, H, RAIL_HW, Channel, StdRow, cdl_subckts, pins,  # noqa: E402
                                  stdcell)

HERE = paths.BLOCKS / "rival_c"
OUT = paths.BUILD / "rival_c_layout"
L_RING = 300
# Post-layout drift (notes.md, post-layout session 3): the extracted ring's own
# parasitics take ~+3 ps/lap off the schematic's designed drift at tt (wp_even 405:
# the race no longer collapses).  The schematic is left alone (it holds the window
# pre-layout); a layout-only trim puts the drift back: ~2.4 fF of Metal1/Metal2 on
# n0 (the most drift-sensitive node).  Ring tracks split by quiet ones (n7-n9
# 2.05 -> 0.48 fF).
TRACK_SPLIT = True   # separate_ring_tracks() (False: the first floorplan)
TRIM_N0 = 5500       # n0 drift trim: open channel track length past the riser, nm (0: none)
XL = -1500
X_VDD, X_VSS = -1100, -500
FLOP, INV = "sg13g2_dfrbp_1", "sg13g2_inv_1"
W_FLOP, W_INV = 13920, 1440
TIE_PITCH = 480           # the kit cells' rail tie contacts (160 + k * 480 from the cell origin)
# ring stage PMOS widths (nm), stages 1..7 and 9..15 (schematic: 405 on 2 and 10)
WP = {k: (405 if k in (2, 10) else 450) for k in range(1, 16)}


def snap_contacts(d: Draw):
    """Move every Cont of the cell onto the 5 nm grid (a 405 nm finger centres its
    contact on a half nanometre)."""
    shapes = d.cell.shapes(d.layer("Cont"))
    boxes = [s.box for s in shapes.each()]
    shapes.clear()
    for b in boxes:
        c = b.center()
        d.cbox("Cont", snap(c.x), snap(c.y), b.width(), b.height())


def row0(ly, top):
    """Own ring (segment A: XL .. xa1), Xdum, tap pair (segment B), Xtap Xend Xrst.
    Returns (risers [(net, x, y, via)], x_end, xd, rows): the rows' VDD tie,
    shared with R1, gets its contacts once R1 is placed."""
    d = Draw(ly.create_cell("rc_r0"))
    inv, = [stdcell(ly, INV)]
    ip = pins(inv)
    r = StdRow(d, 300, 900, l=L_RING, x=700, wn_min=150, wp_min=300)
    yg = r.yg
    up = []
    nor = r.nor2(150, 900)                     # A = RST (VDD side), B = n7 (output side)
    st = {8: nor}
    prev = nor
    for k in range(9, 16):
        st[k] = r.inverter(150, WP[k])
        r.connect(prev, st[k])
        prev = st[k]
    nand = r.nand2(300, 600)                   # A = n15 (VSS side), B = ENd (output side)
    r.connect(prev, nand)
    st[0] = prev = nand
    for k in range(1, 8):
        st[k] = r.inverter(150, WP[k])
        r.connect(prev, st[k])
        prev = st[k]
    r.space(450)
    dum = r.inverter(150, 300, l=130)
    xa1 = snap(d.cell.bbox().right + 300, 10)
    r.finish(XL, xa1, contacts=("vss",))
    # RST -> NOR A (pick-up), n7 -> NOR B (via on its pad), taps n2 / n9
    pn = r.pickup(nor)
    r.input_wire(nor, pn)
    up += [("RST", pn, yg, False), ("n7", nor.gates[1], yg, False)]
    yp = lambda k: r.ydrain("p", WP[k])
    up += [("n7", st[7].out[0], yp(7), False), ("n2", st[2].out[0], yp(2), False),
           ("n9", st[9].out[0], yp(9), False)]
    # drift trim: the tap/dummy-tap wires on n2/n9 move the drift by +1.6 ps/lap per fF
    # and the n7 loop by -2.3; their sum leaves the post-layout drift positive.  n0 is
    # the most sensitive node (-5.4 ps/lap per fF, schematic + C sweep): an open
    # Metal2 riser on n0 into the channel trims it back (reports/rival_c_postlayout.md)
    if TRIM_N0:
        up += [("n0", nand.out[0], r.ydrain("p", 600), False),
               ("n0", nand.out[0] + TRIM_N0, None, False)]
    pd = r.pickup(dum)
    r.input_wire(dum, pd)
    up.append(("n9", pd, yg, False))
    # dum -> Xdum.A along the gate channel
    xd = xa1
    place(d.cell, inv, xd, 0)
    xA = snap(xd + ip["A"].center().x)
    r.hwire(dum.out[0], xA, yg)
    via1(d, xA, yg, m2_pad=True)
    # segment B: tap pair
    rb = StdRow(d, 300, 900, l=L_RING, x=xd + W_INV + 700, wn_min=150, wp_min=300)
    tap = rb.inverter(150, 300, l=130)
    xb1 = snap(d.cell.bbox().right + 300, 10)
    xb1 += -(xb1 - xd) % TIE_PITCH        # kit tie contacts of R0 and R1 on one 480 nm pitch
    rb.finish(xd + W_INV, xb1, contacts=("vss",))
    pt = rb.pickup(tap)
    rb.input_wire(tap, pt)
    up.append(("n2", pt, yg, False))
    xt, xe, xr = xb1, xb1 + W_INV, xb1 + 2 * W_INV
    for x in (xt, xe, xr):
        place(d.cell, inv, x, 0)
    A = lambda x: snap(x + ip["A"].center().x)
    Y = lambda x: snap(x + ip["Y"].center().x)
    rb.hwire(tap.out[0], A(xt), yg)
    via1(d, A(xt), yg, m2_pad=True)
    up += [("tapb", Y(xt), 2000, True), ("RST", A(xe), yg, True),
           ("EN", A(xr), yg, True), ("RST", Y(xr), 2000, True)]
    # ENd: Xend.Y -> bottom Metal2 track -> NAND B drop (at gates[1], down to y = 0)
    ye = 900
    via1(d, Y(xe), ye)
    r.vwire(Y(xe), ye, 0)
    r.hwire(nand.gates[1], Y(xe), 0)
    snap_contacts(d)
    place(top, d.cell, 0, 0)
    return up, xr + W_INV, xd, (r, rb)


FAST = re.compile(r"^(n\d+|tapb?)$")    # ring nodes and the lap clock
QUIET_FIRST = ("RST", "EN")              # static while the race runs


def separate_ring_tracks(c: Channel):
    """Reorder the channel's tracks (whole tracks, so no new overlap) so that no two
    tracks carrying ring nodes are neighbours: each ring track sits between quiet
    ones (RST, EN first, then the counter's slow Q_N).  Two ring nets on adjacent
    tracks (first floorplan: n7 and n9, 2 fF over 30 um) couple the two racing edges:
    the separation then settles at a stable point and the race never collapses
    (reports/rival_c_postlayout.md)."""
    if not TRACK_SPLIT:
        return
    tracks = {}
    for n, k in c.trk.items():
        tracks.setdefault(k, []).append(n)
    fast = [k for k in sorted(tracks) if any(FAST.match(n) for n in tracks[k])]
    quiet = sorted((k for k in tracks if k not in fast),
                   key=lambda k: (not any(n in QUIET_FIRST for n in tracks[k]), k))
    if len(quiet) < len(fast) - 1:
        raise RuntimeError("channel: too few quiet tracks to separate the ring nets")
    order = []
    for i, k in enumerate(fast):
        if i < len(quiet):
            order.append(quiet[i])
        order.append(k)
    order += quiet[len(fast):]
    new = {old: pos for pos, old in enumerate(order)}
    c.trk = {n: new[k] for n, k in c.trk.items()}


def build(out=OUT) -> dict:
    """Draw the core into out/rival_c.gds; returns paths and the area (um^2)."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    ly = new_layout()
    top = ly.create_cell("rival_c")
    d = Draw(top)
    flop = stdcell(ly, FLOP)
    fp = pins(flop)
    up, x0_end, xd, r0rows = row0(ly, top)
    base = Channel(y0=2 * H)
    for net, x, y, v in up:
        base.add(net, x, y, via=v)
    # flop k: (CLK, D, Q_N, Q) nets
    def fnets(k):
        if k == 8:
            return {"CLK": "Q7_N", "D": "EN", "RESET_B": "EN", "Q_N": None, "Q": "OVF"}
        return {"CLK": "tapb" if k == 0 else f"Q{k - 1}_N", "D": f"Q{k}_N", "RESET_B": "EN",
                "Q_N": f"Q{k}_N", "Q": f"Q{k}"}
    n1 = 5
    pend_pins = []

    def channel(x1, x2, r2=True):
        c = Channel(y0=2 * H, nets={n: list(ts) for n, ts in base.nets.items()})
        pend = []
        for k in range(9):
            row1 = k < n1
            if not (row1 or r2):
                continue
            x0 = (x1 + k * W_FLOP) if row1 else (x2 + (k - n1) * W_FLOP)
            for pn, net in fnets(k).items():
                if net is None or pn == "Q":
                    continue
                px = snap(x0 + fp[pn].center().x)
                if row1:
                    c.add(net, px, snap(2 * H - fp[pn].center().y))
                else:
                    c.add(net, px, 10 ** 7)
                    pend.append((net, len(c.nets[net]) - 1, snap(fp[pn].center().y)))
        c.add("EN", xr_edge(x1, x2), None, via=False)
        c.assign()
        separate_ring_tracks(c)
        return c, pend

    def xr_edge(x1, x2):
        return max(x0_end, x1 + n1 * W_FLOP, x2 + (9 - n1) * W_FLOP)

    best = None
    x1s = XL + 240 + (xd - XL - 240) % TIE_PITCH
    for x1 in range(x1s, x1s + 3 * W_FLOP, TIE_PITCH):
        c, _ = channel(x1, 0, r2=False)
        # only the R0/R1 part matters here: R2 placeholders sit above every track
        bad = [b for b in c.collisions()]
        if not bad:
            best = x1
            break
    if best is None:
        raise RuntimeError("no collision-free offset for row 1")
    x1 = best
    for r in r0rows:      # R1's flops contact the shared VDD tie over their span
        r.tie_contacts("vdd", shared=[(x1, x1 + n1 * W_FLOP)])
    best = None
    for x2 in range(XL + 240, XL + 240 + 14000, 40):
        c, _ = channel(x1, x2)
        if not c.collisions() and (best is None or c.ntracks < best[0]):
            best = (c.ntracks, x2)
    if best is None:
        raise RuntimeError("no collision-free offset for row 2")
    x2 = best[1]
    ch, pend = channel(x1, x2)
    yc = snap(2 * H + ch.height, 10)
    for net, i, ly_ in pend:
        xx, _, v = ch.nets[net][i]
        ch.nets[net][i] = (xx, yc + ly_, v)
    for k in range(9):
        if k < n1:
            x0 = x1 + k * W_FLOP
            place(top, flop, x0, 2 * H, mirror=True)
            qb = fp["Q"]
            d.pin("Metal1", fnets(k)["Q"], x0 + qb.left + 50, 2 * H - qb.top + 50,
                  x0 + qb.right - 50, 2 * H - qb.bottom - 50)
        else:
            x0 = x2 + (k - n1) * W_FLOP
            place(top, flop, x0, yc)
            qb = fp["Q"]
            d.pin("Metal1", fnets(k)["Q"], x0 + qb.left + 50, yc + qb.bottom + 50,
                  x0 + qb.right - 50, yc + qb.top - 50)
    ch.draw(d)
    # rail extensions to the straps (R1's VSS at 2H, R2's rails), where the flops start right of XL
    for y, xs in ((2 * H, x1), (yc, x2), (yc + H, x2)):
        if xs > XL:
            d.box("Metal1", XL, y - RAIL_HW, xs, y + RAIL_HW)
    for xs_, ys in ((X_VSS, (0, 2 * H, yc)), (X_VDD, (H, yc + H))):
        for y in ys:
            via1(d, xs_, y)
        d.box("Metal2", xs_ - 150, min(ys) - 145, xs_ + 150, max(ys) + 145)
    d.pin("Metal1", "VSS", XL, -RAIL_HW, XL + 300, RAIL_HW)
    d.pin("Metal1", "VDD", XL, H - RAIL_HW, XL + 300, H + RAIL_HW)
    xr = xr_edge(x1, x2)
    y = ch.track_y(ch.trk["EN"])
    d.pin("Metal1", "EN", xr - 100, y - 120, xr + 145, y + 120)
    bb = top.bbox()
    d.box("prBoundary", bb.left, bb.bottom, bb.right, bb.top)
    gds = out / "rival_c.gds"
    ly.write(str(gds), kdb.SaveLayoutOptions())
    area = bb.width() * bb.height() * 1e-6
    return dict(gds=gds, topcell="rival_c", area_um2=area, dir=out, tracks=ch.ntracks,
                width=bb.width() / 1000, height=bb.height() / 1000)


def lvs_netlist(out=OUT) -> Path:
    """xschem LVS netlist (M-prefixed) of rival_c.sch + the kit CDL's stdcell subckts."""
    return stdrow.lvs_netlist(HERE / "rival_c.sch", "rival_c", out, [FLOP, INV])


# ---------------------------------------------------------------- post-layout
PEX = OUT / "pex"
PEX_NET = PEX / "pex" / "rival_c__rival_c" / "rival_c_k25d_pex_netlist.spice"


def extracted(out=PEX, rerun=True) -> Path:
    """kpex 2.5D netlist of the core drawn afresh into `out` (as `make rival_c-pex`)."""
    from shiver import signoff
    return signoff.extracted("rival_c", build, lvs_netlist, out, rerun)


def _elements(body: str):
    """[(name, [nets], model, {param: value})] of the top subckt body
    (continuation lines joined)."""
    out = []
    for line in body.replace("\n+", " ").splitlines():
        tok = line.split()
        if not tok or not tok[0].upper().startswith("X"):
            continue
        prm = {k: float(v) for k, v in (t.split("=") for t in tok if "=" in t)}
        nets = [t for t in tok[1:] if "=" not in t]
        out.append((tok[0], nets[:-1], nets[-1], prm))
    return out


def post_netlist(pex: Path, out: Path) -> tuple[Path, dict]:
    """The kpex netlist as the bench's `rc_core` subckt: ports EN Q0..Q7 OVF VDD
    VSS (design.PORTS; kpex's extra port nets become internal), the nets that
    the benches probe or the noise sources touch renamed to the schematic's
    names (n0..n<S-1>, x0, x<S/2>, RST, ENd, tap, tapb), every other net \\$X ->
    kX, instance names made unique.  Nets are found from the extracted devices'
    topology, not guessed; no element value is changed.  Returns (path, {name: kpex net})."""
    from shiver.cores.c import design
    text = re.sub(r"\\\$(\w+)", r"k\1", Path(pex).read_text())    # kpex \$X -> kX (n<i> are ours)
    m = re.search(r"^\.SUBCKT rival_c .*?^\.ENDS rival_c", text, re.M | re.S)
    top = m.group(0)
    cellports = {c: ps.split() for c, ps in re.findall(r"^\.SUBCKT (sg13g2_\w+) (.*)$", text, re.M)}
    els = _elements(top)
    mos = [(nets, mdl, p) for _, nets, mdl, p in els if mdl.startswith("sg13_lv_")]
    cells = [(dict(zip(cellports[mdl], nets)), mdl) for _, nets, mdl, p in els if mdl in cellports]
    inv_y = lambda a: [c["Y"] for c, mdl in cells if mdl == "sg13g2_inv_1" and c["A"] == a]
    supply = {"VDD", "VSS"}

    def drv(kind, gate, l):
        got = [set(n[0:3:2]) - supply for n, mdl, p in mos
               if mdl == f"sg13_lv_{kind}mos" and n[1] == gate and abs(p["l"] - l) < 1e-9]
        assert len(got) == 1 and len(got[0]) >= 1, (kind, gate, got)
        return got[0]

    S = design.DESIGN.n_stages
    L, LT = design.DESIGN.l * 1e-9, design.DESIGN.l_tap * 1e-9
    nd = {}
    nd["RST"], = inv_y("EN")
    nd["ENd"], = inv_y(nd["RST"])
    nd["n0"], = drv("p", nd["ENd"], L)
    nd["x0"], = drv("n", nd["ENd"], L) - {nd["n0"]}
    for i in range(1, S):
        nd[f"n{i}"], = drv("n", nd[f"n{i - 1}"], L)
    assert drv("n", nd[f"n{S - 1}"], L) == {nd["x0"]}, "ring does not close on the NAND"
    nd[f"x{S // 2}"], = drv("p", nd["RST"], L)
    nd["tap"], = drv("n", nd["n2"], LT)
    nd["tapb"], = inv_y(nd["tap"])
    assert len(set(nd.values())) == len(nd), nd
    ren = {v: k for k, v in nd.items()}
    body = top[re.match(r".*(\n\+.*)*\n", top).end():]      # drop the header and its continuations
    body = re.sub(r"[^\s]+", lambda t: ren.get(t.group(0), t.group(0)), body)
    k = iter(range(10 ** 6))
    body = re.sub(r"(?m)^X\S*", lambda t: f"Xe{next(k)}", body)
    body = body.replace(".ENDS rival_c", ".ENDS rc_core")
    hdr = ".SUBCKT rc_core " + " ".join(design.PORTS)
    cellsub = text[m.end():]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* rival C post-layout core (kpex 2.5D of blocks/rival_c/layout.py), nets renamed by "
                   f"blocks/rival_c/layout.py post_netlist\n{hdr}\n{body}{cellsub}")
    return out, nd


def main(argv=None):
    return stdrow.signoff_main("rival_c", build, lvs_netlist, OUT, argv)


if __name__ == "__main__":
    raise SystemExit(main())
