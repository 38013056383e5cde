"""Rival B core layout: own sg13_lv devices for the rings and the clock gate,
kit sg13g2_stdcell flops and XORs by reference, on the 3.78 um stdcell pitch.

Floorplan (y up; R1 mirrored so R0/R1 share the VDD rail)::

    R2  (normal)    X0 F3' | F4 X1 X2 X3                kit cells, pins drop down
    --  channel     Metal1 tracks, Metal2 verticals     CLK, BIT pins at the right edge
    R1  (mirrored)  F0' | fast ring (own) | F1 F2      taps and flop pins rise
    (' = turned so that its D pin faces the ring; the F3'|F4 seam sits over the ring)
    R0  (normal)    slow ring 5 x L=10 um (own) | clock gate (own)
    left edge: Metal2 straps join the VSS rails (x = -600) and VDD rails (x = -1200)

Nets follow blocks/rival_b/rival_b.sch (netlisted by xschem for LVS; the kit
CDL's subckts of sg13g2_dfrbp_1 / sg13g2_xor2_1 are appended at build time).
Everything is written under build/rival_b_layout/ (or `out`).

Planted faults are patches on a copy of this file (tests/faults/rival_b_*.patch, applied by
tests/test_core_layouts.py), never a switch here.

    python blocks/rival_b/layout.py [drc] [lvs]
"""
from __future__ import annotations

import os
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

HERE = paths.BLOCKS / "rival_b"
OUT = paths.BUILD / "rival_b_layout"
# sizes (nm): as blocks/rival_b/mksch.py
FAST = (150, 580, 300)
SLOW = (150, 150, 10000)
XL = -1500                 # left edge of the rails (power straps at -1200 / -600)
X_VDD, X_VSS = -1100, -500
FLOP, XOR = "sg13g2_dfrbp_1", "sg13g2_xor2_1"


def row0(ly):
    """Slow ring + clock gate; returns (cell, {net: (x, y) of its riser}, x1, row):
    the row's VDD tie, shared with R1, gets its contacts once R1 is placed."""
    d = Draw(ly.create_cell("rb_r0"))
    r = StdRow(d, 300, 1200, wn_min=150, wp_min=150)
    wn, wp, l = SLOW
    s = [r.inverter(wn, wp, l=l) for k in range(5)]
    for a, b in zip(s, s[1:]):
        r.connect(a, b)
    yn, yp = r.ydrain("n", wn), r.ydrain("p", wp)
    # loop s4 -> stage 0 on the bottom track
    x4, p0 = s[4].out[0], r.pickup(s[0])
    r.vwire(x4, yn, r.track("bot"))
    r.hwire(p0, x4, r.track("bot"))
    r.vwire(p0, r.track("bot"), r.yg)
    r.input_wire(s[0], p0)
    # clock gate: inv B (s1 -> a1b), inv A (s0 -> a0b), NOR2 (a0b, a1b -> cn), inv (cn -> CLK)
    r.space(300)
    i1 = r.inverter(150, 300, l=130)
    r.space(300)
    i0 = r.inverter(150, 300, l=130)
    nr = r.nor2(300, 1200)
    r.connect(i0, nr)
    i3 = r.inverter(300, 600, l=130)
    r.connect(nr, i3)
    t1, t2 = r.t_track(wp, 1), r.t_track(wp, 2)
    for node, trk, inv in ((s[1], t1, i1), (s[0], t2, i0)):      # s1 -> B, s0 -> A
        x, p = node.out[0], r.pickup(inv)
        r.vwire(x, yp, trk)
        r.hwire(x, p, trk)
        r.vwire(p, trk, r.yg)
        r.input_wire(inv, p)
    # a1b: bottom track to the NOR2's B gate
    xa, g1 = i1.out[0], nr.gates[1]
    r.vwire(xa, yn, r.track("bot"))
    r.hwire(xa, g1, r.track("bot"))
    r.vwire(g1, r.track("bot"), r.yg)
    x1 = snap(d.cell.bbox().right + 400)
    r.finish(XL, x1, contacts=("vss",))
    return d.cell, {"CLK": (i3.out[0], r.ydrain("p", 600))}, x1, r


def row1_own(ly):
    """Fast ring, to be placed mirrored; returns (cell, {tap: (x, local y)}, x1)."""
    d = Draw(ly.create_cell("rb_r1"))
    wn, wp, l = FAST
    r = StdRow(d, wn, wp, wn_min=wn, wp_min=wp)
    f = [r.inverter(wn, wp, l=l) for _ in range(5)]
    for a, b in zip(f, f[1:]):
        r.connect(a, b)
    yp, t1 = r.ydrain("p", wp), r.t_track(wp, 1)
    x4, p0 = f[4].out[0], r.pickup(f[0])
    r.vwire(x4, yp, t1)
    r.hwire(p0, x4, t1)
    r.vwire(p0, t1, r.yg)
    r.input_wire(f[0], p0)
    x0, x1 = snap(d.cell.bbox().left - 300), snap(d.cell.bbox().right + 300)
    r.finish(x0, x1)     # kit flops abut on both sides
    return d.cell, {f"f{k}": (f[k].out[0], r.ydrain("n", wn)) for k in range(5)}, (x0, x1)


def build(out=OUT) -> dict:
    """Draw the core into out/rival_b.gds; returns paths and the area (um^2)."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    ly = new_layout()
    top = ly.create_cell("rival_b")
    d = Draw(top)
    flop, xor = stdcell(ly, FLOP), stdcell(ly, XOR)
    fp, xp = pins(flop), pins(xor)
    wf, wx = flop.bbox().width() if False else 13920, 3840

    r0, r0_nets, x0_end, r0row = row0(ly)
    place(top, r0, 0, 0)
    # R1: F0 (turned 180 deg: D pin faces the ring) | fast ring | F1 F2; R2 holds
    # F3 (turned) and F4 with their D pins at a seam over the ring's right end.
    # Which flop takes which tap is free (BIT is the XOR of all five): this
    # assignment gave the most uniform extracted tap nets (1.9-3.8 fF)
    r1, taps, (xa_own, xb_own) = row1_own(ly)
    xo = wf - xa_own                         # the ring segment abuts F1
    place(top, r1, xo, 2 * H, mirror=True)
    x1_own = xo + xb_own
    r0row.tie_contacts("vdd", shared=[(0, x1_own + 2 * wf)])   # R1 (F0 | ring | F1 F2) contacts that span
    ch = Channel(y0=2 * H)
    # R0 riser (CLK) and the fast-ring taps rise into the channel
    x, y = r0_nets["CLK"]
    ch.add("CLK", x, y, via=False)
    for n, (x, y) in taps.items():
        ch.add(n, xo + x, 2 * H - y, via=False)
    # R1 flops, mirrored about the row axis: pins rise; RESET_B drops to VDD (y = H)
    resets = []
    for k, x0 in ((0, 0), (1, x1_own), (2, x1_own + wf)):
        turned = k == 0
        if turned:
            top.insert(kdb.CellInstArray(flop.cell_index(), kdb.Trans(kdb.Trans.R180, x0 + wf, 2 * H)))
            pin = lambda n, x0=x0: (snap(x0 + wf - fp[n].center().x), snap(2 * H - fp[n].center().y))
        else:
            place(top, flop, x0, 2 * H, mirror=True)
            pin = lambda n, x0=x0: (snap(x0 + fp[n].center().x), snap(2 * H - fp[n].center().y))
        for n, net in (("D", f"f{k}"), ("CLK", "CLK"), ("Q", f"q{k}")):
            ch.add(net, *pin(n))
        resets.append((*map(snap, pin("RESET_B")), H))
    # R2 (normal, above the channel): F4, X0..X3; pins drop (y filled in below)
    # (cell, pins, turned = mirrored about its vertical axis)
    r2 = [(XOR, {"A": "q0", "B": "q1", "X": "x01"}, False), (FLOP, {"D": "f3", "CLK": "CLK", "Q": "q3"}, True),
          (FLOP, {"D": "f4", "CLK": "CLK", "Q": "q4"}, False), (XOR, {"A": "q2", "B": "q3", "X": "x23"}, False),
          (XOR, {"A": "x01", "B": "x23", "X": "x03"}, False), (XOR, {"A": "x03", "B": "q4", "X": "BIT"}, False)]
    xf4 = xo + (taps["f0"][0] + taps["f4"][0]) / 2    # the F3|F4 seam goes over the ring
    base = {n: list(ts) for n, ts in ch.nets.items()}
    w2 = 2 * wf + 4 * wx
    xr = max(x0_end, x1_own + 2 * wf)

    def r2_channel(x0r2):
        c = Channel(y0=2 * H, nets={n: list(ts) for n, ts in base.items()})
        pend, xs, rs = [], [], []
        x = x0r2
        for name, conn, turned in r2:
            pp, w = (fp, wf) if name == FLOP else (xp, wx)
            xs.append((name, x, turned))
            px = (lambda b, x=x, w=w: x + w - b.center().x) if turned else (lambda b, x=x: x + b.center().x)
            for pn, net in conn.items():
                c.add(net, px(pp[pn]), 10 ** 7)     # placeholder: above every track
                pend.append((net, len(c.nets[net]) - 1, snap(pp[pn].center().y)))
            if name == FLOP:
                rs.append((snap(px(fp["RESET_B"])), snap(fp["RESET_B"].center().y), "R2"))
            x += w
        c.add("CLK", xr, None, via=False)
        c.add("BIT", xr, None, via=False)
        c.assign()
        return c, pend, xs, rs

    # R2's offset: no colliding verticals; fewest tracks, then F4's D pin
    # nearest the ring's last tap (short f4 wire)
    best = None
    for x0r2 in range(0, xr - w2 + 1, 40):
        c, *_ = r2_channel(x0r2)
        key = (c.ntracks, abs(x0r2 + wx + wf - xf4))
        if not c.collisions() and (best is None or key < best[0]):
            best = (key, x0r2)
    if best is None:
        raise RuntimeError("no collision-free offset for row 2")
    x0r2 = best[1]
    ch, pend, xs, rs = r2_channel(x0r2)
    resets += rs
    yc = snap(2 * H + ch.height, 10)        # R2's VSS rail
    for net, i, ly_ in pend:
        xx, _, v = ch.nets[net][i]
        ch.nets[net][i] = (xx, yc + ly_, v)
    for name, x, turned in xs:
        cell = flop if name == FLOP else xor
        if turned:
            top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(kdb.Trans.M90, x + wf, yc)))
        else:
            place(top, cell, x, yc)
    ch.draw(d)
    # RESET_B -> VDD
    for xx, yy, yv in resets:
        if yv == "R2":
            yy, yv = yc + yy, yc + H
        via1(d, xx, yy)
        via1(d, xx, yv)
        d.box("Metal2", xx - T.M2_W / 2, min(yy, yv) - 145, xx + T.M2_W / 2, max(yy, yv) + 145)
    # rails: R2 extension to the straps; channel-side ends
    for y in (yc, yc + H):
        d.box("Metal1", XL, y - RAIL_HW, x0r2 if x0r2 > XL else XL + 10, y + RAIL_HW)
    d.box("Metal1", XL, 2 * H - RAIL_HW, 10, 2 * H + RAIL_HW)      # R1's VSS rail to the strap
    # power straps (Metal2) on the left: VSS at 0, 2H, yc; VDD at H, yc + H
    for xs_, ys in ((X_VSS, (0, 2 * H, yc)), (X_VDD, (H, yc + H))):
        for y in ys:
            via1(d, xs_, y)
        d.box("Metal2", xs_ - 150, min(ys) - 145, xs_ + 150, max(ys) + 145)
    # pins
    d.pin("Metal1", "VSS", XL, -RAIL_HW, XL + 300, RAIL_HW)
    d.pin("Metal1", "VDD", XL, H - RAIL_HW, XL + 300, H + RAIL_HW)
    for net in ("CLK", "BIT"):
        y = ch.track_y(ch.trk[net])
        d.pin("Metal1", net, xr - 100, y - 120, xr + 145, y + 120)
    bb = top.bbox()
    d.box("prBoundary", bb.left, bb.bottom, bb.right, bb.top)
    gds = out / "rival_b.gds"
    # write the core with its subtree (kit cells included: build/ only)
    ly.write(str(gds), kdb.SaveLayoutOptions())
    area = bb.width() * bb.height() * 1e-6
    return dict(gds=gds, topcell="rival_b", area_um2=area, dir=out, tracks=ch.ntracks,
                width=bb.width() / 1000, height=bb.height() / 1000)


def lvs_netlist(out=OUT) -> Path:
    """xschem LVS netlist (M-prefixed) of rival_b.sch + the kit CDL's stdcell subckts."""
    return stdrow.lvs_netlist(HERE / "rival_b.sch", "rival_b", out, [FLOP, XOR])


def main(argv=None):
    return stdrow.signoff_main("rival_b", build, lvs_netlist, OUT, argv)


if __name__ == "__main__" and sys.argv[1:2] != ["resim"]:
    raise SystemExit(main())


# --- pre/post-layout re-simulation (noiseless, split into short windows) -------
# The whole core in one transient (fast ring at ~1 GHz for 3 slow periods of
# ~0.4 us) did not finish in 20 min.  The same deck (the whole core: the
# schematic's four blocks pre-layout, the kpex subckt post-layout) runs in
# three kinds of short window instead, each from a .ic state (uic):
#   fast  : all running, ~25 fast periods -> f_fast (tap f2 rises 5..25) and
#           I(VDD) over them, once with CLK high (slow stage 3 moving) and
#           once with CLK low (slow stage 1 moving);
#   bg    : the same .ic but fast tap f0 held at 0 by a source -> the current
#           of everything but the fast ring in that window (the stage driving
#           f0 fights the source: its current, i(Vhold), is subtracted);
#   slow  : fast ring held as in bg, ~5.6 slow periods from the start -> f_slow
#           (CLK rises 2..5, 3 periods), CLK-high share, I(VDD) - i(Vhold).
# I_core = I_slow + sum over CLK states of share * (I_fast - I_bg).
# In the fast and bg windows two sources (Vs0, Vs1) hold the clock gate's slow
# inputs s0, s1 at the state's values, so CLK stays high ('hi') or low ('lo')
# through the window; their currents are the same in both windows and cancel
# in I_fast - I_bg.  Without them the slow ring, started from the 'lo' state,
# raised CLK within the window (mean v(CLK) 0.88 V of 1.2 V at tt pre-layout):
# I_core 43.15 uA against the whole core's 46.37 uA (core_sweep.csv); with them
# 46.20 uA (reports/crosscheck.md, spec row core_current's cross-check).
RESIM = """* rival B core re-simulation ({tag})
{lib}
{std}
.include {net}
.temp {temp}
.option method=gear
Vdd vdd 0 {vdd}
{hold}
{inst}
.ic {ic}
.control
tran {tstep} {tstop} 0 {tmax} uic
{meas}
rusage tranpoints
.endc
.end
"""
MEAS_FAST = """meas tran t1 when v({f2})={vh} rise=5
meas tran t2 when v({f2})={vh} rise=25
let ffast = 20/(t2-t1)
meas tran iavg avg i(vdd) from=t1 to=t2
meas tran clkavg avg v(clk) from=t1 to=t2
{ihold}
let idd = -iavg - ihavg
print ffast idd clkavg"""
MEAS_BG = """meas tran iavg avg i(vdd) from={t1} to={t2}
meas tran clkavg avg v(clk) from={t1} to={t2}
{ihold}
let idd = -iavg - ihavg
print idd clkavg"""
MEAS_SLOW = """meas tran c1 when v(clk)={vh} rise=2
meas tran c2 when v(clk)={vh} rise=5
let fslow = 3/(c2-c1)
meas tran iavg avg i(vdd) from=c1 to=c2
meas tran ihavg avg i(vhold) from=c1 to=c2
let idd = -iavg - ihavg
let hi = v(clk) gt {vh}
meas tran hiavg avg hi from=c1 to=c2
print fslow idd hiavg"""
# rough periods (s) at tt for the window lengths; scaled per corner
T_FAST, T_SLOW = 1.07e-9, 370e-9
SCALE = {"mos_ss": 1.7, "mos_ff": 0.7}
# post-layout fast period / T_FAST*SCALE: 1.60-1.70 with the second floorplan's short
# taps (reports/rival_b_signoff.md; 3.0-3.2 with the first).  1.8 keeps f2's 25th rise
# inside the 27-period window (margin >= 13 %) and costs 1.8x fewer steps than 3.2.
POST_FAST = 1.8
STATES = {"hi": (0, 1, 0, 0, 1), "lo": (1, 1, 0, 1, 0)}   # s0..s4 (x VDD): CLK high / low


def _chain(text, w, l):
    """Ring order of the inverters whose NMOS is w x l (m): [n0, n1, ...] with n(k+1) driven by n(k)."""
    nxt = {m.group(2): m.group(1) for m in re.finditer(
        rf"^X\S+ (\S+) (\S+) VSS VSS sg13_lv_nmos w={w} l={l}\b", text, re.M)}
    return nxt


def post_netlist(pex: Path, out: Path) -> tuple[Path, dict]:
    """The kpex netlist with its nets renamed \\$I35 -> nI35 (ngspice node
    names) and the ring nodes added to the core's ports (for .ic and the fast ring's
    probe f2; kpex lists most of them among its ports already, Magic none);
    returns (path, {s0..s4, f0..f4: net}).  No element is changed.  A netlist with
    any of pex_check.problems() is refused."""
    from shiver import pex_check
    raw = paths.need(pex, "make rival_b-pex").read_text()
    bad = pex_check.problems(raw, "rival_b")
    if bad:
        raise paths.ShiverError(f"{pex}: {len(bad)} problems, first: {bad[0]}")
    text = re.sub(r"\\\$(\w+)", r"n\1", raw)
    sn = _chain(text, "1.5e-07", "1e-05")
    fn = _chain(text, "1.5e-07", "3e-07")
    # s0, s1: the slow nodes driving the clock gate's two inverters (s1 = next(s0))
    cg = [m.group(1) for m in re.finditer(
        r"^X\S+ \S+ (\S+) VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07\b", text, re.M)]
    s0 = next(a for a in cg if sn.get(a) in cg)
    nodes, x = {}, s0
    for k in range(5):
        nodes[f"s{k}"], x = x, sn[x]
    x = sorted(fn)[0]
    for k in range(5):
        nodes[f"f{k}"], x = x, fn[x]
    assert len(set(nodes.values())) == 10, nodes
    from shiver import resim as rs
    have = rs.ports(text, "rival_b")
    extra = [nodes[f"{r}{k}"] for r in "sf" for k in range(5) if nodes[f"{r}{k}"] not in have]
    m = re.search(r"^\.SUBCKT rival_b .*(\n\+.*)*", text, re.M)
    text = text[:m.end()] + "\n+ " + " ".join(extra) + text[m.end():]
    out.parent.mkdir(parents=True, exist_ok=True)
    if not out.exists() or out.read_text() != text:   # the other xdist worker may be reading it:
        tmp = out.with_name(out.name + f".{os.getpid()}")   # never rewrite in place
        tmp.write_text(text)
        os.replace(tmp, out)
    return out, nodes


def clk_held(clkavg: float, state: str, vdd: float) -> bool:
    """A fast/bg window kept CLK in its state: mean v(CLK) within 2 % of VDD of its rail."""
    return abs(clkavg - (vdd if state == "hi" else 0.0)) < 0.02 * vdd


def resim_deck(kind, corner, tag, post: Path | None, nodes=None, state="hi", tmax=10e-12, hold_clk=True):
    """One window deck; post = the post_netlist() path (None: the schematic);
    hold_clk=False: without the s0/s1 holds (the planted fault of the CLK check)."""
    from shiver import spice, resim as rs
    from shiver.cores.b import design
    c, vdd, temp = corner
    sc = SCALE.get(c, 1.0)
    if post:
        ports = rs.ports(post.read_text(), "rival_b")
        inv = {v: k for k, v in nodes.items()}
        net = {p: {"vdd": "vdd", "vss": "0", "clk": "clk", "bit": "bit"}.get(p.lower(), inv.get(p, "x_" + p))
               for p in ports}
        inst = "X1 " + " ".join(net[p] for p in ports) + " rival_b"
        std, lib_net = "", post
    else:
        inst = ("XF f0 f1 f2 f3 f4 vdd 0 rb_fast\nXS s0 s1 s2 s3 s4 vdd 0 rb_slow\n"
                "XB s0 s1 clk vdd 0 rb_cbuf\nXC f0 f1 f2 f3 f4 clk bit vdd 0 rb_capture")
        std, lib_net = f".include {design.STDCELLS}", design.CORE
    held = kind in ("bg", "slow")
    ic = " ".join(f"v(s{k})={vdd * b}" for k, b in enumerate(STATES[state]))
    ic += " " + " ".join(f"v(f{k})={0 if k % 2 == 0 else vdd}" for k in range(5))
    tf = T_FAST * sc * (POST_FAST if post else 1.0)   # the taps' wiring load slows the fast ring
    t1, t2 = 5 * tf, 25 * tf
    ihold = "meas tran ihavg avg i(vhold) from={} to={}".format(*(("t1", "t2") if kind == "fast" else (t1, t2)))
    if kind == "fast":
        meas = MEAS_FAST.format(f2="f2", vh=vdd / 2, ihold="let ihavg = 0")
        tstop, step = 27 * tf, tmax
    elif kind == "bg":
        meas = MEAS_BG.format(t1=t1, t2=t2, ihold=ihold)
        tstop, step = 27 * tf, tmax
    else:
        meas = MEAS_SLOW.format(vh=vdd / 2)
        tstop, step = 5.6 * T_SLOW * sc * (1.25 if post else 1.0), tmax
    hold = ["Vhold f0 0 0"] if held else []
    if kind != "slow" and hold_clk:      # CLK held in its state through the window (comment above RESIM)
        hold += [f"Vs{k} s{k} 0 {vdd * STATES[state][k]}" for k in (0, 1)]
    deck = RESIM.format(tag=f"{tag} {kind} {state}", lib=spice.model_lib_line(c), std=std,
                        net=Path(lib_net).resolve(), temp=temp, vdd=vdd,
                        hold="\n".join(hold), inst=inst, ic=ic,
                        tstep=f"{min(step, 1e-12):.3g}", tstop=f"{tstop:.4g}", tmax=f"{step:.3g}", meas=meas)
    return deck


def resim(corner, post: Path | None = None, nodes=None, jobs=2, tmax_fast=10e-12, tmax_slow=200e-12,
          tag=None) -> dict:
    """Pre- (post=None) or post-layout f_slow, f_fast, tap delay and I_core at a corner."""
    from shiver import spice
    tag = tag or ("post" if post else "pre")
    name = spice.corner_name(corner)
    decks = {f"rival_b_layout/{tag}_{k}_{s}_{name}": resim_deck(k, corner, tag, post, nodes, s,
                                                              tmax_slow if k == "slow" else tmax_fast)
             for k, s in (("slow", "hi"), ("fast", "hi"), ("bg", "hi"), ("fast", "lo"), ("bg", "lo"))}
    r = spice.run_many(decks, jobs=jobs)
    g = lambda k, s, v: r[f"rival_b_layout/{tag}_{k}_{s}_{name}"][v]
    hi = g("slow", "hi", "hiavg")
    for k in ("fast", "bg"):     # CLK stayed in its state through every window
        for st in ("hi", "lo"):
            assert clk_held(g(k, st, "clkavg"), st, corner[1]), (k, st, g(k, st, "clkavg"))
    i_fast = {s: g("fast", s, "idd") - g("bg", s, "idd") for s in ("hi", "lo")}
    ff = {s: g("fast", s, "ffast") for s in ("hi", "lo")}
    f_fast = hi * ff["hi"] + (1 - hi) * ff["lo"]
    from shiver import mismatch
    steps = sum(mismatch.steps(x.log) for x in r.values())      # accepted time points of the 5 windows
    return dict(f_slow=g("slow", "hi", "fslow"), f_fast=f_fast, steps=steps, t_tap=1 / (10 * f_fast),
                f_fast_hi=ff["hi"], f_fast_lo=ff["lo"], clk_high=hi, i_slow=g("slow", "hi", "idd"),
                i_fast_hi=i_fast["hi"], i_fast_lo=i_fast["lo"],
                i_core=g("slow", "hi", "idd") + hi * i_fast["hi"] + (1 - hi) * i_fast["lo"])


PEX = OUT / "pex"


def extracted(out=PEX, rerun=True) -> Path:
    """kpex 2.5D netlist of the core drawn afresh into `out` (as `make rival_b-pex`)."""
    from shiver import signoff
    return signoff.extracted("rival_b", build, lvs_netlist, out, rerun)


def step_check(post: Path, nodes, corner=None, jobs=2) -> dict:
    """f_fast (fast window, CLK high) at 10 ps vs 2.5 ps max step and f_slow
    (slow window) at 200 ps vs 50 ps, post-layout, tt: relative changes."""
    from shiver import spice
    corner = corner or spice.TT
    d = {f"rival_b_layout/step_{k}_{t:g}": resim_deck(k, corner, "step", post, nodes, "hi", t)
         for k, t in (("fast", 10e-12), ("fast", 2.5e-12), ("slow", 200e-12), ("slow", 50e-12))}
    r = spice.run_many(d, jobs=jobs)
    g = lambda k, t, v: r[f"rival_b_layout/step_{k}_{t:g}"][v]
    return dict(f_fast_10p=g("fast", 10e-12, "ffast"), f_fast_2p5=g("fast", 2.5e-12, "ffast"),
                f_slow_200p=g("slow", 200e-12, "fslow"), f_slow_50p=g("slow", 50e-12, "fslow"),
                d_fast=g("fast", 10e-12, "ffast") / g("fast", 2.5e-12, "ffast") - 1,
                d_slow=g("slow", 200e-12, "fslow") / g("slow", 50e-12, "fslow") - 1)


def resim_main(corners=("tt", "ff", "ss"), check=True, jobs=2) -> dict:
    """Pre/post figures at the corners (+ the max-step check); the spec rows
    bit_rate and core_current held against them and recorded
    (shiver.figures, corner '<corner> post-layout' / '<corner> pre-layout')."""
    import json
    from shiver import spice, spec, figures
    cs = {"tt": spice.TT, "ff": spice.FAST, "ss": spice.SLOW}
    post, nodes = post_netlist(extracted(), OUT / "resim" / "rival_b_post.spice")
    res = {"corners": {}}
    sp = spec.load()
    lines = []
    for k in corners:
        c = cs[k]
        name = spice.corner_name(c)
        pre = resim(c, None, jobs=jobs)
        po = resim(c, post, nodes, jobs=jobs)
        res["corners"][name] = dict(pre=pre, post=po)
        for tag, v in (("pre-layout", pre), ("post-layout", po)):
            src = f"blocks/rival_b/layout.py resim ({tag}, noiseless, split windows)"
            for row, x in (("bit_rate", v["f_slow"]), ("core_current", v["i_core"])):
                figures.record("B", row, f"{name} {tag}", x, src)
                lines.append(spec.check(row, x, f"{name} {tag}", sp).line(sp))
        print(json.dumps({name: res["corners"][name]}), flush=True)
    if check:
        res["step"] = step_check(post, nodes, jobs=jobs)
    res["spec"] = lines
    (OUT / "resim").mkdir(parents=True, exist_ok=True)
    (OUT / "resim" / "resim.json").write_text(json.dumps(res, indent=1))
    print(resim_table(res))
    return res


def resim_table(res) -> str:
    out = ["| corner | f_slow = bit rate pre / post (MHz) | f_fast pre / post (MHz) | tap delay pre / post (ps) "
           "| I_core pre / post (uA) | CLK high share pre / post |", "|---|---|---|---|---|---|"]
    for name, d in res["corners"].items():
        a, b = d["pre"], d["post"]
        out.append(f"| {name} | {a['f_slow'] / 1e6:.3f} / {b['f_slow'] / 1e6:.3f} | {a['f_fast'] / 1e6:.1f} / "
                   f"{b['f_fast'] / 1e6:.1f} | {a['t_tap'] * 1e12:.1f} / {b['t_tap'] * 1e12:.1f} | "
                   f"{a['i_core'] * 1e6:.2f} / {b['i_core'] * 1e6:.2f} | {a['clk_high']:.3f} / {b['clk_high']:.3f} |")
    if "step" in res:
        s = res["step"]
        out += ["", f"Max-step check (post-layout, tt): f_fast {s['f_fast_10p'] / 1e6:.2f} MHz at 10 ps vs "
                f"{s['f_fast_2p5'] / 1e6:.2f} MHz at 2.5 ps ({s['d_fast'] * 100:+.2f} %); f_slow "
                f"{s['f_slow_200p'] / 1e6:.4f} MHz at 200 ps vs {s['f_slow_50p'] / 1e6:.4f} MHz at 50 ps "
                f"({s['d_slow'] * 100:+.2f} %)."]
    out += ["", "```"] + res.get("spec", []) + ["```"]
    return "\n".join(out)


if __name__ == "__main__" and sys.argv[1:2] == ["resim"]:
    resim_main(tuple(sys.argv[2:]) or ("tt", "ff", "ss"))
