"""Rival C's block from the second extractor (Magic, shiver.magic_pex), written as the
subckt the post-layout benches read: the same ports, in the xschem netlist's order, and
the same node names as the kpex post netlist (block_post.post_netlist) for every net of
the block, so one bench (block_post.laps, block_race) runs on either extraction.

Magic flattens the kit cells to their transistors, so the pairing with the schematic is
transistor by transistor (shiver.netpair: the block's LVS netlist with the kit's stdcell
SPICE expanded, against Magic's MOS list).  A block net keeps its local name (n0, TRIM0,
lw04: the names block.flat() gives, unique across the three sub-cells); a net inside a
kit cell keeps Magic's name.  Values and devices are Magic's, unchanged.
"""
from __future__ import annotations

import re
from pathlib import Path

from ... import netpair, paths, pex_compare
from . import block, block_post


def names(lvs_text: str, magic_text: str, top: str) -> tuple[dict, list[str]]:
    """({Magic net: block net name} for every paired net outside the kit cells, problems)."""
    sch = netpair.flatten(lvs_text, block.NAME, pex_compare.kit_lib())
    mg = netpair.flatten(magic_text, top)
    fwd, bad = netpair.net_map(sch, mg)
    bad += [f"Magic card not read: {c[:80]}" for c in mg["bad"]]
    bad += ["no capacitors in Magic's netlist"] * (not mg["caps"])
    out = {}
    for s, m in fwd.items():
        if s in sch["cell_nets"]:
            continue
        local = s.split("/")[-1]
        if out.get(m, local) != local or local in {v for k, v in out.items() if k != m}:
            bad.append(f"two nets under one name {local}: {s}")
        out[m] = local
    return out, bad


def post_netlist(magic, lvs, out) -> Path:
    """Magic's netlist of the block (shiver.magic_pex.extract of the block's GDS) with the
    block's net names and its ports in the xschem order; refuses any pairing problem."""
    text = paths.need(magic, "python -m shiver.magic_pex <block gds> rival_c_block <dir>").read_text()
    m = re.search(r"^\.SUBCKT (\S+)(.*?)^\.ENDS", text, re.M | re.S | re.I)
    if not m:
        raise paths.ShiverError(f"{magic}: no .SUBCKT ... .ENDS")
    top = m.group(1)
    ren, bad = names(paths.need(lvs, "the block's lvs_netlist()").read_text(), text, top)
    if bad:
        raise paths.ShiverError(f"{magic}: {len(bad)} problems, first: {bad[0]}")
    cards = block_post._cards(m.group(2))
    body = "\n".join(" ".join([t[0]] + [ren.get(x, x) for x in t[1:]]) for c in cards[1:] for t in [c.split()])
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {block.NAME} after layout (Magic, shiver.magic_pex), nets named by "
                   f"shiver.cores.c.block_magic\n.SUBCKT {block.NAME} {' '.join(block_post.sch_ports())}\n"
                   f"{body}\n.ENDS {block.NAME}\n")
    return out
