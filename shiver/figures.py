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

from . import paths, spec


def folder() -> Path:
    return Path(os.environ.get("SHIVER_FIGURES", paths.BUILD / "figures"))


def record(block: str, row: str, corner: str, value: float, source: str = "") -> None:
    d = folder()
    d.mkdir(parents=True, exist_ok=True)
    with open(d / f"{os.getpid()}.jsonl", "a") as f:
        f.write(json.dumps(dict(block=block, row=row, corner=corner, value=float(value),
                                source=source)) + "\n")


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
    for r in sorted(recs, key=lambda r: (r["block"], list(sp).index(r["row"]) if r["row"] in sp else 99, r["corner"])):
        if r["row"] not in sp or sp[r["row"]]["kind"] == "report":
            lines.append(f"{r['block']:8s} {r['row']:13s} {r['corner']:24s} {r['value']:.4g} (reported) {r['source']}")
            continue
        c = spec.check(r["row"], r["value"], r["corner"], sp)
        fails += not c.passed
        lines.append(f"{r['block']:8s} " + c.line(sp) + (f"  [{r['source']}]" if r["source"] else ""))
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
    measured over a sweep (the supply row); stage is 'post' when the string says
    post-layout (or it is a layout figure), else 'pre'."""
    from . import spice
    s = corner.strip()
    stage = "post" if ("post-layout" in s or s == "layout") else "pre"
    if s == "layout":
        return "layout", stage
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
    have = {(r["row"],) + corner_key(r["corner"]) for r in recs if r["block"] == block}
    out = {}
    for row, v in sp.items():
        if v["kind"] == "report":
            continue
        miss = [k for k in required(row, block) if (row,) + k not in have]
        if miss:
            out[row] = miss
    return out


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
