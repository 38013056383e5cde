"""The one list of figures not yet met (spec/unmet.toml) and the rule that CI
holds every measured figure to.

A *figure* is anything a test measures against a limit: a spec row at a
corner and stage (value held by shiver.spec.check), or a gate of another kind
(a planted fault caught, a 128-bit record agreeing with its generator, every
swept corner starting).  Each is recorded by shiver.figures under a key
``"<rival> <row> <scope>"`` (scope: "tt pre", "ss post", "sweep pre", "mc ss post",
"fault ss pre", ...).  The rule, per key:

* a figure that misses and whose key is not listed fails (the test at once,
  and CI at the end of the run);
* a listed key whose figures all pass in this run fails CI: remove its row;
* in a whole-suite run (``make test``), a listed key that no test measured
  fails CI (a stale row), and so does a required spec figure with no record
  that is not listed as "not measured".

Nothing else may skip, deselect or xfail a figure: this list is the only way
a figure may miss, and CI prints it after the spec table.
"""
from __future__ import annotations

import os
import tomllib
from pathlib import Path

from . import paths

FIELDS = ("rival", "row", "scope", "measured", "limit", "why", "fix", "issue")


def path() -> Path:
    return Path(os.environ.get("SHIVER_UNMET", paths.SPEC / "unmet.toml"))


def load(p: Path | None = None) -> dict[str, dict]:
    """{key: row} of the list; a row without one of FIELDS, or listed twice, is an error."""
    with open(p or path(), "rb") as f:
        rows = tomllib.load(f).get("row", [])
    out = {}
    for r in rows:
        miss = [k for k in FIELDS if k not in r]
        if miss:
            raise ValueError(f"{p or path()}: row {r} lacks {miss}")
        k = key(r["rival"], r["row"], r["scope"])
        if k in out:
            raise ValueError(f"{p or path()}: {k} listed twice")
        out[k] = r
    return out


def key(rival: str, row: str, scope: str) -> str:
    return f"{rival} {row} {scope}"


def check(rec: dict, listed: dict | None = None) -> str:
    """'' when a just-measured figure is allowed (it passes, or it misses and is
    listed), else the reason it fails the test."""
    if rec.get("passed") in (None, True):
        return ""
    listed = load() if listed is None else listed
    k = rec["key"]
    if k in listed:
        return ""
    if rec["measured"] == "not measured":
        return (f"{k}: a required figure ({rec['limit']}) with no record in this run, and not in "
                f"{path().name} (measure it, or list it as not measured with why/fix/issue)")
    return (f"{k}: {rec['measured']} misses {rec['limit']} and is not in {path().name} "
            f"(fix the block, or list it with why/fix/issue) [{rec['source']}]")


def misses(recs: list[dict], listed: dict | None = None) -> list[str]:
    """check() of each record (the list read once): the reasons, empty when all are allowed."""
    listed = load() if listed is None else listed
    return [w for w in (check(r, listed) for r in recs) if w]


def hold(rec: dict) -> dict:
    """Assert a just-recorded figure (shiver.figures.record's return) against the list."""
    why = misses([rec])
    assert not why, why[0]
    return rec


def verdicts(recs: list[dict], missing: dict | None = None) -> dict[str, dict]:
    """{key: {met, worst record, n}} over the gate records of a run (records with
    passed = None are reported-only), plus a 'not measured' miss per required
    figure in `missing` ({key: text})."""
    out = {}
    for r in recs:
        if r.get("passed") is None:
            continue
        v = out.setdefault(r["key"], dict(met=True, worst=r, n=0))
        v["n"] += 1
        if not r["passed"] and v["met"]:
            v["met"], v["worst"] = False, r
        elif not r["passed"] and r.get("margin", 0) < v["worst"].get("margin", 0):
            v["worst"] = r
    for k, text in (missing or {}).items():
        out.setdefault(k, dict(met=False, n=0, worst=dict(key=k, measured="not measured", limit=text,
                                                          source="no record in this run", passed=False)))
    return out


def violations(recs: list[dict], listed: dict, missing: dict | None = None,
               whole: bool = False) -> list[str]:
    """What makes CI fail, one line each (empty: the run is consistent with the list)."""
    v = verdicts(recs, missing if whole else None)
    bad = misses([x["worst"] for k, x in sorted(v.items()) if not x["met"]], listed)
    bad += [f"{k}: listed in {path().name} but met in this run ({x['n']} figure(s), worst "
            f"{x['worst']['measured']} against {x['worst']['limit']}): remove its row"
            for k, x in sorted(v.items()) if x["met"] and k in listed]
    if whole:
        bad += [f"{k}: listed in {path().name} but no test measured it: a stale row"
                for k in sorted(listed) if k not in v]
    return bad


def table(recs: list[dict], listed: dict) -> str:
    """The list as CI prints it: row, corner, measured (this run where measured), limit, why, issue."""
    v = verdicts(recs)
    lines = [f"{'rival row scope':44s} {'measured':40s} {'limit':22s} issue  why / fix"]
    for k, r in listed.items():
        got = v.get(k)
        meas = got["worst"]["measured"] if got else f"{r['measured']} (listed)"
        lines.append(f"{k:44s} {meas:40s} {r['limit']:22s} #{r['issue']:<4} {r['why']} / fix: {r['fix']}")
    return "\n".join(lines)
