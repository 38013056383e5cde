"""The datasheet generator (shiver/flows/datasheet.py) on a fixed set of records
(tests/cases/datasheet_records.jsonl): corner/stage parsing, worst-of-repeats,
FAIL shown (also at sweep-wide / off-table corners, which fail the row), gaps listed as 'not measured', area fallback from the layouts,
ranking and the winner sentence follow the figures; the worst-margin column and
the 'sweep / other corners' cell show the least margin, wherever it stands.  < 1 s."""
import json

import pytest

from shiver.flows import datasheet
from shiver import figures, paths, spec

CASE = paths.ROOT / "tests" / "cases" / "datasheet_records.jsonl"


def test_corner_key():
    assert figures.corner_key("mos_tt_1.20V_27C") == ("tt", "pre")
    assert figures.corner_key("mos_ff_1.32V_m40C post-layout") == ("ff", "post")
    assert figures.corner_key("mos_ss_1.08V_125C pre-layout") == ("ss", "pre")
    assert figures.corner_key("slowest mos_ss_1.08V_125C") == ("ss", "pre")
    assert figures.corner_key("layout") == ("layout", "post")


def test_datasheet_from_case_records():
    recs = [json.loads(l) for l in CASE.read_text().splitlines() if l.strip()]
    text, tally = datasheet.build(recs, "tests/cases", listed={})
    a_row = next(l for l in text.splitlines() if l.startswith("| A | 50 uA"))
    assert "**FAIL**" in a_row and "| FAIL |" in a_row           # 90 uA post-layout at ff
    b_row = next(l for l in text.splitlines() if l.startswith("| B | 45 uA"))   # worst of two records
    assert "PASS on 1/6" in b_row
    assert sorted(tally["A"]["fail"]) == ["bit_rate mos_ss_1.08V_27C pre", "core_current ff post"]
    # sweep-wide / off-table records: their own column, and the verdict follows them
    rate_a = next(l for l in text.splitlines() if l.startswith("| A | 2 Mbit/s"))
    assert "0 bit/s **FAIL** (mos_ss_1.08V_27C (worst of 27))" in rate_a   # a FAIL off the table...
    assert rate_a.endswith("| FAIL |")                                    # ...fails the row
    # the supply row (an operating range): its columns are the two ends over the sweep
    assert "| rival | lowest pre | highest pre |" in text
    sup_c = next(l for l in text.splitlines() if l.startswith("| C | 1.08 V PASS"))
    assert "| 1.32 V PASS [" in sup_c and sup_c.endswith("| PASS |")
    assert not any(m.startswith("supply") for m in tally["C"]["missing"])
    sup_b = next(l for l in text.splitlines() if l.startswith("| B | not measured | not measured | - |"))
    assert sup_b.endswith("| - | - | NOT MEASURED |")
    assert "supply lowest pre" in tally["B"]["missing"] and "supply highest pre" in tally["B"]["missing"]
    assert "case C area" in text and "900.0 um^2" in text        # recorded area wins over the layout
    assert "drawn by shiver.flows.datasheet" in text                    # A and B: from their layouts
    assert "| C | mc_spread |" in text                            # report-only row listed
    # ranking: C (900, recorded) first; the winner is the smallest rival with no FAIL
    rank = next(l for l in text.splitlines() if l.startswith("Ranking: "))
    assert rank.startswith("Ranking: C 900.0 um^2")
    assert "**C** is the smallest rival signed off" in text and "provisional" in text
    # a row in the list of figures not yet met: C is not signed off; B (no FAIL, no row) is next
    lst = {"C vn_bias tt post": dict(rival="C", row="vn_bias", scope="tt post", measured="not measured",
                                     limit="<= 0.01", why="w", fix="f", issue=14)}
    text, tally = datasheet.build(recs, "tests/cases", listed=lst)
    assert tally["C"]["listed"] == ["C vn_bias tt post"]
    assert "**B** is the smallest rival signed off" in text and "smaller but not signed off: C" in text
    assert "## Figures not yet met (1 row(s) in spec/unmet.toml)" in text
    assert "| C | vn_bias | tt post | not measured | <= 0.01 | w | f | #14 |" in text


def test_mismatch_section_counts_the_committed_dice():
    """The mismatch section counts each rival's committed 40-dice run against
    its row (H_min per die < the min_entropy limit for A and B; collapse count
    outside the window for C), recomputed here from the same files."""
    import numpy as np
    from shiver.cores.c import mc
    from shiver import spec
    mm = datasheet.mismatch_runs()
    lim = spec.load()["min_entropy"]["limit"]
    for b, name in (("A", "rival_a_mc_sampler.csv"), ("B", "rival_b_mc_post.csv")):
        rows = [r for r in paths.csv_rows(paths.REPORTS / name) if r["run"] != "nom"]
        for c, n, _, _, fails, _ in mm[b]:
            h = [float(r["hmin"]) for r in rows if r["corner"] == c]
            assert n == len(h) and fails.startswith(f"{sum(x < lim for x in h)} of {n} below")
    w = spec.load()["rival_c_count_window"]
    runs = {**{(c, "trimmed"): k for c, k in datasheet.c_dice().items()},
            **{(c, "untrimmed"): k for c, k in mc.mc_counts_committed().items()}}
    assert len(mm["C"]) == len(runs) and {k for k, _ in runs} >= {"mos_tt_1.20V_27C", "mos_ss_1.08V_125C"}
    for c, n, what, _, inw, _ in mm["C"]:
        k = np.array(runs[(c, "untrimmed" if "untrimmed" in what else "trimmed")])
        assert n == k.size == 40 and inw.startswith(f"{int(((k >= w['lo']) & (k <= w['hi'])).sum())} of 40 in"), (c, what)
    text, _ = datasheet.build([], "none")
    assert "## Mismatch: the 40-dice runs on record" in text
    # the committed list: every rival holds rows today, so none is signed off
    text, tally = datasheet.build([dict(block="A", row="area", corner="layout", value=1e-9, source="x")], "x")
    assert "**No rival is signed off**" in text and all(tally[b]["listed"] for b in "ABC")


def test_crosscheck_gates_get_their_own_section():
    """A cross-check gate (shiver.flows.xcheck_pair.record, row 'xcheck_<row>') is listed
    with its verdict in the cross-check section, not among the reported spreads."""
    recs = [json.loads(l) for l in CASE.read_text().splitlines() if l.strip()]
    xc = [dict(block=b, row="xcheck_bit_rate", corner="mos_ss_1.08V_125C", value=1.4e6, scope="ss pre",
               key=f"{b} xcheck_bit_rate ss pre", source="bench vs sweep", passed=ok,
               limit="agrees with the second measurement within 0.02 rel", measured=m)
          for b, ok, m in (("A", True, "1.4e+06 vs 1.41e+06 (-0.71%)"), ("B", False, "2.8e+06 vs 1.4e+06 (+100.00%)"))]
    text, _ = datasheet.build(recs + xc, "tests/cases", listed={})
    sec = text.split("## Cross-checks", 1)[1].split("\n## ", 1)[0]
    assert "| A | bit_rate | ss pre | 1.4e+06 vs 1.41e+06 (-0.71%) |" in sec and "| PASS |" in sec
    assert "| B | bit_rate | ss pre | 2.8e+06 vs 1.4e+06 (+100.00%) |" in sec and "| **FAIL** |" in sec
    assert "xcheck_" not in text.split("## Reported figures", 1)[-1].split("\n## ", 1)[0]


def _a_row(text: str, row: str) -> list[str]:
    """The cells of rival A's line in the table of one spec row."""
    sec = text.split(f"### `{row}`", 1)[1].split("\n### ", 1)[0]
    line = next(l for l in sec.splitlines() if l.startswith("| A |"))
    return [c.strip() for c in line.strip().strip("|").split("|")]


@pytest.mark.parametrize("worst_at", ["first", "last"])
def test_worst_margin_column_is_the_least_margin(monkeypatch, worst_at):
    """datasheet.build, the worst-margin fold of a row: the 'worst margin' cell is
    the least margin of the rival's figures of that row (table corners and other
    corners), wherever the worst one stands: first (tt pre, the first column) or
    last (an off-table corner, folded after the columns).  The area is stubbed
    (no layout is drawn).  < 1 s."""
    monkeypatch.setattr(datasheet, "_area", lambda recs, sp: {b: (1e-9, 10.0, 100.0, "case area")
                                                              for b in figures.RIVALS})
    vals = [85e-6, 20e-6, 30e-6] if worst_at == "first" else [20e-6, 30e-6, 85e-6]   # 85 uA: FAIL
    corners = ["mos_tt_1.20V_27C", "mos_ss_1.08V_125C", "mos_ss_1.08V_27C"]    # the last is off-table
    recs = [dict(block="A", row="core_current", corner=c, value=v, source=f"case {c}")
            for c, v in zip(corners, vals)]
    text, _ = datasheet.build(recs, "tests/cases", listed={})
    cells = _a_row(text, "core_current")
    least = min(spec.check("core_current", v, c).margin for c, v in zip(corners, vals))
    assert least == pytest.approx(-5e-6)
    assert cells[-2] == spec.eng(least, "A") == "-5 uA", cells
    assert cells[-1] == "FAIL"


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_other_corners_cell_is_the_least_margin(order):
    """datasheet._other_cell: the 'sweep / other corners' cell shows the record of
    least margin among a rival's off-table records of one row, in either order
    (A min_entropy: 0.04978 at ff, not 0.2762 at tt; the row's columns are ss only)."""
    recs = [dict(block="A", row="min_entropy", corner="mos_ff_1.32V_m40C", value=0.04978, source="case ff"),
            dict(block="A", row="min_entropy", corner="mos_tt_1.20V_27C", value=0.2762, source="case tt")]
    best = datasheet._best(recs, spec.load())
    items = list(best.items())
    assert len(items) == 2 and all(k[2:] not in figures.required("min_entropy", "A") for k, _ in items)
    if order == "worst last":
        items.reverse()
    srcs = []
    cell = datasheet._other_cell(items, "bit/bit", srcs)
    assert cell == "0.04978 bit/bit **FAIL** (mos_ff_1.32V_m40C, worst of 2) [1]", cell
    assert srcs == ["case ff"]
