"""Rival C (issue 8) short forms: netlist = schematic, and the noiseless
collapse count at tt against the spec's count window (a noiseless count is
the designed drift + the NAND/NOR/inverter skews, no entropy), and the planted
fault (one inverter widened 4x) that must leave the window."""
from dataclasses import replace

import pytest

from shiver import paths, rival_c as rc, spec, spice


def test_netlist_matches_schematic(tmp_path):
    from shiver.layout import xsch
    rc.write_block(d=tmp_path)
    got = xsch.netlist(tmp_path / "rival_c.sch", tmp_path / "x.spice")
    ours = [l.split()[1:] for l in rc.subckt().splitlines() if l.startswith("X")]
    theirs = [l.split()[1:] for l in got.splitlines() if l[:1] in "MX"]
    key = lambda p: " ".join(p[:-4] if "sg13_lv" in " ".join(p) else p)
    assert sorted(map(key, ours)) == sorted(map(key, theirs))


def test_block_files_current():
    assert (paths.BLOCKS / "rival_c" / "rival_c.spice").read_text() == rc.netlist_text()


def _count(size):
    r = rc.race(spice.TT, size, t_stop=60e-9, tstep=4e-12)
    return r.count + 256 * r.ovf


@pytest.mark.slow
def test_count_window_tt():
    k = _count(rc.DESIGN)
    c = spec.check("rival_c_count_window", k, "rival_c noiseless mos_tt_1.20V_27C")
    print(c.line(spec.load()))
    assert c.passed, c.line(spec.load())


@pytest.mark.slow
def test_fault_wide_stage_leaves_window():
    k = _count(replace(rc.DESIGN, wide_stage=3))
    assert not spec.check("rival_c_count_window", k).passed
