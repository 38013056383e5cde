"""Rival C as one block laid out (blocks/rival_c_block/layout.py, issue 28): the block
builds from its xschem netlist, kit DRC 0 errors (every rule group but density, antenna
on), every tie within LU.d of a contact, kit LVS (deep) matches with pins and device
sizes, and the boundary area is held against the spec's area limit (spec/spec.toml).

Planted faults, each a patch on a COPY of layout.py (tests/faults/rival_c_block_*.patch,
applied by shiver.faultpatch with patch -F0 in a build folder; never a switch in the product), each caught:
short -> LVS fails; poly -> DRC Gat.b; missize -> LVS names the device and L; open -> the
GDS differs by one Via1 and LVS fails on a net.  LVS damage: the LVS netlist with one
device's W one 5 nm step wide (the kit deck sets no MOS W tolerance) and with two ports
swapped on the counter's .subckt line each fail.  Garbled inputs (a truncated GDS, a missing
netlist) fail the check, never pass.  The product is built once, at its floorplan of record
(layout.py PLAN); the patched copies draw the same floorplan (--plan)."""
import os
import re
import shutil
import subprocess
import sys

import pytest

from shiver import faultpatch, paths, signoff, spec
from shiver.cores.c import block
from shiver.layout import tech

OUT = paths.BUILD / "rival_c_block_layout" / "tests"
LAYOUT = paths.BLOCKS / "rival_c_block" / "layout.py"
FAULTS = paths.ROOT / "tests" / "faults"


def _load():
    import importlib.util
    s = importlib.util.spec_from_file_location("rival_c_block_layout", LAYOUT)
    m = importlib.util.module_from_spec(s)
    s.loader.exec_module(m)
    return m


L = _load()


@pytest.fixture(scope="module")
def built():
    b = L.build(OUT / "product")
    b["lvs_net"] = L.lvs_netlist(b["dir"])
    return b


@pytest.fixture(scope="module")
def lvs_ok(built):
    return signoff.lvs(built["gds"], built["lvs_net"], built["topcell"], built["dir"] / "lvs")


def _copy(fault, plan):
    """Build the block from a patched copy of layout.py; returns its GDS."""
    d = OUT / f"fault_{fault}"
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    cp, = faultpatch.copy_patched(FAULTS / f"rival_c_block_{fault}.patch", [LAYOUT], d)
    assert cp.read_text() != LAYOUT.read_text()
    env = dict(os.environ, PYTHONPATH=str(paths.ROOT))
    p = subprocess.run([sys.executable, str(cp), "--out", str(d / "out"), "--plan", ",".join(map(str, plan))],
                       cwd=paths.ROOT, env=env, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-3000:]
    return d / "out" / f"{L.NAME}.gds"


def _lvs(gds, net, tag):
    return signoff.lvs(gds, net, L.NAME, OUT / tag / "lvs")


# ------------------------------------------------------------------ the product
def test_drc_clean(built):
    errs = signoff.drc(built["gds"], built["topcell"], built["dir"] / "drc", mp=2)
    print(f"DRC: {sum(errs.values())} errors {dict(errs)}")
    assert sum(errs.values()) == 0, dict(errs)


def test_ties_within_lu_d(built):
    runs = signoff.tie_runs(built["gds"], built["topcell"])
    print(f"{len(runs)} ties, longest run {runs[0][0]} nm ({runs[0][1]})")
    assert {k for _, k, _, _ in runs} == {"n+ VDD", "p+ VSS"}
    assert runs[0][0] <= signoff.lu_d_limit_nm(), runs[0]


def test_lvs_match_pins_and_sizes(built, lvs_ok):
    r = lvs_ok
    assert r.match, r.log[-3000:]
    assert not (r.device_mismatches or r.net_mismatches or r.pin_mismatches or r.unmatched_devices)
    head = re.search(rf"^\.subckt {L.NAME} (.*)$", built["lvs_net"].read_text(), re.M | re.I).group(1).split()
    assert sorted(head) == sorted(block.PORTS) == sorted(built["pins"])
    lay = [(m, round(p["W"], 4), round(p["L"], 4)) for m, p in r.layout_devices]
    for d in block.flat():                      # every own device at its schematic size
        if d["kind"] in "np":
            dev = (f"sg13_lv_{d['kind']}mos", round(d["w"] / 1000, 4), round(d["l"] / 1000, 4))
            assert dev in lay, dev
            lay.remove(dev)


def test_area_within_spec(built):
    """C's area row: the whole block's boundary (core, trim and loop: all on die C needs),
    held against the spec and the list of figures not yet met."""
    from shiver import figures
    lim = spec.load()["area"]["limit"] * 1e12
    parts = ", ".join(f"{k} {v:.1f}" for k, v in built["parts"].items())
    print(f"area {built['width']:.2f} x {built['height']:.2f} um = {built['area_um2']:.1f} um^2 "
          f"(limit {lim:.0f}); {parts}")
    figures.hold("C", "area", "layout", built["area_um2"] * 1e-12,
                 f"tests/test_rival_c_block_layout.py (blocks/rival_c_block/layout.py, boundary; {parts})")
    assert built["area_um2"] <= lim


# ------------------------------------------------------------------ planted faults
def test_fault_short_fails_lvs(built):
    r = _lvs(_copy("short", built["plan"]), built["lvs_net"], "fault_short")
    print(f"short: match {r.match}, nets {r.net_mismatches[:6]}")
    assert not r.match and (r.net_mismatches or r.device_mismatches or r.unmatched_devices)


def test_fault_poly_fails_drc_gat_b(built):
    gds = _copy("poly", built["plan"])
    errs = signoff.drc(gds, L.NAME, OUT / "fault_poly" / "drc", mp=2)
    print(f"poly: DRC {dict(errs)}")
    assert errs.get("Gat.b", 0) >= 1


def test_fault_missize_fails_lvs_naming_it(built):
    r = _lvs(_copy("missize", built["plan"]), built["lvs_net"], "fault_missize")
    print(f"missize: {r.device_mismatches}")
    assert not r.match
    (_, sch, diff), = r.device_mismatches
    assert set(diff) == {"L"} and diff["L"][0] - diff["L"][1] == pytest.approx(0.010, abs=1e-6)
    assert {n.split(".")[-1].lower() for n in r.mismatch_nets[sch]} >= {"n6", "n7"}, r.mismatch_nets
    assert not (r.unmatched_devices or r.pin_mismatches)


def test_fault_open_one_via_fails_lvs(built):
    import klayout.db as kdb
    gds = _copy("open", built["plan"])
    la, lb = kdb.Layout(), kdb.Layout()
    la.read(str(built["gds"]))
    lb.read(str(gds))
    diff = {}
    for info in {la.get_info(i) for i in la.layer_indexes()} | {lb.get_info(i) for i in lb.layer_indexes()}:
        x = (kdb.Region(la.top_cell().begin_shapes_rec(la.layer(info)))
             ^ kdb.Region(lb.top_cell().begin_shapes_rec(lb.layer(info))))
        if not x.is_empty():
            diff[(info.layer, info.datatype)] = x
    assert list(diff) == [tech.LAYERS["Via1"]], list(diff)
    assert [(p.bbox().width(), p.bbox().height()) for p in diff[tech.LAYERS["Via1"]].each()] == [(tech.VIA1, tech.VIA1)]
    r = _lvs(gds, built["lvs_net"], "fault_open")
    print(f"open: match {r.match}, nets {r.net_mismatches[:6]}")
    assert not r.match and r.net_mismatches and not r.pin_mismatches


# ------------------------------------------------------------------ LVS damage, garbled inputs
def _damaged(built, tag, edit):
    d = OUT / tag
    d.mkdir(parents=True, exist_ok=True)
    text = built["lvs_net"].read_text()
    new = edit(text)
    assert new != text
    p = d / built["lvs_net"].name
    p.write_text(new)
    return _lvs(built["gds"], p, tag)


def test_lvs_netlist_one_w_past_tolerance_fails(built):
    """Ring stage 7's PMOS 5 nm wider in the netlist (0.45 -> 0.455 um): no MOS W
    tolerance in the kit deck, so LVS fails on that device's W."""
    def edit(t):
        return re.sub(r"^(M\S*P7 n7 n6 VDD VDD sg13_lv_pmos w=)0\.45u", r"\g<1>0.455u", t, count=1, flags=re.M)
    r = _damaged(built, "damage_w", edit)
    print(f"W damage: {r.device_mismatches}")
    assert not r.match and any(set(diff) == {"W"} for _, _, diff in r.device_mismatches)


def test_lvs_netlist_ports_swapped_fails(built):
    """Q0 and Q1 swapped on the counter's .subckt line (the top instance keeps its order),
    so the schematic's Q0 / Q1 ports are driven by each other's flop."""
    def edit(t):
        return re.sub(r"^(\.subckt rc_counter .*?)\bQ0 Q1\b", r"\1Q1 Q0", t, count=1, flags=re.M | re.I)
    r = _damaged(built, "damage_ports", edit)
    print(f"ports swapped: match {r.match}, pins {r.pin_mismatches}, nets {r.net_mismatches[:4]}")
    assert not r.match


def test_garbled_gds_fails(built):
    d = OUT / "garbled"
    d.mkdir(parents=True, exist_ok=True)
    gds = d / f"{L.NAME}.gds"
    gds.write_bytes(built["gds"].read_bytes()[:4096])
    with pytest.raises(RuntimeError, match="not a readable GDS"):
        _lvs(gds, built["lvs_net"], "garbled")
    with pytest.raises(RuntimeError, match="not a readable GDS"):
        signoff.drc(gds, L.NAME, d / "drc", mp=2)
    with pytest.raises(RuntimeError, match="no cell no_such_top"):
        signoff.drc(built["gds"], "no_such_top", d / "drc", mp=2)


def test_missing_netlist_fails(built):
    with pytest.raises(Exception):
        signoff.lvs(built["gds"], OUT / "no_such_netlist.spice", L.NAME, OUT / "missing" / "lvs")
    with pytest.raises(Exception):
        block.flat(OUT / "no_such_block.spice")
