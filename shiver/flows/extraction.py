"""Extraction we can trust (issue 29): each core's capacitance from two extractors, net by
net (kpex 2.5D CC against Magic, shiver.pex_compare), and one figure per core
re-simulated on each extraction (A's fast-ring period at ss, B's mean tap delay at tt,
C's lap and drift at tt) -> reports/extraction_nets.md (the tables) and
reports/extraction_resim.csv (the figures; resumable: a row on record is not run again).
The decision they support, with the R + C comparison of C's block, is stated in
reports/extraction.md from these two files.

Inputs: each core's GDS and kpex netlist as `make <core>-pex` leaves them
(shiver.flows.magic_cores.CORES; a missing one names its make target), Magic's netlist of
the same GDS (made here), each core's xschem LVS netlist.  Command:
`python -m shiver.flows.extraction [--tables] [--resim] [--rc NETLIST]` (PDK=ihp-sg13g2).
"""
from __future__ import annotations

import argparse
import csv
import re
from pathlib import Path

from .. import magic_pex, paths, pex_compare, spice
from .magic_cores import CORES, _layout

OUT = paths.BUILD / "extraction"
NETS_MD = paths.REPORTS / "extraction_nets.md"
RESIM_CSV = paths.REPORTS / "extraction_resim.csv"
COLS = ("core", "figure", "corner", "extraction", "value", "unit", "steps")


def inputs(core: str) -> dict:
    """{gds, kpex, magic, lvs} of a core: kpex's files from its make target, Magic run here."""
    gds, kp, make = CORES[core]
    gds, kp = paths.need(paths.BUILD / gds, make), paths.need(paths.BUILD / kp, make)
    L = _layout(core)
    lvs = L.lvs_netlist() if core == "rival_c_block" else L.lvs_netlist(gds.parent)
    mg = magic_pex.extract(gds, core, OUT / core / "magic")
    return dict(gds=gds, kpex=kp, magic=mg, lvs=Path(lvs), layout=L)


def table(core: str, ins: dict) -> tuple[list[dict], list[str]]:
    return pex_compare.table(ins["lvs"].read_text(), core, {"kpex": (ins["kpex"].read_text(), core),
                                                            "magic": (ins["magic"].read_text(), core)})


def tables(cores=tuple(CORES)) -> Path:
    parts = ["# Two extractors, net by net", "",
             "Written by `python -m shiver.flows.extraction --tables`: for every net of each core's "
             "schematic outside the kit cells, the total capacitance (ground and coupling, each capacitor "
             "on both its ends) that klayout-pex 2.5D (CC mode, `make <core>-pex`) and Magic (kit tech "
             "file, flattened copy, cthresh 0; shiver.magic_pex) extract from the same GDS; nets paired "
             "with the schematic transistor by transistor (shiver.netpair).  Off: the two differ by more "
             f"than {pex_compare.TOL:.0%} (spec extraction_second.tolerance).", ""]
    for core in cores:
        ins = inputs(core)
        rows, bad = table(core, ins)
        if bad:
            raise paths.ShiverError(f"{core}: {len(bad)} pairing problems, first: {bad[0]}")
        parts.append(pex_compare.markdown(rows, ["kpex", "magic"], core))
    NETS_MD.write_text("\n".join(parts))
    return NETS_MD


def committed(core: str, path=NETS_MD) -> dict:
    """{net: (kpex fF, magic fF)} of the core's table in the committed report."""
    text = paths.need(path, "python -m shiver.flows.extraction --tables").read_text()
    m = re.search(rf"^### {re.escape(core)}\n(.*?)(?=^### |\Z)", text, re.M | re.S)
    if not m:
        raise paths.ShiverError(f"{path}: no table of {core}")
    rows = re.findall(r"^\| (\S+) \| ([\d.]+) \| ([\d.]+) \| \S+ \| (?:yes)? \|$", m.group(1), re.M)
    if not rows:
        raise paths.ShiverError(f"{path}: the table of {core} has no row")
    return {n: (float(a), float(b)) for n, a, b in rows}


def recheck(core: str, gds: Path, kpex: Path, lvs: Path, work: Path, path=NETS_MD) -> list[str]:
    """The committed table of `core` against one made now from this GDS and its kpex netlist
    (Magic run here): a net missing either way, or a total off by more than the table's
    rounding (0.0015 fF), and every pairing problem.  [] = the committed table stands."""
    mg = magic_pex.extract(gds, core, work)
    rows, bad = pex_compare.table(Path(lvs).read_text(), core, {"kpex": (Path(kpex).read_text(), core),
                                                               "magic": (mg.read_text(), core)})
    old = committed(core, path)
    new = {r["net"]: (r["kpex"], r["magic"]) for r in rows}
    bad += [f"{n}: in the committed table, not paired now" for n in sorted(set(old) - set(new))]
    bad += [f"{n}: paired now, not in the committed table" for n in sorted(set(new) - set(old))]
    for n in sorted(set(old) & set(new)):
        for k, a, b in zip(("kpex", "magic"), old[n], new[n]):
            if abs(a - b) > 0.0015:
                bad.append(f"{n}: {k} {b:.3f} fF now, {a:.3f} fF committed")
    return bad


def done(path=RESIM_CSV) -> set:
    return {(r["core"], r["figure"], r["corner"], r["extraction"]) for r in paths.csv_rows(path)} \
        if Path(path).exists() else set()


def append(row: dict, path=RESIM_CSV):
    new = not Path(path).exists()
    with open(path, "a", newline="") as fh:
        if new:
            fh.write("# one figure per core on each extraction (python -m shiver.flows.extraction --resim)\n")
            csv.writer(fh, lineterminator="\n").writerow(COLS)
        csv.writer(fh, lineterminator="\n").writerow([row[c] for c in COLS])
    print(f"{row['core']} {row['figure']} {row['corner']} {row['extraction']}: {row['value']} {row['unit']}",
          flush=True)


def resim_a(ins: dict, name: str, net: Path | None, jobs: int) -> list[dict]:
    """A's fast-ring period at ss: the whole-core noiseless bench of `make rival_a-resim`
    (benches/rival_a_core.tpl, blocks/rival_a/layout.py resim) on this extraction only
    (net None: the schematic)."""
    from ..cores.a import benches
    L, c = ins["layout"], spice.SLOW
    (OUT / "rival_a" / name).mkdir(parents=True, exist_ok=True)
    post = L.post_netlist(net, OUT / "rival_a" / name) if net else None
    ts = benches.T_SLOW_GUESS[c[0]] * (1.3 if c[1] < 1.2 else 1)       # as resim()
    key = f"extraction/rival_a_{name}_{spice.corner_name(c)}"
    r = spice.run_many({key: benches.core_deck(c, ts * 1.6, 1, netlist_path=post)}, jobs=1)
    x = L.analyse(c, paths.WORK / key / "core.dat")
    rows = re.search(r"No\. of Data Rows\s*:\s*(\d+)", r[key].log)      # accepted time points
    return [dict(core="rival_a", figure="fast-ring period", corner=spice.corner_name(c), extraction=name,
                 value=f"{1e12 / x['f_fast']:.1f}", unit="ps", steps=rows.group(1) if rows else "")]


def resim_b(ins: dict, name: str, net: Path, jobs: int) -> list[dict]:
    """B's mean tap delay at tt (the fast ring's period / 10; blocks/rival_b/layout.py resim)."""
    L = ins["layout"]
    post, nodes = L.post_netlist(net, OUT / "rival_b" / name / "rival_b_post.spice")
    x = L.resim(spice.TT, post, nodes, jobs=jobs, tag=f"post_{name}")
    return [dict(core="rival_b", figure="mean tap delay", corner=spice.corner_name(spice.TT), extraction=name,
                 value=f"{x['t_tap'] * 1e12:.2f}", unit="ps", steps=x["steps"])]


def ring_nets() -> set:
    """The nets of C's racing ring (rc_ring: n0..n15, the headers' nodes, tap, tapb, ENd, RST,
    the TRIM gates; not VDD/VSS), whose resistor networks the R + C race keeps: with every
    net's network (3412 nodes) ngspice had not found the operating point after 5 min (C only:
    32 s), so the other nets stay on one node each."""
    from ..cores.c import block
    return {n for f in block.flat() if f["sub"] == "rc_ring" for n in f["nets"].values()} - {"VDD", "VSS"}


def resim_c(name: str, post: Path) -> list[dict]:
    """C's lap and drift at tt, code 16 (the loop in reset), on a post-layout netlist of the block."""
    from ..cores.c import block_post
    r = block_post.race_code16(post, OUT / "rival_c_block" / f"race_{name}")
    tt = spice.corner_name(spice.TT)
    return [dict(core="rival_c_block", figure=f, corner=tt, extraction=name, value=v, unit="ps" if f == "lap" else "ps/lap",
                 steps=r["steps"]) for f, v in (("lap", f"{r['lap'] * 1e12:.1f}"), ("drift", f"{r['drift'] * 1e12:.3f}"))]


def schematic(core: str, ins: dict, jobs: int) -> list[dict]:
    """A core's figure on its schematic."""
    if core == "rival_a":
        return resim_a(ins, "schematic", None, jobs)
    if core == "rival_b":
        x = ins["layout"].resim(spice.TT, None, jobs=jobs)
        return [dict(core=core, figure="mean tap delay", corner=spice.corner_name(spice.TT), extraction="schematic",
                     value=f"{x['t_tap'] * 1e12:.2f}", unit="ps", steps=x["steps"])]
    from ..cores.c import block, block_post
    r = block_post.laps(block.DIR / f"{block.NAME}.spice", False, t_stop=25e-9, tmax=5e-12,
                        work=OUT / core / "race_schematic")
    tt = spice.corner_name(spice.TT)
    return [dict(core=core, figure=f, corner=tt, extraction="schematic", value=v, unit="ps" if f == "lap" else "ps/lap",
                 steps=r["steps"]) for f, v in (("lap", f"{r['lap'] * 1e12:.1f}"), ("drift", f"{r['drift'] * 1e12:.3f}"))]


def resims(jobs: int = 2, rc: Path | None = None):
    have = done()
    todo = [(c, x) for c in CORES for x in ("kpex", "magic", "schematic")]
    todo += [("rival_c_block", "kpex_rc")] if rc else []
    for i, (core, name) in enumerate(todo, 1):
        fig = {"rival_a": "fast-ring period", "rival_b": "mean tap delay", "rival_c_block": "lap"}[core]
        corner = spice.corner_name(spice.SLOW if core == "rival_a" else spice.TT)
        print(f"resim {i} of {len(todo)}: {core} on {name}", flush=True)
        if (core, fig, corner, name) in have:
            continue
        ins = inputs(core)
        if name == "schematic":
            rows = schematic(core, ins, jobs)
        elif core == "rival_c_block":
            from ..cores.c import block_magic, block_post
            post = {"kpex": lambda: block_post.post_netlist(ins["kpex"], OUT / core / "kpex_post.spice")[0],
                    "magic": lambda: block_magic.post_netlist(ins["magic"], ins["lvs"], OUT / core / "magic_post.spice"),
                    "kpex_rc": lambda: block_post.post_netlist(rc, OUT / core / "kpex_rc_post.spice",
                                                              keep_r=ring_nets())[0]}[name]()
            rows = resim_c(name, post)
        else:
            rows = (resim_a if core == "rival_a" else resim_b)(ins, name, ins[name], jobs)
        for r in rows:
            if (r["core"], r["figure"], r["corner"], r["extraction"]) not in done():
                append(r)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m shiver.flows.extraction", description=__doc__.split("\n\n")[0])
    ap.add_argument("--tables", action="store_true")
    ap.add_argument("--resim", action="store_true")
    ap.add_argument("--rc", type=Path, help="kpex --mode RC netlist of C's block (raced as kpex_rc)")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    if a.tables:
        print(tables())
    if a.resim:
        resims(a.jobs, a.rc)


if __name__ == "__main__":
    main()
