"""The specification table (spec/spec.toml) and the checker that holds a
measured figure against it.  `python -m shiver.spec` prints the table with the
brief's figure beside every limit."""
from __future__ import annotations

import sys
import tomllib
from dataclasses import dataclass

from . import paths

SPEC_FILE = paths.SPEC / "spec.toml"

_PREFIX = [(1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1, ""), (1e3, "k"), (1e6, "M")]


def eng(x: float, unit: str = "") -> str:
    if unit == "m^2":
        return f"{x * 1e12:.1f} um^2"
    if x is None:
        return "-"
    if x == 0 or unit in ("", "bit/bit"):
        return f"{x:.4g}{(' ' + unit) if unit else ''}"
    a = abs(x)
    s, p = 1, ""
    for s_, p_ in _PREFIX:
        if a >= s_ * 0.9999:
            s, p = s_, p_
    return f"{x / s:.4g} {p}{unit}"


def _read(path=SPEC_FILE) -> dict:
    with open(path, "rb") as f:
        return tomllib.load(f)


def load(path=SPEC_FILE) -> dict:
    """The spec rows (the tables with a `kind`), in file order."""
    return {k: v for k, v in _read(path).items() if isinstance(v, dict) and "kind" in v}


def conditions(path=SPEC_FILE) -> dict:
    """The operating conditions ([conditions]: process corners, supplies,
    temperatures, the CI corners, mismatch library and extraction per corner)."""
    return _read(path)["conditions"]


@dataclass
class Check:
    row: str
    measured: float
    corner: str
    passed: bool
    margin: float  # signed, in the row's unit; >= 0 means inside the limit

    def line(self, spec) -> str:
        r = spec[self.row]
        u = r.get("unit", "")
        lim = (f"[{eng(r['lo'], u)}, {eng(r['hi'], u)}]" if r["kind"] in ("range", "span")
               else f"{'>=' if r['kind'] == 'min' else '<='} {eng(r['limit'], u)}")
        return (f"{self.row:13s} {self.corner:24s} limit {lim:16s} brief '{r['brief']}'  "
                f"measured {eng(self.measured, u):14s} margin {eng(self.margin, u):14s} "
                f"{'PASS' if self.passed else 'FAIL'}")


def span_end(corner: str) -> str:
    """'lowest' / 'highest' when a figure's corner label names an end of an
    operating range measured over a sweep ('lowest VDD working ...'), else ''."""
    end = corner.strip().split(" ")[0].lower()
    return end if end in ("lowest", "highest") else ""


def check(row: str, measured: float, corner: str = "", spec=None) -> Check:
    spec = spec or load()
    r = spec[row]
    k = r["kind"]
    if k == "min":
        m = measured - r["limit"]
    elif k == "max":
        m = r["limit"] - measured
    elif k == "range":
        m = min(measured - r["lo"], r["hi"] - measured)
    elif k == "span":
        # an operating range that must cover lo..hi: a figure labelled as the
        # lowest (highest) supply at which the block works must reach lo (hi);
        # any other figure is one operating point and must lie inside lo..hi
        end = span_end(corner)
        m = (r["lo"] - measured if end == "lowest" else measured - r["hi"] if end == "highest"
             else min(measured - r["lo"], r["hi"] - measured))
    else:
        raise ValueError(f"row {row} is '{k}': reported, not checked")
    return Check(row, measured, corner, bool(m >= 0), m)


def table(spec=None) -> str:
    spec = spec or load()
    out = [f"{'row':13s} {'limit':22s} {'brief figure':40s} reason"]
    for key, r in spec.items():
        u = r.get("unit", "")
        if r["kind"] in ("range", "span"):
            lim = f"{eng(r['lo'], u)} .. {eng(r['hi'], u)}"
        elif r["kind"] == "report":
            lim = f"spread, {r['runs']} runs"
        else:
            lim = f"{'>=' if r['kind'] == 'min' else '<='} {eng(r['limit'], u)}"
        out.append(f"{key:13s} {lim:22s} {r['brief']:40s} {r.get('reason', '(as brief)')}")
    return "\n".join(out)


if __name__ == "__main__":
    print(table())
    sys.exit(0)
