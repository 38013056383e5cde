"""What rival C delivers with its drift trim and tuning loop, race after race (issue 18,
item 4): the bit generator of the trimmed core (design.TRIMMED) with the loop closed
(shiver.cores.c.tune.Loop), and a min-entropy model that sees the loop and the timeouts.

The walk.  Per race the separation walks toward the wall of its side (drift < 0: edge B
catches A, DIR 0; > 0: A catches B, DIR 1): x += v_c - s_r + sigma xi per lap from a gap
G_c (x = distance to that wall).  At the loop's current code c the corner's trim.Plant
gives the noiseless count N_c (its race's count at a raced code) and drift d_c; the walk
steps |d_c| less the noise's offset from G_c = (N_c - 1/2)|d_c| (the noiseless walk
collapses at exactly N_c; corner_jitter.csv_row's d0 = count x |drift|); a code the Plant times
out walks its fit read as a walk (gap 1/alpha, step G (alpha |d| + beta), maybe <= 0).
The other wall lies the other side's 1/alpha further.  sigma = kappa_sep sqrt(t_lap): the
white separation jitter per lap of the trimmed core's noisy races
(reports/rival_c_trim_jitter.csv); the offset: those races collapse later than the
noiseless one, an offset of the step fitted at their code (from_row).  s_r = t_lap (y1 -
y2): the two edges' 1/f fractional-frequency wander, a 1/f sequence over the successive
races with Allan deviation zeta at one race (bitgen.flicker): the slow drift wander
between races, correlated, never entropy.

The counter.  8-bit ripple counter + OVF (shiver.cores.c.design docstring): the count K runs until the
collapse or until the loop samples it (SMP, end of EN-high: kcap laps); OVF = K >= 256;
Q0..Q7 = K mod 256.  A race that never collapses delivers Q = kcap mod 256, a fixed
value (edge-racing TRNG paper §III-B: a run that does not collapse gives a fixed count
and biases the bits).  The bits are the n_lsb LSBs of Q, timed out or not.  The loop
steps the code from each race's count, OVF and DIR (tune.Loop, the RTL bit for bit).

The min-entropy model (`hmin_model`): per race, the code and the wander are known to an
attacker (a register and a slow, correlated drift); the count given both is the
inverse-Gaussian first passage of the white walk (edge-racing TRNG paper §II, eqs. 8-9),
its mass beyond kcap the fixed timeout value, folded mod 2^n_lsb at the worst sub-cycle
offset (jitter.hmin_C's rule); H_min = -log2(sum_j w_j max_v p_j(v)) / n_lsb over the
(code, wander-bin) components j the stream visited, w_j their shares.  evaluate() then
holds min(model, MCV of the stream).
"""
from __future__ import annotations

from dataclasses import dataclass, replace

import numpy as np
from scipy import stats

from ... import paths
from . import benches, trim, tune

T_EN = 0.5e-9                        # launch after EN rises (the race bench's t_en)
WARMUP = 1024                        # races from reset before the first delivered bit (the loop settles)
BLOCK = 1 << 13                      # races per block: each code held in it is walked for all of them
CHUNK = 16                           # laps per vectorised step of the walk
N_WANDER = 16                        # wander bins of the entropy model


@dataclass
class CoreLoop:
    corner: str
    plant: trim.Plant
    t_lap: float                     # s
    sigma: float                     # white separation jitter per lap, s
    zeta: float                      # flicker Allan deviation per edge at one race
    n_lsb: int = 1
    hold: int | None = None          # the loop frozen at this code (FREEZE; tests)
    warmup: int = WARMUP
    t_run: float = benches.T_RUN
    offset: float = 0.0              # the noise's slow-down of the walk, s per lap (from_row)
    wander: bool = True              # False: a fresh flicker draw per race (independent transients)

    @property
    def gaps(self) -> tuple[float, float]:
        return 1e-12 / self.plant.alpha_neg, 1e-12 / self.plant.alpha_pos

    @property
    def kcap(self) -> int:
        """Laps counted before the loop samples a race that does not collapse."""
        return int((self.t_run - benches.T_RST - T_EN) / self.t_lap)

    def step(self, code: int) -> tuple[float, float, float, bool]:
        """(gap to the wall of its side, mean step toward it per lap, the other side's gap
        (its wall lies that much behind the start), side is positive drift) at `code`, s.
        A code the Plant collapses at N laps walks its own drift |d| (less the noise's
        offset) from gap (N - 1/2)|d| (the noiseless walk collapses at N, as
        corner_jitter.csv_row's d0 = count x |drift|); a code the Plant times out walks the
        Plant's model, gap 1/alpha at G (alpha |d| + beta).  The count runs until the loop
        samples it (EN high: t_run - T_RST, the launch at T_EN)."""
        neg = bool(self.plant.mode_neg(code))
        gn, gp = self.gaps
        own, other = (gn, gp) if neg else (gp, gn)
        n, d = int(self.plant.count(code)), abs(float(self.plant.drift_at(code)))
        if n < tune.TIMEOUT:
            gap, v = (n - 0.5) * d * 1e-12, d * 1e-12
        else:
            gap = own
            v = gap * ((self.plant.alpha_neg if neg else self.plant.alpha_pos) * d + self.plant.beta)
        return gap, v - self.offset, other, not neg

    def loop(self) -> tune.Loop:
        if self.hold is None:
            return tune.Loop()
        return tune.Loop(code=self.hold, freeze=True)

    # ---------------------------------------------------------------- the walk
    def walk(self, codes, shift: np.ndarray, rng) -> tuple[np.ndarray, np.ndarray]:
        """(K, pos) of shape (len(codes), races): laps to collapse (kcap: none before the
        sample) and side, every code walked with the same white noise per race and lap."""
        codes = list(codes)
        st = [self.step(c) for c in codes]
        # x = distance to the B-catches-A wall (DIR 0); the A-catches-B wall at x = wall
        g0 = np.array([o if p else a for a, _, o, p in st])[:, None]
        u = np.array([v if p else -v for _, v, _, p in st])[:, None]          # dx per lap
        wall = np.array([a + o for a, _, o, _ in st])[:, None]
        m = shift.size
        K = np.full((len(codes), m), self.kcap, np.int64)
        pos = np.zeros((len(codes), m), bool)
        idx, x = np.arange(m), np.repeat(g0, m, axis=1)
        done = np.zeros((len(codes), m), bool)
        # the first laps in one jump: while even an 8-sigma excursion at the fastest step
        # stays off both walls no race can collapse, and their sum is one Gaussian
        vmax = float(np.abs(u).max() + np.abs(shift).max()) if m else 0.0
        k0 = 0
        room = float(np.minimum(g0, wall - g0).min())
        while k0 + 1 < self.kcap and room - (k0 + 1) * vmax - 8 * self.sigma * np.sqrt(k0 + 1) > 0:
            k0 += 1
        if k0:
            x = x + k0 * (u - shift[None, :]) + self.sigma * np.sqrt(k0) * rng.standard_normal(m)[None, :]
        while idx.size and k0 < self.kcap:        # CHUNK laps at a time, every live race and code
            n = min(CHUNK, self.kcap - k0)
            xi = self.sigma * rng.standard_normal((idx.size, n))
            path = x[:, :, None] + np.cumsum((u - shift[idx][None, :])[:, :, None] + xi[None], axis=2)
            lo, hi = path <= 0, path >= wall[:, :, None]
            hit = lo | hi
            first = hit.argmax(axis=2)
            new = hit.any(axis=2) & ~done
            ci, ri = np.nonzero(new)
            K[ci, idx[ri]] = k0 + first[ci, ri] + 1
            pos[ci, idx[ri]] = hi[ci, ri, first[ci, ri]]
            done |= new
            x = path[:, :, -1]
            keep = ~done.all(axis=0)
            idx, x, done = idx[keep], x[:, keep], done[:, keep]
            k0 += n
        return K, pos

    def races(self, m: int, seed: int) -> dict:
        """m delivered races after the warm-up: the code each ran at, its count K (kcap: no
        collapse before the sample), the wander shift s_r; FLAG at the end; 'all': code,
        count and DIR of every race from reset.  Per block of BLOCK races, each code the
        loop holds in it is walked for the whole block (its own noise, seeded from the block
        and the code: a race's count is a fresh draw at the code the loop gave it); the loop
        then takes each race's count at its code."""
        rng = np.random.default_rng(seed)
        total = self.warmup + m
        draw = _flicker if self.wander else (lambda n, z, g: z * g.standard_normal(n))
        y1, y2 = (draw(total, self.zeta, rng) for _ in range(2))
        shift = self.t_lap * (y1 - y2)
        lp = self.loop()
        code, count, side = self.advance(shift, lp, rng)
        w = self.warmup
        return dict(code=code[w:], count=count[w:], shift=shift[w:], flag=lp.flag,
                    all=dict(code=code, count=count, dir=side))   # the warm-up races too

    def advance(self, shift: np.ndarray, lp: tune.Loop, rng) -> tuple:
        """(code, count, DIR) of shift.size successive races with these wander shifts, the
        loop lp stepped race by race (its state carries on to the next call: a stream made
        in chunks, shiver.bitstream)."""
        total = shift.size
        code, count, side = np.empty(total, np.int64), np.empty(total, np.int64), np.empty(total, bool)
        for b0 in range(0, total, BLOCK):
            b1 = min(total, b0 + BLOCK)
            bseed = int(rng.integers(1 << 62))
            col: dict = {}
            r = b0
            while r < b1:
                c = lp.code
                if c not in col:
                    K, pos = self.walk([c], shift[b0:b1], np.random.default_rng([bseed, c]))
                    col[c] = (K[0], pos[0], np.flatnonzero((K[0] < tune.LO) | (K[0] >= tune.HI)))
                k, p, o = col[c]
                # races in the loop's window leave the code and clear the vote flop (the same
                # state after one of them as after many): step the loop once per run of them
                # and once per out-of-window race (tune.Loop.step, bit for bit)
                j = o[np.searchsorted(o, r - b0)] + b0 if o.size and o[-1] >= r - b0 else b1
                e = min(j + 1, b1)
                code[r:e], count[r:e], side[r:e] = c, k[r - b0:e - b0], p[r - b0:e - b0]
                if j > r:
                    lp.step(int(k[j - 1 - b0]), bool(p[j - 1 - b0]))
                if j < b1:
                    lp.step(int(k[j - b0]), bool(p[j - b0]))
                r = j + 1
        return code, count, side

    def generate(self, n: int, seed: int, info: dict | None = None) -> np.ndarray:
        m = -(-n // self.n_lsb)
        r = self.races(m, seed)
        k = r["count"]
        if info is not None:
            info.update(self.figures(r))
            info["_races"] = r
        q = k % 256                                            # Q0..Q7 as sampled
        sh = np.arange(self.n_lsb - 1, -1, -1)
        return ((q[:, None] >> sh) & 1).astype(np.uint8).ravel()[:n]

    def figures(self, r: dict) -> dict:
        k, c = r["count"], r["code"]
        codes, share = np.unique(c, return_counts=True)
        return dict(mean_count=float(np.minimum(k, 256).mean()), timeouts=float(np.mean(k >= 256)),
                    no_collapse=float(np.mean(k >= self.kcap)),
                    codes=" ".join(f"{a}:{b / c.size:.3f}" for a, b in zip(codes, share)))

    def bit_rate(self, **_) -> float:
        """n_lsb per run period (the run period is fixed: a 256-lap timeout must fit it)."""
        return self.n_lsb / self.t_run

    # ---------------------------------------------------------------- the entropy model
    def components(self, r: dict) -> list[tuple[float, int, float]]:
        """[(weight, code, wander shift)] of the stream's races: per code, the races' wander
        shifts in N_WANDER quantile bins, each at its bin's mean."""
        out, n = [], r["code"].size
        for c in np.unique(r["code"]):
            s = np.sort(r["shift"][r["code"] == c])
            for part in np.array_split(s, min(N_WANDER, s.size)):
                out.append((part.size / n, int(c), float(part.mean())))
        return out

    def hmin_model(self, r: dict | None = None) -> float:
        r = r if r is not None else self.races(1 << 16, 1)
        pmfs, ws = [], []
        for w, c, s in self.components(r):
            g, v, _, p = self.step(c)
            pmfs.append(value_pmf(g, v + (-s if p else s), self.sigma, self.kcap, self.n_lsb))
            ws.append(w)
        return hmin_components(pmfs, ws, self.n_lsb)


def _flicker(n, zeta, rng):
    """bitgen.flicker on the next power of two (a fast FFT), its first n samples."""
    from ...bitgen import flicker
    return flicker(1 << max(1, int(n - 1).bit_length()), zeta, rng)[:n]


def value_pmf(gap: float, v: float, sigma: float, kcap: int, n_lsb: int, n_shift: int = 32) -> np.ndarray:
    """P(delivered n_lsb value) of one race at toward-wall speed v (s per lap) from a gap,
    white jitter sigma per lap, for every sub-cycle offset u (rows): K = ceil(T + u),
    T ~ IG(gap/v, gap^2/sigma^2) (first passage); K > kcap (no collapse before the sample,
    and every race when v <= 0) delivers kcap mod 256."""
    m = 1 << n_lsb
    out = np.zeros((n_shift, m))
    fixed = (kcap % 256) % m
    if v <= 0:
        out[:, fixed] = 1.0
        return out
    mean, lam = gap / v, (gap / sigma) ** 2 if sigma > 0 else np.inf
    k = np.arange(0, kcap + 1, dtype=float)
    for i, u in enumerate(np.linspace(0.0, 1.0, n_shift, endpoint=False)):
        if np.isinf(lam):
            cdf = (k - u >= mean).astype(float)
        else:
            cdf = stats.invgauss.cdf(np.maximum(k - u, 0.0), mean / lam, scale=lam)
        p = np.diff(cdf)                                     # K = 1..kcap
        out[i] = np.bincount(np.arange(1, kcap + 1) % m, weights=p, minlength=m)
        out[i, fixed] += max(0.0, 1.0 - cdf[-1])
    return out


def hmin_components(pmfs: list, weights: list, n_lsb: int) -> float:
    """-log2(sum_j w_j max over offsets and values of p_j) / n_lsb: the average guessing
    probability of an attacker who knows each race's component (code, wander)."""
    w = np.asarray(weights, float)
    if not w.size or abs(w.sum() - 1) > 1e-6:
        raise ValueError(f"component weights sum to {w.sum()}, not 1")
    guess = sum(wj * float(np.max(p)) for wj, p in zip(w, pmfs))
    return float(-np.log2(guess) / n_lsb)


def from_row(r: dict, flicker_scale: float | None = None) -> CoreLoop:
    """The generator of one reports/rival_c_trim_jitter.csv row: the corner's nominal Plant
    (reports/rival_c_trim.csv, shiver.cores.c.tune.corner_plants), its fitted white and flicker
    jitter, and the walk's offset: the noisy races at the settled code collapse later than
    the noiseless one (mean count above count_clean), i.e. the noise slows the walk by
    offset = |d| - G/(mean_count - 1/2) per lap, G = (count_clean - 1/2)|d| the gap at the
    row's code, taken at every code (more timeouts near zero drift, the side that matters).
    flicker_scale (a cross-check's white-only reading: 0) multiplies the flicker."""
    from . import trim_jitter
    trim_jitter.check_row(r)
    cn = r["corner"].strip()
    plants = tune.corner_plants(trim.rows())
    if (cn, "nominal") not in plants:
        raise paths.ShiverError(f"no nominal plant of {cn} in {trim.CSV}")
    lap, code = float(r["lap_s"]), int(r["code"])
    fs = 1.0 if flicker_scale is None else flicker_scale
    g = CoreLoop(cn, plants[(cn, "nominal")], lap, float(r["kappa_sep"]) * np.sqrt(lap),
                 float(r["zeta"]) * fs, int(r["n_lsb"]))
    gap, v, _, _ = g.step(code)
    return replace(g, offset=v - gap / (float(r["mean_count"]) - 0.5))
