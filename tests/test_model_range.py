"""Every device we draw lies inside the range the kit states for its lv MOS
model (cornerMOSlv.lib header: L 0.13-10 um, W 0.15-10 um): outside it the
model's noise, mismatch and speed are extrapolations (issue 15 item 6).  The
kit's own stdcells are not ours and are not checked.  One gate per core
('<rival> model_range netlist pre'); a device just past each end must fail."""
import pytest

from shiver import figures, paths, spice, unmet

CORES = {"A": "rival_a/rival_a.spice", "B": "rival_b/rival_b.spice", "C": "rival_c/rival_c.spice"}


def test_kit_states_the_range():
    r = spice.model_range()
    assert r["L"] == (0.13, 10.0) and r["W"] == (0.15, 10.0), r


@pytest.mark.parametrize("rival", CORES)
def test_core_devices_inside_model_range(rival):
    text = (paths.BLOCKS / CORES[rival]).read_text()
    n = sum(" sg13_lv_" in ln for ln in text.splitlines() if ln[:1] in "xX")
    bad = spice.out_of_range(text)
    r = spice.model_range()
    ls = sorted({b.split("l=")[1] for b in bad})
    rec = figures.record(rival, "model_range", "netlist", len(bad), f"blocks/{CORES[rival]}",
                         scope="netlist pre", passed=not bad,
                         limit=f"every own device inside the model's range L {r['L'][0]:g}-{r['L'][1]:g} um, "
                               f"W {r['W'][0]:g}-{r['W'][1]:g} um",
                         measured=f"{len(bad)} of {n} devices outside" + (f" (l = {', '.join(ls)})" if bad else ""))
    print(rec["key"], rec["measured"])
    unmet.hold(rec)


@pytest.mark.parametrize("w,l,ok", [(0.15, 10.0, True), (10.0, 0.13, True), (0.15, 10.01, False),
                                    (0.15, 0.129, False), (0.149, 1.0, False), (10.01, 1.0, False)])
def test_gate_just_past_each_end(w, l, ok):
    line = f"XM1 d g s b sg13_lv_nmos w={w}u l={l}u ng=1"
    assert (spice.out_of_range(line) == []) == ok


def test_width_is_per_finger():
    assert spice.out_of_range("XM1 d g s b sg13_lv_pmos w=12u l=1u ng=2") == []
    assert spice.out_of_range("XM1 d g s b sg13_lv_pmos w=12u l=1u ng=1") != []
