"""A second extractor for every core (issue 29): Magic 8.3 with the kit's tech file,
its SPICE written in the style of shiver.signoff.pex (kpex), so the readers of kpex's
netlists (blocks/rival_a/layout.py ring_nodes, blocks/rival_b/layout.py post_netlist,
shiver.cores.c.block_post.read) read it too.

- `extract(gds, topcell, run_dir)` runs shiver/magic_ext.tcl: Magic reads the GDS,
  FLATTENS the top cell into a copy `<topcell>_flat` (a hierarchical ext2spice of C's
  block printed four "connect: no such node" warnings and split VSS in two nets; the flat
  copy has one, as the metal does), `extract all`, `ext2spice hierarchy off`, `subcircuit
  top on`, `cthresh 0`, `rthresh 0`.  A log line with "error" (or `_BAD_LOG`'s others), no
  "shiver-magic: done" line, a nonzero exit, or an output it cannot read is an error
  naming the log.  With r=True Magic's extresist adds resistors (see `RES`).
- `convert(text, topcell)` is that output in kpex's style:
  `.SUBCKT <topcell> <ports in Magic's order>` (port names as drawn, never renamed),
  one card per line, MOS as `X<i> D G S B sg13_lv_nmos w= l= as= ad= ps= pd=` in metres
  and m^2 written as kpex writes them (`w=1.5e-07 l=1e-05`; the same parameters in the
  same order; Magic's values kept: it writes as=0/ad=0 on many kit-cell devices and the
  whole shared diffusion on one device of a pair, see TOOL-NOTES), capacitors
  `C<i> a b <fF>f` with zero-valued ones dropped (Magic's trailing "$ **FLOATING"
  comments dropped), resistors `R<i> a b <ohm>`, `.ENDS <topcell>`, then
  shiver.pex_order.canonical.  Any other card is an error.
- Node names: Magic's internal names are made ngspice-safe and kept recognisable:
  `#` -> `_h`, `/` and `.` (hierarchy separators; ngspice reads `.` in a node of a
  subckt as its own separator) -> `__`, any other character outside [A-Za-z0-9_] ->
  `_x<hex>`: `a_123_n45#` -> `a_123_n45_h`, `rc_r1_0/sg13g2_inv_1_0.A` ->
  `rc_r1_0__sg13g2_inv_1_0__A`.  Two nets that map to one name, or a port that would
  need a new name, are an error.
- Kit cells come out flattened to their transistors (no `X... sg13g2_inv_1` instances);
  a reader that needs kit-cell instances (block_post.match) cannot pair them.
- `net_caps(path)` sums the capacitance touching each net (both ends of every
  capacitor); `wl_sums(path)` the MOS W per (model, L), kit-cell subckts expanded: both
  read kpex's netlists too.
- `python -m shiver.magic_pex GDS TOPCELL OUTDIR [--r]` prints devices, capacitors,
  total C, ports and wall time.  Measured numbers: reports/magic_pex.md.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import time
from collections import defaultdict
from decimal import Decimal
from pathlib import Path

from . import paths, pex_order

MAGIC = "magic"
KIT = "ihp-sg13g2"
SCRIPT = Path(__file__).with_name("magic_ext.tcl")
# Magic's extresist on the flattened copy (extract(r=True)): labels carried to the .sim
# file that extresist reads, a 10x tolerance, every net, resistors written by ext2spice.
RES = "ext2sim labels on\next2sim\nextresist tolerance 10\nextresist all\next2spice extresist on"
DONE = "shiver-magic: done"
# log lines that end a run: Tcl/Magic errors, a split net, a command Magic did not take
_BAD_LOG = re.compile(r"error|no such node|isn't a valid|usage:", re.I)
_MOS = re.compile(r"sg13_(?:lv|hv)_[np]mos$")
_FLOATING = re.compile(r"\s+\$?\s*\*\*FLOATING\s*$")   # Magic's remark on some substrate caps
MOS_KEYS = ("w", "l", "as", "ad", "ps", "pd")      # kpex's parameters, in kpex's order
_SCALE = {"t": "1e12", "g": "1e9", "meg": "1e6", "k": "1e3", "m": "1e-3", "u": "1e-6",
          "n": "1e-9", "p": "1e-12", "f": "1e-15", "": "1"}


class MagicError(RuntimeError):
    """Magic failed or wrote something that cannot be read; the message names the log."""


def magicrc(kit: str | None = None) -> Path:
    """The kit's magicrc; a kit other than ihp-sg13g2, or one not under $PDK_ROOT, is refused."""
    kit = kit or paths.PDK
    if kit != KIT:
        raise paths.ShiverError(f"kit {kit!r}: the Magic extraction is set up for {KIT} only "
                                "(export PDK=ihp-sg13g2)")
    rc = paths.PDK_ROOT / kit / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not rc.is_file():
        raise paths.ShiverError(f"{rc} is missing: no {kit} kit with Magic files under PDK_ROOT={paths.PDK_ROOT}")
    return rc


def spice_number(text: str) -> Decimal:
    """A SPICE number as an exact decimal: 0.42u, 60.89999f, 1.2e-07, 10meg."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return Decimal(m.group(1)) * Decimal(_SCALE[m.group(2) or ""])


def _si(x: Decimal) -> str:
    """A value in kpex's form (1.5e-07, 1e-05, 2.04e-13)."""
    return "%.12g" % float(x)


def safe_name(net: str) -> str:
    """Magic's node name made ngspice-safe (see the module docstring)."""
    out = []
    for ch in net:
        if ch.isascii() and (ch.isalnum() or ch == "_"):
            out.append(ch)
        else:
            out.append({"#": "_h", "/": "__", ".": "__"}.get(ch, f"_x{ord(ch):02x}"))
    return "".join(out)


def _cards(text: str) -> list[str]:
    out = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not out:
                raise MagicError(f"continuation line with no card before it: {line[:80]}")
            out[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            out.append(line.strip())
    return out


def convert(text: str, topcell: str, source: str = "Magic's output") -> str:
    """Magic's flat ext2spice text -> kpex-style netlist text of `topcell` (module docstring)."""
    cards = _cards(text)
    if not cards or not cards[0].lower().startswith(".subckt"):
        raise MagicError(f"{source}: no .subckt line (empty or not Magic's SPICE)")
    if cards[-1].lower().split()[0] != ".ends" or sum(c.lower().startswith(".ends") for c in cards) != 1:
        raise MagicError(f"{source}: does not end in one .ends (truncated?)")
    ports = cards[0].split()[2:]
    names: dict[str, str] = {}

    def net(n):
        s = names.get(n) or names.setdefault(n, safe_name(n))
        return s
    for p in ports:
        if safe_name(p) != p:
            raise MagicError(f"{source}: port {p!r} is not an ngspice-safe name (ports are not renamed)")
        net(p)
    mos, caps, res = [], [], []
    for c in cards[1:-1]:
        t = _FLOATING.sub("", c).split(" $", 1)[0].split()
        try:
            if t[0][0] in "Xx" and len(t) >= 8 and _MOS.match(t[5]):
                kv = dict(a.split("=", 1) for a in t[6:])
                if set(kv) - set(MOS_KEYS) or not {"w", "l"} <= set(kv):
                    raise ValueError(f"parameters {sorted(kv)}")
                par = " ".join(f"{k}={_si(spice_number(kv[k]))}" for k in MOS_KEYS if k in kv)
                mos.append(f"{' '.join(net(n) for n in t[1:5])} {t[5]} {par}")
            elif t[0][0] in "Cc" and len(t) == 4:
                v = spice_number(t[3])
                if v < 0:
                    raise ValueError("negative capacitance")
                if v:
                    a, b = sorted((net(t[1]), net(t[2])))
                    caps.append((a, b, v))
            elif t[0][0] in "Rr" and len(t) == 4:
                v = spice_number(t[3])
                if not v > 0:
                    raise ValueError("resistance not positive")
                res.append((*sorted((net(t[1]), net(t[2]))), v))
            else:
                raise ValueError("not a MOS, capacitor or resistor card")
        except (ValueError, IndexError) as e:
            raise MagicError(f"{source}: card not read ({e}): {c[:100]}") from None
    clash = defaultdict(set)
    for n, s in names.items():
        clash[s].add(n)
    clash = {s: ns for s, ns in clash.items() if len(ns) > 1}
    if clash:
        raise MagicError(f"{source}: nets that would share one ngspice name: {sorted(clash.items())[:3]}")
    out = [f"* {topcell} extracted by Magic 8.3 (shiver.magic_pex): flattened, kit cells as transistors",
           f".SUBCKT {topcell} {' '.join(ports)}"]
    out += [f"X{i} {m}" for i, m in enumerate(sorted(mos), 1)]
    out += [f"C{i} {a} {b} {float(v) * 1e15:.6g}f" for i, (a, b, v) in enumerate(sorted(caps), 1)]
    out += [f"R{i} {a} {b} {float(v):.6g}" for i, (a, b, v) in enumerate(sorted(res), 1)]
    out.append(f".ENDS {topcell}")
    return pex_order.canonical("\n".join(out) + "\n")


def extract(gds, topcell: str, run_dir, r: bool = False, kit: str | None = None,
            script: Path | None = None) -> Path:
    """Magic's flat extraction of `topcell` in `gds` into `run_dir`; returns the netlist
    (run_dir/<topcell>_magic.spice, kpex style; Magic's own text next to it as
    <topcell>_magic.raw.spice, its log magic.log).  `script`: another template (a test's
    patched copy)."""
    rc = magicrc(kit)
    gds = paths.need(Path(gds).resolve(), "the block's layout.py build()")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    raw, out, log = (run_dir / f"{topcell}_magic.raw.spice", run_dir / f"{topcell}_magic.spice",
                     run_dir / "magic.log")
    for f in (raw, out, log, run_dir / f"{topcell}_flat.ext"):
        f.unlink(missing_ok=True)
    exe = shutil.which(MAGIC)
    if exe is None:
        raise MagicError(f"{MAGIC!r} is not on PATH: install Magic 8.3 (the kit's Magic flow)")
    fields = {"GDS": str(gds), "TOP": topcell, "DIR": str(run_dir), "OUT": str(raw),
              "RES": RES if r else ""}
    tcl = Path(script or SCRIPT).read_text()
    for k, v in fields.items():
        if any(ch in v for ch in "{}[]$\\\"") or (k != "RES" and "\n" in v):
            raise paths.ShiverError(f"{k} {v!r}: a character Magic's Tcl would read as code")
        tcl = tcl.replace(f"@{k}@", v)
    if re.search(r"@[A-Z]+@", tcl):
        raise MagicError(f"{script or SCRIPT}: a field left unfilled: {re.search(r'@[A-Z]+@', tcl).group(0)}")
    (run_dir / "extract.tcl").write_text(tcl)
    p = subprocess.run([exe, "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], cwd=run_dir,
                       stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log.write_text(p.stdout + p.stderr)
    lines = (p.stdout + p.stderr).splitlines()
    bad = [ln for ln in lines if _BAD_LOG.search(ln)]
    if p.returncode != 0 or bad or DONE not in lines or not raw.is_file():
        why = (f"exit {p.returncode}" if p.returncode else f"log line: {bad[0].strip()[:120]}" if bad
               else "the script did not finish" if DONE not in lines else f"no output {raw.name}")
        raise MagicError(f"Magic extraction of {topcell} failed ({why}); see {log}")
    out.write_text(convert(raw.read_text(errors="replace"), topcell, source=f"{raw} (log {log})"))
    return out


def _subckts(text: str) -> dict[str, tuple[list, list]]:
    """{name: (ports, cards)} of every .SUBCKT ... .ENDS in a netlist."""
    subs, cur = {}, None
    for c in _cards(text):
        lo = c.lower()
        if lo.startswith(".subckt"):
            t = c.split()
            cur = subs.setdefault(t[1], (t[2:], []))
        elif lo.startswith(".ends"):
            cur = None
        elif cur is not None:
            cur[1].append(c)
    return subs


def _top(subs: dict, top: str | None) -> str:
    if top is None:
        used = {c.split()[-1] for _, cards in subs.values() for c in cards if c[0] in "Xx"}
        tops = [s for s in subs if s not in used]
        if len(tops) != 1:
            raise paths.ShiverError(f"netlist with top subckts {tops}: name the one to read")
        top = tops[0]
    if top not in subs:
        raise paths.ShiverError(f"no .SUBCKT {top} in the netlist")
    return top


def net_caps(path, top: str | None = None) -> dict[str, float]:
    """{net: F} of the top subckt (or `top`): the capacitance touching each net, every
    capacitor counted on both its ends (once on a net when both ends are that net)."""
    subs = _subckts(paths.need(path, "shiver.magic_pex.extract or shiver.signoff.pex").read_text())
    out = defaultdict(float)
    for c in subs[_top(subs, top)][1]:
        t = c.split("$ ")[0].split()
        if t[0][0] in "Cc":
            if len(t) != 4:
                raise paths.ShiverError(f"{path}: capacitor card not read: {c[:80]}")
            v = float(spice_number(t[3]))
            for n in {t[1], t[2]}:
                out[n] += v
    return dict(out)


def wl_sums(path, top: str | None = None) -> dict[tuple[str, float], float]:
    """{(model, L m): summed W m} of every MOS under the top subckt, instances of subckts
    defined in the same file (kpex's kit cells) expanded."""
    subs = _subckts(paths.need(path, "shiver.magic_pex.extract or shiver.signoff.pex").read_text())

    def sums(name, depth=0):
        if depth > 20:
            raise paths.ShiverError(f"{path}: subckt {name} nested too deep")
        out = defaultdict(float)
        for c in subs[name][1]:
            t = c.split()
            if t[0][0] not in "Xx":
                continue
            if len(t) > 6 and _MOS.match(t[5]):
                kv = dict(a.split("=", 1) for a in t[6:])
                out[(t[5], round(float(spice_number(kv["l"])), 12))] += float(spice_number(kv["w"]))
            elif t[-1] in subs:
                for k, v in sums(t[-1], depth + 1).items():
                    out[k] += v
            else:
                raise paths.ShiverError(f"{path}: instance of an undefined subckt: {c[:80]}")
        return out
    return dict(sums(_top(subs, top)))


def summary(path) -> dict:
    """{devices, caps, resistors, total_F, ports} of a netlist in this style."""
    subs = _subckts(Path(path).read_text())
    top = _top(subs, None)
    ports, cards = subs[top]
    kind = lambda c: "mos" if c[0] in "Xx" else c[0].upper()
    n = defaultdict(int)
    for c in cards:
        n[kind(c)] += 1
    tot = sum(float(spice_number(c.split()[3])) for c in cards if c[0] in "Cc")
    return dict(devices=n["mos"], caps=n["C"], resistors=n["R"], total_F=tot, ports=ports)


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description="Magic 8.3 flat extraction in kpex's netlist style")
    ap.add_argument("gds")
    ap.add_argument("topcell")
    ap.add_argument("outdir")
    ap.add_argument("--r", action="store_true", help="add Magic's extresist resistors")
    a = ap.parse_args(argv)
    t0 = time.perf_counter()
    net = extract(a.gds, a.topcell, a.outdir, r=a.r)
    wall = time.perf_counter() - t0
    s = summary(net)
    print(f"{net}\ndevices {s['devices']}  capacitors {s['caps']}  resistors {s['resistors']}  "
          f"total C {s['total_F'] * 1e15:.2f} fF  wall {wall:.1f} s\n"
          f"ports ({len(s['ports'])}): {' '.join(s['ports'])}")
    return 0


if __name__ == "__main__":
    from . import cli
    with cli.entry():
        try:
            raise SystemExit(main())
        except MagicError as e:
            raise paths.ShiverError(str(e)) from None
