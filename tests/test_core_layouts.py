"""The three cores' layouts (blocks/rival_<x>/layout.py), one set of checks:
zero errors on the kit's DRC deck with every rule group but density (antenna
included: signoff.DRC_ON / DRC_OFF), every tie within the kit's LU.d of a
contact (measured on the GDS: signoff.tie_runs), LVS match against the xschem
netlist of the core's schematic (with the kit CDL's stdcell subckts where it
uses stdcells: pins, nets, W/L, no black box), the area row from the layout
boundary, and the planted layout faults (ring nodes shorted -> LVS fails; poly
space cut -> DRC Gat.b; B and C with R0's shared VDD tie left to R1 -> a tie
run past LU.d).
Each test draws into its own folder under build/ (xdist-safe)."""
import importlib.util
import re

import pytest

from shiver import figures, paths, signoff, spec


def _load(x):
    s = importlib.util.spec_from_file_location(f"{x}_layout", paths.BLOCKS / f"rival_{x}" / "layout.py")
    m = importlib.util.module_from_spec(s)
    s.loader.exec_module(m)
    return m


L = {x: _load(x) for x in "abc"}

# own devices that must appear at their schematic sizes (W, L um); A checks all 50
MUST = {
    "b": [("sg13_lv_nmos", 0.15, 10.0), ("sg13_lv_pmos", 0.15, 10.0), ("sg13_lv_nmos", 0.15, 0.3),
          ("sg13_lv_pmos", 0.58, 0.3), ("sg13_lv_pmos", 1.2, 0.13), ("sg13_lv_pmos", 0.6, 0.13),
          ("sg13_lv_nmos", 0.74, 0.13)],     # dfrbp_1's transistors are compared too: no black box
    "c": [("sg13_lv_nmos", 0.15, 0.3), ("sg13_lv_pmos", 0.45, 0.3), ("sg13_lv_pmos", 0.405, 0.3),
          ("sg13_lv_nmos", 0.3, 0.3), ("sg13_lv_pmos", 0.6, 0.3), ("sg13_lv_pmos", 0.9, 0.3),
          ("sg13_lv_nmos", 0.15, 0.13), ("sg13_lv_pmos", 0.3, 0.13)],
}


def _build(x, tag, fault=None):
    return L[x].build(paths.BUILD / f"rival_{x}_layout" / "tests" / tag, fault)


@pytest.mark.parametrize("x", "abc")
def test_drc_clean(x):
    b = _build(x, "drc")
    errs = signoff.drc(b["gds"], b["topcell"], b["dir"] / "drc", mp=1)
    assert sum(errs.values()) == 0, dict(errs)


@pytest.mark.parametrize("x", "abc")
def test_ties_within_lu_d_of_a_contact(x):
    """Every point of every n+ (VDD) and p+ (VSS) tie within the kit's LU.d /
    LU.d1 (6 um) of a contact on it: the longest run measured on the GDS."""
    b = _build(x, "ties")
    runs = signoff.tie_runs(b["gds"], b["topcell"])
    lim = signoff.lu_d_limit_nm()
    print(f"{x.upper()}: {len(runs)} ties, longest run {runs[0][0]} nm ({runs[0][1]}, "
          f"at {runs[0][3]}), LU.d {lim} nm")
    assert {k for _, k, _, _ in runs} == {"n+ VDD", "p+ VSS"}
    assert runs[0][0] <= lim, runs[0]


@pytest.mark.parametrize("x", "bc")
def test_fault_shared_vdd_tie_left_to_r1_fails_lu_d(x, monkeypatch):
    """B and C with R0 leaving its shared VDD tie to R1's contacts alone (the
    layout before issue 17: no tie_contacts call that skips R1's span draws
    anything): a run past LU.d, on that n+ tie."""
    from shiver.layout import stdrow
    own = stdrow.StdRow.tie_contacts
    monkeypatch.setattr(stdrow.StdRow, "tie_contacts",
                        lambda self, rail, skip=(): None if skip else own(self, rail))
    b = _build(x, "ties_fault")
    run, kind, _, far = signoff.tie_runs(b["gds"], b["topcell"])[0]
    print(f"{x.upper()} without R0's VDD tie contacts: {run} nm ({kind}, at {far})")
    assert kind == "n+ VDD" and run > signoff.lu_d_limit_nm()


@pytest.mark.parametrize("x", "abc")
def test_lvs_match_and_area(x):
    b = _build(x, "lvs")
    net = L[x].lvs_netlist(b["dir"])
    r = signoff.lvs(b["gds"], net, b["topcell"], b["dir"] / "lvs")
    assert r.match, r.log[-3000:]
    assert not (r.device_mismatches or r.net_mismatches or r.pin_mismatches or r.unmatched_devices)
    lay = sorted((m, round(p["W"], 3), round(p["L"], 3)) for m, p in r.layout_devices)
    if x == "a":   # every schematic device size, with the same multiplicity, and the top pins
        sch = sorted((f"sg13_lv_{k}mos", w / 1000, l / 1000) for _, k, _, _, _, w, l in L[x].devices())
        assert lay == sch
        head = re.search(r"^\.subckt rival_a (.*)$", net.read_text(), re.M | re.I).group(1).split()
        assert sorted(head) == sorted(L[x].PORTS)
    for dev in MUST.get(x, ()):
        assert dev in lay, dev
    area = b["area_um2"] * 1e-12
    figures.hold(x.upper(), "area", "layout", area,
                 f"tests/test_core_layouts.py (blocks/rival_{x}/layout.py, boundary)")


@pytest.mark.parametrize("x", "abc")
def test_fault_ring_nodes_shorted_fails_lvs(x):
    b = _build(x, "short", "short")
    r = signoff.lvs(b["gds"], L[x].lvs_netlist(b["dir"]), b["topcell"], b["dir"] / "lvs")
    assert not r.match
    assert r.net_mismatches or r.unmatched_devices or r.device_mismatches


@pytest.mark.parametrize("x", "abc")
def test_fault_poly_space_fails_drc_on_gat_b(x):
    b = _build(x, "poly", "poly")
    errs = signoff.drc(b["gds"], b["topcell"], b["dir"] / "drc", mp=1)
    assert errs.get("Gat.b", 0) >= 1, dict(errs)
