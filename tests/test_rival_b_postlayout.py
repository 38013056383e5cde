"""Rival B pre- vs post-layout re-simulation (blocks/rival_b/layout.py resim):
the kpex 2.5D netlist of the whole core, bound by port name, against the
schematic's blocks, noiseless, in short windows (slow ring ~3 periods with the
fast ring held; fast ring ~20 periods with everything running); f_slow
(= bit rate), f_fast / tap delay and I_core.  The bit_rate and core_current
rows are recorded (shiver.figures, corner '<corner> pre-layout' /
'<corner> post-layout') and must hold.

CI runs kpex (~2 min) and the ff post-layout windows (~70 s on 2 cores): ff
is where core_current has least margin.  The rest (max-step check, tt/ss and
the pre-layout side) is marked slow; `make rival_b-resim` runs it all and
prints the table in reports/rival_b_signoff.md."""
import importlib.util

import pytest

from shiver import figures, paths, signoff, spec, spice

_spec = importlib.util.spec_from_file_location("rb_layout_resim", paths.BLOCKS / "rival_b" / "layout.py")
L = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(L)
SRC = "tests/test_rival_b_postlayout.py (blocks/rival_b/layout.py resim, kpex 2.5D, noiseless windows)"


OUT = paths.BUILD / "rival_b_layout" / "tests" / "resim"
pytestmark = pytest.mark.skipif(not signoff.kpex_installed(), reason="klayout-pex not installed (make kpex)")


@pytest.fixture(scope="module")
def post():
    """kpex once per pytest run: the xdist workers of one run share the
    extraction under a file lock; a later run always extracts afresh."""
    return signoff.once_per_run(OUT, lambda rerun: L.post_netlist(
        L.extracted(OUT / "pex", rerun=rerun), OUT / "rival_b_post.spice"))


def _hold(name, tag, v, sp):
    out = []
    for row, x in (("bit_rate", v["f_slow"]), ("core_current", v["i_core"])):
        figures.record("B", row, f"{name} {tag}", x, SRC)
        c = spec.check(row, x, f"{name} {tag}", sp)
        print(c.line(sp))
        out += [] if c.passed else [c.line(sp)]
    return out


def test_ff_post_layout(post):
    """Ports bound by name, then the ff post-layout figures against the spec."""
    path, nodes = post
    from shiver import resim as rs
    ports = rs.ports(path.read_text(), "rival_b")
    for p in ("VDD", "VSS", "CLK", "BIT"):
        assert p in ports
    # every ring node found, the slow ring's exposed as ports for .ic
    assert all(nodes[f"s{k}"] in ports and nodes[f"f{k}"] in ports for k in range(5))
    sp = spec.load()
    v = L.resim(spice.FAST, path, nodes)
    print(v)
    assert not _hold(spice.corner_name(spice.FAST), "post-layout", v, sp)


@pytest.mark.slow
def test_max_step(post):
    s = L.step_check(*post)
    assert abs(s["d_fast"]) < 0.01 and abs(s["d_slow"]) < 0.01, s


@pytest.mark.slow
@pytest.mark.parametrize("corner", [spice.TT, spice.FAST, spice.SLOW], ids=["tt", "ff", "ss"])
def test_pre_post(post, corner):
    sp = spec.load()
    name = spice.corner_name(corner)
    pre = L.resim(corner, None)
    po = L.resim(corner, *post)
    fails = _hold(name, "pre-layout", pre, sp) + _hold(name, "post-layout", po, sp)
    # the layout only adds capacitance: both rings slow down
    assert po["f_slow"] < pre["f_slow"] and po["f_fast"] < pre["f_fast"]
    assert not fails, fails


# --- entropy after layout: noisy benches on the extracted core (shiver.rival_b post mode)
# short form of `make rival_b-post`: fewer slow periods and tap periods
SHORT = dict(slow_periods=200, tap_periods=6)


def _entropy(corner, post):
    from shiver import rival_b as rb
    sp = spec.load()
    d = rb.post_corner(corner, post, **SHORT)
    b = rb.bits_row(d, n=1_000_000)
    h = min(d["hmin"], b["h_mcv"])
    lab = f"{spice.corner_name(corner)} post-layout"
    src = "tests/test_rival_b_postlayout.py (shiver.rival_b post_corner: noisy benches on the kpex netlist, short form)"
    figures.record("B", "min_entropy", lab, h, src)
    figures.record("B", "vn_bias", lab, b["vn_bias"], src)
    print(d["slow"]["kappa"], d["fast"]["delays"], d["hmin"], b)
    c = spec.check("min_entropy", h, lab, sp)
    print(c.line(sp))
    return d, b, c


def test_ss_post_layout_entropy(post):
    """Slowest corner (where the min_entropy row binds): model H_min from the
    post-layout slow-ring kappa and the post-layout tap delays, 10^6 generator
    bits, von Neumann bias."""
    d, b, c = _entropy(spice.SLOW, post)
    assert d["slow"]["kappa"] > 0 and len(d["fast"]["delays"]) == 10
    assert b["vn_bias"] <= spec.load()["vn_bias"]["limit"]
    assert c.passed, c.line(spec.load())
