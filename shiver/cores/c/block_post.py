"""Rival C's block after layout: the kpex 2.5D netlist of blocks/rival_c_block/layout.py
read back against the block's schematic (`block.flat()`), and written as the subckt that
post-layout benches read.

kpex runs its own LVS pass before extracting; that pass does not sum the fingers of a
multi-finger header (combine_devices off), so its verdict is a mismatch on those headers and
most extracted nets stay anonymous (\\$12).  The kit LVS (deep, `make rival_c_block-lvs`) is
the verdict on the layout; here the extracted netlist itself is matched to the schematic by
its wiring, as an LVS compare does, starting from the block's ports:

* an own MOS is a parallel group (kind, L, gate, bulk, {drain, source}; fingers summed in W),
  a kit cell an instance of its kind with its pins by name (kpex writes each cell's pins in
  its own order, read from the cell's .SUBCKT line in the same file);
* an element of the schematic whose nets are partly known and which has exactly one
  consistent element in the extraction is paired with it, and its other nets are learnt;
  this repeats until nothing more pairs (shiver.netpair.pair: a MOS whose drain and
  source are both still unknown waits, as which is which is open).

`check()` lists every problem (a port missing, an element or net left unpaired, a W or L
off, no capacitors, a line it cannot read); `post_netlist()` writes the netlist with the
schematic's net names and the block's ports in the schematic's order.
"""
from __future__ import annotations

import re
from pathlib import Path

from ... import netpair, paths, pex_compare, resim
from ...noisesrc import number as value     # a SPICE number (2.9e-15, 2.90356f)
from . import block


def _cards(body: str) -> list[str]:
    out = []
    for line in body.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            out.append(line.strip())
    return out


def read(text: str) -> dict:
    """The extracted top subckt: {ports, mos [(D, G, S, B, kind, w_nm, l_nm)], cells
    [(kind, {pin: node})], caps [(a, b, F)], res [(a, b, ohm)], bad [cards it cannot read],
    net {node: its net} (nets_of)}."""
    subs = {m.group(1): m.group(2) for m in
            re.finditer(r"^\.SUBCKT (\S+)(.*?)^\.ENDS", text, re.M | re.S)}
    if block.NAME not in subs:
        raise paths.ShiverError(f"no .SUBCKT {block.NAME} ... .ENDS in the extracted netlist")
    cellpins = {k: _cards(v)[0].split() for k, v in subs.items() if k != block.NAME and _cards(v)}
    cards = _cards(subs[block.NAME])
    d = dict(ports=cards[0].split() if cards else [], mos=[], cells=[], caps=[], res=[], bad=[])
    for c in cards[1:]:
        t = c.split()
        try:
            if t[0][0] in "CcRr" and len(t) == 4:
                d["caps" if t[0][0] in "Cc" else "res"].append((t[1], t[2], value(t[3])))
            elif t[0][0] in "Xx" and len(t) > 6 and re.match(r"sg13_lv_[np]mos$", t[5]):
                kv = dict(a.split("=", 1) for a in t[6:])
                d["mos"].append((*t[1:5], t[5][8], round(value(kv["w"]) * 1e9), round(value(kv["l"]) * 1e9)))
            elif t[0][0] in "Xx" and t[-1] in cellpins and len(t) == len(cellpins[t[-1]]) + 2:
                d["cells"].append((t[-1], dict(zip(cellpins[t[-1]], t[1:-1]))))
            else:
                d["bad"].append(c)
        except (paths.ShiverError, KeyError):
            d["bad"].append(c)
    d["net"], d["short"] = nets_of(d)
    return d


def nets_of(ext: dict) -> tuple[dict, set]:
    """({node: its net}, {nodes off the network}).  kpex in RC mode splits a net into
    a resistor network of sub-nodes (<net>.$4.Metal1 along the wires, <net>.P0.GatPoly at a
    device terminal, a pin node <net>$1); the nodes joined by resistors are one net, named by
    the base (the name before the first '.') most of its nodes carry.  A device terminal on
    a diffusion strip that no contact reaches (the strip between two fingers of a header,
    tied to its net through the diffusion, which kpex 0.6.12 gives no resistance) is a node
    on no resistor, and so is a piece of wire it left out of the network (EN.$97.Metal2,
    capacitors only): such a node joins the net of its base name, and node_names puts it on
    that net's main node (its few ohms left out).  So does every node of a resistor island
    that carries a net's name but no terminal of it (kpex's own check lists them: "resistors
    of the nodes ... touch no net"): the island joins the part of the net that has the
    terminals at its main node.  Without resistors (CC mode) every node is its own net."""
    up = {}

    def root(n):
        while up.get(n, n) != n:
            up[n] = up.get(up[n], up[n])
            n = up[n]
        return n

    for a, b, _ in ext["res"]:
        ra, rb = root(a), root(b)
        if ra != rb:
            up[ra] = rb
    comp = {}
    for n in {x for a, b, _ in ext["res"] for x in (a, b)}:
        comp.setdefault(root(n), []).append(n)
    terms = {n for d in ext["mos"] for n in d[:4]} | {n for _, p in ext["cells"] for n in p.values()}
    terms |= set(ext["ports"])
    out, by_name = {}, {}
    for nodes in comp.values():
        bases = [n.split(".")[0] for n in nodes]
        name = min(set(bases), key=lambda b: (-bases.count(b), len(b), b))
        out.update({n: name for n in nodes})
        by_name.setdefault(name, []).append(nodes)
    short = set()
    for parts in by_name.values():          # islands of a net: the part with a terminal is the net
        parts.sort(key=lambda ns: (-len(terms.intersection(ns)), -len(ns)))
        short.update(n for ns in parts[1:] for n in ns)
    names = set(out.values())
    nodes = terms | {n for c in ext["caps"] for n in c[:2]}
    off = {n for n in nodes - set(out) if n.split(".")[0] in names and n.split(".")[0] != n}
    out.update({n: n.split(".")[0] for n in off})
    return out, short | off


def on_nets(ext: dict) -> dict:
    """The extraction with its device terminals and ports on their nets (nets_of): the
    netlist as LVS sees it, which the pairing reads."""
    f = lambda n: ext["net"].get(n, n)
    return dict(ext, ports=list(dict.fromkeys(f(p) for p in ext["ports"])),
                mos=[(f(d), f(g), f(s_), f(b), *r) for d, g, s_, b, *r in ext["mos"]],
                cells=[(k, {p: f(n) for p, n in nets.items()}) for k, nets in ext["cells"]])


def _elements(mos, cells) -> list:
    """[(what, {terminal: net}, size)]: MOS groups ('n'/'p', L; netpair.groups) and kit
    cells (kind, None)."""
    return netpair.groups(mos) + [((kind, None), dict(nets), None) for kind, nets in cells]


def cell_net(f: dict, net: str) -> str:
    """The name of net `net` inside kit cell instance f of block.flat() (f's sub-cell, its
    instance name, the kit's net name: rc_loop/X_56_/net5), as an extraction of the
    flattened block carries it (expand)."""
    return f"{f['sub']}/{f['name']}/{net}"


def expand(flat: list[dict]) -> list[dict]:
    """block.flat() with every kit cell replaced by the transistors of its body in the kit's
    stdcell SPICE: W of all fingers (w x m), L in nm, its pins on the cell's nets, its own
    nets named cell_net(); the form an extraction of the flattened block is paired with."""
    kit = netpair.subckts(pex_compare.kit_lib())
    out = []
    for f in flat:
        if f["kind"] in ("n", "p"):
            out.append(f)
            continue
        if f["kind"] not in kit:
            raise paths.ShiverError(f"kit cell {f['kind']} ({f['sub']}/{f['name']}) not in the kit's stdcell SPICE")
        ports, cards = kit[f["kind"]]
        m = {p: f["nets"][p] for p in ports}
        for c in cards:
            t = c.split()
            kv = dict(a.split("=", 1) for a in t if "=" in a)
            nodes = [a for a in t[1:] if "=" not in a]
            mos = netpair.MOS.match(nodes[-1]) if len(nodes) == 5 else None
            if t[0][0] not in "Xx" or not mos:
                raise paths.ShiverError(f"{f['kind']}: card not a MOS: {c[:80]}")
            out.append(dict(name=f"{f['name']}/{t[0]}", sub=f["sub"], kind=mos.group(1),
                            nets=dict(zip("DGSB", (m.get(n) or cell_net(f, n) for n in nodes[:4]))),
                            w=round(value(kv["w"]) * value(kv.get("m", "1")) * 1e9), l=round(value(kv["l"]) * 1e9)))
    return out


def match(flat: list[dict], ext: dict) -> tuple[dict, list, list, list]:
    """Pair the schematic's elements with the extraction's from the ports inward
    (shiver.netpair.pair; W compared by check(), not required to pair).
    Returns ({schematic net: extracted net}, [(schematic element, extracted element)],
    unpaired schematic elements, unpaired extracted elements)."""
    sch_mos = [(f["nets"]["D"], f["nets"]["G"], f["nets"]["S"], f["nets"]["B"], f["kind"], f["w"], f["l"])
               for f in flat if f["kind"] in ("n", "p")]
    sch_cells = [(f["kind"], f["nets"]) for f in flat if f["kind"] not in ("n", "p")]
    ext = on_nets(ext)
    ports = [p for p in block.PORTS if p in ext["ports"]]
    return netpair.pair(_elements(sch_mos, sch_cells), _elements(ext["mos"], ext["cells"]), ports, sized=False)


def check(path, flat: list[dict] | None = None) -> list[str]:
    """Every problem of the extracted netlist at `path` against the schematic ([] = none)."""
    return _checked(path, flat)[0]


def _checked(path, flat: list[dict] | None) -> tuple[list[str], str, dict, dict]:
    """(check's problems, the netlist's text, the pairing's {schematic net: extracted net},
    the extraction as read)."""
    text = paths.need(path, "make rival_c_block-pex").read_text()
    ext = read(text)
    ports = on_nets(ext)["ports"]
    flat = block.flat() if flat is None else flat
    if ext["mos"] and not ext["cells"]:       # an extraction of the flattened block: its kit cells are transistors
        flat = expand(flat)
    bad = [f"line not read: {c[:80]}" for c in ext["bad"]]
    bad += [f"port {p} missing from the extracted .SUBCKT line" for p in block.PORTS if p not in ports]
    if not ext["caps"]:
        bad.append("no capacitors extracted")
    bad += [f"capacitor {a} {b} {c:g} F not positive" for a, b, c in ext["caps"] if not c > 0]
    bad += [f"resistor {a} {b} {r:g} ohm not positive" for a, b, r in ext["res"] if not r > 0]
    fwd, pairs, sch_left, ext_left = match(flat, ext)
    for (what, nets, w), (_, enets, ew) in pairs:
        if what[0] in ("n", "p") and w != ew:
            bad.append(f"{what[0]}mos L={what[1]} nm at {nets}: W {ew} nm extracted, {w} nm drawn in the schematic")
    bad += [f"schematic element not found in the extraction: {what} {nets}" for what, nets, _ in sch_left]
    bad += [f"extracted element not in the schematic: {what} {nets}" for what, nets, _ in ext_left]
    nets = {n for f in flat for n in f["nets"].values()}
    bad += [f"schematic net {n} not found in the extraction" for n in sorted(nets - set(fwd))]
    return bad, text, fwd, ext


def sch_ports(path: Path = block.DIR / f"{block.NAME}.spice") -> list[str]:
    """The block's ports in the order of its xschem netlist's .subckt line."""
    try:
        got = resim.ports(paths.need(path, "make rival_c_block-sch").read_text(), block.NAME)
    except ValueError:
        got = []
    if sorted(got) != sorted(block.PORTS):
        raise paths.ShiverError(f"{path}: its .subckt {block.NAME} line does not hold the block's ports")
    return got


def post_netlist(pex, out, flat: list[dict] | None = None, keep_r=None) -> tuple[Path, dict]:
    """The extracted netlist with the schematic's net names (node_names) and the block's ports
    in its xschem netlist's order (kpex's extra port nodes become internal); cards in_order()
    (renamed Xe<i>, Ce<i>, Re<i>); values unchanged.  Refuses a netlist with any problem of check().
    keep_r: the schematic nets whose resistor network (RC mode) is kept, the others on one
    node each (None: every net's).  Returns (path, {schematic net: kpex net})."""
    bad, text, fwd, ext = _checked(pex, flat)
    if bad:
        raise paths.ShiverError(f"{pex}: {len(bad)} problems, first: {bad[0]}")
    m = re.search(rf"^\.SUBCKT {block.NAME}\b.*?^\.ENDS {block.NAME}\s*$", text, re.M | re.S)
    top = m.group(0)
    body = top[re.match(r".*(\n\+.*)*\n", top).end():]
    ren = node_names(ext, {v: k for k, v in fwd.items()}, keep_r)
    body = "".join(ln[:len(ln) - len(ln.lstrip())] + " ".join([t[0]] + [ren.get(x, x) for x in t[1:]]) + "\n"
                   for ln in body.splitlines() for t in [ln.split() or [""]])     # a card's name stays
    body, moved = ground_dangling(body)
    body = in_order(body)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {block.NAME} after layout (kpex 2.5D), nets named by shiver.cores.c.block_post;\n"
                   f"* {moved[0]} capacitors to kit-cell internal nets ({moved[1] * 1e15:.3f} fF) moved to VSS, "
                   f"{moved[2]} between two such nets ({moved[3] * 1e15:.3f} fF) dropped\n"
                   f".SUBCKT {block.NAME} {' '.join(sch_ports())}\n{body}{text[m.end():]}")
    return out, fwd


def in_order(body: str) -> str:
    """The cards of a post-layout body in an order of their own (X, then C, then R cards, each
    sorted by the card without its name and renumbered Xe<k>, Ce<k>, Re<k>), so the text
    depends on the schematic's names and the extracted values only, not on how kpex numbered
    its nets (its canonical order sorts by those numbers, and they follow its LVS pass's
    naming); ngspice draws mismatch and orders its matrix in card order."""
    cards = [ln.split() for ln in body.splitlines() if ln.strip()]
    out = []
    for kind, pre in (("Xx", "Xe"), ("Cc", "Ce"), ("Rr", "Re")):
        got = sorted(" ".join(t[1:]) for t in cards if t[0][0] in kind)
        out += [f"{pre}{k} {c}" for k, c in enumerate(got)]
    left = [t for t in cards if t[0][0] not in "XxCcRr"]
    if [t for t in left if not t[0].startswith(".")]:
        raise paths.ShiverError(f"post-layout card not an X, C or R: {' '.join(left[0])[:80]}")
    return "\n".join(out + [" ".join(t) for t in left]) + "\n"       # .ENDS stays last


SEP = "__r"      # <net>__r<k>: the k-th other node of a net split by resistors


def node_names(ext: dict, sch: dict, keep_r=None) -> dict:
    """{kpex node: ngspice node} for every node of the extraction: a net's main node takes
    the net's schematic name (sch: {kpex net: schematic net}; a net the schematic lacks:
    its kpex name, \\$12 -> k12, Q$3 -> Q_d3), its other nodes <name>__r<k>.  The main node is a block
    port's pin node on the .SUBCKT line, else the node named as the net (kpex: a device
    terminal), else the first in name order; in CC mode every net is one node.  keep_r: the
    schematic names of the nets whose nodes stay apart (None: all); the nodes of any other
    net all take its name (its resistors become self-loops, which ground_dangling drops)."""
    ports = set(ext["ports"])
    nodes = set(ext["net"]) | ports | {n for c in ext["caps"] for n in c[:2]}
    nodes |= {n for d in ext["mos"] for n in d[:4]} | {n for _, p in ext["cells"] for n in p.values()}
    by = {}
    for n in sorted(nodes):
        by.setdefault(ext["net"].get(n, n), []).append(n)
    out = {}
    for net, ns in by.items():
        name = sch.get(net) or re.sub(r"\\\$", "k", net).replace("$", "_d")
        if SEP in name or not re.fullmatch(r"[\w/#-]+", name):
            raise paths.ShiverError(f"net name {name!r} is not a plain ngspice node name")
        pin = [n for n in ns if n in ports and re.sub(r"\$\d+$", "", n) == net]
        main = (pin or [n for n in ns if n == net] or ns)[0]
        out[main] = name
        out.update({n: name for n in ns if n in ext["short"] or (keep_r is not None and name not in keep_r)})
        rest = (n for n in ns if n != main and n not in ext["short"] and (keep_r is None or name in keep_r))
        out.update({n: f"{name}{SEP}{k}" for k, n in enumerate(rest)})
    return out


def ground_dangling(body: str, ground: str = "VSS") -> tuple[str, tuple]:
    """kpex 2.5D writes the capacitance of a kit cell's internal net (\\$2 inside
    sg13g2_dfrbp_1) at the top level under the cell's own net name, so one top node gathers
    that net of every instance of every cell that has one, and no device touches it: a
    false path between unrelated nets.  Here a capacitor from a block net to such a node goes
    to `ground` instead (each block net keeps its extracted total), one between two such
    nodes is dropped (the kit cells' internal nets carry no wiring capacitance before layout
    either).  A node of a net split by resistors (RC mode) is on a device when its net is;
    the resistors of such an internal net are dropped with it, and a resistor or capacitor
    whose two ends node_names put on one node is no element.
    Returns (body, (moved, their F, dropped, their F))."""
    cards = [ln.split() for ln in body.splitlines()]
    net = lambda n: n.split(SEP)[0]      # node_names: a node of a net split by resistors
    dev = {net(n) for t in cards if t and t[0][0] in "Xx" for n in t[1:-1] if "=" not in n}
    on_dev = {n for t in cards if t and t[0][0] in "CcRr" for n in t[1:3] if net(n) in dev | set(block.PORTS)}
    on_dev |= dev | set(block.PORTS)
    out, mv, dr = [], [0, 0.0], [0, 0.0]
    for ln, t in zip(body.splitlines(), cards):
        if t and t[0][0] in "CcRr" and len(t) == 4 and t[1] == t[2]:
            continue                    # both ends on one node (node_names joined them): no element
        if t and t[0][0] in "Rr" and len(t) == 4 and not {t[1], t[2]} <= on_dev:
            continue                    # a resistor of a kit cell's internal net: its capacitors go below
        if t and t[0][0] in "Cc" and len(t) == 4 and not {t[1], t[2]} <= on_dev:
            ends = [n if n in on_dev else ground for n in t[1:3]]
            if ends[0] == ends[1] or not (t[1] in on_dev or t[2] in on_dev):
                dr[0], dr[1] = dr[0] + 1, dr[1] + value(t[3])
                continue
            mv[0], mv[1] = mv[0] + 1, mv[1] + value(t[3])
            ln = " ".join([t[0], *ends, t[3]])
        out.append(ln)
    return "\n".join(out) + "\n", (*mv, *dr)


TPL = paths.BENCHES / "rival_c_block_lap.tpl"


def laps(netlist, post: bool, corner=("mos_tt", 1.2, 27), t_stop: float = 12e-9, tmax: float = 10e-12,
         work: Path | None = None) -> dict:
    """One noiseless race of the whole block (benches/rival_c_block_lap.tpl) from its
    schematic netlist (post=False, with the kit's cells) or its post-layout netlist:
    {laps: rising edges of n0 after EN, lap: mean lap (s), counts: the counter's Q0..Q7 read
    20 ps before each of those edges (the ripple from the lap before has settled), steps,
    drift, w0: the separation of n0's falling (edge A) and rising (edge B) crossings lap by
    lap, its slope and start over the first FIT_LAPS laps (s per lap, s), fit_laps}.
    The counter reads the race through tap, tapb and its nine flops, so counts that step by
    one per lap check the extracted block's wiring end to end."""
    from string import Template

    from ... import spice
    c, v, t = corner
    qs = " ".join(f"v(Q{i})" for i in range(len(block.Q)))
    deck = Template(TPL.read_text()).substitute(
        what="post-layout" if post else "schematic", corner=c, vdd=v, temp=t, lib=spice.model_lib_line(c),
        include=f".include {Path(netlist).resolve()}" + ("" if post else "\n.include sg13g2_stdcell.spice"),
        t_en="1n", conn=" ".join("0" if p == "VSS" else p for p in sch_ports()),
        tmax=f"{tmax:g}", tstop=f"{t_stop:g}", n0="xb.n0" if post else "xb.xring.n0", qs=qs)
    r = spice.run(deck, workdir=work)
    return lap_figures(r.table("lap.dat"), v)


def lap_figures(tab, v: float) -> dict:
    """laps()'s figures from its table (time, n0, Q0..Q7 as wrdata writes them) at supply v."""
    import numpy as np
    tt, n0 = tab[:, 0], tab[:, 1]
    up = tt[1:][(n0[:-1] < v / 2) & (n0[1:] >= v / 2) & (tt[1:] > 1e-9)]
    at = lambda k, ts: np.interp(ts, tt, tab[:, 2 * k + 3]) > v / 2
    counts = [sum(int(at(k, ts - 20e-12)) << k for k in range(len(block.Q))) for ts in up]
    from .benches import cross
    fall, rise = (x[x > 1e-9] for x in (cross(tt, n0, v / 2, False), cross(tt, n0, v / 2, True)))
    k = min(fall.size, rise.size)
    lap = float(np.diff(up).mean()) if len(up) > 2 else float("nan")
    w = np.where(rise[:k] - fall[:k] < 0, rise[:k] - fall[:k] + lap, rise[:k] - fall[:k])
    n = min(FIT_LAPS, k)
    d, w0 = np.polyfit(np.arange(n), w[:n], 1) if n > 2 else (float("nan"), float("nan"))
    return dict(laps=len(up), lap=lap, counts=counts, steps=len(tt), drift=float(d), w0=float(w0), fit_laps=n)


FIT_LAPS = 10      # drift: the separation's slope over the first laps, as analysis.drift_fit


def race_code16(netlist, work: Path | None = None, corner=("mos_tt", 1.2, 27), tmax: float = 5e-12) -> dict:
    """laps() of a post-layout netlist of the block with the loop in reset (code 16) long
    enough for FIT_LAPS + 1 laps at tt (24 ns of racing at 1.75 ns a lap), at the trim
    characterisation's 5 ps max step: lap, drift (s per lap) and w0 over the first FIT_LAPS."""
    r = laps(netlist, True, corner, t_stop=25e-9, tmax=tmax, work=work)
    if r["laps"] < FIT_LAPS + 1:
        raise paths.ShiverError(f"{netlist}: {r['laps']} laps in 25 ns, {FIT_LAPS + 1} needed for the drift")
    return r
