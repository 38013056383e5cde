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

from ... import netpair, paths, resim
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
    [(kind, {pin: net})], caps [(a, b, F)], bad [cards it cannot read]}."""
    subs = {m.group(1): m.group(2) for m in
            re.finditer(r"^\.SUBCKT (\S+)(.*?)^\.ENDS", text, re.M | re.S)}
    if block.NAME not in subs:
        raise paths.ShiverError(f"no .SUBCKT {block.NAME} ... .ENDS in the extracted netlist")
    cellpins = {k: _cards(v)[0].split() for k, v in subs.items() if k != block.NAME and _cards(v)}
    cards = _cards(subs[block.NAME])
    d = dict(ports=cards[0].split() if cards else [], mos=[], cells=[], caps=[], bad=[])
    for c in cards[1:]:
        t = c.split()
        try:
            if t[0][0] in "Cc" and len(t) == 4:
                d["caps"].append((t[1], t[2], value(t[3])))
            elif t[0][0] in "Xx" and len(t) > 6 and re.match(r"sg13_lv_[np]mos$", t[5]):
                kv = dict(a.split("=", 1) for a in t[6:])
                d["mos"].append((*t[1:5], t[5][8], round(value(kv["w"]) * 1e9), round(value(kv["l"]) * 1e9)))
            elif t[0][0] in "Xx" and t[-1] in cellpins and len(t) == len(cellpins[t[-1]]) + 2:
                d["cells"].append((t[-1], dict(zip(cellpins[t[-1]], t[1:-1]))))
            else:
                d["bad"].append(c)
        except (paths.ShiverError, KeyError):
            d["bad"].append(c)
    return d


def _elements(mos, cells) -> list:
    """[(what, {terminal: net}, size)]: MOS groups ('n'/'p', L; netpair.groups) and kit
    cells (kind, None)."""
    return netpair.groups(mos) + [((kind, None), dict(nets), None) for kind, nets in cells]


def match(flat: list[dict], ext: dict) -> tuple[dict, list, list, list]:
    """Pair the schematic's elements with the extraction's from the ports inward
    (shiver.netpair.pair; W compared by check(), not required to pair).
    Returns ({schematic net: extracted net}, [(schematic element, extracted element)],
    unpaired schematic elements, unpaired extracted elements)."""
    sch_mos = [(f["nets"]["D"], f["nets"]["G"], f["nets"]["S"], f["nets"]["B"], f["kind"], f["w"], f["l"])
               for f in flat if f["kind"] in ("n", "p")]
    sch_cells = [(f["kind"], f["nets"]) for f in flat if f["kind"] not in ("n", "p")]
    ports = [p for p in block.PORTS if p in ext["ports"]]
    return netpair.pair(_elements(sch_mos, sch_cells), _elements(ext["mos"], ext["cells"]), ports, sized=False)


def check(path, flat: list[dict] | None = None) -> list[str]:
    """Every problem of the extracted netlist at `path` against the schematic ([] = none)."""
    return _checked(path, flat)[0]


def _checked(path, flat: list[dict] | None) -> tuple[list[str], str, dict]:
    """(check's problems, the netlist's text, the pairing's {schematic net: extracted net})."""
    text = paths.need(path, "make rival_c_block-pex").read_text()
    ext = read(text)
    flat = block.flat() if flat is None else flat
    bad = [f"line not read: {c[:80]}" for c in ext["bad"]]
    bad += [f"port {p} missing from the extracted .SUBCKT line" for p in block.PORTS if p not in ext["ports"]]
    if not ext["caps"]:
        bad.append("no capacitors extracted")
    bad += [f"capacitor {a} {b} {c:g} F not positive" for a, b, c in ext["caps"] if not c > 0]
    fwd, pairs, sch_left, ext_left = match(flat, ext)
    for (what, nets, w), (_, enets, ew) in pairs:
        if what[0] in ("n", "p") and w != ew:
            bad.append(f"{what[0]}mos L={what[1]} nm at {nets}: W {ew} nm extracted, {w} nm drawn in the schematic")
    bad += [f"schematic element not found in the extraction: {what} {nets}" for what, nets, _ in sch_left]
    bad += [f"extracted element not in the schematic: {what} {nets}" for what, nets, _ in ext_left]
    nets = {n for f in flat for n in f["nets"].values()}
    bad += [f"schematic net {n} not found in the extraction" for n in sorted(nets - set(fwd))]
    return bad, text, fwd


def sch_ports(path: Path = block.DIR / f"{block.NAME}.spice") -> list[str]:
    """The block's ports in the order of its xschem netlist's .subckt line."""
    try:
        got = resim.ports(paths.need(path, "make rival_c_block-sch").read_text(), block.NAME)
    except ValueError:
        got = []
    if sorted(got) != sorted(block.PORTS):
        raise paths.ShiverError(f"{path}: its .subckt {block.NAME} line does not hold the block's ports")
    return got


def post_netlist(pex, out, flat: list[dict] | None = None) -> tuple[Path, dict]:
    """The extracted netlist with the schematic's net names (every net found by check's
    pairing; the rest \\$X -> kX) and the block's ports in its xschem netlist's order (kpex's
    extra port nets become internal); instances renamed Xe<i>; values unchanged.  Refuses
    a netlist with any problem of check().  Returns (path, {schematic net: kpex net})."""
    bad, text, fwd = _checked(pex, flat)
    if bad:
        raise paths.ShiverError(f"{pex}: {len(bad)} problems, first: {bad[0]}")
    ren = {v: k for k, v in fwd.items()}
    m = re.search(rf"^\.SUBCKT {block.NAME}\b.*?^\.ENDS {block.NAME}\s*$", text, re.M | re.S)
    top = m.group(0)
    body = top[re.match(r".*(\n\+.*)*\n", top).end():]
    body = re.sub(r"\S+", lambda t: ren.get(t.group(0), t.group(0)), body)
    body = re.sub(r"\\\$(\w+)", r"k\1", body)
    k = iter(range(10 ** 6))
    body = re.sub(r"(?m)^X\S*", lambda t: f"Xe{next(k)}", body)
    body, moved = ground_dangling(body)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {block.NAME} after layout (kpex 2.5D), nets named by shiver.cores.c.block_post;\n"
                   f"* {moved[0]} capacitors to kit-cell internal nets ({moved[1] * 1e15:.3f} fF) moved to VSS, "
                   f"{moved[2]} between two such nets ({moved[3] * 1e15:.3f} fF) dropped\n"
                   f".SUBCKT {block.NAME} {' '.join(sch_ports())}\n{body}{text[m.end():]}")
    return out, fwd


def ground_dangling(body: str, ground: str = "VSS") -> tuple[str, tuple]:
    """kpex 2.5D writes the capacitance of a kit cell's internal net (\\$2 inside
    sg13g2_dfrbp_1) at the top level under the cell's own net name, so one top node gathers
    that net of every instance of every cell that has one, and no device touches it: a
    false path between unrelated nets.  Here a capacitor from a block net to such a node goes
    to `ground` instead (each block net keeps its extracted total), one between two such
    nodes is dropped (the kit cells' internal nets carry no wiring capacitance before layout
    either).  Returns (body, (moved, their F, dropped, their F))."""
    cards = [ln.split() for ln in body.splitlines()]
    on_dev = {n for t in cards if t and t[0][0] in "Xx" for n in t[1:-1] if "=" not in n}
    on_dev |= set(block.PORTS)
    out, mv, dr = [], [0, 0.0], [0, 0.0]
    for ln, t in zip(body.splitlines(), cards):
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
    20 ps before each of those edges (the ripple from the lap before has settled), steps}.
    The counter reads the race through tap, tapb and its nine flops, so counts that step by
    one per lap check the extracted block's wiring end to end."""
    from string import Template

    import numpy as np

    from ... import spice
    c, v, t = corner
    qs = " ".join(f"v(Q{i})" for i in range(len(block.Q)))
    deck = Template(TPL.read_text()).substitute(
        what="post-layout" if post else "schematic", corner=c, vdd=v, temp=t, lib=spice.model_lib_line(c),
        include=f".include {Path(netlist).resolve()}" + ("" if post else "\n.include sg13g2_stdcell.spice"),
        t_en="1n", conn=" ".join("0" if p == "VSS" else p for p in sch_ports()),
        tmax=f"{tmax:g}", tstop=f"{t_stop:g}", n0="xb.n0" if post else "xb.xring.n0", qs=qs)
    r = spice.run(deck, workdir=work)
    tab = r.table("lap.dat")
    tt, n0 = tab[:, 0], tab[:, 1]
    up = tt[1:][(n0[:-1] < v / 2) & (n0[1:] >= v / 2) & (tt[1:] > 1e-9)]
    at = lambda k, ts: np.interp(ts, tt, tab[:, 2 * k + 3]) > v / 2
    counts = [sum(int(at(k, ts - 20e-12)) << k for k in range(len(block.Q))) for ts in up]
    return dict(laps=len(up), lap=float(np.diff(up).mean()) if len(up) > 2 else float("nan"),
                counts=counts, steps=len(tt))
