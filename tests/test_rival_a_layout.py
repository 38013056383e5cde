"""Rival A core layout (blocks/rival_a/layout.py): zero errors on the kit's full
DRC deck (no density: density/fill apply to a finished tile), LVS match against
the xschem netlist of rival_a.sch (pins, nets, W/L of all 50 own devices), the
area row from the layout boundary, and the two planted layout faults (fast-ring
nodes f0/f1 shorted -> LVS fails; poly space cut -> DRC Gat.b).  Each test
draws into its own folder under build/ (xdist-safe)."""
import importlib.util
import re

import pytest

from shiver import figures, paths, signoff, spec

OUT = paths.BUILD / "rival_a_layout" / "tests"
_spec = importlib.util.spec_from_file_location("ra_layout", paths.BLOCKS / "rival_a" / "layout.py")
L = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(L)
SRC = "tests/test_rival_a_layout.py (blocks/rival_a/layout.py, boundary)"


def _build(tag, fault=None):
    return L.build(OUT / tag, fault)


def test_drc_clean():
    b = _build("drc")
    errs = signoff.drc(b["gds"], b["topcell"], b["dir"] / "drc", mp=1)
    assert sum(errs.values()) == 0, dict(errs)


def test_lvs_match_and_area():
    b = _build("lvs")
    net = L.lvs_netlist(b["dir"])
    r = signoff.lvs(b["gds"], net, b["topcell"], b["dir"] / "lvs")
    assert r.match, r.log[-3000:]
    assert not (r.device_mismatches or r.net_mismatches or r.pin_mismatches or r.unmatched_devices)
    # every schematic device size appears in the layout, with the same multiplicity
    sch = sorted((f"sg13_lv_{k}mos", w / 1000, l / 1000) for _, k, _, _, _, w, l in L.devices())
    lay = sorted((m, round(p["W"], 3), round(p["L"], 3)) for m, p in r.layout_devices)
    assert lay == sch
    assert ("sg13_lv_nmos", 0.3, 12.0) in lay and ("sg13_lv_pmos", 0.7, 0.13) in lay
    # the schematic's top pins
    head = re.search(r"^\.subckt rival_a (.*)$", net.read_text(), re.M | re.I).group(1).split()
    assert sorted(head) == sorted(L.PORTS)
    area = b["area_um2"] * 1e-12
    figures.record("A", "area", "layout", area, SRC)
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


@pytest.mark.skipif(not signoff.kpex_installed(), reason="klayout-pex not installed (make kpex)")
def test_ff_post_layout_current_and_bit_rate():
    """kpex 2.5D of the core, then the whole-core noiseless bench at ff on the
    extracted netlist: the 80 uA current row (pre-layout margin 3.8 uA) and the
    bit-rate row must hold with the parasitics."""
    from shiver import rival_a as ra, spice
    b = _build("pex")
    net = signoff.pex(b["gds"], b["topcell"], b["dir"] / "pex", schematic=L.lvs_netlist(b["dir"]))
    post = L.post_netlist(net, b["dir"])
    c = spice.FAST
    n = spice.corner_name(c)
    k = "rival_a_layout/ci_post_" + n
    spice.run(ra.core_deck(c, ra.T_SLOW_GUESS[c[0]] * 1.6, 1, netlist_path=post), k)
    x = L.analyse(c, paths.WORK / k / "core.dat")
    sp = spec.load()
    bad = []
    for row, v in (("core_current", x["i_avg"]), ("bit_rate", x["f_slow"])):
        figures.record("A", row, f"{n} post-layout", v, SRC + " kpex 2.5D, noiseless")
        ck = spec.check(row, v, f"{n} post-layout")
        if not ck.passed:
            bad.append(ck.line(sp))
    assert not bad, bad
