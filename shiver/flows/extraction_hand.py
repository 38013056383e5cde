"""The numbers of reports/extraction_hand.md (issue 29): C's block extracted by klayout-pex
2.5D and by Magic, held against a hand estimate from the drawn geometry and the kit's ITF.

Draws C's block (blocks/rival_c_block/layout.py), runs the kit LVS on it once for the probe
points of the internal nets (shiver.hand_geom.probe_points: the centre of a contact or via
of the net in the .lvsdb), then for each net asked:

- the geometry: per layer area / perimeter, the facing runs (spacing, run) to the net it is
  compared with, the overlaps;
- the components: each run times the per-um coupling of Magic's rule, kpex's rule and the
  2-D field solution of a min-width pair at that spacing (open / dense surroundings);
- the hand total: shiver.hand_net slices (2-D sections of everything drawn within 3 um);
- the two extractors' values, their netlists paired with the schematic by shiver.netpair.

    python -m shiver.flows.extraction_hand --kpex K.spice --magic M.spice [--magic-top rcb_flat]
        [--json build/extraction_hand/hand.json]
"""
from __future__ import annotations

import argparse
import json
import runpy
from pathlib import Path

from .. import cap2d, hand_cap, hand_geom, hand_net, netpair, paths, pex_compare

NETS = ("TRIM0", "Xring/n0", "Xring/ENd")
PAIRS = (("TRIM0", "EN"), ("Xring/n0", "Xring/ENd"))
LAYOUT = paths.BLOCKS / "rival_c_block" / "layout.py"


def lvs_name(sch_name: str) -> str:
    """netpair's schematic name (Xring/n0) as the kit LVS database spells it (RING.N0)."""
    parts = sch_name.split("/")
    return ".".join([p[1:] if p[:1] in "Xx" else p for p in parts[:-1]] + parts[-1:]).upper()


def block_files() -> tuple:
    """(GDS, .lvsdb, LVS netlist) of C's block, drawn afresh; the LVS run once per drawing."""
    mod = runpy.run_path(str(LAYOUT))
    out = paths.BUILD / "rival_c_block_layout" / "block"
    b = mod["build"](out)
    from .. import signoff
    net = mod["lvs_netlist"](out)
    r = signoff.lvs(b["gds"], net, "rival_c_block", out / "lvs")
    if not r.match:
        raise RuntimeError(f"LVS of {b['gds']} does not match: the probe points would not hold")
    db = next((out / "lvs").glob("*.lvsdb"))
    return b["gds"], db, net


def tool_values(text, top, sch, lib) -> dict:
    """{schematic net: {other schematic net | '?name': fF}} of one extraction."""
    ext = netpair.flatten(text, top, lib)
    m = netpair.net_map(sch, ext)[0]
    back = {v: s for s, v in m.items()}
    out = {}
    for a, b, c in ext["caps"]:
        for x, y in ((a, b), (b, a)):
            if x in back:
                d = out.setdefault(back[x], {})
                o = back.get(y, "?" + y)
                d[o] = d.get(o, 0.0) + c * 1e15
    return out


def components(g, stack, a, b, coeffs) -> list:
    """[(layer, s, run, magic fF, kpex fF, hand open fF, hand dense fF)] of the facing runs of
    nets a and b."""
    rows, cache = [], {}
    for L in hand_geom.METALS:
        for s, run in g.runs(a, b, L):
            if L == "GatPoly" or L not in hand_cap.LAYERS:
                hand = (float("nan"), float("nan"))
            else:
                key = (L, round(s, 3))
                if key not in cache:
                    z0, z1 = stack.z(L)
                    c = [cap2d.two_lines(stack.cap2d_bands(), 0.2, z1 - z0, z0, s,
                                         planes=pl, **hand_net.GRID)["couple"]
                         for pl in ([], [stack.z(n) for n in hand_cap.LAYERS
                                         if n.startswith("Metal") and abs(hand_cap.LAYERS.index(n) - hand_cap.LAYERS.index(L)) == 1])]
                    cache[key] = tuple(c)
                hand = cache[key]
            rows.append((L, s, run, run * hand_cap.tool_couple(coeffs["magic"], L, s, "magic") * 1e-3,
                         run * hand_cap.tool_couple(coeffs["kpex"], L, s, "kpex") * 1e-3,
                         run * hand[0] * 1e-3, run * hand[1] * 1e-3))
    return rows


def qn_gate_nodes(db, gds, g, stack, cell="sg13g2_dfrbp_1") -> list:
    """[(flat net name, hand total fF, fF to VDD/VSS/ground)] of the gate net of the Q_N
    output PMOS (source VDD, drain Q_N) in every instance of `cell` placed in the block: the
    node kpex's netlist calls \\$13 inside sg13g2_dfrbp_1.  Its point: a contact of that
    net in the .lvsdb's cell circuit, moved by each instance's transformation."""
    import klayout.db as kdb
    lv = kdb.LayoutVsSchematic()
    lv.read(str(db))
    ly = lv.internal_layout()
    cont = next(i for i in lv.layer_indexes() if (ly.get_info(i).layer, ly.get_info(i).datatype) == (6, 0))
    c = lv.netlist().circuit_by_name(cell)
    gate = None
    for d in c.each_device():
        t = {x.name: d.net_for_terminal(x.id()) for x in d.device_class().terminal_definitions()}
        if {t["S"].name, t["D"].name} == {"Q_N", "VDD"}:
            gate = t["G"]
    if gate is None:
        raise KeyError(f"no Q_N output PMOS in {cell} of {db}")
    pt = next(iter(lv.shapes_of_net(gate, lv.layer_by_index(cont), True).each())).bbox().center()
    src = kdb.Layout()
    src.read(str(gds))
    rails = {str(g.net(r).cluster_id) for r in ("VDD", "VSS")} | {"ground"}
    out = []
    for inst in src.cell("rival_c_block").each_inst():
        if inst.cell.name != cell:
            continue
        p = inst.trans * pt
        n = g.net(point=(p.x * g.dbu, p.y * g.dbu), layer="Metal1")
        h = hand_net.net_caps(g, stack, n)
        out.append((g.name(n), h["total"], sum(v for k, v in h.items() if k in rails)))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--kpex", required=True)
    ap.add_argument("--magic", required=True)
    ap.add_argument("--magic-top", default="rcb_flat")
    ap.add_argument("--json", default=str(paths.BUILD / "extraction_hand" / "hand.json"))
    ap.add_argument("--nets", default=",".join(NETS), help="nets whose hand total is sliced")
    ap.add_argument("--ground", default="sti", help="sti (the tools' plane) or deep (Trench in series)")
    a = ap.parse_args(argv)
    gds, db, lvs_net = block_files()
    lib = pex_compare.kit_lib()
    sch = netpair.flatten(Path(lvs_net).read_text(), "rival_c_block", lib)
    tools = {"kpex": tool_values(Path(a.kpex).read_text(), "rival_c_block", sch, lib),
             "magic": tool_values(Path(a.magic).read_text(), a.magic_top, sch, lib)}
    g = hand_geom.Geometry(gds, "rival_c_block")
    stack = hand_cap.Stack(ground=a.ground)
    coeffs = {"magic": hand_cap.magic_coeffs(), "kpex": hand_cap.kpex_coeffs()}
    names = sorted((set(tools["kpex"]) | set(tools["magic"])) - {"VDD", "VSS"})
    pts = {}
    todo = [n for n in a.nets.split(",") if n]
    for n in set(names) | set(todo) | {x for p in PAIRS for x in p}:
        try:
            pts[n] = hand_geom.probe_points(db, [lvs_name(n)])[lvs_name(n)]
        except KeyError:
            continue
    nets = {n: g.net(point=p[:2], layer=p[2]) for n, p in pts.items()}
    nets["VDD"], nets["VSS"] = g.net("VDD"), g.net("VSS")
    by_id = {str(v.cluster_id): k for k, v in nets.items()}
    res = {"gds": str(gds), "ground": a.ground, "nets": {}, "pairs": {}}
    for n in todo:
        h = hand_net.net_caps(g, stack, nets[n])
        named = {}
        for k, v in h.items():
            if k in ("total", "by_layer", "length"):
                continue
            o = k if k == "ground" else by_id.get(k, "other")
            named[o] = named.get(o, 0.0) + v
        res["nets"][n] = {"area_perimeter": g.area_perimeter(nets[n]), "hand_total": h["total"],
                          "hand_by_layer": h["by_layer"], "length": h["length"], "hand": named,
                          "kpex": tools["kpex"].get(n, {}), "magic": tools["magic"].get(n, {})}
        print(f"{n}: hand {h['total']:.3f} fF, kpex {sum(tools['kpex'].get(n, {}).values()):.3f}, "
              f"magic {sum(tools['magic'].get(n, {}).values()):.3f}", flush=True)
    for x, y in PAIRS:
        rows = components(g, stack, nets[x], nets[y], coeffs)
        res["pairs"][f"{x}|{y}"] = {"runs": rows,
                                    "overlaps": {f"{la}/{lb}": v for (o, la, lb), v in g.over_under(nets[x]).items()
                                                 if o.cluster_id == nets[y].cluster_id},
                                    "kpex": tools["kpex"].get(x, {}).get(y, 0.0),
                                    "magic": tools["magic"].get(x, {}).get(y, 0.0)}
        print(f"{x}-{y}: kpex {res['pairs'][f'{x}|{y}']['kpex']:.3f} magic {res['pairs'][f'{x}|{y}']['magic']:.3f}; runs",
              [(L, round(s, 3), round(r, 3), round(m, 3), round(k, 3), round(ho, 3), round(hd, 3)) for L, s, r, m, k, ho, hd in rows])
    if "Xring/ENd" in todo:           # what lies next to / over ENd's wires; kpex's \$13 node
        res["end_neighbours"] = {L: {by_id.get(str(o.cluster_id), g.name(o)): r for o, r in g.neighbours(nets["Xring/ENd"], L, 2.0).items()}
                                 for L in hand_geom.METALS}
        res["end_overlaps"] = [(by_id.get(str(o.cluster_id), g.name(o)), la, lb, v)
                               for (o, la, lb), v in g.over_under(nets["Xring/ENd"]).items()]
        q = qn_gate_nodes(db, gds, g, stack)
        res["dfrbp_qn_gate"] = q
        print(f"sg13g2_dfrbp_1 Q_N gate nodes: {len(q)} instances, hand {sum(x[1] for x in q):.3f} fF "
              f"({sum(x[2] for x in q):.3f} to VDD/VSS/ground)")
    out = Path(a.json)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(res, indent=1, default=float))
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
