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


def test_supply_is_an_operating_range_that_must_cover_the_brief():
    """The supply row holds the ends of the range a core works over: a core whose
    lowest all-corner working supply is 1.20 V fails it (a plain in-range check
    passed it), and one working from 1.08 to 1.32 V passes."""
    assert not spec.check("supply", 1.20, "lowest VDD working at all its corners").passed
    assert not spec.check("supply", 1.20, "highest VDD working at all its corners").passed
    assert spec.check("supply", 1.08, "lowest VDD working at all its corners").passed
    assert spec.check("supply", 1.32, "highest VDD working at all its corners").passed
    assert spec.check("supply", 1.20, "mos_tt_1.20V_27C").passed      # one operating point
