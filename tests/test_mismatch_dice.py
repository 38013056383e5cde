"""The committed 40-dice mismatch runs held die by die (the brief: a die whose
static offset drops its H_min below the limit is a failing die, not a spread).

A and B: each die's model H_min (its own static sampled pattern on the kpex
core, the corner's white jitter) against min_entropy, at every corner of the
run; C: each die's noiseless collapse count against its window.  The figure of a
run is its worst die (scope 'mc <pvt> <stage>'); the run meets the row only when
every die does.  Reads reports/rival_a_mc_sampler.csv (`make rival_a-mc-sampler`),
reports/rival_b_mc_post.csv (`make rival_b-mc-post`) and reports/rival_c_mc.md
(`make rival_c-mc`); CI runs a short form of each (test_rival_a_mc.py,
test_rival_b_postlayout.py, test_rival_c_mc.py).  Cheap: no ngspice."""
import pytest

from shiver import figures, paths, rival_c, spec, spice, unmet

RUNS = int(spec.load()["mc_spread"]["runs"])
CSV = {"A": ("rival_a_mc_sampler.csv", "make rival_a-mc-sampler"),
       "B": ("rival_b_mc_post.csv", "make rival_b-mc-post")}


def _dice_h(b):
    name, _ = CSV[b]
    by = {}
    for r in paths.csv_rows(paths.REPORTS / name):
        if r["run"] != "nom":
            by.setdefault(r["corner"], []).append(float(r["hmin"]))
    return by


@pytest.mark.parametrize("b", ["A", "B"])
def test_every_die_meets_min_entropy(b):
    name, cmd = CSV[b]
    lim = spec.load()["min_entropy"]["limit"]
    by = _dice_h(b)
    assert set(by) == {spice.corner_name(c) for c in spice.SHORT_CORNERS}, sorted(by)
    recs = []
    for c, h in sorted(by.items()):
        assert len(h) == RUNS, (c, len(h))
        below = sum(x < lim for x in h)
        recs.append(figures.record(b, "min_entropy", f"mc {RUNS} dice {c} post-layout", min(h),
                                   f"reports/{name} ({cmd}, kpex core, H_min per die)",
                                   measured=f"worst die {min(h):.3f}; {below} of {len(h)} dice below {lim:g}"))
        print(recs[-1]["key"], recs[-1]["measured"])
    bad = unmet.misses(recs)
    assert not bad, "\n".join(bad)


def test_every_die_in_count_window():
    sp = spec.load()["rival_c_count_window"]
    runs = rival_c.mc_counts_committed()
    assert runs, "no committed C dice (make rival_c-mc)"
    recs = []
    for c, k in sorted(runs.items()):
        assert len(k) == RUNS, (c, len(k))
        margin = lambda x: min(x - sp["lo"], sp["hi"] - x)
        worst = min(k, key=margin)
        out = sum(margin(x) < 0 for x in k)
        recs.append(figures.record("C", "rival_c_count_window", f"mc {RUNS} dice {c}", worst,
                                   "reports/rival_c_mc.md (make rival_c-mc, schematic ring, noiseless race)",
                                   measured=f"worst die {worst}; {out} of {len(k)} dice outside "
                                            f"{sp['lo']:g}..{sp['hi']:g}"))
        print(recs[-1]["key"], recs[-1]["measured"])
    bad = unmet.misses(recs)
    assert not bad, "\n".join(bad)


def test_worst_die_is_the_run_figure():
    """The run's figure fails exactly when one die fails (checked on the committed A run)."""
    lim = spec.load()["min_entropy"]["limit"]
    for c, h in _dice_h("A").items():
        assert spec.check("min_entropy", min(h)).passed == all(x >= lim for x in h), c
