"""Rows of our own transistors that share rails with the kit's sg13g2_stdcell
rows (3.78 um pitch), kit standard cells placed by reference, and a two-layer
channel router.

`StdRow` is the row template of row.py with the stdcell cross-section (nm)::

    y = 3780  VDD rail: Metal1 +-220 over an n+ tie (Activ +-150), as the kit cells
              NWell 1750 .. 4170 and pSD 1760 .. 3600, as the kit cells
    y >= 2060 PMOS (NW.c from the well edge); top + pSD.i <= 3600
    y = yg    gate channel (gate pads, Metal2 stubs)
    y <= 1440 NMOS top (NW.d); bottom >= 480 (pSD.j from the tie implant)
    y = 0     VSS rail: Metal1 +-220 over a p+ tie (pSD +-180)

so an own segment abuts a kit cell in the same row and rows mirror about
shared rails.  Metal2 tracks: `bot` (y = 200, under the NMOS drain vias) and
`T1..T3` above the PMOS drain vias.

`stdcell()` copies a cell from the kit's GDS (read at build time, never a
committed copy) into the layout and returns its pin boxes.
`Channel` routes nets between two rows: Metal1 horizontal tracks (left-edge
packing), Metal2 verticals from each pin's Via1.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from .. import paths
from . import tech as T
from .mos import DOGBONE, STRIP_W, Draw, mos, poly_contact, sd_width, snap, via1
from .row import PAD, V1_M2, Row, Stage, _pad

H = 3780
RAIL_HW = 220
NW_Y0, NW_OVER = 1750, 390        # NWell bottom; NWell above the VDD rail centre
NW_X = 240                        # NWell beyond the cell edge (as the kit cells)
PSD_Y0, PSD_Y1, PSD_X = 1760, 3600, 70
Y0P_MIN = NW_Y0 + T.NW_ENC_PACT   # 2060
YN_TOP = NW_Y0 - T.NW_SP_NACT     # 1440
BOT_TRACK = 200
M2_PITCH = T.M2_W + T.M2_SP       # 410
STD_GDS = paths.KIT / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
STD_CDL = paths.KIT / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"


class StdRow(Row):
    """Row template with the stdcell cross-section (see module doc).
    wn/wp: largest finger widths; wn_min/wp_min: smallest (dog-bone pads)."""

    def __init__(self, d: Draw, wn, wp, l=130, x=0, wn_min=None, wp_min=None,
                 y0n=600, yg=1650):
        super().__init__(d, wn, wp, l, x)
        self.H = H
        self.y0n, self.yg = y0n, yg
        self.y0p = Y0P_MIN + _pad(wp_min or wp)
        ntop = max(y0n + wn, y0n + (wn_min or wn) / 2 + DOGBONE / 2)
        assert ntop <= YN_TOP, "NMOS too wide for the stdcell row"
        assert Y0P_MIN + _pad(wp) + wp + T.PSD_ENC_PGATE <= PSD_Y1, "PMOS too wide for the stdcell row"
        self.tracks = {}

    def t_track(self, wp_under, k=1):
        """y of Metal2 track Tk above PMOS drain straps of finger width wp_under
        (Tk = T1 + (k-1)*500: a corner's via landing clears the next track)."""
        y = self.ydrain("p", wp_under) + V1_M2 / 2 + T.M2_SP + T.M2_W / 2
        return -(-int(y) // 10) * 10 + 10 + (k - 1) * 500

    def space(self, nm):
        """Leave nm more room before the next stage (a pick-up fed by a track
        must clear the previous stage's output strap)."""
        self.x += nm

    def vwire(self, x, y0, y1):
        """Metal2 vertical (via landings included at both ends)."""
        self._strap(x, y0, y1)

    def hwire(self, x0, x1, y):
        self._strap_h(min(x0, x1) - T.M2_W / 2, max(x0, x1) + T.M2_W / 2, y)

    def nor2(self, wn, wp) -> Stage:
        """NOR2, devices wn / wp each.  NMOS in parallel: drains on the outer
        columns 0 and 2 (joined by a Metal1 link above the NMOS), shared source
        in the middle; PMOS in series: VDD - A - (internal) - B - out.  Input A
        (left gate) takes the usual Metal1 pick-up; input B (right gate) has a
        Via1 on its pad for a Metal2 drop (`nor2_b`).  Output strap on column 2."""
        sd = max(2 * M2_PITCH - self.l, sd_width(wn), sd_width(wp))
        x0 = self.x + T.CNT // 2 + T.ACT_ENC_CNT
        if self.stages:
            x0 = max(x0, self.stages[-1].gates[-1] + 2 * (PAD + T.M1_SP) - (sd + self.l) // 2)
        yp = Y0P_MIN if wp >= DOGBONE else self.y0p     # wide PMOS: as low as NW.c allows
        top = yp - self.y0n - wn
        n = mos(self.d, "n", 2 * wn, self.l, 2, x0, self.y0n, poly_ext=(T.POLY_ENDCAP, top), sd=sd)
        p = mos(self.d, "p", 2 * wp, self.l, 2, x0, yp, contacted=(0, 2),
                poly_ext=(0, T.POLY_ENDCAP), sd=sd)
        for g in n.gates:
            poly_contact(self.d, g, self.yg)
        self._rail(n, 1, up=False)
        self._rail(p, 0, up=True)
        # Metal1 link of the two NMOS drains, above the NMOS strips
        ly0 = max(n.strips[1][1], n.y1) + T.M1_SP
        ly1 = ly0 + STRIP_W
        assert ly1 + T.M1_SP <= self.yg - PAD / 2, "no room for the NOR2 drain link"
        for c in (0, 2):
            self.d.box("Metal1", n.cols[c] - STRIP_W / 2, n.strips[c][0], n.cols[c] + STRIP_W / 2, ly1)
        self.d.box("Metal1", n.cols[0] - STRIP_W / 2, ly0, n.cols[2] + STRIP_W / 2, ly1)
        self._strap(n.cols[2], self._drain_via(n, 2), self._drain_via(p, 2))
        via1(self.d, n.gates[1], self.yg)
        return self._add(Stage("nor2", n.gates, [n.cols[2]], n.act[2]))

    def ydrain(self, kind, w):
        """y of the drain Via1 of a device of finger width w (nm)."""
        return snap((self.y0n if kind == "n" else self.y0p) + w / 2)

    def finish(self, x0, x1, contacts=("vss", "vdd")):
        """Rails, ties and implants over [x0, x1] with the kit cells' geometry.
        contacts: the ties contacted now (`tie_contacts`); one left out (the VDD
        tie a mirrored row shares, when that row is placed later) gets
        `tie_contacts(rail, shared=...)` once the other row's span is known."""
        d = self.d
        for y in (0, H):
            d.box("Activ", x0, y - 150, x1, y + 150)
            d.box("Metal1", x0, y - RAIL_HW, x1, y + RAIL_HW)
        d.box("pSD", x0 - PSD_X, -180, x1 + PSD_X, 180)
        d.box("pSD", x0 - PSD_X, PSD_Y0, x1 + PSD_X, PSD_Y1)
        d.box("NWell", x0 - NW_X, NW_Y0, x1 + NW_X, H + NW_OVER)
        self.x0, self.x1 = x0, x1
        for rail in contacts:
            self.tie_contacts(rail)
        return x0, x1

    def tie_contacts(self, rail, shared=()):
        """Contacts along the tie of `rail` ("vss" at y = 0, "vdd" at y = H) over
        [x0, x1] on a 520 nm pitch (sparse, clear of the kit cells' ties), 200 nm
        in from each end of every stretch not in `shared`: the x spans (cell
        coordinates) over which a mirrored row's cells contact this shared tie.
        Every point of the tie is then within 6 um of a contact (the kit's LU.d /
        LU.d1; `signoff.tie_runs` measures it); next to a shared span our
        contacts keep 200 nm clear of its edge, the kit cells' 80 nm in from
        theirs: 280 nm >= Cnt.b."""
        y = {"vss": 0, "vdd": H}[rail]
        pitch = T.CNT + 2 * T.CNT_SP           # 520
        free, a = [], self.x0
        for s0, s1 in sorted(shared):
            free.append((a, min(s0, self.x1)))
            a = max(a, s1)
        free.append((a, self.x1))
        for a, b in free:
            for x in range(a + 200 + T.CNT // 2, b - 200 - T.CNT // 2 + 1, pitch):
                self.d.cbox("Cont", x, y, T.CNT, T.CNT)


# --- kit standard cells by reference ------------------------------------------
_KIT = {}


def kit_layout() -> kdb.Layout:
    if "ly" not in _KIT:
        ly = kdb.Layout()
        ly.read(str(STD_GDS))
        _KIT["ly"] = ly
    return _KIT["ly"]


def stdcell(layout: kdb.Layout, name: str) -> kdb.Cell:
    """The kit cell `name` copied (shapes only, from the kit GDS read now) into
    `layout` once; returns it."""
    c = layout.cell(name)
    if c is None:
        src = kit_layout().cell(name)
        if src is None:
            raise KeyError(name)
        c = layout.create_cell(name)
        c.copy_tree(src)
    return c


def pins(cell: kdb.Cell) -> dict:
    """{pin name: Box (nm)} of a kit cell: Metal1.pin boxes under Metal1.text labels."""
    ly = cell.layout()
    pl = ly.find_layer(*T.LAYERS["Metal1.pin"])
    tl = ly.find_layer(*T.LAYERS["Metal1.text"])
    boxes = [s.box for s in cell.shapes(pl).each() if s.is_box()]
    out = {}
    for s in cell.shapes(tl).each():
        if not s.is_text():
            continue
        p = kdb.Point(s.text.x, s.text.y)
        for b in boxes:
            if b.contains(p):
                out[s.text.string] = b
    return out


def cdl_subckts(names) -> str:
    """The kit CDL's .SUBCKT blocks of `names` (for the LVS netlist)."""
    text = STD_CDL.read_text()
    out = []
    for n in names:
        i = text.upper().index(f".SUBCKT {n.upper()} ")
        j = text.upper().index(".ENDS", i)
        out.append(text[i:text.index("\n", j) + 1])
    return "\n".join(out)


# --- two-layer channel ---------------------------------------------------------
M1_TRACK_W = 240
M1_TRACK_PITCH = M1_TRACK_W + 220     # M1.e: 0.22 next to wide lines (rails)


@dataclass
class Channel:
    """Nets between y0 (top of the rail below) and the rail above.  Each net
    has terminals (x, y_pin, via): a Metal2 vertical at x from y_pin to the
    net's Metal1 track (a Via1 at y_pin if `via`), or (x, None, False) for a
    point on the track only (a pin at the block edge)."""
    y0: int
    nets: dict = field(default_factory=dict)

    def add(self, net, x, y_pin=None, via=True):
        self.nets.setdefault(net, []).append((snap(x), y_pin, via))

    def assign(self):
        """Left-edge track assignment; returns {net: track index}."""
        spans = sorted((min(t[0] for t in ts), max(t[0] for t in ts), n)
                       for n, ts in self.nets.items())
        ends, trk = [], {}
        for x0, x1, n in spans:
            for k, e in enumerate(ends):
                if e + M1_TRACK_W + 220 + 200 < x0:
                    ends[k] = x1
                    trk[n] = k
                    break
            else:
                trk[n] = len(ends)
                ends.append(x1)
        self.trk = trk
        self.ntracks = len(ends)
        return trk

    def track_y(self, k):
        return self.y0 + RAIL_HW + 260 + M1_TRACK_W // 2 + k * M1_TRACK_PITCH

    @property
    def height(self):
        """Rail centre to rail centre."""
        return self.track_y(self.ntracks - 1) + M1_TRACK_W // 2 + 260 + RAIL_HW - self.y0

    def verticals(self):
        """[(x, y0, y1, net)] of the Metal2 verticals (via landings included)."""
        out = []
        for n, ts in self.nets.items():
            y = self.track_y(self.trk[n])
            for x, yp, v in ts:
                if yp is None:
                    continue
                ya, yb = sorted((y, yp))
                if yb - ya < 500:          # M2.d: area
                    yb = ya + 500 if yp < y else yb
                    ya = yb - 500 if yp > y else ya
                out.append((x, ya - 145, yb + 145, n))
        return out

    def collisions(self):
        v = self.verticals()
        return [(na, xa, nb, xb) for i, (xa, a0, a1, na) in enumerate(v) for xb, b0, b1, nb in v[i + 1:]
                if na != nb and abs(xa - xb) < M2_PITCH and a0 < b1 + T.M2_SP and b0 < a1 + T.M2_SP]

    def draw(self, d: Draw):
        bad = self.collisions()
        if bad:
            raise ValueError(f"channel: Metal2 verticals collide: {bad}")
        for n, ts in self.nets.items():
            y = self.track_y(self.trk[n])
            xs = [t[0] for t in ts]
            x0, x1 = min(xs), max(xs)
            if x1 - x0 < 400:
                x1 = x0 + 400
            d.box("Metal1", x0 - 145, y - M1_TRACK_W / 2, x1 + 145, y + M1_TRACK_W / 2)
            for x, yp, v in ts:
                if yp is not None:
                    via1(d, x, y)
                    if v:
                        via1(d, x, yp)
        for x, y0, y1, n in self.verticals():
            d.box("Metal2", x - T.M2_W / 2, y0, x + T.M2_W / 2, y1)


# --- shared by every core's layout.py: placement, LVS netlist, sign-off CLI -----
def place(top, cell, x, y, mirror=False):
    """Place `cell` in `top` at (x, y), mirrored about the x axis if asked."""
    t = kdb.Trans(kdb.Trans.M0, x, y) if mirror else kdb.Trans(x, y)
    top.insert(kdb.CellInstArray(cell.cell_index(), t))
    return t


def lvs_netlist(sch, top: str, out, stdcells=()) -> "Path":
    """xschem LVS netlist (M-prefixed) of schematic `sch` (top subckt `top`),
    plus the kit CDL's subckts of the stdcells it uses, in folder `out`."""
    import os
    import subprocess
    from pathlib import Path
    sch, out = Path(sch).resolve(), Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    net = out / f"{top}_lvs_sch.spice"
    rc = paths.KIT / "libs.tech" / "xschem" / "xschemrc"
    env = dict(os.environ, PDK_ROOT=str(paths.PDK_ROOT), PDK=paths.PDK)
    p = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl",
                        "set top_subckt 1; set lvs_netlist 1", "-o", str(out), "-N", net.name,
                        str(sch)], cwd=sch.parent, env=env, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    text = net.read_text() if net.exists() else ""
    if "IS MISSING" in text or f".subckt {top}" not in text:
        raise RuntimeError(f"xschem LVS netlist failed:\n{p.stdout}\n{p.stderr}\n{text[:2000]}")
    full = out / f"{top}_lvs.spice"
    full.write_text(text + ("\n* kit stdcells (from the kit CDL at build time)\n"
                            + cdl_subckts(stdcells) if stdcells else "") + "\n.end\n")
    return full


def signoff_main(top: str, build, lvs_netlist_fn, out_root, argv=None) -> int:
    """Command line shared by the cores' layout.py: build, then kit DRC and/or LVS;
    exit 1 on any error."""
    import argparse
    from pathlib import Path
    from .. import signoff
    ap = argparse.ArgumentParser()
    ap.add_argument("steps", nargs="*", help="drc, lvs")
    ap.add_argument("--out", default=None)
    a = ap.parse_args(argv)
    out = Path(a.out).resolve() if a.out else Path(out_root) / "core"
    b = build(out)
    print(f"{b['gds']}  {b['width']:.2f} x {b['height']:.2f} um = {b['area_um2']:.1f} um^2, "
          f"{b['tracks']} channel tracks")
    bad = 0
    if "drc" in a.steps:
        errs = signoff.drc(b["gds"], top, out / "drc", mp=2)
        print(f"DRC: {sum(errs.values())} errors {dict(errs)}")
        bad += sum(errs.values()) > 0
    if "lvs" in a.steps:
        r = signoff.lvs(b["gds"], lvs_netlist_fn(out), top, out / "lvs")
        print(f"LVS: {'MATCH' if r.match else 'MISMATCH'}  devices {len(r.layout_devices)}  "
              f"dev {r.device_mismatches[:5]} nets {r.net_mismatches[:8]} pins {r.pin_mismatches} "
              f"unmatched {r.unmatched_devices[:8]}")
        bad += not r.match
    return 1 if bad else 0
