"""Two transistor-level netlists of one circuit paired net for net, from the ports
inward, as an LVS compare pairs them: which net of an extraction is which net of the
schematic, whichever extractor named it (kpex numbers internal nets \\$12, Magic names
them by a point, a_123_n45#).

`flatten()` reads a SPICE text to its MOS devices: subcircuits of the text and of the
kit's stdcell library (given as `lib`) expanded down to sg13_lv_nmos / sg13_lv_pmos
(`X` or `M` cards, w and l in any SPICE unit; w is the width of all ng fingers, the
multiplier m is folded into it), capacitors and resistors kept at the top, an internal net of an instance named
<instance path>/<net>.  `pair()` groups parallel MOS (kind, L, gate, bulk, {drain,
source}; W summed, so fingers and split devices compare) and pairs a group of one
netlist with the single consistent group of the other, starting from the port names,
until nothing more pairs; ambiguous groups (two identical devices on two still unknown
nets, or one device whose drain and source are both unknown: which is which is open) are
left for a later round, when a neighbour has named one of their nets.
"""
from __future__ import annotations

import re

from .noisesrc import number
from .paths import ShiverError

MOS = re.compile(r"sg13_lv_([np])mos$")


def _cards(text: str) -> list[str]:
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith(("*", "$")):
            out.append(line.strip())
    return out


def subckts(text: str) -> dict:
    """{name: (ports, [cards])} of every .subckt ... .ends in `text` (any case)."""
    out, cur = {}, None
    for c in _cards(text):
        t = c.split()
        if t[0].lower() == ".subckt":
            cur = (t[1], t[2:], [])
        elif t[0].lower() == ".ends" and cur:
            out[cur[0]] = (cur[1], cur[2])
            cur = None
        elif cur is not None:
            cur[2].append(c)
    return out


def flatten(text: str, top: str, lib: str = "") -> dict:
    """{ports, mos [(D, G, S, B, kind, w_nm, l_nm)], caps [(a, b, F)], res [(a, b, ohm)],
    bad [cards not read], cell_nets {nets inside a library cell}} of subckt `top` of `text`,
    its instances expanded (subckts of `text` first, then of `lib`; a subckt of `text`
    with no cards whose pins are a library cell's is that cell, pins by name)."""
    kit, own = subckts(lib), subckts(text)
    for k, (ports, cards) in own.items():       # a body-less cell (kpex) takes the library's body
        if not cards and k in kit and sorted(kit[k][0]) == sorted(ports):
            own[k] = (ports, kit[k][1], kit[k][0])
    subs = {**kit, **own}
    if top not in subs:
        raise ShiverError(f"no .subckt {top} in the netlist")
    out = dict(ports=list(subs[top][0]), mos=[], caps=[], res=[], bad=[], cell_nets=set())

    def walk(name, nets, path, depth):
        ports, cards, inner = (*subs[name], None)[:3]
        m = dict(zip(ports, nets))
        if inner:                                # the library's pin names for the library's body
            m = {p: m[p] for p in inner}
        incell = name in kit
        net = lambda n: m.get(n, n if not path else f"{path}/{n}")
        for c in cards:
            t = c.split()
            kv = dict(a.split("=", 1) for a in t if "=" in a)
            nodes = [a for a in t[1:] if "=" not in a]
            try:
                if t[0][0] in "CcRr" and len(nodes) >= 3 and path == "":
                    (out["caps"] if t[0][0] in "Cc" else out["res"]).append(
                        (net(nodes[0]), net(nodes[1]), number(nodes[2])))
                elif t[0][0] in "CcRr" and len(nodes) >= 3:
                    pass     # parasitics inside a library cell: none in the kit's stdcell spice
                elif t[0][0] in "XxMm" and nodes and MOS.match(nodes[-1]) and len(nodes) == 5:
                    w, l = number(kv["w"]) * number(kv.get("m", "1")), number(kv["l"])     # w: all fingers
                    out["mos"].append((*[net(n) for n in nodes[:4]], MOS.match(nodes[-1]).group(1),
                                       round(w * 1e9), round(l * 1e9)))
                    if incell:
                        out["cell_nets"] |= {net(n) for n in nodes[:4] if n not in m}
                elif t[0][0] in "Xx" and nodes and nodes[-1] in subs and depth < 20:
                    sub = nodes[-1]
                    if len(nodes) - 1 != len(subs[sub][0]):
                        raise ShiverError(f"{len(nodes) - 1} nets for the {len(subs[sub][0])} pins of {sub}")
                    walk(sub, [net(n) for n in nodes[:-1]], f"{path}/{t[0]}" if path else t[0], depth + 1)
                else:
                    out["bad"].append(c)
            except (ShiverError, KeyError, ValueError):
                out["bad"].append(c)

    walk(top, out["ports"], "", 0)
    return out


def groups(mos) -> list:
    """[((kind, l), {G, B, DS}, summed w)] of parallel MOS (same kind, L, gate, bulk and
    drain/source pair)."""
    acc = {}
    for d, g, s, b, kind, w, l in mos:
        k = (kind, l, g, b, tuple(sorted((d, s))))
        acc[k] = acc.get(k, 0) + w
    return [((k[0], k[1]), {"G": k[2], "B": k[3], "DS": k[4]}, w) for k, w in acc.items()]


def _fits(a: dict, b: dict, fwd: dict, back: dict) -> dict | None:
    """The net pairs element a (first netlist) on element b (second) implies, or None when
    they contradict what is known."""
    pairs = {}
    for t, na in a.items():
        nb = b.get(t)
        if nb is None:
            return None
        for x, y in (zip(na, nb) if t == "DS" else [(na, nb)]):
            if fwd.get(x, y) != y or back.get(y, x) != x or pairs.get(x, y) != y:
                return None
            pairs[x] = y
    return pairs


def fits(a, b, fwd, back) -> list[dict]:
    """Every distinct set of net pairs element a on element b implies (drain and source of a
    MOS group in either order): none, one, or two when both orders fit with a drain or source
    still unknown (then the orientation is open, and a caller must wait)."""
    out = [p for p in (_fits(a, b, fwd, back),
                       _fits({**a, "DS": a["DS"][::-1]}, b, fwd, back) if "DS" in a else None)
           if p is not None]
    return out[:1] if len(out) == 2 and out[0] == out[1] else out


def pair(sch: list, got: list, ports, sized: bool = True) -> tuple[dict, list, list, list]:
    """Pair elements [(what, {terminal: net}, size)] of two netlists from the common port
    names inward.  sized: a pair must also agree in size (W).  Returns ({first net: second
    net}, [(first element, second element)], unpaired first, unpaired second)."""
    fwd = {p: p for p in ports}
    back = dict(fwd)
    pairs, free, todo = [], list(range(len(got))), list(range(len(sch)))
    moved = True
    while moved and todo:
        moved = False
        for i in list(todo):
            what, nets, size = sch[i]
            if not any(n in fwd for t, v in nets.items() for n in (v if t == "DS" else [v])):
                continue
            fit = [(j, p) for j in free if got[j][0] == what and (not sized or got[j][2] == size)
                   for p in fits(nets, got[j][1], fwd, back)]
            if len(fit) != 1:
                continue
            j, p = fit[0]
            fwd.update(p)
            back.update({v: k for k, v in p.items()})
            pairs.append((sch[i], got[j]))
            todo.remove(i)
            free.remove(j)
            moved = True
    return fwd, pairs, [sch[i] for i in todo], [got[j] for j in free]


def net_map(sch: dict, ext: dict) -> tuple[dict, list[str]]:
    """{schematic net: extracted net} of two flattened netlists (flatten()), paired MOS group
    by MOS group from the ports both carry, and the problems: a schematic port missing from
    the extraction, groups left unpaired on either side."""
    ports = [p for p in sch["ports"] if p in ext["ports"]]
    bad = [f"port {p} missing from the extraction" for p in sch["ports"] if p not in ext["ports"]]
    fwd, _, left, extra = pair(groups(sch["mos"]), groups(ext["mos"]), ports)
    bad += [f"schematic MOS group not paired: {w}{k} {n}" for k, n, w in left]
    bad += [f"extracted MOS group not paired: {w}{k} {n}" for k, n, w in extra]
    return fwd, bad
