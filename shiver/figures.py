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
