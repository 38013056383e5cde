"""xschem schematics of the laid-out cells, written from the same sizes as the
layout (kit symbols sg13g2_pr/sg13_lv_{n,p}mos.sym, nets by lab_pin on each
terminal), and batch netlisting with the kit's xschemrc.  The LVS netlist uses
the symbols' ``lvs_format`` (M-prefixed devices, as the kit LVS deck expects).
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from .. import paths

XSCHEMRC = paths.KIT / "libs.tech" / "xschem" / "xschemrc"
HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
# terminal offsets of the kit symbols (rotation 0)
PINS = {"n": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
        "p": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}}


class Sch:
    def __init__(self):
        self.lines = []
        self.k = 0

    def mos(self, kind, x, y, w, l, D, G, S, B, ng=1, name=None):
        self.k += 1
        model = f"sg13_lv_{kind}mos"
        self.lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name or f'M{self.k}'} "
                          f"l={l / 1000:g}u w={w / 1000:g}u ng={ng} m=1 model={model} spiceprefix=X}}")
        for t, net in zip("DGSB", (D, G, S, B)):
            dx, dy = PINS[kind][t]
            self.lab(x + dx, y + dy, net)

    def lab(self, x, y, net):
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{len(self.lines)} lab={net}}}")

    def pin(self, net, kind, x, y):
        sym = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}[kind]
        self.lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name=p{len(self.lines)} lab={net}}}")

    def text(self):
        return HEAD + "\n".join(self.lines) + "\n"


def inverter_sch(wn=300, wp=600, l=130) -> str:
    s = Sch()
    s.mos("p", 0, -100, wp, l, "out", "in", "vdd", "vdd")
    s.mos("n", 0, 100, wn, l, "out", "in", "vss", "vss")
    for i, (net, k) in enumerate((("in", "in"), ("out", "out"), ("vdd", "io"), ("vss", "io"))):
        s.pin(net, k, -300, -200 + 60 * i)
    return s.text()


def ring_sch(size) -> str:
    """NAND2 (A = out next to vss, B = en next to the output) then n-1
    inverters; nodes n1 .. n<n-1>, out."""
    s = Sch()
    nodes = [f"n{k}" for k in range(1, size.n)] + ["out"]
    x = 0
    s.mos("p", x, -100, size.wp_nand, size.l, "n1", "out", "vdd", "vdd")
    s.mos("p", x + 150, -100, size.wp_nand, size.l, "n1", "en", "vdd", "vdd")
    s.mos("n", x, 100, size.wn_nand, size.l, "n1", "en", "x1", "vss")
    s.mos("n", x, 250, size.wn_nand, size.l, "x1", "out", "vss", "vss")
    for k in range(1, size.n):
        x = 150 * (k + 1)
        s.mos("p", x, -100, size.wp, size.l, nodes[k], nodes[k - 1], "vdd", "vdd")
        s.mos("n", x, 100, size.wn, size.l, nodes[k], nodes[k - 1], "vss", "vss")
    for i, (net, k) in enumerate((("en", "in"), ("out", "out"), ("vdd", "io"), ("vss", "io"))):
        s.pin(net, k, -300, -200 + 60 * i)
    return s.text()


def netlist(sch: Path, out: Path, lvs=True) -> str:
    """Batch xschem netlist of `sch` as a .subckt (top_subckt); returns its text."""
    sch, out = Path(sch).resolve(), Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    tcl = f"set top_subckt 1; set lvs_netlist {int(lvs)}"
    env = dict(os.environ, PDK_ROOT=str(paths.PDK_ROOT), PDK=paths.PDK)
    p = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
                        "--tcl", tcl, "-o", str(out.parent), "-N", out.name, str(sch)],
                       capture_output=True, text=True, env=env, cwd=out.parent, stdin=subprocess.DEVNULL)
    if not out.exists():
        raise RuntimeError(f"xschem netlisting failed:\n{p.stdout}\n{p.stderr}")
    # top_subckt is not honoured outside LVS mode: un-comment the wrapper
    text = re.sub(r"^\*\*(\.subckt|\.ends)", r"\1", out.read_text(), flags=re.M)
    out.write_text(text)
    return text
