"""Own sg13_lv_nmos / sg13_lv_pmos primitives drawn as plain klayout.db boxes.

Geometry (nm, DBU 1 nm).  A device of ``ng`` fingers has ng+1 source/drain
columns at pitch ``sd + L``; column 0, 2, ... is the source, 1, 3, ... the drain.
Each contacted column gets a contact stack and a Metal1 strip (210 nm wide, so a
Via1 fits).  Devices narrower than a contact (W < 300 nm) get a "dog-bone": the
Activ is widened to 300 nm around each contact.  Implants (pSD, NWell) are
optional because a row template draws them once per row.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from . import tech as T

STRIP_W = 210                       # Metal1 S/D strip width (Via1 + 2*V1.c)
GAP = 660   # Activ-to-Activ (N to P) space in a row: gate pad + 2*M1.b + strip margins
M1_MIN_AREA = 90_000                # nm^2 x 1e-6 = 0.09 um^2 (M1.d)
DOGBONE = T.CNT + 2 * T.ACT_ENC_CNT  # 300 nm


class Draw:
    """Thin helper around a cell: boxes and labels by layer name."""

    def __init__(self, cell: kdb.Cell):
        self.cell = cell
        self.ly = cell.layout()

    def layer(self, name):
        ln, dt = T.LAYERS[name]
        return self.ly.layer(ln, dt)

    def box(self, name, x0, y0, x1, y1):
        x0, x1 = sorted((int(round(x0)), int(round(x1))))
        y0, y1 = sorted((int(round(y0)), int(round(y1))))
        self.cell.shapes(self.layer(name)).insert(kdb.Box(x0, y0, x1, y1))

    def cbox(self, name, x, y, w, h):
        self.box(name, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def pin(self, metal, text, x0, y0, x1, y1):
        """A pin: the shape on <metal>.pin and a label on <metal>.text."""
        self.box(metal + ".pin", x0, y0, x1, y1)
        t = kdb.Text(text, kdb.Trans(int((x0 + x1) / 2), int((y0 + y1) / 2)))
        self.cell.shapes(self.layer(metal + ".text")).insert(t)


def snap(v, g=5):
    return int(g * round(v / g))


def poly_contact(d: Draw, x, y, m1=True):
    """Gate contact: 300x300 GatPoly pad, one Cont, 300x300 Metal1 pad (M1.d)."""
    d.cbox("GatPoly", x, y, T.CNT + 2 * T.POLY_ENC_CNT, T.CNT + 2 * T.POLY_ENC_CNT)
    d.cbox("Cont", x, y, T.CNT, T.CNT)
    if m1:
        d.cbox("Metal1", x, y, T.M1_AREA_SIDE, T.M1_AREA_SIDE)


def via1(d: Draw, x, y, m1_pad=False, m2_pad=False):
    d.cbox("Via1", x, y, T.VIA1, T.VIA1)
    if m1_pad:
        d.cbox("Metal1", x, y, T.M1_AREA_SIDE, T.M1_AREA_SIDE)
    if m2_pad:
        d.cbox("Metal2", x, y, T.VIA1 + 2 * 50, T.M2_W)


@dataclass
class Mos:
    """Where a drawn device's parts are (nm); returned by `mos()`."""
    kind: str
    w: int
    l: int
    ng: int
    cols: list            # S/D column x centres
    gates: list           # gate x centres
    y0: int               # Activ bottom/top (channel)
    y1: int
    strips: dict = field(default_factory=dict)   # col index -> (y0, y1) of M1 strip
    act: tuple = ()       # Activ bounding box x0, y0, x1, y1

    @property
    def ym(self):
        return (self.y0 + self.y1) // 2


def sd_width(w):
    """Activ length between gates of a contacted column (nm)."""
    if w < DOGBONE:
        return T.CNT + 2 * (T.ACT_ENC_CNT + T.POLY_ACT)
    return T.CNT + 2 * T.CNT_POLY


def pitch(w, l):
    return sd_width(w) + l


def mos(d: Draw, kind: str, w: int, l: int, ng: int = 1, x0: int = 0, y0: int = 0,
        contacted=None, poly_ext=(T.POLY_ENDCAP, T.POLY_ENDCAP),
        implants: bool = False, sd: int | None = None) -> Mos:
    """Draw one device of total width w (ng fingers of w/ng, as the kit's
    sg13_lv_* models count it); column 0 centre at x0, Activ bottom edge at y0.

    contacted: column indices to contact (default all).  Metal1 strips stay
    inside the Activ: 210 nm wide, or 300x300 for one contact (M1.d).
    poly_ext: (bottom, top) GatPoly extension beyond the Activ; sd: override of
    the column length (to align fingers of two devices of different W).
    """
    assert kind in ("n", "p") and ng >= 1 and l >= 130 and w % (5 * ng) == 0
    w = w // ng
    assert w >= T.ACT_MIN_W
    sd = sd or sd_width(w)
    p = sd + l
    cols = [x0 + i * p for i in range(ng + 1)]
    gates = [x0 + i * p + p // 2 for i in range(ng)]
    contacted = set(range(ng + 1)) if contacted is None else set(contacted)
    y1 = y0 + w
    ym = y0 + w / 2
    ext = T.CNT // 2 + T.ACT_ENC_CNT
    ax0, ax1 = cols[0] - ext, cols[-1] + ext
    d.box("Activ", ax0, y0, ax1, y1)
    dog = w < DOGBONE
    if dog:
        for i in contacted:
            d.cbox("Activ", cols[i], ym, DOGBONE, DOGBONE)
    for g in gates:
        d.box("GatPoly", g - l / 2, y0 - poly_ext[0], g + l / 2, y1 + poly_ext[1])
    # contacts and Metal1 strips
    strips = {}
    span = DOGBONE - 2 * T.ACT_ENC_CNT if dog else w - 2 * T.ACT_ENC_CNT
    n = max(1, (span + T.CNT_SP) // (T.CNT + T.CNT_SP))
    stack = n * T.CNT + (n - 1) * T.CNT_SP
    for i in sorted(contacted):
        for k in range(n):
            cy = ym - stack / 2 + T.CNT / 2 + k * (T.CNT + T.CNT_SP)
            d.cbox("Cont", cols[i], cy, T.CNT, T.CNT)
        h = stack + 2 * T.M1_ENDCAP
        sw = STRIP_W if h * STRIP_W >= M1_MIN_AREA else T.M1_AREA_SIDE
        h = max(h, T.M1_AREA_SIDE)
        s0, s1 = snap(ym - h / 2), snap(ym + h / 2)
        d.box("Metal1", cols[i] - sw / 2, s0, cols[i] + sw / 2, s1)
        strips[i] = (s0, s1)
    ay0, ay1 = (min(y0, ym - DOGBONE / 2), max(y1, ym + DOGBONE / 2)) if dog else (y0, y1)
    if implants and kind == "p":
        d.box("pSD", ax0 - T.PSD_ENC_ACT, y0 - T.PSD_ENC_PGATE,
              ax1 + T.PSD_ENC_ACT, y1 + T.PSD_ENC_PGATE)
        d.box("NWell", ax0 - T.NW_ENC_PACT, ay0 - T.NW_ENC_PACT,
              ax1 + T.NW_ENC_PACT, ay1 + T.NW_ENC_PACT)
    return Mos(kind, w * ng, l, ng, cols, gates, y0, y1, strips, (ax0, ay0, ax1, ay1))


def tap(d: Draw, kind: str, x0, y0, x1, y1):
    """Substrate (kind 'n' device -> p+ tap) or well (kind 'p' -> n+ tap) tie:
    Activ box with a row of contacts along its long side and a Metal1 cover.
    The caller draws pSD (p+ tap) or NWell as the row needs."""
    d.box("Activ", x0, y0, x1, y1)
    horiz = (x1 - x0) >= (y1 - y0)
    L = (x1 - x0) if horiz else (y1 - y0)
    n = max(1, (L - 2 * T.ACT_ENC_CNT + T.CNT_SP) // (T.CNT + T.CNT_SP))
    stack = n * T.CNT + (n - 1) * T.CNT_SP
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    for k in range(n):
        off = -stack / 2 + T.CNT / 2 + k * (T.CNT + T.CNT_SP)
        d.cbox("Cont", cx + off if horiz else cx, cy if horiz else cy + off, T.CNT, T.CNT)
    if horiz:
        m1 = (cx - stack / 2 - T.M1_ENDCAP, y0, cx + stack / 2 + T.M1_ENDCAP, y1)
    else:
        m1 = (x0, cy - stack / 2 - T.M1_ENDCAP, x1, cy + stack / 2 + T.M1_ENDCAP)
    d.box("Metal1", *m1)
    return m1


def device_cell(layout: kdb.Layout, kind: str, w: int, l: int, ng: int, name=None):
    """A stand-alone test device with pins D G S B: sources to a Metal1 bar
    below, drains to a Metal2 bar across the Activ, gates to a poly bar above,
    and a body tie on the left."""
    name = name or f"{kind}mos_w{w}_l{l}_ng{ng}"
    d = Draw(layout.create_cell(name))
    m = mos(d, kind, w, l, ng, 0, 0, implants=True)
    drains = [i for i in range(1, ng + 1, 2)]
    # gate bar: pads above the Activ, Metal1 pads clear of the drain strips
    top = max(max(s[1] for s in m.strips.values()), m.act[3] - 20)
    gy = snap(max(top + T.M1_SP + 150, m.act[3] + T.PCNT_ACT + T.CNT / 2))
    for g in m.gates:
        d.box("GatPoly", g - l / 2, m.y1, g + l / 2, gy)
        poly_contact(d, g, gy)
    d.box("GatPoly", m.gates[0] - 150, gy - 150, m.gates[-1] + 150, gy + 150)
    d.box("Metal1", m.gates[0] - 150, gy - 150, m.gates[-1] + 150, gy + 150)
    d.pin("Metal1", "G", m.gates[0] - 150, gy - 150, m.gates[0] + 150, gy + 150)
    # source bar below
    bot = min(s[0] for s in m.strips.values())
    sy1 = bot - T.M1_SP
    sy0 = sy1 - 300
    d.box("Metal1", m.cols[0] - STRIP_W / 2, sy0, m.cols[-1] + STRIP_W / 2, sy1)
    for i in range(0, ng + 1, 2):
        d.box("Metal1", m.cols[i] - STRIP_W / 2, sy0, m.cols[i] + STRIP_W / 2, m.strips[i][1])
    d.pin("Metal1", "S", m.cols[0] - STRIP_W / 2, sy0, m.cols[0] + STRIP_W / 2, sy1)
    # drain bar (Metal2)
    vy = [snap((m.strips[i][0] + m.strips[i][1]) / 2) for i in drains]
    for i, y in zip(drains, vy):
        via1(d, m.cols[i], y)
    yb = min(vy)
    x0, x1 = m.cols[drains[0]] - 200, m.cols[drains[-1]] + 200
    d.box("Metal2", x0, yb - 200, x1, max(vy) + 200)
    d.pin("Metal2", "D", x0, yb - 200, x1, yb + 200)
    # body tie, left of the Activ
    tx1 = m.act[0] - T.ACT_SP
    tx0 = tx1 - 300
    ty0, ty1 = min(m.act[1], sy0), max(m.act[3], gy)
    tm1 = tap(d, kind, tx0, ty0, tx1, ty1)
    if kind == "n":
        d.box("pSD", tx0 - T.PSD_ENC_PTAP, ty0 - T.PSD_ENC_PTAP,
              tx1 + T.PSD_ENC_PTAP, ty1 + T.PSD_ENC_PTAP)
    else:
        d.box("NWell", tx0 - T.NW_ENC_NTAP, min(ty0 - T.NW_ENC_NTAP, m.act[1] - T.NW_ENC_PACT),
              m.act[2] + T.NW_ENC_PACT, max(ty1 + T.NW_ENC_NTAP, m.act[3] + T.NW_ENC_PACT))
    d.pin("Metal1", "B", tx0, tm1[1], tx1, tm1[1] + 300)
    return d.cell


def device_netlist(kind, w, l, ng, name=None):
    """Schematic (LVS) netlist of `device_cell`: one M-prefixed device."""
    name = name or f"{kind}mos_w{w}_l{l}_ng{ng}"
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    return (f".subckt {name} D G S B\n"
            f"M1 D G S B {model} w={w / 1000:g}u l={l / 1000:g}u ng={ng} m=1\n"
            f".ends {name}\n")


def new_layout() -> kdb.Layout:
    ly = kdb.Layout()
    ly.dbu = 0.001
    return ly


def write(cell: kdb.Cell, path) -> str:
    """Write `cell` and its subtree as the top of a GDS file; returns the path."""
    from pathlib import Path
    ly = new_layout()
    ly.create_cell(cell.name).copy_tree(cell)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return str(path)


def gate_count(cell: kdb.Cell) -> int:
    """Number of channels (GatPoly AND Activ islands) under `cell`."""
    ly = cell.layout()
    reg = lambda n: kdb.Region(cell.begin_shapes_rec(ly.layer(*T.LAYERS[n])))
    return (reg("GatPoly") & reg("Activ")).merged().count()
