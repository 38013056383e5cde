"""Two extractions of one layout compared net by net: the total capacitance each puts on
every net of the schematic (ground and coupling, each capacitor counted on both its
ends), the nets paired with the schematic's by shiver.netpair, so kpex's \\$12 and
Magic's a_123_n45# meet as the schematic's n3.

`table()` gives one row per schematic net that is not inside a kit cell: its total in
each extraction (fF), their ratio, and whether they differ by more than `TOL` (the
specification's extraction_second tolerance, 25 %); `markdown()` writes it for a sign-off report.
"""
from __future__ import annotations

import os
from pathlib import Path

from . import netpair, paths, spec

# a net whose totals differ by more than this fraction is looked into (the spec's 25 %)
TOL = float(spec.conditions()["extraction_second"]["tolerance"])
SUPPLY = ("VDD", "VSS")


def kit_lib() -> str:
    """The kit's stdcell SPICE (sg13g2), whose cells both sides expand."""
    return paths.need(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" /
                      "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice", "the ihp-sg13g2 kit").read_text()


def totals(flat: dict) -> dict:
    """{net: F} of a flattened netlist (netpair.flatten): each capacitor on both its ends."""
    out = {}
    for a, b, c in flat["caps"]:
        for n in {a, b}:
            out[n] = out.get(n, 0.0) + c
    return out


def table(sch_text: str, top: str, ext: dict, lib: str | None = None) -> tuple[list[dict], list[str]]:
    """ext: {extractor name: (netlist text, its top subckt)}, two of them.  Returns rows
    {net, supply, <name>: fF, <name>_net: its net there, ratio: second / first, off:
    |ratio - 1| > TOL} and the problems of the pairing (each extraction against the
    schematic); a schematic net one extraction lacks is a problem, not a row."""
    lib = kit_lib() if lib is None else lib
    sch = netpair.flatten(sch_text, top, lib)
    if sch["bad"]:
        raise paths.ShiverError(f"schematic cards not read: {sch['bad'][:3]}")
    names = list(ext)
    if len(names) != 2:
        raise paths.ShiverError(f"two extractions to compare, not {len(names)}")
    maps, tots, bad = {}, {}, []
    for name, (text, etop) in ext.items():
        e = netpair.flatten(text, etop, lib)
        if not e["caps"]:
            bad.append(f"{name}: no capacitors")
        bad += [f"{name}: card not read: {c[:80]}" for c in e["bad"]]
        fwd, b = netpair.net_map(sch, e)
        bad += [f"{name}: {x}" for x in b]
        maps[name], tots[name] = fwd, totals(e)
    nets = sorted({n for d in sch["mos"] for n in d[:4]} - sch["cell_nets"])
    rows = []
    for n in nets:
        if any(n not in maps[k] for k in names):
            bad += [f"{k}: schematic net {n} not paired" for k in names if n not in maps[k]]
            continue
        r = dict(net=n, supply=n in SUPPLY)
        for k in names:
            r[k], r[k + "_net"] = tots[k].get(maps[k][n], 0.0) * 1e15, maps[k][n]
        a, b = r[names[0]], r[names[1]]
        r["ratio"] = b / a if a > 0 else float("inf")
        r["off"] = abs(r["ratio"] - 1) > TOL
        rows.append(r)
    return rows, bad


def markdown(rows: list[dict], names: list[str], title: str) -> str:
    """The table as markdown, signal nets first by ratio (largest difference first)."""
    a, b = names
    sig = sorted((r for r in rows if not r["supply"]), key=lambda r: -abs(r["ratio"] - 1))
    out = [f"### {title}", "", f"| net | {a} fF | {b} fF | {b}/{a} | off by > {TOL:.0%} |", "|---|---|---|---|---|"]
    for r in sig + [r for r in rows if r["supply"]]:
        out.append(f"| {r['net']} | {r[a]:.3f} | {r[b]:.3f} | {r['ratio']:.3f} | {'yes' if r['off'] else ''} |")
    sa, sb = sum(r[a] for r in sig), sum(r[b] for r in sig)
    out += ["", f"Signal nets: {len(sig)}, {sum(r['off'] for r in sig)} off by more than {TOL:.0%}; "
                f"summed {a} {sa:.2f} fF, {b} {sb:.2f} fF ({b}/{a} {sb / sa if sa else float('nan'):.3f})."]
    return "\n".join(out) + "\n"
