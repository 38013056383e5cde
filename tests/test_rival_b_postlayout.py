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
reports/rival_b_signoff.md, which test_committed_resim reads and holds."""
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


def _entropy(corner, post):
    from shiver import rival_b as rb
    d = rb.post_corner(corner, post, **SHORT)
    b = rb.bits_row(d, n=1_000_000)
    h = min(d["hmin"], b["h_mcv"])
    lab = f"{spice.corner_name(corner)} post-layout"
    src = ("tests/test_rival_b_postlayout.py (shiver.rival_b post_corner: noisy benches on the kpex netlist, short "
           f"form; P1 {b['p1']:.4f} (jitter.p1_B of the taps), raw ones {b['ones']:.4f})")
    print(d["slow"]["kappa"], d["fast"]["delays"], d["hmin"], b)
    return d, b, [figures.record("B", "min_entropy", lab, h, src),
                  figures.record("B", "vn_bias", lab, b["vn_bias"], src)]


def test_ss_post_layout_entropy(post):
    """Slowest corner (where the min_entropy row binds): model H_min from the
    post-layout slow-ring kappa and the post-layout tap delays, 10^6 generator
    bits, von Neumann bias."""
    d, b, recs = _entropy(spice.SLOW, post)
    assert d["slow"]["kappa"] > 0 and len(d["fast"]["delays"]) == 10
    for r in recs:
        unmet.hold(r)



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
