"""Datasheet (reports/datasheet.md): what a designer choosing the winner needs,
generated from the figures on record and the layouts, never from typed numbers.

* per checked spec row, per rival: the measured value at tt and the two extreme
  corners (shiver.spice TT/SLOW/FAST), pre- and post-layout, with the limit,
  the brief's figure, the margin, PASS/FAIL and the source of each figure;
  a cell with no record says so (never hidden);
* the area ranking, from the area records (tests/test_core_layouts.py) or,
  where a rival has none, from its layout boundary (blocks/<core>/layout.py
  build(), drawn under build/views/);
* figures of report-only rows and of other corners, with their sources;
* the list of figures not yet met (spec/unmet.toml, shiver.unmet);
* a "which rival wins" paragraph derived from the same figures, the list and
  the committed 40-dice runs: a rival with a listed row is not signed off.

Records: build/figures/*.jsonl (shiver.figures, written by the tests of
`make test` and by benches), or --figures DIR.  `make datasheet` after
`make test`; `make all` runs it last.
"""
from __future__ import annotations

import argparse
from pathlib import Path

from .. import cores, figures, paths, spec, spice, unmet

PVTS = ("tt", "ss", "ff")
COLS = [(p, s) for s in figures.STAGES for p in PVTS]
CORE = {r: cores.get(r).die_block for r in figures.RIVALS}   # each rival's block on die (its area row)


def _best(recs, sp):
    """{(block, row, pvt, stage): record with the smallest margin} (worst case
    when a figure was recorded more than once), checked rows only."""
    out = {}
    for r in recs:
        if r["row"] not in sp or sp[r["row"]]["kind"] == "report":
            continue
        c = spec.check(r["row"], r["value"], r["corner"], sp)
        k = (r["block"], r["row"]) + figures.corner_key(r["corner"])
        if k not in out or c.margin < out[k][1].margin:
            out[k] = (r, c)
    return out


def _area(recs, sp):
    """{rival: (area m^2, width um, height um, source)}: the recorded area where
    there is one, else the layout boundary drawn now."""
    out = {}
    for b in figures.RIVALS:
        got = [r for r in recs if r["block"] == b and r["row"] == "area"]
        geo = None
        try:
            from . import views
            a = views.abstract(CORE[b])
            geo = (a.width, a.height, a.area_um2 * 1e-12)
        except Exception as e:       # a layout that does not draw is reported, not hidden
            geo = (None, None, None)
            err = f"layout did not draw: {e}"
        if got:
            r = max(got, key=lambda r: r["value"])
            out[b] = (r["value"], geo[0], geo[1], r["source"])
        elif geo[2] is not None:
            out[b] = (geo[2], geo[0], geo[1],
                      f"blocks/{CORE[b]}/layout.py build() boundary, drawn by shiver.flows.datasheet (no area record)")
        else:
            out[b] = (None, None, None, err)
    return out


def _cell(x, unit, srcs):
    if x is None:
        return "not measured"
    r, c = x
    if r["source"] not in srcs:
        srcs.append(r["source"])
    return f"{spec.eng(c.measured, unit)} {'PASS' if c.passed else '**FAIL**'} [{srcs.index(r['source']) + 1}]"


OTHER = "sweep / other corners"


def _other_cell(items, unit, srcs):
    """The worst (least margin) of a rival's records of one row at corners
    that are not a table column: sweep-wide figures ('lowest VDD working (27
    corners)', 'mos_ss_1.08V_27C (worst of 27)') and single off-table corners."""
    if not items:
        return "-"
    (b, row, p, s), (r, c) = min(items, key=lambda kv: kv[1][1].margin)
    if r["source"] not in srcs:
        srcs.append(r["source"])
    more = f", worst of {len(items)}" if len(items) > 1 else ""
    return (f"{spec.eng(c.measured, unit)} {'PASS' if c.passed else '**FAIL**'} "
            f"({r['corner']}{more}) [{srcs.index(r['source']) + 1}]")


def _verdict(n_have: int, n_cols: int, n_other: int, fails: int) -> str:
    """FAIL if any figure of the row fails (table corner or not); PASS when
    every table corner is measured; else what the pass rests on."""
    if n_have == 0 and n_other == 0:
        return "NOT MEASURED"
    if fails:
        return "FAIL"
    if n_have == n_cols:
        return "PASS"
    return f"PASS on {n_have}/{n_cols}" + (f" + {n_other} other" if n_other else "")


# ------------------------------------------------------------------ mismatch
def c_dice() -> dict:
    """{corner: [count per die]} of C's dice of record: reports/rival_c_trim_settled.csv, each
    die of the fixed-seed run raced at the code its loop settles on (a timeout as 256 + count)."""
    from ..cores.c import trim
    by = {}
    for r in trim.rows(trim.SETTLED_CSV):
        if r["die"] != "nominal":
            by.setdefault(r["corner"], []).append(int(r["count"]) + 256 * int(r["ovf"]) * (int(r["count"]) < 256))
    return by


def mismatch_runs() -> dict:
    """The committed 40-dice runs (make targets, not CI), per rival and corner:
    {rival: [(corner, dice, what, value text, dice failing the row or out of
    window, source)]}.  A and B: the model min-entropy of each die's static
    sampled pattern on the extracted core, with the corner's white jitter (the
    same for every die); C: the die's noiseless collapse count against its
    window.  Spreads between dice: a die keeps its draw, so none of it is entropy."""
    import numpy as np
    sp = spec.load()
    hlim = sp["min_entropy"]["limit"]
    lo, hi = sp["rival_c_count_window"]["lo"], sp["rival_c_count_window"]["hi"]
    out = {b: [] for b in figures.RIVALS}

    def hrows(rows, src):
        by = {}
        for r in rows:
            if r["run"] != "nom":
                by.setdefault(r["corner"], []).append(float(r["hmin"]))
        return [(c, len(h), "H_min per die", f"min {min(h):.3f}, median {float(np.median(h)):.3f}",
                 f"{sum(x < hlim for x in h)} of {len(h)} below {hlim:g}", src)
                for c, h in by.items()]
    for b, name, cmd in (("A", "rival_a_mc_sampler.csv", "make rival_a-mc-sampler"),
                         ("B", "rival_b_mc_post.csv", "make rival_b-mc-post")):
        p = paths.REPORTS / name
        if p.exists():
            out[b] = hrows(paths.csv_rows(p), f"reports/{name} (`{cmd}`, kpex core)")
    from ..cores.c import design, mc, trim
    tim = 2 ** design.NCNT
    runs = [(c, k, "trimmed core at each die's settled code",
             "reports/rival_c_trim_settled.csv (`make rival_c-trim-settled`, trimmed core, each die at the code its "
             "loop settles on, schematic ring)") for c, k in c_dice().items()]
    try:
        runs += [(c, k, "untrimmed core (blocks/rival_c, fixed wp_even; not the design of record)",
                  "reports/rival_c_mc.md (`make rival_c-mc`, schematic ring)")
                 for c, k in mc.mc_counts_committed().items()]
    except OSError:
        pass
    for c, k, what, src in runs:
        k = np.array(k)
        out["C"].append((c, k.size, f"collapse count, {what}", f"median {float(np.median(k)):.0f}, "
                         f"{int((k >= tim).sum())} timeouts",
                         f"{int(((k >= lo) & (k <= hi)).sum())} of {k.size} in {lo:g}..{hi:g}", src))
    return out


def build(recs: list[dict], src: str, listed: dict | None = None) -> tuple[str, dict]:
    sp = spec.load()
    listed = unmet.load() if listed is None else listed
    area = _area(recs, sp)
    # a rival without an area record gets the boundary of its layout drawn now
    recs = recs + [dict(block=b, row="area", corner="layout", value=a, source=s)
                   for b, (a, _, _, s) in area.items() if a is not None
                   and not any(r["block"] == b and r["row"] == "area" for r in recs)]
    best = _best(recs, sp)
    # per-rival tallies for the summary
    tally = {b: dict(fail=[], passed=0, missing=[]) for b in figures.RIVALS}
    out = ["# shiver-rings datasheet", "",
           "Generated by `python -m shiver.flows.datasheet` (`make datasheet`; last step of `make all`) "
           f"from {len(recs)} measured figure(s) on record in `{src}` and the three layouts. "
           "No figure in this file is typed in by hand.", ""]
    # --------------------------------------------------------------- summary
    sec_summary = len(out)
    out += ["## Specification (spec/spec.toml)", "", "```", spec.table(sp), "```", "",
            "## Measured figures per spec row", "",
            "Corners: tt = mos_tt 1.2 V 27 C, ss = mos_ss 1.08 V 125 C, ff = mos_ff 1.32 V -40 C "
            "(shiver.spice TT/SLOW/FAST). *pre* = schematic netlist, *post* = kpex-extracted layout. "
            "Each cell: measured value, PASS/FAIL against the limit, [n] = its source below the table. "
            "Where a figure was recorded more than once the worst (least margin) is shown. "
            f"'{OTHER}': the worst of the rival's figures of that row recorded at any other corner "
            "(whole sweeps, e.g. the 27-corner supply records, and single off-table corners); "
            "they count in the worst margin and the verdict (a FAIL anywhere makes the row FAIL). "
            "'not measured' = no record in this run: a gap, not a pass.", ""]
    for row, v in sp.items():
        if v["kind"] == "report":
            continue
        u = v.get("unit", "")
        lim = (f"{spec.eng(v['lo'], u)} .. {spec.eng(v['hi'], u)}" if v["kind"] in ("range", "span")
               else f"{'>=' if v['kind'] == 'min' else '<='} {spec.eng(v['limit'], u)}")
        out += [f"### `{row}`: {v['title']}", "", f"Limit **{lim}**; brief: '{v['brief']}'."
                + (f" Limit reason: {v['reason']}" if v.get("reason") else ""), ""]
        blocks = [b for b in figures.RIVALS if figures.required(row, b)]
        cols = figures.required(row, blocks[0]) if blocks else COLS
        out += ["| rival | " + " | ".join(f"{p} {s}" for p, s in cols)
                + f" | {OTHER} | worst margin | verdict |",
                "|---|" + "---|" * (len(cols) + 3)]
        srcs: list[str] = []
        for b in blocks:
            cells, worst, fails = [], None, 0
            for p, s in cols:
                x = best.get((b, row, p, s))
                cells.append(_cell(x, u, srcs))
            # sweep-wide / other-corner records of this row: one more column,
            # folded into the margin and the verdict like the named corners
            oth = sorted(k for k in best if k[:2] == (b, row) and k[2:] not in cols)
            cells.append(_other_cell([(k, best[k]) for k in oth], u, srcs))
            for k in [(b, row, p, s) for p, s in cols if (b, row, p, s) in best] + oth:
                c = best[k][1]
                worst = c.margin if worst is None else min(worst, c.margin)
                fails += not c.passed
                tally[b]["passed"] += c.passed
                if not c.passed:
                    tally[b]["fail"].append(f"{row} {k[2]} {k[3]}")
            for p, s in figures.missing(recs, b).get(row, []):
                tally[b]["missing"].append(f"{row} {p} {s}")
            n_have = sum(c != "not measured" for c in cells[:-1])
            verdict = _verdict(n_have, len(cols), len(oth), fails)
            out.append(f"| {b} | " + " | ".join(cells)
                       + f" | {spec.eng(worst, u) if worst is not None else '-'} | {verdict} |")
        # every other-corner record, listed in full (the column shows the worst per rival)
        other = sorted({(k[0], k[2], k[3]) for k in best if k[1] == row and (k[2], k[3]) not in cols})
        out.append("")
        if srcs:
            out += [f"[{i + 1}] {s}  " for i, s in enumerate(srcs)] + [""]
        if other:
            out += ["Other corners on record: " + "; ".join(
                f"{b} {p} {s}: {spec.eng(best[(b, row, p, s)][1].measured, u)} "
                f"{'PASS' if best[(b, row, p, s)][1].passed else 'FAIL'}" for b, p, s in other), ""]
    # --------------------------------------------------------------- area ranking
    ranked = sorted((a for a in area.items() if a[1][0] is not None), key=lambda a: a[1][0])
    out += ["## Area ranking", "",
            "| rank | rival | area | width x height | area row | source |", "|---|---|---|---|---|---|"]
    for i, (b, (a, w, h, s)) in enumerate(ranked):
        c = spec.check("area", a, "layout", sp)
        out.append(f"| {i + 1} | {b} | {spec.eng(a, 'm^2')} | "
                   + ((f"{w:.2f} x {h:.2f} um" if abs(w * h * 1e-12 / a - 1) < 1e-3 else
                       f"the layout draws {w:.2f} x {h:.2f} um = {w * h:.1f} um^2; the area is the record's (source)")
                      if w else "-")
                   + f" | {'PASS' if c.passed else 'FAIL'} (margin {spec.eng(c.margin, 'm^2')}) | {s} |")
    for b, (a, _, _, s) in area.items():
        if a is None:
            out.append(f"| - | {b} | - | - | not measured | {s} |")
    out += ["", "Ranking: " + " < ".join(f"{b} {spec.eng(a, 'm^2')}" for b, (a, *_ ) in ranked), ""]
    # --------------------------------------------------------------- reported rows / unknown rows
    xc = [r for r in recs if r["row"].startswith("xcheck_")]
    if xc:
        out += ["## Cross-checks: a second, independent measurement behind the rows", "",
                "Each pair (shiver/flows/crosscheck.py, reports/crosscheck.md): the row's figure against a second "
                "measurement of another quantity, within a tolerance that a x2, /2, swapped edge, swapped sense or "
                "min-for-max slip fails.", "",
                "| rival | row | scope | datasheet's figure vs second | tolerance | verdict | sources |",
                "|---|---|---|---|---|---|---|"]
        out += [f"| {r['block']} | {r['row'][7:]} | {r['scope']} | {r['measured']} | {r['limit']} | "
                f"{'PASS' if r['passed'] else '**FAIL**'} | {r['source']} |"
                for r in sorted(xc, key=lambda r: (r["block"], r["row"], r["scope"]))]
        out.append("")
    dl = [r for r in recs if r["row"] == "hmin_delivered"]
    if dl:
        cells = {}
        for r in dl:
            v = cells.setdefault(r["corner"], {})
            if r["block"] not in v or r["value"] < v[r["block"]][0]:
                v[r["block"]] = (r["value"], r["passed"])
        out += ["## Min-entropy of the bit as delivered, every corner (make bits-large)", "",
                "The checked figure per corner and stage (reports/bits_large.md): the model's H_min where no "
                "SP800-90B estimate of the 10^8-bit stream reads below its IID twin's, else that estimate "
                "(**bold**: flagged or undecided). The spec row min_entropy is held at every corner: the least per rival and stage is its 'other corners' cell above.", "",
                "| corner | A | B | C |", "|---|---|---|---|"]
        for c in sorted(cells, key=lambda c: ("post" in c, c)):
            out.append(f"| {c} | " + " | ".join(
                "-" if b not in cells[c] else (f"{cells[c][b][0]:.4f}" if cells[c][b][1] else f"**{cells[c][b][0]:.4f}**")
                for b in figures.RIVALS) + " |")
        out.append("")
    rep = [r for r in recs if (r["row"] not in sp or sp[r["row"]]["kind"] == "report") and r not in xc
           and r["row"] != "hmin_delivered"]
    if rep:
        out += ["## Reported figures (no limit: spreads, never entropy)", "",
                "| rival | row | corner | value | source |", "|---|---|---|---|---|"]
        out += [f"| {r['block']} | {r['row']} | {r['corner']} | {r['value']:.4g} | {r['source']} |"
                for r in sorted(rep, key=lambda r: (r["block"], r["row"], r["corner"]))]
        out.append("")
    # --------------------------------------------------------------- mismatch (committed runs)
    mm = mismatch_runs()
    if any(mm.values()):
        out += ["## Mismatch: the 40-dice runs on record (spreads, never entropy)", "",
                "Fixed seeds (spec row mc_spread), the corner's kit mismatch library; committed reports of "
                "the make targets named (not re-run by CI, which runs a short form of each).", "",
                "| rival | corner | dice | figure | spread | against the row | source |",
                "|---|---|---|---|---|---|---|"]
        for b in figures.RIVALS:
            out += [f"| {b} | {c} | {n} | {w} | {v} | {f} | {s} |" for c, n, w, v, f, s in mm[b]]
        out.append("")
    # --------------------------------------------------------------- the list
    out += [f"## Figures not yet met ({len(listed)} row(s) in spec/unmet.toml)", "",
            "The one list CI prints after the spec table: a figure may miss only through a row here. "
            "No release is cut while it holds a row.", "",
            "| rival | row | scope | measured | limit | why | fix | issue |", "|---|---|---|---|---|---|---|---|"]
    out += [f"| {r['rival']} | {r['row']} | {r['scope']} | {r['measured']} | {r['limit']} | {r['why']} | "
            f"{r['fix']} | #{r['issue']} |" for r in listed.values()] or ["| - | none | | | | | | |"]
    out.append("")
    # --------------------------------------------------------------- gaps
    out += ["## Not measured (per rival: row, corner, stage with no figure on record)", ""]
    gaps = figures.missing_text(recs)
    out += [f"- {g}" for g in gaps] if gaps else ["- none"]
    out += ["", "## Reports", ""]
    out += [f"- [{p.name}]({p.name})" for p in sorted(paths.REPORTS.glob("*.md")) if p.name != "datasheet.md"]
    # --------------------------------------------------------------- summary text
    summ = ["## Which rival wins, on measured grounds", ""]
    area_of = {b: a for b, (a, *_) in area.items()}
    for b in tally:
        tally[b]["listed"] = [k for k, r in listed.items() if r["rival"] == b]
    # signed off: no FAIL among its figures and no row in the list of figures not yet met
    clean = [b for b, _ in ranked if not tally[b]["fail"] and not tally[b]["listed"]]
    for b, _ in ranked:
        t = tally[b]
        summ.append(f"- **{b}** ({spec.eng(area_of[b], 'm^2')}): {t['passed']} figure(s) PASS, "
                    f"{len(t['fail'])} FAIL" + (f" ({', '.join(t['fail'])})" if t["fail"] else "")
                    + f", {len(t['missing'])} required figure(s) not measured, "
                    f"{len(t['listed'])} row(s) in the list of figures not yet met"
                    + (f" ({'; '.join(k.split(' ', 1)[1] for k in t['listed'])})" if t["listed"] else "") + ".")
    summ.append("")
    if not recs:
        summ.append("No figures on record: run `make test` (or `make all`), then `make datasheet`.")
    elif clean:
        w = clean[0]
        smaller = [b for b, _ in ranked[:[b for b, _ in ranked].index(w)]]
        txt = (f"**{w}** is the smallest rival signed off: no FAIL among its measured figures and no row "
               f"in the list of figures not yet met ({spec.eng(area_of[w], 'm^2')})")
        if smaller:
            txt += "; smaller but not signed off: " + ", ".join(smaller)
        txt += "."
        if tally[w]["missing"]:
            txt += (f" The choice is provisional: {len(tally[w]['missing'])} of {w}'s required figures are "
                    "not on record (list below), so a FAIL may still be hidden there.")
        summ.append(txt)
    else:
        summ.append("**No rival is signed off**: every rival has a FAIL among its figures or a row in the "
                    "list of figures not yet met (smallest first: "
                    + ", ".join(f"{b} {len(tally[b]['fail'])} FAIL / {len(tally[b]['listed'])} listed"
                                for b, _ in ranked) + "). No winner on measured grounds yet.")
    dice = [(b, x) for b in figures.RIVALS for x in mm[b]]
    if dice:       # a failing die is a failing die, not a spread: each run counts against signing off
        summ += ["", "Under mismatch (committed 40-dice runs, section below; each listed as a row when a die "
                 "fails): " + "; ".join(f"{b} {x[0]}: {x[4]} ({x[2]})" for b, x in dice) + "."]
    summ.append("")
    out[sec_summary:sec_summary] = summ
    return "\n".join(out) + "\n", tally


def _where(d: Path) -> str:
    """The figures folder as the datasheet names it: relative to this checkout, or, for the
    build/figures of another checkout (a clean clone's test run), that folder and the clone's
    commit; a temporary path is not named."""
    d = d.resolve()
    if d.is_relative_to(paths.ROOT):
        return str(d.relative_to(paths.ROOT))
    root = d.parent.parent
    if (root / ".git").exists():
        import subprocess
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root,
                              capture_output=True, text=True).stdout.strip()
        if head:
            return f"{d.relative_to(root)} of a clean clone at commit {head}"
    return str(d)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--figures", type=Path, help="folder of *.jsonl records (default build/figures)")
    ap.add_argument("--out", type=Path, default=paths.REPORTS / "datasheet.md")
    a = ap.parse_args(argv)
    d = a.figures or figures.folder()
    recs = figures.load(d)
    src = _where(Path(d))
    text, tally = build(recs, src)
    a.out.write_text(text)
    nf = sum(len(t["fail"]) for t in tally.values())
    print(f"{a.out} written: {len(recs)} figures, {nf} FAIL figure(s)")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
