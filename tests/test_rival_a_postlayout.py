"""Rival A core after parasitic extraction (kpex 2.5D).

* ff current and bit rate on the extracted netlist (noiseless whole core);
* tt current and bit rate (noiseless whole core); tt, ss and ff pre- and
  post-layout from the committed `make rival_a-resim` (reports/rival_a_resim.csv:
  the ss whole core is too long for CI);
* the post-layout min-entropy at the slowest corner (ss 1.08 V 125 C): the
  pre-layout entropy flow of shiver.rival_a (noisy ring benches with trnoise
  sized from .noise, sampler decision points, hmin_A with the effective duty)
  run on the extracted core, in a short form (120 fast / 150 slow periods
  instead of 500 / 150; `make rival_a-post-entropy` runs the long form at
  tt/ss/ff and writes reports/rival_a_postlayout.md).

DRC/LVS/area/faults of all cores: tests/test_core_layouts.py."""
import importlib.util

import numpy as np
import pytest

from shiver import figures, paths, signoff, spec, unmet

OUT = paths.BUILD / "rival_a_layout" / "tests"
_spec = importlib.util.spec_from_file_location("ra_layout", paths.BLOCKS / "rival_a" / "layout.py")
L = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(L)
SRC = "tests/test_rival_a_postlayout.py (blocks/rival_a/layout.py)"


def _build(tag, fault=None):
    return L.build(OUT / tag, fault)


def _core(c, post, tag):
    from shiver import rival_a as ra, spice
    k = f"rival_a_layout/ci_post_{tag}_" + spice.corner_name(c)
    spice.run(ra.core_deck(c, ra.T_SLOW_GUESS[c[0]] * (1.3 if c[1] < 1.2 else 1) * 1.6, 1,
                           netlist_path=post), k)
    return L.analyse(c, paths.WORK / k / "core.dat")


def _rows_ok(n, x, src=SRC + " kpex 2.5D, noiseless", tag="post-layout"):
    """Record current and bit rate; the misses not listed in spec/unmet.toml."""
    bad = []
    for row, v in (("core_current", x["i_avg"]), ("bit_rate", x["f_slow"])):
        rec = figures.record("A", row, f"{n} {tag}", v, src)
        print(rec["key"], rec["measured"], rec["limit"])
        bad += unmet.misses([rec])
    return bad


def test_ff_post_layout_current_and_bit_rate():
    """kpex 2.5D of the core, then the whole-core noiseless bench at ff on the
    extracted netlist: the 80 uA current row (pre-layout margin 3.8 uA) and the
    bit-rate row must hold with the parasitics."""
    from shiver import spice
    b = _build("pex")
    net = signoff.pex(b["gds"], b["topcell"], b["dir"] / "pex", schematic=L.lvs_netlist(b["dir"]))
    post = L.post_netlist(net, b["dir"])
    bad = _rows_ok(spice.corner_name(spice.FAST), _core(spice.FAST, post, "ff"))
    assert not bad, bad


def test_tt_post_layout_current_and_bit_rate():
    """The same bench at tt."""
    from shiver import spice
    post = L.extracted(OUT / "post_tt")
    bad = _rows_ok(spice.corner_name(spice.TT), _core(spice.TT, post, "tt"))
    assert not bad, bad


def test_committed_resim():
    """reports/rival_a_resim.csv (`make rival_a-resim`: the whole core, noiseless,
    pre and post kpex at tt, ss and ff; the ss run is too long for CI): present,
    every CI corner at both stages, post-layout slower than pre-layout (the
    layout only adds capacitance), current and bit rate held against the spec."""
    from shiver import spice
    rows = paths.csv_rows(L.RESIM_CSV)
    got = {(r["corner"], r["stage"]): r for r in rows}
    names = [spice.corner_name(c) for c in spice.SHORT_CORNERS]
    assert set(got) == {(n, s) for n in names for s in ("pre", "post")}, sorted(got)
    src = "reports/rival_a_resim.csv (make rival_a-resim: whole core, noiseless, kpex 2.5D)"
    bad = []
    for n in names:
        pre, po = ({k: float(v) for k, v in got[(n, s)].items() if k not in ("corner", "stage")}
                   for s in ("pre", "post"))
        assert po["f_fast"] < pre["f_fast"] and po["f_slow"] < pre["f_slow"], n
        assert pre["n_clk"] >= 2 and po["n_clk"] >= 2, n
        bad += _rows_ok(n, pre, src, "pre-layout") + _rows_ok(n, po, src)
    assert not bad, bad


def test_ss_post_layout_min_entropy():
    """Model min-entropy per raw bit at the slowest corner after layout, from
    noisy benches of the rings inside the extracted core (white jitter only)
    and the extracted sampler's effective duty.  The spec row binds here."""
    from shiver import rival_a as ra, spice
    c = spice.SLOW
    post = L.extracted(OUT / "post_h")
    # 150 slow periods, as the long form, at the slow ring's max step T/1800
    # (rival_a.NOISY_STEPS: ~2.7e5 accepted time points for the slow ring; at T/60 the
    # integration error made a flat sigma(dT) floor, with jumps of > 2 ns between periods)
    pl = ra.post_layout([c], post, n_periods={"fast": 120, "slow": 150}, tag="_ci_post", core=False)
    r = pl["rows"][0]
    h = float(r["hmin"])
    # the bit rate is f_slow of the slow ring inside the extracted core (the noiseless
    # whole-core ss bench, marked slow above, agrees within 0.1 %)
    figures.record("A", "bit_rate", f"{spice.corner_name(c)} post-layout", float(r["f_slow"]),
                   SRC + " kpex 2.5D, slow ring in the extracted core")
    assert np.isfinite(h)
    n = f"{spice.corner_name(c)} post-layout"
    figures.hold("A", "min_entropy", n, h,
                 SRC + " kpex 2.5D, noisy ring benches in the extracted core (120/150 periods), "
                 "extracted sampler; hmin_A white only")
