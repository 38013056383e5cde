"""The planted fault "trnoise scaled to 1/10" (the request's first planted fault) as the
project's other planted bugs are: a patch on COPIES of the product's jitter tables, never a
knob of the generators.  `scaled(row, s)` is the fault's one definition: every jitter noise
figure a generator reads from a row times s (A, B: kappa and zeta; C's trimmed core: the
white separation jitter kappa_sep, the flicker zeta and the noise's slow-down of the walk, the
mean count moved so that its offset scales by s, shiver.cores.c.gen.from_row); `white=True`
scales the white part only.  tests/faults/noise_tenth.patch (s = 0.1) and
noise_white_tenth.patch (white only) are these rows written as diffs of the three jitter
tables and of the placeholder table tests/cases/nominal_corners.csv.

    python tests/noise_fault.py --write          # write the two patches from the tables now
    python tests/noise_fault.py --copies DIR     # patched copies of the tables in DIR (make bits-fault)
"""
from __future__ import annotations

import argparse
import difflib
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from shiver import bitgen, faultpatch, paths  # noqa: E402

TABLES = [paths.REPORTS / n for n in bitgen.EXTRACTED] + [bitgen.NOMINAL_CSV]   # + the placeholders
PATCHES = {False: faultpatch.FAULTS / "noise_tenth.patch", True: faultpatch.FAULTS / "noise_white_tenth.patch"}
SCALE = 0.1


def scaled(r: dict, s: float, white: bool = False) -> dict:
    """A copy of jitter-table row r with its noise figures times s (see the module doc)."""
    out = dict(r)
    if (r.get("plant") or "").strip():            # C's trimmed core with its loop
        from shiver.cores.c import gen
        g = gen.from_row(r)
        gap, v, _, _ = replace(g, offset=0.0).step(int(r["code"]))
        out["kappa_sep"] = repr(float(r["kappa_sep"]) * s)
        out["mean_count"] = repr(gap / (v - s * g.offset) + 0.5)
    else:
        out["kappa"] = repr(float(r["kappa"]) * s)
    if not white:
        out["zeta"] = repr(float(r["zeta"]) * s)
    return out


def _read(path: Path) -> str:
    """The file as it is, line ends included (the csv writer's \r\n kept)."""
    with open(path, newline="") as fh:
        return fh.read()


def _lines(path: Path, s: float, white: bool) -> list[str]:
    """The table's lines with every row scaled (comments, header and line ends as they are)."""
    lines = _read(path).splitlines(keepends=True)
    head = None
    out = []
    for ln in lines:
        if ln.startswith("#") or not ln.strip():
            out.append(ln)
        elif head is None:
            head = ln.rstrip("\r\n").split(",")
            out.append(ln)
        else:
            body = ln.rstrip("\r\n")
            r = scaled(dict(zip(head, body.split(","))), s, white)
            out.append(",".join(r[h] for h in head) + ln[len(body):])
    return out


def patch_text(white: bool = False, s: float = SCALE) -> str:
    what = "the white jitter (kappa; C: kappa_sep)" if white else \
        "every jitter noise figure (kappa and zeta; C: kappa_sep, zeta and the noise's offset)"
    head = ["DELIBERATE TEST BUG: a planted fault, never applied to the product.\n",
            f"The request's planted fault 'trnoise scaled to 1/10': {what} of every row of the\n",
            f"jitter tables x {s:g}, written by tests/noise_fault.py (scaled()) from the tables as committed.\n",
            "Applied with patch -F0 to COPIES of the tables (shiver.faultpatch); the entropy row must fail.\n", "\n"]
    body = []
    for t in TABLES:
        body += difflib.unified_diff(_read(t).splitlines(keepends=True), _lines(t, s, white),
                                     f"a/{t.name}", f"b/{t.name}", n=0)
    return "".join(head + body)


def copies(dst: Path, white: bool = False) -> list[Path]:
    """The tables (TABLES order) copied into dst with the fault's patch applied."""
    return faultpatch.copy_patched(PATCHES[white], TABLES, dst)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--write", action="store_true")
    ap.add_argument("--copies", type=Path)
    ap.add_argument("--white", action="store_true")
    a = ap.parse_args(argv)
    if a.write:
        for w, p in PATCHES.items():
            p.write_text(patch_text(w), newline="")
            print(f"{p} written")
    if a.copies:
        print(" ".join(str(p) for p in copies(a.copies, a.white)))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
