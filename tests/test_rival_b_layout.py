"""Rival B core layout (blocks/rival_b/layout.py): zero errors on the kit's full
DRC deck (no density: density/fill apply to a finished tile), LVS match against
the xschem netlist of rival_b.sch with the kit CDL's stdcell subckts (pins,
nets, W/L, no black box), the area row from the layout boundary, and the two
planted layout faults (ring nodes shorted -> LVS fails; poly space cut -> DRC
Gat.b).  Each test draws into its own folder under build/ (xdist-safe)."""
import importlib.util

import pytest

from shiver import figures, paths, signoff, spec

OUT = paths.BUILD / "rival_b_layout" / "tests"
_spec = importlib.util.spec_from_file_location("rb_layout", paths.BLOCKS / "rival_b" / "layout.py")
L = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(L)
SRC = "tests/test_rival_b_layout.py (blocks/rival_b/layout.py, boundary)"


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
    # own devices at their schematic sizes (W, L um): both rings and the clock gate
    own = {(m, round(p["W"], 3), round(p["L"], 3)) for m, p in r.layout_devices}
    for dev in [("sg13_lv_nmos", 0.15, 10.0), ("sg13_lv_pmos", 0.15, 10.0),
                ("sg13_lv_nmos", 0.15, 0.3), ("sg13_lv_pmos", 0.58, 0.3),
                ("sg13_lv_pmos", 1.2, 0.13), ("sg13_lv_pmos", 0.6, 0.13)]:
        assert dev in own, dev
    # no black box: the stdcells' transistors are compared too (dfrbp_1 has 0.74 um NMOS)
    assert ("sg13_lv_nmos", 0.74, 0.13) in own
    area = b["area_um2"] * 1e-12
    figures.record("B", "area", "layout", area, SRC)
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
