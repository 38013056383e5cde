"""Measured figures against the specification, one mechanism for CI and the
datasheet.

A bench or test calls ``record(block, row, corner, value, source)`` with a
figure it has just measured; records go as JSON lines into a folder
(``build/figures`` by default, ``$SHIVER_FIGURES`` if set). ``table()`` holds
every record against its spec row (shiver.spec.check) and prints: block, row,
limit, the brief's figure, measured value per corner, margin, PASS/FAIL.
"""
from __future__ import annotations

import json
import os
from pathlib import Path

from . import paths, spec, unmet


def folder() -> Path:
    return Path(os.environ.get("SHIVER_FIGURES", paths.BUILD / "figures"))


def limit_text(row: str, sp=None) -> str:
    """A checked spec row's limit as text ('<= 80 uA', '1.08 V .. 1.32 V')."""
    r = (sp or spec.load())[row]
    u = r.get("unit", "")
    if r["kind"] in ("range", "span"):
        return f"{spec.eng(r['lo'], u)} .. {spec.eng(r['hi'], u)}"
    return f"{'>=' if r['kind'] == 'min' else '<='} {spec.eng(r['limit'], u)}"


def record(block: str, row: str, corner: str, value: float, source: str = "", scope: str | None = None,
           passed: bool | None = None, limit: str = "", measured: str = "") -> dict:
    """Record one measured figure and return it.  A checked spec row is held by
    spec.check (passed, margin, limit from the spec; passed=False from the caller
    forces a miss); a 'report' row is a spread (passed None); any other row is a
    gate whose `passed` and `limit` the caller gives (a planted fault caught, a
    record agreeing, ...).  The figure's key is
    '<block> <row> <scope>'; scope defaults to the corner's 'pvt stage'."""
    sp = spec.load()
    scope = scope or " ".join(corner_key(corner))
    rec = dict(block=block, row=row, corner=corner, value=float(value), source=source, scope=scope,
               key=unmet.key(block, row, scope))
    if row in sp and sp[row]["kind"] != "report":
        c = spec.check(row, value, corner, sp)
        u = sp[row].get("unit", "")
        # passed=False from the caller forces a miss (a bound, not a value: e.g. a race
        # that never collapsed gives a count that is only a lower bound)
        rec.update(passed=c.passed and passed is not False, margin=c.margin, limit=limit_text(row, sp),
                   measured=measured or f"{spec.eng(value, u)} at {corner}")
    elif row in sp:
        rec.update(passed=None, limit="reported", measured=measured or f"{value:.4g}")
    else:
        if passed is None or not limit:
            raise ValueError(f"gate {row}: give passed= and limit=")
        rec.update(passed=bool(passed), limit=limit, measured=measured or f"{value:.4g}")
    d = folder()
    d.mkdir(parents=True, exist_ok=True)
    with open(d / f"{os.getpid()}.jsonl", "a") as f:
        f.write(json.dumps(rec) + "\n")
    return rec


def fault(block: str, name: str, row: str, corner: str, value: float, source: str = "") -> dict:
    """Record a planted fault's figure as a gate: caught when the spec row FAILS
    with the fault in (key '<block> fault_<name> fault <pvt> <stage>')."""
    c = spec.check(row, value, corner)
    u = spec.load()[row].get("unit", "")
    return record(block, f"fault_{name}", f"fault {corner}", value, source, passed=not c.passed,
                  limit=f"{row} FAILS ({limit_text(row)} missed)",
                  measured=f"{row} {spec.eng(value, u)} ({'caught' if not c.passed else 'NOT caught'})")


def hold(*a, **kw) -> dict:
    """record(), then assert the figure against the list of figures not yet met
    (shiver.unmet): it passes, or it misses and is listed."""
    return unmet.hold(record(*a, **kw))


def load(d: Path | None = None) -> list[dict]:
    d = Path(d or folder())
    out = []
    for p in sorted(d.glob("*.jsonl")):
        out += [json.loads(line) for line in p.read_text().splitlines() if line.strip()]
    return out


def clear(d: Path | None = None) -> None:
    for p in Path(d or folder()).glob("*.jsonl"):
        p.unlink()


def table(recs: list[dict] | None = None) -> tuple[str, int]:
    """The spec table of the records; returns (text, number of FAILs)."""
    recs = load() if recs is None else recs
    sp = spec.load()
    lines, fails = [], 0
    order = lambda r: (r["block"], list(sp).index(r["row"]) if r["row"] in sp else 99, r["row"], r["corner"],
                       str(r.get("source")), repr(r["value"]))    # rows of one key in a fixed order, whichever worker wrote first
    for r in sorted(recs, key=order):
        src = f"  [{r['source']}]" if r["source"] else ""
        if r["row"] in sp and sp[r["row"]]["kind"] != "report":
            c = spec.check(r["row"], r["value"], r["corner"], sp)
            fails += not c.passed
            lines.append(f"{r['block']:8s} " + c.line(sp) + src)
        elif r.get("passed") is not None:          # a gate of another kind
            fails += not r["passed"]
            lines.append(f"{r['block']:8s} {r['row']:13s} {r['scope']:24s} limit {r['limit']}  measured "
                         f"{r['measured']}  {'PASS' if r['passed'] else 'FAIL'}{src}")
        else:
            lines.append(f"{r['block']:8s} {r['row']:13s} {r['corner']:24s} {r['value']:.4g} (reported){src}")
    return "\n".join(lines), fails


# ------------------------------------------------------------------ coverage
# What each rival must have on record per checked spec row: the PVT corners
# (tt and the two extremes) and the stages (pre-layout schematic, post-layout
# extracted).  The area row is a layout figure; min_entropy is the slowest
# corner's row.  Used by the CI summary (tests/conftest.py) and the datasheet.
RIVALS = ("A", "B", "C")
STAGES = ("pre", "post")


def corner_key(corner: str) -> tuple[str, str]:
    """A record's corner string -> (pvt, stage).  pvt is 'tt', 'ss', 'ff' for
    shiver.spice's TT/SLOW/FAST, 'layout' for a layout figure, else the PVT
    name as written, 'lowest' / 'highest' for the ends of an operating range
    measured over a sweep (the supply row), 'sweep' for the worst of a whole
    sweep ('sweep worst of 27: ...'), 'mc <pvt>' / 'fault <pvt>' for a dice run
    or a planted fault at a corner ('mc 40 dice mos_ss_1.08V_125C ...'); stage is 'post' when the string says
    post-layout (or it is a layout figure), else 'pre'."""
    from . import spice
    s = corner.strip()
    stage = "post" if ("post-layout" in s or s == "layout") else "pre"
    if s == "layout":
        return "layout", stage
    first = s.split(" ")[0].lower()
    if first == "sweep":                   # the worst of a whole corner sweep
        return "sweep", stage
    if first in ("mc", "fault"):           # a 40-dice run / a planted fault at a corner
        return f"{first} {corner_key(s.split(' ', 1)[1])[0]}", stage
    if spec.span_end(s):                   # a span row's ends, over a whole corner sweep
        return spec.span_end(s), stage
    named = {spice.corner_name(c): k for c, k in
             ((spice.TT, "tt"), (spice.SLOW, "ss"), (spice.FAST, "ff"))}
    for name, k in named.items():
        if name in s:
            return k, stage
    for w in s.split():
        if w.startswith("mos_"):
            return w, stage
    return s, stage


def required(row: str, block: str) -> list[tuple[str, str]]:
    """(pvt, stage) pairs a rival should have on record for a checked row."""
    if row == "area":
        return [("layout", "post")]
    if spec.load()[row]["kind"] == "span":  # an operating range: its two ends over the 27 corners
        return [("lowest", "pre"), ("highest", "pre")]
    if row.startswith("rival_") and not row.startswith(f"rival_{block.lower()}"):
        return []
    pvts = ["ss"] if row == "min_entropy" else ["tt", "ss", "ff"]
    return [(p, s) for s in STAGES for p in pvts]


def missing(recs: list[dict], block: str) -> dict[str, list[tuple[str, str]]]:
    """{row: [(pvt, stage) not on record]} for one block, checked rows only."""
    sp = spec.load()
    have = {(r["row"],) + tuple(scope_of(r).rsplit(" ", 1)) for r in recs if r["block"] == block}
    out = {}
    for row, v in sp.items():
        if v["kind"] == "report":
            continue
        miss = [k for k in required(row, block) if (row,) + k not in have]
        if miss:
            out[row] = miss
    return out


def scope_of(rec: dict) -> str:
    """A record's scope (older records carry none: their corner's 'pvt stage')."""
    return rec.get("scope") or " ".join(corner_key(rec["corner"]))


def missing_keys(recs: list[dict], blocks=RIVALS) -> dict[str, str]:
    """{figure key: limit text} of every required spec figure with no record."""
    return {unmet.key(b, row, f"{p} {s}"): limit_text(row) for b in blocks
            for row, ks in missing(recs, b).items() for p, s in ks}


def missing_text(recs: list[dict], blocks=RIVALS) -> list[str]:
    """One line per block: spec rows (and corner/stage) not measured."""
    lines = []
    for b in blocks:
        m = missing(recs, b)
        if not m:
            continue
        parts = []
        for row, ks in m.items():
            if len(ks) == len(required(row, b)):
                parts.append(f"{row} (none)")
            else:
                parts.append(f"{row} ({', '.join(p + ' ' + s for p, s in ks)})")
        lines.append(f"{b}: not measured: " + "; ".join(parts))
    return lines
