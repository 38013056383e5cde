"""Rival B core layout: own sg13_lv devices for the rings and the clock gate,
kit sg13g2_stdcell flops and XORs by reference, on the 3.78 um stdcell pitch.

Floorplan (y up; R1 mirrored so R0/R1 share the VDD rail)::

    R2  (normal)    F4 X0 X1 X2 X3                     kit cells, pins drop down
    --  channel     Metal1 tracks, Metal2 verticals     CLK, BIT pins at the right edge
    R1  (mirrored)  fast ring (own) | F0 F1 F2 F3      taps and flop pins rise
    R0  (normal)    slow ring 5 x L=10 um (own) | clock gate (own)
    left edge: Metal2 straps join the VSS rails (x = -600) and VDD rails (x = -1200)

Nets follow blocks/rival_b/rival_b.sch (netlisted by xschem for LVS; the kit
CDL's subckts of sg13g2_dfrbp_1 / sg13g2_xor2_1 are appended at build time).
Everything is written under build/rival_b_layout/ (or `out`).

    python blocks/rival_b/layout.py [drc] [lvs] [--fault short|poly]
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from shiver import paths  # noqa: E402
from shiver.layout import tech as T  # noqa: E402
from shiver.layout.mos import Draw, new_layout, snap, via1  # noqa: E402
from shiver.layout import stdrow  # noqa: E402
from shiver.layout.stdrow import (place, H, RAIL_HW, Channel, StdRow, cdl_subckts, pins,  # noqa: E402
                                  stdcell)

HERE = Path(__file__).resolve().parent
OUT = paths.BUILD / "rival_b_layout"
FAULTS = ("short", "poly")
# sizes (nm): as blocks/rival_b/mksch.py
FAST = (150, 580, 300)
SLOW = (150, 150, 10000)
XL = -1500                 # left edge of the rails (power straps at -1200 / -600)
X_VDD, X_VSS = -1100, -500
FLOP, XOR = "sg13g2_dfrbp_1", "sg13g2_xor2_1"


def row0(ly, fault=None):
    """Slow ring + clock gate; returns (cell, {net: (x, y) of its riser}, x1)."""
    d = Draw(ly.create_cell("rb_r0"))
    r = StdRow(d, 300, 1200, wn_min=150, wp_min=150)
    wn, wp, l = SLOW
    s = [r.inverter(wn, wp, l=l) for _ in range(5)]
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
    if fault == "short":      # Metal1 bridge between the gate wires of s1 and s2 (stages 2 and 3)
        d.box("Metal1", s[2].gates[0], r.yg - 150, r.pickup(s[3]), r.yg + 150)
    if fault == "poly":       # GatPoly from stage 1's gate pad to 150 nm of stage 2's (Gat.b 180)
        d.box("GatPoly", s[1].gates[0], r.yg - 150, s[2].gates[0] - l / 2 - 150, r.yg + 150)
    x1 = snap(d.cell.bbox().right + 400)
    r.finish(XL, x1, contacts=("vss",))      # the VDD tie's contacts: row 1 and its kit cells
    return d.cell, {"CLK": (i3.out[0], r.ydrain("p", 600))}, x1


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
    x1 = snap(d.cell.bbox().right + 300)
    r.finish(XL, x1)
    return d.cell, {f"f{k}": (f[k].out[0], r.ydrain("n", wn)) for k in range(5)}, x1


def build(out=OUT, fault=None) -> dict:
    """Draw the core into out/rival_b.gds; returns paths and the area (um^2)."""
    assert fault in (None, *FAULTS)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    ly = new_layout()
    top = ly.create_cell("rival_b")
    d = Draw(top)
    flop, xor = stdcell(ly, FLOP), stdcell(ly, XOR)
    fp, xp = pins(flop), pins(xor)
    wf, wx = flop.bbox().width() if False else 13920, 3840

    r0, r0_nets, x0_end = row0(ly, fault)
    place(top, r0, 0, 0)
    r1, taps, x1_own = row1_own(ly)
    place(top, r1, 0, 2 * H, mirror=True)
    ch = Channel(y0=2 * H)
    # R0 riser (CLK) and the fast-ring taps rise into the channel
    x, y = r0_nets["CLK"]
    ch.add("CLK", x, y, via=False)
    for n, (x, y) in taps.items():
        ch.add(n, x, 2 * H - y, via=False)
    # R1 flops F0..F3, mirrored: pins rise; RESET_B drops to VDD (y = H)
    resets = []
    for k in range(4):
        x0 = x1_own + k * wf
        place(top, flop, x0, 2 * H, mirror=True)
        pin = lambda n: (snap(x0 + fp[n].center().x), snap(2 * H - fp[n].center().y))
        for n, net in (("D", f"f{k}"), ("CLK", "CLK"), ("Q", f"q{k}")):
            ch.add(net, *pin(n))
        resets.append((*map(snap, pin("RESET_B")), H))
    # R2 (normal, above the channel): F4, X0..X3; pins drop (y filled in below)
    r2 = [(FLOP, {"D": "f4", "CLK": "CLK", "Q": "q4"}),
          (XOR, {"A": "q0", "B": "q1", "X": "x01"}), (XOR, {"A": "q2", "B": "q3", "X": "x23"}),
          (XOR, {"A": "x01", "B": "x23", "X": "x03"}), (XOR, {"A": "x03", "B": "q4", "X": "BIT"})]
    base = {n: list(ts) for n, ts in ch.nets.items()}
    w2 = wf + 4 * wx
    xr = max(x0_end, x1_own + 4 * wf)

    def r2_channel(x0r2):
        c = Channel(y0=2 * H, nets={n: list(ts) for n, ts in base.items()})
        pend, xs, rs = [], [], []
        x = x0r2
        for name, conn in r2:
            pp = fp if name == FLOP else xp
            xs.append((name, x))
            for pn, net in conn.items():
                c.add(net, x + pp[pn].center().x, 10 ** 7)     # placeholder: above every track
                pend.append((net, len(c.nets[net]) - 1, snap(pp[pn].center().y)))
            if name == FLOP:
                rs.append((snap(x + fp["RESET_B"].center().x), snap(fp["RESET_B"].center().y), "R2"))
            x += wf if name == FLOP else wx
        c.add("CLK", xr, None, via=False)
        c.add("BIT", xr, None, via=False)
        c.assign()
        return c, pend, xs, rs

    # R2's offset: no colliding verticals, fewest tracks, then leftmost
    best = None
    for x0r2 in range(0, xr - w2 + 1, 40):
        c, *_ = r2_channel(x0r2)
        if not c.collisions() and (best is None or c.ntracks < best[0]):
            best = (c.ntracks, x0r2)
    if best is None:
        raise RuntimeError("no collision-free offset for row 2")
    x0r2 = best[1]
    ch, pend, xs, rs = r2_channel(x0r2)
    resets += rs
    yc = snap(2 * H + ch.height, 10)        # R2's VSS rail
    for net, i, ly_ in pend:
        xx, _, v = ch.nets[net][i]
        ch.nets[net][i] = (xx, yc + ly_, v)
    for name, x in xs:
        place(top, flop if name == FLOP else xor, x, yc)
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
    gds = out / ("rival_b" + (f"_{fault}" if fault else "") + ".gds")
    # write the core with its subtree (kit cells included: build/ only)
    ly.write(str(gds), kdb.SaveLayoutOptions())
    area = bb.width() * bb.height() * 1e-6
    return dict(gds=gds, topcell="rival_b", area_um2=area, dir=out, tracks=ch.ntracks,
                width=bb.width() / 1000, height=bb.height() / 1000)


def lvs_netlist(out=OUT) -> Path:
    """xschem LVS netlist (M-prefixed) of rival_b.sch + the kit CDL's stdcell subckts."""
    return stdrow.lvs_netlist(HERE / "rival_b.sch", "rival_b", out, [FLOP, XOR])


def main(argv=None):
    return stdrow.signoff_main("rival_b", build, lvs_netlist, FAULTS, OUT, argv)


if __name__ == "__main__":
    raise SystemExit(main())


# --- pre/post-layout re-simulation (noiseless whole core) ----------------------
RESIM = """* rival B core re-simulation ({tag})
{lib}
{std}
.include {net}
.temp {temp}
.option method=gear
Vdd vdd 0 {vdd}
{inst}
.ic {ic}
.control
tran 2p {tstop}n uic
meas tran c1 when v(clk)={vh} rise=2
meas tran c2 when v(clk)={vh} rise=3
meas tran t1 when v({f0})={vh} rise=20
meas tran t2 when v({f0})={vh} rise=40
let fslow = 1/(c2-c1)
let ffast = 20/(t2-t1)
meas tran iavg avg i(vdd) from=c1 to=c2
let idd = -iavg
print fslow ffast idd
.endc
.end
"""


def resim(netlist: Path, corner, tag, post: bool):
    """f_slow (CLK), f_fast (tap f0) and mean supply current over one slow
    period of the whole core, noiseless.  The extracted subckt's ports (its
    order follows the layout, internal nets included) are bound by name; the
    extracted netlist carries its own (extracted) stdcell subckts, so the kit
    stdcell netlist is included only before layout."""
    import re as _re
    from shiver import resim as rs, spice
    text = Path(netlist).read_text()
    c, vdd, temp = corner
    if post:
        ports = rs.ports(text, "rival_b")
        net = {p: {"vdd": "vdd", "vss": "0", "clk": "clk", "bit": "bit"}.get(p.lower(),
               "n" + p.replace("\\", "").replace("$", "_")) for p in ports}
        # the fast-ring taps: drains of the 0.15/0.3 um NMOS; the slow ring: of the L=10 um ones
        fast = sorted({m.group(1) for m in _re.finditer(
            r"^X\S+ (\S+) \S+ VSS VSS sg13_lv_nmos w=1.5e-07 l=3e-07", text, _re.M)})
        inst = "X1 " + " ".join(net[p] for p in ports) + " rival_b"
        f0 = net[fast[0]]
    else:
        inst = "X1 vdd 0 bit clk rival_b"
        f0 = "x1.f0"
    # uic: every node starts at 0 (the rings start from that, not from noise)
    ic = f"v({f0})=0"
    tstop = {"mos_ss": 2600, "mos_ff": 900}.get(c, 1300)
    deck = RESIM.format(tag=tag, lib=spice.model_lib_line(c), std="" if post else f".include {paths.STDCELL_SPICE / 'sg13g2_stdcell.spice'}",
                        net=Path(netlist).resolve(), temp=temp, vdd=vdd, inst=inst, ic=ic,
                        tstop=tstop, vh=vdd / 2, f0=f0)
    r = spice.run(deck, f"rival_b_layout/resim_{tag}_{spice.corner_name(corner)}")
    return r["fslow"], r["ffast"], r["idd"]
