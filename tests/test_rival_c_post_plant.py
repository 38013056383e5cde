"""Rival C's plant after layout (issue 30, items 1 and 2; shiver.cores.c.post_plant): the
committed races (reports/rival_c_post_plant.csv, `make rival_c-post-plant`, too long for CI)
read and held against the spec's count window with the loop settled on them.

- Every race of the plan is in the csv, and every code the loop settles on is raced (the
  races not run are listed misses).
- The loop model settles each corner's and each die's plant: the least and the greatest
  settled count over the 27 corners and over the dice at tt and ss are recorded as
  `C rival_c_count_window` figures (post-layout, loop settled), each held to 40..160.
- The reports regenerate from the committed csv files (reports/rival_c_post_plant.md; the
  loop's report reports/rival_c_post_tune.md, the Python model only here; the committed
  gate-level column must say yes everywhere: test_committed_loop_report_regenerates).
- Planted: one plant's settled count just below 40 or just above 160 among passing ones (at
  the window's edges) is the one miss named; least and greatest are taken the right way round on unequal inputs in
  both orders; a garbled csv row and a csv without its shas line fail.
The rows' tie to CI's extraction (the csv names the C-only post netlist's sha1) is checked in
tests/test_rival_c_block_pex.py, whose fixture extracts the block.
"""
import pytest

from shiver import figures, paths, spec, spice, unmet
from shiver.cores.c import post_plant as pp, trim, tune

SRC = "reports/rival_c_post_plant.csv (make rival_c-post-plant: ring cut of the R + C extraction, loop model settled)"


@pytest.fixture(scope="module")
def rows():
    return pp.read()


def test_every_race_of_the_plan_is_in_the_csv(rows):
    have = {(r["corner"], r["die"], int(r["code"])) for r in rows}
    plan = [(spice.corner_name(c), "nominal" if d is None else str(d), k) for c, d, k in pp.plan()]
    left = [p for p in plan if p not in have]
    rec = figures.record("C", "post_plant", "all", len(left), SRC, scope="races post", passed=not left,
                         limit=f"all {len(plan)} races of the plan",
                         measured=f"{len(plan) - len(left)} of {len(plan)} raced"
                         + (f"; not yet: {left[0][0]} {left[0][1]} code {left[0][2]} ..." if left else ""))
    print(rec["key"], rec["measured"])
    unmet.hold(rec)


def test_every_settled_code_is_raced(rows):
    """Item 2: the code the loop settles on at every corner and die raced on the cut to its end
    (the rounds of make rival_c-post-plant); a settled code whose count is still the plant
    model's (not raced, or a die's code raced only to its lap cap) is a listed miss."""
    got = pp.settled(rows)
    left = [(*k, c) for k, (c, _, raced) in sorted(got.items()) if not raced]
    rec = figures.record("C", "post_plant", "all", len(left), SRC, scope="settled post", passed=not left,
                         limit="every settled code of the 27 corners and the dice raced to its end",
                         measured=f"{len(got) - len(left)} of {len(got)} raced" + (
                             f"; count from the plant model: {'; '.join(f'{c} die {d} code {k}' for c, d, k in left[:3])}"
                             + (" ..." if len(left) > 3 else "") if left else ""))
    print(rec["key"], rec["measured"])
    unmet.hold(rec)


def _extremes(got: dict, nominal: bool, corner: str | None = None) -> tuple:
    """((count, key) least, (count, key) greatest) over the settled plants chosen."""
    xs = [(n, k) for k, (_, n, _) in got.items() if (k[1] == "nominal") == nominal and (corner is None or k[0] == corner)]
    return min(xs), max(xs)


def test_settled_counts_in_the_window(rows):
    got = pp.settled(rows)
    sets = [("27 corners", True, None)] + [(f"dice {c}", False, spice.corner_name(c)) for c in (spice.TT, spice.SLOW)]
    for what, nominal, corner in sets:
        assert any((k[1] == "nominal") == nominal and (corner is None or k[0] == corner) for k in got), \
            f"no settled plant of the {what} in the csv"
        for side, (n, k) in zip(("least", "greatest"), _extremes(got, nominal, corner)):
            where = (f"sweep {side} of 27: {k[0]} post-layout, loop settled" if nominal else
                     f"mc 40 dice {k[0]} post-layout, loop settled, {side}: die {k[1]}")
            rec = figures.record("C", "rival_c_count_window", where, n, SRC,
                                 scope=f"post-layout loop settled, {side} of {what}",
                                 measured=f"{n} at {k[0]} die {k[1]} code {got[k][0]}")
            print(rec["key"], rec["measured"], rec["passed"])
            unmet.hold(rec)


def test_committed_reports_regenerate(rows, tmp_path):
    assert pp.report(tmp_path / "p.md", rows=rows) == pp.MD.read_text()


# ------------------------------------------------------------------ planted
@pytest.mark.parametrize("bad", [39, 161])
def test_one_plant_just_outside_the_window_is_the_one_miss(bad):
    keys = [("mos_tt_1.20V_27C", "nominal"), ("mos_ss_1.08V_125C", "nominal"), ("mos_tt_1.20V_27C", "20261216")]
    good = {k: (16, n, True) for k, n in zip(keys, (40, 160, 100))}
    assert pp.misses(good) == []
    for k in keys:
        got = {**good, k: (17, bad, False)}
        assert pp.misses(got) == [(*k, 17, bad)]


@pytest.mark.parametrize("order", [0, 1])
def test_least_and_greatest_the_right_way_round(order):
    got = {("a", "nominal"): (16, 50, True), ("b", "nominal"): (15, 150, True)}
    if order:
        got = dict(reversed(list(got.items())))
    lo, hi = _extremes(got, True)
    assert lo == (50, ("a", "nominal")) and hi == (150, ("b", "nominal"))


def test_garbled_csv_fails(tmp_path):
    text = pp.CSV.read_text().splitlines()
    p = tmp_path / "plant.csv"
    p.write_text("\n".join(text[:3] + [text[3].replace(",", ",x", 1)] + text[4:]) + "\n")
    with pytest.raises(paths.ShiverError, match="row 2 garbled"):
        pp.read(p)
    p.write_text("\n".join(text[1:]) + "\n")
    with pytest.raises(paths.ShiverError, match="names no cut"):
        pp.read(p)
    with pytest.raises(paths.ShiverError):
        pp.read(tmp_path / "none.csv")


def _strip_gate(text: str) -> list[str]:
    return [ln.rsplit("|", 2)[0] if ln.startswith("| mos_") else ln for ln in text.splitlines()]


def test_committed_loop_report_regenerates(rows, tmp_path):
    """reports/rival_c_post_tune.md from the committed csv: the model side line for line (no
    ngspice, fixed seeds); its gate-level column (make rival_c-post-plant ran the yosys netlist
    in iverilog on every plant) says yes everywhere.  The gate-level netlist against the model
    is rerun in CI on the pre-layout plants (tests/test_rival_c_tune.py); the loop is the same."""
    committed = pp.TUNE_MD.read_text()
    got = pp.tune_report(gate=False, rows=rows, out=tmp_path / "t.md")
    assert _strip_gate(got) == _strip_gate(committed)
    gate_cells = [ln.rsplit("|", 2)[1].strip() for ln in committed.splitlines() if ln.startswith("| mos_")]
    assert gate_cells and set(gate_cells) == {"yes"}


def _race(count, ovf, t_last):
    import numpy as np
    from shiver.cores.c import benches
    k = np.arange(30)
    return benches.Race(1e-9 + k * 1.5e-9, 1.7e-9 + k * 1.5e-9 - k * 2e-12, count, ovf, t_last, 0.0, 1.5e-9,
                        -2e-12, 700e-12, 0.0)


@pytest.mark.parametrize("t_last,count,ovf,fails", [(599e-9, 210, False, True), (590e-9, 210, False, False),
                                                     (599e-9, 30, True, False)])
def test_a_race_still_running_at_its_hard_stop_short_of_256_laps_fails(monkeypatch, t_last, count, ovf, fails):
    """trim.race_row: a race whose last edge is within the watchdog's 4 ns of the hard stop and
    that has not reached the 256-lap timeout was cut short (after layout the slowest lap is
    ~2.8 ns: 600 ns hold ~210 laps): an error, never a count; a race that collapsed well before
    the stop, or that passed 256 laps (ovf), is a row."""
    from shiver import spice
    from shiver.cores.c import benches
    monkeypatch.setattr(benches, "race", lambda *a, **k: _race(count, ovf, t_last))
    monkeypatch.setattr(trim, "core_text", lambda p: "")
    if fails:
        with pytest.raises(paths.ShiverError, match="still racing at the hard stop 600 ns after 210 laps"):
            trim.race_row(spice.SLOW, 17, None, netlist="x.spice", t_stop=600e-9)
    else:
        r = trim.race_row(spice.SLOW, 17, None, netlist="x.spice", t_stop=600e-9)
        assert r["count"] == count + 256 * ovf and r["ovf"] == int(ovf)


def test_hard_stops_leave_room_for_256_laps():
    rows = [dict(corner="mos_ss_1.08V_125C", die="nominal", code="0", lap_ps="2843.0"),
            dict(corner="mos_tt_1.20V_27C", die="nominal", code="0", lap_ps="1748.0"),
            dict(corner="mos_tt_1.20V_27C", die="20261216", code="0", lap_ps="9999.0")]
    got = pp.t_stops(rows, ["mos_ss_1.08V_125C", "mos_tt_1.20V_27C"])
    assert got["mos_ss_1.08V_125C"] == pytest.approx(0.5e-9 + 258 * 1.05 * 2843e-12)
    assert got["mos_tt_1.20V_27C"] == pytest.approx(0.5e-9 + 258 * 1.05 * 1748e-12)
    assert all(got[c] > 0.5e-9 + 256 * float(r["lap_ps"]) * 1e-12 for r in rows[:2] for c in [r["corner"]])


def test_a_race_stopped_at_its_lap_cap_is_a_drift_not_a_count(monkeypatch):
    """A die's race stopped at its lap cap (trim.LAP_STOP): a row with its drift, read by the
    plant for the drift only (no raced count, not in the count fit), and never counted as raced
    at that code by settled()."""
    from shiver import spice
    from shiver.cores.c import benches
    monkeypatch.setattr(benches, "race", lambda *a, **k: _race(40, False, 59.9e-9))
    monkeypatch.setattr(trim, "core_text", lambda p: "")
    r = trim.race_row(spice.TT, 16, None, netlist="x.spice", t_stop=60e-9, lap_cap=True)
    assert r["mode"] == trim.LAP_STOP and r["count"] == 40 and r["ovf"] == 0
    rows = [dict(corner="c", die="nominal", code=str(k), count=str(n), ovf="0", drift_ps=str(d), lap_ps="1500",
                 w0_ps="700", mode="B catches A" if d < 0 else "A catches B")
            for k, n, d in ((0, 8, -48.0), (8, 15, -24.0), (24, 15, 24.0), (31, 8, 45.0))]
    capped = dict(rows[0], code="16", count="40", drift_ps="-1.0", mode=trim.LAP_STOP)
    assert trim.raced_counts(rows + [capped]) == {0: 8, 8: 15, 24: 15, 31: 8}
    assert trim.fit_count(rows + [capped]) == pytest.approx(trim.fit_count(rows))
    p = trim.Plant.from_rows(rows + [capped])
    assert p.drift_at(16) == pytest.approx(-1.0) and p.count(16) > 40
