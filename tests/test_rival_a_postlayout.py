"""Rival A core after parasitic extraction (kpex 2.5D).

One extraction per pytest run (`post_net`, shared with tests/test_rival_a_mc.py
under a file lock), then:

* ff current and bit rate on the extracted netlist (noiseless whole core): ff
  is the corner of the largest current (the 80 uA row's smallest margin);
* tt, ss and ff pre- and post-layout current and bit rate from the committed
  `make rival_a-resim` (reports/rival_a_resim.csv: the ss whole core is too
  long for CI, tt is covered there too);
* the post-layout min-entropy at the slowest corner (ss 1.08 V 125 C): the
  pre-layout entropy flow of shiver.rival_a (noisy ring benches with seeded
  noise sized from .noise, key rival_a|<ring>|post|mos_ss_1.08V_125C|run0,
  sampler decision points, hmin_A with the effective duty) run on the extracted
  core in a short form (120 fast / 70 slow periods instead of 500 / 150;
  `make rival_a-post-entropy` runs the long form at tt/ss/ff and writes
  reports/rival_a_postlayout.md); the same decks at noise scale 0 (the solver
  floor); the short form's slow-ring kappa against the committed long form's
  within their statistical error.

DRC/LVS/area/faults of all cores: tests/test_core_layouts.py."""
import importlib.util

import numpy as np
import pytest

from shiver import figures, paths, signoff, spec, unmet

OUT = paths.BUILD / "rival_a_layout" / "tests"
_spec = importlib.util.spec_from_file_location("ra_layout", paths.BLOCKS / "rival_a" / "layout.py")
L = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(L)
SRC = "tests/test_rival_a_postlayout.py (blocks/rival_a/layout.py)"


#: periods of the CI short form at ss (the long form: rival_a.POST_N_PERIODS); the first 20
#: edges of each run are dropped (rival_a.analyse), so the slow ring gives ~50 edges
CI_PERIODS = {"fast": 120, "slow": 70}


@pytest.fixture(scope="module")
def post_net():
    """kpex once per pytest run: the xdist workers running this module and
    tests/test_rival_a_mc.py share the extraction under a file lock."""
    d = OUT / "shared"
    return signoff.once_per_run(d, lambda rerun: L.extracted(d, rerun=rerun))


def _core(c, post, tag):
    from shiver import rival_a as ra, spice
    k = f"rival_a_layout/ci_post_{tag}_" + spice.corner_name(c)
    spice.run(ra.core_deck(c, ra.T_SLOW_GUESS[c[0]] * (1.3 if c[1] < 1.2 else 1) * 1.6, 1,
                           netlist_path=post), k)
    return L.analyse(c, paths.WORK / k / "core.dat")


def _rows_ok(n, x, src=SRC + " kpex 2.5D, noiseless", tag="post-layout"):
    """Record current and bit rate; the misses not listed in spec/unmet.toml."""
    bad = []
    for row, v in (("core_current", x["i_avg"]), ("bit_rate", x["f_slow"])):
        rec = figures.record("A", row, f"{n} {tag}", v, src)
        print(rec["key"], rec["measured"], rec["limit"])
        bad += unmet.misses([rec])
    return bad


def test_ff_post_layout_current_and_bit_rate(post_net):
    """kpex 2.5D of the core (build, kpex, wrap: layout.extracted), then the
    whole-core noiseless bench at ff on the extracted netlist: the 80 uA current
    row (pre-layout margin 3.8 uA) and the bit-rate row must hold with the
    parasitics.  tt and ss: test_committed_resim."""
    from shiver import spice
    bad = _rows_ok(spice.corner_name(spice.FAST), _core(spice.FAST, post_net, "ff"))
    assert not bad, bad


def test_committed_resim():
    """reports/rival_a_resim.csv (`make rival_a-resim`: the whole core, noiseless,
    pre and post kpex at tt, ss and ff; the ss run is too long for CI): present,
    every CI corner at both stages, post-layout slower than pre-layout (the
    layout only adds capacitance), current and bit rate held against the spec."""
    from shiver import spice
    rows = paths.csv_rows(L.RESIM_CSV)
    got = {(r["corner"], r["stage"]): r for r in rows}
    names = [spice.corner_name(c) for c in spice.SHORT_CORNERS]
    assert set(got) == {(n, s) for n in names for s in ("pre", "post")}, sorted(got)
    src = "reports/rival_a_resim.csv (make rival_a-resim: whole core, noiseless, kpex 2.5D)"
    bad = []
    for n in names:
        pre, po = ({k: float(v) for k, v in got[(n, s)].items() if k not in ("corner", "stage")}
                   for s in ("pre", "post"))
        assert po["f_fast"] < pre["f_fast"] and po["f_slow"] < pre["f_slow"], n
        assert pre["n_clk"] >= 2 and po["n_clk"] >= 2, n
        bad += _rows_ok(n, pre, src, "pre-layout") + _rows_ok(n, po, src)
    assert not bad, bad


@pytest.fixture(scope="module")
def ss_post(post_net):
    """The post-layout entropy flow at ss, short form, noisy (scale 1) and floor (scale 0)
    runs of the same seeded stream (run0), at the slow ring's max step T/1800
    (rival_a.NOISY_STEPS: ~1.3e5 accepted time points for 70 slow periods; at T/60 the
    integration error made a flat sigma(dT) floor)."""
    from shiver import rival_a as ra, spice
    pl = ra.post_layout([spice.SLOW], post_net, n_periods=CI_PERIODS, tag="_ci_post", core=False,
                        scales=(1.0, 0.0))
    for r in pl["results"] + pl["floor"]:
        print(f"{r.kind} scale {r.scale:g}: kappa {r.kappa:.4g} zeta {r.zeta:.3g} f {r.f:.6g} "
              f"({r.n_edges} edges, key {r.key})")
    return pl


def test_ss_post_layout_min_entropy(ss_post):
    """Model min-entropy per raw bit at the slowest corner after layout, from
    noisy benches of the rings inside the extracted core (white jitter only)
    and the extracted sampler's effective duty.  The spec row binds here."""
    from shiver import spice
    c = spice.SLOW
    pl = ss_post
    r = pl["rows"][0]
    h = float(r["hmin"])
    # the bit rate is f_slow of the slow ring inside the extracted core (the noiseless
    # whole-core ss bench, marked slow above, agrees within 0.1 %)
    figures.record("A", "bit_rate", f"{spice.corner_name(c)} post-layout", float(r["f_slow"]),
                   SRC + " kpex 2.5D, slow ring in the extracted core")
    assert np.isfinite(h)
    n = f"{spice.corner_name(c)} post-layout"
    figures.hold("A", "min_entropy", n, h,
                 SRC + f" kpex 2.5D, noisy ring benches in the extracted core ({CI_PERIODS['fast']}/"
                 f"{CI_PERIODS['slow']} periods, seeded run0), extracted sampler; hmin_A white only")


def test_solver_floor_post_layout(ss_post):
    """The post-layout ring decks at noise scale 0 (same key, max step, periods): the
    integration's own kappa must stay below 10 % of the noisy kappa^2, per ring."""
    from shiver import rival_a as ra, spice
    fl = {r.kind: r for r in ss_post["floor"]}
    for r in ss_post["results"]:
        q = (fl[r.kind].kappa / r.kappa) ** 2
        print(f"{r.kind}: floor kappa {fl[r.kind].kappa:.3g}, noisy {r.kappa:.4g}, floor^2/noisy^2 {q:.2g}")
        figures.hold("A", f"solver_floor_{r.kind}", f"{spice.corner_name(r.corner)} post-layout", q,
                     SRC + f" {r.kind} ring in the extracted core at noise scale 0 (key run0)",
                     passed=bool(q < ra.FLOOR_LIMIT), limit=f"floor kappa^2 < {ra.FLOOR_LIMIT:g} x noisy kappa^2",
                     measured=f"floor^2/noisy^2 {q:.2g}")


def _se(n_edges):
    """Relative standard error of a kappa read from n_edges crossings of a ring with white
    period jitter: that of a standard deviation from n_edges - 1 independent periods,
    1/sqrt(2 (n - 1)) (the fit's longer spans add little independent information)."""
    return 1 / np.sqrt(2 * (n_edges - 1))


def test_ss_post_slow_kappa_agrees_with_committed_report(ss_post):
    """The short form's slow-ring kappa (the term that sets sigma_w) against the committed
    long form (reports/rival_a_postlayout.csv, 150 periods, the same key run0): within three
    combined standard errors.  A new long run that is not committed, or a bench that moved,
    fails here."""
    from shiver import rival_a as ra, spice
    r = next(x for x in ss_post["results"] if x.kind == "slow")
    rep = {q["corner"]: q for q in paths.csv_rows(paths.REPORTS / "rival_a_postlayout.csv")}
    k_rep = float(rep[spice.corner_name(spice.SLOW).replace("mos_", "")]["kappa_slow"])
    n_rep = ra.POST_N_PERIODS["slow"] - 20
    tol = 3 * np.hypot(_se(r.n_edges), _se(n_rep))
    print(f"kappa slow: CI {r.kappa:.4g} ({r.n_edges} edges), report {k_rep:.4g} (~{n_rep} edges); "
          f"ratio {r.kappa / k_rep:.3f}, allowed 1 +- {tol:.3f}")
    assert abs(r.kappa / k_rep - 1) < tol
