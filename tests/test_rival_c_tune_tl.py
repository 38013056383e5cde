"""Rival C's tuning loop closed at transistor level (issue 18, item 3; shiver/cores/c/tune_tl.py, tune_tl_bench.py).

(a) CI short form: ONE transistor-level race of the trimmed core and the loop's yosys
netlist at tt from a preset loop state (code 7 with the vote flop set: code 7 counts fast,
< 40, so the code steps up to 8, a carry that flips code bits 0..3): the preset holds to
EN's rise, the race collapses inside the run, and the measured end state, LOCK and FLAG
are tune.Loop.step's from the preset with the measured count and DIR, TRIM moved.  The
run cache is keyed by both netlists' content.
(b) The committed chain (reports/rival_c_tune_tl.csv, make rival_c-tune-tl): it starts
at the worst initial code that the model analysis (recomputed here) names, every link
starts at the previous link's end and ends where the model says, and it holds the spec
window with LOCK 1 at its end.  (c) The gates just past their limits, and a garbled or
missing csv, fail."""
import csv

import pytest

from shiver import paths
from shiver.cores.c import tune, tune_tl as T, tune_tl_bench as B

LO, HI = tune.spec_window()
CI_START = B.State(7, 1)


def test_one_race_at_transistor_level_steps_the_code_as_the_model(tmp_path):
    """Cost: one race of ~2.5e3 accepted time points at 10 ps max step (quoted in the
    committed chain's row of this state, reports/rival_c_tune_tl.csv)."""
    r = B.run(CI_START, work=tmp_path)
    assert r["start"] == str(CI_START), "the .ic preset did not hold to EN's rise"
    assert 0 < r["count"] < LO and not r["ovf"], r              # a fast race that collapsed
    end = B.State.parse(r["end"])
    assert (end, r["lock"], r["flag"]) == B.model_step(CI_START, r["count"], r["ovf"], r["dir"]), r
    assert end.code == CI_START.code + 1, "TRIM did not step up"
    print(f"CI race: {r['steps']} accepted time points")


def test_reset_state_is_all_flops_zero():
    """Every sg13g2_dfrbpq_1 resets to Q = 0: the flop table decodes that to the RTL's reset
    state (mid code, vote flop 0)."""
    assert B.decode({i: 0 for i in B.FLOPS}) == B.reset_state() == B.State(1 << (tune.NB - 1), 0)
    assert len(B.FLOPS) == tune.NB + tune.K


def test_run_cache_is_keyed_by_the_netlists(tmp_path, monkeypatch):
    """The deck names both netlists' sha1, so a run of another loop netlist is not reused."""
    d = B.deck(CI_START)
    other = tmp_path / "rival_c_tune.spice"
    other.write_text(tune.SPICE.read_text() + "* changed\n")
    monkeypatch.setattr(tune, "SPICE", other)
    assert B.deck(CI_START) != d


@pytest.fixture(scope="module")
def committed():
    links = T.read_csv()
    worst, res = T.worst_initial()
    return links, worst, res


def test_committed_chain_holds_every_gate(committed):
    links, worst, res = committed
    assert T.check_chain(links, B.initial(worst), LO, HI) == []
    assert T.settle_race(links, LO, HI) > 0
    for x in links[-T.HOLD:]:
        assert LO <= x["count"] <= HI and x["lock"] == 1


def test_committed_report_quotes_the_chain(committed):
    links, worst, res = committed
    md = T.MD.read_text()
    last = links[-1]
    assert f"Start: code {worst}, state {B.initial(worst)}" in md
    assert f"settled code {last['code']}, count {last['count']}" in md
    assert "Gates (check_chain): all hold" in md
    rows = [ln for ln in md.split("## Preset checks", 1)[1].splitlines() if ln.startswith("| ") and ln[2].isdigit()]
    assert [ln.split(" | ")[0][2:] for ln in rows] == [str(p) for p in T.PRESET_CHECKS]
    for ln in rows:      # preset read back at EN's rise, end = the model's from the preset
        c = [x.strip() for x in ln.strip("|").split("|")]
        m, ml, mf = B.model_step(B.State.parse(c[0]), int(c[1]), int(c[2]), int(c[3]))
        assert c[6] == c[0] and c[7] == str(m) and c[8] == f"{m}/{ml}/{mf}" and (int(c[4]), int(c[5])) == (ml, mf)
        assert c[10] == "yes", ln


def test_worst_initial_code_is_the_most_races_in_both_orders():
    assert T.worst_of({0: 10, 1: 20}) == 1
    assert T.worst_of({0: 20, 1: 10}) == 0
    assert T.worst_of({3: 7, 5: 7}) == 3


# ---------------------------------------------------------------- planted slips on copies of the chain
def _copy(links):
    return [dict(x) for x in links]


def test_a_broken_link_fails(committed):
    links, worst, _ = committed
    k = len(links) // 2
    cut = _copy(links[:k] + links[k + 1:])          # one race left out: every link still = the model
    for i, x in enumerate(cut):
        x["race"] = i + 1
    bad = T.check_chain(cut, B.initial(worst), LO, HI)
    assert f"link {k + 1}" in bad and not any(b.startswith("model") for b in bad)


def test_an_end_state_one_bit_off_the_model_fails(committed):
    links, worst, _ = committed
    k = len(links) // 2
    c = _copy(links)
    s = B.State.parse(c[k]["end"])
    off = str(B.State(s.code ^ 1, s.vote))
    c[k]["end"] = off                                # the chain stays linked: only the model gate sees it
    c[k]["model"] = f"{off}/{c[k]['lock']}/{c[k]['flag']}"
    c[k + 1]["start"] = off
    bad = T.check_chain(c, B.initial(worst), LO, HI)
    assert f"model {k + 1}" in bad and not any(b.startswith("link") for b in bad)


@pytest.mark.parametrize("count,fails", [(LO - 1, True), (LO, False), (HI, False), (HI + 1, True)])
def test_the_window_gate_at_its_edges(committed, count, fails):
    links, worst, _ = committed
    c = _copy(links)
    c[-1]["count"] = count
    assert ("window" in T.check_chain(c, B.initial(worst), LO, HI)) == fails


def test_a_chain_from_another_code_fails(committed):
    links, worst, _ = committed
    assert "start" in T.check_chain(links, B.initial(worst + 1), LO, HI)


def test_lock_zero_at_the_end_fails(committed):
    links, worst, _ = committed
    c = _copy(links)
    c[-1]["lock"] = 0
    assert "lock" in T.check_chain(c, B.initial(worst), LO, HI)


def _write(path, rows, cols=T.COLS):
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(cols)
        for x in rows:
            w.writerow([x.get(c, "") for c in cols])


def test_garbled_or_missing_csv_fails(tmp_path, committed):
    links = committed[0]
    with pytest.raises(FileNotFoundError):
        T.read_csv(tmp_path / "none.csv")
    p = tmp_path / "garbled.csv"
    c = _copy(links)
    c[3]["count"] = "x9"
    _write(p, c)
    with pytest.raises(ValueError):
        T.read_csv(p)
    _write(p, links, [k for k in T.COLS if k != "model"])
    with pytest.raises(paths.ShiverError):
        T.read_csv(p)
    c = _copy(links)
    c[2]["end"] = "12"
    _write(p, c)
    with pytest.raises(ValueError):
        T.read_csv(p)
    _write(p, [])
    with pytest.raises(paths.ShiverError):
        T.read_csv(p)
