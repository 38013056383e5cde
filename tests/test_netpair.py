"""shiver.netpair (two netlists of one circuit paired net for net) and shiver.pex_compare
(two extractions compared net by net), on small netlists written here: no tool runs."""
import pytest

from shiver import netpair, pex_compare
from shiver.paths import ShiverError

LIB = """.subckt kinv Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
"""
# a stage with a fixed header (vo) and a series PMOS: drain n3 and source vo of MP are both
# unknown when MP is first looked at from its gate n2
SCH = """.subckt top IN OUT VDD VSS
MN1 n2 IN VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
MP1 n2 IN VDD VDD sg13_lv_pmos w=0.45u l=0.3u ng=1 m=1
MP MP3 n3 n2 vo VDD sg13_lv_pmos w=0.45u l=0.3u
MH vo VSS VDD VDD sg13_lv_pmos w=0.87u l=0.13u m=1
MN3 n3 n2 VSS VSS sg13_lv_nmos w=0.15u l=0.3u
Xo OUT n3 VDD VSS kinv
.ends
""".replace("MP MP3", "MP3")
# the same circuit as an extractor writes it: other names, cards in another order, the
# series PMOS with drain and source swapped, the header in two fingers, the kit cell flat
EXT = """.subckt ext VSS VDD IN OUT
X$1 e_vo e_n2 e_n3 VDD sg13_lv_pmos w=4.5e-07 l=3e-07
X$2 VDD VSS e_vo VDD sg13_lv_pmos w=4.35e-07 l=1.3e-07
X$3 e_vo VSS VDD VDD sg13_lv_pmos w=4.35e-07 l=1.3e-07
X$4 e_n3 e_n2 VSS VSS sg13_lv_nmos w=1.5e-07 l=3e-07
X$5 e_n2 IN VSS VSS sg13_lv_nmos w=1.5e-07 l=3e-07
X$6 VDD IN e_n2 VDD sg13_lv_pmos w=4.5e-07 l=3e-07
X$7 OUT e_n3 VSS VSS sg13_lv_nmos w=7.4e-07 l=1.3e-07
X$8 OUT e_n3 VDD VDD sg13_lv_pmos w=1.12e-06 l=1.3e-07
C1 e_n3 VSS 1f
C2 e_vo VSS 2f
C3 e_n3 e_vo 0.5f
C4 e_n2 e_n2 0.1f
.ends
"""


def test_flatten_expands_library_cells_and_reads_units():
    f = netpair.flatten(SCH, "top", LIB)
    assert not f["bad"] and f["ports"] == ["IN", "OUT", "VDD", "VSS"]
    assert ("OUT", "n3", "VSS", "VSS", "n", 740, 130) in f["mos"]
    assert ("vo", "VSS", "VDD", "VDD", "p", 870, 130) in f["mos"]
    assert f["cell_nets"] == set()              # kinv has no internal net
    e = netpair.flatten(EXT, "ext")
    assert len(e["mos"]) == 8 and len(e["caps"]) == 4 and e["caps"][0][2] == pytest.approx(1e-15)


def test_a_bodiless_cell_takes_the_library_body_pins_by_name():
    text = ".subckt kinv A VSS Y VDD\n.ends\n.subckt t a b VDD VSS\nX1 a VSS b VDD kinv\n.ends\n"
    f = netpair.flatten(text, "t", LIB)
    assert ("b", "a", "VSS", "VSS", "n", 740, 130) in f["mos"], f["mos"]


def test_a_card_not_read_is_reported_and_a_missing_top_raises():
    f = netpair.flatten(SCH.replace("w=0.87u", "w=zz"), "top", LIB)
    assert len(f["bad"]) == 1 and f["bad"][0].startswith("MH ")
    with pytest.raises(ShiverError):
        netpair.flatten(SCH, "nosuch", LIB)


def test_pairing_waits_while_drain_and_source_are_both_unknown():
    """MP3's drain n3 and source vo are both unknown when its gate n2 is; pairing it then
    would pick one orientation at random (the extraction writes it the other way round).
    n3 must come out as e_n3 (from MN3) and vo as e_vo (from the header)."""
    fwd, bad = netpair.net_map(netpair.flatten(SCH, "top", LIB), netpair.flatten(EXT, "ext"))
    assert not bad, bad
    assert (fwd["n3"], fwd["vo"], fwd["n2"]) == ("e_n3", "e_vo", "e_n2")


def test_a_device_off_size_or_off_net_is_left_unpaired():
    for damage in (("w=1.5e-07 l=3e-07\nX$5", "w=1.6e-07 l=3e-07\nX$5"),      # MN3 10 nm wider
                   ("X$7 OUT e_n3", "X$7 OUT e_n2")):                          # output stage on n2
        fwd, bad = netpair.net_map(netpair.flatten(SCH, "top", LIB), netpair.flatten(EXT.replace(*damage), "ext"))
        assert any("not paired" in b for b in bad), damage


def test_a_port_missing_is_a_problem():
    _, bad = netpair.net_map(netpair.flatten(SCH, "top", LIB),
                             netpair.flatten(EXT.replace("VSS VDD IN OUT", "VSS VDD IN"), "ext"))
    assert "port OUT missing from the extraction" in bad


def test_totals_count_each_capacitor_on_both_ends_once():
    t = pex_compare.totals(netpair.flatten(EXT, "ext"))
    assert t["e_n3"] == pytest.approx(1.5e-15) and t["e_vo"] == pytest.approx(2.5e-15)
    assert t["VSS"] == pytest.approx(3e-15) and t["e_n2"] == pytest.approx(0.1e-15)


@pytest.mark.parametrize("scale,off", [(1.2501, True), (1.2499, False), (0.7499, True), (0.7501, False)])
def test_a_net_is_off_just_past_25_percent_either_way(scale, off):
    other = EXT.replace("C1 e_n3 VSS 1f", f"C1 e_n3 VSS {scale * 1.5 - 0.5:.6f}f")   # n3: 1.5 fF * scale
    rows, bad = pex_compare.table(SCH, "top", {"a": (EXT, "ext"), "b": (other, "ext")}, LIB)
    assert not bad, bad
    r = {x["net"]: x for x in rows}
    assert r["n3"]["ratio"] == pytest.approx(scale, rel=1e-5) and r["n3"]["off"] is off
    assert not r["vo"]["off"] and r["vo"]["ratio"] == pytest.approx(1.0)


def test_the_ratio_is_second_over_first_in_both_orders():
    other = EXT.replace("C2 e_vo VSS 2f", "C2 e_vo VSS 4.5f")              # vo: 2.5 -> 5 fF
    for names, want in ((("a", "b"), 2.0), (("b", "a"), 0.5)):
        texts = {"a": (EXT, "ext"), "b": (other, "ext")}
        rows, _ = pex_compare.table(SCH, "top", {k: texts[k] for k in names}, LIB)
        r = {x["net"]: x for x in rows}["vo"]
        assert r["ratio"] == pytest.approx(want)
        assert (r["a"], r["b"]) == (pytest.approx(2.5), pytest.approx(5.0))


def test_an_extraction_without_capacitors_or_with_a_garbled_card_is_a_problem():
    nocap = "\n".join(ln for ln in EXT.splitlines() if not ln.startswith("C")) + "\n"
    _, bad = pex_compare.table(SCH, "top", {"a": (EXT, "ext"), "b": (nocap, "ext")}, LIB)
    assert "b: no capacitors" in bad
    _, bad = pex_compare.table(SCH, "top", {"a": (EXT, "ext"), "b": (EXT.replace("C3 e_n3 e_vo 0.5f", "C3 e_n3 e_vo"), "ext")}, LIB)
    assert any(b.startswith("b: card not read: C3") for b in bad), bad
    with pytest.raises(ShiverError):
        pex_compare.table(SCH, "top", {"a": (EXT, "ext")}, LIB)
