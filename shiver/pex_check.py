"""What a post-layout bench refuses in an extracted netlist (`problems`: garbled, empty, no
capacitor, a value not positive), and the nets kpex names as a kit cell's internal net
(`clashes`), which take on capacitance that is not theirs.  Held by A's and B's
post_netlist and by each core's post-layout tests (tests/pex_gates.py)."""
from __future__ import annotations

from . import netpair, paths


def problems(text: str, top: str) -> list[str]:
    """What makes an extracted netlist unfit for the post-layout benches ([] = none): no
    .SUBCKT `top`, a card that does not read (a capacitor or resistor line without its
    value, an unknown element), no device, no capacitor, a capacitor or resistor not
    positive.  Every post-layout netlist of the cores is held to it before a bench reads it."""
    try:
        f = netpair.flatten(text, top)
    except paths.ShiverError as e:
        return [str(e)]
    bad = [f"card not read: {c[:80]}" for c in f["bad"]]
    bad += ["no device"] * (not f["mos"] and not any(c.split()[0][0] in "Xx" for c in f["bad"]))
    bad += ["no capacitors extracted"] * (not f["caps"])
    bad += [f"capacitor {a} {b} {c:g} F not positive" for a, b, c in f["caps"] if not c > 0]
    bad += [f"resistor {a} {b} {r:g} ohm not positive" for a, b, r in f["res"] if not r > 0]
    return bad


def clashes(text: str, top: str) -> list[str]:
    """The nets of subckt `top` (on a device or instance) whose name is also an internal net
    of another subckt of the same netlist.  kpex 0.6.12 writes a kit cell's internal net's
    capacitance at the top level under the cell's own name (\\$13 of sg13g2_dfrbp_1), so a
    top-level net kpex happens to number \\$13 takes on that capacitance of every instance
    (C's ENd: 14.85 fF extracted, 1.41 fF estimated from the drawn geometry, reports/extraction_hand.md)."""
    subs = netpair.subckts(text)
    if top not in subs:
        return []
    inner = set()
    for k, (ports, cards) in subs.items():
        if k != top:
            inner |= {n for c in cards for n in c.split()[1:] if "=" not in n} - set(ports)
    used = {n for c in subs[top][1] if c[0] in "Xx" for n in c.split()[1:-1] if "=" not in n}
    return sorted(n for n in used & inner if not netpair.MOS.match(n))
