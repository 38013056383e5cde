"""Whole-core benches of the three rivals (shiver.corebench): start-up and
supply-step sensitivity, the spec rows they bear, and a planted fault.

CI cost (one core): the planted fault is a static run of rival A (EN tied
low, nothing switches).  The whole-core transients (a fast ring at GHz for
>= 3 slow periods, 20 ps max step: 54k-156k time points a corner) are too long
for CI: `make cores-sweep` runs all 27 corners of the three cores and commits
reports/core_sweep.csv, which these tests read and hold: present, all 27
corners per core, start-up and supply step at every corner, the worst corner
of each spec row (figure scope 'sweep')."""
import math

import pytest

from shiver import corebench as cb, figures, spec, spice, unmet

SLOW, TT, FAST = spice.SLOW, spice.TT, spice.FAST
SRC = "reports/core_sweep.csv (make cores-sweep, noiseless whole core)"


def _sweep_rows(core):
    assert cb.CSV.exists(), "no reports/core_sweep.csv: run `make cores-sweep` and commit it"
    rows = [r for r in cb.read_csv() if r.core == core]
    got = sorted({r.corner for r in rows})
    assert got == sorted(spice.corner_name(c) for c in spice.all_corners()), \
        f"rival {core}: the committed sweep holds {len(got)} of 27 corners (make cores-sweep)"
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
    vdd_of = {r.corner: cb._corner_tuple(r.corner)[1] for r in rows}
    vdds = sorted(v for v in set(vdd_of.values())
                  if all(r.started for r in rows if vdd_of[r.corner] == v))
    assert vdds, f"no supply at which every corner works: dead at {[r.corner for r in rows if not r.started]}"
    lab = f"VDD working at all its corners ({len(rows)} corners)"
    recs = [figures.record(core, "supply", f"lowest {lab}", vdds[0], SRC),
            figures.record(core, "supply", f"highest {lab}", vdds[-1], SRC)]
    out = [r for r in rows if r.count == r.count
           and not spec.check("rival_c_count_window", r.count).passed] if core == "C" else []
    for row, r, v in cb.worst(rows, core):
        note = f" ({len(out)} of {len(rows)} corners outside the window)" if row == "rival_c_count_window" else ""
        recs.append(figures.record(core, row, f"sweep worst of {len(rows)}: {r.corner}", v, SRC,
                                   measured=f"{v:.4g} at {r.corner}{note}"))
    for r in recs:
        print(r["key"], r["measured"], r["limit"], "PASS" if r["passed"] else "FAIL")
    _allowed(recs)


def _why_not(r: cb.CoreRow) -> str:
    """'' when the corner started and behaved, else a short reason."""
    if not r.started:
        return f"did not start / no bit ({r.note})"
    if not (r.sens_fast > 0 and math.isfinite(r.sens_fast)):
        return f"fast ring not faster at the higher supply (sens {r.sens_fast} %/V; {r.note})"
    if r.core == "C":
        return "" if r.t_start < cb.c_design()[0] - cb.T_RST_C else "no collapse (bit) within the run"
    if not r.t_start < 2.5 / r.bit_rate:
        return f"first bit {r.t_start * 1e9:.0f} ns after EN: later than 2.5 strobe periods"
    if not (r.sens_slow > 0 and math.isfinite(r.sens_slow)):
        return f"slow-ring supply sensitivity {r.sens_slow} %/V ({r.note})"
    return ""


def _check_row(r: cb.CoreRow):
    why = _why_not(r)
    assert not why, f"{r.core} {r.corner}: {why}"


@pytest.mark.parametrize("core", ["A", "B", "C"])
def test_sweep_start_up_and_supply_step(core):
    """Every committed corner of the sweep: the core started, its first bit
    came in time (A, B: within 2.5 strobe periods; C: collapsed within the run),
    and the ring runs faster at the higher supply (the +50 mV step)."""
    bad = [f"{r.corner}: {_why_not(r)}" for r in _sweep_rows(core) if _why_not(r)]
    rec = figures.record(core, "start_up", "sweep", len(bad), SRC, passed=not bad,
                         limit="start, first bit in time and f rising with VDD at 27 of 27 corners",
                         measured=(f"fails at {len(bad)} of 27: " + "; ".join(bad)) if bad else "27 of 27")
    print(rec["measured"])
    _allowed([rec])


def test_planted_fault_en_low_fails_start_up():
    """Rival A with EN tied low: the rings are held, no bit strobe; the
    start-up check must fail (the bench reports 'did not start')."""
    r = cb.run_corner(cb.CORES["A"], FAST, tag="_fault_en", en="dc 0", n_pre=1.5, n_post=0.2)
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
    rows = [r for c in "AB" for r in _sweep_rows(c) if cb.CORES[r.core].kind == "free" and r.bit_rate > 0]
    named = {spice.corner_name(k): k for k in spice.all_corners()}
    short = [(r.core, r.corner) for r in rows
             if cb.guess_scale(named[r.corner]) * cb.CORES[r.core].t_strobe_tt * r.bit_rate < 1]
    assert rows and not short, short
