"""Rival C's plant after layout: the ring cut out of the extracted block (issue 30, item 1).

A race of the whole extracted block costs ~32 ms an accepted step on one core (~800
transistors, PSP model evaluation ~85 % of it: 987 s for tt code 15's 30531 steps), so the
plant (27 corners x several codes, 40 dice) is raced on its ring: the transistors of the
block's rc_ring sub-cell (the ring, its trim headers, the tap, the dummy tap, the launch
inverters) with their extracted wiring, as a ring-only `rc_core` the pre-layout plant's
bench (shiver.cores.c.benches.race_deck, core=) and noise sources read by net name.

`cut()` reads the post-layout netlist of the flattened block (block_post.post_netlist:
schematic net names, kit-cell nets rc_ring/Xtap/net1) and keeps every transistor whose
every terminal is on a net of rc_ring or a supply; a capacitor between a kept net and a
dropped one (the counter's and the loop's wires) goes to VSS, one between two dropped
nets is no element, and a resistor is kept only between two kept nodes; the capacitors
between one pair of nodes are summed into one (R + C mode splits a net's capacitance over its
sub-nodes: 15569 capacitors on 2861 node pairs), which ngspice integrates as one.  The loads the
cut leaves out (the counter's first flop on tapb, the loop's DIR input) and the coupling to
the counter's toggling wires are measured, not assumed: the cut's races against the whole
block's at the same corner and code (reports/rival_c_block_drift.csv, make
rival_c_block-drift) in reports/rival_c_post_plant.md.
"""
from __future__ import annotations

from pathlib import Path

from ... import netpair, paths
from . import block, block_post

SUPPLY = ("VDD", "VSS")
PORTS = ("EN", *(f"Q{i}" for i in range(8)), "OVF", *block.TRIM, "DIR", "VDD", "VSS")   # benches' rc_core line


def ring_nets(flat: list[dict] | None = None) -> set[str]:
    """The nets of rc_ring's elements, its kit cells' own nets included (block_post.cell_net)."""
    flat = block.flat() if flat is None else flat
    ring = block_post.expand([f for f in flat if f["sub"] == "rc_ring"])
    return {n for f in ring for n in f["nets"].values()}


STATIC = ("EN", *block.TRIM)     # gate nets that hold their level through a race (EN rises once, before it)


def r_nets(flat: list[dict] | None = None) -> set[str]:
    """The nets whose resistor networks the R + C post netlist keeps: rc_ring's nets that carry
    current during a race (the ring nodes, the headers' nodes, the taps, ENd and RST of the
    launch); the supplies and the static gate nets (STATIC: TRIM0..4, EN; 511 of the cut's 973
    nodes) each on one node, as is every net outside rc_ring."""
    return ring_nets(flat) - set(SUPPLY) - set(STATIC)


def _net(node: str) -> str:
    return node.split(block_post.SEP)[0]


def cut(post, out, flat: list[dict] | None = None) -> Path:
    """The ring cut of the post-layout netlist `post` as .subckt rc_core (PORTS; Q0..7 and
    OVF unconnected, as in the pre-layout ring-only form), written to `out`.  Fails when
    `post` is not an extraction of the flattened block (kit cells left as instances) or
    when a net of rc_ring has no transistor in it."""
    text = paths.need(post, "make rival_c_block-pex").read_text()
    subs = netpair.subckts(text)
    if block.NAME not in subs:
        raise paths.ShiverError(f"{post}: no .subckt {block.NAME}")
    ports, cards = subs[block.NAME]
    keep = ring_nets(flat)
    ok = lambda n: _net(n) in keep or _net(n) in SUPPLY
    body, seen, moved, caps = [], set(), [0, 0], {}
    for c in cards:
        t = c.split()
        nodes = [a for a in t[1:] if "=" not in a]
        if t[0][0] in "Xx":
            if len(nodes) != 5 or not netpair.MOS.match(nodes[-1]):
                raise paths.ShiverError(f"{post}: not an extraction of the flattened block (card {c[:60]})")
            if all(ok(n) for n in nodes[:4]):
                body.append(c)
                seen.update(_net(n) for n in nodes[:4])
        elif t[0][0] in "CcRr" and len(t) == 4:
            a, b = ok(t[1]), ok(t[2])
            ends = (t[1] if a else "VSS", t[2] if b else "VSS")
            if t[0][0] in "Rr" and a and b:
                body.append(c)
            elif t[0][0] in "Cc" and (a or b) and ends[0] != ends[1]:
                pair = tuple(sorted(ends))
                caps[pair] = caps.get(pair, 0.0) + block_post.value(t[3])
                moved[0] += not (a and b)
            else:
                moved[1] += 1
        else:
            raise paths.ShiverError(f"{post}: card not read: {c[:80]}")
    body += [f"Cm{k} {a} {b} {v:.9g}" for k, ((a, b), v) in enumerate(sorted(caps.items()))]
    lost = sorted(keep - seen - set(SUPPLY))
    if lost:
        raise paths.ShiverError(f"{post}: rc_ring net(s) with no transistor in the cut: {lost[:6]}")
    head = (f"* rival_c_block's ring cut from {Path(post).name} (shiver.cores.c.block_ring): the "
            f"transistors of rc_ring and their wiring; {moved[0]} capacitors to the counter's and the "
            f"loop's nets moved to VSS, {moved[1]} elements between those nets dropped; capacitors "
            f"between one pair of nodes summed into one")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"{head}\n.subckt rc_core {' '.join(PORTS)}\n" + "\n".join(body) + "\n.ends rc_core\n")
    return out
