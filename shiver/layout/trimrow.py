"""Parts of an own-device stdcell row (`stdrow.StdRow`) for a ring stage with source
headers (a drift trim) and an in-line tap.

`headers(r, groups, x)`: PMOS header devices (L and W per device; each device split
into fingers of at most `WF_MAX`) on one Activ island whose columns alternate VDD and
the header node vh, the rightmost column vh; the VDD columns run up to the rail, the
vh columns are joined on Metal2 (via1 on each) and the rightmost one is the node the
stage's PMOS source takes (`link_source`).  Gates run down through the gate channel to
pads in the NMOS zone (no NMOS under the headers): each device's pads joined by one
Metal1 bar; a device gated by VSS drops its bar to the VSS rail on Metal1.

`stage(r, wn, wp, ...)`: an inverter like `Row.inverter` whose PMOS source is left off the
rail (its header feeds it).  `tap(r, ...)`: an inverter whose drains are joined on Metal1
(no Metal2 strap crossing the gate channel), so a ring node's Metal2 on the channel can
pass over it to the next stage; its output leaves on Metal1 along the channel.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from . import tech as T
from .mos import STRIP_W, Draw, poly_contact, snap, via1
from .row import PAD, Stage
from .stdrow import PSD_Y1, Y0P_MIN, StdRow

WF_MAX = PSD_Y1 - T.PSD_ENC_PGATE - Y0P_MIN      # 1240 nm: widest PMOS finger of the row
SD = T.CNT + 2 * T.CNT_POLY                       # 380 nm contacted column
Y_PAD = 1100                                      # header gate pads (NMOS zone)


def fingers(w, wmax=WF_MAX):
    """Finger widths (nm, 5 nm grid, as equal as can be) summing to w."""
    n = -(-w // wmax)
    base = (w // n) // 5 * 5
    out = [base] * n
    k = 0
    while sum(out) < w:
        out[k % n] += 5
        k += 1
    return out


@dataclass
class Headers:
    gates: list = field(default_factory=list)     # [(device index, x)]
    bars: dict = field(default_factory=dict)      # device index -> (x0, x1) of its pad bar (y Y_PAD)
    vh: int = 0                                   # x of the rightmost (vh) column
    vh_strip: tuple = (0, 0)                      # its Metal1 strip (y0, y1)
    ylink: int = 0
    x1: int = 0                                   # right edge of the Activ


def headers(r: StdRow, devs, vss_gated, x=None) -> Headers:
    """devs: [(w, l)] per device (fingers side by side, device by device); vss_gated:
    indices whose gate is VSS.  Drawn from r.x (or x); advances r.x."""
    d = r.d
    fl = [(k, wf, l) for k, (w, l) in enumerate(devs) for wf in fingers(w)]
    l0 = max(l for _, _, l in fl)
    pitch = SD + l0
    F = len(fl)
    x0 = (r.x if x is None else x) + T.CNT // 2 + T.ACT_ENC_CNT
    cols = [x0 + c * pitch for c in range(F + 1)]
    y0 = Y0P_MIN
    ext = T.CNT // 2 + T.ACT_ENC_CNT
    vh_even = F % 2 == 0              # rightmost column (index F) is vh
    h = Headers()
    inner = pitch // 2 - l0 // 2 - T.POLY_ACT        # a wider finger's Activ stops Gat.d short of the next gate
    for c, (k, wf, l) in enumerate(fl):
        xa = cols[c] - (ext if c == 0 or fl[c - 1][1] >= wf else inner)
        xb = cols[c + 1] + (ext if c == F - 1 or fl[c + 1][1] >= wf else inner)
        d.box("Activ", xa, y0, xb, y0 + wf)
        g = (cols[c] + cols[c + 1]) // 2
        d.box("GatPoly", g - l / 2, Y_PAD, g + l / 2, y0 + wf + T.POLY_ENDCAP)
        poly_contact(d, g, Y_PAD)
        h.gates.append((k, g))
        b = h.bars.get(k)
        h.bars[k] = (min(b[0], g) if b else g, max(b[1], g) if b else g)
    # contacts and strips per column, over the narrower neighbouring finger
    vh_x = []
    for c, x in enumerate(cols):
        ws = [fl[i][1] for i in (c - 1, c) if 0 <= i < F]
        w = min(ws)
        n = max(1, (w - 2 * T.ACT_ENC_CNT + T.CNT_SP) // (T.CNT + T.CNT_SP))
        stack = n * T.CNT + (n - 1) * T.CNT_SP
        ym = snap(y0 + w / 2)
        for i in range(n):
            d.cbox("Cont", x, ym - stack / 2 + T.CNT / 2 + i * (T.CNT + T.CNT_SP), T.CNT, T.CNT)
        s0, s1 = snap(ym - stack / 2 - T.M1_ENDCAP), snap(ym + stack / 2 + T.M1_ENDCAP)
        is_vh = (c % 2 == 0) == vh_even
        if is_vh:
            s1 = max(s1, s0 + 430)
            d.box("Metal1", x - STRIP_W / 2, s0, x + STRIP_W / 2, s1)
            vh_x.append((x, snap((s0 + s1) / 2)))
            h.vh_strip = (s0, s1)
        else:
            d.box("Metal1", x - STRIP_W / 2, s0, x + STRIP_W / 2, r.H)
    if len(vh_x) > 1:                 # vh columns joined on Metal2 at one height
        yv = min(y for _, y in vh_x)
        for x, _ in vh_x:
            via1(d, x, yv)
        d.box("Metal2", vh_x[0][0] - 145, yv - 100, vh_x[-1][0] + 145, yv + 100)
    h.ylink = min(y for _, y in vh_x)
    for k, (a, b) in h.bars.items():
        d.box("Metal1", a - PAD / 2, Y_PAD - PAD / 2, b + PAD / 2, Y_PAD + PAD / 2)
        if k in vss_gated:
            d.box("Metal1", a - PAD / 2, 0, a - PAD / 2 + 200, Y_PAD)
    h.vh = cols[-1]
    h.x1 = cols[-1] + ext
    r.x = h.x1 + T.ACT_SP
    return h


def stage(r: StdRow, wn, wp, l=None, dln=0) -> Stage:
    """Inverter (one finger) with its PMOS source column not railed: drains strapped
    on Metal2 as `Row.inverter`; returns the Stage with .psrc (x, y) of the PMOS
    source strip."""
    from .mos import sd_width
    lsave, r.l = r.l, l or r.l
    sd = max(sd_width(wn), sd_width(wp))
    n, p = r._pair(wn, wp, 1, sd, dln=dln)
    r.l = lsave
    r._rail(n, 0, up=False)
    r._strap(n.cols[1], r._drain_via(n, 1), r._drain_via(p, 1))
    st = r._add(Stage("inv", n.gates, [n.cols[1]], n.act[2]))
    st.psrc = (p.cols[0], p.strips[0])
    return st


def link_source(r: StdRow, h: Headers, st: Stage):
    """Metal1 bar from the headers' vh column to the stage's PMOS source strip."""
    x, (s0, s1) = st.psrc
    ya = max(h.vh_strip[0], s0)
    assert ya + 210 <= min(h.vh_strip[1], s1), "header and stage strips do not overlap"
    r.d.box("Metal1", h.vh - STRIP_W / 2, ya, x, ya + 210)


def tap(r: StdRow, wn, wp, l) -> Stage:
    """Inverter with drains joined on Metal1 at the drain column (no strap); the
    column sits clear of the gate pad (pad + M1.b + half strip).  .out = [x of the
    drain column]; its Metal1 crosses the gate channel, where the caller takes it."""
    gap = PAD // 2 + T.M1_SP + STRIP_W // 2
    sd = 2 * gap - l
    lsave, r.l = r.l, l
    n, p = r._pair(wn, wp, 1, sd)
    r.l = lsave
    r._rail(n, 0, up=False)
    r._rail(p, 0, up=True)
    x = n.cols[1]
    r.d.box("Metal1", x - STRIP_W / 2, n.strips[1][0], x + STRIP_W / 2, p.strips[1][1])
    return r._add(Stage("tap", n.gates, [x], n.act[2]))


def hb_escape(d: Draw, h: Headers, k, y_to):
    """Via1 on device k's pad bar and a Metal2 from it to y_to; returns its x."""
    a, b = h.bars[k]
    x = snap((a + b) / 2)
    via1(d, x, Y_PAD)
    d.box("Metal2", x - 100, min(Y_PAD - 145, y_to), x + 100, max(Y_PAD + 145, y_to))
    return x
