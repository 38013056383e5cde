"""Magic's extraction (shiver.magic_pex) of the three cores and the ring cell, held against
kpex's netlist of the same GDS and read by each core's own readers (issue 29, item 5):
writes reports/magic_pex.md.

Per core: the GDS kpex extracted (`make rival_a-pex rival_b-pex rival_c_block-pex` write
them with their kpex netlists; a missing one is an error naming its make target), Magic's
devices, capacitors, total C, ports, wall time; MOS W summed per (model, L) against kpex's
(kit-cell subckts expanded; fingers summed); the readers: A's ring_nodes/post_netlist,
B's post_netlist chains, C's block_post.read (MOS list only: Magic flattens the kit cells,
so block_post's pairing by kit-cell instance does not apply); the capacitance on each net
both netlists name (ports).  With --r, Magic's extresist run on C's block against its
C-only run.  Command: `python -m shiver.flows.magic_cores [--r]` (PDK=ihp-sg13g2).
"""
from __future__ import annotations

import importlib.util
import re
import time
from collections import defaultdict
from pathlib import Path

from .. import magic_pex, paths, signoff

OUT = paths.BUILD / "magic_pex"
REPORT = paths.REPORTS / "magic_pex.md"
# core: (GDS kpex read, its kpex netlist, make target writing both)
CORES = {
    "rival_a": ("rival_a_layout/pex/rival_a.gds", "rival_a_layout/pex/pex/rival_a__rival_a/"
                "rival_a_k25d_pex_netlist.spice", "make rival_a-pex"),
    "rival_b": ("rival_b_layout/pex/rival_b.gds", "rival_b_layout/pex/pex/rival_b__rival_b/"
                "rival_b_k25d_pex_netlist.spice", "make rival_b-pex"),
    "rival_c_block": ("rival_c_block_layout/block/rival_c_block.gds", "rival_c_block_layout/block/pex/"
                      "rival_c_block__rival_c_block/rival_c_block_k25d_pex_netlist.spice",
                      "make rival_c_block-pex"),
}


def _layout(core):
    s = importlib.util.spec_from_file_location(f"{core}_layout_magic", paths.BLOCKS / core / "layout.py")
    m = importlib.util.module_from_spec(s)
    s.loader.exec_module(m)
    return m


def readers(core: str, net: Path, work: Path) -> str:
    """What the core's own readers find in `net`; a reader that fails raises."""
    text = net.read_text()
    if core == "rival_a":
        L = _layout(core)
        nodes = L.ring_nodes(text)
        L.post_netlist(net, work)
        return "ring_nodes/post_netlist: " + ", ".join(f"{k} {v}" for k, v in nodes.items())
    if core == "rival_b":
        _, nodes = _layout(core).post_netlist(net, work / "rival_b_post.spice")
        return "post_netlist chains: " + ", ".join(f"{k} {v}" for k, v in nodes.items())
    from ..cores.c import block_post
    d = block_post.read(text)
    if d["bad"] or not d["mos"] or not d["caps"]:
        raise paths.ShiverError(f"{net}: block_post.read: {len(d['bad'])} cards not read, "
                                f"{len(d['mos'])} MOS, {len(d['caps'])} caps")
    return (f"block_post.read: {len(d['mos'])} MOS, {len(d['cells'])} kit-cell instances, "
            f"{len(d['caps'])} caps, {len(d['bad'])} cards not read, ports {len(d['ports'])}")


def wl_check(a: dict, b: dict) -> tuple[bool, float]:
    """(equal keys and sums to 1e-9 relative, largest relative difference)."""
    keys = set(a) | set(b)
    worst = max(abs(a.get(k, 0) - b.get(k, 0)) / max(a.get(k, 0), b.get(k, 0)) for k in keys)
    return worst < 1e-9, worst


def zero_areas(net: Path) -> tuple[int, int, float]:
    """(MOS cards, those with as=0 or ad=0, largest as/ad m^2) of a netlist in kpex's style."""
    n = z = 0
    big = 0.0
    for m in re.finditer(r"^X\S+ .* as=(\S+) ad=(\S+)", net.read_text(), re.M):
        n += 1
        a = [float(x) for x in m.groups()]
        z += min(a) == 0
        big = max(big, *a)
    return n, z, big


def one(core: str, gds: Path, kpex: Path | None, work: Path) -> dict:
    t0 = time.perf_counter()
    net = magic_pex.extract(gds, core, work)
    wall = time.perf_counter() - t0
    s = magic_pex.summary(net)
    raw = net.with_name(f"{core}_magic.raw.spice").read_text()
    s.update(core=core, gds=gds, net=net, wall=wall, raw_caps=len(re.findall(r"^C", raw, re.M)),
             areas=zero_areas(net), floating=raw.count("**FLOATING"))
    if kpex is not None:
        k = magic_pex.summary(kpex)
        ok, worst = wl_check(magic_pex.wl_sums(net), magic_pex.wl_sums(kpex))
        if not ok:
            raise paths.ShiverError(f"{core}: MOS W per (model, L) of Magic and kpex differ (worst {worst:.2e})")
        mc, kc = magic_pex.net_caps(net), magic_pex.net_caps(kpex)
        s.update(kpex=k, wl=worst, readers=readers(core, net, work),
                 common={n: (mc[n], kc[n]) for n in sorted(set(mc) & set(kc))})
    return s


def _base(n: str) -> str:
    """A net of Magic's raw SPICE without extresist's piece suffix (.t3, .n12) or '#'."""
    return re.sub(r"\.[tn]\d+$", "", n).rstrip("#")


def r_compare(core: str, gds: Path, work: Path) -> dict:
    """Magic's extresist run against the C-only run of the same GDS, from Magic's raw SPICE:
    totals, C per net, R summed and largest per net."""
    t0 = time.perf_counter()
    rnet = magic_pex.extract(gds, core, work / "r", r=True)
    wall = time.perf_counter() - t0
    cnet = magic_pex.extract(gds, core, work / "c")
    out = {"wall": wall}
    raw = rnet.with_name(f"{core}_magic.raw.spice").read_text()
    bulk = defaultdict(set)                      # piece -> the MOS terminals (D G S B) on it
    for ln in raw.splitlines():
        if ln.startswith("X"):
            for t, n in zip("DGSB", ln.split()[1:5]):
                bulk[n].add(t)
    big = [ln.split() for ln in raw.splitlines() if ln.startswith("R")
           and float(magic_pex.spice_number(ln.split()[3])) > 1e3]
    out["big_ends"] = (2 * len(big), sum(bulk.get(n) == {"B"} for r in big for n in r[1:3]))
    for tag, p in (("c", cnet), ("r", rnet)):
        caps, tot, coupling = defaultdict(float), 0.0, 0
        res = defaultdict(list)
        for ln in p.with_name(f"{core}_magic.raw.spice").read_text().splitlines():
            t = ln.split()
            if t and t[0][0] == "C":
                v = float(magic_pex.spice_number(t[3]))
                tot += v
                ends = {_base(t[1]), _base(t[2])}
                coupling += v > 0 and "VSS" not in ends
                for n in ends:
                    caps[n] += v
            elif t and t[0][0] == "R":
                res[_base(t[1])].append(float(magic_pex.spice_number(t[3])))
        out[tag] = dict(total=tot, caps=caps, res=res, coupling=coupling, summary=magic_pex.summary(p))
    return out


def report(rows: list[dict], rc: dict | None) -> str:
    f = lambda x: f"{x * 1e15:.1f}"
    L = ["# Magic 8.3 extraction of the cores (issue 29)", "",
         f"Written by `python -m shiver.flows.magic_cores{' --r' if rc else ''}` (PDK=ihp-sg13g2) at "
         f"{paths.code_commit()}; Magic `{magic_pex.MAGIC}` on a flattened copy of each top cell "
         "(shiver/magic_ext.tcl), C only (`cthresh 0`), netlist in kpex's style "
         "(shiver.magic_pex).  kpex: `make <core>-pex` of the same GDS (2.5D, one thread).", "",
         "| cell | MOS | caps (Magic's, zeros incl.) | total C fF | kpex caps | kpex total C fF | Magic wall s "
         "| ports (Magic's order) | kpex ports |", "|---|---|---|---|---|---|---|---|---|"]
    for s in rows:
        k = s.get("kpex")
        L.append(f"| {s['core']} | {s['devices']} | {s['caps']} ({s['raw_caps']}) | {f(s['total_F'])} | "
                 f"{k['caps'] if k else '-'} | {f(k['total_F']) if k else '-'} | {s['wall']:.1f} | "
                 f"{' '.join(s['ports'])} | {' '.join(k['ports']) if k else '-'} |")
    L += ["", "MOS W summed per (model, L), kit cells expanded, Magic against kpex: equal on every core "
          "(largest relative difference " + ", ".join(f"{s['core']} {s['wl']:.1e}" for s in rows if "wl" in s)
          + ").  MOS cards with as=0 or ad=0 (Magic: the shared diffusion goes to one device of a pair) "
          "and the largest area: " + ", ".join(f"{s['core']} {s['areas'][1]} of {s['areas'][0]}, "
                                              f"{s['areas'][2] * 1e12:.2f} um^2" for s in rows) + ".", "",
          "Readers on Magic's netlist:", ""]
    L += [f"- {s['core']}: {s['readers']}" for s in rows if "readers" in s]
    L += ["", "Capacitance touching each net both netlists name (fF, Magic / kpex):", ""]
    for s in rows:
        if s.get("common"):
            L.append(f"- {s['core']}: " + ", ".join(f"{n} {f(a)} / {f(b)}" for n, (a, b) in s["common"].items()))
    if rc:
        c, r = rc["c"], rc["r"]
        L += ["", "## Magic extresist on C's block (`extract(..., r=True)`)", "",
              f"ext2sim labels on, extresist tolerance 10, extresist all, ext2spice extresist on, on the "
              f"flattened copy ({rc['wall']:.1f} s): {r['summary']['resistors']} resistors on "
              f"{len(r['res'])} nets, {r['summary']['caps']} capacitors (C-only run: {c['summary']['caps']}); "
              f"total C {f(r['total'])} fF against {f(c['total'])} fF C-only "
              f"({r['total'] / c['total']:.2f}x); capacitors between two nets neither of which is VSS: "
              f"{r['coupling']} against {c['coupling']}.", "",
              "| net | C-only C fF | R-run C fF | R cards | summed R ohm | largest R ohm |", "|---|---|---|---|---|---|"]
        nets = ["VDD", "VSS"] + sorted((n for n in r["res"] if n not in ("VDD", "VSS")),
                                       key=lambda n: -max(r["res"][n]))[:6]
        for n in nets:
            rr = r["res"].get(n, [])
            L.append(f"| {n} | {f(c['caps'].get(n, 0))} | {f(r['caps'].get(n, 0))} | {len(rr)} | "
                     f"{sum(rr):.4g} | {max(rr, default=0):.4g} |")
        big = sorted((v, n) for n, vs in r["res"].items() for v in vs if v > 1e3)
        ratio = sorted(r["caps"][n] / c["caps"][n] for n in c["caps"] if n != "VSS" and c["caps"][n] > 0)
        L += ["", f"Resistors above 1 kohm: {len(big)}, all on "
              f"{', '.join(sorted({n for _, n in big}))}; the largest {big[-1][0]:.3g} ohm." if big else
              "No resistor above 1 kohm.",
              f"C per net but VSS, R-run / C-only: min {ratio[0]:.2f}, median {ratio[len(ratio) // 2]:.2f}, "
              f"max {ratio[-1]:.2f}.",
              f"Of the {rc['big_ends'][0]} ends of the resistors above 1 kohm, {rc['big_ends'][1]} are pieces that "
              "only NMOS bulk terminals touch: those resistors run through the p-well/substrate, which Magic's "
              "tech merges into VSS and gives 3 kohm/sq (ihp-sg13g2-extract.tech `resist (pwell,digisub)/well "
              "3000000` mohm; 1.15 Mohm is ~380 squares of it), not through the VSS metal (Metal1 0.11 ohm/sq, "
              "contacts 15-17 ohm, vias 9 ohm there: VDD's largest piece, 49 ohm, is of that order).  The R run "
              "keeps far fewer capacitors between two signal nets and more to VSS, and VSS's own capacitance "
              "grows ~9x: not a netlist to simulate without checking it against the C-only run."]
    L += ["", "## Notes", "",
          "- Magic's ports keep their drawn names, in Magic's order (not the schematic's or kpex's): a parent "
          "must connect the extracted subckt by name.  kpex adds anonymous nets (\\$12) to its port list; "
          "Magic does not.",
          "- Magic's C-only total is above kpex's on every core and on every net both name (table above); "
          "which extractor is nearer the truth is not settled here.",
          "- Substrate capacitors with Magic's `**FLOATING` remark (written without `$`, so not a SPICE comment; "
          "the remark dropped by shiver.magic_pex.convert, the capacitor kept): " + ", ".join(f"{s['core']} {s['floating']}" for s in rows) + ".",
          "- No MOS card with as=0 or ad=0 on the flattened copies (TOOL-NOTES saw them on kit-cell devices); "
          "Magic gives a shared diffusion to one device, so single cards reach several um^2 (above).",
          "- Hierarchical check, by hand (the same script without `flatten`, on C's block): 4 `connect: no such "
          "node` warnings (rc_r1_0/a_1506_n30#, rc_r0_0/a_2400_n30#) and VSS split in two nets, VSS (465 MOS "
          "terminals) and sg13g2_inv_1_1/VSS (168 MOS terminals, 501 with capacitors); the flattened copy has "
          "one VSS, as KLayout's metal connectivity does."]
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--r", action="store_true", help="also Magic's extresist run on C's block")
    a = ap.parse_args(argv)
    rows = []
    for core, (g, k, make) in CORES.items():
        gds = paths.need(paths.BUILD / g, make)
        kpex = paths.need(paths.BUILD / k, make)
        rows.append(one(core, gds, kpex, OUT / core))
    b = signoff.build("ring", out=OUT / "ring_cell")
    rows.append(one("ring", b["gds"], None, OUT / "ring"))
    rc = r_compare("rival_c_block", paths.BUILD / CORES["rival_c_block"][0], OUT / "rival_c_block_rc") if a.r else None
    REPORT.write_text(report(rows, rc))
    print(REPORT.read_text())
    return 0


if __name__ == "__main__":
    from .. import cli
    with cli.entry():
        raise SystemExit(main())
