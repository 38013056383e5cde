"""Issue 29 item 3: an extracted netlist that is empty or garbled fails the post-layout
gates of every core (shiver.signoff.pex_problems, held by A's and B's post_netlist and,
with its own pairing, by C's block_post.check), on small netlists written here."""
import runpy

import pytest

from shiver import paths, signoff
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
    assert signoff.pex_problems(GOOD, "top") == []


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
    bad = signoff.pex_problems(GOOD.replace(*damage), "top")
    assert any(b.startswith(want) for b in bad), bad


def test_an_empty_netlist_is_a_problem():
    assert signoff.pex_problems("", "top")
    assert "no device" in signoff.pex_problems(".SUBCKT top A\nC1 A 0 1f\n.ENDS top\n", "top")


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
