"""The DRC wrapper runs every rule group of the kit's run_drc.py but density
(groups parsed from the kit script).  Inverter and ring: zero errors on that
deck (antenna included), LVS
match against the xschem netlist (pins, nets, W/L), and the planted layout faults
of the ring (tests/faults/ring_*.patch on copies of shiver/layout/cells.py) each
caught by the check meant to catch it."""
import xml.etree.ElementTree as ET

import pytest

from shiver import faultpatch, paths, signoff
from shiver.layout import cells, xsch


@pytest.fixture
def built(request):
    return request.node.name     # each test draws into its own folder (xdist-safe)


def _build(test, cell, fault=None):
    out = signoff.SIGNOFF / "tests" / "".join(c if c.isalnum() else "_" for c in test)
    return signoff.build(cell, out=out, draw=faultpatch.ring_cells(fault, out / "copy") if fault else None)


def test_committed_schematics_are_current():
    assert (paths.BLOCKS / "inv" / "inv.sch").read_text() == xsch.inverter_sch()
    assert (paths.BLOCKS / "ring" / "ring.sch").read_text() == xsch.ring_sch(cells.RingSize())


def test_drc_runs_every_kit_rule_group_but_density(monkeypatch):
    """The wrapper's lists (signoff.DRC_ON, DRC_OFF) name every group the kit's
    run_drc.py offers, only density's are off, and the options turn each on or
    off; a list that loses a group, or a kit group in neither, is refused."""
    kit = signoff.kit_drc_groups()
    print("kit DRC groups:", kit, "-> options", signoff.drc_options())
    assert set(kit) == set(signoff.DRC_ON) | set(signoff.DRC_OFF)
    assert not set(signoff.DRC_ON) & set(signoff.DRC_OFF)
    assert all(g.startswith("density") for g in signoff.DRC_OFF) and "antenna" in signoff.DRC_ON
    opts = signoff.drc_options()
    for g, (opt, on) in kit.items():     # passed iff it flips the group to what we want
        assert (opt in opts) == (on == (g in signoff.DRC_OFF)), g
    for g in signoff.DRC_ON:
        monkeypatch.setattr(signoff, "DRC_ON", tuple(x for x in signoff.DRC_ON if x != g))
        with pytest.raises(RuntimeError, match="kit DRC groups"):
            signoff.drc_options()
        monkeypatch.undo()
    with pytest.raises(RuntimeError, match="kit DRC groups"):
        signoff.drc_options({**kit, "newgroup": ("--no_newgroup", True)})


def test_drc_clean():
    """inv, ring and the three LVS-only faults, side by side in one DRC run:
    all must be free of errors (the faults are LVS faults, not DRC ones)."""
    import klayout.db as kdb
    from shiver.layout import mos
    ly = mos.new_layout()
    top = ly.create_cell("drc_set")
    out = signoff.SIGNOFF / "tests" / "drc_set"
    parts = [cells.inverter_cell(ly, name="inv"), cells.ring_cell(ly, name="ring_ok")] + [
        faultpatch.ring_cells(f, out / f"copy_{f}").ring_cell(ly, name=f"ring_{f}") for f in ("short", "open", "size")]
    y = 0
    for c in parts:
        top.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans(0, y - c.bbox().bottom)))
        y += c.bbox().height() + 5000
    gds = mos.write(top, out / "drc_set.gds")
    errs = signoff.drc(gds, "drc_set", out / "drc", mp=1)
    assert sum(errs.values()) == 0, dict(errs)
    # the antenna deck and the extra rules (LU.d) ran: their rules are in the database
    db, = (out / "drc").glob("*_full.lyrdb")
    cats = {c.findtext("name", "").strip("'") for c in ET.parse(db).getroot().iter("category")}
    assert {"Ant.a", "LU.d", "LU.d1"} <= cats, sorted(cats)


@pytest.mark.parametrize("cell,ndev", [("inv", 2), ("ring", 2 * cells.RingSize().n + 2)])
def test_lvs_match(built, cell, ndev):
    b = _build(built, cell)
    r = signoff.lvs(b["gds"], b["lvs"], b["topcell"], b["dir"] / "lvs")
    assert r.match, r.log[-3000:]
    assert not (r.device_mismatches or r.net_mismatches or r.pin_mismatches or r.unmatched_devices)
    assert len(r.layout_devices) == ndev
    assert {m for m, _ in r.layout_devices} == {"sg13_lv_nmos", "sg13_lv_pmos"}


def test_fault_poly_space_fails_drc_on_gat_b(built):
    b = _build(built, "ring", "poly")
    errs = signoff.drc(b["gds"], b["topcell"], b["dir"] / "drc", mp=1)
    assert errs.get("Gat.b", 0) >= 1, dict(errs)


@pytest.mark.parametrize("fault", ["short", "open"])
def test_fault_short_open_fail_lvs(built, fault):
    b = _build(built, "ring", fault)
    r = signoff.lvs(b["gds"], b["lvs"], b["topcell"], b["dir"] / "lvs")
    assert not r.match
    assert r.net_mismatches


def test_fault_missized_device_fails_lvs_on_w(built):
    b = _build(built, "ring", "size")
    r = signoff.lvs(b["gds"], b["lvs"], b["topcell"], b["dir"] / "lvs")
    assert not r.match
    (lay, sch, diff), = r.device_mismatches
    assert set(diff) == {"W"}
    assert diff["W"][0] == pytest.approx(2 * diff["W"][1])


def test_post_layout_ring_is_slower(built):
    from shiver import resim, spice
    b = _build(built, "ring")
    post = signoff.pex(b["gds"], b["topcell"], b["dir"] / "pex", schematic=b["lvs"])
    f0, i0 = resim.measure(resim.sim_netlist(b), "ring", spice.TT, "pre_t")
    f1, i1 = resim.measure(post, "ring", spice.TT, "post_t")
    assert 0.3 < f1 / f0 < 0.98          # extracted wiring capacitance slows the ring
    assert i1 == pytest.approx(i0, rel=0.2)


@pytest.mark.parametrize("report", ["signoff.md", "rival_a_signoff.md", "rival_b_signoff.md",
                                    "rival_c_signoff.md"])
def test_report_names_the_lvs_mode_used(report):
    """Every sign-off report states the LVS mode shiver.signoff.lvs passes, and why
    (reports/signoff.md is written from the same constants by shiver.resim)."""
    text = (paths.REPORTS / report).read_text()
    assert f"run_lvs.py --run_mode={signoff.LVS_MODE}`" in text
    assert signoff.LVS_MODE_WHY in text
    assert "--run_mode=" + ("flat" if signoff.LVS_MODE == "deep" else "deep") + "`" not in text
