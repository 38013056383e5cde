"""Sign-off wrappers: the kit's KLayout DRC and LVS scripts, klayout-pex, and
parsers of what they write.  Everything runs in its own folder under build/.

- `drc()`  runs libs.tech/klayout/tech/drc/run_drc.py with every rule group of
  the kit's deck except those in `DRC_OFF` (density: a finished tile's job),
  antenna included, and returns {rule: count} read from the .lyrdb databases.
- `tie_runs()` measures, on a GDS, how far each tie diffusion runs beyond its
  nearest contact (the kit's latch-up rule LU.d / LU.d1).
- `lvs()`  runs libs.tech/klayout/tech/lvs/run_lvs.py --run_mode=deep (`LVS_MODE`;
  strict top-level ports) and returns an `LvsResult` read from the .lvsdb.
- `pex()`  runs ``kpex`` with the specification's extraction_args (``--pdk ihp_sg13g2
  --2.5D --mode CC``) from the kpex venv and returns the extracted SPICE netlist path,
  in canonical form (shiver.pex_order; kpex's own text kept next to it as *.kpex.spice);
  what a post-layout bench refuses in such a netlist: shiver.pex_check.
"""
from __future__ import annotations

import ast
import os
import shutil
import subprocess
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import paths, pex_order
from .gdsfile import flat_copy, readable  # noqa: F401  (signoff.flat_copy for the layouts)

EDA_PY = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
RUN_DRC = paths.KLAYOUT_TECH / "drc" / "run_drc.py"
RUN_LVS = paths.KLAYOUT_TECH / "lvs" / "run_lvs.py"
SIGNOFF = paths.BUILD / "signoff"
KPEX_VENV = paths.BUILD / "kpex-venv"
KPEX = KPEX_VENV / "bin" / "kpex"
# LVS run mode (the kit's default is flat) and why; the sign-off reports quote both
LVS_MODE = "deep"
LVS_MODE_WHY = ("hierarchical: in the kit's flat mode the stdcell pin labels flatten into the "
                "top cell and rename B's and C's ports")


def _python():
    return EDA_PY if Path(EDA_PY).exists() else "python3"


def _run(cmd, cwd, log):
    """Run a sign-off tool in `cwd`; no wall-clock limit (its work is set by the layout)."""
    cwd.mkdir(parents=True, exist_ok=True)
    p = subprocess.run([str(c) for c in cmd], cwd=cwd, capture_output=True, text=True)
    (cwd / log).write_text(p.stdout + p.stderr)
    return p


def parse_lyrdb(path) -> Counter:
    """{category: number of items} from a KLayout report database."""
    root = ET.parse(path).getroot()
    counts = Counter()
    for item in root.iter("item"):
        cat = item.findtext("category", "").strip().strip("'")
        counts[cat] += 1
    return counts


# The kit deck's rule groups: each switch of run_drc.py that turns one on or
# off (its "--no_<g>" / "--disable_<g>" options, "Disable ...", and its "--<g>"
# options, "Enable ..."; read from the kit script by `kit_drc_groups()`).
# We run every one of them except these, each with its reason:
DRC_OFF = {
    "density": "density and fill apply to a finished tile (filled there), not to one core",
    "density_sanity": "boundary markers of the density deck, which is off",
}
DRC_ON = ("feol", "beol", "extra_rules", "recommended", "offgrid", "angle", "antenna")


def kit_drc_groups(script=None) -> dict:
    """{group: (option, on by default)} of the kit's run_drc.py: its store_true
    options whose help starts with "Disable" (on unless passed) or "Enable"
    (off unless passed), parsed from the script (`ast`), not typed."""
    tree = ast.parse(Path(script or RUN_DRC).read_text())
    out = {}
    for n in ast.walk(tree):
        if not (isinstance(n, ast.Call) and getattr(n.func, "attr", "") == "add_argument"):
            continue
        kw = {k.arg: k.value.value for k in n.keywords if isinstance(k.value, ast.Constant)}
        opt = n.args[0].value if n.args and isinstance(n.args[0], ast.Constant) else ""
        help_ = kw.get("help", "")
        if kw.get("action") != "store_true" or not help_.startswith(("Disable", "Enable")):
            continue
        on = help_.startswith("Disable")
        g = opt.removeprefix("--")
        g = g.removeprefix("no_").removeprefix("disable_") if on else g
        out[g] = (opt, on)
    return out


def drc_options(groups=None) -> list:
    """run_drc.py options that run the groups of DRC_ON and not those of DRC_OFF;
    a group of the kit in neither list (or a listed one the kit lacks) is an error."""
    groups = kit_drc_groups() if groups is None else groups
    known = set(DRC_ON) | set(DRC_OFF)
    if set(groups) != known:
        raise RuntimeError(f"kit DRC groups {sorted(groups)} != ours {sorted(known)}: "
                           "list each in signoff.DRC_ON or DRC_OFF (with its reason)")
    return [opt for g, (opt, on) in groups.items() if on == (g in DRC_OFF)]


def drc(gds, topcell, run_dir=None, mp=2) -> Counter:
    readable(gds, topcell)
    run_dir = Path(run_dir or SIGNOFF / f"drc_{topcell}").resolve()
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    p = _run([_python(), RUN_DRC, f"--path={Path(gds).resolve()}", f"--topcell={topcell}",
              f"--run_dir={run_dir}", "--run_mode=deep", *drc_options(), f"--mp={mp}"],
             run_dir, "run_drc.out")
    dbs = [f for f in run_dir.glob("*.lyrdb")]
    if not dbs:
        raise RuntimeError(f"DRC produced no result database in {run_dir}:\n"
                           + (p.stdout + p.stderr)[-3000:])
    # a merged database, if present, holds everything; else sum the parts
    merged = [f for f in dbs if "_full" in f.stem or f.stem.endswith("_main")]
    counts = Counter()
    for f in merged[:1] or dbs:
        counts.update(parse_lyrdb(f))
    return counts


def lu_d_limit_nm() -> int:
    """The kit's LU.d / LU.d1 limit (nm), layout rules section 7.2 Latch-up: "Max.
    extension of NWell tie Activ tie beyond Cont" / "... of an substrate tie Activ
    beyond Cont" (libs.tech/klayout/tech/drc/docs/extra_rules.md; magic:
    libs.tech/magic/ihp-sg13g2-drc.tech, "Latchup rules", "Extension of tie
    diffusion beyond tie contact < 6.0um (LU.d, LU.d1)"), value from
    rule_decks/sg13g2_tech_default.json 'LU_d'."""
    import json
    rules = json.loads((paths.KLAYOUT_TECH / "drc" / "rule_decks" /
                        "sg13g2_tech_default.json").read_text())["drc_rules"]
    return round(rules["LU_d"] * 1000)


def tie_runs(gds, topcell) -> list:
    """[(run nm, kind, tie bbox, bbox of its farthest points)] for every tie of
    `topcell`, longest run first.
    Ties from the drawn layers: n+ VDD tie = Activ in NWell outside pSD, p+ VSS
    tie = Activ in pSD outside NWell, both outside GatPoly; each merged tie is
    one diffusion.  Its run = the largest distance (square metric, from a
    contact's edge) of any of its points from the nearest Cont on it, exact to
    1 nm (bisection); a tie without a contact runs its whole length.
    Checked against the kit's decks on lone ties 6.000 / 6.005 / 6.1 um past their
    contact: magic (ihp-sg13g2-drc.tech, LU.d) flags the 6.005 and 6.1 um ties, as
    run > LU.d here does; the KLayout LU.d (sg13g2_maximal.drc: contacts grown in
    0.21 um steps) flags only the 6.1 um ones."""
    import klayout.db as kdb
    from .layout.tech import LAYERS
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(topcell)

    def reg(name):
        li = ly.find_layer(*LAYERS[name])
        return kdb.Region() if li is None else kdb.Region(top.begin_shapes_rec(li)).merged()
    act, psd, nw, poly, cont = (reg(n) for n in ("Activ", "pSD", "NWell", "GatPoly", "Cont"))
    out = []
    for kind, ties in (("n+ VDD", (act & nw) - psd - poly), ("p+ VSS", (act & psd) - nw - poly)):
        for t in ties.merged().each():
            tie = kdb.Region(t)
            c = cont & tie
            bb = t.bbox()
            lo, hi = 0, max(bb.width(), bb.height())
            if not c.is_empty():
                while lo < hi:          # smallest d with the tie inside its contacts grown by d
                    d = (lo + hi) // 2
                    lo, hi = (lo, d) if (tie - c.sized(d, d, 2)).is_empty() else (d + 1, hi)
            far = (tie - c.sized(hi - 1, hi - 1, 2)).bbox() if hi else bb
            out.append((hi, kind, bb, far))
    return sorted(out, key=lambda r: -r[0])


@dataclass
class LvsResult:
    match: bool
    log: str
    run_dir: Path
    device_mismatches: list = field(default_factory=list)  # (layout, schematic, {W/L diffs})
    mismatch_nets: dict = field(default_factory=dict)      # schematic device -> its terminal nets
    net_mismatches: list = field(default_factory=list)
    pin_mismatches: list = field(default_factory=list)
    unmatched_devices: list = field(default_factory=list)
    layout_devices: list = field(default_factory=list)     # (model, params dict)

    def __bool__(self):
        return self.match


def read_lvsdb(path) -> dict:
    """Cross-reference summary of an .lvsdb: per-kind lists of non-matching pairs
    and the extracted layout devices with parameters."""
    import klayout.db as kdb
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(path))
    xref = lvs.xref()
    out = dict(device_mismatches=[], mismatch_nets={}, net_mismatches=[], pin_mismatches=[],
               unmatched_devices=[], layout_devices=[])
    good = (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)
    for cp in xref.each_circuit_pair():
        for dp in xref.each_device_pair(cp):
            a, b = dp.first(), dp.second()
            if a is None or b is None:
                out["unmatched_devices"].append((a and a.expanded_name(), b and b.expanded_name()))
            elif dp.status() != kdb.NetlistCrossReference.Match:
                # a paired device with a warning is a parameter (W/L) mismatch
                diff = {k: (a.parameter(k), b.parameter(k)) for k in ("W", "L")
                        if abs(a.parameter(k) - b.parameter(k)) > 1e-6}
                out["device_mismatches"].append((a.expanded_name(), b.expanded_name(), diff))
                out["mismatch_nets"][b.expanded_name()] = sorted(
                    {b.net_for_terminal(t.id()).expanded_name()
                     for t in b.device_class().terminal_definitions() if b.net_for_terminal(t.id())})
        for np_ in xref.each_net_pair(cp):
            if np_.status() not in good:
                a, b = np_.first(), np_.second()
                out["net_mismatches"].append((a and a.expanded_name(), b and b.expanded_name()))
        for pp in xref.each_pin_pair(cp):
            if pp.status() not in good:
                a, b = pp.first(), pp.second()
                out["pin_mismatches"].append((a and a.expanded_name(), b and b.expanded_name()))
    for c in lvs.netlist().each_circuit():
        for dv in c.each_device():
            dc = dv.device_class()
            params = {p.name: dv.parameter(p.name) for p in dc.parameter_definitions()}
            out["layout_devices"].append((dc.name, params))
    return out


def lvs(gds, netlist, topcell, run_dir=None, extra=(), mode=LVS_MODE) -> LvsResult:
    paths.need(netlist, "the cell's build() (make lvs; a core's blocks/<core>/layout.py)")
    readable(gds, topcell)
    run_dir = Path(run_dir or SIGNOFF / f"lvs_{topcell}")
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    p = _run([_python(), RUN_LVS, f"--layout={Path(gds).resolve()}",
              f"--netlist={Path(netlist).resolve()}", f"--topcell={topcell}",
              f"--run_dir={run_dir}", f"--run_mode={mode}", *extra], run_dir, "run_lvs.out")
    log = p.stdout + p.stderr
    logs = "".join(f.read_text(errors="replace") for f in run_dir.glob("*.log"))
    match = "Congratulations! Netlists match." in logs and "don't match" not in logs
    dbs = list(run_dir.glob("*.lvsdb"))
    info = read_lvsdb(dbs[0]) if dbs else {}
    return LvsResult(match, log + logs, run_dir, **info)


def kpex_installed() -> bool:
    return KPEX.exists()


def pex_args() -> list[str]:
    """kpex's extraction arguments: the specification's `extraction_args` (conditions)."""
    from . import spec
    return [str(a) for a in spec.conditions()["extraction_args"]]


def pex(gds, topcell, run_dir=None, schematic=None, args=None) -> Path:
    """2.5D extraction with klayout-pex (the specification's extraction_args, or `args`:
    its extraction_rc_args for R + C), which runs the kit LVS deck for connectivity first;
    returns the extracted SPICE netlist."""
    if schematic:
        paths.need(schematic, "the cell's build() (make pex; a core's blocks/<core>/layout.py)")
    run_dir = Path(run_dir or SIGNOFF / f"pex_{topcell}").resolve()     # kpex runs in it: --out-dir absolute
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    if not kpex_installed():
        raise RuntimeError(f"klayout-pex is not installed in {KPEX_VENV} (make kpex)")
    cmd = [KPEX, "extract", *(pex_args() if args is None else [str(a) for a in args]), "--gds", Path(gds).resolve(),
           "--cell", topcell, "--out-dir", run_dir, "--threads", "1"]
    # One thread, as every other tool run here; the card order is made canonical below.
    if schematic:
        cmd += ["--schematic", Path(schematic).resolve()]
    p = _run(cmd, run_dir, "kpex.out")
    nets = sorted(run_dir.rglob("*_k25d_pex_netlist.spice"))
    if p.returncode != 0 or not nets:
        raise RuntimeError(f"kpex failed in {run_dir}:\n{(p.stdout + p.stderr)[-3000:]}")
    raw = nets[0].with_name(nets[0].name.replace(".spice", ".kpex.spice"))
    os.replace(nets[0], raw)
    nets[0].write_text(pex_order.canonical(raw.read_text()))
    return nets[0]


def extracted(name, build, lvs_netlist, out, rerun=True, flat=False) -> Path:
    """kpex 2.5D netlist of core `name` drawn afresh by its layout's build() into
    `out` (LVS netlist from its lvs_netlist()); rerun=False reuses a netlist
    already there; flat: extract flat_copy() of the drawn GDS.  One helper for the
    three cores' blocks/<core>/layout.py."""
    out = Path(out)
    net = out / "pex" / f"{name}__{name}" / f"{name}_k25d_pex_netlist.spice"
    if rerun or not net.exists():
        b = build(out)
        gds = flat_copy(b["gds"], b["topcell"], b["dir"] / "flat") if flat else b["gds"]
        net = pex(gds, b["topcell"], b["dir"] / "pex", schematic=lvs_netlist(b["dir"]))
    return Path(net)


def once_per_run(folder, make):
    """make(rerun) once per pytest run: the xdist workers of one run share its
    result under a file lock in `folder` (rerun=False for all but the first);
    a later run (another PYTEST_XDIST_TESTRUNUID) calls make(True) afresh."""
    import fcntl
    import os
    d = Path(folder)
    d.mkdir(parents=True, exist_ok=True)
    run = os.environ.get("PYTEST_XDIST_TESTRUNUID", f"pid{os.getpid()}")
    mark = d / "extracted_by_run"
    with open(d / ".lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        fresh = mark.exists() and mark.read_text() == run
        out = make(not fresh)
        mark.write_text(run)
        return out


# --- the cells of this project and the whole flow per cell -------------------
def build(cell: str, out=None, size=None, draw=None) -> dict:
    """Draw `cell` ("inv" or "ring") into build/signoff/<cell>/ (or `out`) and netlist its
    xschem schematic for LVS.  `draw`: the module whose inverter_cell / ring_cell draw it
    (default shiver.layout.cells; a test passes a patched copy to plant a fault).
    Returns paths: gds, sch, lvs (netlist), topcell, area (um^2)."""
    from .layout import cells, mos, xsch
    draw = draw or cells
    out = Path(out or SIGNOFF / cell)
    out.mkdir(parents=True, exist_ok=True)
    ly = mos.new_layout()
    if cell == "inv":
        c = draw.inverter_cell(ly, name="inv")
        text = xsch.inverter_sch()
    elif cell == "ring":
        size = size or cells.RingSize()
        c = draw.ring_cell(ly, size, name="ring")
        text = xsch.ring_sch(size)
    else:
        raise ValueError(cell)
    committed = paths.BLOCKS / cell / f"{cell}.sch"
    # the committed schematic is used when it is the one for these sizes
    sch = committed if committed.exists() and committed.read_text() == text else out / f"{cell}.sch"
    if sch != committed:
        sch.write_text(text)
    gds = mos.write(c, out / f"{cell}.gds")
    lvs_net = out / f"{cell}_lvs.spice"
    xsch.netlist(sch, lvs_net)
    return dict(gds=Path(gds), sch=sch, lvs=lvs_net, topcell=cell, area=cells.area_um2(c), dir=out)


def main(argv=None):
    import argparse
    import json
    ap = argparse.ArgumentParser(description="kit DRC / LVS and kpex on our cells")
    ap.add_argument("step", choices=("drc", "lvs", "pex"))
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args(argv)
    bad = 0
    for cell in a.cells:
        b = build(cell)
        if a.step == "drc":
            errs = drc(b["gds"], b["topcell"], b["dir"] / "drc", mp=1)
            n = sum(errs.values())
            print(f"DRC {cell}: {n} errors {dict(errs)} (area {b['area']:.2f} um^2)")
            bad += n > 0
        elif a.step == "lvs":
            r = lvs(b["gds"], b["lvs"], b["topcell"], b["dir"] / "lvs")
            print(f"LVS {cell}: {'MATCH' if r.match else 'MISMATCH'} "
                  f"({len(r.layout_devices)} devices)")
            bad += not r.match
        else:
            net = pex(b["gds"], b["topcell"], b["dir"] / "pex", schematic=b["lvs"])
            print(f"PEX {cell}: {net}")
    return 1 if bad else 0


if __name__ == "__main__":
    from . import cli
    with cli.entry():
        raise SystemExit(main())
