"""shiver.magic_pex, the second extractor (issue 29), on the ring cell (about a second of
Magic per run): its netlist parses in kpex's style, keeps every port, W/L equal the
schematic's, capacitors positive with zero-valued ones dropped; the readers' patterns
read it; every way the run can go wrong raises (a missing GDS, a wrong top cell, no
`magic`, planted script faults tests/faults/magic_ext_*.patch on copies of the Tcl
template, an empty or truncated output, a card it cannot read, a wrong kit)."""
import os
import re
import subprocess
import sys

import pytest

from shiver import faultpatch, magic_pex, paths, signoff


@pytest.fixture(scope="module")
def ring(tmp_path_factory):
    d = tmp_path_factory.mktemp("magic_ring")
    b = signoff.build("ring", out=d / "cell")
    net = magic_pex.extract(b["gds"], "ring", d / "magic")
    return b, net


def _sch_devices(lvs_netlist):
    """[(model, w m, l m)] of the xschem LVS netlist's M cards (m= copies)."""
    out = []
    for m in re.finditer(r"^M\S+ \S+ \S+ \S+ \S+ (sg13_lv_[np]mos) (.*)$", lvs_netlist.read_text(), re.M):
        kv = dict(a.split("=", 1) for a in m.group(2).split())
        out += [(m.group(1), round(float(magic_pex.spice_number(kv["w"])), 12),
                 round(float(magic_pex.spice_number(kv["l"])), 12))] * int(kv.get("m", 1))
    return sorted(out)


def test_ring_netlist_parses_in_kpex_style(ring):
    b, net = ring
    text = net.read_text()
    s = magic_pex.summary(net)
    assert s["devices"] == 12 and s["resistors"] == 0
    assert sorted(s["ports"]) == ["en", "out", "vdd", "vss"]
    assert re.search(r"^\.SUBCKT ring en out vdd vss$", text, re.M)   # Magic's order, as drawn
    assert re.search(r"^\.ENDS ring$", text, re.M)
    cards = [ln for ln in text.splitlines() if ln and not ln.startswith(("*", "."))]
    mos = [c for c in cards if c.startswith("X")]
    # every MOS card as kpex writes it: w l as ad ps pd, metres, no other parameter
    pat = re.compile(r"^X\$\d+ (\S+ ){4}sg13_lv_[np]mos w=\S+ l=\S+ as=\S+ ad=\S+ ps=\S+ pd=\S+$")
    assert all(pat.match(c) for c in mos), mos
    # rival A's reader pattern reads every device
    a_re = r"^X\S+ (\S+) (\S+) (\S+) (\S+) (sg13_lv_\w+) w=(\S+) l=(\S+)"
    assert len(re.findall(a_re, text, re.M)) == 12
    assert all(re.fullmatch(r"[A-Za-z0-9_]+", n) for c in cards for n in c.split()[1:3])


def test_ring_wl_equal_the_schematic(ring):
    b, net = ring
    got = sorted((c.split()[5], round(float(c.split()[6][2:]), 12), round(float(c.split()[7][2:]), 12))
                 for c in net.read_text().splitlines() if c.startswith("X"))
    assert got == _sch_devices(b["lvs"])
    assert len(got) == 12


def test_ring_capacitors_positive_and_zeros_dropped(ring):
    b, net = ring
    caps = [c.split() for c in net.read_text().splitlines() if c.startswith("C")]
    assert len(caps) > 10
    assert all(float(magic_pex.spice_number(c[3])) > 0 for c in caps)
    raw = net.with_name("ring_magic.raw.spice").read_text()
    raw_caps = [c.split() for c in raw.splitlines() if c.startswith("C")]
    zeros = [c for c in raw_caps if float(magic_pex.spice_number(c[3])) == 0]
    assert len(caps) == len(raw_caps) - len(zeros)
    nc = magic_pex.net_caps(net)
    assert set(nc) == {"en", "out", "vdd", "vss", "a_125_428_h", "a_125_96_h", "a_524_96_h",
                       "a_728_96_h", "a_932_96_h"}
    assert sum(nc.values()) == pytest.approx(2 * magic_pex.summary(net)["total_F"], rel=1e-12)


def test_zero_valued_and_floating_remarks_dropped_names_made_safe():
    raw = (".subckt top_flat A B\nX0 A g#1 B B sg13_lv_nmos ad=0 pd=0 as=0.1p ps=1u w=0.15u l=0.13u\n"
           "C0 A B 0\nC1 A g#1 1.5f $ **FLOATING\nC2 x/y.z B 2f **FLOATING\n.ends\n")
    text = magic_pex.convert(raw, "top")
    assert ".SUBCKT top A B" in text and ".ENDS top" in text
    assert "X$1 A g_h1 B B sg13_lv_nmos w=1.5e-07 l=1.3e-07 as=1e-13 ad=0 ps=1e-06 pd=0" in text
    caps = sorted(ln for ln in text.splitlines() if ln.startswith("C"))
    assert caps == ["C1 A g_h1 1.5f", "C2 B x__y__z 2f"]


@pytest.mark.parametrize("bad, why", [
    ("", "no .subckt"),
    (".subckt t_flat A\nX0 A A A A sg13_lv_nmos w=1u l=1u\n", "one .ends"),
    (".subckt t_flat A\nC0 A B 1f\n.ends\n.ends\n", "one .ends"),
    (".subckt t_flat A\nX0 A A A A sg13_lv_nmos w=1u\n.ends\n", "card not read"),
    (".subckt t_flat A\nX0 A A A A sg13_lv_nmos w=1u l=1u m=2\n.ends\n", "card not read"),
    (".subckt t_flat A\nD0 A VSS dio\n.ends\n", "card not read"),
    (".subckt t_flat A\nC0 A B 1q\n.ends\n", "card not read"),
    (".subckt t_flat A\nC0 A B -1f\n.ends\n", "card not read"),
    (".subckt t_flat A#\nC0 A# B 1f\n.ends\n", "port"),
    (".subckt t_flat A\nC0 a.b a/b 1f\n.ends\n", "share one ngspice name"),
])
def test_unreadable_output_raises(bad, why):
    with pytest.raises(magic_pex.MagicError, match=why):
        magic_pex.convert(bad, "t")


def test_truncated_real_output_raises(ring):
    raw = ring[1].with_name("ring_magic.raw.spice").read_text().splitlines()
    for cut in (len(raw) // 2, len(raw) - 1):
        with pytest.raises(magic_pex.MagicError, match="truncated"):
            magic_pex.convert("\n".join(raw[:cut]), "ring")


def test_net_caps_counts_both_ends_on_unequal_values(tmp_path):
    # kpex-style names; each capacitor's value differs, so a sum over one end only differs
    p = tmp_path / "n.spice"
    p.write_text(".SUBCKT t a \\$12 VSS\nX$1 a \\$12 VSS VSS sg13_lv_nmos w=1e-06 l=1e-06\n"
                 "Cext_1 a \\$12 1f\nCext_2 \\$12 VSS 2.5f\nC3 VSS a 4e-15\n.ENDS t\n")
    got = magic_pex.net_caps(p)
    assert got == pytest.approx({"a": 5e-15, "\\$12": 3.5e-15, "VSS": 6.5e-15}, rel=1e-12)
    assert magic_pex.summary(p)["total_F"] == pytest.approx(7.5e-15, rel=1e-12)


def test_wl_sums_expand_kit_cell_subckts(tmp_path):
    p = tmp_path / "k.spice"
    p.write_text(".SUBCKT top A VSS\nX$1 A A VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07\nX$2 A VSS cell\n"
                 "X$3 VSS A cell\n.ENDS top\n.SUBCKT cell P Q\n"
                 "X$1 P Q Q Q sg13_lv_nmos w=2e-07 l=1.3e-07\nX$2 P Q Q Q sg13_lv_pmos w=3e-07 l=1e-05\n.ENDS cell\n")
    got = magic_pex.wl_sums(p)
    assert got == pytest.approx({("sg13_lv_nmos", 1.3e-07): 1.4e-06, ("sg13_lv_pmos", 1e-05): 6e-07})


def test_missing_gds_raises(tmp_path):
    with pytest.raises(paths.ShiverError, match="missing"):
        magic_pex.extract(tmp_path / "none.gds", "ring", tmp_path / "run")


def test_wrong_top_cell_raises(ring, tmp_path):
    with pytest.raises(magic_pex.MagicError, match="no cell nosuchcell"):
        magic_pex.extract(ring[0]["gds"], "nosuchcell", tmp_path / "run")
    assert not (tmp_path / "run" / "nosuchcell_magic.spice").exists()


def test_missing_magic_raises(ring, tmp_path, monkeypatch):
    monkeypatch.setattr(magic_pex, "MAGIC", "magic-not-installed")
    with pytest.raises(magic_pex.MagicError, match="not on PATH"):
        magic_pex.extract(ring[0]["gds"], "ring", tmp_path / "run")


def test_missing_magic_on_the_command_line_exits_2(ring, tmp_path):
    env = {**os.environ, "PATH": "", "PDK": "ihp-sg13g2", "PYTHONPATH": str(paths.ROOT)}
    p = subprocess.run([sys.executable, "-m", "shiver.magic_pex", str(ring[0]["gds"]), "ring", str(tmp_path)],
                       env=env, capture_output=True, text=True, cwd=paths.ROOT)
    assert p.returncode == 2 and "not on PATH" in p.stderr and p.stdout == ""


@pytest.mark.parametrize("fault, why", [("typo", "isn't a valid extract option"), ("exit", "exit 3"),
                                        ("empty", "no .subckt"), ("truncated", "truncated")])
def test_planted_script_faults_raise(ring, tmp_path, fault, why):
    copy, = faultpatch.copy_patched(faultpatch.FAULTS / f"magic_ext_{fault}.patch", [magic_pex.SCRIPT],
                                    tmp_path / "copy")
    with pytest.raises(magic_pex.MagicError, match=why) as e:
        magic_pex.extract(ring[0]["gds"], "ring", tmp_path / "run", script=copy)
    assert "magic.log" in str(e.value)


def test_wrong_kit_refused(ring, tmp_path):
    with pytest.raises(paths.ShiverError, match="nokit"):
        magic_pex.extract(ring[0]["gds"], "ring", tmp_path / "run", kit="nokit")
    env = {**os.environ, "PDK": "nokit", "PYTHONPATH": str(paths.ROOT)}
    p = subprocess.run([sys.executable, "-m", "shiver.magic_pex", str(ring[0]["gds"]), "ring", str(tmp_path)],
                       env=env, capture_output=True, text=True, cwd=paths.ROOT)
    assert p.returncode == 2 and "nokit" in p.stderr and not list(tmp_path.glob("*.spice"))


def test_command_line_prints_the_counts(ring, tmp_path):
    env = {**os.environ, "PDK": "ihp-sg13g2", "PYTHONPATH": str(paths.ROOT)}
    p = subprocess.run([sys.executable, "-m", "shiver.magic_pex", str(ring[0]["gds"]), "ring", str(tmp_path)],
                       env=env, capture_output=True, text=True, cwd=paths.ROOT)
    assert p.returncode == 0, p.stderr
    assert re.search(r"devices 12  capacitors \d+  resistors 0  total C [\d.]+ fF", p.stdout)
    assert "ports (4): en out vdd vss" in p.stdout
