"""Rival A core after parasitic extraction (kpex 2.5D).

One extraction per pytest run (`post_net`, shared with tests/test_rival_a_mc.py
under a file lock), then:

* ff current and bit rate on the extracted netlist (noiseless whole core): ff
  is the corner of the largest current (the 80 uA row's smallest margin);
* tt, ss and ff pre- and post-layout current and bit rate from the committed
  `make rival_a-resim` (reports/rival_a_resim.csv: the ss whole core is too
  long for CI, tt is covered there too);
* a second measurement of the post-layout current at tt and ff (the resim
  figure against the sweep's deck on this extraction, gate
  `A xcheck_core_current <corner> post-layout`, shiver/flows/xcheck_bench.py);
* the post-layout min-entropy at the slowest corner (ss 1.08 V 125 C): the
  pre-layout entropy flow of shiver.cores.a (noisy ring benches with seeded
  noise sized from .noise, key rival_a|<ring>|post|mos_ss_1.08V_125C|run0,
  sampler decision points, hmin_A with the effective duty) run on the extracted
  core in a short form (120 fast / 60 slow periods instead of 500 / 150;
  `make rival_a-post-entropy` runs the long form at tt/ss/ff and writes
  reports/rival_a_postlayout.md); in the same test the same decks at noise
  scale 0 (the solver floor), and the short form's slow-ring kappa against the committed long form's
  within their statistical error.

DRC/LVS/area/faults of all cores: tests/test_core_layouts.py."""
import importlib.util

import numpy as np
import pytest

from shiver import bitgen, cores, figures, paths, signoff, spec, unmet
from shiver.flows import xcheck_bench as xb, xcheck_entropy as xe, xcheck_pair as xp

OUT = paths.BUILD / "rival_a_layout" / "tests"
_spec = importlib.util.spec_from_file_location("ra_layout", paths.BLOCKS / "rival_a" / "layout.py")
L = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(L)
SRC = "tests/test_rival_a_postlayout.py (blocks/rival_a/layout.py)"


#: periods of the CI short form at ss (the long form: shiver.cores.a.post.POST_N_PERIODS); the first 20
#: edges of each run are dropped (shiver.cores.a.analysis.analyse), so the slow ring gives ~40 edges
CI_PERIODS = {"fast": 120, "slow": 60}


@pytest.fixture(scope="module")
def post_net():
    """kpex once per pytest run: the xdist workers running this module and
    tests/test_rival_a_mc.py share the extraction under a file lock."""
    d = OUT / "shared"
    return signoff.once_per_run(d, lambda rerun: L.extracted(d, rerun=rerun))


def _core(c, post, tag):
    from shiver.cores.a import benches
    from shiver import spice
    k = f"rival_a_layout/ci_post_{tag}_" + spice.corner_name(c)
    spice.run(benches.core_deck(c, benches.T_SLOW_GUESS[c[0]] * (1.3 if c[1] < 1.2 else 1) * 1.6, 1,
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


@pytest.mark.parametrize("name", ["tt", "ff"])
def test_post_current_second_measurement(post_net, name):
    """A's post-layout core current at tt and ff (the row binds at ff): the
    committed resim figure (the datasheet's) against a second bench on this
    run's extraction (layout.post_current: the sweep's supply ramp and EN,
    one whole strobe period after the start-up one, interpolated charge
    between CLKO rises; ~37k steps at ff, ~60k at tt), recorded as the gate
    'A xcheck_core_current <corner> post-layout'.  Every planted slip (x2,
    /2, another corner's figure) and a figure just past the tolerance fail."""
    from shiver import spice
    c = {"tt": spice.TT, "ff": spice.FAST}[name]
    x = L.post_current(c, post_net)
    print(f"{name}: {x['i_avg'] * 1e6:.4f} uA over {x['periods']} strobe period(s), {x['steps']} steps, "
          f"CLKO rises {x['t_rise']}")
    p = xb.a_post_current_pair(c, x["i_avg"], SRC + f" kpex 2.5D, corebench deck (supply ramp, EN), 20 ps: "
                               "charge over the strobe period after the start-up one")
    rec = xp.record(p)
    print(rec["key"], rec["measured"], rec["limit"], "slips caught:", p.caught())
    assert p.slips and all(p.caught().values()), p.caught()
    rel = p.tol[0]
    assert xp.agree(p.b * (1 + 0.999 * rel), p.b, *p.tol) and not xp.agree(p.b / (1 - rel) * (1 + 1e-6), p.b, *p.tol)
    unmet.hold(rec)


def _se(n_edges):
    """Relative standard error of a kappa read from n_edges crossings of a ring with white
    period jitter: that of a standard deviation from n_edges - 1 independent periods,
    1/sqrt(2 (n - 1)) (the fit's longer spans add little independent information)."""
    return 1 / np.sqrt(2 * (n_edges - 1))


def test_ss_post_layout_min_entropy(post_net):
    """Model min-entropy per raw bit at the slowest corner after layout, from
    noisy benches of the rings inside the extracted core (white jitter only)
    and the extracted sampler's effective duty.  The spec row binds here.  In the
    same test (one run of the benches, not one per xdist worker): the solver
    floor, the same decks at noise scale 0 (same key, max step, periods), whose
    kappa^2 must stay below 10 % of the noisy kappa^2 per ring; and the slow-ring
    kappa (the term that sets sigma_w) against the committed long form
    (reports/rival_a_postlayout.csv, 150 periods, the same key run0) within three
    combined standard errors: a new long run left uncommitted, or a bench that
    moved, fails here."""
    from shiver.cores.a import post, reports
    from shiver import spice
    c = spice.SLOW
    # the slow ring at its max step T/1800 (shiver.cores.a.benches.NOISY_STEPS: ~1.1e5 accepted time points
    # for 60 periods; at T/60 the integration error made a flat sigma(dT) floor)
    pl = post.post_layout([c], post_net, n_periods=CI_PERIODS, tag="_ci_post", core=False, scales=(1.0, 0.0))
    for x in pl["results"] + pl["floor"]:
        print(f"{x.kind} scale {x.scale:g}: kappa {x.kappa:.4g} zeta {x.zeta:.3g} f {x.f:.6g} "
              f"({x.n_edges} edges, key {x.key})")
    r = pl["rows"][0]
    h = float(r["hmin"])
    # the bit rate is f_slow of the slow ring inside the extracted core (the noiseless
    # whole-core ss bench, marked slow above, agrees within 0.1 %)
    rate = figures.record("A", "bit_rate", f"{spice.corner_name(c)} post-layout", float(r["f_slow"]),
                          SRC + " kpex 2.5D, slow ring in the extracted core")
    assert np.isfinite(h)
    n = f"{spice.corner_name(c)} post-layout"
    figures.hold("A", "min_entropy", n, h,
                 SRC + f" kpex 2.5D, noisy ring benches in the extracted core ({CI_PERIODS['fast']}/"
                 f"{CI_PERIODS['slow']} periods, seeded run0), extracted sampler; hmin_A white only")
    # second measurements: the strobe count of the whole extracted core; the generator's stream
    for x in xb.seconds([rate]) + [xe.hmin_second("A", n, h, cores.generator(r, flicker_scale=0.0),
                                                  "hmin_A of this run's figures")]:
        print(x["key"], x["measured"], x["limit"])
        unmet.hold(x)
    fl = {x.kind: x for x in pl["floor"]}
    for x in pl["results"]:
        q = (fl[x.kind].kappa / x.kappa) ** 2
        print(f"{x.kind}: floor kappa {fl[x.kind].kappa:.3g}, noisy {x.kappa:.4g}, floor^2/noisy^2 {q:.2g}")
        figures.hold("A", f"solver_floor_{x.kind}", n, q,
                     SRC + f" {x.kind} ring in the extracted core at noise scale 0 (key run0)",
                     passed=bool(q < reports.FLOOR_LIMIT), limit=f"floor kappa^2 < {reports.FLOOR_LIMIT:g} x noisy kappa^2",
                     measured=f"floor^2/noisy^2 {q:.2g}")
    x = next(y for y in pl["results"] if y.kind == "slow")
    rows = {q["corner"]: q for q in paths.csv_rows(paths.REPORTS / "rival_a_postlayout.csv")}
    k_rep = float(rows[spice.corner_name(c).replace("mos_", "")]["kappa_slow"])
    n_rep = post.POST_N_PERIODS["slow"] - 20
    tol = 3 * np.hypot(_se(x.n_edges), _se(n_rep))
    print(f"kappa slow: CI {x.kappa:.4g} ({x.n_edges} edges), report {k_rep:.4g} (~{n_rep} edges); "
          f"ratio {x.kappa / k_rep:.3f}, allowed 1 +- {tol:.3f}")
    assert abs(x.kappa / k_rep - 1) < tol


def test_two_extractors_table_is_the_committed_one(post_net, tmp_path):
    """Issue 29: Magic on the GDS of this run's kpex extraction; the table of
    reports/extraction_nets.md (every net's total C from kpex and from Magic) comes out
    again, net for net, to its rounding (shiver.flows.extraction.recheck)."""
    from shiver.flows import extraction
    d = post_net.parent
    kp = d / "pex" / "rival_a__rival_a" / "rival_a_k25d_pex_netlist.spice"
    assert extraction.recheck("rival_a", d / "rival_a.gds", kp, L.lvs_netlist(d), tmp_path) == []


def test_kpex_names_and_resistance(post_net):
    """Issue 29: no net of A's extraction carries the name of a kit cell's internal net;
    and the extraction carries R as well as C (pex_gates.record_r: a miss, listed: kpex 2.5D runs
    in CC mode for every core's post-layout figures)."""
    import pex_gates
    pex_gates.record_r("A", post_net.parent / "pex" / "rival_a__rival_a" / "rival_a_k25d_pex_netlist.spice", "rival_a")
    pex_gates.record_clashes("A", post_net.parent / "pex" / "rival_a__rival_a" / "rival_a_k25d_pex_netlist.spice",
                             "rival_a")
