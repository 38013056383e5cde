"""Rival C (issue 8) post-layout: the kpex 2.5D netlist of blocks/rival_c/layout.py,
the whole extracted core with its counter flops (the ring-only form leaves the
counter's wires floating, which couples ring nodes: a bench artefact, notes.md),
one noiseless race per corner at tt and the two extremes; figures recorded as
"<corner> post-layout" for the CI spec table (shiver.figures), pass or fail:

* collapse count (the counter's own value, OVF) against the count window; a race
  not collapsed in CAP laps is a lower bound and lies outside the window;
* bit rate: 1 LSB per T_RUN when 0.5 ns + a 256-lap timeout + the reset fit T_RUN
  (rival_c.timeout_fits), else 0 (a run may be cut before its bit is ready): a miss
  is recorded and FAILs, never "not measured";
* core current: the collapsed race's own supply charge (ring + counter) per T_RUN;
  a race that never collapses runs all period (run_current).

CI form (`test_post_ci`): max step CI_TMAX = 20 ps with gear integration.  Measured
against the long form (5 ps, trapezoidal, `test_post_long`, slow-marked; the
step the pre-layout count converged at), same extracted netlist, noiseless count
tt / ss / ff: 71 / 50 / 105 vs 73 / 50 / 104 (within 2 counts; trapezoidal at 20 ps
gives ff 89, gear at 30 ps tt 79 and ff no collapse in 165 laps: the ff drift,
-2.6 ps/lap, is the most step-sensitive, so 20 ps gear is the coarsest that holds); current
18.2 / 11.2 / 31.2 uA at 800 ns vs 20.4 / 12.3 / 33.4.  Accepted steps 7.8k /
8.6k / 8.1k = 24.5k vs ~89k (29k / 33k / 27k): 3.6x fewer.  Cost on the loaded
shared machine (load 15-18 on 8 cores): ~285 s wall per corner with 2 ngspice,
~10-11 CPU-min in all (2 OpenMP threads per ngspice), plus kpex ~2.8 CPU-min.
Long form with noisy races: `make rival_c-post` -> reports/rival_c_postlayout.md.
Two ngspice processes at a time.  A noiseless count is never entropy.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor

import pytest

from shiver import figures, paths, rival_c as rc, signoff, spec, spice

CAP = 165                       # laps simulated (> the window's hi, 160)
LAP = {"mos_tt": 1.95e-9, "mos_ss": 3.2e-9, "mos_ff": 1.35e-9}   # post-layout lap, upper guess
CI_TMAX, CI_METHOD = 20e-12, "gear"
SRC = "tests/test_rival_c_postlayout.py (kpex 2.5D, whole core, noiseless"

pytestmark = pytest.mark.skipif(not signoff.kpex_installed(), reason="klayout-pex not installed (make kpex)")


@pytest.fixture(scope="module")
def full():
    """kpex once per pytest run (xdist workers share it under a file lock, as
    tests/test_rival_b_postlayout.py does); a later run extracts afresh."""
    net = signoff.once_per_run(paths.BUILD / "rival_c_layout" / "resim",
                               lambda rerun: rc.post_netlist(rerun=rerun))
    return rc.post_core(net, counter=True)


def _hold(full, tmax, method, tag) -> list[str]:
    """One race per corner (2 ngspice at a time); records count, bit rate and
    current per corner; returns the failing spec lines."""
    def one(c):
        cn = spice.corner_name(c)
        t_stop = 0.5e-9 + CAP * LAP[c[0]]
        r = rc.race(c, name=f"ci_rc_post_{tag}_{cn}", t_stop=t_stop, tstep=tmax, counter=True,
                    core=full, method=method)
        ok = rc.collapsed(r, t_stop)
        i_run = None if ok else rc.run_current(c, full, laps=16, name=f"ci_rc_post_i_{cn}")
        return c, r, ok, i_run

    with ThreadPoolExecutor(2) as ex:
        res = list(ex.map(one, spice.SHORT_CORNERS))
    sp, bad = spec.load(), []
    src = f"{SRC}, max step {tmax * 1e12:.0f} ps {method or 'trap'})"
    for c, r, ok, i_run in res:
        cn = spice.corner_name(c)
        k = rc.race_count(r, ok, CAP)
        fits = rc.timeout_fits(r.t_lap)
        need = 0.5e-9 + 256 * r.t_lap + rc.T_RST
        rows = (("rival_c_count_window", k, "" if ok else f" (no collapse in {k} laps: lower bound)"),
                ("bit_rate", 1 / rc.T_RUN if fits else 0.0,
                 f": lap {r.t_lap * 1e12:.0f} ps, 0.5 ns + 256 laps + reset {need * 1e9:.0f} ns "
                 f"{'fits' if fits else 'DOES NOT FIT'} T_RUN {rc.T_RUN * 1e9:.0f} ns"),
                ("core_current", rc.core_current(r, ok, i_run), " (with counter)"))
        for row, v, note in rows:
            figures.record("C", row, f"{cn} post-layout", v, src + note)
            chk = spec.check(row, v, cn, sp)
            print(chk.line(sp))
            bad += [] if chk.passed and (ok or row != "rival_c_count_window") else [chk.line(sp)]
    return bad


def test_post_ci(full):
    """CI form: coarse step (20 ps, gear), count / bit rate / current at tt, ss, ff."""
    bad = _hold(full, CI_TMAX, CI_METHOD, "ci")
    assert not bad, "\n".join(bad)


@pytest.mark.slow
def test_post_long(full):
    """Long form: the same races at the converged step (rc.TMAX = 5 ps, trapezoidal)."""
    bad = _hold(full, rc.TMAX, None, "long")
    assert not bad, "\n".join(bad)
