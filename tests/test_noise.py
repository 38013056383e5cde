"""Noise injection proof: trnoise sized from .noise reproduces the .noise
spectrum of a biased inverter within 1 dB (white and 1/f band), at TT and the
two extreme corners; a 2x amplitude error is caught.

Statistics: trnoise seeds are not reproducible, so each figure is a random
estimate.  The band ratios average >= 1500 Welch degrees of freedom (white
band: ~4000), sigma ~0.16 dB for the 1/f band, so the 1 dB limit is > 6 sigma
from a correct injection and a 2x fault (+6.0 dB) is > 30 sigma outside it.
"""
import pytest

from shiver import noise, spice


@pytest.fixture(scope="module")
def invs():
    return {inv.corner: inv for inv in noise.extract_many(list(spice.SHORT_CORNERS))}


def test_drain_noise_is_physical(invs):
    for inv in invs.values():
        for d in (inv.n, inv.p):
            # white part within the long-channel 4kT*gamma*gm bracket: gm < 2 Id/(n Vt) ~ 30 Id
            gm_max = 40 * inv.id
            t = inv.corner[2] + 273.15
            assert 0 < d.sw < 4 * noise.KT * t * 2 * gm_max
            assert 0.7 < d.af < 1.3 and 1e5 < d.fc < 1e9


@pytest.mark.parametrize("corner", spice.SHORT_CORNERS, ids=spice.corner_name)
def test_static_trnoise_matches_noise_within_1db(invs, corner):
    r = noise.static_test(invs[corner], tag="_t")
    print(spice.corner_name(corner), f"white {r.white_db:+.2f} dB, 1/f {r.flicker_db:+.2f} dB")
    assert noise.within(r, 1.0)


def test_fault_trnoise_amplitude_x2_fails(invs):
    r = noise.static_test(invs[spice.TT], scale=2.0, tag="_fault")
    assert not noise.within(r, 1.0)
    assert r.white_db > 5 and r.flicker_db > 5
