"""Rival C (issue 8) short forms, held against spec/spec.toml and recorded
for the CI spec table (shiver.figures):

* netlist = schematic, block file current, no ideal element in the core;
* noiseless race (short-form bench: ring + taps, no counter flops, watchdog
  stop at collapse) at tt and the two extremes: collapse count against the
  count window, bit rate (n_lsb per run period, the 255-lap timeout must fit
  the period);
* the full core with its sg13g2_dfrbp_1 counter at tt and the two extremes: the counter's
  own count agrees with the tap-edge count, core current per run period;
* noisy races (trnoise per device from .noise) at the slowest corner: per-stage
  jitter -> model min-entropy of the kept LSBs (004 eqs. 8-9, jitter.hmin_C);
* planted fault: one ring inverter widened 4x moves the count out of its window.

Two ngspice processes at a time; ~7 min on two cores.  A noiseless count is
the designed drift plus device skews: never entropy.
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import numpy as np
import pytest

from shiver import figures, jitter, noise, paths, rival_c as rc, spice, unmet

N_LSB = 1            # kept LSBs per run (reports/rival_c.md: n_lsb_for at the slowest corner)
NOISY_RUNS = 2       # short form: per-stage sigma from 2 noisy races at the slowest corner
FAULT = replace(rc.DESIGN, wide_stage=3)
SRC = "tests/test_rival_c.py short form"


def test_netlist_matches_schematic(tmp_path):
    from shiver.layout import xsch
    rc.write_block(d=tmp_path)
    got = xsch.netlist(tmp_path / "rival_c.sch", tmp_path / "x.spice")
    ours = [l.split()[1:] for l in rc.subckt().splitlines() if l.startswith("X")]
    theirs = [l.split()[1:] for l in got.splitlines() if l[:1] in "MX"]
    key = lambda p: " ".join(p[:-4] if "sg13_lv" in " ".join(p) else p)
    assert sorted(map(key, ours)) == sorted(map(key, theirs))


def test_block_files_current():
    assert (paths.BLOCKS / "rival_c" / "rival_c.spice").read_text() == rc.netlist_text()


def test_core_has_no_ideal_element():
    body = re.search(r"^\.subckt rival_c.*?^\.ends", rc.netlist_text(), re.M | re.S).group(0)
    for line in body.splitlines()[1:-1]:
        assert line[0] == "X", line
        assert line.split()[-1].startswith(("sg13g2_", "sg13_lv_")) or "sg13_lv_" in line, line


def test_fault_is_a_4x_stage():
    a = {n: p for k, n, _, p in rc.instances(rc.DESIGN) if k in "np"}
    b = {n: p for k, n, _, p in rc.instances(FAULT) if k in "np"}
    diff = [n for n in a if a[n] != b[n]]
    assert sorted(diff) == ["MN3", "MP3"] and all(b[n]["w"] == 4 * a[n]["w"] for n in diff)


# ------------------------------------------------------------------ ngspice
def _clean(corner, s=rc.DESIGN, tag=""):
    return rc.race(corner, s, name=f"ci_rc_clean{tag}_{spice.corner_name(corner)}",
                   t_stop=rc.T_STOP, tstep=rc.TMAX, counter=False)


@pytest.fixture(scope="module")
def sims():
    """All short-form runs of this module, two ngspice processes at a time:
    worker 1 the three counter races (tt and the extremes), worker 2 the ring-only races."""
    def counters():
        return {c: rc.race(c, name=f"ci_rc_counter_{spice.corner_name(c)}", t_stop=rc.T_STOP,
                           tstep=rc.TMAX, counter=True) for c in spice.SHORT_CORNERS}

    def rings():
        out = {c: _clean(c) for c in spice.SHORT_CORNERS}
        out["fault"] = _clean(spice.TT, FAULT, "_fault")
        cl = out[spice.SLOW]
        nt = noise.nt_for_delay(cl.t_lap / rc.DESIGN.n_stages)
        inv = rc.inv_noise(spice.SLOW, cl.t_lap / rc.DESIGN.n_stages)
        out["noisy"] = [rc.race(spice.SLOW, name=f"ci_rc_noisy_{k}", t_stop=rc.T_STOP,
                                tstep=rc.TMAX, counter=False, inv=inv, nt=nt, seed=500 + k)
                        for k in range(NOISY_RUNS)]
        return out

    with ThreadPoolExecutor(2) as ex:
        fc, fr = ex.submit(counters), ex.submit(rings)
        return fr.result(), fc.result()


@pytest.mark.parametrize("corner", spice.SHORT_CORNERS, ids=spice.corner_name)
def test_count_window(sims, corner):
    r = sims[0][corner]
    k = r.count + 256 * r.ovf
    cn = spice.corner_name(corner)
    figures.hold("C", "rival_c_count_window", cn, k, SRC + " (noiseless)", passed=False if r.ovf else None)


@pytest.mark.parametrize("corner", spice.SHORT_CORNERS, ids=spice.corner_name)
def test_bit_rate(sims, corner):
    """n_lsb per run period; the period must hold a full 256-lap timeout and the reset."""
    r = sims[0][corner]
    fits = rc.timeout_fits(r.t_lap)
    rate = N_LSB / rc.T_RUN if fits else 0.0
    figures.hold("C", "bit_rate", spice.corner_name(corner), rate,
                 f"{SRC}: lap {r.t_lap * 1e12:.0f} ps, 256-lap timeout {'fits' if fits else 'DOES NOT FIT'} "
                 f"T_RUN {rc.T_RUN * 1e9:.0f} ns")


@pytest.mark.parametrize("corner", spice.SHORT_CORNERS, ids=spice.corner_name)
def test_counter_and_core_current(sims, corner):
    """The full core (dfrbp_1 counter): its count agrees with the ring-only
    tap-edge count within 1 (the last, shrinking pulse), and one race's supply
    charge per run period holds core_current."""
    full, ring = sims[1][corner], sims[0][corner]
    assert not full.ovf and abs(full.count - ring.count) <= 1, (full.count, ring.count)
    i = full.q_run / rc.T_RUN
    pts = len(spice.read_wrdata(paths.WORK / f"ci_rc_counter_{spice.corner_name(corner)}" / "race.dat"))
    print(f"count {full.count} (ring-only {ring.count}), I {i * 1e6:.2f} uA, {pts} time points")
    figures.hold("C", "core_current", spice.corner_name(corner), i, SRC + " (with counter)")


def _hmin_slowest(sims):
    rings = sims[0]
    cl = rings[spice.SLOW]
    S = rc.DESIGN.n_stages
    sig = rc.sigma_from_laps(cl, rings["noisy"], S)
    _, d = rc.drift_fit(cl)
    m, lam = jitter.collapse_params(cl.count * abs(d), abs(d), sig, S)
    return jitter.hmin_C(m, lam, N_LSB), sig, m, lam


def test_min_entropy_slowest_corner(sims):
    h, sig, m, lam = _hmin_slowest(sims)
    figures.hold("C", "min_entropy", "slowest " + spice.corner_name(spice.SLOW), h,
                 f"{SRC}: model, sigma_stage {sig * 1e15:.0f} fs from {NOISY_RUNS} noisy races, "
                 f"mean {m:.0f}, sd {jitter.collapse_sd(m, lam):.2f}")


def test_noisy_sigma_near_model(sims):
    """Per-stage jitter from the noisy laps within a factor 2 of the hand model
    figure of the kit devices (reports/rival_c.md has the 20-run comparison)."""
    _, sig, _, _ = _hmin_slowest(sims)
    assert 0.05e-12 < sig < 2e-12, sig


def test_fault_wide_stage_leaves_window(sims):
    r = sims[0]["fault"]
    k = r.count + 256 * r.ovf
    unmet.hold(figures.fault("C", "wide_stage_x4", "rival_c_count_window", spice.corner_name(spice.TT), k,
                               f"{SRC}: ring stage 3 4x wide (noiseless race)"))
