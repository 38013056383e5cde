"""Behavioural generators: each checked against an independent prediction of
its physics, and the planted fault (all jitter noise x 1/10) must fail the
entropy row of the specification."""
import numpy as np
import pytest
from scipy import integrate, stats

from shiver import bitgen as bg, bitstream as bs
from shiver import sp800_22 as st
from shiver.flows import bits_report

ROWS, SRC = bg.load_corners(bg.NOMINAL_CSV)


def row(rival, corner="ss"):
    return next(r for r in ROWS if r["rival"] == rival and r["corner"].startswith(corner))


def test_corner_table_has_every_rival_at_three_corners():
    for riv in "ABC":
        assert len({r["corner"] for r in ROWS if r["rival"] == riv}) >= 3


def test_flicker_is_flat_allan_deviation():
    """1/f fractional frequency: Allan deviation ~ zeta at every averaging time."""
    y = bg.flicker(2 ** 20, 3e-5, np.random.default_rng(0))
    for tau in (1, 10, 100, 1000):
        yb = y[: y.size // tau * tau].reshape(-1, tau).mean(axis=1)
        adev = np.sqrt(0.5 * np.mean(np.diff(yb) ** 2))
        assert 0.7 < adev / 3e-5 < 1.4, (tau, adev)


def _gen_a_chunked(p, n, seed):
    """shiver.bitstream's chunked stream of the same row, made in four chunks."""
    take = bs.stream(p, n, seed)
    return np.concatenate([take(n // 4) for _ in range(4)])


@pytest.mark.parametrize("gen", [bg.gen_a, _gen_a_chunked], ids=["gen_a", "bitstream_chunks"])
def test_rival_a_transition_rate_matches_white_jitter(gen):
    """Without flicker, the fast phase moves by delta = frac(Ts/Tf) + N(0, s^2)
    per sample (s = sqrt(2) kappa sqrt(Ts) / Tf); for a 50% square wave with a
    uniform phase P(bit changes | delta) = 2 dist(delta, Z). Predict, compare:
    bitgen.gen_a in one piece, and the bit-large run's chunked stream."""
    p = bg.RivalA(f_fast=5e9, f_slow=1e6, kappa=1.5e-8, zeta=0.0)
    x = gen(p, 400_000, 7)
    s = p.sigma_white() * p.f_fast
    d0 = (p.f_fast / p.f_slow) % 1.0

    def f(u):
        dd = (d0 + u) % 1.0
        return 2 * np.minimum(dd, 1 - dd) * stats.norm.pdf(u, 0, s)
    pred = integrate.quad(f, -8 * s, 8 * s, limit=400)[0]
    meas = np.mean(x[1:] != x[:-1])
    assert abs(meas - pred) < 5 * np.sqrt(pred * (1 - pred) / x.size), (meas, pred)


def test_rival_a_noiseless_is_deterministic():
    p = bg.RivalA(f_fast=5e9, f_slow=1e6, kappa=0.0, zeta=0.0)
    assert p.hmin_model() == 0.0
    x = bg.gen_a(p, 1000, 1)
    # Ts/Tf = 5000 exactly: the phase never moves, the bit never changes
    assert np.all(x == x[0])


def test_rival_b_mismatch_bias_is_static_and_vn_removes_it():
    """With jitter spanning many taps the phase is uniform, so P(1) is the
    summed length of the odd taps over the period: mismatch sets a bias."""
    d = np.array([12e-12, 18e-12] * 8)            # strongly mismatched line
    p = bg.RivalB(d, f_slow=1e6, kappa=4e-8, zeta=0.0)
    x = bg.gen_b(p, 400_000, 3)
    pred = d[1::2].sum() / d.sum()                 # 0.6
    assert abs(x.mean() - pred) < 5 * np.sqrt(0.25 / x.size)
    assert not st.frequency(x).passed
    assert st.bias(st.von_neumann(x)) < 0.01
    assert p.hmin_model() < -np.log2(pred) + 1e-3  # the model sees the bias too


def test_rival_c_counts_follow_inverse_gaussian():
    """edge-racing TRNG paper eqs. (8)-(9): mean = w0/drift, variance = mean^3/lambda."""
    p = bg.RivalC.from_ring(4e-8, 0.0, 8, 15e-12, 0.6e-12, kmax=4095)
    k = bg.collapse_counts(p, 40_000, np.random.default_rng(5))
    mean, lam = p.ig()
    # discrete laps: K = ceil(first-hitting time) adds ~1/2 to the mean
    assert abs(k.mean() - (mean + 0.5)) < 0.02 * mean
    assert abs(k.std() / np.sqrt(mean ** 3 / lam) - 1) < 0.05


def test_rival_c_flicker_independent_runs_vs_successive_runs():
    """independent=True: a fresh drift shift t_lap*(y1 - y2), y ~ N(0, zeta),
    per run (the record's independent transients); the default 1/f sequence
    over successive runs has Allan deviation zeta but wanders further."""
    p = bg.RivalC.from_ring(4e-8, 2e-4, 16, 80e-12, 3e-12, kmax=4095)
    mean, lam = p.ig()
    k = bg.collapse_counts(p, 40_000, np.random.default_rng(8), independent=True)
    sd_drift = np.sqrt(2) * p.zeta * p.t_lap / p.drift          # relative
    want = np.sqrt(mean ** 3 / lam + (mean * sd_drift) ** 2)
    assert abs(k.std() / want - 1) < 0.1
    k1f = bg.collapse_counts(p, 40_000, np.random.default_rng(8))
    assert k1f.std() > 1.5 * k.std()


def _pulse_table(g0=-2.8e-12, w0=670e-12):
    """A drift table like the tt race's (-2.9 ps/lap at 670 ps, -4 at 455,
    -10 at 340): |g| grows as the pulse narrows."""
    w = [w0]
    while w[-1] > 270e-12:
        w.append(w[-1] + g0 * (1 + (100e-12 / (w[-1] - 250e-12)) ** 2))
    w = np.array(w)
    return w, np.append(np.diff(w), -w[-1])


def test_rival_c_table_noiseless_count_is_table_length():
    w, g = _pulse_table()
    p = bg.RivalC.from_table(0.0, 0.0, 16, 79e-12, 3e-12, w, g, kmax=255)
    assert set(bg.collapse_counts(p, 5, np.random.default_rng(0))) == {w.size}
    assert abs(p.ig()[0] - (w.size - 0.5)) < 1e-9


def test_rival_c_constant_table_is_the_linear_walk():
    """A table with one drift everywhere walks like from_ring (same w0, sigma)."""
    lin = bg.RivalC.from_ring(4e-8, 0.0, 8, 15e-12, 0.6e-12, kmax=4095, w0=30e-12)
    w = 30e-12 - 0.6e-12 * np.arange(60)
    tab = bg.RivalC.from_table(4e-8, 0.0, 8, 15e-12, 0.6e-12, w, np.full(w.size, -0.6e-12), kmax=4095)
    a = bg.collapse_counts(lin, 40_000, np.random.default_rng(1))
    b = bg.collapse_counts(tab, 40_000, np.random.default_rng(2))
    assert abs(a.mean() / b.mean() - 1) < 0.02 and abs(a.std() / b.std() - 1) < 0.05


def test_rival_c_additive_shift_on_a_growing_drift_moves_the_count_less():
    """An additive drift shift moves a linear walk's count by -1 x its relative
    early-drift change, a walk whose drift grows near the wall by less."""
    w, g = _pulse_table()
    slopes = []
    for gg in (np.full(w.size, -3e-12), g):
        ww = w if gg is g else 670e-12 - 3e-12 * np.arange(w.size)
        p = bg.RivalC.from_table(5e-9, 3e-4, 16, 79e-12, 3e-12, ww, gg, kmax=1023)
        k, e = bg.collapse_counts(p, 20_000, np.random.default_rng(3), independent=True, early=40)
        ok = np.isfinite(e)
        slopes.append(np.polyfit(e[ok] / e[ok].mean() - 1, k[ok] / k[ok].mean() - 1, 1)[0])
    assert abs(slopes[0] + 1) < 0.1, slopes
    assert -0.9 < slopes[1] < -0.4, slopes


def test_rival_c_kmax_saturates():
    p = bg.RivalC.from_ring(4e-8, 0.0, 8, 15e-12, 0.06e-12, kmax=255)   # mean ~1000
    k = bg.collapse_counts(p, 2000, np.random.default_rng(6))
    assert k.max() == 255 and np.mean(k == 255) > 0.9


def test_rival_c_drop_timeouts_gives_no_bit_for_a_timed_out_run():
    """--drop-timeouts: the bits are the LSBs of the runs that collapsed, in
    order; saturated counts (all odd: 255) no longer push P(1) up."""
    from dataclasses import replace
    p = bg.RivalC.from_ring(4e-8, 0.0, 8, 15e-12, 0.27e-12, kmax=255, n_lsb=1)   # mean ~220, sd ~34
    ks: list = []
    x = bg.gen_c(replace(p, drop_timeouts=True), 2000, 9, ks)
    k = ks[0]
    assert 0.05 < np.mean(k == 255) < 0.3
    assert np.array_equal(x, (k[k < 255][:2000] & 1).astype(np.uint8))
    assert bg.gen_c(p, 2000, 9).mean() > x.mean() + 0.05


def test_seed_reproducible():
    p = bg.make_rival(row("A"))
    assert np.array_equal(bg.gen_a(p, 5000, 11), bg.gen_a(p, 5000, 11))
    assert not np.array_equal(bg.gen_a(p, 5000, 11), bg.gen_a(p, 5000, 12))


@pytest.mark.parametrize("rival", "ABC")
def test_nominal_slow_corner_passes_entropy_row(rival):
    r = bits_report.evaluate(row(rival), 200_000)
    assert r["h_check"].passed, r["h_check"]
    assert r["vn_check"].passed


def _faulted(tmp_path, rival, white=False):
    """row(rival) (the placeholder table's ss row) from a copy of that table with the planted
    fault's patch applied (tests/faults/noise_tenth.patch; white: noise_white_tenth.patch)."""
    import noise_fault
    nominal = noise_fault.copies(tmp_path / "tables", white)[-1]
    assert nominal.name == bg.NOMINAL_CSV.name
    return next(r for r in bg.load_corners(nominal)[0] if r["rival"] == rival and r["corner"].startswith("ss"))


@pytest.mark.parametrize("rival", "ABC")
def test_planted_fault_noise_tenth_fails_entropy_row(rival, tmp_path):
    """trnoise x 1/10 (kappa and zeta; C: its white, flicker and offset): the model H_min
    falls below 0.9."""
    r = bits_report.evaluate(_faulted(tmp_path, rival), 200_000)
    assert not r["h_check"].passed, r["h_check"]
    assert r["h_model"] < 0.8


def test_planted_fault_white_only_tenth_still_fails(tmp_path):
    """kappa / 10 with flicker untouched: the stream may still look random
    (flicker is correlated, not entropy), but the entropy row must fail."""
    r = bits_report.evaluate(_faulted(tmp_path, "A", white=True), 200_000)
    assert not r["h_check"].passed


def test_make_bits_writes_ge_1e6_bits(tmp_path):
    one = [row("C", "tt")]
    r = bits_report.evaluate(one[0], 1_000_000, out_dir=tmp_path)
    f = tmp_path / f"C_{one[0]['corner']}.bin"
    assert f.stat().st_size * 8 >= 1_000_000 and r["n"] >= 1_000_000
