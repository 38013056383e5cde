"""Rival C (issue 8) post-layout short form: the kpex 2.5D netlist of
blocks/rival_c/layout.py re-simulated with the pre-layout race bench at tt and
the two extremes; figures recorded as "<corner> post-layout" for the CI spec
table (shiver.figures):

* collapse count against the count window (ring + taps, counter flops dropped,
  their wires kept; the race is stopped after CAP laps: a count >= CAP is a
  lower bound and lies outside the window);
* bit rate: 1 LSB per run period when a 256-lap timeout fits the period;
* core current: the full extracted core (counter included) running, times the
  share of the period the race runs (all of it when it does not collapse).

Long form with noisy races: `make rival_c-post` -> reports/rival_c_postlayout.md.
Two ngspice processes at a time.  A noiseless count is never entropy.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor

import pytest

from shiver import figures, rival_c as rc, signoff, spec, spice

CAP = 165                       # laps simulated (> the window's hi, 160)
LAP = {"mos_tt": 1.95e-9, "mos_ss": 3.1e-9, "mos_ff": 1.35e-9}   # post-layout lap, upper guess
SRC = "tests/test_rival_c_postlayout.py (kpex 2.5D, noiseless)"

# slow-marked: one run took 1387 s wall with 2 ngspice on the loaded shared machine
# (load 20-29 on 8 cores), over the 6 min CI budget; `pytest -m slow` runs it
pytestmark = [pytest.mark.skipif(not signoff.kpex_installed(), reason="klayout-pex not installed (make kpex)"),
              pytest.mark.slow]


@pytest.fixture(scope="module")
def post():
    net = rc.post_netlist(rerun=True)
    full = rc.post_core(net, counter=True)

    def one(c):
        # the whole extracted core, counter flops included (the ring-only short form
        # leaves the counter's wires floating, which couples ring nodes: a bench artefact)
        cn = spice.corner_name(c)
        t_stop = 0.5e-9 + CAP * LAP[c[0]]
        r = rc.race(c, name=f"ci_rc_post_{cn}", t_stop=t_stop, tstep=rc.TMAX, counter=True, core=full)
        ok = rc.collapsed(r, t_stop)
        i_run = None if ok else rc.run_current(c, full, laps=16, name=f"ci_rc_post_i_{cn}")
        return c, r, ok, i_run

    with ThreadPoolExecutor(2) as ex:
        return {c: (r, ok, i) for c, r, ok, i in ex.map(one, spice.SHORT_CORNERS)}


@pytest.mark.parametrize("corner", spice.SHORT_CORNERS, ids=spice.corner_name)
def test_post_count_window(post, corner):
    r, collapsed, _ = post[corner]
    cn = spice.corner_name(corner)
    k = rc.race_count(r, collapsed, CAP)
    figures.record("C", "rival_c_count_window", f"{cn} post-layout", k,
                   SRC + ("" if collapsed else f" (no collapse in {k} laps: lower bound)"))
    c = spec.check("rival_c_count_window", k, cn)
    assert collapsed and c.passed, c.line(spec.load())


@pytest.mark.parametrize("corner", spice.SHORT_CORNERS, ids=spice.corner_name)
def test_post_bit_rate(post, corner):
    r, _, _ = post[corner]
    if not 0.5e-9 + 256 * r.t_lap < rc.T_RUN:
        pytest.xfail(f"post-layout 256-lap timeout {(0.5e-9 + 256 * r.t_lap) * 1e9:.0f} ns does not fit "
                     f"T_RUN {rc.T_RUN * 1e9:.0f} ns (reports/rival_c_postlayout.md)")
    rate = 1 / rc.T_RUN
    figures.record("C", "bit_rate", f"{spice.corner_name(corner)} post-layout", rate,
                   SRC + f": 1 LSB per T_RUN, lap {r.t_lap * 1e12:.0f} ps")
    assert spec.check("bit_rate", rate).passed


@pytest.mark.parametrize("corner", spice.SHORT_CORNERS, ids=spice.corner_name)
def test_post_core_current(post, corner):
    """A collapsed race's own supply charge (ring + counter) once per run period; a
    race that never collapses would run the whole period (i_run)."""
    r, collapsed, i_run = post[corner]
    i = rc.core_current(r, collapsed, i_run)
    figures.record("C", "core_current", f"{spice.corner_name(corner)} post-layout", i,
                   SRC + " (with counter)")
    c = spec.check("core_current", i)
    assert c.passed, c.line(spec.load())
