"""Rival B pre- vs post-layout re-simulation (blocks/rival_b/layout.py resim):
the kpex 2.5D netlist of the whole core, bound by port name, against the
schematic's blocks, noiseless, in short windows (slow ring ~3 periods with the
fast ring held; fast ring ~20 periods with everything running); f_slow
(= bit rate), f_fast / tap delay and I_core.  The bit_rate and core_current
rows are recorded (shiver.figures, corner '<corner> pre-layout' /
'<corner> post-layout') and must hold.

CI runs kpex (~2 min; shiver.cores.b.post.ci_post_netlist, started by
tests/test_rival_b.py::test_kpex_ports_bound) and the five post-layout windows
at ff (least core_current margin; accepted time points ~23.8k).  The bit rate
at ss (least margin) comes from the seeded slow bench of the extracted core,
which CI runs for the entropy anyway and which gives the windows' f_slow within
0.2 %.  The rest (tt, ss, the max-step check, the pre-layout side) is too long
for CI: `make rival_b-resim` runs it all and its table is committed in
reports/rival_b_signoff.md, which test_committed_resim reads and holds.

Entropy after layout (`make rival_b-post`, reports/rival_b_postlayout.json):
one seeded run per corner (key rival_b|<bench>|post|<corner>|run0); the row's
figure at ss (where min_entropy binds) is that run's.  CI runs its short form
at ss (shiver.cores.b.runs.CI_POST) and compares it with the figures the report committed
for the same decks; vn_bias is held from the report at tt, ss, ff and from
CI's run at ss; a 3-dice mismatch MC checks the code path of the 40-dice run."""
import importlib.util
import json

import pytest

from shiver import bitgen, figures, paths, spice, unmet
from shiver.flows import xcheck_bench as xb, xcheck_entropy as xe
from shiver.cores.b import mc, reports, runs
from shiver.cores.b.post import POST_JSON, POST_MD, ci_post, ci_post_netlist, committed_resim

_spec = importlib.util.spec_from_file_location("rb_layout_resim", paths.BLOCKS / "rival_b" / "layout.py")
L = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(L)
SRC = "tests/test_rival_b_postlayout.py (blocks/rival_b/layout.py resim, kpex 2.5D, noiseless windows)"




@pytest.fixture(scope="module")
def post():
    """kpex once per pytest run (ci_post_netlist): the xdist workers of
    one run share the extraction under a file lock; a later run extracts afresh.
    tests/test_rival_b.py::test_kpex_ports_bound asks for it first."""
    return ci_post_netlist()


def _hold(name, tag, v, src=SRC):
    """Record bit rate and core current; the misses not listed in spec/unmet.toml."""
    out = []
    for row, x in (("bit_rate", v["f_slow"]), ("core_current", v["i_core"])):
        rec = figures.record("B", row, f"{name} {tag}", x, src)
        print(rec["key"], rec["measured"], rec["limit"])
        out += unmet.misses([rec])
    return out


def test_post_layout_ff(post):
    """Post-layout bit rate and core current of the whole core (five noiseless
    windows, L.resim) at ff 1.32 V -40 C, where core_current has its least margin.
    ss (least bit-rate margin) is held by the seeded slow bench of the extracted
    core (test_ss_post_layout_reproduces_report: the same f_slow as this bench
    within 0.2 %), tt from the committed table (test_committed_resim)."""
    v = L.resim(spice.FAST, *post)
    print(spice.corner_name(spice.FAST), v)
    assert v["steps"] > 0
    assert not _hold(spice.corner_name(spice.FAST), "post-layout", v)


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


# --- entropy after layout: seeded noisy benches on the extracted core (shiver.cores.b post mode)
def _committed():
    """The committed `make rival_b-post` figures, by corner (one seeded run each)."""
    return {d["corner"]: d for d in json.loads(POST_JSON.read_text())}


def _vn_row(d):
    """min_entropy (min of the model H_min and the MCV of the generator stream) and
    vn_bias of 10^6 generator bits driven with a row's figures (reports.bits_row, seed 7)."""
    b = reports.bits_row(d, n=1_000_000)
    return min(d["hmin"], b["h_mcv"]), b


def test_committed_post_layout_report():
    """reports/rival_b_postlayout.json / .md (`make rival_b-post`): at tt, ss and ff
    one seeded run (key rival_b|<bench>|post|<corner>|run0) of a committed code
    state (not '+dirty'), both named in the md; its H_min is jitter.hmin_B of its
    own kappa_s, kappa_f, f_slow and tap delays; the floor of the slow and the
    loaded fast bench at ss is below 10 % of kappa^2.  The rows are held from
    it: min_entropy at ss post-layout (where the row binds; the generator bits are
    seeded, so they are recomputed here) and vn_bias at tt, ss and ff
    post-layout.  CI's seeded runs below reproduce its figures at ss and ff."""
    import numpy as np
    from shiver import jitter
    com, md = _committed(), POST_MD.read_text()
    assert not reports.provenance_errors(com, md, post=True)
    bad = []
    for c in spice.SHORT_CORNERS:
        n = spice.corner_name(c)
        d = com[n]
        s, f = d["slow"], d["fast"]
        assert d["periods"]["slow"] >= 400 and s["kappa"] > 0 and f["kappa"] > 0, (n, d["periods"])
        sw = np.sqrt((s["kappa"] ** 2 + f["kappa"] ** 2) / s["f"])
        assert d["hmin"] == pytest.approx(jitter.hmin_B(sw, f["delays"]), rel=1e-12), n
        h, b = _vn_row(d)
        lab = f"{n} post-layout"
        src = (f"reports/rival_b_postlayout.json (make rival_b-post, key {d['key']}, code {d['code']}; "
               f"{d['periods']['slow']} slow periods, P1 {b['p1']:.4f}, raw ones {b['ones']:.4f})")
        print(n, "H_min", d["hmin"], "MCV", b["h_mcv"], "vN bias", b["vn_bias"])
        recs = [figures.record("B", "vn_bias", lab, b["vn_bias"], src)]
        if c == spice.SLOW:
            fl = d["floor"]
            share = runs.floor_share(fl, s["kappa"], f["kappa"])
            assert set(share) == {"slow", "fast"}, share
            for bench in share:
                assert f"| {n} | {'slow' if bench == 'slow' else 'fastj'} |" in md, bench
                recs.append(figures.record("B", f"solver_floor_{bench}", lab, share[bench], src,
                                           passed=share[bench] < runs.FLOOR_SHARE,
                                           limit=f"< {runs.FLOOR_SHARE:.0%} of noisy kappa^2",
                                           measured=f"{share[bench]:.3%} of noisy kappa^2"))
            recs.append(figures.record("B", "min_entropy", lab, h, src,
                                       measured=f"{h:.4f} bit/bit (model H_min {d['hmin']:.4f}, MCV {b['h_mcv']:.4f}; "
                                                f"kappa_s {s['kappa']:.4g} from one seeded run of "
                                                f"{d['periods']['slow']} slow periods)"))
            kap = float(np.sqrt((s["kappa"] ** 2 + f["kappa"] ** 2) / 2))     # bitgen's per-ring kappa
            recs.append(xe.hmin_second("B", lab, h, bitgen.RivalB(np.asarray(f["delays"]), s["f"], kap, 0.0), src))
        bad += unmet.misses(recs)
    assert not bad, bad


# the seeded slow bench (no flops behind the clock gate) against the whole-core resim window:
# f_slow agrees to 0.03-0.08 % at tt/ss/ff (reports/rival_b_postlayout.md vs rival_b_signoff.md)
REL_BENCH = 0.002


def test_ss_post_layout_reproduces_report(post):
    """Slowest corner (bit_rate and min_entropy bind there): CI's short form
    (runs.CI_POST: 100 slow periods, 6 periods of the CLK-low tap bench, key
    run0) on this run's kpex netlist must give the figures `make rival_b-post`
    committed for the same decks (kappa_s, f_slow, the 10 tap delays), so the
    row's min_entropy held from the report's full record
    (test_committed_post_layout_report) is this code's (runs.same_figures:
    bit-identical here, REL_KAPPA / REL_TIME for another machine).  Its f_slow is the ss
    bit_rate post-layout (the same as the whole-core resim window within
    REL_BENCH, checked against the committed table); vn_bias of 10^6 generator
    bits from this run is recorded."""
    c = spice.SLOW
    n = spice.corner_name(c)
    full = _committed()[n]
    ref = full["ci"]
    d = ci_post(c, post)
    k, k0 = d["slow"]["kappa"], ref["slow"]["kappa"]
    same = (k, d["slow"]["f"], d["fast"]["delays"]) == (k0, ref["slow"]["f"], ref["fast"]["delays"])
    print(f"kappa_s {k!r} vs committed {k0!r} ({'identical' if same else f'{k / k0 - 1:+.2e}'}); full record "
          f"{full['slow']['kappa']!r}; f_slow {d['slow']['f']!r} vs {ref['slow']['f']!r}")
    assert d["periods"] == ref["periods"] and d["key"] == ref["key"] == full["key"]
    bad = runs.same_figures(d, ref)          # kappa_f is 0 in both (no loaded fast-jitter bench)
    assert not bad, bad
    resim, _ = committed_resim()
    f_resim = resim[n]["post-layout"]["f_slow"]
    assert abs(d["slow"]["f"] / f_resim - 1) <= REL_BENCH, (d["slow"]["f"], f_resim)
    _, b = _vn_row(d)
    lab = f"{n} post-layout"
    src = (f"tests/test_rival_b_postlayout.py (rival_b.ci_post: seeded benches of the kpex core, key {d['key']}, "
           f"{d['periods']['slow']} slow periods")
    recs = [figures.record("B", "bit_rate", lab, d["slow"]["f"],
                           src + f"; the whole-core resim window {f_resim / 1e6:.3f} MHz)"),
            figures.record("B", "vn_bias", lab, b["vn_bias"],
                           src + f"; P1 {b['p1']:.4f}, raw ones {b['ones']:.4f})")]
    recs += xb.seconds(recs)          # bit rate against the strobe count of the whole extracted core
    assert not unmet.misses(recs), unmet.misses(recs)


# --- per-die H_min bound under mismatch (spread, never entropy): short form of
# `make rival_b-mc-post` (40 dice per corner, reports/rival_b_mc_post.md)
N_MC_CI = 3


def test_mc_post_short_ss(post):
    """3 fixed-seed dice (seeds 20261216 + k, mos_ss_mismatch) of the kpex core
    at the slowest corner: each die's noiseless tap delays -> hmin_B with the
    noisy post-layout sigma_w (the same for every die).  Recorded as the
    mc_spread 'report' row (sd of P1 between dice, no pass/fail on H_min: a
    die's static bias is not entropy).  Fails if the code path breaks: the
    nominal die must reproduce the noisy post-layout report's tap delays and
    H_min at the same sigma_w, and mismatch must move the dice; the noiseless
    deck holds no noise source (mc.mc_taps_deck).  The nominal die and 3
    dice are 4 decks, two rounds of two ngspice."""
    import numpy as np
    from shiver import jitter
    deck = mc.mc_taps_deck(spice.SLOW, post)
    assert not any(x in deck for x in ("*@noise", "filesource", "trnoise", "nzm_")), "noise in the MC deck"
    assert not [ln for ln in deck.splitlines() if ln[:1].lower() == "a" or ln[:1] == "I"], "a source in the MC deck"
    res = mc.mc_post([spice.SLOW], post=post, runs=N_MC_CI, tag="_ci")[spice.corner_name(spice.SLOW)]
    s = mc.mc_post_summary(res)
    nom = res["nominal"]
    print(f"sigma_w {res['sigma_w'] * 1e12:.0f} ps; nominal P1 {nom['p1']:.4f} H_min {nom['hmin']:.4f}; "
          f"dice P1 {[round(x['p1'], 4) for x in res['dies']]}, H_min {[round(x['hmin'], 4) for x in res['dies']]}, "
          f"steps {res['steps']}")
    assert len(res["dies"]) == N_MC_CI and res["steps"] > 0
    assert all(0.3 < x["p1"] < 0.7 and 0 < x["hmin"] <= 1 for x in res["dies"])
    assert s["p1_sd"] > 1e-4 and np.std([x["f_fast"] for x in res["dies"]]) > 0   # mismatch moves the dice
    rep = {d["corner"]: d for d in json.loads(POST_JSON.read_text())}[res["corner"]]
    # the nominal (noiseless) die against the noisy post-layout benches of the same core
    assert abs(np.mean(nom["delays"]) / np.mean(rep["fast"]["delays"]) - 1) < 0.03
    # the same sigma_w (mc.post_sigma_w: the seeded run of the report) on the report's tap delays
    assert abs(nom["hmin"] - jitter.hmin_B(res["sigma_w"], rep["fast"]["delays"])) < 0.02
    assert res["sigma_w"] == pytest.approx(mc.post_sigma_w(spice.SLOW), rel=1e-12)
    figures.record("B", "mc_spread", f"{res['corner']} post-layout", s["p1_sd"],
                   f"sd of P1 over {N_MC_CI} dice (seeds {res['seed0']}+k), kpex core, noiseless taps; H_min "
                   f"mean {s['h_mean']:.4f} min {s['h_min']:.4f}, {s['below']} of {N_MC_CI} below 0.9 "
                   "(a die's static bias, not entropy)")


def test_two_extractors_table_is_the_committed_one(post, tmp_path):
    """Issue 29: Magic on the GDS of this run's kpex extraction; the table of
    reports/extraction_nets.md (every net's total C from kpex and from Magic) comes out
    again, net for net, to its rounding (shiver.flows.extraction.recheck)."""
    from shiver.flows import extraction
    d = post[0].parent / "pex"
    kp = d / "pex" / "rival_b__rival_b" / "rival_b_k25d_pex_netlist.spice"
    assert extraction.recheck("rival_b", d / "rival_b.gds", kp, L.lvs_netlist(d), tmp_path) == []


def test_kpex_names_and_resistance(post):
    """Issue 29: no net of B's extraction carries the name of a kit cell's internal net
    (a miss, listed: kpex numbers B's nets f1, f2, ... as \\$21, \\$22, names inside sg13g2_dfrbp_1).;
    and the extraction carries R as well as C (pex_gates.record_r: a miss, listed: kpex 2.5D runs
    in CC mode for every core's post-layout figures)."""
    import pex_gates
    pex_gates.record_r("B", post[0].parent / "pex" / "pex" / "rival_b__rival_b" / "rival_b_k25d_pex_netlist.spice", "rival_b")
    pex_gates.record_clashes("B", post[0].parent / "pex" / "pex" / "rival_b__rival_b" / "rival_b_k25d_pex_netlist.spice",
                             "rival_b")
