"""Run our SP800-22 tests on a bit file.

    python -m shiver.bits FILE [--format ascii|binary] [--M 20000] [--m 10]

Formats (the two NIST's sts reads): ascii, the characters '0' and '1' with
any whitespace between them; binary, packed bytes, most significant bit
first.  Default: binary for *.bin, ascii otherwise.

Prints one line per test (name, parameters, statistic, p-value, PASS/FAIL at
alpha = 0.01), then the ones fraction, the bias after a von Neumann corrector
and the SP800-90B most-common-value min-entropy estimate.
Exit status: 0 all tests pass, 1 a test fails, 2 unusable input.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

from . import sp800_22 as st


def read_bits(path: Path, fmt: str | None = None) -> np.ndarray:
    fmt = fmt or ("binary" if path.suffix.lower() == ".bin" else "ascii")
    raw = path.read_bytes()
    if not raw:
        raise st.InputError(f"{path}: empty file")
    if fmt == "binary":
        return np.unpackbits(np.frombuffer(raw, np.uint8))
    a = np.frombuffer(raw, np.uint8)
    a = a[~np.isin(a, list(b" \t\r\n"))]
    bad = np.flatnonzero((a != ord("0")) & (a != ord("1")))
    if bad.size:
        pos = raw.index(bytes([a[bad[0]]]))
        raise st.InputError(
            f"{path}: byte {pos} is {bytes([a[bad[0]]])!r}; an ascii bit file holds only "
            f"'0', '1' and whitespace (use --format binary for packed bytes)")
    if a.size == 0:
        raise st.InputError(f"{path}: no bits (only whitespace)")
    return (a - ord("0")).astype(np.int8)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m shiver.bits",
                                 description="SP800-22 frequency, block-frequency, runs and "
                                             "approximate-entropy tests on a bit file")
    ap.add_argument("file", type=Path)
    ap.add_argument("--format", choices=["ascii", "binary"])
    ap.add_argument("--M", type=int, help="block length (default: smallest legal, §2.2.7)")
    ap.add_argument("--m", type=int, help="ApEn block length (default 10, or the largest legal)")
    a = ap.parse_args(argv)
    try:
        x = read_bits(a.file, a.format)
        res = st.all_tests(x, a.M, a.m)
        vn = st.von_neumann(x)
        extra = [f"ones fraction        {x.mean():.6f}  (n={x.size})",
                 f"von Neumann bias     {st.bias(vn):.6f}  (|P(1)-1/2| of {vn.size} bits)"
                 if vn.size else "von Neumann bias     n/a (no output bits)",
                 f"min-entropy (MCV)    {st.mcv_min_entropy(x):.6f} bit/bit  (SP800-90B 6.3.1)"]
    except st.InputError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    except OSError as e:
        print(f"error: cannot read {a.file}: {e.strerror}", file=sys.stderr)
        return 2
    for r in res:
        print(r.line())
    print("\n".join(extra))
    return 0 if all(r.passed for r in res) else 1


if __name__ == "__main__":
    raise SystemExit(main())
