"""Extraction we can trust (issue 29): each core's capacitance from two extractors, net by
net (kpex 2.5D CC against Magic, shiver.pex_compare), and one figure per core
re-simulated on each extraction (A's fast-ring period at ss, B's mean tap delay at tt,
C's lap and drift at tt) -> reports/extraction_nets.md (the tables) and
reports/extraction_resim.csv (the figures; resumable: a row on record is not run again).
The decision they support, with the R + C comparison of C's block, is written by hand in
reports/extraction.md from these two files.

Inputs: each core's GDS and kpex netlist as `make <core>-pex` leaves them
(shiver.flows.magic_cores.CORES; a missing one names its make target), Magic's netlist of
the same GDS (made here), each core's xschem LVS netlist.  Command:
`python -m shiver.flows.extraction [--tables] [--resim] [--rc NETLIST]` (PDK=ihp-sg13g2).
"""
from __future__ import annotations

import argparse
import csv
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


def resim_a(ins: dict, name: str, net: Path, jobs: int) -> list[dict]:
    """A's fast-ring period at ss (whole core, noiseless; blocks/rival_a/layout.py resim)."""
    L = ins["layout"]
    post = L.post_netlist(net, OUT / "rival_a" / name)
    res = L.resim([spice.SLOW], post, jobs=jobs)
    out = []
    for tag, x in ((name, res[(spice.SLOW, "post")]), ("schematic", res[(spice.SLOW, "pre")])):
        out.append(dict(core="rival_a", figure="fast-ring period", corner=spice.corner_name(spice.SLOW),
                        extraction=tag, value=f"{1e12 / x['f_fast']:.1f}", unit="ps", steps=""))
    return out


def resim_b(ins: dict, name: str, net: Path, jobs: int) -> list[dict]:
    """B's mean tap delay at tt (the fast ring's period / 10; blocks/rival_b/layout.py resim)."""
    L = ins["layout"]
    post, nodes = L.post_netlist(net, OUT / "rival_b" / name / "rival_b_post.spice")
    x = L.resim(spice.TT, post, nodes, jobs=jobs, tag=f"post_{name}")
    return [dict(core="rival_b", figure="mean tap delay", corner=spice.corner_name(spice.TT), extraction=name,
                 value=f"{x['t_tap'] * 1e12:.2f}", unit="ps", steps=x["steps"])]


def resim_c(name: str, post: Path) -> list[dict]:
    """C's lap and drift at tt, code 16 (the loop in reset), on a post-layout netlist of the block."""
    from ..cores.c import block_post
    r = block_post.race_code16(post, OUT / "rival_c_block" / f"race_{name}")
    tt = spice.corner_name(spice.TT)
    return [dict(core="rival_c_block", figure=f, corner=tt, extraction=name, value=v, unit="ps" if f == "lap" else "ps/lap",
                 steps=r["steps"]) for f, v in (("lap", f"{r['lap'] * 1e12:.1f}"), ("drift", f"{r['drift'] * 1e12:.3f}"))]


def resims(jobs: int = 2, rc: Path | None = None):
    have = done()
    todo = [(c, x) for c in CORES for x in ("kpex", "magic")] + ([("rival_c_block", "kpex_rc")] if rc else [])
    for i, (core, name) in enumerate(todo, 1):
        fig = {"rival_a": "fast-ring period", "rival_b": "mean tap delay", "rival_c_block": "lap"}[core]
        corner = spice.corner_name(spice.SLOW if core == "rival_a" else spice.TT)
        print(f"resim {i} of {len(todo)}: {core} on {name}", flush=True)
        if (core, fig, corner, name) in have:
            continue
        ins = inputs(core)
        if core == "rival_c_block":
            from ..cores.c import block_magic, block_post
            post = {"kpex": lambda: block_post.post_netlist(ins["kpex"], OUT / core / "kpex_post.spice")[0],
                    "magic": lambda: block_magic.post_netlist(ins["magic"], ins["lvs"], OUT / core / "magic_post.spice"),
                    "kpex_rc": lambda: block_post.post_netlist(rc, OUT / core / "kpex_rc_post.spice")[0]}[name]()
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
