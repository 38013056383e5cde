"""The three cores' layouts (blocks/rival_<x>/layout.py), one set of checks:
zero errors on the kit's DRC deck with every rule group but density (antenna
included: signoff.DRC_ON / DRC_OFF), every tie within the kit's LU.d of a
contact (measured on the GDS: signoff.tie_runs; B and C with R0's shared VDD
tie left to R1 -> a tie run past LU.d), LVS match against the xschem netlist
of the core's schematic (with the kit CDL's stdcell subckts where it uses
stdcells: pins, nets, W/L, no black box), the area row from the layout
boundary, and the four planted layout faults, each a patch on a copy of the
core's layout.py (tests/faults/rival_<x>_<fault>.patch, loaded by
shiver.faultpatch.load_patched), recorded as a gate (key '<X> fault_<name> fault
layout') and each failing the check meant to catch it: ring nodes shorted -> LVS
fails; poly space cut -> DRC Gat.b; one key device (MISSIZE below) at L + 10 nm ->
LVS names that device and L, nothing else; one Via1 left out -> LVS fails on
the split net, and the GDS differs from the fault-free one by that Via1 alone.
The same gates read on the fault-free LVS result say "not caught"
(test_lvs_match_and_area).
Each test draws into its own folder under build/ (xdist-safe)."""
import importlib.util
import re

import pytest

from shiver import faultpatch, figures, paths, signoff, spec
from shiver.layout import tech


def _layout(x):
    return paths.BLOCKS / f"rival_{x}" / "layout.py"


def _load(x):
    s = importlib.util.spec_from_file_location(f"{x}_layout", _layout(x))
    m = importlib.util.module_from_spec(s)
    s.loader.exec_module(m)
    return m


L = {x: _load(x) for x in "abc"}
# the device each core's missize patch draws 10 nm long (DL), as LVS names it
MISSIZE = {"a": "NS1", "b": "S.MN2", "c": "M18"}
DL = 10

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
    """The core drawn into its own folder; with `fault`, by a copy of its layout.py with
    tests/faults/rival_<x>_<fault>.patch applied (the product is never switched)."""
    out = paths.BUILD / f"rival_{x}_layout" / "tests" / tag
    if fault is None:
        return L[x].build(out)
    m = faultpatch.load_patched(faultpatch.FAULTS / f"rival_{x}_{fault}.patch", _layout(x), out / "copy")
    return m.build(out)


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
    layout before issue 17: no tie_contacts call over R1's shared span draws
    anything): a run past LU.d, on that n+ tie."""
    from shiver.layout import stdrow
    own = stdrow.StdRow.tie_contacts
    monkeypatch.setattr(stdrow.StdRow, "tie_contacts",
                        lambda self, rail, shared=(): None if shared else own(self, rail))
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
    for f in ("short", "missize", "open"):     # each LVS fault's gate reads "not caught" here
        assert not _lvs_gate(x, f, r)[0], f
    area = b["area_um2"] * 1e-12
    print(f"{x.upper()}: {b['area_um2']:.1f} um^2")
    if x != "c":       # C's area row is its whole block's (tests/test_rival_c_block_layout.py)
        figures.hold(x.upper(), "area", "layout", area,
                     f"tests/test_core_layouts.py (blocks/rival_{x}/layout.py, boundary)")


SRC = "tests/test_core_layouts.py (blocks/rival_{x}/layout.py, tests/faults/rival_{x}_*.patch)"


def _lvs_gate(x, fault, r):
    """(caught, measured) of an LVS fault's gate read on an LVS result:
    short -> any mismatch; open -> a net mismatch; missize -> the mismatch
    names MISSIZE and its L, laid out DL longer than drawn in the schematic."""
    if fault == "missize":
        dev, hit = MISSIZE[x], []
        for _, sch, diff in r.device_mismatches:
            lay_l, sch_l = diff.get("L", (0, 0))
            if sch == dev and lay_l - sch_l == pytest.approx(DL / 1000, abs=1e-6):
                hit.append(f"{sch} L {lay_l:g} um vs {sch_l:g} um")
        return bool(hit) and not r.match, "LVS: " + ("; ".join(hit) or f"no L mismatch on {dev}")
    bad = r.net_mismatches if fault == "open" else (r.net_mismatches or r.unmatched_devices
                                                     or r.device_mismatches)
    return bool(bad) and not r.match, (f"LVS: {len(r.net_mismatches)} net, {len(r.device_mismatches)} "
                                       f"device, {len(r.unmatched_devices)} unmatched mismatches")


LIMITS = {"short": "LVS fails", "poly": "DRC Gat.b >= 1", "open": "LVS fails on a net",
          "missize": "LVS fails naming {dev} and L"}


def _record(x, fault, caught, value, measured):
    """The planted fault as a gate on record (key '<X> fault_<name> fault layout'), held."""
    figures.hold(x.upper(), f"fault_{fault}", "fault layout", value, SRC.format(x=x), scope="fault layout",
                 passed=caught, limit=LIMITS[fault].format(dev=MISSIZE[x]),
                 measured=f"{measured} ({'caught' if caught else 'NOT caught'})")


def _lvs(x, b):
    return signoff.lvs(b["gds"], L[x].lvs_netlist(b["dir"]), b["topcell"], b["dir"] / "lvs")


@pytest.mark.parametrize("x", "abc")
def test_fault_ring_nodes_shorted_fails_lvs(x):
    r = _lvs(x, _build(x, "short", "short"))
    caught, meas = _lvs_gate(x, "short", r)
    _record(x, "short", caught, len(r.net_mismatches), meas)


@pytest.mark.parametrize("x", "abc")
def test_fault_poly_space_fails_drc_on_gat_b(x):
    b = _build(x, "poly", "poly")
    errs = signoff.drc(b["gds"], b["topcell"], b["dir"] / "drc", mp=1)
    n = errs.get("Gat.b", 0)
    _record(x, "poly", n >= 1, n, f"DRC Gat.b {n}, all {sum(errs.values())}")


@pytest.mark.parametrize("x", "abc")
def test_fault_missized_device_fails_lvs_naming_it(x):
    """One key device at L + DL: LVS names it and L; every other device pairs
    and matches, no pin mismatch, only that device's nets are flagged."""
    r = _lvs(x, _build(x, "missize", "missize"))
    caught, meas = _lvs_gate(x, "missize", r)
    _record(x, "missize", caught, len(r.device_mismatches), meas)
    (_, sch, diff), = r.device_mismatches
    assert set(diff) == {"L"}
    assert not (r.unmatched_devices or r.pin_mismatches)
    assert {n for _, n in r.net_mismatches} <= set(r.mismatch_nets[sch]), (r.net_mismatches, r.mismatch_nets)


def _xor(gds_a, gds_b):
    """{(layer, datatype): Region} where two GDS files' flattened top cells differ."""
    import klayout.db as kdb
    la, lb = kdb.Layout(), kdb.Layout()
    la.read(str(gds_a))
    lb.read(str(gds_b))
    out = {}
    for info in {la.get_info(i) for i in la.layer_indexes()} | {lb.get_info(i) for i in lb.layer_indexes()}:
        ra, rb = (kdb.Region(ly.top_cell().begin_shapes_rec(ly.layer(info))) for ly in (la, lb))
        x = ra ^ rb
        if not x.is_empty():
            out[(info.layer, info.datatype)] = x
    return out


@pytest.mark.parametrize("x", "abc")
def test_fault_open_via_fails_lvs(x):
    """One Via1 left out: the GDS differs from the fault-free one by that Via1
    alone, and LVS fails on the split net (no pin mismatch)."""
    ok, b = _build(x, "open"), _build(x, "open_fault", "open")
    d = _xor(ok["gds"], b["gds"])
    assert list(d) == [tech.LAYERS["Via1"]], list(d)
    assert [(p.bbox().width(), p.bbox().height()) for p in d[tech.LAYERS["Via1"]].each()] == [(tech.VIA1, tech.VIA1)]
    r = _lvs(x, b)
    caught, meas = _lvs_gate(x, "open", r)
    _record(x, "open", caught, len(r.net_mismatches), meas)
    assert not r.pin_mismatches


def test_lvs_mode_is_deep_because_flat_renames_b_ports():
    """Why shiver.signoff.LVS_MODE is deep (signoff.LVS_MODE_WHY): in the kit's
    flat mode B's stdcell pin labels flatten into the top cell, its extracted
    ports become e.g. 'BIT|X' and 'RESET_B|VDD', and LVS fails on the sound layout
    (which matches in deep mode: test_lvs_match_and_area)."""
    from shiver import resim
    b = _build("b", "flat")
    r = signoff.lvs(b["gds"], L["b"].lvs_netlist(b["dir"]), b["topcell"], b["dir"] / "lvs", mode="flat")
    ports = resim.ports((b["dir"] / "lvs" / "rival_b_extracted.cir").read_text(), "rival_b")
    assert signoff.LVS_MODE == "deep"
    assert not r.match
    assert "BIT|X" in ports and "BIT" not in ports and "VDD" not in ports, ports
