from shiver import spec


def test_every_brief_row_present():
    s = spec.load()
    for row in ("supply", "core_current", "bit_rate", "min_entropy", "vn_bias", "area", "mc_spread"):
        assert row in s and s[row]["brief"]


def test_check_can_fail():
    assert spec.check("core_current", 79e-6).passed
    assert not spec.check("core_current", 81e-6).passed
    assert not spec.check("bit_rate", 0.9e6).passed
    assert not spec.check("supply", 1.0).passed
