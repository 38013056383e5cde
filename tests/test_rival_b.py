"""Rival B (delay-line sampling): netlist, seeded short-form noisy benches
against the spec rows and the committed report, the planted 4x-wide stage,
reproducibility and the solver floor of the seeded noise (issue 16).

Every noisy bench draws the seeded stream of its key
(rival_b|<bench>|pre|<corner>|run0, shiver.cores.b.benches.noise_key): the same deck
gives the same figures, so CI runs its short forms (shiver.cores.b.runs.CI_PRE: 60
slow, 10 tap, 60 fast-jitter periods) at the corners where the rows bind (ss: bit_rate,
min_entropy; ff: core_current, vn_bias) and compares them with the figures
`make rival_b` committed for the same decks; the rows at tt come from the
committed report of the full records (test_committed_report).  The bench
tests run ngspice (two processes at a time) and can fail.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from shiver import bitgen, figures, jitter, paths, spice, unmet
from shiver.flows import xcheck_bench as xb, xcheck_entropy as xe
from shiver.cores.b import analysis, benches, design, kappa, mc, reports, runs
from shiver.cores.b.post import POST_JSON, POST_MD, ci_post_netlist
from shiver import sp800_22 as st

CORE = design.CORE


def test_kpex_ports_bound():
    """kpex 2.5D of the core as drawn (post.ci_post_netlist, once per pytest
    run, shared with tests/test_rival_b_postlayout.py): ports bound by name, every
    ring node found, the slow ring's exposed as ports for .ic.  First in this file,
    so the extraction runs while the other xdist worker runs the pre-layout benches."""
    from shiver import resim as rs
    path, nodes = ci_post_netlist()
    ports = rs.ports(path.read_text(), "rival_b")
    for p in ("VDD", "VSS", "CLK", "BIT"):
        assert p in ports
    assert all(nodes[f"s{k}"] in ports and nodes[f"f{k}"] in ports for k in range(5))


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


# --- P1, one source: jitter.p1_B of the tap delays (no ngspice) ----------------------
N = design.N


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
    f = analysis.analyse_fast(_ring_table(dr, df, 7.4), 1.2, 2)          # the first 2 periods are start-up
    assert f.kinds == ["f0r", "f1f", "f2r", "f3f", "f4r", "f0f", "f1r", "f2f", "f3r", "f4f"]
    assert np.allclose(f.delays, [dr, df] * N, rtol=1e-3)
    assert abs(f.p1 - df / (dr + df)) < 1e-4
    assert f.p1 == jitter.p1_B(f.delays)


def _md_rows(path, lead):
    """Rows of a report's first table whose first cells are `lead` (tuple), as cell lists."""
    out = {}
    for ln in path.read_text().splitlines():
        if out and not ln.startswith("|"):            # the first table ends
            break
        c = [x.strip() for x in ln.strip().strip("|").split("|")]
        if ln.startswith("| mos_") and tuple(c[1:1 + len(lead) - 1]) == lead[1:]:
            out[c[0]] = c
    return out


def test_reported_p1_is_the_reported_tap_delays_share():
    """Every P1 B reports (rival_b.md and its json, rival_b_postlayout.md and its
    json, the 40-dice csv) equals jitter.p1_B of the tap delays reported beside it."""
    import json
    pre = json.loads((paths.REPORTS / "rival_b_benches.json").read_text())
    post = json.loads(POST_JSON.read_text())
    md = _md_rows(paths.REPORTS / "rival_b.md", ("",))
    hdr = next(ln for ln in (paths.REPORTS / "rival_b.md").read_text().splitlines() if ln.startswith("| corner"))
    col = [x.strip() for x in hdr.strip().strip("|").split("|")].index("P1")
    for d in pre:
        p = jitter.p1_B(d["fast"]["delays"])
        assert d["fast"]["p1"] == pytest.approx(p, abs=1e-12), d["corner"]
        assert md[d["corner"]][col] == f"{p:.4f}", d["corner"]
    text = POST_MD.read_text()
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
    for r in paths.csv_rows(mc.MC_POST_CSV):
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
    res = mc.mc_post_read()
    own = mc.mc_post_rescore(res, sigma={n: r["sigma_w"] for n, r in res.items()})
    for n, r in res.items():
        assert r["runs"] == 40 and r["nominal"] is not None
        for a, b in zip([r["nominal"]] + r["dies"], [own[n]["nominal"]] + own[n]["dies"]):
            assert abs(a["hmin"] - b["hmin"]) < 1e-4, (n, a["run"], a["hmin"], b["hmin"])


def test_mc_post_scored_with_the_committed_post_layout_sigma():
    """The committed dice are scored with the committed post-layout sigma_w
    (re-run `make rival_b-mc-post-rescore` after `make rival_b-post`): at every
    corner the seeded single run of reports/rival_b_postlayout.json; the csv
    says where the delays and sigma_w come from."""
    head = mc.MC_POST_CSV.read_text().splitlines()[0]
    assert "rival_b_postlayout.json" in head and "make rival_b-mc-post" in head and "seeded" in head
    res = mc.mc_post_read()
    assert set(res) == {spice.corner_name(c) for c in spice.SHORT_CORNERS}
    for n, r in res.items():
        assert r["sigma_w"] == pytest.approx(mc.post_sigma_w(spice.corner(n)), rel=1e-4), n


def test_kappa_report_is_the_benches_figures():
    """reports/rival_b_kappa.md (`make rival_b-model`): per corner and ring, the
    measured kappa pre- and post-layout are those of the committed bench json,
    and each ratio is measured / model."""
    import json
    pre = {d["corner"]: d for d in json.loads((paths.REPORTS / "rival_b_benches.json").read_text())}
    post = {d["corner"]: d for d in json.loads(POST_JSON.read_text())}
    rows = {}
    for ln in kappa.KAPPA_MD.read_text().splitlines():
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


# --- the short forms: CI's seeded decks, their figures committed in reports/rival_b_benches.json
BENCHES_JSON = paths.REPORTS / "rival_b_benches.json"
def _committed():
    import json
    return {d["corner"]: d for d in json.loads(BENCHES_JSON.read_text())}


def _reproduces(got, ref):
    """CI's short form (got: SlowRes, FastRes) against its committed figures (ref: the json's 'ci' entry):
    runs.same_figures (bit-identical here; REL_KAPPA / REL_TIME for another machine)."""
    from dataclasses import asdict
    s, f = got
    g = dict(slow=asdict(s), fast=asdict(f))
    same = all(g[k][x] == ref[k][x] for k, x in (("slow", "kappa"), ("slow", "f"), ("fast", "kappa"), ("fast", "delays")))
    print(f"kappa_s {s.kappa!r} / committed {ref['slow']['kappa']!r}, kappa_f {f.kappa!r} / {ref['fast']['kappa']!r}, "
          f"f_slow {s.f!r} / {ref['slow']['f']!r}: " + ("identical" if same else "differ"))
    bad = runs.same_figures(g, ref)
    assert not bad, bad


def test_reproduction_gate_just_past_each_side():
    """runs.same_figures: a short form whose kappa_s, kappa_f, f_slow or one tap
    delay sits just inside its tolerance (REL_KAPPA 1 %, REL_TIME 0.1 %) passes,
    just past it (either side) fails; so does a record with fewer tap delays."""
    ref = dict(slow=dict(kappa=3e-7, f=1.5e6), fast=dict(kappa=3e-8, delays=[1.7e-10, 1.6e-10] * 5))
    import copy
    assert runs.same_figures(ref, ref) == []
    for side, key, rel in (("slow", "kappa", runs.REL_KAPPA), ("fast", "kappa", runs.REL_KAPPA), ("slow", "f", runs.REL_TIME)):
        for sign in (1, -1):
            for k, ok in ((0.99, True), (1.01, False)):
                g = copy.deepcopy(ref)
                g[side][key] *= 1 + sign * k * rel
                assert (runs.same_figures(g, ref) == []) is ok, (side, key, sign, k)
    for sign in (1, -1):
        for k, ok in ((0.99, True), (1.01, False)):
            g = copy.deepcopy(ref)
            g["fast"]["delays"][3] *= 1 + sign * k * runs.REL_TIME
            assert (runs.same_figures(g, ref) == []) is ok, (sign, k)
    g = copy.deepcopy(ref)
    g["fast"]["delays"] = g["fast"]["delays"][:8]
    assert runs.same_figures(g, ref)


def test_floor_gate_just_past():
    """runs.floor_share against FLOOR_SHARE (10 % of the noisy kappa^2): a floor
    just under passes the gate, just over fails, for the slow and the fast bench."""
    k_s, k_f = 3e-7, 3e-8
    for r, ok in ((0.099, True), (0.101, False)):
        fl = dict(kappa_s=k_s * r ** 0.5, kappa_f=k_f * r ** 0.5)
        sh = runs.floor_share(fl, k_s, k_f)
        assert set(sh) == {"slow", "fast"}
        assert all((v < runs.FLOOR_SHARE) is ok for v in sh.values()), sh


def test_short_form_ss():
    """The slowest corner (bit_rate and min_entropy bind there): CI's short form
    (runs.CI_PRE: 60 slow, 10 tap, 60 fast-jitter periods, key run0) must give
    the figures `make rival_b` committed for the same decks; bit_rate, min_entropy
    (model H_min with the measured taps) and vn_bias (10^6 generator bits) held."""
    c = spice.SLOW
    ref = _committed()[spice.corner_name(c)]["ci"]
    s, f = runs.run_corner(c, taps1=False, **runs.CI_PRE)
    _reproduces((s, f), ref)
    name = spice.corner_name(c)
    recs = [figures.record("B", "bit_rate", name, s.f, "tests/test_rival_b.py seeded slow ring (CI_PRE)"),
            figures.record("B", "min_entropy", "slowest " + name, analysis.hmin(s, f),
                           "model hmin_B, measured taps + seeded noisy-transient kappa (CI_PRE)"),
            _vn_record(c, s, f)]
    kap = float(np.sqrt((s.kappa ** 2 + f.kappa ** 2) / 2))        # bitgen's per-ring kappa
    recs.append(xe.hmin_second("B", name, analysis.hmin(s, f), bitgen.RivalB(np.asarray(f.delays), s.f, kap, 0.0),
                               "model hmin_B (CI_PRE)"))
    recs += xb.seconds(recs)          # bit rate (tt, ss), current (tt, ff) against the whole-core sweep
    assert not unmet.misses(recs), unmet.misses(recs)


def test_short_form_ff():
    """The fast corner (core_current and vn_bias bind there): CI's short form
    with both tap benches (CLK low and high weigh the current) must give the
    committed figures of the same decks; bit_rate, core_current, vn_bias held."""
    c = spice.FAST
    ref = _committed()[spice.corner_name(c)]["ci"]
    s, f = runs.run_corner(c, taps1=True, **runs.CI_PRE)
    _reproduces((s, f), ref)
    assert abs((s.i_avg + f.i_avg) / ref["i_core"] - 1) <= runs.REL_TIME
    name = spice.corner_name(c)
    recs = [figures.record("B", "bit_rate", name, s.f, "tests/test_rival_b.py seeded slow ring (CI_PRE)"),
            figures.record("B", "core_current", name, s.i_avg + f.i_avg,
                           "tests/test_rival_b.py slow+fast(+flops) supply (CI_PRE)"),
            _vn_record(c, s, f)]
    recs += xb.seconds(recs)          # bit rate (tt, ss), current (tt, ff) against the whole-core sweep
    assert not unmet.misses(recs), unmet.misses(recs)


def _vn_record(corner, s, f, src="tests/test_rival_b.py (CI_PRE)"):
    """vn_bias of 10^6 bits from the behavioural generator with that corner's
    measured per-transition delays (rise/fall unequal) and noisy-transient jitter."""
    p = bitgen.RivalB(np.array(f.delays), s.f, float(np.sqrt((s.kappa ** 2 + f.kappa ** 2) / 2)), 0.0)
    x = bitgen.gen_b(p, 1_000_000, 7)
    b = st.bias(st.von_neumann(x))
    return figures.record("B", "vn_bias", spice.corner_name(corner), b,
                          f"bitgen 1e6 bits, measured taps; P1 {jitter.p1_B(f.delays):.4f} (jitter.p1_B of the "
                          f"taps), raw ones {x.mean():.4f}; {src}")


def test_provenance_faults_fail():
    """reports.provenance_errors flags a '+dirty' code, another run's key and a missing corner."""
    md = (paths.REPORTS / "rival_b.md").read_text()
    com = _committed()
    assert not reports.provenance_errors(com, md, post=False)
    n = spice.corner_name(spice.SLOW)
    for field, value in (("code", com[n]["code"] + "+dirty"), ("key", com[n]["key"].replace("run0", "run1"))):
        bad = {k: (dict(d, **{field: value}) if k == n else d) for k, d in com.items()}
        assert reports.provenance_errors(bad, md, post=False), field
    assert reports.provenance_errors({k: d for k, d in com.items() if k != n}, md, post=False)
    assert reports.provenance_errors(com, md, post=True)          # pre-layout keys are not post-layout runs


def test_committed_report():
    """reports/rival_b.md / rival_b_benches.json (`make rival_b`): one seeded run
    per corner (key rival_b|<bench>|pre|<corner>|run0, amplitude 1) of a
    committed code state (not '+dirty'), both named in the md; each H_min is
    hmin_B of its own figures; the solver floor of the slow and fast-jitter
    bench below 10 % of kappa^2 at every corner; CI's short forms on record at
    ss and ff.  The rows CI does not re-run are held from it: at tt bit_rate,
    core_current and vn_bias (10^6 generator bits, seeded, recomputed), at ss
    core_current."""
    md = (paths.REPORTS / "rival_b.md").read_text()
    com = _committed()
    assert not reports.provenance_errors(com, md, post=False)
    recs = []
    for c in spice.SHORT_CORNERS:
        n = spice.corner_name(c)
        d = com[n]
        assert d["noise_scale"] == 1.0
        s, f = analysis.SlowRes(**d["slow"]), analysis.FastRes(**d["fast"])
        assert d["hmin"] == pytest.approx(analysis.hmin(s, f), rel=1e-12), n
        assert ("ci" in d) == (c in runs.CI_PRE_CORNERS), n
        if "ci" in d:
            assert d["ci"]["periods"] == runs.CI_PRE and d["ci"]["key"] == d["key"], n
        share = runs.floor_share(d["floor"], s.kappa, f.kappa)
        for bench, r in share.items():
            recs.append(figures.record("B", f"solver_floor_{bench}", n, r,
                                       f"reports/rival_b.md (make rival_b, code {d['code']}): amplitude 0, "
                                       f"{d['floor']['periods_s']} slow / {d['floor']['periods_f']} fast periods",
                                       passed=r < runs.FLOOR_SHARE, limit=f"< {runs.FLOOR_SHARE:.0%} of noisy kappa^2",
                                       measured=f"{r:.3%} of noisy kappa^2"))
        src = f"reports/rival_b.md (make rival_b, key {d['key']}, code {d['code']})"
        if c == spice.TT:                 # CI's short forms run ss and ff
            recs += [figures.record("B", "bit_rate", n, s.f, src), _vn_record(c, s, f, src)]
        if c != spice.FAST:               # CI's ss short form has no CLK-high tap bench
            recs.append(figures.record("B", "core_current", n, d["i_core"], src))
    recs += xb.seconds(recs)          # bit rate (tt, ss), current (tt, ff) against the whole-core sweep
    assert not unmet.misses(recs), unmet.misses(recs)


def test_fault_wide_slow_stage_fails_bit_rate():
    """Planted fault: stage 0 of the slow ring 4x wide -> bit-rate row fails at ss.
    Not caught today (listed in spec/unmet.toml): f_slow at ss goes from 1.56 to
    1.32 MHz, still >= 1 Mbit/s (reports/rival_b.md).  The same noise key as the
    sound bench (the fault draws the same stream)."""
    s, _ = runs.run_corner(spice.SLOW, widen=4.0, only_slow=True, **runs.CI_PRE)
    unmet.hold(figures.fault("B", "slow_stage_x4", "bit_rate", spice.corner_name(spice.SLOW), s.f,
                               "tests/test_rival_b.py seeded slow ring, stage 0 4x wide"))


# --- seeded noise (issue 16): the same key gives the same figures, another run another draw
REPRO_PERIODS = 40


def test_same_key_bit_identical_other_run_differs():
    """The pre-layout slow bench at ss, 40 periods: the deck of key run0 run twice
    (two run folders, two ngspice) gives a bit-identical waveform and so the same
    kappa_s, zeta_s, f_slow and step count; the deck of run1 (another stream) gives
    another waveform and another kappa_s."""
    c = spice.SLOW
    d0 = benches.ring_deck(c, "slow", REPRO_PERIODS, run=0)
    d1 = benches.ring_deck(c, "slow", REPRO_PERIODS, run=1)
    assert "key=rival_b|slow|pre|mos_ss_1.08V_125C|run0|nn0" in d0 and "trnoise" not in d0
    same = lambda d: re.sub(r"seed=\d+ ", "", d).replace("|run1|", "|run0|")
    assert d1 != d0 and same(d1) == same(d0)            # only the streams differ
    r = spice.run_many({f"rival_b/repro/{k}": d.replace(".endc", "rusage tranpoints\n.endc")
                        for k, d in (("a0", d0), ("b0", d0), ("a1", d1))}, jobs=2)
    tab = {k: r[f"rival_b/repro/{k}"].table("ring.dat") for k in ("a0", "b0", "a1")}
    res = {k: analysis.analyse_slow(t, c[1]) for k, t in tab.items()}
    steps = {k: runs._steps(r[f"rival_b/repro/{k}"].log) for k in tab}
    print({k: (v.kappa, v.zeta, v.f, steps[k]) for k, v in res.items()})
    assert np.array_equal(tab["a0"], tab["b0"])                          # bit-identical waveform
    assert (res["a0"].kappa, res["a0"].zeta, res["a0"].f, steps["a0"]) == \
        (res["b0"].kappa, res["b0"].zeta, res["b0"].f, steps["b0"])
    assert res["a0"].kappa > 0 and res["a1"].kappa > 0
    assert tab["a0"].shape != tab["a1"].shape or not np.array_equal(tab["a0"], tab["a1"])
    assert res["a1"].kappa != res["a0"].kappa


def test_solver_floor_ss():
    """The solver's jitter floor at ss (the min_entropy row's corner), CI's record
    lengths: the slow and the bare fast-jitter bench with every noise sample x0
    (same decks, same keys, runs.floor_corner); each bench's floor kappa^2 must
    stay below 10 % of the noisy kappa^2 of the same short-form bench (the
    committed figure test_short_form_ss reproduces).  The full records' floors
    at tt/ss/ff: reports/rival_b.md (test_committed_report)."""
    ref = _committed()[spice.corner_name(spice.SLOW)]["ci"]
    ks, kf = ref["slow"]["kappa"], ref["fast"]["kappa"]
    fl = runs.floor_corner(spice.SLOW, runs.CI_PRE["slow_periods"], runs.CI_PRE["fast_periods"])
    share = runs.floor_share(fl, ks, kf)
    recs = []
    for bench, k0, k1 in (("slow", fl["kappa_s"], ks), ("fast", fl["kappa_f"], kf)):
        print(f"{bench}: floor kappa {k0:.3g}, noisy {k1:.3g}, floor^2/noisy^2 {share[bench]:.4%}")
        recs.append(figures.record("B", f"solver_floor_{bench}", spice.corner_name(spice.SLOW), share[bench],
                                   f"tests/test_rival_b.py rival_b.floor_corner, {runs.CI_PRE['slow_periods']} slow / "
                                   f"{runs.CI_PRE['fast_periods']} fast periods, amplitude 0 vs the short form",
                                   passed=share[bench] < runs.FLOOR_SHARE,
                                   limit=f"< {runs.FLOOR_SHARE:.0%} of noisy kappa^2",
                                   measured=f"{share[bench]:.3%} of noisy kappa^2 (floor {k0:.3g}, noisy {k1:.3g})"))
    assert not unmet.misses(recs), unmet.misses(recs)


def test_resim_windows_hold_clk_and_the_unheld_window_fails():
    """blocks/rival_b/layout.py resim: the CLK-low fast window (pre-layout, tt)
    keeps CLK low with the s0/s1 holds (layout.clk_held); the planted fault, the
    same window without them (as before 2026-12-17), lets the slow ring raise CLK
    and fails the check (its mean v(CLK) was 0.88 V of 1.2 V).  Two 27-period
    windows, ~3k time points each."""
    import importlib.util
    sp = importlib.util.spec_from_file_location("rb_layout_clk", paths.BLOCKS / "rival_b" / "layout.py")
    L = importlib.util.module_from_spec(sp)
    sp.loader.exec_module(L)
    c = spice.TT
    decks = {f"rival_b_test/clk_{h}": L.resim_deck("fast", c, "clk", None, None, "lo", hold_clk=h)
             for h in (True, False)}
    r = spice.run_many(decks, jobs=1)
    held, loose = (r[f"rival_b_test/clk_{h}"]["clkavg"] for h in (True, False))
    print(f"CLK-low window: mean v(CLK) {held:.4f} V held, {loose:.3f} V without the holds")
    assert L.clk_held(held, "lo", c[1]) and not L.clk_held(loose, "lo", c[1])
    assert L.clk_held(0.0199 * c[1], "lo", c[1]) and not L.clk_held(0.0201 * c[1], "lo", c[1])


def test_spec_table_min_entropy_is_the_lesser_of_model_and_mcv(monkeypatch, tmp_path):
    """reports.report (reports/rival_b.md's spec table): the min_entropy row is the
    lesser of the model H_min and the stream's MCV estimate, whichever of the two
    is the lesser (ss: the model; ff: the MCV).  bits_row is stubbed with a set
    H_MCV (no 10^6-bit run), the report is written under tmp_path."""
    from shiver import spec
    sp = spec.load()
    hmcv = {"mos_ss_1.08V_125C": 0.97, "mos_ff_1.32V_m40C": 0.91}
    full = [dict(corner=c, hmin=h, i_core=30e-6,
                 slow=dict(f=1.4e6, kappa=3e-7, zeta=0.0),
                 fast=dict(f=1.0e9, kappa=3e-8, zeta=0.0, delays=[50e-12, 52e-12] * 5))
            for c, h in (("mos_ss_1.08V_125C", 0.91), ("mos_ff_1.32V_m40C", 0.97))]
    monkeypatch.setattr(reports, "bits_row", lambda d: dict(
        n=10, p1=0.5, ones=0.5, h_model=d["hmin"], h_mcv=hmcv[d["corner"]], sp800=True, pmin=0.5,
        vn_bias=0.001, vn_sp800=True))
    text = reports.report(full, path=tmp_path / "rival_b.md")
    assert [c for c in hmcv if spec.check("min_entropy", 0.91, c, sp).line(sp) not in text] == []
    assert [c for c in hmcv if spec.check("min_entropy", 0.97, c, sp).line(sp) in text] == []


def test_post_report_min_entropy_is_the_lesser_of_model_and_mcv(monkeypatch, tmp_path):
    """reports.post_report (reports/rival_b_postlayout.md's spec rows): the
    post-layout min_entropy row is the lesser of the model H_min and the stream's
    MCV estimate, whichever of the two is the lesser (ss: the model, 0.91 < 0.97;
    ff: the MCV, 0.91 < 0.97).  The corners carry their bits (no 10^6-bit run,
    bits_row must not be called), no pre-layout json, the report is written under
    tmp_path."""
    from shiver import spec
    sp = spec.load()
    hmcv = {"mos_ss_1.08V_125C": 0.97, "mos_ff_1.32V_m40C": 0.91}
    full = [dict(corner=c, hmin=h,
                 bits=dict(n=10, p1=0.5, ones=0.5, h_model=h, h_mcv=hmcv[c], sp800=True, pmin=0.5,
                           vn_bias=0.001, vn_sp800=True),
                 slow=dict(f=1.4e6, kappa=3e-7, zeta=0.0),
                 fast=dict(f=1.0e9, kappa=3e-8, zeta=0.0, delays=[50e-12, 52e-12] * 5,
                           kinds=["rise", "fall"] * 5))
            for c, h in (("mos_ss_1.08V_125C", 0.91), ("mos_ff_1.32V_m40C", 0.97))]

    def no_bits(d):
        raise AssertionError("bits_row called: the corners carry their bits")
    monkeypatch.setattr(reports, "bits_row", no_bits)
    text = reports.post_report(full, path=tmp_path / "rival_b_postlayout.md", pre_json=tmp_path / "none.json")
    rows = [l for l in text.split("## Spec rows", 1)[1].split("```")[1].splitlines() if l.startswith("min_entropy")]
    assert rows == [spec.check("min_entropy", 0.91, f"{c} post-layout", sp).line(sp) for c in hmcv], rows
