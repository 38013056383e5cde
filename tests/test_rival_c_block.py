"""Rival C as one block (issue 28, blocks/rival_c_block): the committed schematic and
netlist are what shiver.cores.c.block writes and xschem netlists now; the block holds the
trimmed core's devices (blocks/rival_c_trim) and the loop's cells (blocks/rival_c_tune)
exactly, device for device, net for net, size for size; a top whose wires join two
sub-cell pins to the wrong nets is refused; a missing netlist fails."""
import re
import shutil

import pytest

from shiver import paths
from shiver.cores.c import block, tune

TRIM = paths.BLOCKS / "rival_c_trim" / "rival_c_trim.spice"


def _leaves(text: str, sub: str, net=lambda n: n) -> dict:
    """{instance: (kind, {pin: net}, w, l)} of one flat subckt of ours."""
    body = re.search(rf"^\.subckt {sub} .*?^\.ends", text, re.M | re.S | re.I).group(0)
    pins = tune.kit_pins()
    out = {}
    for line in body.splitlines():
        t = line.split()
        if not t or t[0][0] != "X":
            continue
        kv = dict(a.split("=") for a in t if "=" in a)
        nodes = [a for a in t[1:] if "=" not in a]
        model = nodes.pop()
        if model.startswith("sg13_lv_"):
            out[t[0]] = (model[8], dict(zip("DGSB", map(net, nodes))),
                         round(float(kv["w"].rstrip("u")) * 1000), round(float(kv["l"].rstrip("u")) * 1000))
        else:
            out[t[0]] = (model, dict(zip(pins[model], map(net, nodes))), None, None)
    return out


def _flat_map(rows) -> dict:
    return {d["name"]: (d["kind"], d["nets"], d.get("w"), d.get("l")) for d in rows}


def test_committed_views_are_written_now(tmp_path):
    """Every committed schematic, symbol and the netlist equal a fresh write + xschem run."""
    files = block.write(tmp_path)
    for f, t in files.items():
        assert (block.DIR / f).read_text() == t, f
    net = block.netlist(tmp_path)
    strip = lambda s: re.sub(r"^\*\* sch_path:.*$|^\*\* sym_path:.*$", "", s, flags=re.M)
    assert strip(net.read_text()) == strip((block.DIR / f"{block.NAME}.spice").read_text())
    assert sorted(p.name for p in block.DIR.glob("*.s[cy][hm]")) == sorted(files)


def test_block_holds_the_trimmed_core_and_the_loop():
    """Flattened, the block's leaves are rival_c_trim's devices and cells plus the loop's
    cells: same names, kinds, nets and sizes, nothing more, nothing less."""
    want = _leaves(TRIM.read_text(), "rival_c_trim")
    alias = dict(re.findall(r"^R\S* (\S+) (\S+) 1m$", tune.SPICE.read_text(), re.M))
    loop = _leaves(tune.SPICE.read_text(), "rival_c_tune", lambda n: block._loop_net(alias.get(n, n)))
    assert not set(want) & set(loop)
    want.update(loop)
    got = _flat_map(block.flat())
    assert sorted(got) == sorted(want)
    diff = {k: (got[k], want[k]) for k in want if got[k] != want[k]}
    assert not diff, list(diff.items())[:3]
    kinds = [v[0] for v in got.values()]
    assert kinds.count("sg13g2_dfrbp_1") == 9 and kinds.count("p") == 36 and kinds.count("n") == 20


def test_a_wrongly_wired_top_is_refused(tmp_path):
    """Planted: the wired top with the stubs of TRIM1 and TRIM2 at the ring swapped (a
    wire to the wrong net); netlist() must refuse it, naming the pins."""
    block.write(tmp_path)
    sch = tmp_path / f"{block.NAME}.sch"
    pins = block.sym_pins((tmp_path / "rc_ring.sym").read_text())
    y1, y2 = pins["TRIM1"][1], pins["TRIM2"][1]
    text = sch.read_text()
    a = re.search(rf"^N -100\.0 {y1} (\S+) {y1} \{{lab=TRIM1\}}$", text, re.M)
    b = re.search(rf"^N -100\.0 {y2} (\S+) {y2} \{{lab=TRIM2\}}$", text, re.M)
    assert a and b
    text = text.replace(a.group(0), f"N -100.0 {y1} {b.group(1)} {y1} {{lab=TRIM1}}@@")
    text = text.replace(b.group(0), f"N -100.0 {y2} {a.group(1)} {y2} {{lab=TRIM2}}")
    text = text.replace("@@", "")
    # each stub now ends on the other net's down wire: move the down wires' tops to match
    text = text.replace(f"N {a.group(1)} {y1} {a.group(1)} ", f"N {a.group(1)} {y2} {a.group(1)} ")
    text = text.replace(f"N {b.group(1)} {y2} {b.group(1)} ", f"N {b.group(1)} {y1} {b.group(1)} ")
    sch.write_text(text)
    with pytest.raises(RuntimeError, match="wired wrong"):
        block.netlist(tmp_path)


def test_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(paths.ShiverError):
        block.flat(tmp_path / "none.spice")
    bad = tmp_path / "bad.spice"
    shutil.copy(block.DIR / f"{block.NAME}.spice", bad)
    bad.write_text(bad.read_text().replace("sg13g2_dfrbp_1", "sg13g2_nosuch_1", 1))
    with pytest.raises(ValueError, match="unknown model"):
        block.flat(bad)
