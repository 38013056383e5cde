"""The vn_bias row for rivals A and C in CI (B records it in tests/test_rival_b.py).

Per corner of the committed extracted-jitter tables (reports/rival_a_jitter.csv,
reports/rival_c_jitter.csv, written from noisy transistor transients by
`python -m shiver.rival_a --jitter` / `python -m shiver.rival_c --jitter`), the
behavioural generator (shiver.bitgen) makes 10^6 raw bits; the von Neumann
corrector's output bias |P(1) - 1/2| is held against spec row vn_bias and
recorded for the CI table.  Cost: ~0.5 s per A corner, ~4 s per C corner.
"""
from __future__ import annotations

import pytest

from shiver import bitgen, figures, paths, spec
from shiver import sp800_22 as st

N_BITS = 1_000_000


def _rows(x):
    rows, _ = bitgen.load_corners(paths.REPORTS / f"rival_{x}_jitter.csv")
    return [r for r in rows if r["rival"].strip().upper() == x.upper()]


def corner_name(c: str) -> str:
    """'tt_1.20V_27C' / 'ff_1.32V_-40C' -> shiver.spice.corner_name form."""
    c = c.strip().replace("-", "m")
    return c if c.startswith("mos_") else "mos_" + c


CASES = [(x, r) for x in "ac" for r in _rows(x)]


def test_tables_cover_tt_and_extremes():
    from shiver import spice
    for x in "ac":
        have = {corner_name(r["corner"]) for r in _rows(x)}
        assert {spice.corner_name(c) for c in spice.SHORT_CORNERS} <= have, (x, have)


@pytest.mark.parametrize("x,row", CASES, ids=[f"{x}-{r['corner']}" for x, r in CASES])
def test_vn_bias(x, row):
    p = bitgen.make_rival(row)
    bits = bitgen.generate(p, N_BITS, int(row["seed"]))
    assert bits.size == N_BITS
    v = st.von_neumann(bits)
    assert v.size > N_BITS // 8          # enough corrected bits to resolve 1 %
    b = st.bias(v)
    cn = corner_name(row["corner"])
    figures.record(x.upper(), "vn_bias", cn, b,
                   f"tests/test_vn_bias.py bitgen 1e6 bits, reports/rival_{x}_jitter.csv; raw P(1) {bits.mean():.4f}")
    c = spec.check("vn_bias", b, cn)
    assert c.passed, c.line(spec.load())
