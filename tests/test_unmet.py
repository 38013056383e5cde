"""The list of figures not yet met (spec/unmet.toml, shiver/unmet.py): its rows
are well formed and hold the spec's limits; the rule on a run's figures (an
unlisted miss fails, a listed pass fails, a stale row fails in the whole suite,
an unmeasured required figure fails unless listed); and end to end, a pytest run
with the suite's hooks fails on each of these and passes when consistent."""
import subprocess
import sys
import textwrap

import pytest

from shiver import figures, paths, spec, unmet


def test_list_rows_are_well_formed():
    listed = unmet.load()
    sp = spec.load()
    assert listed, "an empty list: then delete this test's expectation, not the file"
    for k, r in listed.items():
        assert r["rival"] in figures.RIVALS, k
        assert isinstance(r["issue"], int) and r["why"] and r["fix"] and r["measured"], k
        if r["row"] in sp:                       # a spec row: the listed limit is the spec's
            assert r["limit"] == figures.limit_text(r["row"], sp), (k, r["limit"])


def _rec(tmp_path, monkeypatch, *a, **kw):
    monkeypatch.setenv("SHIVER_FIGURES", str(tmp_path / "fig"))
    return figures.record(*a, **kw)


def test_rule_on_a_run(tmp_path, monkeypatch):
    lst = {unmet.key("B", "core_current", "ff pre"): {}}
    miss = _rec(tmp_path, monkeypatch, "A", "core_current", "mos_ff_1.32V_m40C", 80.01e-6)
    ok = _rec(tmp_path, monkeypatch, "A", "bit_rate", "mos_ss_1.08V_125C", 1.0e6)
    listed_miss = _rec(tmp_path, monkeypatch, "B", "core_current", "mos_ff_1.32V_m40C", 81e-6)
    assert miss["key"] == "A core_current ff pre" and not miss["passed"] and ok["passed"]
    assert unmet.check(miss, lst) and not unmet.check(ok, lst) and not unmet.check(listed_miss, lst)
    assert unmet.violations([ok, listed_miss], lst) == []
    v = unmet.violations([miss, ok, listed_miss], lst)
    assert len(v) == 1 and v[0].startswith("A core_current ff pre") and "not in" in v[0]
    # the listed figure now passes: CI fails until its row is removed
    met = _rec(tmp_path, monkeypatch, "B", "core_current", "mos_ff_1.32V_m40C", 79.99e-6)
    v = unmet.violations([ok, met], lst)
    assert len(v) == 1 and "remove its row" in v[0]
    # one miss among repeats of a key keeps it unmet
    assert unmet.violations([ok, met, listed_miss], lst) == []
    # whole suite: a stale row, and a required figure with no record
    assert any("stale" in x for x in unmet.violations([ok], lst, whole=True))
    need = {"C vn_bias tt post": "<= 0.01"}
    assert any(x.startswith("C vn_bias tt post") for x in unmet.violations([ok], lst, need, whole=True))
    lst2 = dict(lst, **{"C vn_bias tt post": {}})
    assert unmet.violations([ok, listed_miss], lst2, need, whole=True) == []


def test_table_is_the_same_whichever_worker_wrote_first(tmp_path, monkeypatch):
    """Two CI runs print the same table: rows of one key (a figure held from a
    run and from a report) come in a fixed order, not in the order written."""
    recs = [_rec(tmp_path, monkeypatch, "B", "bit_rate", "mos_ss_1.08V_125C post-layout", v, src)
            for v, src in ((1.264e6, "bench"), (1.264e6, "report"), (1.3e6, "bench"))]
    recs.append(_rec(tmp_path, monkeypatch, "A", "bit_rate", "mos_ss_1.08V_125C", 1.4e6, "x"))
    assert figures.table(recs) == figures.table(recs[::-1])
    assert figures.table(recs)[0] != figures.table(recs[:2])[0]


def test_gates_and_faults(tmp_path, monkeypatch):
    caught = _rec(tmp_path, monkeypatch, "A", "fault_x", "fault mos_ss_1.08V_125C", 0.9e6, passed=True,
                  limit="bit_rate FAILS")
    assert caught["key"] == "A fault_x fault ss pre" and caught["passed"]
    monkeypatch.setenv("SHIVER_FIGURES", str(tmp_path / "fig"))
    f = figures.fault("B", "y", "bit_rate", "mos_ss_1.08V_125C", 1.0e6)   # at the limit: the row passes
    assert not f["passed"] and "NOT caught" in f["measured"]
    f = figures.fault("B", "y", "bit_rate", "mos_ss_1.08V_125C", 0.999e6)
    assert f["passed"]
    with pytest.raises(ValueError):
        figures.record("A", "some_gate", "mos_tt_1.20V_27C", 1.0)           # a gate needs passed= and limit=
    bound = figures.record("C", "rival_c_count_window", "mos_tt_1.20V_27C", 100, passed=False)
    assert not bound["passed"]                                              # a bound forced to a miss


def test_hold_raises_on_an_unlisted_miss(tmp_path, monkeypatch):
    monkeypatch.setenv("SHIVER_FIGURES", str(tmp_path / "fig"))
    monkeypatch.setenv("SHIVER_UNMET", str(tmp_path / "unmet.toml"))
    (tmp_path / "unmet.toml").write_text("")
    figures.hold("A", "vn_bias", "mos_tt_1.20V_27C", 0.0099)
    with pytest.raises(AssertionError, match="not in unmet.toml"):
        figures.hold("A", "vn_bias", "mos_tt_1.20V_27C", 0.0101)


ROW = """[[row]]
rival = "A"
row = "{row}"
scope = "{scope}"
measured = "x"
limit = "<= 0.01"
why = "w"
fix = "f"
issue = 14
"""


@pytest.mark.parametrize("value,listed,whole,rc,say", [
    (0.005, False, False, 0, "no listed figure is met"),
    (0.02, False, False, 1, "is not in unmet.toml"),          # a miss, not listed
    (0.02, True, False, 0, "no listed figure is met"),        # a miss, listed
    (0.005, True, False, 1, "remove its row"),                # listed, now met
    (None, True, True, 1, "stale row"),                       # listed, nothing measured it
    (None, False, True, 1, "a required figure"),              # whole suite: a required figure unmeasured
])
def test_a_pytest_run_with_the_suite_hooks(tmp_path, value, listed, whole, rc, say):
    """A real pytest run of a one-test suite with shiver's hooks: its exit code
    and its closing section follow the rule."""
    row = ("vn_bias", "tt pre") if value is not None else ("fault_z", "fault ss pre")
    (tmp_path / "unmet.toml").write_text(ROW.format(row=row[0], scope=row[1]) if listed else "")
    (tmp_path / "conftest.py").write_text("from shiver.pytest_plugin import *  # noqa\n")
    body = ("    figures.record('A', 'vn_bias', 'mos_tt_1.20V_27C', %r)\n" % value) if value is not None else "    pass\n"
    (tmp_path / "test_one.py").write_text("from shiver import figures\n\n\ndef test_one():\n" + body)
    env = dict(__import__("os").environ, SHIVER_FIGURES=str(tmp_path / "fig"),
               SHIVER_UNMET=str(tmp_path / "unmet.toml"), PYTHONPATH=str(paths.ROOT))
    env.pop("PYTEST_XDIST_WORKER", None)
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "no:xdist",
                        "--rootdir", str(tmp_path), "-c", "/dev/null"] + (["--whole-suite"] if whole else [])
                       + [str(tmp_path)], cwd=tmp_path, env=env, capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode == rc, out[-3000:]
    assert say in out, out[-3000:]
    assert "figures not yet met" in out


def test_no_test_is_left_out():
    """The list is the only way a figure may miss: no other test file names a mark or
    call that leaves a test out or expects it to fail, and neither pytest.ini nor
    the Makefile's test recipe leaves any out (this file spells the words in pieces
    and is not scanned)."""
    words = ["x" + "fail", "sk" + "ip", "mark." + "slow", "des" + "elect"]
    me = __file__.rsplit("/", 1)[-1]
    for p in sorted((paths.ROOT / "tests").rglob("*.py")):
        if p.name != me:
            assert not [w for w in words if w in p.read_text()], p.name
    ini = (paths.ROOT / "pytest.ini").read_text()
    assert " -m " not in ini and " -k " not in ini and not [w for w in words if w in ini]
    recipe = (paths.ROOT / "Makefile").read_text().split("\ntest:", 1)[1].split("\n\n", 1)[0]
    args = recipe.split("-m pytest", 1)[1]
    assert " -m " not in args and " -k " not in args and "--whole-suite" in args, recipe
