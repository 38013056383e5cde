"""Whole-core benches of the three rivals (shiver.flows.wholecore, swept by
shiver.flows.corebench): start-up and supply-step sensitivity, the spec rows
they bear, and a planted fault.

CI cost (one core): the planted fault is a static run of rival A (EN tied
low, nothing switches); the max-step short form is 4 runs of rival A cut at
27 ns (20, 10, 5, 2.5 ps: 20k time points in all).  The whole-core transients
(a fast ring at GHz for >= 3 slow periods; A at 5 ps: 243k-704k time points a
corner, B at 20 ps: 54k-156k, C at 10 ps: 92k) are too long for CI: `make
cores-sweep` runs all 27 corners of the three cores and commits
reports/core_sweep.csv (C's rows of record: `make rival_c-trim-sweep`,
reports/rival_c_trim_sweep.csv, the trimmed core at each corner's settled
code), which these tests read and hold: present, all 27
corners per core, made at the committed max steps, start-up and supply step at
every corner, the worst corner of each spec row (figure scope 'sweep'); and
reports/core_step.csv, the max-step convergence of the sweep's bench; and, on two
hand-made rows, that the sweep's worst bit rate is the least."""
import math

import pytest

from shiver.flows import core_step as cs, corebench as cb, sweep_report as sr, wholecore as wc
from shiver import figures, spec, spice, unmet

SLOW, TT, FAST = spice.SLOW, spice.TT, spice.FAST
# C's rows of record: the trimmed core (blocks/rival_c_trim) with TRIM at the code its loop
# settles on at each corner (issue 18); the untrimmed core's rows stay in core_sweep.csv
SWEEPS = {"A": (sr.CSV, "make cores-sweep"), "B": (sr.CSV, "make cores-sweep"),
          "C": (sr.TRIM_SWEEP_CSV, "make rival_c-trim-sweep")}


def _src(core):
    path, cmd = SWEEPS[core]
    return f"reports/{path.name} ({cmd}, noiseless whole core)"


def _sweep_rows(core):
    path, cmd = SWEEPS[core]
    assert path.exists(), f"no reports/{path.name}: run `{cmd}` and commit it"
    rows = [r for r in sr.read_csv(path) if r.core == core]
    got = sorted({r.corner for r in rows})
    assert got == sorted(spice.corner_name(c) for c in spice.all_corners()) and len(got) == len(rows), \
        f"rival {core}: reports/{path.name} holds {len(got)} of 27 corners ({len(rows)} rows; {cmd})"
    return rows


def _allowed(recs):
    bad = unmet.misses(recs)
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("core", ["A", "B", "C"])
def test_sweep_worst_corners_against_spec(core):
    """The committed sweep's worst corners held against bit_rate, core_current
    (and C's count window, lowest and highest); the supply row: the lowest and
    highest VDD at which the core was shown to start and produce bits at every
    swept process and temperature corner of that VDD."""
    rows = _sweep_rows(core)
    vdd_of = {r.corner: sr._corner_tuple(r.corner)[1] for r in rows}
    vdds = sorted(v for v in set(vdd_of.values())
                  if all(r.started for r in rows if vdd_of[r.corner] == v))
    assert vdds, f"no supply at which every corner works: dead at {[r.corner for r in rows if not r.started]}"
    lab = f"VDD working at all its corners ({len(rows)} corners)"
    src = _src(core)
    recs = [figures.record(core, "supply", f"lowest {lab}", vdds[0], src),
            figures.record(core, "supply", f"highest {lab}", vdds[-1], src)]
    out = [r for r in rows if r.count == r.count
           and not spec.check("rival_c_count_window", r.count).passed] if core == "C" else []
    for row, r, v in sr.worst(rows, core):
        note = f" ({len(out)} of {len(rows)} corners outside the window)" if row == "rival_c_count_window" else ""
        recs.append(figures.record(core, row, f"sweep worst of {len(rows)}: {r.corner}", v, src,
                                   measured=f"{v:.4g} at {r.corner}{note}"))
    for r in recs:
        print(r["key"], r["measured"], r["limit"], "PASS" if r["passed"] else "FAIL")
    _allowed(recs)


def _why_not(r: wc.CoreRow) -> str:
    """'' when the corner started and behaved, else a short reason."""
    if not r.started:
        return f"did not start / no bit ({r.note})"
    if not (r.sens_fast > 0 and math.isfinite(r.sens_fast)):
        return f"fast ring not faster at the higher supply (sens {r.sens_fast} %/V; {r.note})"
    if r.core == "C":
        return "" if r.t_start < wc.c_design()[0] - wc.T_RST_C else "no collapse (bit) within the run"
    if not r.t_start < 2.5 / r.bit_rate:
        return f"first bit {r.t_start * 1e9:.0f} ns after EN: later than 2.5 strobe periods"
    if not (r.sens_slow > 0 and math.isfinite(r.sens_slow)):
        return f"slow-ring supply sensitivity {r.sens_slow} %/V ({r.note})"
    return ""


def _check_row(r: wc.CoreRow):
    why = _why_not(r)
    assert not why, f"{r.core} {r.corner}: {why}"


@pytest.mark.parametrize("core", ["A", "B", "C"])
def test_sweep_start_up_and_supply_step(core):
    """Every committed corner of the sweep: the core started, its first bit
    came in time (A, B: within 2.5 strobe periods; C: collapsed within the run),
    and the ring runs faster at the higher supply (the +50 mV step)."""
    bad = [f"{r.corner}: {_why_not(r)}" for r in _sweep_rows(core) if _why_not(r)]
    rec = figures.record(core, "start_up", "sweep", len(bad), _src(core), passed=not bad,
                         limit="start, first bit in time and f rising with VDD at 27 of 27 corners",
                         measured=(f"fails at {len(bad)} of 27: " + "; ".join(bad)) if bad else "27 of 27")
    print(rec["measured"])
    _allowed([rec])


def test_planted_fault_en_low_fails_start_up():
    """Rival A with EN tied low: the rings are held, no bit strobe; the
    start-up check must fail (the bench reports 'did not start')."""
    r = wc.run_corner(wc.CORES["A"], FAST, tag="_fault_en", en="dc 0", n_pre=1.5, n_post=0.2)
    print(r)
    assert not r.started and "did not start" in r.note
    with pytest.raises(AssertionError):
        _check_row(r)


def test_extremes_first_order():
    """`--extremes-first`: the slow and fast extremes lead, tt 1.2 V 27 C is
    last, and no corner is lost or repeated."""
    allc = spice.all_corners()
    order = cb.extremes_first(allc)
    assert order[:2] == [SLOW, FAST] and order[-1] == TT
    assert sorted(order) == sorted(allc)


def test_strobe_guess_covers_committed_corners():
    """The first-guess strobe period of a free-running core (guess_scale x
    t_strobe_tt) is not shorter than the period measured at any corner of the
    committed sweep: an under-guess costs a whole rerun of a corner (~36 CPU-min
    for B)."""
    rows = [r for c in "AB" for r in _sweep_rows(c) if wc.CORES[r.core].kind == "free" and r.bit_rate > 0]
    named = {spice.corner_name(k): k for k in spice.all_corners()}
    short = [(r.core, r.corner) for r in rows
             if wc.guess_scale(named[r.corner]) * wc.CORES[r.core].t_strobe_tt * r.bit_rate < 1]
    assert rows and not short, short


# ------------------------------------------------------------------ max step (issue 15 item 5)
def test_max_step_short_form_converges():
    """The max-step check, short form (cheap enough for CI): rival A at ff
    1.32 V -40 C (its fastest corner: the fewest steps a fast period), the
    sweep's own bench cut at EN + 22 ns (~85 fast periods in the window):
    f_fast and the supply current at the sweep's step h = CORES['A'].tmax and
    at h/2 move by < STEP_TOL %.  Gate: the old 20 ps against 10 ps moves
    f_fast by more than STEP_TOL, so the check can fail."""
    core = wc.CORES["A"]
    h = core.tmax
    hs = sorted({20e-12, 10e-12, h, h / 2}, reverse=True)
    r = {x: cs.step_short(core, FAST, x, tag="_ci") for x in hs}
    for x in hs:
        print(f"A {spice.corner_name(FAST)} short form h {x * 1e12:g} ps: f_fast {r[x]['f_fast'] / 1e9:.5f} GHz "
              f"I {r[x]['i_avg'] * 1e6:.4f} uA over {r[x]['periods']} fast periods, {r[x]['steps']} steps")
    figs = ("f_fast", "i_avg")
    gate = cs.step_change(r[20e-12], r[10e-12], figs)
    got = cs.step_change(r[h], r[h / 2], figs)
    print(f"change 20 -> 10 ps: {gate}; {h * 1e12:g} -> {h * 1e12 / 2:g} ps: {got}; "
          f"steps in all {sum(x['steps'] for x in r.values())}")
    assert set(got) == set(figs) and set(gate) == set(figs)
    assert max(abs(x) for x in gate.values()) > cs.STEP_TOL, \
        f"gate: 20 -> 10 ps moves no figure by more than {cs.STEP_TOL} %: {gate}"
    assert all(abs(x) < cs.STEP_TOL for x in got.values()), \
        f"rival A's max step {h * 1e12:g} ps is not converged at ff: {got}"


@pytest.mark.parametrize("core", ["A", "B", "C"])
def test_committed_max_step_converged(core):
    """reports/core_step.csv (python -m shiver.flows.corebench --step-convergence,
    the sweep's whole bench at h and h/2), gate 'max_step' (scope sweep pre):
    at the core's committed max step h, every corner measured at h and h/2
    (ff 1.32 V -40 C among them) moves f_fast, f_slow and the current by
    < STEP_TOL % when the step halves.  A miss is held by spec/unmet.toml."""
    assert cs.STEP_CSV.exists(), "no reports/core_step.csv: run python -m shiver.flows.corebench --step-convergence"
    rows = cs.read_step_csv()
    h = wc.CORES[core].tmax
    bad = cs.step_verdict(rows, [core])
    pairs = [(n, ch) for (c, n), v in cs.step_pairs(rows).items() if c == core
             for hh, _, _, ch in v if abs(hh - h) < 1e-16]
    fast = spice.corner_name(FAST)
    if fast not in {n for n, _ in pairs}:
        bad.append(f"{core}: {fast} not measured at {h * 1e12:g} ps and {h * 1e12 / 2:g} ps")
    worst = max(((abs(x), k, n) for n, ch in pairs for k, x in ch.items()), default=(math.nan, "", ""))
    lim = f"f_fast, f_slow, current move < {cs.STEP_TOL} % from h to h/2 (ff 1.32 V -40 C, tt, ss)"
    rec = figures.record(core, "max_step", "sweep", worst[0], "reports/core_step.csv (shiver.flows.corebench "
                         "--step-convergence)", passed=not bad, limit=lim,
                         measured=(f"h {h * 1e12:g} ps: " + ("; ".join(bad) if bad else
                                   f"largest change {worst[0]:.3f} % ({worst[1]} at {worst[2]}) "
                                   f"over {len(pairs)} corners")))
    print(rec["measured"])
    _allowed([rec])


def test_committed_sweep_ran_at_committed_max_step():
    """Each row of reports/core_sweep.csv records the max step it was made at
    (column tmax): it must be the core's committed one.  And every accepted
    step is <= the max step, so a run of length t_stop takes >= t_stop / tmax
    steps: each row holds at least
    the steps its bench needs at the core's committed max step (A, B: t_stop >=
    EN or ramp + (0.5 + N_PRE + N_POST) measured strobe periods; C: the two
    runs).  A sweep made at twice the step fails this."""
    short = []
    for c in "ABC":
        core = wc.CORES[c]
        for r in _sweep_rows(c):
            if core.kind == "race":
                t_stop = wc.T_EN + wc.c_design()[0] + wc.T_RUN2_C
            else:
                if not r.bit_rate > 0:
                    continue
                t_stop = (wc.T_EN if core.en_pin else wc.TRISE) + (0.5 + wc.N_PRE + wc.N_POST) / r.bit_rate
            if not wc.at_step(r):
                short.append(f"{c} {r.corner}: made at max step {r.tmax * 1e12:g} ps, not {core.tmax * 1e12:g} ps")
            elif r.steps < t_stop / core.tmax * (1 - 1e-3):
                short.append(f"{c} {r.corner}: {r.steps} steps < {t_stop / core.tmax:.0f} at {core.tmax * 1e12:g} ps")
    assert not short, "the committed sweep is not of the committed max steps (make cores-sweep):\n" + "\n".join(short)


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_sweep_worst_bit_rate_is_the_slowest_corner(order):
    """sweep_report.worst: the sweep's bit_rate entry is the corner of the least
    bit rate (A: 1.41 Mbit/s at ss 1.08 V 125 C, not 3.90 at ff), in either row
    order; no simulation, two hand-made rows."""
    slow = wc.CoreRow("A", "mos_ss_1.08V_125C", True, 2.1e9, 1.41e6, 20e-6, 1.41e6, 1e-6, 1e-9, 10.0, 20.0)
    fast = wc.CoreRow("A", "mos_ff_1.32V_m40C", True, 3.2e9, 3.90e6, 40e-6, 3.90e6, 4e-7, 5e-10, 8.0, 15.0)
    rows = [slow, fast] if order == "worst first" else [fast, slow]
    w = {row: (r, v) for row, r, v in sr.worst(rows, "A")}
    assert w["bit_rate"] == (slow, 1.41e6)
    assert w["core_current"] == (fast, 40e-6)
