"""Whole-core benches of the three rivals (shiver.corebench): start-up and
supply-step sensitivity, the spec rows they bear, and a planted fault.

CI cost (one core): the planted fault is a static run of rival A (EN tied
low, nothing switches); the spec-table test only reads the committed sweep
(reports/core_sweep.csv, `make cores-sweep`).  The whole-core transients at
tt and the two extreme corners (a fast ring at GHz for >= 3 slow periods,
20 ps max step: 80k-150k time points each) are `slow`-marked: run them with
`pytest -m slow tests/test_corebench.py`."""
import math

import pytest

from shiver import corebench as cb, figures, spec, spice

SLOW, TT, FAST = spice.SLOW, spice.TT, spice.FAST


def _rec(core, row, corner, value, src):
    figures.record(core, row, corner, value, src)
    c = spec.check(row, value, corner)
    print(c.line(spec.load()))
    return c


def _sweep_rows():
    if not cb.CSV.exists():
        pytest.skip("no reports/core_sweep.csv (make cores-sweep)")
    return cb.read_csv()


@pytest.mark.parametrize("core", ["A", pytest.param("B", marks=pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason="honest FAIL (reports/core_sweep.md, all 27 corners): rival B's whole core draws 80.55 uA at "
           "mos_ff 1.32 V -40 C pre-layout (limit 80 uA, margin -0.55 uA; the short-form bench without the "
           "clock gate, XOR encoder and output loads reads 79.73 uA; post-layout 68.5 uA, the extracted fast "
           "ring being slower); supply 1.08..1.32 V and bit rate (worst 1.56 Mbit/s at ss 1.08 V 125 C) PASS")),
    pytest.param("C", marks=pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason="honest FAIL (reports/core_sweep.md, all 27 corners): rival C at mos_ss 1.08 V 27 C does not "
           "collapse within T_RUN (count 472 > 255, overflow: no bit, 0 bit/s; 80.5 uA > 80 uA); every "
           "other corner gives a bit at 1.14 Mbit/s"))])
def test_sweep_worst_corners_against_spec(core):
    """The committed sweep's worst corners held against bit_rate and
    core_current; the supply row: the lowest and highest VDD at which the
    core was shown to start and produce bits at every swept process and
    temperature corner of that VDD (a VDD with one dead corner does not count;
    every swept corner must work)."""
    rows = [r for r in _sweep_rows() if r.core == core]
    src = "reports/core_sweep.csv (make cores-sweep, noiseless whole core)"
    n_all = len(spice.all_corners())
    if len({r.corner for r in rows}) < n_all:
        # a partial sweep gives no worst-corner PASS, but a corner that already
        # fails is a FAIL of the row whatever the other corners do: record it
        bad = [(row, r, v) for row, r, v in cb.worst(rows, core) if rows
               and not spec.check(row, v, r.corner).passed]
        for row, r, v in bad:
            _rec(core, row, f"{r.corner} (worst of {len(rows)} of {n_all}, partial sweep)", v, src)
        if bad:
            pytest.xfail(f"rival {core}: honest FAIL on a partial sweep ({len(rows)} of {n_all}): "
                         + "; ".join(f"{row} {v:.4g} at {r.corner}" for row, r, v in bad))
        pytest.skip(f"rival {core}: the committed sweep holds {len(rows)} of {n_all} "
                    "corners (make cores-sweep); no worst-corner figure from a partial sweep")
    dead = [r.corner for r in rows if not r.started]
    vdd_of = {r.corner: cb._corner_tuple(r.corner)[1] for r in rows}
    vdds = sorted(v for v in set(vdd_of.values())
                  if all(r.started for r in rows if vdd_of[r.corner] == v))
    assert vdds, f"no supply at which every corner works: dead at {dead}"
    lab = f"VDD working at all its corners ({len(rows)} corners)"
    ok = [_rec(core, "supply", f"lowest {lab}", vdds[0], src).passed,
          _rec(core, "supply", f"highest {lab}", vdds[-1], src).passed]
    for row, r, v in cb.worst(rows, core):
        chk = _rec(core, row, f"{r.corner} (worst of {len(rows)})", v, src)
        ok.append(chk.passed or row == "rival_c_count_window")    # held by the next test
    assert not dead, f"did not start / no valid bit at {dead}"
    assert vdds[0] <= spec.load()["supply"]["lo"] + 1e-9 and vdds[-1] >= spec.load()["supply"]["hi"] - 1e-9
    assert all(ok)



@pytest.mark.xfail(strict=True, reason="honest FAIL (reports/core_sweep.md, all 27 corners): rival C's "
                   "noiseless count leaves the 40-160 window at 11 of 27 corners: low (21..35) at 6 of the 9 "
                   "125 C corners and at ff 1.08 V 27 C, ss 1.32 V -40 C; high at tt 1.08 V -40 C (182), "
                   "tt 1.32 V 27 C (173), ss 1.08 V 27 C (472, overflow). Not monotonic in temperature or "
                   "supply (tt 1.32 V: 63 / 173 / 35 at -40 / 27 / 125 C), so a temperature-only tuning loop "
                   "(next release) is not shown to be enough")
def test_sweep_c_count_window_all_corners():
    """Rival C's collapse count (run 1, noiseless) inside the spec window at
    every one of the 27 corners (the lowest and highest count are recorded as
    rows by the worst-corner test)."""
    rows = [r for r in _sweep_rows() if r.core == "C"]
    if len({r.corner for r in rows}) < len(spice.all_corners()):
        pytest.skip(f"rival C: the committed sweep holds {len(rows)} of {len(spice.all_corners())} corners")
    out = [(r.corner, r.count) for r in rows if not spec.check("rival_c_count_window", r.count, r.corner).passed]
    assert not out, f"count outside the window at {len(out)} of {len(rows)} corners: {out}"

def _check_row(r: cb.CoreRow):
    print(r)
    assert r.started, f"{r.core} {r.corner}: {r.note}"
    assert r.sens_fast > 0 and math.isfinite(r.sens_fast)       # faster at the higher supply
    if r.core == "C":
        assert r.t_start < cb.c_design()[0] - cb.T_RST_C        # collapsed (bit ready) within the run
    else:
        assert r.t_start < 2.5 / r.bit_rate                     # first bit within 2.5 strobe periods
        assert r.sens_slow > 0 and math.isfinite(r.sens_slow)


@pytest.mark.slow
@pytest.mark.parametrize("corner", [TT, SLOW, FAST], ids=spice.corner_name)
@pytest.mark.parametrize("core", ["A", "C", "B"])
def test_start_up_and_supply_step(core, corner):
    r = cb.run_corner(cb.CORES[core], corner, tag="_test")
    src = "whole core, noiseless (tests/test_corebench.py)"
    _rec(core, "bit_rate", r.corner, r.bit_rate, src)
    _rec(core, "core_current", r.corner, r.i_avg, src)
    _check_row(r)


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
    rows = [r for r in _sweep_rows() if cb.CORES[r.core].kind == "free" and r.bit_rate > 0]
    named = {spice.corner_name(k): k for k in spice.all_corners()}
    short = [(r.core, r.corner) for r in rows
             if cb.guess_scale(named[r.corner]) * cb.CORES[r.core].t_strobe_tt * r.bit_rate < 1]
    assert rows and not short, short
