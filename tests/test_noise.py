"""Noise injection proof (issue 15): the trnoise sources sized from .noise in
the ring's band reproduce the .noise spectrum of the biased inverter within
1 dB, for every inverter geometry that sizes a core's noise (A fast/slow, B
fast/slow, C's ring, the demo ring) at tt and the two extreme corners, in the
band that makes that ring's jitter (noise.band_for_stage of its committed
stage delay); the 1/f band on the demo ring and A's slow ring.  Faults that
must fail: the old GHz sizing on the long devices, and a 2x amplitude.

Statistics: trnoise seeds are not reproducible (issue 16), so each figure is a
random estimate: the mean over the band's ~90 Welch bins of the ratio .tran /
.noise, 9 half-overlapped segments (5 in CI; sigma ~0.15 dB), 1/f band 40
segments: 1 dB is > 6 sigma from a correct injection; the GHz sizing of a long
device (+6.2-6.4 dB measured) and a 2x fault (+6.0 dB) are far outside it.
Cost: 18 white runs of 30k .tran steps, 4 runs of 55k + 94k, 2 fault runs of
30k and one of 55k + 94k.
"""
import numpy as np
import pytest

from shiver import noise, spice

GEOS = {g.name: (g, ts) for g, ts in noise.core_geometries()}
CASES = [(name, c) for name in GEOS for c in spice.SHORT_CORNERS]
LONG = [name for name, (g, _) in GEOS.items() if g.l > 1e-6]
SEGS = 5          # Welch segments of the white runs in CI (the report: 10)


def _id(case):
    return f"{case[0].replace(' ', '_')}-{spice.corner_name(case[1])}"


@pytest.fixture(scope="module")
def invs():
    out = {}
    for name, c in CASES:
        g, ts = GEOS[name]
        out[name, c] = noise.extract(c, t_stage=ts[c], **g.sizes())
    return out


def test_every_core_geometry_is_covered():
    from shiver import rival_a, rival_b, rival_c
    a = rival_a.SIZES
    want = {(a.f_wn, a.f_wp, a.f_l), (a.s_wn, a.s_wp, a.s_l), rival_b.FAST_DEV, rival_b.SLOW_DEV,
            (0.15, 0.30, rival_c.DESIGN.l / 1000)}
    have = {tuple(round(x * 1e6, 6) for x in (g.wn, g.wp, g.l)) for g, _ in GEOS.values()}
    assert want <= have, want - have
    assert len(LONG) == 2           # A's and B's slow rings


def test_drain_noise_is_physical(invs):
    for inv in invs.values():
        for d in (inv.n, inv.p):
            # white part within the long-channel 4kT*gamma*gm bracket: gm < 2 Id/(n Vt) ~ 30 Id
            gm_max = 40 * inv.id
            t = inv.corner[2] + 273.15
            assert 0 < d.sw < 4 * noise.KT * t * 2 * gm_max
            assert 0.7 < d.af < 1.3 and 1e3 < d.fc < 1e9


@pytest.mark.parametrize("name", list(GEOS))
def test_white_level_is_a_plateau_in_band(invs, name):
    """Inside its band the white PSD is flat (max/min < 1.2) at every corner,
    and on a long device the GHz band reads > 2x the in-band level."""
    g, _ = GEOS[name]
    for c in spice.SHORT_CORNERS:
        inv = invs[name, c]
        res = spice.run(noise.inv_noise_deck(c, **g.sizes()), noise._run_name(c, g.sizes()))
        f, wn, wp = noise.white_spectrum(res)
        m = (f >= inv.band[0] * 0.999) & (f <= inv.band[1] * 1.001)
        for w in (wn[m], wp[m]):
            assert w.max() / w.min() < 1.2, (name, c, w.max() / w.min())
        ghz = noise._parse(c, res, noise.GHZ_BAND)
        ratio = min(ghz.n.sw / inv.n.sw, ghz.p.sw / inv.p.sw)
        print(name, spice.corner_name(c), f"GHz/in-band {ratio:.2f}")
        assert (ratio > 2) == (g.l > 1e-6), ratio


@pytest.mark.parametrize("case", CASES, ids=_id)
def test_static_white_band_within_1db(invs, case):
    name, c = case
    inv = invs[case]
    db, steps = noise.static_white(inv, GEOS[name][0].sizes(), tag="_t", segs=SEGS)
    print(name, spice.corner_name(c), f"band {inv.band[0]:.3g}-{inv.band[1]:.3g} Hz: {db:+.2f} dB, {steps} steps")
    assert abs(db) <= 1.0


@pytest.mark.parametrize("case", [("demo ring", c) for c in spice.SHORT_CORNERS] + [("A slow", spice.TT)], ids=_id)
def test_static_flicker_band_within_1db(invs, case):
    name, c = case
    r = noise.static_test(invs[case], GEOS[name][0].sizes(), tag="_t")
    print(name, spice.corner_name(c), f"white {r.white_db:+.2f} dB, 1/f {r.flicker_db:+.2f} dB "
          f"({r.flicker_band[0]:.3g}-{r.flicker_band[1]:.3g} Hz), {r.steps} steps")
    assert noise.within(r, 1.0)


@pytest.mark.parametrize("name", LONG)
def test_fault_ghz_sizing_of_long_device_fails(invs, name):
    """Just past the limit: the old 0.3-3 GHz white level on a long device,
    compared in its ring's band, must read > 1 dB high."""
    g, ts = GEOS[name]
    c = spice.SLOW
    good = invs[name, c]
    res = spice.run(noise.inv_noise_deck(c, **g.sizes()), noise._run_name(c, g.sizes()))
    bad = noise._parse(c, res, noise.GHZ_BAND)
    db, _ = noise.static_white(bad, g.sizes(), band=good.band, tag="_ghz", segs=SEGS)
    print(name, f"GHz sizing in band {good.band[0]:.3g}-{good.band[1]:.3g} Hz: {db:+.2f} dB")
    assert db > 1.0


def test_fault_trnoise_amplitude_x2_fails(invs):
    inv = invs["demo ring", spice.TT]
    r = noise.static_test(inv, GEOS["demo ring"][0].sizes(), scale=2.0, tag="_fault")
    assert not noise.within(r, 1.0)
    assert r.white_db > 5 and r.flicker_db > 5


def test_band_for_stage():
    lo, hi = noise.band_for_stage(53e-12)
    assert abs(hi - 3.0e9) / 3e9 < 0.01 and abs(hi / lo - 10) < 1e-9
    assert np.isclose(noise.band_for_stage(67e-9)[1], 1 / (2 * np.pi * 67e-9))
