"""Rival C core layout (blocks/rival_c/layout.py): zero errors on the kit's full
DRC deck (no density: density/fill apply to a finished tile), LVS match against
the xschem netlist of rival_c.sch with the kit CDL's stdcell subckts (pins,
nets, W/L, no black box), the area row from the layout boundary, and the two
planted layout faults (ring nodes n2/n3 shorted -> LVS fails; poly space cut ->
DRC Gat.b).  Each test draws into its own folder under build/ (xdist-safe)."""
import importlib.util

from shiver import figures, paths, signoff, spec

OUT = paths.BUILD / "rival_c_layout" / "tests"
_spec = importlib.util.spec_from_file_location("rc_layout", paths.BLOCKS / "rival_c" / "layout.py")
L = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(L)
SRC = "tests/test_rival_c_layout.py (blocks/rival_c/layout.py, boundary)"


def _build(tag, fault=None):
    return L.build(OUT / tag, fault)


def test_drc_clean():
    b = _build("drc")
    errs = signoff.drc(b["gds"], b["topcell"], b["dir"] / "drc", mp=1)
    assert sum(errs.values()) == 0, dict(errs)


def test_lvs_match_and_area():
    b = _build("lvs")
    r = signoff.lvs(b["gds"], L.lvs_netlist(b["dir"]), b["topcell"], b["dir"] / "lvs")
    assert r.match, r.log[-3000:]
    assert not (r.device_mismatches or r.net_mismatches or r.pin_mismatches or r.unmatched_devices)
    # own devices at their schematic sizes (W, L um): ring, NAND/NOR launch, taps
    own = {(m, round(p["W"], 3), round(p["L"], 3)) for m, p in r.layout_devices}
    for dev in [("sg13_lv_nmos", 0.15, 0.3), ("sg13_lv_pmos", 0.45, 0.3),
                ("sg13_lv_pmos", 0.405, 0.3), ("sg13_lv_nmos", 0.3, 0.3),
                ("sg13_lv_pmos", 0.6, 0.3), ("sg13_lv_pmos", 0.9, 0.3),
                ("sg13_lv_nmos", 0.15, 0.13), ("sg13_lv_pmos", 0.3, 0.13)]:
        assert dev in own, dev
    # no black box: the stdcells' transistors are compared too (dfrbp_1 has 0.74 um NMOS)
    assert ("sg13_lv_nmos", 0.74, 0.13) in own
    area = b["area_um2"] * 1e-12
    figures.record("C", "area", "layout", area, SRC)
    c = spec.check("area", area, "layout")
    assert c.passed, c.line(spec.load())


def test_fault_ring_nodes_shorted_fails_lvs():
    b = _build("short", "short")
    r = signoff.lvs(b["gds"], L.lvs_netlist(b["dir"]), b["topcell"], b["dir"] / "lvs")
    assert not r.match
    assert r.net_mismatches or r.unmatched_devices or r.device_mismatches


def test_fault_poly_space_fails_drc_on_gat_b():
    b = _build("poly", "poly")
    errs = signoff.drc(b["gds"], b["topcell"], b["dir"] / "drc", mp=1)
    assert errs.get("Gat.b", 0) >= 1, dict(errs)
