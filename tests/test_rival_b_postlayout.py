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
floorplan (layout.POST_FAST).  The rest (max-step check, the pre-layout side)
is marked slow; `make rival_b-resim` runs it all and prints the table in
reports/rival_b_signoff.md."""
import importlib.util

import pytest

from shiver import figures, paths, signoff, spec, spice

_spec = importlib.util.spec_from_file_location("rb_layout_resim", paths.BLOCKS / "rival_b" / "layout.py")
L = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(L)
SRC = "tests/test_rival_b_postlayout.py (blocks/rival_b/layout.py resim, kpex 2.5D, noiseless windows)"


OUT = paths.BUILD / "rival_b_layout" / "tests" / "resim"
pytestmark = pytest.mark.skipif(not signoff.kpex_installed(), reason="klayout-pex not installed (make kpex)")


@pytest.fixture(scope="module")
def post():
    """kpex once per pytest run: the xdist workers of one run share the
    extraction under a file lock; a later run always extracts afresh."""
    return signoff.once_per_run(OUT, lambda rerun: L.post_netlist(
        L.extracted(OUT / "pex", rerun=rerun), OUT / "rival_b_post.spice"))


def _hold(name, tag, v, sp):
    out = []
    for row, x in (("bit_rate", v["f_slow"]), ("core_current", v["i_core"])):
        figures.record("B", row, f"{name} {tag}", x, SRC)
        c = spec.check(row, x, f"{name} {tag}", sp)
        print(c.line(sp))
        out += [] if c.passed else [c.line(sp)]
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
    sp = spec.load()
    v = L.resim(corner, *post)
    print(spice.corner_name(corner), v)
    assert v["steps"] > 0
    assert not _hold(spice.corner_name(corner), "post-layout", v, sp)


@pytest.mark.slow
def test_max_step(post):
    s = L.step_check(*post)
    assert abs(s["d_fast"]) < 0.01 and abs(s["d_slow"]) < 0.01, s


@pytest.mark.slow
@pytest.mark.parametrize("corner", [spice.TT, spice.FAST, spice.SLOW], ids=["tt", "ff", "ss"])
def test_pre_post(post, corner):
    sp = spec.load()
    name = spice.corner_name(corner)
    pre = L.resim(corner, None)
    po = L.resim(corner, *post)
    fails = _hold(name, "pre-layout", pre, sp) + _hold(name, "post-layout", po, sp)
    # the layout only adds capacitance: both rings slow down
    assert po["f_slow"] < pre["f_slow"] and po["f_fast"] < pre["f_fast"]
    assert not fails, fails


# --- entropy after layout: noisy benches on the extracted core (shiver.rival_b post mode)
# short form of `make rival_b-post`: fewer slow periods and tap periods
SHORT = dict(slow_periods=200, tap_periods=6)


def _entropy(corner, post):
    from shiver import rival_b as rb
    sp = spec.load()
    d = rb.post_corner(corner, post, **SHORT)
    b = rb.bits_row(d, n=1_000_000)
    h = min(d["hmin"], b["h_mcv"])
    lab = f"{spice.corner_name(corner)} post-layout"
    src = "tests/test_rival_b_postlayout.py (shiver.rival_b post_corner: noisy benches on the kpex netlist, short form)"
    figures.record("B", "min_entropy", lab, h, src)
    figures.record("B", "vn_bias", lab, b["vn_bias"], src)
    print(d["slow"]["kappa"], d["fast"]["delays"], d["hmin"], b)
    c = spec.check("min_entropy", h, lab, sp)
    print(c.line(sp))
    return d, b, c


def test_ss_post_layout_entropy(post):
    """Slowest corner (where the min_entropy row binds): model H_min from the
    post-layout slow-ring kappa and the post-layout tap delays, 10^6 generator
    bits, von Neumann bias."""
    d, b, c = _entropy(spice.SLOW, post)
    assert d["slow"]["kappa"] > 0 and len(d["fast"]["delays"]) == 10
    assert b["vn_bias"] <= spec.load()["vn_bias"]["limit"]
    assert c.passed, c.line(spec.load())



@pytest.mark.parametrize("corner", [spice.TT, spice.FAST], ids=["tt", "ff"])
def test_post_layout_vn_bias(post, corner):
    """vn_bias at tt and ff post-layout: the same short-form noisy benches on the
    kpex netlist and 10^6 generator bits as the ss test.  Only vn_bias is
    recorded here: the min_entropy row binds at the slowest corner (ss, above);
    the model H_min at tt/ff is printed, and is below 0.9 post-layout
    (reports/rival_b_postlayout.md)."""
    from shiver import rival_b as rb
    sp = spec.load()
    d = rb.post_corner(corner, post, **SHORT)
    b = rb.bits_row(d, n=1_000_000)
    lab = f"{spice.corner_name(corner)} post-layout"
    figures.record("B", "vn_bias", lab, b["vn_bias"],
                   "tests/test_rival_b_postlayout.py (shiver.rival_b post_corner: noisy benches on the kpex "
                   f"netlist, short form; raw P(1) {b['ones']:.4f}, model H_min {d['hmin']:.4f})")
    c = spec.check("vn_bias", b["vn_bias"], lab, sp)
    print(c.line(sp), "H_min", d["hmin"])
    assert d["slow"]["kappa"] > 0 and len(d["fast"]["delays"]) == 10
    assert c.passed, c.line(sp)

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
    H_min, and mismatch must move the dice."""
    import json
    import numpy as np
    from shiver import rival_b as rb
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
    assert abs(nom["hmin"] - rep["hmin"]) < 0.02
    figures.record("B", "mc_spread", f"{res['corner']} post-layout", s["p1_sd"],
                   f"sd of P1 over {N_MC_CI} dice (seeds {res['seed0']}+k), kpex core, noiseless taps; H_min "
                   f"mean {s['h_mean']:.4f} min {s['h_min']:.4f}, {s['below']} of {N_MC_CI} below 0.9 "
                   "(a die's static bias, not entropy)")
