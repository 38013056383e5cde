"""Hand capacitance model of the IHP SG13G2 interconnect (issue 29: which extractor is right).

Three sources held side by side for Metal1..Metal4 (and GatPoly):

- the kit's layer table, the ITF `libs.tech/parasitics/itf/sg13g2_typ.itf` (`read_itf`,
  `Stack`): heights of each conductor above the ground plane and the dielectric bands;
- the hand model on that stack: series parallel plates for area capacitance, Sakurai &
  Tamaru's closed forms ("Simple formulas for two- and three-dimensional capacitances",
  IEEE Trans. Electron Devices, 1983) for a line over a ground plane and for the coupling
  of neighbouring lines, the parallel plate eps*t/s as the lower bound of sidewall
  coupling, and (where the closed forms leave their range) the 2-D field solution of
  `shiver.cap2d` on the layered stack (`hand_coeffs`);
- the two tools' own coefficients: Magic's kit tech file (extract section, nominal
  variant, `magic_coeffs`) and klayout-pex's ihp-sg13g2 tech JSON (`kpex_coeffs`), both
  generated from the same table, and how each tool turns a sidewall coefficient (c, offset)
  into coupling per um of parallel run at spacing s (`tool_couple`).

Units: um, aF/um^2 (area), aF/um (perimeter, per-um coupling).  Run
`python -m shiver.hand_cap` for the coefficient table of the report.
"""
from __future__ import annotations

import json
import os
import re
from pathlib import Path

from shiver import cap2d, paths

EPS0 = cap2d.EPS0
LAYERS = ("GatPoly", "Metal1", "Metal2", "Metal3", "Metal4")
MAGIC_TYPES = {"allpoly": "GatPoly", "allm1": "Metal1", "allm2": "Metal2", "allm3": "Metal3",
               "allm4": "Metal4", "allm5": "Metal5", "pwell": "sub", "nwell": "sub",
               "alldifflvnonfet": "Activ"}
KPEX_NAMES = {"PWell": "sub", "NWell": "sub", "Activ": "Activ"}
# router tracks of shiver.layout.route / blocks/rival_c_block: wire 200 nm on a 480 nm column
# pitch (Metal2/Metal4) and a 420 nm row pitch (Metal3); the kit's minimum spacings (ITF SMIN)
TRACK_SPACING = {"Metal2": 0.28, "Metal3": 0.22, "Metal4": 0.28}


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FileNotFoundError("PDK_ROOT is not set: no kit to read")
    return Path(root)


def itf_path() -> Path:
    return pdk_root() / "ihp-sg13g2" / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"


def magic_tech_path() -> Path:
    return pdk_root() / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"


# ------------------------------------------------------------------ the ITF
def read_itf(path=None) -> list:
    """[(kind, name, {key: value})] in the file's order (top of the stack first); kind is
    DIELECTRIC or CONDUCTOR.  A missing file raises FileNotFoundError, a file without a
    conductor ValueError."""
    path = Path(path) if path else itf_path()
    text = path.read_text()
    out = []
    for m in re.finditer(r"^\s*(DIELECTRIC|CONDUCTOR)\s+(\w+)\s*\{([^}]*)\}", text, re.M):
        kv = {k.upper(): v for k, v in re.findall(r"(\w+)\s*=\s*([^\s}]+)", m.group(3))}
        vals = {}
        for k, v in kv.items():
            try:
                vals[k] = float(v)
            except ValueError:
                vals[k] = v
        out.append((m.group(1), m.group(2), vals))
    if not any(k == "CONDUCTOR" for k, _, _ in out):
        raise ValueError(f"{path}: no CONDUCTOR layer")
    return out


class Stack:
    """The ITF stack bottom up: dielectrics stack their thicknesses; a conductor sits on the
    dielectric listed below it and is embedded in the ones above (the ITF convention).
    ground="sti": the ground plane is the top of the lowest dielectric (Trench), the plane
    both tools' tables use (their Metal2 area cap 18.18 aF/um^2 = 4.1 eps0 / 2.00 um);
    ground="deep": at its bottom, the Trench (ER 8.85) in series."""

    def __init__(self, itf=None, ground="sti"):
        layers = itf if isinstance(itf, list) else read_itf(itf)
        if ground not in ("sti", "deep"):
            raise ValueError(f"ground {ground!r}: sti or deep")
        z, self.cond, bands, self.notes = 0.0, {}, [], []
        seen = set()
        for kind, name, v in reversed(layers):
            if kind == "DIELECTRIC":
                if name in seen:
                    self.notes.append(f"dielectric {name} listed twice (kept as listed)")
                seen.add(name)
                bands.append((name, z, z + v["THICKNESS"], v["ER"]))
                z += v["THICKNESS"]
            else:
                self.cond[name] = (z, z + v["THICKNESS"])
        z0 = bands[0][2] if ground == "sti" else 0.0
        if ground == "sti":
            bands = bands[1:]
        self.bands = [(n, a - z0, b - z0, er) for n, a, b, er in bands]
        self.cond = {n: (a - z0, b - z0) for n, (a, b) in self.cond.items()}

    def z(self, layer) -> tuple:
        """(bottom, top) of a conductor above the ground plane, um; unknown raises KeyError."""
        if layer not in self.cond:
            raise KeyError(f"layer {layer!r} not in the ITF stack ({sorted(self.cond)})")
        return self.cond[layer]

    def t(self, layer) -> float:
        a, b = self.z(layer)
        return b - a

    def cap2d_bands(self) -> list:
        """[(z_top, er)] from the ground up, for shiver.cap2d."""
        return [(b, er) for _, a, b, er in self.bands]

    def er_between(self, z0, z1) -> float:
        """Effective (series) relative permittivity of the bands between heights z0 < z1."""
        return (z1 - z0) / self._series(z0, z1)

    def _series(self, z0, z1) -> float:
        tot = 0.0
        for _, a, b, er in self.bands:
            lo, hi = max(a, z0), min(b, z1)
            if hi > lo:
                tot += (hi - lo) / er
        return tot

    def area_cap(self, layer, below=None) -> float:
        """Parallel-plate capacitance per area (aF/um^2) of a layer's bottom face to the
        ground plane, or to the top face of layer `below`."""
        z0 = 0.0 if below is None else self.z(below)[1]
        z1 = self.z(layer)[0]
        if z1 <= z0:
            raise ValueError(f"{layer} is not above {below}")
        return EPS0 / self._series(z0, z1)


# ------------------------------------------------------------------ closed forms
def plate_side(t, s, er) -> float:
    """Sidewall parallel plate eps*t/s (aF/um): the lower bound of same-layer coupling."""
    return er * EPS0 * t / s


def sakurai_line(w, t, h, er) -> tuple:
    """(C aF/um, in range) of one line over a ground plane: eps [1.15 w/h + 2.80 (t/h)^0.222];
    the paper fits it for 0.3 < w/h < 30 and 0.3 < t/h < 30 (within 6 %)."""
    c = er * EPS0 * (1.15 * w / h + 2.80 * (t / h) ** 0.222)
    return c, 0.3 < w / h < 30 and 0.3 < t / h < 30


def sakurai_fringe(t, h, er) -> float:
    """Per-edge fringe of sakurai_line, its w-free part: eps 1.40 (t/h)^0.222 (aF/um)."""
    return er * EPS0 * 1.40 * (t / h) ** 0.222


def sakurai_array(w, t, h, s, er) -> float:
    """Total capacitance (aF/um) of the middle line of three, C1 + 2 C21: what the array fit
    is of (its split is not the mutual part: the 2-D solution's coupling is about twice C21
    at w = t = s = h, tests/test_hand_cap.py)."""
    return sakurai_line(w, t, h, er)[0] + 2 * sakurai_couple(w, t, h, s, er)[0]


def sakurai_couple(w, t, h, s, er) -> tuple:
    """(C21 aF/um, in range): coupling of a line to its neighbour in an array,
    eps [0.03 w/h + 0.83 t/h - 0.07 (t/h)^0.222] (s/h)^-1.34; fitted for 0.3 < w/h < 10,
    0.3 < t/h < 10, 0.5 < s/h < 10 (within 10 %)."""
    c = er * EPS0 * (0.03 * w / h + 0.83 * t / h - 0.07 * (t / h) ** 0.222) * (s / h) ** -1.34
    return c, 0.3 < w / h < 10 and 0.3 < t / h < 10 and 0.5 < s / h < 10


# ------------------------------------------------------------------ the hand coefficients
def hand_coeffs(stack: Stack, layer, spacings=(), w=0.2, env="open", **kw) -> dict:
    """The 2-D field solution on the layered stack: area cap (series plates), fringe per edge
    to ground {line width: (C of one line less its area part) / 2} for a w-wide and a 2 um
    wide line (in 2-D the top face's fringe grows with the width) and per-um coupling of two
    w-wide lines at each spacing.  env "open": the ground plane only; "dense": grounded
    full-width plates on the metal layers just below and above (an upper and lower bound
    of the surroundings)."""
    if env not in ("open", "dense"):
        raise ValueError(f"env {env!r}: open or dense")
    z0, z1 = stack.z(layer)
    bands = stack.cap2d_bands()
    area = stack.area_cap(layer)
    fringe = {wl: (cap2d.one_line(bands, wl, z1 - z0, z0, **kw) - area * wl) / 2 for wl in (w, 2.0)}
    planes = []
    if env == "dense":
        i = LAYERS.index(layer)
        for nb in (LAYERS[i - 1] if i > 1 else None, LAYERS[i + 1] if i + 1 < len(LAYERS) else None):
            if nb:
                planes.append(stack.z(nb))
    couple = {s: cap2d.two_lines(bands, w, z1 - z0, z0, s, planes=planes, **kw)["couple"] for s in spacings}
    return {"area": area, "fringe": fringe, "couple": couple}


# ------------------------------------------------------------------ the tools' tables
def magic_coeffs(path=None) -> dict:
    """Nominal-variant capacitance rules of Magic's kit tech file: {"area": {L: c},
    "perim": {L: c}, "sidewall": {L: (c, offset)}, "overlap": {(top, bottom): c},
    "sideoverlap": {(in, out): c}} in aF/um^2 and aF/um."""
    path = Path(path) if path else magic_tech_path()
    out = {"area": {}, "perim": {}, "sidewall": {}, "overlap": {}, "sideoverlap": {}}
    on = False
    for line in path.read_text().splitlines():
        w = line.split()
        if not w or w[0].startswith("#"):
            continue
        if w[0] == "variants":
            on = w[1:] == ["()"]
            continue
        if not on:
            continue
        t = lambda k: MAGIC_TYPES.get(w[k].split(",")[0])
        if w[0] == "defaultsidewall" and t(1):
            out["sidewall"][t(1)] = (float(w[3]), float(w[4]) if len(w) > 4 else 0.0)
        elif w[0] == "defaultareacap" and t(1) and len(w) == 4:
            out["area"][t(1)] = float(w[3])
        elif w[0] == "defaultperimeter" and t(1) and len(w) == 4:
            out["perim"][t(1)] = float(w[3])
        elif w[0] == "defaultoverlap" and t(1) and t(3):
            out["overlap"][(t(1), t(3))] = float(w[5])
        elif w[0] == "defaultsideoverlap" and t(1) and t(3):
            out["sideoverlap"][(t(1), t(3))] = float(w[5])
    if not out["sidewall"]:
        raise ValueError(f"{path}: no nominal sidewall rules")
    return out


def kpex_tech_json(site=None) -> Path:
    """klayout-pex's ihp-sg13g2 tech JSON inside a kpex venv's site-packages."""
    site = Path(site) if site else next(iter(sorted((paths.BUILD / "kpex-venv" / "lib").glob("python3*/site-packages"))), None)
    if site is None:
        raise FileNotFoundError("no build/kpex-venv (make kpex)")
    p = site / "klayout_pex_protobuf" / "ihp-sg13g2_tech.pb.json"
    if not p.is_file():
        raise FileNotFoundError(p)
    return p


def kpex_coeffs(path=None) -> dict:
    """The same dict as magic_coeffs from klayout-pex's tech JSON."""
    d = json.loads(Path(path or kpex_tech_json()).read_text())["process_parasitics"]["capacitance"]
    nm = lambda n: KPEX_NAMES.get(n, n)
    out = {"area": {x["layer_name"]: x["area_capacitance"] for x in d["substrates"]},
           "perim": {x["layer_name"]: x.get("perimeter_capacitance", 0.0) for x in d["substrates"]},
           "sidewall": {x["layer_name"]: (x["capacitance"], x.get("offset", 0.0)) for x in d["sidewalls"]},
           "overlap": {(x["top_layer_name"], nm(x["bottom_layer_name"])): x.get("capacitance", 0.0) for x in d["overlaps"]},
           "sideoverlap": {(x["in_layer_name"], nm(x["out_layer_name"])): x.get("capacitance", 0.0) for x in d["sideoverlaps"]}}
    return out


def tool_couple(coeffs, layer, s, tool) -> float:
    """Per-um coupling (aF/um) a tool puts between two parallel edges at spacing s from its
    sidewall rule (c, offset).  magic (8.3.629): c/(s+offset) for the pair (the value the
    block's TRIM0-EN runs reproduce); kpex (0.6.12, rcx25 emit_sidewall): each of the two
    facing edges adds c/(s+offset)/4, so c/(2 (s+offset)) for the pair."""
    if layer not in coeffs["sidewall"]:
        raise KeyError(f"no sidewall rule for {layer!r}")
    c, off = coeffs["sidewall"][layer]
    if tool == "magic":
        return c / (s + off)
    if tool == "kpex":
        return c / (2.0 * (s + off))
    raise ValueError(f"tool {tool!r}: magic or kpex")


def hand_range(*values) -> tuple:
    """(low, high) of the hand estimates given in any order (the margin of a verdict)."""
    if not values:
        raise ValueError("no hand estimate")
    return min(values), max(values)


def deviation(tool, lo, hi) -> float:
    """How far a tool's value lies outside the hand range [lo, hi] (given in either order),
    relative to the nearer end: 0 inside, > 0 above, < 0 below."""
    lo, hi = hand_range(lo, hi)
    if tool > hi:
        return tool / hi - 1.0
    if tool < lo:
        return tool / lo - 1.0
    return 0.0


def table(stack=None, mg=None, kp=None, layers=("Metal1", "Metal2", "Metal3", "Metal4")) -> list:
    """Rows per layer: area and fringe to the ground (kit table vs hand), per-um coupling
    at the minimum spacing and at the router's track spacing (Magic, kpex, hand open/dense,
    parallel-plate bound, Sakurai with its range flag)."""
    stack = stack or Stack()
    mg = mg or magic_coeffs()
    kp = kp or kpex_coeffs()
    itf = {n: v for k, n, v in read_itf() if k == "CONDUCTOR"}
    rows = []
    for L in layers:
        smin = itf[L]["SMIN"]
        ss = [smin] + ([TRACK_SPACING[L]] if L in TRACK_SPACING else [])
        ho, hd = hand_coeffs(stack, L, ss), hand_coeffs(stack, L, ss, env="dense")
        z0, z1 = stack.z(L)
        er = stack.er_between(0, z0)
        for s in ss:
            rows.append(dict(layer=L, s=s, t=z1 - z0, h=z0,
                             area_kit=mg["area"][L], area_hand=ho["area"],
                             fringe_kit=mg["perim"][L], fringe_hand=ho["fringe"][0.2],
                             fringe_hand_2um=ho["fringe"][2.0],
                             fringe_sakurai=sakurai_fringe(z1 - z0, z0, er),
                             magic=tool_couple(mg, L, s, "magic"), kpex=tool_couple(kp, L, s, "kpex"),
                             hand_open=ho["couple"][s], hand_dense=hd["couple"][s],
                             plate=plate_side(z1 - z0, s, 4.1),
                             sakurai_in_range=sakurai_couple(0.2, z1 - z0, z0, s, er)[1]))
    return rows


def main():
    st = Stack()
    print("stack (ground = top of Trench):", {L: tuple(round(v, 3) for v in st.z(L)) for L in LAYERS}, st.notes)
    print(f"{'layer':7} {'s':>5} | area kit hand | fringe kit hand(0.2) hand(2) Sakurai | "
          "couple Magic kpex hand-open hand-dense plate | Sakurai in range")
    for r in table(st):
        print(f"{r['layer']:7} {r['s']:5.2f} | {r['area_kit']:6.2f} {r['area_hand']:6.2f} | "
              f"{r['fringe_kit']:6.2f} {r['fringe_hand']:6.2f} {r['fringe_hand_2um']:6.2f} {r['fringe_sakurai']:6.2f} | "
              f"{r['magic']:6.1f} {r['kpex']:6.1f} {r['hand_open']:6.1f} {r['hand_dense']:6.1f} "
              f"{r['plate']:6.1f} | {r['sakurai_in_range']}")


if __name__ == "__main__":
    main()
