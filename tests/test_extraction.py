"""Issue 29 item 3: an extracted netlist that is empty or garbled fails the post-layout
gates of every core (shiver.pex_check.problems, held by A's and B's post_netlist and,
with its own pairing, by C's block_post.check), on small netlists written here."""
import runpy
from pathlib import Path

import pytest

from shiver import paths, pex_check, signoff
from shiver.cores.c import block_post

GOOD = """* a small extraction in kpex's style
.SUBCKT top A Y VDD VSS
X$1 Y A VSS VSS sg13_lv_nmos w=1.5e-07 l=3e-07 as=1e-13 ad=1e-13 ps=1.3e-06 pd=1.3e-06
X$2 Y A VDD VDD sg13_lv_pmos w=4.5e-07 l=3e-07
X$3 Y Q VDD VSS kcell
C1 Y VSS 1.2f
C2 A Y 0.3f
R1 Y Y.$1.Metal1 12.5
.ENDS top
.SUBCKT kcell A Y VDD VSS
X$1 Y A VSS VSS sg13_lv_nmos w=7.4e-07 l=1.3e-07
.ENDS kcell
"""


def test_a_sound_netlist_has_no_problem():
    assert pex_check.problems(GOOD, "top") == []


@pytest.mark.parametrize("damage,want", [
    (("C1 Y VSS 1.2f\nC2 A Y 0.3f\n", ""), "no capacitors extracted"),
    (("R1 Y Y.$1.Metal1 12.5", "R1 Y Y.$1.Metal1"), "card not read: R1"),
    (("C2 A Y 0.3f", "C2 A Y"), "card not read: C2"),
    (("C2 A Y 0.3f", "C2 A Y -0.3f"), "capacitor A Y -3e-16 F not positive"),
    (("R1 Y Y.$1.Metal1 12.5", "R1 Y Y.$1.Metal1 0"), "resistor Y Y.$1.Metal1 0 ohm not positive"),
    (("X$1 Y A VSS VSS sg13_lv_nmos w=1.5e-07", "X$1 Y A VSS VSS sg13_lv_nmos w=zz"), "card not read: X$1"),
    (("X$3 Y Q VDD VSS kcell", "X$3 Y Q VDD VSS nocell"), "card not read: X$3"),
    ((".SUBCKT top A Y VDD VSS", ".SUBCKT other A Y VDD VSS"), "no .subckt top in the netlist"),
])
def test_each_damage_is_a_problem(damage, want):
    bad = pex_check.problems(GOOD.replace(*damage), "top")
    assert any(b.startswith(want) for b in bad), bad


def test_an_empty_netlist_is_a_problem():
    assert pex_check.problems("", "top")
    assert "no device" in pex_check.problems(".SUBCKT top A\nC1 A 0 1f\n.ENDS top\n", "top")


def _layout(core):
    return runpy.run_path(str(paths.BLOCKS / core / "layout.py"))


@pytest.mark.parametrize("core", ["rival_a", "rival_b"])
def test_post_netlist_refuses_a_netlist_without_capacitors_or_with_a_bad_resistor(core, tmp_path):
    """A's and B's post_netlist (the netlists their post-layout benches read) refuse the
    damage before anything else reads the netlist; a missing file names its make target."""
    post = _layout(core)["post_netlist"]
    good = GOOD.replace("top", core)
    for text, want in ((good.replace("C1 Y VSS 1.2f\nC2 A Y 0.3f\n", ""), "no capacitors extracted"),
                       (good.replace("R1 Y Y.$1.Metal1 12.5", "R1 Y Y.$1.Metal1"), "card not read: R1")):
        f = tmp_path / "pex.spice"
        f.write_text(text)
        with pytest.raises(paths.ShiverError, match=want.replace("$", r"\$")):
            post(f, tmp_path / "out.spice" if core == "rival_b" else tmp_path)
    with pytest.raises(paths.ShiverError, match=f"make {core}-pex"):
        post(tmp_path / "missing.spice", tmp_path / "out.spice" if core == "rival_b" else tmp_path)


def test_c_block_reads_resistors_and_refuses_a_bad_one():
    """C's block reader takes kpex's RC form (resistor cards, sub-nodes joined into nets)
    and lists a resistor card without its value as a line it cannot read."""
    text = GOOD.replace("top", block_post.block.NAME)
    ext = block_post.read(text)
    assert ext["res"] == [("Y", "Y.$1.Metal1", 12.5)] and ext["net"]["Y.$1.Metal1"] == "Y"
    bad = block_post.read(text.replace("R1 Y Y.$1.Metal1 12.5", "R1 Y Y.$1.Metal1"))
    assert bad["bad"] == ["R1 Y Y.$1.Metal1"]


# ------------------------------------------------ the extraction settings against the spec
import functools  # noqa: E402
import re  # noqa: E402
import subprocess  # noqa: E402

from shiver import magic_pex, pex_compare, spec  # noqa: E402

COND = spec.conditions()


def settings_problems(cond, cmd, tcl, mk, kpex_version, magic_version, tol, kit) -> list[str]:
    """Each way the extraction as run differs from the spec's extraction conditions."""
    t, m, args = cond["extraction_tool"], cond["extraction_second"], [str(a) for a in cond["extraction_args"]]
    bad = []
    rest = [a for a in args if a not in ("--" + t["engine"], "--mode", t["mode"])]   # those two: below
    it = iter(cmd)
    if not all(a in it for a in rest):
        bad.append(f"kpex command {cmd} lacks the spec's arguments {rest} in order")
    if cmd[cmd.index("--mode") + 1:][:1] != [t["mode"]] if "--mode" in cmd else True:
        bad.append(f"kpex mode is not the spec's {t['mode']}")
    if ("--" + t["engine"]) not in cmd:
        bad.append(f"kpex engine --{t['engine']} missing")
    if cmd[cmd.index("--threads") + 1:][:1] != [str(t["threads"])] if "--threads" in cmd else True:
        bad.append(f"kpex threads not {t['threads']}")
    if [x for x in cmd if "thresh" in x]:
        bad.append("a C/R threshold on the kpex 2.5D command (the spec has none)")
    if not re.search(rf"^KPEX_VERSION\s*:=\s*{re.escape(t['version'])}\s*$", mk, re.M):
        bad.append(f"mk/signoff.mk does not install klayout-pex {t['version']}")
    if kpex_version.split()[-1:] != [t["version"]]:
        bad.append(f"installed kpex says {kpex_version!r}, spec {t['version']}")
    for what, key in (("cthresh", "cthresh_fF"), ("rthresh", "rthresh_ohm")):
        if not re.search(rf"^ext2spice {what} {m[key]:g}\s*$", tcl, re.M):
            bad.append(f"magic_ext.tcl: ext2spice {what} is not the spec's {m[key]:g}")
    if not re.search(rf"\b{re.escape(m['version'])}\.\d+", magic_version):
        bad.append(f"magic says {magic_version!r}, spec {m['version']}")
    if tol != m["tolerance"]:
        bad.append(f"pex_compare tolerance {tol}, spec {m['tolerance']}")
    if kit != m["tech"]:
        bad.append(f"Magic's kit {kit}, spec {m['tech']}")
    return bad


def _as_run(monkeypatch, tmp_path):
    import pex_gates
    kv, mv = _versions()
    return dict(cmd=pex_gates.kpex_command(monkeypatch, tmp_path), tcl=magic_pex.SCRIPT.read_text(), mk=(paths.ROOT / "mk" / "signoff.mk").read_text(),
                kpex_version=kv, magic_version=mv, tol=pex_compare.TOL, kit=magic_pex.KIT)


@functools.lru_cache(maxsize=1)
def _versions() -> tuple[str, str]:
    """What the installed kpex and magic say of their versions (a tool that does not answer fails)."""
    kv = subprocess.run([str(signoff.KPEX), "--version"], capture_output=True, text=True)
    mv = subprocess.run(["magic", "--version"], capture_output=True, text=True)
    assert kv.returncode == 0 and mv.returncode == 0, (kv.stderr, mv.stderr)
    return kv.stdout.strip(), mv.stdout.strip()


def test_extraction_settings_are_the_spec(monkeypatch, tmp_path):
    run = _as_run(monkeypatch, tmp_path)
    assert settings_problems(COND, **run) == [], run


@pytest.mark.parametrize("field,change", [
    ("cmd", lambda c: [("nokit" if x == "ihp_sg13g2" else x) for x in c]),
    ("cmd", lambda c: [x for x in c if x != "--2.5D"]),
    ("cmd", lambda c: [("RC" if x == "CC" else x) for x in c]),
    ("cmd", lambda c: [("2" if i and c[i - 1] == "--threads" else x) for i, x in enumerate(c)]),
    ("cmd", lambda c: c + ["--magic-cthresh", "0.01"]),
    ("mk", lambda t: t.replace("KPEX_VERSION  := 0.6.12", "KPEX_VERSION  := 0.6.13")),
    ("kpex_version", lambda v: "kpex 0.6.13"),
    ("tcl", lambda t: t.replace("ext2spice cthresh 0", "ext2spice cthresh 0.01")),
    ("tcl", lambda t: t.replace("ext2spice rthresh 0", "ext2spice rthresh 10")),
    ("magic_version", lambda v: "8.2.101"),
    ("tol", lambda t: 0.3),
    ("kit", lambda k: "nokit"),
])
def test_one_setting_off_the_spec_is_caught(monkeypatch, tmp_path, field, change):
    run = _as_run(monkeypatch, tmp_path)
    run[field] = change(run[field])
    assert len(settings_problems(COND, **run)) == 1, (field, settings_problems(COND, **run))


# ------------------------------------------------ C's block in kpex's RC form (block_post)
def _rc_ext():
    ext = dict(ports=["a$1", "VSS"], cells=[], caps=[("a.$2.Metal1", "VSS", 1e-15), ("a.$8.Metal1", "VSS", 2e-15),
                                                  ("a.$9.Metal2", "VSS", 3e-15)],
               mos=[("a", "g", "VSS", "VSS", "n", 150, 300), ("a.P0.pSD", "g", "VSS", "VSS", "n", 150, 300)],
               res=[("a", "a.$1.Metal1", 17.0), ("a.$1.Metal1", "a.$2.Metal1", 0.2), ("a$1", "a.$2.Metal1", 1.0),
                    ("a.$7.Metal1", "a.$8.Metal1", 0.5)])       # $7-$8: an island with no terminal
    ext["net"], ext["short"] = block_post.nets_of(ext)
    return ext


def test_rc_nets_islands_and_off_network_nodes_join_their_net():
    ext = _rc_ext()
    assert {ext["net"][n] for n in ("a", "a$1", "a.$1.Metal1", "a.$2.Metal1", "a.$7.Metal1", "a.P0.pSD",
                                     "a.$9.Metal2")} == {"a"}
    assert ext["short"] == {"a.$7.Metal1", "a.$8.Metal1", "a.P0.pSD", "a.$9.Metal2"}


def test_rc_node_names_put_the_pin_node_first_and_joined_nodes_on_it():
    ren = block_post.node_names(_rc_ext(), {"a": "n0"})
    assert ren["a$1"] == "n0"                                  # the port's pin node is the main node
    assert {ren[n] for n in ("a.$7.Metal1", "a.$8.Metal1", "a.P0.pSD", "a.$9.Metal2")} == {"n0"}
    others = {ren[n] for n in ("a", "a.$1.Metal1", "a.$2.Metal1")}
    assert len(others) == 3 and all(x.startswith("n0" + block_post.SEP) for x in others)


def test_ground_dangling_drops_resistors_of_internal_nets_and_self_loops():
    body = ("Xe0 n0 g VSS VSS sg13_lv_nmos w=1.5e-07 l=3e-07\nR1 n0 n0__r0 17\nR2 n0 n0 0.5\n"
            "R3 k2 k2__r0 3\nC1 n0__r0 k2 1f\nC2 k2 k2__r0 2f\nC3 n0 n0 1f\n")
    out, (mv, fmv, dr, fdr) = block_post.ground_dangling(body)
    assert out.splitlines() == ["Xe0 n0 g VSS VSS sg13_lv_nmos w=1.5e-07 l=3e-07", "R1 n0 n0__r0 17",
                                "C1 n0__r0 VSS 1f"]
    assert (mv, dr) == (1, 1) and fmv == pytest.approx(1e-15) and fdr == pytest.approx(2e-15)


# ------------------------------------------------ kpex's net names against the kit cells' own
CLASH = """.SUBCKT top A Y VDD VSS
X$1 \\$13 A VSS VSS sg13_lv_nmos w=1.5e-07 l=3e-07
X$2 Y \\$13 \\$7 VDD VSS kcell
C1 \\$13 VSS 1f
.ENDS top
.SUBCKT kcell Q D CLK VDD VSS
X$1 \\$13 D VSS VSS sg13_lv_nmos w=4.2e-07 l=1.3e-07
X$2 Q \\$13 VSS VSS sg13_lv_nmos w=7.4e-07 l=1.3e-07
.ENDS kcell
"""


def test_a_top_net_named_as_a_cells_internal_net_is_a_clash():
    assert pex_check.clashes(CLASH, "top") == ["\\$13"]
    assert pex_check.clashes(CLASH.replace("\\$13 A VSS", "\\$14 A VSS").replace("Y \\$13 \\$7", "Y \\$14 \\$7"),
                               "top") == []
    # a cell's pin name is no internal net: D, Q on the top level do not clash
    assert pex_check.clashes(CLASH.replace("Y \\$13 \\$7", "Q D \\$7").replace("X$1 \\$13 A", "X$1 D A"), "top") == []



def test_the_resim_record_resumes_and_a_garbled_table_is_refused(tmp_path):
    """shiver.flows.extraction: a figure on record is not run again (done() reads the csv the
    runs append to); a report without the core's table, or with a table of no row, is refused."""
    from shiver.flows import extraction
    csv = tmp_path / "resim.csv"
    assert extraction.done(csv) == set()
    row = dict(core="rival_b", figure="mean tap delay", corner="mos_tt_1.20V_27C", extraction="magic",
               value="221.30", unit="ps", steps=33922)
    extraction.append(row, csv)
    extraction.append(dict(row, extraction="kpex", value="182.32"), csv)
    assert extraction.done(csv) == {("rival_b", "mean tap delay", "mos_tt_1.20V_27C", x) for x in ("magic", "kpex")}
    md = tmp_path / "nets.md"
    md.write_text("### rival_b\n\n| net | kpex fF | magic fF | magic/kpex | off by > 25% |\n|---|---|---|---|---|\n"
                  "| f1 | 2.313 | 3.737 | 1.616 | yes |\n| VSS | 60.885 | 69.665 | 1.144 |  |\n")
    assert extraction.committed("rival_b", md) == {"f1": (2.313, 3.737), "VSS": (60.885, 69.665)}
    with pytest.raises(paths.ShiverError, match="no table of rival_a"):
        extraction.committed("rival_a", md)
    md.write_text("### rival_b\n\nno rows here\n")
    with pytest.raises(paths.ShiverError, match="has no row"):
        extraction.committed("rival_b", md)
