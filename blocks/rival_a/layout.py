"""Rival A core layout: all own sg13_lv devices (fast ring, long-L slow ring,
clock chain, data buffer, TG master-slave flop, output buffers) in two rows on
the 3.78 um stdcell pitch around one two-layer routing channel.

Floorplan (y up)::

    R1  (normal)    VSS rail at the channel, VDD rail at the top
    --  channel     Metal1 tracks, Metal2 verticals; EN, Q, CLKO pins at the right edge
    R0  (mirrored)  VSS rail at the channel, VDD rail at the bottom
    left edge: Metal2 straps join the two VSS rails and the two VDD rails

Every device is its own Activ island (one finger, the slow ring's L = 12 um
drawn unfolded), NMOS in the row's lower half and PMOS in the upper half of the
stdcell cross-section, placed one after another along x so that no two devices
share an x range.  Source/drain columns and the gate pad are 480 nm apart, so
each non-rail terminal leaves by its own Metal2 vertical to the channel (via
`shiver.layout.stdrow.Channel`).  Rail sources are Metal1 straps into their
rail; a gate tied to a rail is a Metal2 vertical to that rail.

Devices and nets come from blocks/rival_a/rival_a.spice (written by
shiver.cores.a); LVS compares against the xschem LVS netlist of rival_a.sch.
Everything is written under build/rival_a_layout/ (or `out`).

Planted faults are patches on a copy of this file (tests/faults/rival_a_*.patch, applied by
tests/test_core_layouts.py), never a switch here.

    python blocks/rival_a/layout.py [drc] [lvs]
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
from shiver.layout.mos import DOGBONE, Draw, mos, new_layout, poly_contact, snap, via1  # noqa: E402
from shiver.layout.row import _pad  # noqa: E402
from shiver.layout import stdrow  # noqa: E402
from shiver.layout.stdrow import H, RAIL_HW, Y0P_MIN, Channel, StdRow  # noqa: E402

HERE = paths.BLOCKS / "rival_a"
OUT = paths.BUILD / "rival_a_layout"
TP = 480                   # column-to-gate pitch (Metal1 pad / Metal2 vertical clearances)
M2P = T.M2_W + T.M2_SP + 40   # Metal2 vertical pitch (with margin)
XL = -1500                 # left edge of the rails
X_VDD, X_VSS = -1100, -500
RAILS = ("VDD", "VSS")
PORTS = ("VDD", "VSS", "EN", "Q", "CLKO")


def devices(spice=HERE / "rival_a.spice"):
    """[(name, kind, d, g, s, w_nm, l_nm)] from the core netlist."""
    out = []
    for ln in Path(spice).read_text().splitlines():
        m = re.match(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) sg13_lv_(n|p)mos w=([\d.]+)u l=([\d.]+)u", ln)
        if m:
            name, dn, g, s, b, k, w, l = m.groups()
            out.append((name, k, dn, g, s, int(round(float(w) * 1000)), int(round(float(l) * 1000))))
    return out


def draw_device(d: Draw, k, w, l, x):
    """One single-finger device with column 0 at x; returns (Mos, gate pad y)."""
    sd = max(2 * TP - l, T.CNT + 2 * (T.ACT_ENC_CNT + T.POLY_ACT))
    if k == "n":
        y0 = 600
        m = mos(d, "n", w, l, 1, x, y0, poly_ext=(T.POLY_ENDCAP, 0), sd=sd)
        top = max(max(s[1] for s in m.strips.values()) + T.M1_SP + 150,
                  m.act[3] + T.PCNT_ACT + T.CNT / 2)
        gy = int(-(-top // 10) * 10)
        d.box("GatPoly", m.gates[0] - l / 2, m.y1, m.gates[0] + l / 2, gy)
    else:
        y0 = Y0P_MIN + _pad(w)
        m = mos(d, "p", w, l, 1, x, y0, poly_ext=(0, T.POLY_ENDCAP), sd=sd)
        bot = min(min(s[0] for s in m.strips.values()) - T.M1_SP - 150,
                  m.act[1] - T.PCNT_ACT - T.CNT / 2)
        gy = int(bot // 10 * 10)
        d.box("GatPoly", m.gates[0] - l / 2, gy, m.gates[0] + l / 2, m.y0)
    poly_contact(d, m.gates[0], gy)
    return m, gy


def row_cell(ly, name, devs, avoid=()):
    """A row of devices; returns (cell, terminals [(net, x, y_local)], x1,
    {device: gate x}).
    avoid: x of the other row's channel verticals; a device moves right until
    none of its own channel verticals comes within a Metal2 pitch of them."""
    d = Draw(ly.create_cell(name))
    r = StdRow(d, max([300] + [w for _, k, *_, w, l in devs if k == 'n']),
               max([700] + [w for _, k, *_, w, l in devs if k == 'p']), wn_min=150, wp_min=150)
    terms = []
    x = 300
    gates = {}
    avoid = sorted(avoid)
    for nm, k, dn, g, s, w, l in devs:
        sd = max(2 * TP - l, T.CNT + 2 * (T.ACT_ENC_CNT + T.POLY_ACT))
        rel = [o for o, net in ((0, s), ((sd + l) // 2, g), (sd + l, dn)) if net not in RAILS]
        while any(abs(x + o - a) < M2P for o in rel for a in avoid):
            x += 10
        m, gy = draw_device(d, k, w, l, x)
        gates[nm] = (m.gates[0], gy)
        for col, net in ((0, s), (1, dn)):
            cx, (s0, s1) = m.cols[col], m.strips[col]
            if net in RAILS:
                to_vdd = net == "VDD"
                assert (k == "p") == to_vdd, (nm, net)
                if to_vdd:
                    d.box("Metal1", cx - 105, s0, cx + 105, H)
                else:
                    d.box("Metal1", cx - 105, 0, cx + 105, s1)
            else:
                yv = snap((s0 + s1) / 2)
                via1(d, cx, yv)
                terms.append((net, cx, yv))
        gx = m.gates[0]
        if g in RAILS:       # Metal2 vertical from the gate pad to that rail
            yr = H if g == "VDD" else 0
            via1(d, gx, gy)
            via1(d, gx, yr)
            d.box("Metal2", gx - T.M2_W / 2, min(gy, yr) - 145, gx + T.M2_W / 2, max(gy, yr) + 145)
        else:
            via1(d, gx, gy)
            terms.append((g, gx, gy))
        x = m.cols[1] + max(TP, DOGBONE + T.ACT_SP)
    x1 = snap(x - 150, 10)
    r.finish(XL, x1)
    return d.cell, terms, x1, {nm: x for nm, (x, _) in gates.items()}


FIRST = ("NBD", "PBD", "NTM", "PTM")   # data buffer and master TG next to the fast ring (short f2, d)


def split(devs):
    """Two rows of about equal drawn length: the fast ring, then the data buffer
    and the master TG it drives (d toggles at f_fast), then the netlist order."""
    fast = [x for x in devs if x[0][1] == "F"]
    devs = fast + [x for x in devs if x[0] in FIRST] + [x for x in devs if x not in fast and x[0] not in FIRST]
    wid = [max(2 * TP, l + T.CNT + 2 * (T.ACT_ENC_CNT + T.POLY_ACT)) + max(TP, DOGBONE + T.ACT_SP)
           for *_, l in devs]
    tot, acc = sum(wid), 0
    for i, w in enumerate(wid):
        acc += w
        if acc >= tot / 2:
            return devs[:i + 1], devs[i + 1:]
    return devs, []


def build(out=OUT) -> dict:
    """Draw the core into out/rival_a.gds; returns paths and the area (um^2)."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    ly = new_layout()
    top = ly.create_cell("rival_a")
    d = Draw(top)
    devs = devices()
    d0, d1 = split(devs)
    c0, t0, x0e, g0 = row_cell(ly, "ra_r0", d0)
    c1, t1, x1e, g1 = row_cell(ly, "ra_r1", d1, avoid=[x for _, x, _ in t0])
    xr = max(x0e, x1e)
    # R0 mirrored: VDD at y = 0, VSS at y = H (channel side)
    top.insert(kdb.CellInstArray(c0.cell_index(), kdb.Trans(kdb.Trans.M0, 0, H)))

    def channel(dx):
        c = Channel(y0=H)
        for net, x, y in t0:
            c.add(net, x, H - y)
        for net, x, y in t1:
            c.add(net, x + dx, 10 ** 7)       # placeholder above every track
        for p in ("EN", "Q", "CLKO"):
            c.add(p, xr + 400, None, via=False)
        c.assign()
        return c

    best = None
    for dx in (0,):
        c = channel(dx)
        if x1e + dx > xr + 2000:
            break
        if not c.collisions() and (best is None or c.ntracks < best[0]):
            best = (c.ntracks, dx)
    if best is None:
        raise RuntimeError("no collision-free offset for row 1")
    dx = best[1]
    ch = channel(dx)
    yc = snap(H + ch.height, 10)           # R1's VSS rail
    # the R1 terminal y's (filled in now the channel height is known)
    k1 = {}
    for n, ts in ch.nets.items():
        ch.nets[n] = [(x, (yc + _t1y(t1, x - dx, n, k1)) if yp == 10 ** 7 else yp, v) for x, yp, v in ts]
    ch.draw(d)
    top.insert(kdb.CellInstArray(c1.cell_index(), kdb.Trans(dx, yc)))
    # rails: R1 extends from XL + dx; straps at the left edge
    xe = xr + 700
    for y in (0, H):
        d.box("Metal1", x0e, y - RAIL_HW, xe, y + RAIL_HW)
    for y in (yc, yc + H):
        d.box("Metal1", XL, y - RAIL_HW, XL + dx + 10, y + RAIL_HW)
        d.box("Metal1", x1e + dx - 10, y - RAIL_HW, xe, y + RAIL_HW)
    for xs_, ys in ((X_VSS, (H, yc)), (X_VDD, (0, yc + H))):
        for y in ys:
            via1(d, xs_, y)
        d.box("Metal2", xs_ - 150, min(ys) - 145, xs_ + 150, max(ys) + 145)
    d.pin("Metal1", "VSS", XL, H - RAIL_HW, XL + 300, H + RAIL_HW)
    d.pin("Metal1", "VDD", XL, -RAIL_HW, XL + 300, RAIL_HW)
    for net in ("EN", "Q", "CLKO"):
        y = ch.track_y(ch.trk[net])
        x = xr + 400
        d.pin("Metal1", net, x - 100, y - 120, x + 145, y + 120)
    bb = top.bbox()
    d.box("prBoundary", bb.left, bb.bottom, bb.right, bb.top)
    gds = out / "rival_a.gds"
    ly.write(str(gds))
    area = bb.width() * bb.height() * 1e-6
    return dict(gds=gds, topcell="rival_a", area_um2=area, dir=out, tracks=ch.ntracks,
                width=bb.width() / 1000, height=bb.height() / 1000, devices=len(devs))


def _t1y(t1, x, net, used):
    for i, (n, xx, y) in enumerate(t1):
        if n == net and xx == x and i not in used:
            used[i] = 1
            return y
    raise KeyError((net, x))


def lvs_netlist(out=OUT) -> Path:
    """xschem LVS netlist (M-prefixed) of rival_a.sch (own devices only)."""
    return stdrow.lvs_netlist(HERE / "rival_a.sch", "rival_a", out)


def main(argv=None):
    return stdrow.signoff_main("rival_a", build, lvs_netlist, OUT, argv)


if __name__ == "__main__" and sys.argv[1:2] != ["resim"]:
    raise SystemExit(main())


# --- pre/post-layout re-simulation (noiseless whole core) ----------------------
PROBES = ("f0", "f1", "f2", "s0", "s1", "s2", "clk")


def ring_nodes(text: str) -> dict:
    """Extracted net names of the ring nodes f0 f1 f2 / s0 s1 s2 and the sampler
    clock clk, found from the devices (kpex names internal nets by number):
    x2 = gate of the ring's stage-0 NMOS with source VSS (w 0.3 um, ring L),
    x0 = drain of that ring's PMOS gated by EN, x1 = gate of the ring device
    whose drain is x2 (source VSS); clk = the terminal of the always-on NMOS
    (gate VDD) that no inverter drives."""
    devs = [m.groups() for m in re.finditer(
        r"^X\S+ (\S+) (\S+) (\S+) (\S+) (sg13_lv_\w+) w=(\S+) l=(\S+)", text, re.M)]
    out = {}
    for p, l in (("f", 2e-07), ("s", 1.2e-05)):
        ring = [d for d in devs if abs(float(d[6]) - l) < 1e-12]
        x2 = {g for d_, g, s_, b_, m, w, _ in ring if m.endswith("nmos") and s_ == "VSS"
              and abs(float(w) - 3e-07) < 1e-12}
        x0 = {d_ for d_, g, s_, b_, m, w, _ in ring if m.endswith("pmos") and g == "EN"}
        assert len(x2) == 1 and len(x0) == 1, (p, x2, x0)
        out[p + "2"], out[p + "0"] = x2.pop(), x0.pop()
        x1 = {g for d_, g, s_, b_, m, w, _ in ring if d_ == out[p + "2"] and s_ == "VSS"}
        assert len(x1) == 1, (p, x1)
        out[p + "1"] = x1.pop()
    driven = {d[0] for d in devs if d[2] in ("VSS", "VDD")}
    on = [d for d in devs if d[4].endswith("nmos") and d[1] == "VDD"]
    assert len(on) == 1, on
    clk = {on[0][0], on[0][2]} - driven
    assert len(clk) == 1, clk
    out["clk"] = clk.pop()
    return out


def post_netlist(pex_net: Path, out: Path) -> Path:
    """The extracted netlist as `rival_a VDD VSS EN Q CLKO` with the ring nodes
    f0 f1 f2 / s0 s1 s2 and the sampler clock clk brought out by name (benches
    probe or drive xa.f2, xa.s2, ...; see ring_nodes()).  A netlist with any of
    pex_check.problems() (no capacitors, a card that does not read, ...) is refused."""
    from shiver import pex_check
    text = paths.need(pex_net, "make rival_a-pex").read_text()
    bad = pex_check.problems(text, "rival_a")
    if bad:
        raise paths.ShiverError(f"{pex_net}: {len(bad)} problems, first: {bad[0]}")
    ports = re.search(r"^\.SUBCKT rival_a (.*)$", text, re.M | re.I).group(1).split()
    nodes = ring_nodes(text)
    inner = " ".join(nodes[k] for k in PROBES)
    text = re.sub(r"^\.SUBCKT rival_a .*$", f".SUBCKT rival_a_x {' '.join(ports)} {inner}",
                  text, count=1, flags=re.M | re.I)
    text = re.sub(r"^\.ENDS.*$", ".ENDS rival_a_x", text, count=1, flags=re.M | re.I)
    wrap = (f"\n.subckt rival_a VDD VSS EN Q CLKO\n"
            f"Xp {' '.join(ports)} {' '.join(PROBES)} rival_a_x\n.ends rival_a\n")
    p = Path(out) / "rival_a_post.spice"
    p.write_text(text + wrap)
    return p


def extracted(out: Path = OUT / "post", rerun=True) -> Path:
    """Build, kpex 2.5D and wrap: the post-layout netlist of the core
    (rerun=False reuses an extraction already in `out`)."""
    from shiver import signoff
    return post_netlist(signoff.extracted("rival_a", build, lvs_netlist, out, rerun), Path(out))


def resim(corners, post_net: Path, jobs=2):
    """Whole-core noiseless bench (benches/rival_a_core.tpl) on the schematic
    netlist and on the extracted one: {(corner, 'pre'|'post'): CoreResult}."""
    from shiver.cores.a import benches
    from shiver import spice
    decks, keys = {}, []
    for c in corners:
        ts = benches.T_SLOW_GUESS[c[0]] * (1.3 if c[1] < 1.2 else 1)
        for tag, net in (("pre", None), ("post", post_net)):
            k = f"rival_a_layout/resim_{tag}_{spice.corner_name(c)}"
            decks[k] = benches.core_deck(c, ts * 1.6, 1, netlist_path=net)   # room for a slower slow ring
            keys.append((c, tag, k))
    spice.run_many(decks, jobs=jobs)
    return {(c, tag): analyse(c, paths.WORK / k / "core.dat") for c, tag, k in keys}


def analyse(corner, dat: Path, t_on=5e-9) -> dict:
    """f_fast, f_slow (CLKO), mean supply current over whole CLKO periods, start-up
    (as shiver.cores.a.analysis.core_analyse, whose bit read-out indexes past the end
    when a strobe falls near the end of the run; no bits here)."""
    import numpy as np
    from shiver.cores.a.analysis import crossings, duty
    t, f2, s2, ck, q, i = np.loadtxt(dat).T
    v = corner[1] / 2
    tf, tc = crossings(t, f2, v), crossings(t, ck, v)
    tf = tf[tf > tc[0]]
    m = (t >= tc[0]) & (t <= tc[-1])
    I = float(np.trapezoid(i[m], t[m]) / (t[m][-1] - t[m][0]))
    return dict(f_fast=(len(tf) - 1) / (tf[-1] - tf[0]), f_slow=(len(tc) - 1) / (tc[-1] - tc[0]),
                i_avg=I, t_start=tc[0] - t_on, duty_fast=duty(t[m], f2[m], v), n_clk=len(tc))


RESIM_CSV = paths.REPORTS / "rival_a_resim.csv"


def post_current(corner, post_net: Path, tag="ci", h=20e-12, n_periods=1) -> dict:
    """A second measurement of the extracted core's supply current (the
    crosscheck of the resim's i_avg, shiver/flows/xcheck_bench.py a_post_current_pair):
    the sweep's bench (shiver.flows.wholecore.deck: supply ramp from 0 V, EN 4 ns
    after it, max step h) on the extracted netlist, cut before its supply step
    at EN + (1.25 + n_periods) committed resim strobe periods (the length only);
    the supply charge between CLKO rises, interpolated at the crossings, over
    the n_periods whole strobe periods after the first (start-up) one.  The
    resim instead starts from the DC state of EN low and averages from its
    first CLKO rise to its last.  -> dict(i_avg, periods, steps, t_rise)."""
    import numpy as np
    from dataclasses import replace
    from shiver.flows import wholecore as wc
    from shiver import spice
    n = spice.corner_name(corner)
    per = 1 / float({r["corner"]: r for r in paths.csv_rows(RESIM_CSV) if r["stage"] == "post"}[n]["f_slow"])
    core = replace(wc.CORES["A"], netlist=Path(post_net), tmax=h)
    r = spice.run(wc.deck(core, corner, per, t_stop=wc.T_EN + (1.25 + n_periods) * per),
                  f"rival_a_layout/post_current_{tag}_{n}")
    tab = r.table("core.dat")
    t, i = tab[:, 0], tab[:, -1]
    tk = wc.crossings(t, tab[:, 3], corner[1] / 2)
    tk = tk[tk > wc.T_EN]
    if len(tk) < n_periods + 2:
        raise ValueError(f"post_current {n}: {len(tk)} CLKO rises after EN, {n_periods + 2} needed")
    a, b = tk[1], tk[n_periods + 1]
    q = np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))])
    return dict(i_avg=float((np.interp(b, t, q) - np.interp(a, t, q)) / (b - a)), periods=n_periods,
                steps=len(t), t_rise=tk)


def resim_main(names=("tt", "ss", "ff"), jobs=2) -> Path:
    """`make rival_a-resim`: kpex 2.5D of the core, then resim() pre and post at
    the named CI corners -> reports/rival_a_resim.csv (read by the CI test
    tests/test_rival_a_postlayout.py::test_committed_resim)."""
    from shiver import spice
    named = {"tt": spice.TT, "ss": spice.SLOW, "ff": spice.FAST}
    corners = [named[n] for n in names]
    res = resim(corners, extracted(OUT / "resim"), jobs=jobs)
    lines = ["# rival A whole core, noiseless, pre/post-layout (kpex 2.5D), `make rival_a-resim` "
             "(blocks/rival_a/layout.py resim_main; benches/rival_a_core.tpl, 20 ps max step)",
             "corner,stage,f_fast,f_slow,i_avg,t_start,n_clk"]
    for (c, tag), x in res.items():
        lines.append(f"{spice.corner_name(c)},{tag},{x['f_fast']:.6g},{x['f_slow']:.6g},"
                     f"{x['i_avg']:.6g},{x['t_start']:.6g},{x['n_clk']}")
    RESIM_CSV.write_text("\n".join(lines) + "\n")
    print(RESIM_CSV.read_text())
    return RESIM_CSV


if __name__ == "__main__" and sys.argv[1:2] == ["resim"]:
    resim_main(tuple(sys.argv[2:]) or ("tt", "ss", "ff"))
