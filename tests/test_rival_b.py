"""Rival B (delay-line sampling): netlist, short-form noisy benches against the
spec rows at tt and the two extreme corners, and the planted 4x-wide stage.

The bench tests run ngspice (two processes at a time) and hold the measured
figure against spec/spec.toml; they can fail.  Record lengths are the short
form (CI): 60 slow periods, 60 fast periods, 14 tap periods (of the unloaded ring, ~8 loaded) per corner.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from shiver import bitgen, figures, jitter, paths, spice, unmet
from shiver import rival_b as rb
from shiver import sp800_22 as st

CORE = rb.CORE
SHORT = dict(slow_periods=60, fast_periods=60, tap_periods=14)


def _subckts(text):
    return dict(re.findall(r"^\.subckt (\w+)(.*?)^\.ends", text, re.M | re.S))


def test_core_has_no_ideal_element():
    """Only kit devices, kit standard cells and own sub-cells in the core."""
    body = _subckts(CORE.read_text())
    assert set(body) == {"rival_b", "rb_fast", "rb_slow", "rb_cbuf", "rb_capture"}
    for name, text in body.items():
        for line in text.splitlines()[1:]:
            line = line.strip()
            if not line or line.startswith("*"):
                continue
            assert line[0] in "Xx", f"{name}: non-instance element {line!r}"
            cell = [w for w in line.split() if "=" not in w][-1]
            assert cell in body or cell.startswith(("sg13_lv_", "sg13g2_")), line


def test_schematic_netlists_to_committed_netlist(tmp_path):
    """The committed schematics, symbols and rival_b.spice are what
    blocks/rival_b/mksch.py draws and xschem netlists in batch.  The script runs
    on a copy in tmp_path: the committed netlist is read by the benches of the
    other xdist worker meanwhile, so it is never rewritten by a test."""
    assert shutil.which("xschem"), "no xschem: `make test` installs it"
    import shutil as sh
    src = paths.ROOT / "blocks" / "rival_b"
    sh.copy(src / "mksch.py", tmp_path / "mksch.py")
    subprocess.run([sys.executable, str(tmp_path / "mksch.py")], check=True, capture_output=True)
    strip = lambda s: [l for l in s.splitlines() if not l.startswith("**")]
    assert strip((tmp_path / "rival_b.spice").read_text()) == strip(CORE.read_text())
    for f in sorted(tmp_path.glob("*.s[cy][hm]")):
        assert f.read_text() == (src / f.name).read_text(), f.name


@pytest.fixture(scope="module")
def short():
    return {c: rb.run_corner(c, **SHORT) for c in spice.SHORT_CORNERS}


@pytest.mark.parametrize("corner", spice.SHORT_CORNERS, ids=spice.corner_name)
def test_bit_rate(short, corner):
    s, _ = short[corner]
    figures.hold("B", "bit_rate", spice.corner_name(corner), s.f, "tests/test_rival_b.py noisy slow ring")


@pytest.mark.parametrize("corner", spice.SHORT_CORNERS, ids=spice.corner_name)
def test_core_current(short, corner):
    s, f = short[corner]
    figures.hold("B", "core_current", spice.corner_name(corner), s.i_avg + f.i_avg,
                 "tests/test_rival_b.py slow+fast(+flops) supply")


def test_min_entropy_slowest_corner(short):
    s, f = short[spice.SLOW]
    figures.hold("B", "min_entropy", "slowest " + spice.corner_name(spice.SLOW), rb.hmin(s, f),
                 "model hmin_B, measured taps + noisy-transient kappa")


@pytest.mark.parametrize("corner", spice.SHORT_CORNERS, ids=spice.corner_name)
def test_vn_bias_with_measured_taps(short, corner):
    """10^6 bits from the behavioural generator with that corner's measured
    per-transition delays (rise/fall unequal) and noisy-transient jitter; the
    raw stream's bias is reported, the von Neumann output must hold the
    vn_bias row (tt and the two extreme corners)."""
    s, f = short[corner]
    name = spice.corner_name(corner)
    p = bitgen.RivalB(np.array(f.delays), s.f, float(np.sqrt((s.kappa ** 2 + f.kappa ** 2) / 2)),
                      0.0)
    x = bitgen.gen_b(p, 1_000_000, 7)
    b = st.bias(st.von_neumann(x))
    figures.hold("B", "vn_bias", name, b, f"bitgen 1e6 bits, measured taps; P1 {jitter.p1_B(f.delays):.4f} "
                 f"(jitter.p1_B of the taps), raw ones {x.mean():.4f}")


def test_fault_wide_slow_stage_fails_bit_rate():
    """Planted fault: stage 0 of the slow ring 4x wide -> bit-rate row fails at ss.
    Not caught today (listed in spec/unmet.toml): f_slow at ss goes from 1.56 to
    1.32 MHz, still >= 1 Mbit/s (reports/rival_b.md)."""
    s, _ = rb.run_corner(spice.SLOW, widen=4.0, only_slow=True, **SHORT)
    unmet.hold(figures.fault("B", "slow_stage_x4", "bit_rate", spice.corner_name(spice.SLOW), s.f,
                               "tests/test_rival_b.py noisy slow ring, stage 0 4x wide"))


# --- P1, one source: jitter.p1_B of the tap delays (no ngspice) ----------------------
N = rb.N


def _ring_table(dr, df, periods, vdd=1.2, ramp=8e-12, dt=1e-12):
    """A noiseless 5-stage ring's wrdata table (t, v0, t, v1, ..., t, i): each
    rise follows the transition before it by dr, each fall by df, firing order
    f0r f1f f2r f3f f4r f0f ...; the record stops `periods` (not whole) periods in."""
    order = [(j % N, j % 2 == 0) for j in range(2 * N)]      # f0r f1f f2r f3f f4r f0f f1r ...
    t_ev, x = [], 20e-12
    for k in range(int(np.ceil(periods)) * 2 * N):
        j, rising = order[k % (2 * N)]
        x += dr if rising else df
        t_ev.append((x, j, rising))
    t = np.arange(0, t_ev[-1][0] * periods / np.ceil(periods), dt)
    state0 = [0, 1, 0, 1, 0]                     # as the benches' .ic
    cols = []
    for j in range(N):
        v = np.full_like(t, vdd * state0[j])
        for te, jj, rising in t_ev:
            if jj == j:
                s = np.clip((t - te) / ramp + 0.5, 0, 1)
                v = np.where(t >= te - ramp / 2, vdd * (s if rising else 1 - s), v)
        cols += [t, v]
    return np.column_stack(cols + [t, np.full_like(t, -1e-6)])


def test_analyse_fast_p1_on_a_record_of_partial_periods():
    """P1 is the fall delays' share of the period, however the record ends: a
    record of 7.4 periods (rise 76 ps, fall 67 ps, as B at ff) gives 0.4685
    exactly; a share of time taken over the record up to its last crossing
    counted the partial period (0.459 where the delays give 0.470 at ff)."""
    dr, df = 76e-12, 67e-12
    f = rb.analyse_fast(_ring_table(dr, df, 7.4), 1.2, 2)          # the first 2 periods are start-up
    assert f.kinds == ["f0r", "f1f", "f2r", "f3f", "f4r", "f0f", "f1r", "f2f", "f3r", "f4f"]
    assert np.allclose(f.delays, [dr, df] * N, rtol=1e-3)
    assert abs(f.p1 - df / (dr + df)) < 1e-4
    assert f.p1 == jitter.p1_B(f.delays)


def _md_rows(path, lead):
    """Rows of a report's first table whose first cells are `lead` (tuple), as cell lists."""
    out = {}
    for ln in path.read_text().splitlines():
        c = [x.strip() for x in ln.strip().strip("|").split("|")]
        if ln.startswith("| mos_") and tuple(c[1:1 + len(lead) - 1]) == lead[1:]:
            out[c[0]] = c
    return out


def test_reported_p1_is_the_reported_tap_delays_share():
    """Every P1 B reports (rival_b.md and its json, rival_b_postlayout.md and its
    json, the 40-dice csv) equals jitter.p1_B of the tap delays reported beside it."""
    import json
    pre = json.loads((paths.REPORTS / "rival_b_benches.json").read_text())
    post = json.loads(rb.POST_JSON.read_text())
    md = _md_rows(paths.REPORTS / "rival_b.md", ("",))
    hdr = next(ln for ln in (paths.REPORTS / "rival_b.md").read_text().splitlines() if ln.startswith("| corner"))
    col = [x.strip() for x in hdr.strip().strip("|").split("|")].index("P1")
    for d in pre:
        p = jitter.p1_B(d["fast"]["delays"])
        assert d["fast"]["p1"] == pytest.approx(p, abs=1e-12), d["corner"]
        assert md[d["corner"]][col] == f"{p:.4f}", d["corner"]
    text = rb.POST_MD.read_text()
    hdr = next(ln for ln in text.splitlines() if ln.startswith("| corner"))
    col = [x.strip() for x in hdr.strip().strip("|").split("|")].index("P1")
    for tag, rows in (("post", post), ("pre", pre)):
        got = {c[0]: c for c in ([x.strip() for x in ln.strip().strip("|").split("|")]
                                 for ln in text.splitlines() if ln.startswith("| mos_")) if c[1] == tag}
        for d in rows:
            if d["corner"] in got:
                assert got[d["corner"]][col] == f"{jitter.p1_B(d['fast']['delays']):.4f}", (tag, d["corner"])
    for d in post:
        assert d["fast"]["p1"] == pytest.approx(jitter.p1_B(d["fast"]["delays"]), abs=1e-12), d["corner"]
    for r in paths.csv_rows(rb.MC_POST_CSV):
        assert float(r["p1"]) == pytest.approx(jitter.p1_B([float(r[f"d{i}"]) for i in range(2 * N)]),
                                               abs=2e-5), (r["corner"], r["run"])


def test_generator_p1_is_p1_B():
    """bitgen's predicted P(1) of B is jitter.p1_B, and a stream with wide jitter shows it."""
    d = np.array([76e-12, 67e-12] * N)
    info = {}
    x = bitgen.generate(bitgen.RivalB(d, 4e6, 3e-7, 0.0), 200_000, 3, info)
    assert info["p1_mismatch"] == jitter.p1_B(d)
    assert abs(x.mean() - jitter.p1_B(d)) < 0.005


# --- the 40 dice re-scored (no ngspice) ------------------------------------------------
def test_mc_post_rescore_with_own_sigma_reproduces_hmin():
    """Re-scoring the committed dice with the csv's own sigma_w gives back its hmin column."""
    res = rb.mc_post_read()
    own = rb.mc_post_rescore(res, sigma={n: r["sigma_w"] for n, r in res.items()})
    for n, r in res.items():
        assert r["runs"] == 40 and r["nominal"] is not None
        for a, b in zip([r["nominal"]] + r["dies"], [own[n]["nominal"]] + own[n]["dies"]):
            assert abs(a["hmin"] - b["hmin"]) < 1e-4, (n, a["run"], a["hmin"], b["hmin"])


def test_mc_post_scored_with_the_committed_post_layout_sigma():
    """The committed dice are scored with the committed post-layout sigma_w
    (re-run `make rival_b-mc-post-rescore` after `make rival_b-post` and `make
    rival_b-post-pool`): at ss the one of the row's figure, the 95 % lower bound
    of the pooled slow-ring kappa (reports/rival_b_post_pool.csv), at tt and ff
    the single run of reports/rival_b_postlayout.json; the csv says where the
    delays and sigma_w come from."""
    head = rb.MC_POST_CSV.read_text().splitlines()[0]
    assert "rival_b_postlayout.json" in head and "make rival_b-mc-post" in head
    assert "rival_b_post_pool.csv" in head and "lower bound" in head
    ss = spice.corner_name(spice.SLOW)
    assert rb.pooled_corners() == {ss}
    res = rb.mc_post_read()
    for n, r in res.items():
        assert r["sigma_w"] == pytest.approx(rb.post_sigma_w(spice.corner(n)), rel=1e-4), n
    assert res[ss]["sigma_w"] == pytest.approx(rb.pool_figure(bits=False)["sigma_lo"], rel=1e-4)


def test_kappa_report_is_the_benches_figures():
    """reports/rival_b_kappa.md (`make rival_b-model`): per corner and ring, the
    measured kappa pre- and post-layout are those of the committed bench json,
    and each ratio is measured / model."""
    import json
    pre = {d["corner"]: d for d in json.loads((paths.REPORTS / "rival_b_benches.json").read_text())}
    post = {d["corner"]: d for d in json.loads(rb.POST_JSON.read_text())}
    rows = {}
    for ln in rb.KAPPA_MD.read_text().splitlines():
        c = [x.strip() for x in ln.strip().strip("|").split("|")]
        if ln.startswith("| mos_"):
            rows[c[0], c[1]] = c
    assert set(rows) == {(n, r) for n in pre for r in ("fast", "slow")}, sorted(rows)
    for (n, ring), c in rows.items():
        model, kp, rp, kq, rq = float(c[2]), float(c[3]), float(c[4]), c[5], c[6]
        side = "slow" if ring == "slow" else "fast"
        assert kp == float(f"{pre[n][side]['kappa']:.3g}"), (n, ring)
        assert abs(rp - kp / model) < 0.011, (n, ring)
        assert kq != "-", (n, ring)                        # measured post-layout too
        assert float(kq) == float(f"{post[n][side]['kappa']:.3g}"), (n, ring)
        assert abs(float(rq) - float(kq) / model) < 0.011, (n, ring)
