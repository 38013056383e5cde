"""Behavioural bit generators for rivals A, B and C, driven by physical
figures only (frequencies, delays, the white-jitter coefficient kappa, the
flicker coefficient zeta, a static mismatch), never by a target probability.

Jitter conventions (as shiver.jitter): over a delay dT a ring's timing error
grows as sigma(dT)^2 = kappa^2 dT + zeta^2 dT^2, both terms as two-sample
deviations.  White: independent Gaussian increments kappa*sqrt(dT) per
interval.  Flicker: a fractional-frequency 1/f process y (spectral synthesis)
whose Allan deviation is zeta (flat for flicker FM), so its contribution over
dT is y*dT with two-sample deviation zeta*dT.  Each ring has its own,
independent white and flicker noise.  Static mismatch (tap delays, edge-race
drift) is a fixed property of one die: it shapes the bits but is no entropy.

    A  dual-oscillator sampling (jitter dissertation ch. 6): the fast ring's output level at
       each edge of the slow ring.
    B  delay-line sampling: the fast ring's edge position along a tapped line
       (N taps with mismatched delays spanning one fast period) at each slow
       edge; bit = parity of the thermometer position.
    C  edge racing (edge-racing TRNG paper §II-A): the separation of two edges in an even-stage
       ring is a Gaussian random walk with drift (static rise/fall asymmetry;
       a row naming a drift table walks the noiseless race's drift(w), which
       grows as the pulse narrows) and white jitter per lap, the flicker an
       additive drift shift per run; collapse when it reaches 0 or the lap time;
       the cycle count (saturating at kmax) gives its n_lsb LSBs.

`make bits` (shiver.flows.bits_report) writes one >= 10^6-bit stream per rival and corner
to build/bits/ and the table reports/bits.md.
"""
from __future__ import annotations

from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import jitter, paths

NOMINAL_CSV = paths.ROOT / "tests" / "cases" / "nominal_corners.csv"
# one extracted table per rival; C's is the trimmed core with its tuning loop (shiver.cores.c.gen:
# what the core delivers), not the untrimmed core's rival_c_jitter.csv (record128 and the
# crosscheck of its H_min model still read that one)
EXTRACTED = ("rival_a_jitter.csv", "rival_b_jitter.csv", "rival_c_trim_jitter.csv")


# ------------------------------------------------------------------ noise
def flicker(n: int, zeta: float, rng) -> np.ndarray:
    """n samples of fractional-frequency flicker (PSD ~ 1/f), one per
    interval, scaled so that the Allan deviation at one interval is zeta."""
    if zeta == 0 or n < 2:
        return np.zeros(n)
    f = np.fft.rfft(rng.standard_normal(n))
    k = np.arange(f.size)
    f[0] = 0
    f[1:] /= np.sqrt(k[1:])
    y = np.fft.irfft(f, n)
    adev = np.sqrt(0.5 * np.mean(np.diff(y) ** 2))
    return y * (zeta / adev)


def zeta_draw(n: int, zeta: float, rng) -> np.ndarray:
    """n independent fractional-frequency offsets of sd zeta (one per
    independent run: no correlation from run to run)."""
    return zeta * rng.standard_normal(n) if zeta else np.zeros(n)


# ------------------------------------------------------------------ rival A
@dataclass
class RivalA:
    f_fast: float
    f_slow: float
    kappa: float          # per ring, sqrt(s)
    zeta: float           # per ring
    duty: float = 0.5

    def sigma_white(self) -> float:
        """White jitter of one slow period relative to the fast ring (both rings)."""
        return self.kappa * np.sqrt(2.0 / self.f_slow)

    def hmin_model(self) -> float:
        return jitter.hmin_A(self.sigma_white(), 1.0 / self.f_fast, self.duty)

    def bit_rate(self, **_) -> float:
        return self.f_slow


def _fast_phase(f_fast, f_slow, kappa, zeta, n, rng) -> np.ndarray:
    """Phase (cycles, in [0,1)) of the fast ring at n successive slow edges."""
    Ts, Tf = 1.0 / f_slow, 1.0 / f_fast
    white = kappa * np.sqrt(Ts) * (rng.standard_normal(n) + rng.standard_normal(n))
    flick = Ts * (flicker(n, zeta, rng) + flicker(n, zeta, rng))
    inc = (Ts / Tf) % 1.0 + (white + flick) / Tf
    return (rng.random() + np.cumsum(inc)) % 1.0


def gen_a(p: RivalA, n: int, seed: int) -> np.ndarray:
    rng = np.random.default_rng(seed)
    return (_fast_phase(p.f_fast, p.f_slow, p.kappa, p.zeta, n, rng) < p.duty).astype(np.uint8)


# ------------------------------------------------------------------ rival B
@dataclass
class RivalB:
    tap_delays: np.ndarray  # per-tap delay (s), mismatch included; sum = fast period
    f_slow: float
    kappa: float
    zeta: float

    def sigma_white(self) -> float:
        return self.kappa * np.sqrt(2.0 / self.f_slow)

    def hmin_model(self) -> float:
        return jitter.hmin_B(self.sigma_white(), self.tap_delays)

    def bit_rate(self, **_) -> float:
        return self.f_slow


def tap_delays(t_tap: float, n_taps: int, sigma: float, mc_seed: int) -> np.ndarray:
    """One die's tap delays: t_tap plus a static Gaussian mismatch (fixed seed)."""
    d = t_tap + sigma * np.random.default_rng(mc_seed).standard_normal(n_taps)
    return np.clip(d, 0.1 * t_tap, None)


def gen_b(p: RivalB, n: int, seed: int) -> np.ndarray:
    rng = np.random.default_rng(seed)
    d = np.asarray(p.tap_delays, float)
    Tf = d.sum()
    tau = _fast_phase(1.0 / Tf, p.f_slow, p.kappa, p.zeta, n, rng) * Tf
    pos = np.searchsorted(np.cumsum(d)[:-1], tau, side="right")
    return (pos & 1).astype(np.uint8)


# ------------------------------------------------------------------ rival C
@dataclass
class RivalC:
    t_lap: float          # one lap of an edge round the ring (S * t_stage), s
    w0: float             # initial separation of the two edges, s
    drift: float          # static separation change per lap (rise/fall asymmetry), s
    sigma: float          # white jitter of the separation per lap, s
    zeta: float
    kmax: int = 1023
    n_lsb: int = 2
    table: tuple | None = None   # (w, g): separation-dependent drift, s and s/lap (ascending w)
    drop_timeouts: bool = False  # a run that reaches kmax (OVF) gives no bit (proposed fix, not in the core)

    @classmethod
    def from_ring(cls, kappa, zeta, n_stages, t_stage, drift, kmax=1023, n_lsb=2, w0=None):
        """Separation jitter per lap: two independent edges, each kappa*sqrt(t_lap)."""
        t_lap = n_stages * t_stage
        return cls(t_lap, t_lap / 2 if w0 is None else w0, drift,
                   kappa * np.sqrt(2 * t_lap), zeta, int(kmax), int(n_lsb))

    @classmethod
    def from_table(cls, kappa, zeta, n_stages, t_stage, drift, w, g, kmax=1023, n_lsb=2):
        """The ring's own walk: per-lap separation change g(w) measured on the
        noiseless race (shiver.cores.c.analysis.drift_table), w0 = its first separation, the
        collapse wall at w = 0; kappa, zeta, drift unscaled (no u).  The launch
        lap's change (set by the injection, not by w) is left out of the table
        and the walk starts at w_1 - g_1, one table step before w_1."""
        w, g = np.asarray(w, float)[1:], np.asarray(g, float)[1:]
        o = np.argsort(w)
        return replace(cls.from_ring(kappa, zeta, n_stages, t_stage, drift, kmax, n_lsb,
                                     w0=w[0] - g[0]), table=(w[o], g[o]))

    def step(self, w):
        """Noiseless separation change per lap at separation w."""
        return -abs(self.drift) + 0 * w if self.table is None else np.interp(w, *self.table)

    def ig(self):
        """Inverse-Gaussian mean and shape of the count (edge-racing TRNG paper eqs. 8-9).  With a
        drift table the walk is no longer linear: the IG matched to the white-only
        count of the table walk (mean - 1/2 for the discrete laps, sd), fixed seed."""
        if self.table is None:
            return self.w0 / abs(self.drift), self.w0 ** 2 / self.sigma ** 2
        k = collapse_counts(replace(self, zeta=0.0, kmax=4 * self.kmax), 40_000,
                            np.random.default_rng(1))
        m = k.mean() - 0.5
        return m, m ** 3 / max(k.var() - 1 / 12, 1e-9)

    def hmin_model(self) -> float:
        return jitter.hmin_C(*self.ig(), self.n_lsb)

    def bit_rate(self, mean_count=None) -> float:
        """n_lsb bits per collapse, reset time not counted."""
        return self.n_lsb / ((mean_count or self.ig()[0]) * self.t_lap)


def collapse_counts(p: RivalC, m: int, rng, independent: bool = False,
                    early: int = 0):
    """Cycles to collapse of m successive runs, stepping the separation walk
    lap by lap: w += step(w) + shift + sigma * N(0, 1), collapse at w <= 0 or
    w >= t_lap.  step(w) = -|drift| (linear walk) or the measured table.
    Flicker: per run, the two edges' 1/f fractional-frequency difference
    shifts the step additively by t_lap*(y1 - y2) (the record's races: an
    additive shift of the table fits, notes.md).  Successive runs of one
    die (default): y is a 1/f sequence over the m runs with Allan deviation
    zeta at one run, so its spread over a long stream grows with m (x2.6 at
    2x10^5 runs) -- slow wander, correlated from run to run, no entropy.
    independent=True: y ~ N(0, zeta) drawn afresh per run, what a set of
    independent transient runs sees: each has its own trnoise realisation,
    and ngspice pins each 1/f sequence to zero at t = 0 (it subtracts the
    first value), so a run holds only the flicker built up within itself --
    the part zeta is scaled to -- and none of the slow wander.  The 128-bit
    record's reference (shiver.flows.record128).  early > 0: also return each run's
    mean separation change over its first `early` laps (nan if it collapsed
    sooner), as record128_stats.walk_stats measures it."""
    y = (lambda: zeta_draw(m, p.zeta, rng)) if independent else (lambda: flicker(m, p.zeta, rng))
    shift = p.t_lap * (y() - y())
    out = np.full(m, p.kmax, np.int64)
    idx, w = np.arange(m), np.full(m, float(p.w0))
    e = np.full(m, np.nan)
    for k in range(1, p.kmax + 1):
        if not idx.size:
            break
        w = w + p.step(w) - shift[idx] + p.sigma * rng.standard_normal(idx.size)
        if k == early:
            e[idx] = (w - p.w0) / early
        hit = (w <= 0) | (w >= p.t_lap)
        out[idx[hit]] = k
        idx, w = idx[~hit], w[~hit]
    return (out, e) if early else out


def gen_c(p: RivalC, n: int, seed: int, counts_out: list | None = None) -> np.ndarray:
    rng = np.random.default_rng(seed)
    m = -(-n // p.n_lsb)
    k = collapse_counts(p, int(1.5 * m) + 16 if p.drop_timeouts else m, rng)
    if counts_out is not None:
        counts_out.append(k)
    if p.drop_timeouts:
        k = k[k < p.kmax]
        if k.size < m:
            raise ValueError(f"too many timeouts to drop: {k.size} runs left of {m} needed")
        k = k[:m]
    sh = np.arange(p.n_lsb - 1, -1, -1)
    return ((k[:, None] >> sh) & 1).astype(np.uint8).ravel()[:n]


# ------------------------------------------------------------------ corners
def load_corners(path: Path | list | None = None) -> tuple[list[dict], Path]:
    """Per-rival, per-corner figures: the extracted reports/rival_<x>_jitter.csv
    files (written by each rival's noisy-transient benches) where they exist,
    the placeholder tests/cases/nominal_corners.csv rows for rivals without one.
    Columns: rival, corner, f_fast, f_slow, kappa, zeta, t_tap, n_taps,
    tap_sigma, n_stages, t_stage, drift, kmax, n_lsb, seed (blank = n/a);
    rival A may add `duty`, the sampled share of ones (blank or absent = 0.5);
    rival B may add d0..d<n_taps-1>, the measured per-transition delays in
    firing order from a rise (absent: a die drawn from t_tap and tap_sigma)."""
    read = paths.csv_rows
    if isinstance(path, (list, tuple)) and len(path) == 1:
        path = path[0]
    if isinstance(path, (list, tuple)):        # several tables (a fault's patched copies): one folder
        ps = [Path(p) for p in path]
        return [r for p in ps for r in read(p)], ps[0].parent / ("{" + ",".join(p.name for p in ps) + "}")
    if path:
        return read(path), Path(path)
    rows, have = [], set()
    for name in EXTRACTED:
        p = paths.REPORTS / name
        if p.exists():
            got = read(p)
            rows += got
            have |= {r["rival"].strip().upper() for r in got}
    rows += [r for r in read(NOMINAL_CSV) if r["rival"].strip().upper() not in have]
    return rows, (NOMINAL_CSV if not have else paths.REPORTS / ("{" + ",".join(EXTRACTED) + "}"))


def _num(r, k, cast=float):
    v = (r.get(k) or "").strip()
    return cast(float(v)) if v else None


def drift_table(name: str, corner: str) -> tuple[np.ndarray, np.ndarray]:
    """(w, g) of one corner from a committed drift-table csv (reports/<name>,
    written by shiver.cores.c: the noiseless race's separation w_k and its
    change per lap g_k, s), lap order."""
    rows = [r for r in paths.csv_rows(paths.REPORTS / name) if r["corner"] == corner]
    if not rows:
        raise KeyError(f"no {corner} rows in {name}")
    return (np.array([float(r["w"]) for r in rows]), np.array([float(r["g"]) for r in rows]))


def make_rival(r: dict, flicker_scale: float | None = None):
    """Build the generator parameters of one CSV row; flicker_scale (a cross-check's
    white-only reading: 0) multiplies the flicker coefficient zeta.  The planted fault
    'noise / 10' is a patch on copies of the tables (tests/noise_fault.py), not an argument."""
    riv = r["rival"].strip().upper()
    if riv == "C" and (r.get("plant") or "").strip():
        raise ValueError(f"{r['corner']}: a row of rival C's trimmed core with its loop (plant "
                         f"{r['plant']}): its core makes it (shiver.cores.get('C').generator)")
    kap, zeta = _num(r, "kappa"), _num(r, "zeta") * (1.0 if flicker_scale is None else flicker_scale)
    if riv == "A":
        return RivalA(_num(r, "f_fast"), _num(r, "f_slow"), kap, zeta, _num(r, "duty") or 0.5)
    if riv == "B":
        n = _num(r, "n_taps", int)
        if all(_num(r, f"d{i}") for i in range(n)):      # the measured per-transition delays
            d = np.array([_num(r, f"d{i}") for i in range(n)])
        else:                                            # a die drawn from t_tap and tap_sigma
            d = tap_delays(_num(r, "t_tap"), n, _num(r, "tap_sigma") or 0.0, _num(r, "seed", int) + 1)
        return RivalB(d, _num(r, "f_slow"), kap, zeta)
    if riv == "C" and (r.get("table") or "").strip():
        w, g = drift_table(r["table"].strip(), r["corner"])
        u = _num(r, "u")
        return RivalC.from_table(kap / u, zeta / u, _num(r, "n_stages", int), _num(r, "t_stage"),
                                 _num(r, "drift") / u, w, g, _num(r, "kmax", int) or 1023,
                                 _num(r, "n_lsb", int) or 2)
    if riv == "C":
        return RivalC.from_ring(kap, zeta, _num(r, "n_stages", int), _num(r, "t_stage"),
                                _num(r, "drift"), _num(r, "kmax", int) or 1023,
                                _num(r, "n_lsb", int) or 2)
    raise ValueError(f"unknown rival {r['rival']!r}")


def generate(p, n: int, seed: int, info: dict | None = None) -> np.ndarray:
    if isinstance(p, RivalA):
        return gen_a(p, n, seed)
    if isinstance(p, RivalB):
        if info is not None:   # P(1) set by the static tap mismatch when the phase is uniform
            info["p1_mismatch"] = jitter.p1_B(p.tap_delays)
        return gen_b(p, n, seed)
    if hasattr(p, "races"):                          # gen_c.CoreLoop
        return p.generate(n, seed, info)
    ks: list = []
    x = gen_c(p, n, seed, ks)
    if info is not None:
        info["mean_count"] = float(ks[0].mean())
        info["timeouts"] = float(np.mean(ks[0] >= p.kmax))
    return x
