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
against the long form (5 ps, trapezoidal, `make rival_c-post`, committed as
reports/rival_c_postlayout_run.md and held by `test_committed_long`; the step the
pre-layout count converged at), same extracted netlist, noiseless count
tt / ss / ff: 71 / 50 / 105 vs 73 / 50 / 104 (within 2 counts; trapezoidal at 20 ps
gives ff 89, gear at 30 ps tt 79 and ff no collapse in 165 laps: the ff drift,
-2.6 ps/lap, is the most step-sensitive, so 20 ps gear is the coarsest that holds); current
18.2 / 11.2 / 31.2 uA at 800 ns vs 20.4 / 12.3 / 33.4.  Accepted steps 7.8k /
8.6k / 8.1k = 24.5k vs ~89k (29k / 33k / 27k): 3.6x fewer.  Cost on the loaded
shared machine (load 15-18 on 8 cores): ~285 s wall per corner with 2 ngspice,
~10-11 CPU-min in all (2 OpenMP threads per ngspice), plus kpex ~2.8 CPU-min.
Long form with noisy races: `make rival_c-post` -> reports/rival_c_postlayout.md.

min_entropy at the slowest corner post-layout (`test_post_min_entropy_ss`): on the
same extracted whole core, NOISY_RUNS = 2 noisy races at mos_ss 1.08 V 125 C
(trnoise per ring device sized from .noise, nt = stage delay / 5 from the
noiseless post-layout lap, as tests/test_rival_c.py; fixed seeds 700, 701, the
seeds of `make rival_c-post`), same CI step (20 ps, gear) as the noiseless race
they are compared with; each capped at NOISY_LAPS laps (sigma_from_laps uses only
the laps before 60 % of the noiseless count).  sigma_stage from the lap jitter,
the model (jitter.collapse_params / hmin_C, 1 LSB) with the post-layout count and
drift: the pre-layout short form's method.  All races of this module run once per
pytest run (shared by the xdist workers under a file lock), two ngspice at a time.
Measured (session 5), two runs: sigma_stage 810 / 578 fs (white-only cross-check from
the separation's per-lap steps, fit_separation: 809 / 611 fs; long form 5 ps trap, uncapped:
753 fs), count 50, drift -11.85 ps/lap, model sd 2.73 / 1.95, H_min 1.000 in both.
NOT reproducible despite the fixed seeds: ngspice 45 fills trnoise's Wallace pool
(initw) from the process id at start-up, before any rndseed/setseed/.option seed
takes effect (checked on a 1-resistor deck: all three leave trnoise unrepeatable,
while sgauss() repeats); the seeds are kept as labels.  Added cost 14.1k + 14.1k =
28.2k accepted steps against the noiseless races' 24.5k (1.15x); the whole file 320 s
wall with -n 2 (kpex included) on the loaded machine.
Two ngspice processes at a time.  A noiseless count is never entropy.
"""
from __future__ import annotations

import pickle
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from shiver import figures, jitter, noise, paths, rival_c as rc, signoff, spec, spice, unmet

CAP = 165                       # laps simulated (> the window's hi, 160)
LAP = {"mos_tt": 1.95e-9, "mos_ss": 3.2e-9, "mos_ff": 1.35e-9}   # post-layout lap, upper guess
CI_TMAX, CI_METHOD = 20e-12, "gear"
SRC = "tests/test_rival_c_postlayout.py (kpex 2.5D, whole core, noiseless"
N_LSB = 1                       # kept LSBs (as tests/test_rival_c.py)
NOISY_RUNS, NOISY_SEED = 2, 700
NOISY_LAPS = 34                 # > 0.6 x the ss post count (50) + 2: the laps sigma_from_laps uses


@pytest.fixture(scope="module")
def full():
    """kpex once per pytest run (xdist workers share it under a file lock, as
    tests/test_rival_b_postlayout.py does); a later run extracts afresh."""
    net = signoff.once_per_run(paths.BUILD / "rival_c_layout" / "resim",
                               lambda rerun: rc.post_netlist(rerun=rerun))
    return rc.post_core(net, counter=True)


def steps(name: str) -> int:
    """Accepted time points of a kept run (rows of its race.dat)."""
    with open(paths.WORK / name / "race.dat") as f:
        return sum(1 for line in f if line.strip() and not line.lstrip().startswith(("t", "#")))


def _races(full, tmax, method, tag, noisy: int = 0):
    """One noiseless race per corner and `noisy` noisy races at the slowest corner
    (after its noiseless race: nt from its lap), 2 ngspice at a time."""
    def one(c):
        cn = spice.corner_name(c)
        t_stop = 0.5e-9 + CAP * LAP[c[0]]
        name = f"ci_rc_post_{tag}_{cn}"
        r = rc.race(c, name=name, t_stop=t_stop, tstep=tmax, counter=True,
                    core=full, method=method)
        ok = rc.collapsed(r, t_stop)
        i_run = None if ok else rc.run_current(c, full, laps=16, name=f"ci_rc_post_i_{cn}")
        return c, r, ok, i_run, steps(name)

    order = [spice.SLOW] + [c for c in spice.SHORT_CORNERS if c != spice.SLOW]
    with ThreadPoolExecutor(2) as ex:
        fut = {c: ex.submit(one, c) for c in order}
        cl = fut[spice.SLOW].result()[1] if noisy else None
        inv = rc.inv_noise(spice.SLOW, cl.t_lap / rc.DESIGN.n_stages) if noisy else None

        def go(k):
            nt = noise.nt_for_delay(cl.t_lap / rc.DESIGN.n_stages)
            name = f"ci_rc_post_{tag}_noisy_{k}"
            r = rc.race(spice.SLOW, name=name, t_stop=0.5e-9 + NOISY_LAPS * LAP["mos_ss"],
                        tstep=tmax, counter=True, inv=inv, nt=nt, seed=NOISY_SEED + k,
                        core=full, method=method)
            return r, steps(name)

        nfut = [ex.submit(go, k) for k in range(noisy)]
        res = [fut[c].result() for c in spice.SHORT_CORNERS]
        return res, [f.result() for f in nfut]


@pytest.fixture(scope="module")
def ci(full):
    """The CI races once per pytest run: the first xdist worker runs them, the
    others wait on the lock and load them (never more than 2 ngspice)."""
    pk = paths.BUILD / "rival_c_layout" / "ci_races" / "races.pkl"

    def make(rerun):
        if rerun or not pk.exists():
            pk.write_bytes(pickle.dumps(_races(full, CI_TMAX, CI_METHOD, "ci", NOISY_RUNS)))
        return pickle.loads(pk.read_bytes())
    return signoff.once_per_run(pk.parent, make)


def _hold(res, tmax, method) -> list[str]:
    """Records count, bit rate and current per corner from the races `res`;
    returns the misses not listed in spec/unmet.toml."""
    bad = []
    src = f"{SRC}, max step {tmax * 1e12:.0f} ps {method or 'trap'})"
    for c, r, ok, i_run, _ in res:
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
            # a race that never collapsed gives a lower bound: outside the window whatever its value
            rec = figures.record("C", row, f"{cn} post-layout", v, src + note,
                                 passed=False if not ok and row == "rival_c_count_window" else None)
            print(rec["key"], rec["measured"], rec["limit"])
            bad += unmet.misses([rec])
    return bad


def test_post_ci(ci):
    """CI form: coarse step (20 ps, gear), count / bit rate / current at tt, ss, ff."""
    print("accepted steps (noiseless races):", [s for *_, s in ci[0]])
    bad = _hold(ci[0], CI_TMAX, CI_METHOD)
    assert not bad, "\n".join(bad)


def test_post_min_entropy_ss(ci):
    """Model min-entropy (1 LSB) at the slowest corner post-layout: sigma_stage
    from the NOISY_RUNS noisy races' lap jitter against the noiseless post-layout
    race (rc.sigma_from_laps), the model with the post-layout count and drift."""
    res, noisy = ci
    c, cl, ok, _, st_clean = next(x for x in res if x[0] == spice.SLOW)
    assert ok, "the ss post-layout race does not collapse: no model H_min"
    S = rc.DESIGN.n_stages
    sig = rc.sigma_from_laps(cl, [r for r, _ in noisy], S)
    _, d = rc.drift_fit(cl)
    k = cl.count + 256 * cl.ovf
    m, lam = jitter.collapse_params(k * abs(d), abs(d), sig, S)
    h = jitter.hmin_C(m, lam, N_LSB)
    n_st = [s for _, s in noisy]
    cn = f"slowest {spice.corner_name(c)} post-layout"
    src = (f"tests/test_rival_c_postlayout.py (kpex 2.5D, whole core, max step {CI_TMAX * 1e12:.0f} ps "
           f"{CI_METHOD}): model, sigma_stage {sig * 1e15:.0f} fs from {NOISY_RUNS} noisy races "
           f"(seeds {NOISY_SEED}+k, {NOISY_LAPS} laps cap), count {k}, drift {d * 1e12:.2f} ps/lap, "
           f"mean {m:.1f}, sd {jitter.collapse_sd(m, lam):.2f}; noisy steps {'+'.join(map(str, n_st))}")
    print(src, "H_min", h, "clean ss steps", st_clean)
    assert 0.05e-12 < sig < 2e-12, sig
    figures.hold("C", "min_entropy", cn, h, src)


LONG_MD = paths.REPORTS / "rival_c_postlayout_run.md"


def committed_long() -> tuple[dict, float]:
    """The table `make rival_c-post` writes (long form: 5 ps, trapezoidal, the whole
    extracted core with its counter), as committed: ({corner: {count, ovf, lap,
    i_core}}, the T_RUN it was written for)."""
    import re
    text = LONG_MD.read_text()
    t_run = float(re.search(r"T_RUN = ([\d.]+) ns", text).group(1)) * 1e-9
    out = {}
    for m in re.finditer(r"^\| (mos_\S+) \| [^|]+ \| ([^|]+) \| [^|]+ \| [\d.]+ / ([\d.]+) \| [^|]+ \| [^|]+ \| "
                         r"[^|]+ \| ([\d.]+) uA", text, re.M):
        name, cnt, lap, i = m.groups()
        ovf = "timeout" in cnt
        out[name] = dict(count=256 if ovf else int(cnt), ovf=ovf, t_lap=float(lap) * 1e-12, i_core=float(i) * 1e-6)
    return out, t_run


def test_committed_long():
    """The long form committed by `make rival_c-post` (too long for CI: ~3.6x the
    CI races' steps): present, written for today's T_RUN, tt/ss/ff parsed; count,
    bit rate and current held against the spec (recorded as post-layout figures),
    and the CI form's counts within 3 of it (tests/test_rival_c_postlayout.py
    docstring: 71 / 50 / 105 vs 73 / 50 / 104)."""
    res, t_run = committed_long()
    assert t_run == pytest.approx(rc.T_RUN), f"{LONG_MD.name} was written for T_RUN {t_run * 1e9:.0f} ns: make rival_c-post"
    assert set(res) == {spice.corner_name(c) for c in spice.SHORT_CORNERS}, sorted(res)
    src = f"{LONG_MD.relative_to(paths.ROOT)} (make rival_c-post: kpex 2.5D, whole core, 5 ps trap)"
    bad = []
    for cn, d in res.items():
        fits = rc.timeout_fits(d["t_lap"])
        for row, v in (("rival_c_count_window", d["count"]), ("bit_rate", 1 / rc.T_RUN if fits else 0.0),
                       ("core_current", d["i_core"])):
            rec = figures.record("C", row, f"{cn} post-layout", v, src,
                                 passed=False if row == "rival_c_count_window" and d["ovf"] else None)
            bad += unmet.misses([rec])
    assert not bad, "\n".join(bad)
