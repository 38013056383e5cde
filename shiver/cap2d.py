"""2-D capacitance of a wire cross-section by finite differences (issue 29's hand check).

The reference the closed forms are held against where they leave their validity range
(min-width wires far above the substrate): Laplace's equation div(eps grad V) = 0 on a
tensor-product grid in the (x, z) plane, eps per grid cell from horizontal dielectric bands,
the ground plane at z = 0 (V = 0), zero normal field at the sides and the top (far away),
conductors as rectangles held at fixed potentials (rectangles of one name are one conductor,
the name GROUND ties them to the ground plane).  The charge on each conductor is the
discrete Gauss sum of the flux out of its nodes (a five-point finite-volume scheme), so
`matrix()` returns the Maxwell capacitance matrix per unit length of the wires.

Units: um for lengths, the result in aF/um (eps0 = 8.854 aF/um).  The grid is fine
(`h0`, default 10 nm) at every conductor and dielectric edge and grows geometrically
(`ratio`) up to `hmax` away from them; `tests/test_hand_cap.py` holds the parallel-plate
limits it must reproduce.
"""
from __future__ import annotations

import numpy as np
import scipy.sparse as sp
import scipy.sparse.linalg as spla

EPS0 = 8.8541878128   # aF/um
GROUND = "__ground__"   # a conductor name tied to the ground plane


def axis(breaks, lo, hi, h0=0.01, ratio=1.25, hmax=0.25) -> np.ndarray:
    """Grid points from lo to hi through every break point, spacing h0 at each break and
    growing by `ratio` (at most hmax) towards the middle of each interval."""
    pts = sorted({round(float(b), 6) for b in breaks if lo <= b <= hi} | {lo, hi})
    out = [pts[0]]
    for a, b in zip(pts, pts[1:]):
        left, right, h = [], [], h0
        x, y = a, b
        while y - x > 2 * h:
            x, y = x + h, y - h
            left.append(x)
            right.append(y)
            h = min(h * ratio, hmax)
        out += left + right[::-1] + [b]
    return np.array(sorted(set(np.round(out, 7))))


class Section:
    """One cross-section: dielectric bands [(z_top, eps_r)] from the ground up (the last
    one extends to the top), conductors [(name, x0, x1, z0, z1)]."""

    def __init__(self, bands, conductors, width=None, top=None, h0=0.01, ratio=1.25, hmax=0.25):
        if not bands or not conductors:
            raise ValueError("a section needs dielectric bands and conductors")
        self.bands = [(float(z), float(e)) for z, e in bands]
        self.cond = [(n, float(a), float(b), float(c), float(d)) for n, a, b, c, d in conductors]
        self.names = list(dict.fromkeys(c[0] for c in self.cond if c[0] != GROUND))   # one name: one conductor
        xs = [v for c in self.cond for v in c[1:3]]
        zc = [v for c in self.cond for v in c[3:5]]
        span, zmax = max(xs) - min(xs), max(zc)
        self.W = width if width is not None else span + 2 * max(6.0, 3 * zmax)
        self.Z = top if top is not None else zmax + max(6.0, 2 * zmax)
        zs = zc + [z for z, _ in self.bands[:-1] if z < self.Z]
        xc = 0.5 * (max(xs) + min(xs))
        self.x = axis(xs, xc - self.W / 2, xc + self.W / 2, h0, ratio, hmax)
        self.z = axis(zs, 0.0, self.Z, h0, ratio, hmax)

    def eps_at(self, z) -> float:
        for zt, e in self.bands:
            if z < zt:
                return e
        return self.bands[-1][1]

    def _system(self):
        """The grid's finite-volume matrix and each node's owner (-1 free, 0 ground, k+1
        conductor k of self.names)."""
        x, z = self.x, self.z
        nx, nz = len(x), len(z)
        dx, dz = np.diff(x), np.diff(z)
        ecell = np.array([self.eps_at(0.5 * (z[j] + z[j + 1])) for j in range(nz - 1)])   # per cell row
        idx = np.arange(nx * nz).reshape(nz, nx)
        rows, cols, vals = [], [], []
        # x-directed links (i, j)-(i+1, j): face = half cell heights above and below
        for j in range(nz):
            below = dz[j - 1] * ecell[j - 1] if j > 0 else 0.0
            above = dz[j] * ecell[j] if j < nz - 1 else 0.0
            rows.append(idx[j, :-1]); cols.append(idx[j, 1:]); vals.append(0.5 * (below + above) / dx)
        # z-directed links (i, j)-(i, j+1): face = half cell widths left and right, eps of row j
        wface = np.zeros(nx)
        wface[:-1] += 0.5 * dx
        wface[1:] += 0.5 * dx
        for j in range(nz - 1):
            rows.append(idx[j]); cols.append(idx[j + 1]); vals.append(wface * ecell[j] / dz[j])
        r, c, v = (np.concatenate(a) for a in (rows, cols, vals))
        n = nx * nz
        G = sp.coo_matrix((v, (r, c)), shape=(n, n)).tocsr()
        G = G + G.T
        A = (sp.diags(np.asarray(G.sum(axis=1)).ravel()) - G).tocsr()
        owner = -np.ones(n, dtype=int)
        owner[idx[0]] = 0
        X, Zg = np.meshgrid(x, z)
        for name, x0, x1, z0, z1 in self.cond:
            m = (X >= x0 - 1e-9) & (X <= x1 + 1e-9) & (Zg >= z0 - 1e-9) & (Zg <= z1 + 1e-9)
            if not m.any():
                raise ValueError(f"conductor {name} falls between grid points")
            owner[idx[m]] = 0 if name == GROUND else self.names.index(name) + 1
        return A, owner

    def _charges(self, A, owner, lu, free, fixed, k) -> np.ndarray:
        vc = (owner[fixed] == k + 1).astype(float)
        vf = lu.solve(-(A[free][:, fixed] @ vc))
        q = A[fixed][:, free] @ vf + A[fixed][:, fixed] @ vc
        return np.array([q[owner[fixed] == i + 1].sum() for i in range(len(self.names))])

    def _lu(self):
        A, owner = self._system()
        free, fixed = np.flatnonzero(owner < 0), np.flatnonzero(owner >= 0)
        return A, owner, spla.splu(A[free][:, free].tocsc()), free, fixed

    def matrix(self) -> tuple[list, np.ndarray]:
        """(names, C) with C[i][j] the Maxwell matrix in aF/um: C[i][i] the total of wire i,
        -C[i][j] the coupling of i to j; the ground plane takes the rest."""
        A, owner, lu, free, fixed = self._lu()
        K = len(self.names)
        C = np.array([self._charges(A, owner, lu, free, fixed, k) for k in range(K)]).T
        return list(self.names), EPS0 * 0.5 * (C + C.T)

    def row(self, name) -> dict:
        """One conductor's row (one solve): {"total": C_ii, other name: coupling C_ij > 0,
        "ground": C_ii less all couplings}, aF/um."""
        A, owner, lu, free, fixed = self._lu()
        k = self.names.index(name)
        q = EPS0 * self._charges(A, owner, lu, free, fixed, k)
        out = {"total": q[k]}
        for i, n in enumerate(self.names):
            if i != k:
                out[n] = -q[i]
        out["ground"] = q[k] - sum(v for n, v in out.items() if n != "total")
        return out


def two_lines(bands, w, t, zb, s, planes=(), **kw) -> dict:
    """Two parallel wires (width w, thickness t, bottom at zb, edge spacing s) over the
    ground, optionally with grounded full-width planes [(z0, z1)] (a dense layer below or
    above).  Returns aF/um: 'couple' (between the wires), 'ground' (one wire to ground and
    planes), 'total' (one wire)."""
    cond = [("a", -s / 2 - w, -s / 2, zb, zb + t), ("b", s / 2, s / 2 + w, zb, zb + t)]
    span = 2 * w + s + 2 * max(6.0, 3 * (zb + t))
    cond += [(f"p{i}", -span / 2, span / 2, z0, z1) for i, (z0, z1) in enumerate(planes)]
    names, C = Section(bands, cond, width=span + 0.5, **kw).matrix()
    couple = -C[0, 1]
    return {"couple": couple, "total": C[0, 0], "ground": C[0, 0] - couple}


def one_line(bands, w, t, zb, **kw) -> float:
    """Total capacitance (aF/um) of one wire over the ground."""
    _, C = Section(bands, [("a", -w / 2, w / 2, zb, zb + t)], **kw).matrix()
    return C[0, 0]
