"""Rival A core after parasitic extraction (kpex 2.5D): the ff current and bit
rate on the extracted netlist.  DRC/LVS/area/faults of all cores:
tests/test_core_layouts.py."""
import importlib.util

import pytest

from shiver import figures, paths, signoff, spec

OUT = paths.BUILD / "rival_a_layout" / "tests"
_spec = importlib.util.spec_from_file_location("ra_layout", paths.BLOCKS / "rival_a" / "layout.py")
L = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(L)
SRC = "tests/test_rival_a_postlayout.py (blocks/rival_a/layout.py)"


def _build(tag, fault=None):
    return L.build(OUT / tag, fault)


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
