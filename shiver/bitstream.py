"""The behavioural generators of shiver.bitgen (A, B) and shiver.cores.c.gen (C with its loop) as
streams made chunk by chunk, with bounded memory, for the larger bit run (shiver.flows.bits_large):
the state a chunk ends in (the fast ring's phase, the loop's code and vote flop, the 1/f
wander) is where the next one starts, so 100 chunks of 10^6 bits are one 10^8-bit stream.

The physics is bitgen's (its docstring): white jitter as independent Gaussian increments,
each ring's 1/f fractional-frequency wander with Allan deviation zeta at one interval.  The
wander here is a bank of first-order (AR(1)) processes, one pole per octave from the whole
stream's length down to one sample, weighted to a 1/f spectrum (a sum of Lorentzians with
log-spaced corners, the top one at TOP) and scaled analytically to zeta: the same law as bitgen.flicker, which
synthesises one whole record by FFT and so needs it all in memory; the bank needs a few
numbers of state.  It starts in its stationary state (the wander is present from sample 0).

Restart (SP800-90B §3.1.4, `restarts`): the source as it comes out of a restart.  A and B:
both rings start at EN in phase (the noiseless start-up is the same every time), so the
first sample's phase is fixed, its jitter one period's; the device's 1/f wander is not reset
(each restart sees the stationary wander afresh).  C: the loop from reset (its mid code),
every race delivered from the first (the core has no warm-up discard; the long stream's
first gen_c.WARMUP races are its model's settling and are not delivered).
"""
from __future__ import annotations

from dataclasses import replace

import numpy as np
from scipy.signal import lfilter

from . import bitgen

# the bank's top corner (rad/sample): placed so that the Allan deviation from 10 to 10^4
# samples follows bitgen.flicker's within 5 % (tests/test_bits_large.py); at pi the near-white
# top pole lifts the one-sample deviation, to which the bank is scaled, over the rest
TOP = 0.4 * np.pi

class Flicker:
    """Fractional-frequency 1/f noise, Allan deviation zeta at one interval, made chunk by
    chunk (take) for a stream of up to `span` samples."""

    def __init__(self, zeta: float, span: int, rng):
        self.zeta, self.rng = float(zeta), rng
        n = max(1, int(np.ceil(np.log2(max(span, 2)))))
        w = TOP * 2.0 ** -np.arange(n)                       # corner frequencies, rad/sample
        self.rho = np.exp(-w)
        g2 = 1 - self.rho                                    # Lorentzian weights: equal per octave
        self.g = np.sqrt(g2)
        adev2 = float(np.sum(g2 / (1 + self.rho)))           # 1/2 E[(y[n+1] - y[n])^2] of the sum
        self.scale = self.zeta / np.sqrt(adev2) if zeta else 0.0
        self.state = rng.standard_normal(n) / np.sqrt(1 - self.rho ** 2)   # stationary start

    def take(self, m: int) -> np.ndarray:
        if not self.zeta:
            return np.zeros(m)
        y = np.zeros(m)
        e = self.rng.standard_normal((self.rho.size, m))
        for k, r in enumerate(self.rho):
            a, zf = lfilter([1.0], [1.0, -r], e[k], zi=[r * self.state[k]])
            self.state[k] = a[-1]
            y += self.g[k] * a
        return y * self.scale


def _ring_stream(p, span: int, seed: int, phase0: float | None):
    """Chunks (callable m -> bits) of rival A or B: the fast ring's phase at each slow edge."""
    rng = np.random.default_rng(seed)
    if isinstance(p, bitgen.RivalA):
        Tf, duty = 1.0 / p.f_fast, p.duty
    else:
        d = np.asarray(p.tap_delays, float)
        Tf, edges = d.sum(), np.cumsum(d)[:-1]
    Ts = 1.0 / p.f_slow
    fl = [Flicker(p.zeta, span, rng) for _ in range(2)]
    st = {"ph": rng.random() if phase0 is None else phase0}

    def take(m: int) -> np.ndarray:
        white = p.kappa * np.sqrt(Ts) * (rng.standard_normal(m) + rng.standard_normal(m))
        inc = (Ts / Tf) % 1.0 + (white + Ts * (fl[0].take(m) + fl[1].take(m))) / Tf
        ph = (st["ph"] + np.cumsum(inc)) % 1.0
        st["ph"] = float(ph[-1])
        if isinstance(p, bitgen.RivalA):
            return (ph < duty).astype(np.uint8)
        return (np.searchsorted(edges, ph * Tf, side="right") & 1).astype(np.uint8)
    return take


def _core_stream(g, span: int, seed: int, warmup: bool, keep: dict | None):
    """Chunks of rival C with its loop (gen_c.CoreLoop): races at the loop's code, the loop
    stepped race by race across chunks.  keep: every 100th race's code and wander shift
    are appended (the entropy model's sample of the whole stream)."""
    rng = np.random.default_rng(seed)
    fl = [Flicker(g.zeta, span // g.n_lsb + g.warmup + 1, rng) for _ in range(2)]
    lp = g.loop()
    shift = lambda m: g.t_lap * (fl[0].take(m) - fl[1].take(m))
    if warmup:
        g.advance(shift(g.warmup), lp, rng)
    sh = np.arange(g.n_lsb - 1, -1, -1)

    def take(m: int) -> np.ndarray:
        r = -(-m // g.n_lsb)
        s = shift(r)
        code, count, _ = g.advance(s, lp, rng)
        if keep is not None:
            keep.setdefault("code", []).append(code[::100])
            keep.setdefault("shift", []).append(s[::100])
            keep.setdefault("count", []).append(count[::100])
        return (((count % 256)[:, None] >> sh) & 1).astype(np.uint8).ravel()[:m]
    return take


def stream(p, span: int, seed: int, keep: dict | None = None):
    """take(m) -> the next m bits of one stream of at most `span` bits."""
    if hasattr(p, "advance"):
        return _core_stream(p, span, seed, True, keep)
    return _ring_stream(p, span, seed, None)


def restarts(p, rows: int, cols: int, seed: int, span: int) -> np.ndarray:
    """rows x cols: each row the first cols bits after one restart (docstring); the wander
    is the bank of a `span`-bit stream, so each restart meets its slow part afresh."""
    rng = np.random.default_rng(seed)
    out = np.empty((rows, cols), np.uint8)
    for i in range(rows):
        s = int(rng.integers(1 << 62))
        if hasattr(p, "advance"):
            take = _core_stream(replace(p, warmup=0), span, s, False, None)
        else:
            take = _ring_stream(p, span, s, 0.0)
        out[i] = take(cols)
    return out
