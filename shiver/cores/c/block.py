"""Rival C as one block on die (issue 28): the trimmed core and its tuning loop as one
hierarchical xschem schematic, netlisted by xschem; the layout takes its devices from it.

    blocks/rival_c_block/rc_ring.sch     the 16-stage racing ring with its trim and fixed
                                         headers, the launch inverters, tap and dummy tap
                                         (own sg13_lv devices + 4 sg13g2_inv_1)
    blocks/rival_c_block/rc_counter.sch  the 8-bit ripple collapse counter + OVF (9 dfrbp_1)
    blocks/rival_c_block/rc_loop.sch     the tuning loop, cell for cell from the yosys
                                         netlist blocks/rival_c_tune/rival_c_tune.spice
    blocks/rival_c_block/rival_c_block.sch  the three symbols, wired

The ring and counter are `design.instances(TRIMMED)` split in two, so the block holds the
devices of blocks/rival_c_trim exactly (tests/test_rival_c_block.py compares the flattened
netlists).  Sub-schematics carry a net label on every pin (written, as the other cells');
the top is wired: each pin's stub runs out and down to a horizontal wire of its net below
the symbols.  `python -m shiver.cores.c.block` (make rival_c_block-sch) writes and netlists.
"""
from __future__ import annotations

import re
from pathlib import Path

from ... import paths
from ...layout import xsch
from . import design, tune

DIR = paths.BLOCKS / "rival_c_block"
NAME = "rival_c_block"
NT = design.n_trim(design.TRIMMED)
TRIM = [f"TRIM{b}" for b in range(NT)]
Q = [f"Q{i}" for i in range(design.NCNT)]
RING_PORTS = ["EN", *TRIM, "tapb", "DIR", "VDD", "VSS"]
COUNTER_PORTS = ["tapb", "EN", *Q, "OVF", "VDD", "VSS"]
LOOP_PORTS = ["SMP", "RESET_B", "FREEZE", *Q, "OVF", "DIR", *TRIM, "LOCK", "FLAG", "VDD", "VSS"]
PORTS = ["EN", "SMP", "RESET_B", "FREEZE", *Q, "OVF", "DIR", *TRIM, "LOCK", "FLAG", "VDD", "VSS"]
OUTS = {"rc_ring": {"tapb", "DIR"}, "rc_counter": {*Q, "OVF"}, "rc_loop": {*TRIM, "LOCK", "FLAG"},
        None: {*Q, "OVF", "DIR", *TRIM, "LOCK", "FLAG"}}
SUBS = (("rc_ring", RING_PORTS), ("rc_counter", COUNTER_PORTS), ("rc_loop", LOOP_PORTS))
KIT_SYM = paths.KIT / "libs.tech" / "xschem" / "sg13g2_stdcells"


def ring_counter():
    """(ring, counter): the trimmed core's instances (design.instances) split into the
    ring's own devices and inv_1 cells, and the dfrbp_1 counter."""
    inst = design.instances(design.TRIMMED)
    return ([i for i in inst if i[0] != "dfrbp_1"], [i for i in inst if i[0] == "dfrbp_1"])


def _loop_net(n: str) -> str:
    """Loop netlist node -> block net: Q_3 -> Q3, TRIM_1 -> TRIM1, _012_ -> lw012."""
    m = re.fullmatch(r"(Q|TRIM)_(\d+)", n)
    if m:
        return m.group(1) + m.group(2)
    return "lw" + n.strip("_") if n.startswith("_") else n


def loop_cells(path: Path = tune.SPICE) -> list:
    """[(cell, name, {pin: net})] of the loop's yosys SPICE netlist (kit pin order);
    a 1 mohm alias (an assign) merges its two nets: no resistor reaches the block."""
    text = paths.need(path, "make rival_c-tune-synth").read_text()
    pins = tune.kit_pins()
    alias = {a: b for a, b in re.findall(r"^R\S* (\S+) (\S+) 1m$", text, re.M)}
    net = lambda n: _loop_net(alias.get(n, n))
    out = []
    for line in text.splitlines():
        tok = line.split()
        if not tok or not tok[0].startswith("X"):
            continue
        cell = tok[-1]
        if len(tok) - 2 != len(pins[cell]):
            raise ValueError(f"{path}: {tok[0]}: {len(tok) - 2} nodes for {cell}'s {len(pins[cell])} pins")
        out.append((cell, tok[0], dict(zip(pins[cell], map(net, tok[1:-1])))))
    if not out:
        raise ValueError(f"{path}: no cell instances")
    return out


# ------------------------------------------------------------------ symbols
def _sym_file(cell: str) -> str:
    """The xschem symbol of a kit cell: the kit's, or (a cell its library has no symbol
    for) ours, std_<cell>.sym in the block folder, pins in the kit SPICE order."""
    return (f"sg13g2_stdcells/{cell}.sym" if (KIT_SYM / f"{cell}.sym").exists()
            else f"std_{cell.removeprefix('sg13g2_')}.sym")


def _std_symbol(cell: str) -> str:
    pins = [p for p in tune.kit_pins()[cell] if p not in ("VDD", "VSS")]
    outs = [p for p in pins if p.startswith("Q") or p == "Y" or p == "X"]
    ins = [p for p in pins if p not in outs]
    fmt = " ".join(f"@@{p}" for p in pins) + " @VDD @VSS @prefix\\\\\\\\" + cell.removeprefix("sg13g2_")
    return _symbol_text(ins, outs, f'type=primitive\nformat="@name {fmt}"\n'
                        'template="name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ "', cell)


def _symbol_text(left, right, k, title, dirs=None) -> str:
    """A box symbol: `left` pins (in) on the left, `right` (out) on the right, 20 apart."""
    h = 20 * max(len(left), len(right))
    L = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", f"K {{{k}\n}}", "V {}", "S {}", "E {}",
         f"B 4 -80 -20 80 {h} {{}}", f"T {{{title}}} -75 -45 0 0 0.25 0.25 {{}}",
         "T {@name} -75 -65 0 0 0.25 0.25 {}"]
    for side, names in ((-1, left), (1, right)):
        for i, n in enumerate(names):
            d = (dirs or {}).get(n, "in" if side < 0 else "out")
            x = 100 * side
            L += [f"B 5 {x - 2.5} {20 * i - 2.5} {x + 2.5} {20 * i + 2.5} {{name={n} dir={d}}}",
                  f"L 4 {x} {20 * i} {80 * side} {20 * i} {{}}",
                  f"T {{{n}}} {75 * side} {20 * i - 6} 0 {1 if side > 0 else 0} 0.2 0.2 {{}}"]
    return "\n".join(L) + "\n"


def sym_pins(text: str) -> dict:
    """{pin: (x, y)} of a symbol's text (its B 5 pin boxes)."""
    return {m.group(5): ((float(m.group(1)) + float(m.group(3))) / 2, (float(m.group(2)) + float(m.group(4))) / 2)
            for m in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", text, re.M)}


def _dir(sub: str, p: str) -> str:
    """A port's direction in sub-cell `sub` (OUTS), or in the top (sub None)."""
    if p in ("VDD", "VSS"):
        return "inout"
    return "out" if p in OUTS[sub] else "in"


def _sub_symbol(name: str, ports: list) -> str:
    dirs = {p: _dir(name, p) for p in ports}
    return _symbol_text([p for p in ports if dirs[p] != "out"], [p for p in ports if dirs[p] == "out"],
                        'type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"',
                        "@symname", dirs)


# ------------------------------------------------------------------ schematics
def _sub_sch(sub: str, insts: list, ports: list, own_syms: set) -> str:
    """A sub-schematic: own MOS (kit symbols) in a line, cells in rows of six, a label on
    every pin, the ports as ipin/opin/iopin."""
    sch = xsch.Sch()
    x = 0
    cells = []
    for kind, nm, pins, p in insts:
        if kind in "np":
            sch.mos(kind, x, -100 if kind == "p" else 100, p["w"], p["l"], *pins, name=nm)
            x += 100
        else:
            cell = kind if kind.startswith("sg13g2_") else design.STD + kind
            conn = pins if isinstance(pins, dict) else dict(zip(design.STD_PINS[kind], pins))
            cells.append((cell, nm, conn))
    for k, (cell, nm, conn) in enumerate(cells):
        x0, y0 = 300 * (k % 6), 400 + 200 * (k // 6)
        sf = _sym_file(cell)
        if not sf.startswith("sg13g2_stdcells/"):
            own_syms.add(cell)
            loc = sym_pins(_std_symbol(cell))
        else:
            loc = sym_pins((KIT_SYM / f"{cell}.sym").read_text())
        sch.lines.append(f"C {{{sf}}} {x0} {y0} 0 0 {{name={nm} VDD=VDD VSS=VSS prefix=sg13g2_}}")
        for pin, net in conn.items():
            if pin not in ("VDD", "VSS"):
                sch.lab(x0 + loc[pin][0], y0 + loc[pin][1], net)
    for i, net in enumerate(ports):
        sch.pin(net, {"inout": "io"}.get(_dir(sub, net), _dir(sub, net)), -400, -400 + 40 * i)
    return sch.text()


def top_sch(syms: dict) -> str:
    """The block: rc_ring, rc_counter, rc_loop side by side, every net wired: a stub from
    each pin out (20 + 10 k) and down to the net's own horizontal wire below the symbols."""
    place = {"rc_ring": ("Xring", 0), "rc_counter": ("Xcnt", 500), "rc_loop": ("Xloop", 1000)}
    L, terms = [], {}
    for sub, (inst, x0) in place.items():
        L.append(f"C {{{sub}.sym}} {x0} 0 0 0 {{name={inst}}}")
        for pin, (px, py) in sym_pins(syms[sub]).items():
            terms.setdefault(pin, []).append((x0 + px, py, 1 if px > 0 else -1))
    ins = [p for p in PORTS if _dir(None, p) == "in"]
    for i, p in enumerate(ins):                 # input ports on the far left
        L.append(f"C {{ipin.sym}} -300 {20 * i} 0 0 {{name=p{i} lab={p}}}")
        terms[p].append((-300, 20 * i, 1))
    for i, p in enumerate(q for q in PORTS if q not in ins):
        sym = "iopin.sym" if p in ("VDD", "VSS") else "opin.sym"
        L.append(f"C {{{sym}}} 1600 {20 * i} 0 0 {{name=p{len(ins) + i} lab={p}}}")
        terms[p].append((1600, 20 * i, -1))
    ybase = 20 * max(len(PORTS), 24) + 40
    k = {}
    for j, (net, ts) in enumerate(sorted(terms.items())):
        yn = ybase + 20 * j
        xs = []
        for x, y, side in sorted(ts):
            col = round(x / 100)
            k[col, side] = k.get((col, side), 0) + 1
            xo = x + side * (10 + 10 * k[col, side])
            L.append(f"N {x} {y} {xo} {y} {{lab={net}}}")
            L.append(f"N {xo} {y} {xo} {yn} {{lab={net}}}")
            xs.append(xo)
        L.append(f"N {min(xs)} {yn} {max(xs)} {yn} {{lab={net}}}")
        L.append(f"C {{lab_wire.sym}} {min(xs)} {yn} 0 0 {{name=l{j} lab={net}}}")
    return xsch.HEAD + "\n".join(L) + "\n"


def write(d: Path = DIR) -> dict:
    """Write the sub-schematics, their symbols, the wired top and its symbol into `d`;
    returns {file: text}."""
    ring, counter = ring_counter()
    loop = [(c, nm, conn, {}) for c, nm, conn in loop_cells()]
    own = set()
    files = {"rc_ring.sch": _sub_sch("rc_ring", ring, RING_PORTS, own),
             "rc_counter.sch": _sub_sch("rc_counter", counter, COUNTER_PORTS, own),
             "rc_loop.sch": _sub_sch("rc_loop", loop, LOOP_PORTS, own)}
    syms = {s: _sub_symbol(s, p) for s, p in SUBS}
    files.update({f"{s}.sym": t for s, t in syms.items()})
    files.update({f"std_{c.removeprefix('sg13g2_')}.sym": _std_symbol(c) for c in sorted(own)})
    files[f"{NAME}.sch"] = top_sch(syms)
    files[f"{NAME}.sym"] = _sub_symbol(None, PORTS)
    d.mkdir(parents=True, exist_ok=True)
    for f, t in files.items():
        (d / f).write_text(t)
    return files


def netlist(d: Path = DIR) -> Path:
    """xschem netlist (simulation form) of the block -> <d>/rival_c_block.spice; the wired
    top must connect every sub-cell pin to the net of its own name (checked)."""
    out = d / f"{NAME}.spice"
    text = xsch.netlist(d / f"{NAME}.sch", out, lvs=False)
    top = re.search(rf"^\.subckt {NAME} .*?^\.ends", text, re.M | re.S).group(0)
    subs = {m.group(1): m.group(2).split() for m in re.finditer(r"^\.subckt (\w+) (.*)$", text, re.M)}
    for line in top.splitlines():
        tok = line.split()
        if tok and tok[0][0] in "xX" and tok[-1] in subs and tok[1:-1] != subs[tok[-1]]:
            bad = [(p, n) for p, n in zip(subs[tok[-1]], tok[1:-1]) if p != n]
            raise RuntimeError(f"{out}: {tok[0]} ({tok[-1]}) wired wrong: pin -> net {bad}")
    return out


def flat(path: Path = DIR / f"{NAME}.spice") -> list[dict]:
    """The block's leaf instances, flattened from its xschem netlist: [{name, sub, kind
    ('n', 'p' or the kit cell), nets {pin: net}, w, l (nm; MOS only)}].  The top wires
    each sub-cell pin to the net of its name (netlist() checks), so a net keeps its
    sub-cell name; an internal net of two sub-cells under one name is an error."""
    text = paths.need(path, "make rival_c_block-sch").read_text().replace("\n+", " ")
    subs = {m.group(1): (m.group(2).split(), m.group(3)) for m in
            re.finditer(r"^\.subckt (\w+) (.*?)\n(.*?)^\.ends", text, re.M | re.S)}
    pins = tune.kit_pins()
    out, owner = [], {}
    for line in subs[NAME][1].splitlines():
        tok = line.split()
        if not tok or tok[0][0] not in "xX" or tok[-1] not in subs:
            continue
        sub = tok[-1]
        for ln in subs[sub][1].splitlines():
            t = ln.split()
            if not t or t[0][0] not in "xX":
                continue
            kv = dict(a.split("=") for a in t if "=" in a)
            nodes = [a for a in t[1:] if "=" not in a]
            model = nodes.pop()
            if model.startswith("sg13_lv_"):
                d = dict(kind=model[8], nets=dict(zip("DGSB", nodes)),
                         w=round(float(kv["w"].rstrip("u")) * 1000), l=round(float(kv["l"].rstrip("u")) * 1000))
            elif model in pins:
                d = dict(kind=model, nets=dict(zip(pins[model], nodes)))
            else:
                raise ValueError(f"{path}: {sub}/{t[0]}: unknown model {model}")
            for n in d["nets"].values():
                if n not in subs[sub][0] and owner.setdefault(n, sub) != sub:
                    raise ValueError(f"{path}: internal net {n} in {owner[n]} and {sub}")
            out.append(dict(name=t[0], sub=sub, **d))
    return out


def main(argv=None) -> int:
    files = write()
    net = netlist()
    print(f"wrote {len(files)} files in {DIR}, netlist {net}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
