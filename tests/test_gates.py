"""Every gate, just past its limit (issue 14, item 5): one step past fails,
one step inside passes, on each side and of each kind.

- spec.check: every checked row of spec/spec.toml (limits read, never typed);
- DRC: two Metal1 pairs, at the kit's M1.b space and one 5 nm grid step closer;
- tie runs (LU.d / LU.d1): a p+ and an n+ tie running the kit's 6 um beyond
  their one contact, and one 5 nm grid step further;
- LVS: one device 1 % wide (1010 nm against 1000 nm);
- entropy row: the noise scale at which each rival's slowest-corner H_min model
  crosses the limit, bracketed to 0.1 %; nominal passes, noise x 1/10 fails;
- count window: rival C's planted 4x stage (one noiseless race, ~3 s)."""
import json
import re
import xml.etree.ElementTree as ET

import klayout.db as kdb
import pytest

from shiver import bitgen as bg, cores, faultpatch, paths, signoff, spec

SPEC = spec.load()
OUT = signoff.SIGNOFF / "tests" / "gates"


def _step(v):
    """One step: 1 count for an integer limit, else 1e-6 of the limit."""
    return 1 if isinstance(v, int) else 1e-6 * abs(v)


def _cases(r):
    """(measured, corner, passes, margin) just past and just inside each limit."""
    k = r["kind"]
    if k in ("min", "max"):
        v, s = r["limit"], _step(r["limit"])
        sgn = 1 if k == "min" else -1
        return [(v - sgn * s, "", False, -s), (v, "", True, 0), (v + sgn * s, "", True, s)]
    if k not in ("range", "span"):
        pytest.fail(f"row kind {k!r} not handled by the gate tests")
    lo, hi = r["lo"], r["hi"]
    a, b = _step(lo), _step(hi)
    point = [(lo - a, "tt", False, -a), (lo, "tt", True, 0), (lo + a, "tt", True, a),
             (hi - b, "tt", True, b), (hi, "tt", True, 0), (hi + b, "tt", False, -b)]
    if k == "range":
        return point
    lowest, highest = "lowest VDD working", "highest VDD working"
    return point + [(lo + a, lowest, False, -a), (lo, lowest, True, 0), (lo - a, lowest, True, a),
                    (hi - b, highest, False, -b), (hi, highest, True, 0), (hi + b, highest, True, b)]


@pytest.mark.parametrize("row", list(SPEC))
def test_spec_row_just_past_each_limit(row):
    r = SPEC[row]
    if r["kind"] == "report":
        with pytest.raises(ValueError):
            spec.check(row, 0.0, spec=SPEC)
        return
    bad = []
    for v, corner, ok, m in _cases(r):
        c = spec.check(row, v, corner, spec=SPEC)
        if c.passed != ok or c.margin != pytest.approx(m, rel=1e-3, abs=1e-9 * abs(v)):
            bad.append((v, corner, ok, m, c.passed, c.margin))
    assert not bad, bad


def test_count_window_integer_steps():
    r = SPEC["rival_c_count_window"]
    got = {k: spec.check("rival_c_count_window", k).passed
           for k in (r["lo"] - 1, r["lo"], r["hi"], r["hi"] + 1)}
    assert list(got.values()) == [False, True, True, False], got


# ------------------------------------------------------------------ DRC
def test_drc_metal1_space_at_rule_passes_one_grid_step_closer_fails():
    """Two 500 nm Metal1 pairs 20 um apart: space = M1.b (kit value) and M1.b - 5 nm,
    and (20 um below) the LVS gate's 1 % ring, which must be DRC-clean.
    Exactly one error, M1.b, located at the closer pair."""
    from shiver.layout import cells, mos, tech
    rules = json.loads((paths.KLAYOUT_TECH / "drc" / "rule_decks" /
                        "sg13g2_tech_default.json").read_text())["drc_rules"]
    sp = round(rules["M1_b"] * 1000)
    ly = mos.new_layout()
    top = ly.create_cell("m1b")
    m1 = ly.layer(*tech.LAYERS["Metal1"])
    for x0, s in ((0, sp), (20000, sp - 5)):
        top.shapes(m1).insert(kdb.Box(x0, 0, x0 + 500, 500))
        top.shapes(m1).insert(kdb.Box(x0 + 500 + s, 0, x0 + 1000 + s, 500))
    ring = faultpatch.ring_cells("size1pct", OUT / "m1b" / "copy").ring_cell(ly, name="ring_size1pct")
    top.insert(kdb.CellInstArray(ring.cell_index(), kdb.Trans(0, -20000 - ring.bbox().top)))
    gds = mos.write(top, OUT / "m1b" / "m1b.gds")
    errs = signoff.drc(gds, "m1b", OUT / "m1b" / "drc", mp=1)
    print(f"M1.b {sp} nm: DRC {dict(errs)}")
    assert dict(errs) == {"M1.b": 1}
    db, = (OUT / "m1b" / "drc").glob("*_full.lyrdb")
    where = [v.text for v in ET.parse(db).getroot().iter("value")]
    xy = [float(t) for t in re.findall(r"-?[\d.]+", where[0])]   # (x,y;x,y)|(x,y;x,y)
    assert all(20.4 < x < 20.8 for x in xy[0::2]) and all(0 <= y <= 0.5 for y in xy[1::2]), where


def _tie(d, kind, x, y, run):
    """A lone tie with one contact at its left end, its Activ `run` nm beyond
    the contact's right edge (Cnt.c enclosure on the other sides)."""
    from shiver.layout import tech as T
    e, c = T.ACT_ENC_CNT, T.CNT
    x1 = x + e + c + run
    d.box("Activ", x, y - 150, x1, y + 150)
    d.cbox("Cont", x + e + c / 2, y, c, c)
    d.cbox("Metal1", x + e + c / 2, y, 300, 300)
    if kind == "p+ VSS":
        d.box("pSD", x - T.PSD_ENC_PTAP, y - 180, x1 + T.PSD_ENC_PTAP, y + 180)
    else:
        d.box("NWell", x - T.NW_ENC_NTAP, y - 150 - T.NW_ENC_NTAP, x1 + T.NW_ENC_NTAP,
              y + 150 + T.NW_ENC_NTAP)


@pytest.mark.parametrize("kind", ["p+ VSS", "n+ VDD"])
def test_tie_run_at_lu_d_passes_one_grid_step_longer_fails(kind):
    """signoff.tie_runs on a tie at the kit's LU.d (read from the kit) and one
    5 nm step longer: measured to the nm, the first holds, the second fails."""
    from shiver.layout import mos
    lim = signoff.lu_d_limit_nm()
    got = {}
    for run in (lim, lim + 5):
        ly = mos.new_layout()
        top = ly.create_cell("tie")
        _tie(mos.Draw(top), kind, 0, 0, run)
        gds = mos.write(top, OUT / "tie" / f"tie_{kind[0]}_{run}.gds")
        (got[run], k, _, _), = signoff.tie_runs(gds, "tie")
        assert k == kind
    print(f"{kind} tie: drawn {lim}/{lim + 5} nm past the contact, measured {got}")
    assert got == {lim: lim, lim + 5: lim + 5}
    assert got[lim] <= lim < got[lim + 5]


# ------------------------------------------------------------------ LVS
def test_lvs_one_device_one_percent_wide_fails():
    """Stage 3's PMOS drawn 1010 nm against 1000 nm in the schematic (+1.0 %,
    two 5 nm grid steps, contacts on grid): the kit LVS deck sets no MOS W/L
    tolerance (only inductor w/s/d 5 %, diode A/P 1 %), so it fails on W.  The fault is
    tests/faults/ring_size1pct.patch on a copy of shiver/layout/cells.py."""
    b = signoff.build("ring", out=OUT / "size1pct", draw=faultpatch.ring_cells("size1pct", OUT / "size1pct" / "copy"))
    r = signoff.lvs(b["gds"], b["lvs"], b["topcell"], b["dir"] / "lvs")
    sch = next(f[0][1:] for f in (ln.split() for ln in b["lvs"].read_text().splitlines())
               if f and f[0].startswith("M") and f[1] == "n3" and f[5].endswith("pmos"))
    print(f"LVS size1pct: match {r.match}, {r.device_mismatches}")
    assert not r.match
    (lay, name, diff), = r.device_mismatches
    assert name == sch and set(diff) == {"W"}
    assert diff["W"][0] == pytest.approx(1.010) and diff["W"][1] == pytest.approx(1.000)


# ------------------------------------------------------------------ entropy row
def _slowest(rival):
    rows = paths.csv_rows(paths.REPORTS / f"rival_{rival.lower()}_jitter.csv")
    return next(r for r in rows if r["corner"].startswith("ss"))


def _h(r, s):
    """H_min of the generator of a copy of row r with its noise figures x s (the planted
    fault's own scaling, tests/noise_fault.py)."""
    import noise_fault
    return cores.generator(noise_fault.scaled(r, s)).hmin_model()


@pytest.mark.parametrize("rival", "ABC")
def test_entropy_row_noise_scale_just_past_limit(rival):
    """All jitter noise (kappa and zeta) x s on the committed slowest-corner
    figures: nominal passes, x 1/10 fails, and the crossing bracketed to 0.1 %
    fails just below and passes just above, with H_min within 0.01 of the limit."""
    r = _slowest(rival)

    def ok(s):
        return spec.check("min_entropy", _h(r, s), "slowest", SPEC).passed
    assert ok(1.0) and not ok(0.1)
    lo, hi = 0.1, 1.0
    while hi / lo > 1.001:
        mid = (lo * hi) ** 0.5
        lo, hi = (lo, mid) if ok(mid) else (mid, hi)
    h_lo, h_hi = _h(r, lo), _h(r, hi)
    print(f"{rival} {r['corner']}: fails at noise x {lo:.4f} (H {h_lo:.4f}), "
          f"passes at x {hi:.4f} (H {h_hi:.4f}); nominal H {_h(r, 1.0):.4f}")
    lim = SPEC["min_entropy"]["limit"]
    assert h_lo < lim <= h_hi and h_hi - h_lo < 0.01


# ------------------------------------------------------------------ count window
def test_rival_c_fault_leaves_window_below_lo():
    """The planted 4x stage at tt (noiseless race): the count falls below lo,
    not above hi; one side only."""
    from dataclasses import replace

    from shiver.cores.c import benches, design
    from shiver import spice
    x = benches.race(spice.TT, replace(design.DESIGN, wide_stage=3), name="gates_rc_fault_tt",
                     t_stop=benches.T_STOP, tstep=benches.TMAX, counter=False)
    k = x.count + 256 * x.ovf
    w = SPEC["rival_c_count_window"]
    print(f"C fault (4x stage 3, tt): count {k}, window {w['lo']}..{w['hi']}")
    assert k < w["lo"] and not spec.check("rival_c_count_window", k).passed
