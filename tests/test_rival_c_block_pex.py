"""Rival C's whole block extracted (issue 28, item 4): kpex 2.5D of blocks/rival_c_block/layout.py
as drawn, in canonical card order (shiver.pex_order), read back against the block's schematic
by shiver.cores.c.block_post: all 23 ports on the extracted .SUBCKT line, every schematic
element (own MOS groups with fingers summed, kit cells) paired with one extracted element
at its drawn W and L, every schematic net found, capacitors present and positive.  The
post-layout netlist (schematic net names, kit-cell internal capacitance grounded) runs a
race whose counter counts one per lap, as the schematic's does.

Garbled inputs each fail the check, naming what is wrong: no capacitors, a port missing
from the .SUBCKT line, one finger 5 nm wide, a line it cannot read, two nets of one ring
device swapped, an empty netlist, a missing file; post_netlist refuses a netlist that
fails the check.  kpex runs once, in this module's fixture (one xdist worker)."""
import re

import pytest

from shiver import pex_order, paths
from shiver.cores.c import block, block_post as bp

OUT = paths.BUILD / "rival_c_block_layout" / "tests" / "pex"


def _layout():
    import importlib.util
    s = importlib.util.spec_from_file_location("rival_c_block_layout", paths.BLOCKS / "rival_c_block" / "layout.py")
    m = importlib.util.module_from_spec(s)
    s.loader.exec_module(m)
    return m


@pytest.fixture(scope="module")
def pex():
    return _layout().extracted(OUT, rerun=True)


@pytest.fixture(scope="module")
def flat():
    return block.flat()


@pytest.fixture(scope="module")
def post(pex, flat):
    return bp.post_netlist(pex, OUT / "rival_c_block_post.spice", flat)


def _garbled(tmp_path, text):
    p = tmp_path / "garbled.spice"
    p.write_text(text)
    return p


# ------------------------------------------------------------------ the product
def test_extraction_is_canonical_and_matches_the_schematic(pex, flat):
    """The flattened block extracted: no kit-cell instance left, every transistor of the
    schematic with its kit cells expanded (block_post.expand) paired, the kit cells' own
    nets among them (rc_loop/X_56_/net5)."""
    text = pex.read_text()
    assert pex_order.canonical(text) == text
    ext = bp.read(text)
    caps = sum(c for _, _, c in ext["caps"])
    print(f"{pex}: {len(ext['mos'])} MOS, {len(ext['cells'])} kit cells, {len(ext['caps'])} capacitors "
          f"({caps * 1e15:.1f} fF), {len(ext['ports'])} port nets")
    assert not ext["cells"] and ext["mos"]
    assert bp.check(pex, flat) == []
    sch = bp.expand(flat)
    fwd, pairs, left_s, left_e = bp.match(sch, ext)
    assert not left_s and not left_e
    assert len(pairs) == len(bp._elements([(f["nets"]["D"], f["nets"]["G"], f["nets"]["S"], f["nets"]["B"], f["kind"],
                                            f["w"], f["l"]) for f in sch], []))
    ring = [f"n{i}" for i in range(16)] + ["x0", "x8", "tap", "tapb", "RST", "ENd"]
    assert set(ring) <= set(fwd)
    cells = {n for f in sch for n in f["nets"].values() if n.count("/") == 2}
    assert cells and cells <= set(fwd)


def test_post_netlist_names_ports_and_ring(post):
    path, fwd = post
    text = path.read_text()
    head = re.search(rf"^\.SUBCKT {block.NAME} (.*)$", text, re.M).group(1).split()
    assert head == bp.sch_ports()
    top = text[:text.index(f".ENDS {block.NAME}")]
    assert "\\$" not in top
    for n in [f"n{i}" for i in range(16)]:
        assert re.search(rf"^C\S+ (\S+ )?{n} ", top, re.M), f"ring node {n} has no capacitor"


def test_post_layout_race_counts_every_lap(post):
    """The same race bench on the schematic and on the extraction (tt 1.2 V 27 C, code 16,
    12 ns): the counter's value before each lap steps by one on both; the extracted ring's
    lap is the longer (wiring only adds capacitance)."""
    pre = bp.laps(block.DIR / f"{block.NAME}.spice", post=False, work=OUT / "lap_pre")
    got = bp.laps(post[0], post=True, work=OUT / "lap_post")
    print(f"lap schematic {pre['lap'] * 1e12:.0f} ps ({pre['laps']} laps), extracted {got['lap'] * 1e12:.0f} ps "
          f"({got['laps']} laps); counts {pre['counts']} / {got['counts']}")
    for r in (pre, got):
        assert r["laps"] >= 4
        assert r["counts"] == list(range(r["counts"][0], r["counts"][0] + r["laps"]))
    assert got["lap"] > pre["lap"]


def test_race_deck_presets_each_code_on_the_post_netlist(post):
    """shiver.cores.c.block_race on the extracted block: the loop's six dfrbpq_1 (transistors
    in the flattened extraction) found as the schematic's, their slave latch on the nodes the
    pairing named (rc_loop/X_56_/net5, each on a transistor of the netlist), and every code's
    deck presets exactly that code (TRIM<i> bit i, s_4 the inverted MSB, the vote flop 0)."""
    from shiver.cores.c import block_race as br
    fl = br.flops(post[0])
    assert sorted(v[0] for v in fl.values()) == ["TRIM0", "TRIM1", "TRIM2", "TRIM3", "armed", "s_4"]
    assert all(re.fullmatch(r"xb\.rc_loop/X_\d+_", p) for p in fl)
    for code in range(32):
        got = {}
        for ln in br.deck(post[0], True, code).splitlines():
            m = re.fullmatch(r"\.ic v\((xb\.\S+)/(\w+)\)=(\S+) v\(\1/(\w+)\)=(\S+) v\(\1/(\w+)\)=(\S+)", ln)
            if m:
                assert tuple(f"{m.group(1)}/{m.group(k)}" for k in (2, 4, 6)) == fl[m.group(1)][3]
                assert float(m.group(3)) + float(m.group(5)) == pytest.approx(1.2) and m.group(5) == m.group(7)
                got[fl[m.group(1)][0]] = int(float(m.group(3)) > 0.6)
        want = {f"TRIM{b}": (code >> b) & 1 for b in range(4)} | {"s_4": 1 - (code >> 4), "armed": 0}
        assert got == want, code


def test_committed_drift_runs_were_made_on_this_extraction(post):
    """reports/rival_c_block_drift.csv (make rival_c_block-drift, too long for CI): its post rows
    name the content of the post-layout netlist this extraction writes (kpex's canonical order
    makes it the same file on every run), so the committed drift(code) is of this layout."""
    from shiver.cores.c import block_drift as bd
    shas = {r["netlist_sha1"] for r in bd.rows() if r["view"] == "post"}
    assert shas == {bd.sha1(post[0])}


def test_ground_dangling_keeps_each_net_total():
    body = ("Xe0 a b VDD VSS sg13g2_inv_1\nC1 a k2 1f\nC2 k2 k3 2f\nC3 b a 0.5f\n"
            "C4 k3 VSS 3f\nC5 VDD k2 4f\n")
    out, (nm, cm, nd, cd) = bp.ground_dangling(body)
    assert (nm, nd) == (2, 2) and cm == pytest.approx(5e-15) and cd == pytest.approx(5e-15)
    assert "C1 a VSS 1f" in out and "C5 VDD VSS 4f" in out and "C3 b a 0.5f" in out
    assert "k2" not in out and "k3" not in out


# ------------------------------------------------------------------ garbled inputs
def test_no_capacitors_fails(pex, flat, tmp_path):
    text = re.sub(r"(?m)^C\S+ .*\n", "", pex.read_text())
    assert "no capacitors extracted" in bp.check(_garbled(tmp_path, text), flat)


def test_port_missing_fails(pex, flat, tmp_path):
    text = re.sub(r"(\.SUBCKT rival_c_block .*?) LOCK ", r"\1 ", pex.read_text(), count=1, flags=re.S)
    bad = bp.check(_garbled(tmp_path, text), flat)
    assert "port LOCK missing from the extracted .SUBCKT line" in bad


def test_finger_5nm_wide_fails_naming_it(pex, flat, tmp_path):
    text = pex.read_text().replace(" w=9.3e-07 l=1.3e-07", " w=9.35e-07 l=1.3e-07", 1)
    assert text != pex.read_text()
    bad = bp.check(_garbled(tmp_path, text), flat)
    assert len(bad) == 1 and "W 2800 nm extracted, 2795 nm drawn" in bad[0], bad


def test_unreadable_line_fails(pex, flat, tmp_path):
    text = pex.read_text().replace(f".ENDS {block.NAME}", f"Q1 a b c npn\n.ENDS {block.NAME}", 1)
    assert any(b.startswith("line not read: Q1 a b c npn") for b in bp.check(_garbled(tmp_path, text), flat))


def test_ring_nets_swapped_fail(pex, flat, tmp_path):
    """Drain and gate of one ring NMOS exchanged: the pairing leaves elements unpaired."""
    ext = bp.read(pex.read_text())
    fwd = bp.match(bp.expand(flat), ext)[0]
    n5, n6 = re.escape(fwd["n5"]), re.escape(fwd["n6"])
    pat = rf"(?m)^(X\S+) {n6} {n5} VSS VSS sg13_lv_nmos"
    text, k = re.subn(pat, lambda m: f"{m.group(1)} {fwd['n5']} {fwd['n6']} VSS VSS sg13_lv_nmos", pex.read_text())
    assert k == 1
    bad = bp.check(_garbled(tmp_path, text), flat)
    assert any("not found in the extraction" in b or "not in the schematic" in b for b in bad), bad


def test_empty_and_missing_netlists_fail(flat, tmp_path):
    with pytest.raises(paths.ShiverError, match="no .SUBCKT rival_c_block"):
        bp.check(_garbled(tmp_path, ""), flat)
    with pytest.raises(paths.ShiverError, match="missing"):
        bp.check(tmp_path / "none.spice", flat)


def test_post_netlist_refuses_a_failing_extraction(pex, flat, tmp_path):
    text = re.sub(r"(?m)^C\S+ .*\n", "", pex.read_text())
    with pytest.raises(paths.ShiverError, match="no capacitors extracted"):
        bp.post_netlist(_garbled(tmp_path, text), tmp_path / "post.spice", flat)
    assert not (tmp_path / "post.spice").exists()


def test_schematic_ports_garbled_fail(tmp_path):
    p = _garbled(tmp_path, ".subckt rival_c_block EN SMP VDD VSS\n.ends\n")
    with pytest.raises(paths.ShiverError, match="does not hold the block's ports"):
        bp.sch_ports(p)


# ------------------------------------------------------------------ the ring cut (issue 30)
def _mos(text):
    return [ln.split() for ln in text.splitlines() if ln[:1] in "Xx"]


def test_ring_cut_keeps_rc_ring_and_grounds_the_rest(post, flat, tmp_path):
    """shiver.cores.c.block_ring.cut of this extraction: its transistors are rc_ring's (W summed
    per kind and L as the schematic's rc_ring with its kit cells expanded), no node of the
    counter or the loop is left, and every kept net keeps its extracted total capacitance
    (a capacitor to a dropped net now goes to VSS)."""
    from shiver import netpair
    from shiver.cores.c import block_ring
    cut = block_ring.cut(post[0], tmp_path / "cut.spice", flat)
    text = cut.read_text()
    ring = block_ring.ring_nets(flat)
    w = {}
    for t in _mos(text):
        assert set(t[1:5]) <= ring, t
        kv = dict(a.split("=", 1) for a in t[6:])
        k = (t[5][8], round(netpair.number(kv["l"]) * 1e9))
        w[k] = w.get(k, 0) + round(netpair.number(kv["w"]) * 1e9)
    want = {}
    for f in bp.expand([f for f in flat if f["sub"] == "rc_ring"]):
        want[(f["kind"], f["l"])] = want.get((f["kind"], f["l"]), 0) + f["w"]
    assert w == want
    tot = lambda txt, n: sum(netpair.number(t[3]) for t in (ln.split() for ln in txt.splitlines())
                             if t and t[0][0] in "Cc" and n in t[1:3])
    for n in ("n0", "n7", "tap", "tapb", "TRIM0", "ENd"):
        assert tot(text, n) == pytest.approx(tot(post[0].read_text(), n), rel=1e-9), n
    cards = "\n".join(ln for ln in text.splitlines() if ln[:1] in "XxCcRr")       # not the .subckt line's ports
    assert not re.search(r"\b(Q0|OVF|lw04|rc_loop/\S+|rc_counter/\S+)\b", cards)


def test_ring_cut_refuses_a_hierarchical_or_incomplete_netlist(post, flat, tmp_path):
    from shiver.cores.c import block_ring
    text = post[0].read_text()
    p = _garbled(tmp_path, text.replace(f".ENDS {block.NAME}", f"Xk1 tapb Q0 VDD VSS sg13g2_inv_1\n.ENDS {block.NAME}", 1))
    with pytest.raises(paths.ShiverError, match="not an extraction of the flattened block"):
        block_ring.cut(p, tmp_path / "cut.spice", flat)
    cut, k = re.subn(r"(?m)^X\S+ [^\n]*\bn5\b[^\n]*sg13_lv_[np]mos.*\n", "", text)
    assert k >= 2
    with pytest.raises(paths.ShiverError, match="rc_ring net\\(s\\) with no transistor in the cut: \\['n5'\\]"):
        block_ring.cut(_garbled(tmp_path, cut), tmp_path / "cut.spice", flat)


def test_committed_plant_rows_are_of_this_layout_and_the_cut_regenerates(post, tmp_path):
    """reports/rival_c_post_plant.csv (make rival_c-post-plant, the R + C extraction, too long
    for CI) names the C-only post netlist of its layout: this extraction's.  The cut of this
    extraction is the one reports/rival_c_post_plant_cc.csv was raced on, and its tt race at
    code 0 (9 laps) comes out again: count equal, drift within 0.01 ps/lap, lap within 0.1 ps."""
    from shiver import spice
    from shiver.cores.c import block_ring, post_plant as pp, trim
    assert pp.shas(pp.CSV)[1] == pp.sha1(post[0])
    cut = block_ring.cut(post[0], OUT / "rival_c_post_ring_cc.spice")
    assert pp.shas(pp.CC_CSV) == (pp.sha1(cut), pp.sha1(post[0]))
    want = next(r for r in pp.read(pp.CC_CSV) if (r["corner"], r["die"], r["code"]) == (spice.corner_name(spice.TT), "nominal", "0"))
    got = trim.race_row(spice.TT, 0, None, netlist=cut, run="test_post_plant_cc", options=pp.OPTIONS)
    print(f"cut tt code 0: count {got['count']} / {want['count']}, drift {got['drift_ps']} / {want['drift_ps']}")
    assert got["count"] == int(want["count"]) and got["mode"] == want["mode"]
    assert got["drift_ps"] == pytest.approx(float(want["drift_ps"]), abs=0.01)
    assert got["lap_ps"] == pytest.approx(float(want["lap_ps"]), abs=0.1)


# ------------------------------------------------------------------ two extractors (issue 29)
def _recheck(pex, tmp_path, md=None):
    from shiver.flows import extraction
    return extraction.recheck("rival_c_block", OUT / "rival_c_block.gds", pex, _layout().lvs_netlist(OUT),
                              tmp_path / "magic", **({"path": md} if md else {}))


def test_two_extractors_table_is_the_committed_one(pex, tmp_path):
    """Magic on the GDS of this run's kpex extraction; the table of reports/extraction_nets.md
    (every net's total C from kpex and from Magic) comes out again, net for net."""
    assert _recheck(pex, tmp_path) == []


@pytest.mark.parametrize("net,col,delta", [("Xring/n0", 0, 0.002), ("Xring/n0", 0, -0.002),
                                           ("TRIM0", 1, 0.002), ("TRIM0", 1, -0.002)])
def test_a_committed_total_off_by_more_than_its_rounding_is_caught(pex, tmp_path, net, col, delta):
    from shiver.flows import extraction
    text = extraction.NETS_MD.read_text()
    sec = text.index("### rival_c_block")
    m = re.compile(rf"^\| {re.escape(net)} \| ([\d.]+) \| ([\d.]+) \|", re.M).search(text, sec)
    v = float(m.group(col + 1)) + delta
    md = tmp_path / "nets.md"
    md.write_text(text[:m.start(col + 1)] + f"{v:.3f}" + text[m.end(col + 1):])
    bad = _recheck(pex, tmp_path, md)
    assert len(bad) == 1 and bad[0].startswith(f"{net}: {('kpex', 'magic')[col]}"), bad


def test_a_committed_table_missing_a_net_or_a_section_is_caught(pex, tmp_path):
    from shiver.flows import extraction
    text = extraction.NETS_MD.read_text()
    md = tmp_path / "nets.md"
    md.write_text(re.sub(r"^\| Xring/n0 \|.*\n", "", text, count=1, flags=re.M))
    assert _recheck(pex, tmp_path, md) == ["Xring/n0: paired now, not in the committed table"]
    md.write_text(text.replace("### rival_c_block", "### other"))
    with pytest.raises(paths.ShiverError, match="no table of rival_c_block"):
        _recheck(pex, tmp_path, md)


def test_kpex_names_and_resistance(pex):
    """Issue 29: no net of the block's extraction carries the name of a kit cell's internal
    net (a miss, listed: kpex numbers ENd \\$13, as sg13g2_dfrbp_1 names its Q_N gate node).;
    and the extraction carries R as well as C (pex_gates.record_r: a miss, listed: kpex 2.5D runs
    in CC mode for every core's post-layout figures)."""
    import pex_gates
    pex_gates.record_r("C", pex, block.NAME)
    pex_gates.record_clashes("C", pex, block.NAME)
