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
    text = pex.read_text()
    assert pex_order.canonical(text) == text
    ext = bp.read(text)
    caps = sum(c for _, _, c in ext["caps"])
    print(f"{pex}: {len(ext['mos'])} MOS, {len(ext['cells'])} kit cells, {len(ext['caps'])} capacitors "
          f"({caps * 1e15:.1f} fF), {len(ext['ports'])} port nets")
    assert bp.check(pex, flat) == []
    fwd, pairs, left_s, left_e = bp.match(flat, ext)
    assert not left_s and not left_e
    assert len(pairs) == len({(f["kind"], f["name"]) for f in flat})    # no parallel devices in the schematic
    ring = [f"n{i}" for i in range(16)] + ["x0", "x8", "tap", "tapb", "RST", "ENd"]
    assert set(ring) <= set(fwd)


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
    """shiver.cores.c.block_race on the extracted block: the loop's six dfrbpq_1 found by their
    Q nets (Xe<i>), their slave latch by its wiring in kpex's own cell (anonymous \\$ nets),
    and every code's deck presets exactly that code (TRIM<i> bit i, s_4 the inverted MSB,
    the vote flop 0)."""
    from shiver.cores.c import block_race as br
    fl = br.flops(post[0])
    assert sorted(v[0] for v in fl.values()) == ["TRIM0", "TRIM1", "TRIM2", "TRIM3", "armed", "s_4"]
    assert all(re.fullmatch(r"xb\.xe\d+", p) for p in fl)
    for code in range(32):
        got = {}
        for ln in br.deck(post[0], True, code).splitlines():
            m = re.fullmatch(r"\.ic v\((xb\.xe\d+)\.(\S+)\)=(\S+) v\(\1\.(\S+)\)=(\S+) v\(\1\.(\S+)\)=(\S+)", ln)
            if m:
                assert (m.group(2), m.group(4), m.group(6)) == fl[m.group(1)][3]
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
    fwd = bp.match(flat, ext)[0]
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
