"""Rival C's whole block raced at a preset trim code (issue 29, item 2): one noiseless race
of the block (benches/rival_c_block_race.tpl) from its schematic netlist (with the kit's
cells) or a post-layout netlist of it (block_post.post_netlist: schematic net names, kit
cells as instances Xe<i>), the loop's code flops preset by `.ic` and the loop held (SMP low,
FREEZE high, RESET_B high), so the race runs at that code as the trimmed core would.

`flops()` finds the loop's sg13g2_dfrbpq_1 in a netlist by their Q nets (TRIM<i>: code bit
i; s_<NB-1>: the MSB stored inverted; the one other: the vote flop, preset 0 as after
reset); `deck()` writes the .ic of a code on their slave-latch nodes; `race()` runs it and
checks that the preset took (TRIM0..4 read at EN's rise and at the end are the code) ->
count (the counter's bits; OVF = the 256-lap hard stop), count_n0 (rising edges of n0 after
EN: the cross-check), ovf, drift and w0 (analysis.drift_fit over the first 20 laps), lap,
mode (which gap collapsed, from n0 at the end; DIR must agree), steps (accepted time points).
The runs of record (make rival_c_block-drift): shiver.cores.c.block_drift.
"""
from __future__ import annotations

import re
from pathlib import Path
from string import Template

import numpy as np

from ... import netpair, paths, spice
from . import analysis, benches, block, block_post, tune

TPL = paths.BENCHES / "rival_c_block_race.tpl"
SCH = block.DIR / f"{block.NAME}.spice"
POST = paths.BUILD / "rival_c_block_layout" / "block" / "pex" / f"{block.NAME}_post.spice"
FLOP = "sg13g2_dfrbpq_1"
T_EN = 1e-9          # EN rises (the loop's preset and the counter's reset are the operating point)
T_IDLE = 4e-9        # watchdog: n0 idle this long = collapse (rival_c_tran.tpl's)
LAP_MAX = 3.5e-9     # backstop only: tstop = T_EN + laps * LAP_MAX (slowest post-layout lap 3186 ps, benches.T_RUN)
LAPS = 256           # the hard stop: OVF rises on the counter's 256th lap


def subckts(text: str) -> dict:
    """{subckt name: (ports, [cards])} of a netlist text (shiver.netpair.subckts; a
    parameter on the .subckt line is no port)."""
    return {k: ([p for p in ports if "=" not in p], cards) for k, (ports, cards) in netpair.subckts(text).items()}


def flops(netlist) -> dict:
    """{bench path of a loop flop (xb.xloop.x_56_, xb.xe40): (its Q net, code bit or 'vote',
    stored inverted, the bench nodes of its slave latch (n5, n2, n1))} of a netlist of the
    block; the cell's pins and body from the file's own sg13g2_dfrbpq_1 subckt if it has one
    (kpex writes one, pins in its own order, internal nets anonymous), else the kit's; an
    extraction of the flattened block has no flop instance: flat_flops().  Not NB
    code bits and tune.K vote flops, or a cell whose slave latch its wiring does not show:
    an error naming the file."""
    text = paths.need(netlist, "make rival_c_block-sch / make rival_c_block-pex").read_text()
    subs = subckts(text)
    if block.NAME not in subs:
        raise paths.ShiverError(f"{netlist}: no .subckt {block.NAME}")
    own = subs.get(FLOP)
    pins = own[0] if own else stdcells_pins()[FLOP]
    store = storage(own[1] if own else subckts(kit_text())[FLOP][1], f"{netlist}: {FLOP}")
    found = []

    def walk(name, prefix, nets):
        ports, cards = subs[name]
        for c in cards:
            t = [a for a in c.split() if "=" not in a]
            if t[0][0] not in "xX":
                continue
            model, nodes = t[-1], [nets.get(n, n) for n in t[1:-1]]
            if model == FLOP:
                found.append((f"{prefix}{t[0].lower()}", nodes[pins.index("Q")]))
            elif model in subs and not model.startswith("sg13g2_"):
                walk(model, f"{prefix}{t[0].lower()}.", dict(zip(subs[model][0], nodes)))

    walk(block.NAME, "xb.", {})
    nodes = {p: tuple(f"{p}.{n}" for n in store) for p, _ in found}
    if not found and not own and post_form(text):     # the flattened block extracted: flops as transistors
        found, nodes = flat_flops(subs[block.NAME][1], store, netlist)
    out, vote = {}, []
    for path, q in found:
        m = re.fullmatch(r"(TRIM|s)_?(\d)", q)
        if m and int(m.group(2)) < tune.NB and (m.group(1) == "TRIM" or int(m.group(2)) == tune.NB - 1):
            out[path] = (q, int(m.group(2)), int(m.group(1) == "s"))
        else:
            vote.append((path, q))
    bits = sorted(v[1] for v in out.values())
    if bits != list(range(tune.NB)) or len(vote) != tune.K:
        raise paths.ShiverError(f"{netlist}: loop flops {sorted(out.values())} + {vote}: not the "
                                f"{tune.NB} code bits (TRIM0..3, s_4) and {tune.K} vote flop")
    out.update({p: (q, "vote", 0) for p, q in vote})
    return {p: (*v, nodes[p]) for p, v in out.items()}


def post_form(text: str) -> bool:
    """A post-layout netlist (block_post / block_magic write this header) rather than a schematic."""
    return text.lstrip().startswith(f"* {block.NAME} after layout")


def flat_flops(cards: list[str], store: tuple, what) -> tuple[list, dict]:
    """The loop's flops of an extraction of the flattened block (cards: its top subckt's) as
    ([(key, Q net)], {key: bench nodes of its slave latch}): the schematic's sg13g2_dfrbpq_1
    (block.flat()), their Q net and their latch nodes under the names the pairing gave them
    (block_post.cell_net), each of which must be a node of a transistor in the netlist."""
    words = {w.lower() for c in cards if c[0] in "Xx" for w in c.split()[1:5]}
    found, nodes = [], {}
    for f in (f for f in block.flat() if f["kind"] == FLOP):
        ns = tuple(block_post.cell_net(f, n) for n in store)
        miss = [n for n in ns if n.lower() not in words]
        if miss:
            raise paths.ShiverError(f"{what}: flop {f['sub']}/{f['name']}: slave-latch node(s) {miss} on no "
                                    "transistor: the preset cannot be written")
        key = f"xb.{block_post.cell_net(f, '')[:-1]}"
        found.append((key, f["nets"]["Q"]))
        nodes[key] = tuple(f"xb.{n}" for n in ns)
    return found, nodes


def stdcells_pins() -> dict:
    return tune.kit_pins()


def kit_text() -> str:
    return (paths.STDCELL_SPICE / "sg13g2_stdcell.spice").read_text()


def storage(cards: list[str], what: str = FLOP) -> tuple[str, str, str]:
    """The slave latch of a dfrbpq_1 body, found by its wiring (the kit's net5, net2, net1;
    kpex names them \\$12, \\$6, \\$7): n1 = the gate of the output inverter on Q, n5 = the
    gate of the inverter driving n1, n2 = the node a PMOS gated by n5 pulls up from VDD
    (besides n1).  Returns (n5, n2, n1); not exactly one of each is an error."""
    mos = [t[1:4] for t in (c.split() for c in cards) if t[0][0] in "xX" and any(re.fullmatch(r"sg13_lv_[np]mos", a) for a in t)]
    pmos = [t[1:4] for t in (c.split() for c in cards) if t[0][0] in "xX" and "sg13_lv_pmos" in t]

    def one(found, name):
        found = set(found)
        if len(found) != 1:
            raise paths.ShiverError(f"{what}: slave-latch node {name} not found by its wiring ({sorted(found)}): "
                                    "the preset cannot be written")
        return found.pop()
    n1 = one((g for d, g, s_ in mos if "Q" in (d, s_)), "net1 (gate of the output inverter)")
    n5 = one((g for d, g, s_ in mos if n1 in (d, s_)), "net5 (gate of the inverter driving net1)")
    n2 = one((x for d, g, s_ in pmos if g == n5 and "VDD" in (d, s_) for x in (d, s_) if x not in ("VDD", n1)),
             "net2 (pulled up by a PMOS gated by net5)")
    return n5, n2, n1


def stored(fl: dict, code: int) -> dict:
    """{flop path: the bit its slave latch holds} at `code` (vote 0)."""
    if not 0 <= code < 1 << tune.NB:
        raise paths.ShiverError(f"code {code} outside 0..{(1 << tune.NB) - 1}")
    return {p: 0 if b == "vote" else ((code >> b) & 1) ^ inv for p, (_, b, inv, _) in fl.items()}


def ic_lines(fl: dict, code: int, vdd: float) -> list[str]:
    out = []
    for p, val in sorted(stored(fl, code).items()):
        hi, lo = (vdd, 0) if val else (0, vdd)
        n5, n2, n1 = fl[p][3]
        out.append(f".ic v({n5})={hi:g} v({n2})={lo:g} v({n1})={lo:g}")
    return out


def nodes(post: bool) -> list[str]:
    """The bench nodes written: n0, tap, tapb, Q0..7, OVF, DIR, TRIM0..4, EN."""
    ring = "xb." if post else "xb.xring."
    return ([f"{ring}n0", f"{ring}tap", "xb.tapb", *block.Q, "OVF", "DIR", *block.TRIM, "EN"])


def deck(netlist, post: bool, code: int, corner=spice.TT, tmax: float = benches.TMAX, laps: int = LAPS) -> str:
    """The bench of one race; laps: the lap stop, a power of two up to 256 (the counter's bit
    Q<log2 laps> rises; 256: OVF)."""
    if laps not in [1 << k for k in range(1, 9)]:
        raise paths.ShiverError(f"laps {laps}: the lap stop is a counter bit, a power of two 2..256")
    c, v, t = corner
    k = laps.bit_length() - 1
    nl = Path(netlist).resolve()
    ns = nodes(post)
    return Template(TPL.read_text()).substitute(
        what="post-layout" if post else "schematic", netname=nl.name, corner=c, vdd=v, temp=t, code=code,
        lib=spice.model_lib_line(c),
        include=f".include {nl}" + ("" if post else "\n.include sg13g2_stdcell.spice"),
        t_en=f"{T_EN:g}", conn=" ".join("0" if p == "VSS" else p for p in block_post.sch_ports()),
        n0=ns[0], iwd=f"{0.5e-12 / T_IDLE:.4g}", t_idle=f"{T_IDLE:g}", ic="\n".join(ic_lines(flops(nl), code, v)),
        stopq="OVF" if k == 8 else f"Q{k}", laps=laps, vhalf=f"{v / 2:g}", lap_max=f"{LAP_MAX:g}",
        tmax=f"{tmax:g}", tstop=f"{T_EN + laps * LAP_MAX:.6g}", nodes=" ".join(f"v({n})" for n in ns))


def read_code(tab: np.ndarray, j: int, vdd: float, names: list[str]) -> int:
    """The code on TRIM0..4 at row j; a TRIM between 20 % and 80 % of VDD is unreadable."""
    code = 0
    for b, n in enumerate(block.TRIM):
        x = tab[j, 2 * names.index(n) + 1]
        if 0.2 * vdd < x < 0.8 * vdd:
            raise paths.ShiverError(f"{n} at {x:.3f} V (VDD {vdd} V) at t = {tab[j, 0] * 1e9:.3f} ns: unreadable")
        code |= int(x > vdd / 2) << b
    return code


def analyse(tab: np.ndarray, vdd: float, code: int, post: bool, laps: int = LAPS, tstop: float | None = None) -> dict:
    """The race's figures from its wrdata table (x y pairs per vector, nodes(post)).  Fails
    when the preset did not take (TRIM0..4 not the code at EN's rise or at the end), when no
    stop but the backstop ended the run, or when the counter and n0 disagree."""
    names = nodes(post)
    col = lambda n: tab[:, 2 * names.index(n) + 1]
    t = tab[:, 0]
    j0 = int(np.searchsorted(t, T_EN)) - 1
    for j, when in ((j0, "EN's rise"), (len(t) - 1, "the end")):
        got = read_code(tab, j, vdd, names)
        if got != code:
            raise paths.ShiverError(f"the loop's preset did not take: TRIM0..4 read {got} at {when}, code {code}")
    if tstop is not None and t[-1] >= tstop * (1 - 1e-9):
        raise paths.ShiverError(f"the run reached its backstop ({tstop * 1e9:.1f} ns): neither collapse "
                                f"nor the {laps}-lap stop")
    n0 = col(names[0])
    fall, rise = benches.cross(t, n0, vdd / 2, False), benches.cross(t, n0, vdd / 2, True)
    fall, rise = fall[fall > T_EN], rise[rise > T_EN]
    bit = lambda n: int(col(n)[-1] > vdd / 2)
    ovf = bit("OVF")
    count = sum(bit(q) << i for i, q in enumerate(block.Q)) + 256 * ovf
    lap = float(np.median(np.diff(fall))) if fall.size > 2 else float("nan")
    r = benches.Race(fall, rise, count % 256, bool(ovf), float("nan"), 0.0, lap, float("nan"), float("nan"), float(n0[-1]))
    if min(fall.size, rise.size) < 3:
        raise paths.ShiverError(f"n0 made {fall.size} falling and {rise.size} rising edges after EN: no race to fit")
    w0, d = analysis.drift_fit(r)
    stopped = "laps" if count >= laps else "collapse"
    mode = "none (lap stop)" if stopped == "laps" else ("B catches A" if n0[-1] > vdd / 2 else "A catches B")
    dir_ = bit("DIR")
    if stopped == "collapse" and dir_ != int(mode == "A catches B"):
        raise paths.ShiverError(f"DIR {dir_} at the end, but n0 says {mode}")
    return dict(count=count, count_n0=int(rise.size), ovf=ovf, drift=d, w0=w0, lap=lap, mode=mode, dir=dir_,
                stop=stopped, steps=len(t), t_end=float(t[-1]))


def race(netlist, post: bool, code: int, corner=spice.TT, tmax: float = benches.TMAX, laps: int = LAPS,
         work: Path | None = None) -> dict:
    """One noiseless race of the block at `code` (netlist: its schematic netlist, post=False,
    or a post-layout one, post=True); work: the run folder (default under build/work)."""
    d = deck(netlist, post, code, corner, tmax, laps)
    r = spice.run(d, workdir=work)
    tab = r.table("race.dat")
    out = analyse(tab, corner[1], code, post, laps, tstop=T_EN + laps * LAP_MAX)
    if abs(out["count"] - out["count_n0"]) > 1:
        raise paths.ShiverError(f"{Path(netlist).name} code {code}: the counter says {out['count']} laps, "
                                f"n0 rose {out['count_n0']} times after EN")
    return out
