"""Write rival B's xschem schematics and symbols (kit symbols sg13g2_pr/*.sym,
sg13g2_stdcells/*.sym), one per sub-cell, from the tables below, and netlist
the top in batch with xschem into rival_b.spice.

Every pin of every instance gets a net label (lab_pin.sym) at its exact
coordinate, so the schematics hold no wires; they open and netlist in xschem
like any drawn schematic.  Usage (make rival_b-sch):
    python blocks/rival_b/mksch.py            # write .sch/.sym, netlist
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
XS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "xschem"
RC = XS / "xschemrc"
HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# sizes (um): see notes.md for the reasons
FAST = dict(wn="0.15u", wp="0.58u", l="0.3u")   # wp: rise = fall delay at tt (see notes.md)
SLOW = dict(wn="0.15u", wp="0.15u", l="10u")
BUF0 = dict(wn="0.15u", wp="0.3u", l="0.13u")
BUF1 = dict(wn="0.3u", wp="0.6u", l="0.13u")


def inv(name, a, y, s):
    """An inverter as two kit devices: (symbol, props, {pin: net})."""
    return [("sg13g2_pr/sg13_lv_nmos.sym",
             f"name=MN{name} l={s['l']} w={s['wn']} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X",
             dict(D=y, G=a, S="VSS", B="VSS")),
            ("sg13g2_pr/sg13_lv_pmos.sym",
             f"name=MP{name} l={s['l']} w={s['wp']} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X",
             dict(D=y, G=a, S="VDD", B="VDD"))]


def nor2(name, a, b, y, s):
    """NOR2 from kit devices: parallel nmos, series pmos (2x wide)."""
    wp2 = f"{2 * float(s['wp'][:-1]):g}u"
    n = lambda k, g: ("sg13g2_pr/sg13_lv_nmos.sym",
                      f"name=MN{name}{k} l={s['l']} w={s['wn']} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X",
                      dict(D=y, G=g, S="VSS", B="VSS"))
    return [n("a", a), n("b", b),
            ("sg13g2_pr/sg13_lv_pmos.sym",
             f"name=MP{name}a l={s['l']} w={wp2} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X",
             dict(D=f"m{name}", G=a, S="VDD", B="VDD")),
            ("sg13g2_pr/sg13_lv_pmos.sym",
             f"name=MP{name}b l={s['l']} w={wp2} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X",
             dict(D=y, G=b, S=f"m{name}", B="VDD"))]


def ring(prefix, s, n=5):
    nodes = [f"{prefix}{i}" for i in range(n)]
    return [d for i in range(n) for d in inv(str(i), nodes[i - 1], nodes[i], s)], nodes


def cells():
    fast, fn = ring("f", FAST)
    slow, sn = ring("s", SLOW)
    # CLK = NAND(s0, s1): high except for the ~1/10 of the slow period when
    # s0 and s1 are both high, so the flops' master latches are closed (their
    # internal nodes do not follow the GHz taps) 90% of the time; the capture
    # edge (CLK rising) is s1 falling.
    cbuf = (inv("0", "A", "a0b", BUF0) + inv("1", "B", "a1b", BUF0)
            + nor2("2", "a0b", "a1b", "cn", BUF1) + inv("3", "cn", "CLK", BUF1))
    cap = [("sg13g2_stdcells/sg13g2_dfrbp_1.sym", f"name=XF{i} VDD=VDD VSS=VSS prefix=sg13g2_",
            dict(CLK="CLK", D=f"f{i}", RESET_B="VDD", Q=f"q{i}", Q_N=f"q{i}n")) for i in range(5)]
    xors = [("x01", "q0", "q1"), ("x23", "q2", "q3"), ("x03", "x01", "x23"), ("BIT", "x03", "q4")]
    cap += [("sg13g2_stdcells/sg13g2_xor2_1.sym", f"name=XX{i} VDD=VDD VSS=VSS prefix=sg13g2_",
             dict(X=x, A=a, B=b)) for i, (x, a, b) in enumerate(xors)]
    top = [("rb_fast.sym", "name=XF", {**{n: n for n in fn}, "VDD": "VDD", "VSS": "VSS"}),
           ("rb_slow.sym", "name=XS", {**{n: n for n in sn}, "VDD": "VDD", "VSS": "VSS"}),
           ("rb_cbuf.sym", "name=XB", dict(A="s0", B="s1", CLK="CLK", VDD="VDD", VSS="VSS")),
           ("rb_capture.sym", "name=XC", {**{n: n for n in fn}, "CLK": "CLK", "BIT": "BIT",
                                          "VDD": "VDD", "VSS": "VSS"})]
    return {"rb_fast": (fast, fn + ["VDD", "VSS"]),
            "rb_slow": (slow, sn + ["VDD", "VSS"]),
            "rb_cbuf": (cbuf, ["A", "B", "CLK", "VDD", "VSS"]),
            "rb_capture": (cap, fn + ["CLK", "BIT", "VDD", "VSS"]),
            "rival_b": (top, ["VDD", "VSS", "BIT", "CLK"])}


def sym_pins(sym: str) -> dict:
    """{pin: (x, y)} from a symbol's 'B 5' pin boxes."""
    p = HERE / sym if (HERE / sym).exists() else XS / sym
    out = {}
    for m in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", p.read_text(), re.M):
        x0, y0, x1, y1 = map(float, m.groups()[:4])
        out[m.group(5)] = ((x0 + x1) / 2, (y0 + y1) / 2)
    return out


def write_sym(name, pins):
    h = 20 * len(pins) + 20
    lines = [HEAD.replace("K {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\n'
                          'template="name=x1"\n}'),
             f"B 4 -60 -10 60 {h} {{}}", f"T {{{name}}} -55 -30 0 0 0.25 0.25 {{}}"]
    for i, p in enumerate(pins):
        y = 20 * i + 10
        lines += [f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={p} dir=inout}}",
                  f"L 4 -80 {y} -60 {y} {{}}", f"T {{{p}}} -55 {y - 6} 0 0 0.15 0.15 {{}}"]
    (HERE / f"{name}.sym").write_text("\n".join(lines) + "\n")


def write_sch(name, insts, ports):
    lines = [HEAD]
    k = 0
    for j, p in enumerate(ports):
        lines.append(f"C {{iopin.sym}} -400 {40 * j} 0 0 {{name=p{j} lab={p}}}")
    for i, (sym, props, nets) in enumerate(insts):
        x0, y0 = 300 * (i % 6), 300 * (i // 6)
        lines.append(f"C {{{sym}}} {x0} {y0} 0 0 {{{props}}}")
        for pin, (px, py) in sym_pins(sym).items():
            if pin in nets:
                k += 1
                lines.append(f"C {{lab_pin.sym}} {x0 + px:g} {y0 + py:g} 0 0 "
                             f"{{name=l{k} sig_type=std_logic lab={nets[pin]}}}")
    (HERE / f"{name}.sch").write_text("\n".join(lines) + "\n")


def netlist(top="rival_b") -> Path:
    out = HERE / f"{top}.spice"
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    cmd = ["xschem", "--rcfile", str(RC), "-n", "-s", "-q", "-x", "-o", str(HERE),
           "-N", out.name, str(HERE / f"{top}.sch")]
    p = subprocess.run(cmd, cwd=HERE, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if p.returncode or not out.exists():
        raise RuntimeError(p.stdout + p.stderr)
    # the top as a subcircuit too, so benches instantiate it like the sub-cells
    out.write_text(re.sub(r"^\*\*(\.subckt|\.ends)", r"\1", out.read_text(), flags=re.M))
    return out


def main():
    cs = cells()
    for name, (insts, ports) in cs.items():
        if name != "rival_b":
            write_sym(name, ports)
    for name, (insts, ports) in cs.items():
        write_sch(name, insts, ports)
    write_sym("rival_b", cs["rival_b"][1])
    print(netlist())


if __name__ == "__main__":
    sys.exit(main())
