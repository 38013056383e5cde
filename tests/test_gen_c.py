"""Rival C's generator with the drift trim and the tuning loop (shiver.cores.c.gen, issue 18
item 4): its counts against independent counts (the plant's noiseless count, a direct
Monte Carlo of the walk with the loop frozen, the inverse-Gaussian tail), the loop
stepping race for race as tune.Loop, the min-entropy model that sees the timeouts, the
committed jitter table (reports/rival_c_trim_jitter.csv) and its garbling, and the figures
CI holds for C from 10^6-bit streams at tt, ss and ff (min_entropy = min(model, MCV)).
Cost: no ngspice; each 10^6-bit stream ~3-7 s of one core (the walk: mean count x races x
codes held, in 16-lap numpy chunks), the model ~1 s."""
from __future__ import annotations

import numpy as np
import pytest
from scipy import stats

from shiver import bitgen, cores, figures, paths, spec
from shiver.cores.c import gen as gen_c, trim, trim_jitter, tune
from shiver.flows import bits_report

import noise_fault

TT, SS, FF = "mos_tt_1.20V_27C", "mos_ss_1.08V_125C", "mos_ff_1.32V_m40C"


@pytest.fixture(scope="module")
def plants():
    return tune.corner_plants(trim.rows())


def core(plants, cn=TT, sigma=1.3e-12, zeta=0.0, lap=1347e-12, **kw):
    return gen_c.CoreLoop(cn, plants[(cn, "nominal")], lap, sigma, zeta, 1, **kw)


# ---------------------------------------------------------------- the walk against independent counts
@pytest.mark.parametrize("cn", [TT, SS, FF])
def test_noiseless_walk_counts_the_plant(plants, cn):
    """sigma = zeta = 0, loop frozen: every race at code c collapses at the Plant's count
    there (its race's count at a raced code), on the Plant's side (DIR)."""
    p = plants[(cn, "nominal")]
    for c in range(10, 22):
        n = int(p.count(c))
        if n >= 256:
            continue
        r = core(plants, cn, sigma=0.0, hold=c, warmup=0).races(64, 1)
        assert set(r["count"].tolist()) == {n}, (cn, c, n, set(r["count"].tolist()))
        assert set(r["all"]["dir"].tolist()) == {not bool(p.mode_neg(c))}, (cn, c)


def direct_walk(g: float, v: float, wall: float, sigma: float, kcap: int, m: int, seed: int) -> np.ndarray:
    """Laps to the first wall of x = g - k v + sigma W_k (kcap: none), lap by lap."""
    rng = np.random.default_rng(seed)
    x, k, out = np.full(m, g), 0, np.full(m, kcap)
    live = np.arange(m)
    while live.size and k < kcap:
        k += 1
        x = x - v + sigma * rng.standard_normal(live.size)
        hit = (x <= 0) | (x >= wall)
        out[live[hit]] = k
        live, x = live[~hit], x[~hit]
    return out


def test_frozen_noisy_walk_agrees_with_direct_monte_carlo_and_the_ig_tail(plants):
    """tt, code 16 (the Plant's count 210, near the 256-lap timeout), white jitter x4 so
    that a fair share times out: the generator's mean count and timeout share against a
    lap-by-lap walk written here and the inverse-Gaussian tail P(T > 256) (0.196 against
    the walk's 0.20)."""
    g = core(plants, sigma=4e-12, hold=16, warmup=0)
    m = 40_000
    k = g.races(m, 3)["count"]
    gap, v, other, pos = g.step(16)
    assert not pos and gap == pytest.approx(209.5 * 1.043e-12, rel=1e-3)     # the raced count and drift
    d = direct_walk(gap, v, gap + other, g.sigma, g.kcap, m, 4)
    to_g, to_d = np.mean(k >= 256), np.mean(d >= 256)
    # the walk sees the wall once per lap: the continuous first passage to a wall moved by
    # the mean overshoot 0.5826 sigma (Siegmund's correction for a Gaussian walk)
    eff = gap + 0.5826 * g.sigma
    mean, lam = eff / v, (eff / g.sigma) ** 2
    to_ig = stats.invgauss.sf(256, mean / lam, scale=lam)
    assert 0.1 < to_g < 0.5, to_g
    tol = 5 * np.sqrt(to_g * (1 - to_g) / m)
    assert abs(to_g - to_d) < 1.5 * tol and abs(to_g - to_ig) < tol, (to_g, to_d, to_ig)
    a, b = np.minimum(k, 256), np.minimum(d, 256)
    assert abs(a.mean() - b.mean()) < 5 * a.std() / np.sqrt(m / 2), (a.mean(), b.mean())


def test_loop_steps_race_for_race_as_tune_loop(plants):
    """The block-wise loop of races() gives the codes tune.Loop gives stepped race by race
    over the same counts and DIR, from reset, with a wander large enough to move it."""
    g = core(plants, sigma=1.3e-12, zeta=2e-3, warmup=0)
    r = g.races(3 * gen_c.BLOCK // 2, 5)["all"]
    lp, codes = tune.Loop(), []
    for k, d in zip(r["count"], r["dir"]):
        codes.append(lp.code)
        lp.step(int(k), bool(d))
    assert np.array_equal(np.array(codes), r["code"])
    assert len(set(codes)) >= 3, set(codes)        # the case does move the loop


def test_wrap_and_timeout_value(plants):
    """Q = K mod 256: a race that never collapses before the sample delivers kcap mod 256."""
    g = core(plants, sigma=0.0, hold=16, warmup=0, t_run=tune.TIMEOUT * 1347e-12 * 0.5 + 25e-9)
    assert g.kcap < 210
    info: dict = {}
    x = g.generate(100, 1, info)
    assert set(info["_races"]["count"].tolist()) == {g.kcap} and np.all(x == g.kcap % 2)
    assert info["no_collapse"] == 1.0 and info["timeouts"] == 0.0     # no OVF below 256 laps


# ---------------------------------------------------------------- the min-entropy model
def test_hmin_components_takes_the_largest_guess_in_either_order():
    a, b = np.array([[0.7, 0.3]]), np.array([[0.5, 0.5]])
    want = -np.log2(0.25 * 0.7 + 0.75 * 0.5)
    assert gen_c.hmin_components([a, b], [0.25, 0.75], 1) == pytest.approx(want)
    assert gen_c.hmin_components([b, a], [0.75, 0.25], 1) == pytest.approx(want)
    # the worst sub-cycle offset (rows) too, in either row order
    c = np.array([[0.5, 0.5], [0.2, 0.8]])
    assert gen_c.hmin_components([c], [1.0], 1) == pytest.approx(-np.log2(0.8))
    assert gen_c.hmin_components([c[::-1]], [1.0], 1) == pytest.approx(-np.log2(0.8))
    with pytest.raises(ValueError):
        gen_c.hmin_components([a, b], [0.5, 0.4], 1)


@pytest.mark.parametrize("pt,passes", [(0.060, True), (0.085, False)])
def test_forced_timeout_mass_either_side_of_the_limit(pt, passes):
    """A fixed delivered value of mass pt on a fair bit: H = -log2((1 + pt)/2), 0.916 and
    0.882 either side of 0.9 (pt ~0.072)."""
    p = np.array([[(1 - pt) / 2, (1 - pt) / 2 + pt]])
    h = gen_c.hmin_components([p], [1.0], 1)
    assert h == pytest.approx(-np.log2((1 + pt) / 2))
    assert spec.check("min_entropy", h).passed is passes


def test_value_pmf_timeout_mass_drops_hmin():
    """The same race sampled earlier (kcap 220 against 634 laps, mean 209.5): the mass beyond the
    sample becomes one fixed value and H_min falls; no drift toward the wall: H_min 0."""
    g, v, s = 468e-12, 468e-12 / 209.5, 4e-12
    h = [gen_c.hmin_components([gen_c.value_pmf(g, v, s, kc, 1)], [1.0], 1) for kc in (634, 220)]
    assert h[0] > 0.95 and h[1] < 0.9, h
    assert gen_c.hmin_components([gen_c.value_pmf(g, -v, s, 634, 1)], [1.0], 1) == 0.0


def test_frequent_timeouts_fail_the_entropy_row_model_and_stream(plants):
    """tt, the loop frozen, the noise slowing the walk by 0.25 ps/lap, sampled one lap
    after the 256-lap timeout: at code 16 (noiseless count 210) about half the races time
    out and never collapse, and deliver one fixed bit.  The model sees it and fails 0.9,
    the stream's MCV agrees; code 15 (count 77) passes."""
    short = (tune.TIMEOUT + 1.5) * 1347e-12 + 20.5e-9
    bad = core(plants, sigma=2e-12, hold=16, warmup=0, t_run=short, offset=0.25e-12)
    good = core(plants, sigma=2e-12, hold=15, warmup=0, t_run=short, offset=0.25e-12)
    assert bad.kcap == tune.TIMEOUT + 1
    from shiver import sp800_22 as st
    for g, ok in ((bad, False), (good, True)):
        info: dict = {}
        x = g.generate(200_000, 7, info)
        h = g.hmin_model(info["_races"])
        mcv = st.mcv_min_entropy(x)
        print(f"code {g.hold}: model {h:.4f}, MCV {mcv:.4f}", {k: v for k, v in info.items() if k != "_races"})
        assert h <= mcv + 0.02, (h, mcv)            # 2e5 bits: the MCV bound sits ~0.01 below 1
        assert spec.check("min_entropy", min(h, mcv)).passed is ok, (g.hold, h, mcv, info)
        assert (info["timeouts"] > 0.3 and info["no_collapse"] > 0.3) is not ok, info


# ---------------------------------------------------------------- the committed jitter table
def test_committed_table_is_the_settled_code_and_its_race(plants):
    """Each row's code is where the loop settles on the nominal die (tune.settled_codes),
    and its noiseless race there counts what the characterisation race did."""
    rows = trim_jitter.rows()
    codes = tune.settled_codes()
    raced = {(r["corner"], r["code"]): r for r in trim.rows() if r["die"] == "nominal"}
    assert {r["corner"] for r in rows} == {TT, SS, FF}
    for r in rows:
        assert int(r["code"]) == codes[(r["corner"], "nominal")], r["corner"]
        assert int(r["count_clean"]) == int(raced[(r["corner"], r["code"])]["count"]), r["corner"]
        assert float(r["floor_share"]) < 0.1, r["corner"]


@pytest.mark.parametrize("garble", ["kappa=abc", "kappa=-1e-8", "zeta=", "drop:lap_s", "empty"])
def test_garbled_jitter_table_fails(tmp_path, garble):
    src = paths.need(trim_jitter.CSV, "make rival_c-trim-jitter").read_text().splitlines()
    head = next(i for i, ln in enumerate(src) if not ln.startswith("#"))
    cols = src[head].split(",")
    rows = [ln.split(",") for ln in src[head + 1:]]
    if garble == "empty":
        rows = []
    elif garble.startswith("drop:"):
        j = cols.index(garble[5:])
        cols, rows = cols[:j] + cols[j + 1:], [r[:j] + r[j + 1:] for r in rows]
    else:
        c, v = garble.split("=")
        rows[0][cols.index(c)] = v
    f = tmp_path / "bad.csv"
    f.write_text("\n".join(src[:head] + [",".join(cols)] + [",".join(r) for r in rows]) + "\n")
    with pytest.raises(ValueError):
        trim_jitter.rows(f)
    if rows:
        with pytest.raises(ValueError):
            cores.generator(paths.csv_rows(f)[0])


def test_missing_jitter_table_fails(tmp_path):
    with pytest.raises(paths.ShiverError):
        trim_jitter.rows(tmp_path / "none.csv")


# ---------------------------------------------------------------- C's figures in CI
@pytest.fixture(scope="module")
def streams():
    return {r["corner"]: (r, bits_report.evaluate(r, 1_000_000)) for r in trim_jitter.rows()}


@pytest.mark.parametrize("cn", [TT, SS, FF])
def test_min_entropy_with_the_loop(streams, cn):
    """min(model, MCV) of 10^6 bits of the trimmed core with its loop, held against
    min_entropy; the SP800-22 p-values and the loop's figures go with it."""
    r, e = streams[cn]
    assert e["n"] == 1_000_000
    src = (f"tests/test_gen_c.py: gen_c (trimmed core + loop) 10^6 bits, reports/{trim_jitter.CSV.name} "
           f"(code {r['code']}), model {e['h_model']:.4f}, MCV {e['h_mcv']:.4f}; mean count {e['mean_count']:.1f}, "
           f"timeouts {100 * e['timeouts']:.3f} %, codes {e['codes']}; SP800-22 1x10^6 "
           f"{'PASS' if e['stats_pass'] else 'FAIL'} (p freq {e['frequency']:.3g}, runs {e['runs']:.3g})")
    print(src)
    figures.hold("C", "min_entropy", f"{cn} with the loop", min(e["h_model"], e["h_mcv"]), src)


def test_planted_fault_noise_tenth_fails_with_the_loop():
    """The noise/10 planted fault (white jitter, flicker and the noise's offset x 0.1) on the
    slowest corner's row: the model, which credits only the white jitter given the code and
    the wander, falls below 0.9; the row as committed passes."""
    r = next(x for x in trim_jitter.rows() if x["corner"] == SS)
    hs = []
    for scale in (1.0, 0.1):
        g = gen_c.from_row(noise_fault.scaled(r, scale))
        hs.append(g.hmin_model(g.races(1 << 15, 2)))
    assert spec.check("min_entropy", hs[0]).passed and not spec.check("min_entropy", hs[1]).passed, hs


def _spread_p(r, **kw):
    """Two-sided chi2 p of the noisy races' count variance (the committed row) against the
    generator frozen at the row's code with a fresh flicker draw per race (what independent
    transients see), 2x10^4 races."""
    from dataclasses import replace
    g = replace(gen_c.from_row(r), hold=int(r["code"]), warmup=0, wander=False, **kw)
    k = g.races(20_000, 4)["count"]
    n, s = int(r["runs"]), float(r["sd_count"])
    chi = (n - 1) * s ** 2 / k.var()
    return 2 * min(stats.chi2.cdf(chi, n - 1), stats.chi2.sf(chi, n - 1)), k


@pytest.mark.parametrize("cn", [TT, SS, FF])
def test_generator_spread_is_the_noisy_races_spread(cn):
    """The count spread of the committed noisy races (20 / 16 / 16 at tt / ss / ff)
    against the generator's (white + flicker as fitted): p 0.56 / 0.59 / 0.11; the means
    agree by the offset's construction (checked to 3 standard errors)."""
    r = next(x for x in trim_jitter.rows() if x["corner"] == cn)
    p, k = _spread_p(r)
    assert p > 1e-3, (cn, p, k.std(), r["sd_count"])
    assert abs(k.mean() - float(r["mean_count"])) < 3 * float(r["sd_count"]) / np.sqrt(int(r["runs"]))


def test_generator_spread_without_flicker_fails_at_tt():
    """The same check with the flicker left out (white only): the spread falls to a third
    and the check fails -- the test can see a generator that drops the wander."""
    r = next(x for x in trim_jitter.rows() if x["corner"] == TT)
    p, k = _spread_p(r, zeta=0.0)
    assert p < 1e-3, (p, k.std())
