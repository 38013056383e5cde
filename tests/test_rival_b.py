"""Rival B (delay-line sampling): netlist, short-form noisy benches against the
spec rows at tt and the two extreme corners, and the planted 4x-wide stage.

The bench tests run ngspice (two processes at a time) and hold the measured
figure against spec/spec.toml; they can fail.  Record lengths are the short
form (CI): 60 slow periods, 60 fast periods, 14 tap periods (of the unloaded ring, ~8 loaded) per corner.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from shiver import bitgen, figures, paths, spice, unmet
from shiver import rival_b as rb
from shiver import sp800_22 as st

CORE = rb.CORE
SHORT = dict(slow_periods=60, fast_periods=60, tap_periods=14)


def _subckts(text):
    return dict(re.findall(r"^\.subckt (\w+)(.*?)^\.ends", text, re.M | re.S))


def test_core_has_no_ideal_element():
    """Only kit devices, kit standard cells and own sub-cells in the core."""
    body = _subckts(CORE.read_text())
    assert set(body) == {"rival_b", "rb_fast", "rb_slow", "rb_cbuf", "rb_capture"}
    for name, text in body.items():
        for line in text.splitlines()[1:]:
            line = line.strip()
            if not line or line.startswith("*"):
                continue
            assert line[0] in "Xx", f"{name}: non-instance element {line!r}"
            cell = [w for w in line.split() if "=" not in w][-1]
            assert cell in body or cell.startswith(("sg13_lv_", "sg13g2_")), line


def test_schematic_netlists_to_committed_netlist(tmp_path):
    """The committed schematics, symbols and rival_b.spice are what
    blocks/rival_b/mksch.py draws and xschem netlists in batch.  The script runs
    on a copy in tmp_path: the committed netlist is read by the benches of the
    other xdist worker meanwhile, so it is never rewritten by a test."""
    assert shutil.which("xschem"), "no xschem: `make test` installs it"
    import shutil as sh
    src = paths.ROOT / "blocks" / "rival_b"
    sh.copy(src / "mksch.py", tmp_path / "mksch.py")
    subprocess.run([sys.executable, str(tmp_path / "mksch.py")], check=True, capture_output=True)
    strip = lambda s: [l for l in s.splitlines() if not l.startswith("**")]
    assert strip((tmp_path / "rival_b.spice").read_text()) == strip(CORE.read_text())
    for f in sorted(tmp_path.glob("*.s[cy][hm]")):
        assert f.read_text() == (src / f.name).read_text(), f.name


@pytest.fixture(scope="module")
def short():
    return {c: rb.run_corner(c, **SHORT) for c in spice.SHORT_CORNERS}


@pytest.mark.parametrize("corner", spice.SHORT_CORNERS, ids=spice.corner_name)
def test_bit_rate(short, corner):
    s, _ = short[corner]
    figures.hold("B", "bit_rate", spice.corner_name(corner), s.f, "tests/test_rival_b.py noisy slow ring")


@pytest.mark.parametrize("corner", spice.SHORT_CORNERS, ids=spice.corner_name)
def test_core_current(short, corner):
    s, f = short[corner]
    figures.hold("B", "core_current", spice.corner_name(corner), s.i_avg + f.i_avg,
                 "tests/test_rival_b.py slow+fast(+flops) supply")


def test_min_entropy_slowest_corner(short):
    s, f = short[spice.SLOW]
    figures.hold("B", "min_entropy", "slowest " + spice.corner_name(spice.SLOW), rb.hmin(s, f),
                 "model hmin_B, measured taps + noisy-transient kappa")


@pytest.mark.parametrize("corner", spice.SHORT_CORNERS, ids=spice.corner_name)
def test_vn_bias_with_measured_taps(short, corner):
    """10^6 bits from the behavioural generator with that corner's measured
    per-transition delays (rise/fall unequal) and noisy-transient jitter; the
    raw stream's bias is reported, the von Neumann output must hold the
    vn_bias row (tt and the two extreme corners)."""
    s, f = short[corner]
    name = spice.corner_name(corner)
    p = bitgen.RivalB(np.array(f.delays), s.f, float(np.sqrt((s.kappa ** 2 + f.kappa ** 2) / 2)),
                      0.0)
    x = bitgen.gen_b(p, 1_000_000, 7)
    b = st.bias(st.von_neumann(x))
    figures.hold("B", "vn_bias", name, b, f"bitgen 1e6 bits, measured taps; raw P(1) {x.mean():.4f}")


def test_fault_wide_slow_stage_fails_bit_rate():
    """Planted fault: stage 0 of the slow ring 4x wide -> bit-rate row fails at ss.
    Not caught today (listed in spec/unmet.toml): f_slow at ss goes from 1.56 to
    1.32 MHz, still >= 1 Mbit/s (reports/rival_b.md)."""
    s, _ = rb.run_corner(spice.SLOW, widen=4.0, only_slow=True, **SHORT)
    unmet.hold(figures.fault("B", "slow_stage_x4", "bit_rate", spice.corner_name(spice.SLOW), s.f,
                               "tests/test_rival_b.py noisy slow ring, stage 0 4x wide"))
