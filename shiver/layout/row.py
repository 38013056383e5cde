"""Row template: cells of our own transistors between shared rails.

Cross-section of a row (y up, nm)::

    y = H    vdd rail (Metal1) over an n+ well tie; Metal2 track "top" above it
             PMOS devices (pSD, in the NWell that covers the upper half)
    y = yg   gate channel: one Metal1 track (gate pads, input wires),
             Metal2 output stubs and straps crossing it
             NMOS devices
    y = 0    vss rail (Metal1) over a p+ substrate tie; Metal2 track "bot"

Stages are placed left to right.  A stage's gates share one poly line from
NMOS to PMOS with a contact and 300x300 Metal1 pad in the gate channel.  An
output is a Metal2 strap joining the NMOS and PMOS drains (Via1 on the drain
strips) with a Metal2 stub along the channel to the next stage's pick-up
point, where a Via1 drops to a Metal1 wire that runs to that stage's gate pad.
Sources run on Metal1 straight into the rails.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from . import tech as T
from .mos import DOGBONE, GAP, STRIP_W, Draw, mos, poly_contact, sd_width, snap, via1

PAD = T.M1_AREA_SIDE          # 300 nm Metal1 / GatPoly pad
PICK = PAD + T.M1_SP          # gate pad centre to pick-up via centre (480 nm)
V1_M2 = T.VIA1 + 2 * 50       # Metal2 landing length along a track


def _pad(wf):
    return (DOGBONE - wf) / 2 if wf < DOGBONE else 0


@dataclass
class Stage:
    kind: str
    gates: list               # gate x centres (pads at y = yg)
    out: list = field(default_factory=list)   # x of output strap(s)
    x1: int = 0               # right edge of the stage's Activ


class Row:
    def __init__(self, d: Draw, wn: int, wp: int, l: int = 130, x: int = 0):
        """wn, wp: largest NMOS/PMOS finger widths in the row (nm); they fix
        the rail-to-rail height H.  x: left edge of the first Activ."""
        self.d, self.l = d, l
        self.wn, self.wp = wn, wp
        pn, pp = _pad(wn), _pad(wp)
        self.y0n = snap(480 + pn)             # pSD.j: p+ tie implant to NFET gate
        ntop = self.y0n + wn + pn
        self.yg = ntop + GAP // 2
        self.y0p = snap(ntop + GAP + pp)
        ptop = self.y0p + wp + pp
        self.H = snap(max(self.y0p + wp + T.PSD_ENC_PGATE + T.PSD_SP_NTAP, ptop + T.ACT_SP) + 150)
        self.x = x
        self.stages = []

    # --- devices -------------------------------------------------------------
    def _pair(self, wn, wp, ng, sd, ncontacted=None, dln=0):
        """dln: extra L (nm) of the NMOS (the planted missize faults set it in their
        patched copies, tests/faults/rival_*_missize.patch).  The PMOS columns grow by as much, so both keep
        one pitch and gate centre line; the NMOS's wider poly stops Gat.d short
        of the PMOS Activ (dog-bone included) and the PMOS poly runs down to it."""
        x0 = self.x + T.CNT // 2 + T.ACT_ENC_CNT
        if self.stages:   # room for the input pick-up between the gate pads
            x0 = max(x0, self.stages[-1].gates[-1] + 2 * PICK - (sd + dln + self.l) // 2)
        joint = self.y0p - (_pad(wp // ng) + T.POLY_ACT if dln else 0)   # NMOS poly runs up to here
        n = mos(self.d, "n", wn, self.l + dln, ng, x0, self.y0n, contacted=ncontacted,
                poly_ext=(T.POLY_ENDCAP, joint - self.y0n - wn // ng), sd=sd)
        p = mos(self.d, "p", wp, self.l, ng, x0, self.y0p, poly_ext=(self.y0p - joint, T.POLY_ENDCAP),
                sd=sd + dln)
        for g in n.gates:
            poly_contact(self.d, g, self.yg)
        return n, p

    def _rail(self, m, col, up):
        s0, s1 = m.strips[col]
        if up:
            self.d.box("Metal1", m.cols[col] - STRIP_W / 2, s0, m.cols[col] + STRIP_W / 2, self.H)
        else:
            self.d.box("Metal1", m.cols[col] - STRIP_W / 2, 0, m.cols[col] + STRIP_W / 2, s1)

    def _strap(self, x, y0, y1, w=T.M2_W):
        y0, y1 = sorted((y0, y1))
        self.d.box("Metal2", x - w / 2, y0 - V1_M2 / 2, x + w / 2, y1 + V1_M2 / 2)

    def _drain_via(self, m, col):
        y = snap(sum(m.strips[col]) / 2)
        via1(self.d, m.cols[col], y)
        return y

    def inverter(self, wn=None, wp=None, ng=1, l=None, dln=0) -> Stage:
        """Inverter of total widths wn/wp (nm) in ng fingers; drains on odd
        columns, sources on even ones.  dln: see _pair."""
        wn, wp = wn or self.wn * ng, wp or self.wp * ng
        assert wn // ng <= self.wn and wp // ng <= self.wp, "device taller than the row"
        lsave, self.l = self.l, l or self.l
        sd = max(sd_width(wn // ng), sd_width(wp // ng))
        n, p = self._pair(wn, wp, ng, sd, dln=dln)
        self.l = lsave
        for c in range(0, ng + 1, 2):
            self._rail(n, c, up=False)
            self._rail(p, c, up=True)
        outs = []
        for c in range(1, ng + 1, 2):
            self._strap(n.cols[c], self._drain_via(n, c), self._drain_via(p, c))
            outs.append(n.cols[c])
        if ng > 1:   # join gate pads on Metal1 and drains on Metal2 along the channel
            self.d.box("Metal1", n.gates[0] - PAD / 2, self.yg - PAD / 2, n.gates[-1] + PAD / 2, self.yg + PAD / 2)
            self._strap_h(outs[0] - T.M2_W / 2, outs[-1] + T.M2_W / 2, self.yg)
        return self._add(Stage("inv", n.gates, outs, n.act[2]))

    def nand2(self, wn=None, wp=None) -> Stage:
        """NAND2 with devices of width wn / wp each: series NMOS (vss - A - B -
        out), parallel PMOS.  Input A (left
        gate) takes the usual Metal1 input from the left; input B (right gate)
        leaves by a Via1 and a Metal2 drop to the bottom track (`pin_b`).  The
        gate pitch is widened so that drop clears the output strap."""
        wn, wp = wn or self.wn, wp or self.wp
        sd = 2 * (T.M2_W + T.M2_SP) - self.l     # B's Metal2 drop clears the output strap
        n, p = self._pair(2 * wn, 2 * wp, 2, max(sd, sd_width(wn), sd_width(wp)), ncontacted=(0, 2))
        self._rail(n, 0, up=False)
        self._rail(p, 0, up=True)
        self._rail(p, 2, up=True)
        yp = self._drain_via(p, 1)
        yn = self._drain_via(n, 2)
        self._strap_h(n.cols[1] - V1_M2 / 2, n.cols[2] + T.M2_W / 2, yp)  # PMOS drain -> column 2
        self._strap(n.cols[2], yn, yp)
        gb = n.gates[1]
        via1(self.d, gb, self.yg)
        self._strap(gb, self.yg, 0)                      # down to the bottom track
        return self._add(Stage("nand2", n.gates, [n.cols[2]], n.act[2]))

    def _strap_h(self, x0, x1, y, w=T.M2_W):
        """Metal2 along y between the given outer x edges."""
        self.d.box("Metal2", x0, y - w / 2, x1, y + w / 2)

    def _add(self, st):
        self.stages.append(st)
        self.x = st.x1 + T.ACT_SP
        return st

    # --- wiring ----------------------------------------------------------------
    def pickup(self, st: Stage):
        """x of the pick-up via feeding the first gate of `st`."""
        return st.gates[0] - PICK

    def input_wire(self, st: Stage, x_from):
        """Metal1 from a Via1 at x_from to the first gate pad of st."""
        via1(self.d, x_from, self.yg)
        self.d.box("Metal1", x_from - PAD / 2, self.yg - PAD / 2,
                   st.gates[0] + PAD / 2, self.yg + PAD / 2)

    def connect(self, a: Stage, b: Stage):
        """Output of a -> first input of b (b to the right of a)."""
        xp = self.pickup(b)
        self._strap_h(a.out[-1] - T.M2_W / 2, xp + V1_M2 / 2, self.yg)
        self.input_wire(b, xp)

    def track(self, which):
        return self.H if which == "top" else 0

    # --- rails, ties, wells -----------------------------------------------------
    def finish(self, x0=None, x1=None):
        """Rails, ties and implants over [x0, x1] (default: the drawn extent)."""
        bb = self.d.cell.bbox()
        x0 = snap(bb.left - 150) if x0 is None else x0
        x1 = snap(bb.right + 150) if x1 is None else x1
        d, H = self.d, self.H
        for y in (0, H):
            d.box("Activ", x0, y - 150, x1, y + 150)
            d.box("Metal1", x0, y - 150, x1, y + 150)
            n = (x1 - x0 - 2 * T.ACT_ENC_CNT + T.CNT_SP) // (T.CNT + T.CNT_SP)
            stack = n * T.CNT + (n - 1) * T.CNT_SP
            for k in range(n):
                d.cbox("Cont", (x0 + x1) / 2 - stack / 2 + T.CNT / 2 + k * (T.CNT + T.CNT_SP),
                       y, T.CNT, T.CNT)
        d.box("pSD", x0 - T.PSD_ENC_PTAP, -150 - T.PSD_ENC_PTAP, x1 + T.PSD_ENC_PTAP, 150 + T.PSD_ENC_PTAP)
        d.box("pSD", x0 - T.PSD_ENC_PTAP, self.y0p - T.PSD_ENC_PGATE,
              x1 + T.PSD_ENC_PTAP, self.y0p + self.wp + T.PSD_ENC_PGATE)
        d.box("NWell", x0 - T.NW_ENC_NTAP, self.yg, x1 + T.NW_ENC_NTAP, H + 150 + T.NW_ENC_NTAP)
        self.x0, self.x1 = x0, x1
        return x0, x1
