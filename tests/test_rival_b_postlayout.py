"""Rival B pre- vs post-layout re-simulation (blocks/rival_b/layout.py resim):
the kpex 2.5D netlist of the whole core, bound by port name, against the
schematic's blocks, noiseless, in short windows (slow ring ~3 periods with the
fast ring held; fast ring ~20 periods with everything running); f_slow
(= bit rate), f_fast / tap delay and I_core.  The bit_rate and core_current
rows are recorded (shiver.figures, corner '<corner> pre-layout' /
'<corner> post-layout') and must hold.

CI runs kpex (~2 min) and the post-layout windows at tt, ss and ff (ff: least
core_current margin, ss: least bit-rate margin); accepted time points of the
5 windows: tt 33.9k, ss 57.5k, ff 23.8k, with the fast window sized for the second
floorplan (layout.POST_FAST).  The rest (max-step check, the pre-layout side) is
too long for CI: `make rival_b-resim` runs it all and its table is committed in
reports/rival_b_signoff.md, which test_committed_resim reads and holds.

Entropy after layout at ss (where the min_entropy row binds): the row's figure
is H_min at the 95 % lower bound of the slow-ring kappa pooled over independent
runs (reports/rival_b_post_pool.csv, `make rival_b-post-pool`; trnoise is not
seedable, issue 16, so one run is one draw).  CI's short form (200 slow
periods, one run) is a consistency gate on that pool (kappa_s within x1.4 of
the pooled mean) and records vn_bias."""
import importlib.util

import pytest

from shiver import figures, paths, signoff, spec, spice, unmet

_spec = importlib.util.spec_from_file_location("rb_layout_resim", paths.BLOCKS / "rival_b" / "layout.py")
L = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(L)
SRC = "tests/test_rival_b_postlayout.py (blocks/rival_b/layout.py resim, kpex 2.5D, noiseless windows)"


OUT = paths.BUILD / "rival_b_layout" / "tests" / "resim"


@pytest.fixture(scope="module")
def post():
    """kpex once per pytest run: the xdist workers of one run share the
    extraction under a file lock; a later run always extracts afresh."""
    return signoff.once_per_run(OUT, lambda rerun: L.post_netlist(
        L.extracted(OUT / "pex", rerun=rerun), OUT / "rival_b_post.spice"))


def _hold(name, tag, v, src=SRC):
    """Record bit rate and core current; the misses not listed in spec/unmet.toml."""
    out = []
    for row, x in (("bit_rate", v["f_slow"]), ("core_current", v["i_core"])):
        rec = figures.record("B", row, f"{name} {tag}", x, src)
        print(rec["key"], rec["measured"], rec["limit"])
        out += unmet.misses([rec])
    return out


def test_ports_bound(post):
    """Ports bound by name; every ring node found, the slow ring's exposed as ports for .ic."""
    path, nodes = post
    from shiver import resim as rs
    ports = rs.ports(path.read_text(), "rival_b")
    for p in ("VDD", "VSS", "CLK", "BIT"):
        assert p in ports
    assert all(nodes[f"s{k}"] in ports and nodes[f"f{k}"] in ports for k in range(5))


@pytest.mark.parametrize("corner", [spice.TT, spice.SLOW, spice.FAST], ids=["tt", "ss", "ff"])
def test_post_layout(post, corner):
    """Post-layout bit rate and core current at tt and the two extreme corners
    against the spec (ff: least current margin; ss: least bit-rate margin)."""
    v = L.resim(corner, *post)
    print(spice.corner_name(corner), v)
    assert v["steps"] > 0
    assert not _hold(spice.corner_name(corner), "post-layout", v)


RESIM_MD = paths.REPORTS / "rival_b_signoff.md"
NUM = r"([-+\d.]+)"


def committed_resim() -> dict:
    """The table `make rival_b-resim` prints (blocks/rival_b/layout.py resim_table),
    as committed in reports/rival_b_signoff.md: {corner: {pre: {...}, post: {...}}}
    and the max-step check {d_fast, d_slow} (fractions)."""
    import re
    text = RESIM_MD.read_text()
    rows = re.findall(rf"^\| (mos_\S+) \| {NUM} / {NUM} \| {NUM} / {NUM} \| {NUM} / {NUM} \| "
                      rf"{NUM} / {NUM} \| {NUM} / {NUM} \|$", text, re.M)
    out = {}
    for name, *x in rows:        # the last table of the file is the current floorplan's
        x = list(map(float, x))
        out[name] = {tag: dict(f_slow=x[0 + k] * 1e6, f_fast=x[2 + k] * 1e6, t_tap=x[4 + k] * 1e-12,
                               i_core=x[6 + k] * 1e-6) for k, tag in ((0, "pre-layout"), (1, "post-layout"))}
    m = re.findall(rf"Max-step check \(post-layout, tt\): f_fast .*?\({NUM} %\); f_slow .*?\({NUM} %\)", text)
    step = dict(d_fast=float(m[-1][0]) / 100, d_slow=float(m[-1][1]) / 100) if m else None
    return out, step


def test_committed_resim():
    """The committed `make rival_b-resim` table: present and parsed at tt, ss and ff;
    pre- and post-layout bit rate and current held (and recorded) against the spec;
    the layout only adds capacitance (both rings slower post-layout); tap delay =
    1 / (10 f_fast); the max-step check within 1 %."""
    res, step = committed_resim()
    assert set(res) == {spice.corner_name(c) for c in spice.SHORT_CORNERS}, sorted(res)
    src = "reports/rival_b_signoff.md (make rival_b-resim: kpex 2.5D, noiseless split windows)"
    bad = []
    for name, d in res.items():
        pre, po = d["pre-layout"], d["post-layout"]
        assert po["f_slow"] < pre["f_slow"] and po["f_fast"] < pre["f_fast"], name
        for v in (pre, po):
            assert abs(v["t_tap"] * 10 * v["f_fast"] - 1) < 0.01, (name, v)
        bad += _hold(name, "pre-layout", pre, src) + _hold(name, "post-layout", po, src)
    assert step and abs(step["d_fast"]) < 0.01 and abs(step["d_slow"]) < 0.01, step
    assert not bad, bad


# --- entropy after layout: noisy benches on the extracted core (shiver.rival_b post mode)
# short form of `make rival_b-post`: fewer slow periods and tap periods
SHORT = dict(slow_periods=200, tap_periods=6)
POOL_SRC = ("reports/rival_b_post_pool.csv (make rival_b-post-pool: {n} independent noisy slow benches of the kpex "
            "core, {p} slow periods each; H_min = jitter.hmin_B at kappa_lo = pooled mean - 1.645 SE, kappa_f and "
            "tap delays of reports/rival_b_postlayout.json)")


def _entropy(corner, post):
    from shiver import rival_b as rb
    d = rb.post_corner(corner, post, **SHORT)
    b = rb.bits_row(d, n=1_000_000)
    print(d["slow"]["kappa"], d["fast"]["delays"], d["hmin"], b)
    return d, b


@pytest.fixture(scope="module")
def pooled():
    """The committed pool of `make rival_b-post-pool` and its figures (no ngspice)."""
    from shiver import rival_b as rb
    rows = rb.pool_read()
    return rows, rb.pool_figure(rows)


def test_ss_post_layout_min_entropy_pooled(pooled):
    """The min_entropy row at the slowest corner post-layout: one run's slow-ring
    kappa is a random draw (unseeded trnoise, issue 16), so the row's figure is
    H_min at the one-sided 95 % lower bound of kappa_s pooled over the committed
    independent runs (reports/rival_b_post_pool.csv, `make rival_b-post-pool`),
    min with the MCV of 10^6 generator bits at that bound.  The runs must be
    independent draws of the same bench at ss, and the committed report must
    state the figures computed here."""
    from shiver import rival_b as rb
    rows, fig = pooled
    st = fig["stats"]
    k = [x["kappa"] for x in rows]
    assert {x["corner"] for x in rows} == {spice.corner_name(spice.SLOW)}
    assert st["n"] >= 8 and all(x["periods"] >= 400 and x["steps"] > 0 for x in rows), rows
    assert len(set(k)) == len(k) and all(v > 0 for v in k)               # independent, noisy draws
    assert [x["run"] for x in rows] == list(range(len(rows)))
    assert st["lo"] == pytest.approx(st["mean"] - 1.645 * st["sd"] / len(k) ** 0.5, rel=1e-12)
    assert fig["hmin_lo"] <= fig["hmin_mean"] and fig["figure"] <= fig["hmin_lo"] + 1e-12
    md = rb.POOL_MD.read_text()
    for x in (f"{fig['figure']:.4f} bit/bit", f"{fig['hmin_mean']:.4f}", f"{st['mean']:.4g}", f"{st['lo']:.4g}",
              f"Cost: {fig['steps']} accepted"):
        assert x in md, x
    rec = figures.record("B", "min_entropy", f"{spice.corner_name(spice.SLOW)} post-layout", fig["figure"],
                         POOL_SRC.format(n=st["n"], p=rows[0]["periods"]),
                         measured=f"{fig['figure']:.4f} bit/bit at kappa_lo (pooled mean: {fig['hmin_mean']:.4f})")
    print(rec["key"], rec["measured"], "kappa mean", st["mean"], "lo", st["lo"], "rel sd", st["rel_sd"])
    unmet.hold(rec)


@pytest.mark.parametrize("ratio,ok", [(1.0, True), (1.39, True), (1 / 1.39, True), (1.41, False),
                                      (1 / 1.41, False), (2.0, False), (0.5, False)])
def test_pool_gate_just_past_each_side(pooled, ratio, ok):
    """The short form's consistency gate (rival_b.pool_gate, factor POOL_GATE = 1.4
    about the pooled mean): a stub kappa_s just inside passes, just past each
    side fails, and a bench that doubles or halves kappa_s fails."""
    from shiver import rival_b as rb
    mean = pooled[1]["stats"]["mean"]
    assert rb.POOL_GATE == 1.4
    assert rb.pool_gate(ratio * mean, mean) is ok


def test_pool_gate_width_against_repeatability(pooled):
    """The gate's factor against the short form's expected repeatability (the
    pool's rel. sd scaled by sqrt(400/200) to the short form's record,
    rival_b.gate_margins): each bound at least 2.5 sd from the pooled mean (a
    sound run seldom fails it), a doubled or halved kappa_s at least 4 sd
    away (a broken bench fails it)."""
    from shiver import rival_b as rb
    rows, fig = pooled
    assert SHORT["slow_periods"] == rb.POOL_SHORT_PERIODS
    g = rb.gate_margins(fig["stats"], rows[0]["periods"])
    print(g)
    assert g["up"] >= 2.5 and g["down"] >= 2.5, g
    assert g["twice"] >= 4 and g["half"] >= 4, g


def test_ss_post_layout_entropy(post, pooled):
    """Slowest corner (where the min_entropy row binds), CI's short form on the
    kpex netlist: 200 slow periods, one run.  Its kappa_s is a consistency gate
    on the committed pool: within a factor 1.4 of the pooled mean (a 200-period
    run repeats to ~9 % rel. sd: 1.4 is ~3.7 sd above, ~3.1 sd below; a factor 2
    is caught); the row's min_entropy figure is the pool's
    (test_ss_post_layout_min_entropy_pooled).  vn_bias of 10^6 generator bits is
    recorded from this run."""
    from shiver import rival_b as rb
    d, b = _entropy(spice.SLOW, post)
    assert d["slow"]["kappa"] > 0 and len(d["fast"]["delays"]) == 10
    mean = pooled[1]["stats"]["mean"]
    k = d["slow"]["kappa"]
    print(f"short-form kappa_s {k:.4g} = {k / mean:.3f}x the pooled mean {mean:.4g}; its model H_min {d['hmin']:.4f}")
    assert rb.pool_gate(k, mean), (f"short-form kappa_s {k:.4g} is {k / mean:.3f}x the pooled mean {mean:.4g} "
                                   f"(reports/rival_b_post_pool.csv): outside x{rb.POOL_GATE}; re-run "
                                   "make rival_b-post-pool if the bench changed")
    lab = f"{spice.corner_name(spice.SLOW)} post-layout"
    src = ("tests/test_rival_b_postlayout.py (shiver.rival_b post_corner: noisy benches on the kpex netlist, short "
           f"form; P1 {b['p1']:.4f} (jitter.p1_B of the taps), raw ones {b['ones']:.4f})")
    unmet.hold(figures.record("B", "vn_bias", lab, b["vn_bias"], src))


@pytest.mark.parametrize("corner", [spice.TT, spice.FAST], ids=["tt", "ff"])
def test_post_layout_vn_bias(post, corner):
    """vn_bias at tt and ff post-layout: the same short-form noisy benches on the
    kpex netlist and 10^6 generator bits as the ss test.  Only vn_bias is
    recorded here: the min_entropy row binds at the slowest corner (ss, above);
    the model H_min at tt/ff is printed, and is below 0.9 post-layout
    (reports/rival_b_postlayout.md)."""
    from shiver import rival_b as rb
    d = rb.post_corner(corner, post, **SHORT)
    b = rb.bits_row(d, n=1_000_000)
    lab = f"{spice.corner_name(corner)} post-layout"
    rec = figures.record("B", "vn_bias", lab, b["vn_bias"],
                         "tests/test_rival_b_postlayout.py (shiver.rival_b post_corner: noisy benches on the kpex "
                         f"netlist, short form; P1 {b['p1']:.4f} (jitter.p1_B of the taps), raw ones "
                         f"{b['ones']:.4f}, model H_min {d['hmin']:.4f})")
    print(rec["measured"], "H_min", d["hmin"])
    assert d["slow"]["kappa"] > 0 and len(d["fast"]["delays"]) == 10
    unmet.hold(rec)

# --- per-die H_min bound under mismatch (spread, never entropy): short form of
# `make rival_b-mc-post` (40 dice per corner, reports/rival_b_mc_post.md)
N_MC_CI = 4


def test_mc_post_short_ss(post):
    """4 fixed-seed dice (seeds 20261216 + k, mos_ss_mismatch) of the kpex core
    at the slowest corner: each die's noiseless tap delays -> hmin_B with the
    noisy post-layout sigma_w (the same for every die).  Recorded as the
    mc_spread 'report' row (sd of P1 between dice, no pass/fail on H_min: a
    die's static bias is not entropy).  Fails if the code path breaks: the
    nominal die must reproduce the noisy post-layout report's tap delays and
    H_min at the same sigma_w, and mismatch must move the dice."""
    import json
    import numpy as np
    from shiver import jitter, rival_b as rb
    res = rb.mc_post([spice.SLOW], post=post, runs=N_MC_CI, tag="_ci")[spice.corner_name(spice.SLOW)]
    s = rb.mc_post_summary(res)
    nom = res["nominal"]
    print(f"sigma_w {res['sigma_w'] * 1e12:.0f} ps; nominal P1 {nom['p1']:.4f} H_min {nom['hmin']:.4f}; "
          f"dice P1 {[round(x['p1'], 4) for x in res['dies']]}, H_min {[round(x['hmin'], 4) for x in res['dies']]}, "
          f"steps {res['steps']}")
    assert len(res["dies"]) == N_MC_CI and res["steps"] > 0
    assert all(0.3 < x["p1"] < 0.7 and 0 < x["hmin"] <= 1 for x in res["dies"])
    assert s["p1_sd"] > 1e-4 and np.std([x["f_fast"] for x in res["dies"]]) > 0   # mismatch moves the dice
    rep = {d["corner"]: d for d in json.loads(rb.POST_JSON.read_text())}[res["corner"]]
    # the nominal (noiseless) die against the noisy post-layout benches of the same core
    assert abs(np.mean(nom["delays"]) / np.mean(rep["fast"]["delays"]) - 1) < 0.03
    # the same sigma_w (rival_b.post_sigma_w: at ss the pool's lower bound) on the report's tap delays
    assert abs(nom["hmin"] - jitter.hmin_B(res["sigma_w"], rep["fast"]["delays"])) < 0.02
    assert res["sigma_w"] == pytest.approx(rb.post_sigma_w(spice.SLOW), rel=1e-12)
    figures.record("B", "mc_spread", f"{res['corner']} post-layout", s["p1_sd"],
                   f"sd of P1 over {N_MC_CI} dice (seeds {res['seed0']}+k), kpex core, noiseless taps; H_min "
                   f"mean {s['h_mean']:.4f} min {s['h_min']:.4f}, {s['below']} of {N_MC_CI} below 0.9 "
                   "(a die's static bias, not entropy)")
