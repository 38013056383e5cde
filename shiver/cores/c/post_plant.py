"""Rival C's plant after layout (issue 30, item 1): noiseless races of the ring cut
(shiver.cores.c.block_ring) of the block extracted with R and C (kpex --mode RC of the
flattened block, the resistor networks of the ring's nets kept: `make rival_c_block-pex-rc`)
on the pre-layout plant's bench and in its csv form (shiver.cores.c.trim: corner, die,
code, count, ovf, drift, lap, w0, mode), so the loop (shiver.cores.c.tune, tune_report)
closes around it as around the pre-layout one.

Races, in this order (a run stopped early has the most useful part):
  1. the corners and codes of the whole block's post-layout races (block_drift.plan(), raced
     by `make rival_c_block-drift` into reports/rival_c_block_drift.csv): the cut against the
     whole block (the C-only cut's races of these: reports/rival_c_post_plant_cc.csv);
  2. the 27 corners at the pre-layout plant's codes (0, 8, 15, 16, 24, 31);
  3. each corner's settled code before layout and its two neighbours, where not raced;
  4. the 40 fixed-seed dice (seeds of spec row mc_spread) at tt and ss at codes 0, 16, 31, each
     race stopped at DICE_LAPS laps (mode trim.LAP_STOP: its drift is the die's offset from the
     nominal curve, corner_plants; its count is no count);
  5. up to ROUNDS rounds: every code the loop model settles on (settled()) that no race ran.
-> reports/rival_c_post_plant.csv (rows appended as they finish; a row there is not run
again; the csv's first line names the cut's sha1, and a csv made on another cut is refused;
it also names the sha1 of the C-only post-layout netlist of the same layout, block_race.POST,
which CI extracts and so ties the rows to the layout it checks).

    python -m shiver.cores.c.post_plant [--jobs N] [--dice 40] [--post PATH] [--post-cc PATH]
"""
from __future__ import annotations

import argparse
import os
import re
from pathlib import Path

from ... import paths, spec, spice
from . import block_drift, block_race, block_ring, trim, tune

CSV = paths.REPORTS / "rival_c_post_plant.csv"
CC_CSV = paths.REPORTS / "rival_c_post_plant_cc.csv"      # the cut of the C-only extraction at the drift points
MD = paths.REPORTS / "rival_c_post_plant.md"
TUNE_MD = paths.REPORTS / "rival_c_post_tune.md"
POST_RC = paths.BUILD / "rival_c_block_layout" / "block" / "pex_rc" / "rival_c_block_post_rc.spice"
CUT = POST_RC.with_name("rival_c_post_ring.spice")
CODES = (0, 8, 15, 16, 24, 31)          # the pre-layout plant's (make rival_c-trim)
DICE_CODES = (0, 16, 31)
ROUNDS = 3             # rounds of racing the codes the loop settles on that no race ran yet
DICE_LAPS = 40         # a die's race at its codes stops here: its drift (fitted over 20 laps) is what its plant reads
OPTIONS = "klu"        # ngspice's KLU solver: 2.2x faster than Sparse 1.3 on the 973-node R + C cut, the same figures
COMMAND = "make rival_c-post-plant"


sha1 = block_drift.sha1          # the 12-hex sha1 of a file, as the block drift rows name their netlist


def head(cut_sha: str, cc_sha: str, what: str = "R + C") -> str:
    return (f"# rival C after layout (shiver/cores/c/post_plant.py): noiseless races of the ring cut of the block "
            f"extracted {what} (block_ring.cut, sha1 {cut_sha}; the same layout's C-only post netlist sha1 {cc_sha}) "
            f"per corner, die and trim code on the pre-layout plant's bench; drift fitted over the first 20 laps; "
            f"mode: which gap collapsed")


def shas(path=CSV) -> tuple[str, str]:
    """(the cut's sha1, the C-only post netlist's sha1) the csv's rows were raced on (its first line)."""
    first = paths.need(path, COMMAND).read_text().split("\n", 1)[0]
    m = re.search(r"sha1 ([0-9a-f]{12}); the same layout's C-only post netlist sha1 ([0-9a-f]{12})", first)
    if not m:
        raise paths.ShiverError(f"{path}: first line names no cut and netlist sha1")
    return m.group(1), m.group(2)


def read(path=CSV) -> list[dict]:
    """The csv's rows, each checked (every column of trim.COLS present and of its kind; a garbled
    row is an error naming it), and its first line naming the shas (shas())."""
    shas(path)
    out = []
    for i, r in enumerate(trim.rows(path), 1):
        try:
            if list(r) != list(trim.COLS) or any(v is None or v == "" for v in r.values()):
                raise ValueError("columns")
            if r["corner"] not in {spice.corner_name(c) for c in spice.all_corners()}:
                raise ValueError("corner")
            if r["die"] != "nominal":
                int(r["die"])
            if not 0 <= int(r["code"]) < 1 << tune.NB or int(r["count"]) < 0 or r["ovf"] not in ("0", "1"):
                raise ValueError("code/count/ovf")
            for k in ("drift_ps", "lap_ps", "w0_ps"):
                float(r[k])
            if r["mode"] not in ("B catches A", "A catches B", trim.LAP_STOP):
                raise ValueError("mode")
        except ValueError as e:
            raise paths.ShiverError(f"{path}: row {i} garbled ({e}): {r}") from None
        out.append(r)
    return out


def plan(dice: int = 40) -> list[tuple]:
    """[(corner, die or None, code)] in the run order of the module doc, no repeats."""
    out = []
    add = lambda t: out.append(t) if t not in out else None
    for t in drift_points():
        add(t)
    for c in spice.all_corners():
        for k in CODES:
            add((c, None, k))
    settled = tune.settled_codes()
    for c in spice.all_corners():
        s = int(settled[(spice.corner_name(c), "nominal")])
        for k in (s - 1, s, s + 1):
            if 0 <= k < 1 << tune.NB:
                add((c, None, k))
    seed0 = int(spec.load()["mc_spread"]["seed"])
    for c in (spice.TT, spice.SLOW):
        for d in range(dice):
            for k in DICE_CODES:
                add((c, seed0 + d, k))
    return out


def run(post=POST_RC, post_cc=block_race.POST, out=CSV, jobs: int = 2, dice: int = 40) -> list[dict]:
    """The plan's races not yet in `out` on the cut of `post`, `jobs` at a time."""
    cut = block_ring.cut(paths.need(post, "make rival_c_block-pex-rc"), CUT)
    sha, cc = sha1(cut), sha1(paths.need(post_cc, "make rival_c_block-pex"))
    out = Path(out)
    done = set()
    if out.exists():
        if shas(out) != (sha, cc):
            raise paths.ShiverError(f"{out} was raced on cut {shas(out)[0]} (layout {shas(out)[1]}), this "
                                    f"extraction's is {sha} ({cc}): move the csv away to race the new extraction")
        done = {(r["corner"], r["die"], r["code"]) for r in trim.rows(out)}
    got = _run(plan(dice), done, jobs, out, cut, head(sha, cc))
    for k in range(ROUNDS):                 # the codes the loop settles on, each raced (corners first)
        todo = unraced_settled(read(out))
        print(f"post plant: settled round {k + 1} of {ROUNDS}: {len(todo)} settled codes not raced", flush=True)
        if not todo:
            break
        got += _run(todo, {(r["corner"], r["die"], r["code"]) for r in read(out)}, jobs, out, cut, head(sha, cc),
                    cap_dice=False)
    return got


def unraced_settled(rows) -> list[tuple]:
    """[(corner, die or None, code)] of the codes the loop settles on (settled()) that no race
    of `rows` ran, the 27 corners' first (a die's code raced to its lap cap is not raced again:
    its count stays the plant model's)."""
    by = {spice.corner_name(c): c for c in spice.all_corners()}
    any_ = {(r["corner"], r["die"], int(r["code"])) for r in rows}
    out = [(by[k[0]], None if k[1] == "nominal" else int(k[1]), c) for k, (c, _, _) in settled(rows).items()
           if (*k, c) not in any_]
    return sorted(out, key=lambda t: (t[1] is not None, spice.corner_name(t[0]), t[1] or 0, t[2]))


def t_stops(rows, corners, laps: int = 258) -> dict:
    """{corner name: hard stop}: EN's rise (0.5 ns) + `laps` laps of 1.05 x the lap of the corner's
    nominal code-0 race in `rows` (258: the 256-lap timeout fits; after layout the slowest corner's
    lap is ~2.8 ns, so trim.T_STOP's 600 ns would end such a race at ~210 laps)."""
    lap = {r["corner"]: float(r["lap_ps"]) * 1e-12 for r in rows if r["die"] == "nominal" and r["code"] == "0"}
    return {c: 0.5e-9 + laps * 1.05 * lap[c] for c in corners}


def _run(items, done, jobs, out, cut, first_line, cap_dice: bool = True) -> list[dict]:
    """The races of `items` not in `done`: each corner's nominal code 0 first (its lap sets the
    corner's hard stop, t_stops), then the other nominal races, then the dice's (stopped at
    DICE_LAPS laps when cap_dice)."""
    key = lambda c, d, k: (spice.corner_name(c), "nominal" if d is None else str(d), str(k))
    todo = [t for t in items if key(*t) not in done]
    print(f"post plant: {len(items) - len(todo)} of {len(items)} races in {out}, {len(todo)} to run", flush=True)
    names = {spice.corner_name(c): c for c, _, _ in items}
    lap0 = [(names[c], None, 0) for c in names if (c, "nominal", "0") not in done]
    got = trim.run_rows(lap0, jobs, out, what="post plant (code 0 laps)", netlist=cut, head=first_line,
                        options=OPTIONS)
    todo = [t for t in todo if t not in lap0]
    if not todo:
        return got
    rows = trim.rows(out)
    nom, dice = [t for t in todo if t[1] is None or not cap_dice], [t for t in todo if t[1] is not None and cap_dice]
    got += trim.run_rows(nom, jobs, out, what="post plant", netlist=cut, head=first_line,
                         t_stop=t_stops(rows, names), options=OPTIONS)
    return got + trim.run_rows(dice, jobs, out, what="post plant (dice)", netlist=cut, head=first_line,
                               t_stop=t_stops(rows, names, DICE_LAPS), options=OPTIONS, lap_cap=True)


def drift_points() -> list[tuple]:
    """[(corner, None, code)] of the whole block's post-layout races (block_drift.plan())."""
    return [(c, None, k) for c, k in block_drift.plan()]


def run_cc(post_cc=block_race.POST, out=CC_CSV, jobs: int = 2) -> list[dict]:
    """The cut of the C-only post netlist raced at the drift points (the cut against the whole
    block on one extraction); its csv's first line names this cut's sha1 and the netlist's."""
    cut = block_ring.cut(paths.need(post_cc, "make rival_c_block-pex"), CUT.with_name("rival_c_post_ring_cc.spice"))
    sha, cc = sha1(cut), sha1(post_cc)
    out = Path(out)
    done = set()
    if out.exists():
        if shas(out) != (sha, cc):
            raise paths.ShiverError(f"{out} was raced on another extraction: move it away")
        done = {(r["corner"], r["die"], r["code"]) for r in trim.rows(out)}
    return _run(drift_points(), done, jobs, out, cut, head(sha, cc, "C only"))


def settled(rows) -> dict:
    """{(corner, die): (the code the loop model settles on from reset, its count: the race at
    that code when raced to its end, else the plant's count model, raced)} of every plant of
    `rows` (a race stopped at its lap cap has no count)."""
    plants = tune.corner_plants(rows)
    raced = {(r["corner"], r["die"], int(r["code"])) for r in rows if r["mode"] != trim.LAP_STOP}
    return {k: (c, int(plants[k].count(c)), (*k, c) in raced) for k, c in tune.settled_codes(rows).items()}


def misses(got: dict) -> list[tuple]:
    """[(corner, die, code, count)] of settled() whose count is outside the spec window."""
    lo, hi = tune.spec_window()
    return [(*k, c, n) for k, (c, n, _) in sorted(got.items()) if not lo <= n <= hi]


def report(out=MD, rows=None, cc=None, whole=None, pre=None) -> str:
    """reports/rival_c_post_plant.md: the cut against the whole block (C only) and R + C against
    C only at the drift points, drift(code) after layout against before per corner (in code
    steps), the settled code and its count before and after layout per corner and die."""
    rows = read(CSV) if rows is None else rows
    cc = read(CC_CSV) if cc is None else cc
    whole = [r for r in block_drift.rows() if r["view"] == "post"] if whole is None else whole
    pre = trim.rows() if pre is None else pre
    lo, hi = tune.spec_window()
    key = lambda r: (r["corner"], r["die"], int(r["code"]))
    post_by, cc_by, pre_by = ({key(r): r for r in x} for x in (rows, cc, pre))
    sp, got = tune.settled_codes(pre), settled(rows)
    plants = tune.corner_plants(rows)
    cut_sha, cc_sha = shas()
    md = ["# Rival C after layout: the plant the loop closes around (issue 30, item 1)", "",
          f"Made by `{COMMAND}` (python -m shiver.cores.c.post_plant; rows of reports/rival_c_post_plant.csv, "
          f"{len(rows)} races, cut sha1 {cut_sha}; C-only post netlist sha1 {cc_sha}); report: "
          "`python -m shiver.cores.c.post_plant --report`.  Plant: the ring cut (shiver.cores.c.block_ring) of the "
          "block extracted by kpex 2.5D in R + C mode from its flattened copy, the resistor networks of rc_ring's "
          "nets kept; noiseless ring-only races on the pre-layout plant's bench (max step 5 ps, watchdog stop at "
          "collapse, 256-lap timeout); drift fitted over the first 20 laps.  Counts outside the spec window "
          f"{lo}..{hi} are marked *.", "",
          "## The cut against the whole block (both C only)", "",
          "The whole block's races (reports/rival_c_block_drift.csv, view post: the loop's flops preset, the counter "
          "counting) and the cut's (reports/rival_c_post_plant_cc.csv) on the same C-only extraction; the "
          "difference in drift in code steps of that corner (the drift step between its codes 15 and 16 after layout).", "",
          "| corner | code | count whole / cut | drift whole / cut ps/lap | in code steps | lap whole / cut ps | w0 whole / cut ps |",
          "|" + "---|" * 7]
    def step_at(cn):
        """The corner's code step after layout (|drift(16) - drift(15)|), nan unless both are raced."""
        p = plants.get((cn, "nominal"))
        if p is None or not {15, 16} <= set(int(c) for c in p.codes):
            return float("nan")
        return abs(float(p.drift_at(16) - p.drift_at(15)))
    for w in whole:
        c = cc_by.get((w["corner"], "nominal", int(w["code"])))
        if not c:
            md.append(f"| {w['corner']} | {w['code']} | {w['count']} / not raced | | | | |")
            continue
        dd = float(c["drift_ps"]) - float(w["drift_ps"])
        md.append(f"| {w['corner']} | {w['code']} | {w['count']} / {c['count']} | {w['drift_ps']} / {c['drift_ps']} | "
                  f"{dd / step_at(w['corner']):+.2f} | {w['lap_ps']} / {c['lap_ps']} | {w['w0_ps']} / {c['w0_ps']} |")
    md += ["", "## R + C against C only (the cut of each extraction)", "",
           "| corner | code | count C / RC | drift C / RC ps/lap | RC - C in code steps | lap C / RC ps |", "|" + "---|" * 6]
    for k, c in cc_by.items():
        r = post_by.get(k)
        if r:
            dd = float(r["drift_ps"]) - float(c["drift_ps"])
            md.append(f"| {k[0]} | {k[2]} | {c['count']} / {r['count']} | {c['drift_ps']} / {r['drift_ps']} | "
                      f"{dd / step_at(k[0]):+.2f} | {c['lap_ps']} / {r['lap_ps']} |")
    md += ["", "## Per corner: drift after layout against before, the settled code and its count", "",
           "Settled: the loop model from reset around each plant (tune.settled_codes: the same runs as "
           "reports/rival_c_tune.md and reports/rival_c_post_tune.md); its count: the race at that code when raced "
           "(r), else the plant's count model (m).  Shift: drift after minus before at codes 15 and 16, in code "
           "steps after layout.", "",
           "| corner | drift post at 0 / 15 / 16 / 31 ps/lap | code step ps/lap | shift at 15 / 16 | settled pre -> post "
           "| count at settled post |", "|" + "---|" * 6]
    for c in spice.all_corners():
        cn = spice.corner_name(c)
        p = plants.get((cn, "nominal"))
        if p is None:
            md.append(f"| {cn} | not raced | | | | |")
            continue
        st = step_at(cn)
        sh = [(float(post_by[(cn, "nominal", k)]["drift_ps"]) - float(pre_by[(cn, "nominal", k)]["drift_ps"])) / st
              if (cn, "nominal", k) in post_by and (cn, "nominal", k) in pre_by else float("nan") for k in (15, 16)]
        s_post, n, raced = got[(cn, "nominal")]
        bad = not lo <= n <= hi
        md.append(f"| {cn} | " + " / ".join(f"{p.drift_at(k):.2f}" for k in (0, 15, 16, 31)) + f" | {st:.2f} | "
                  f"{sh[0]:+.2f} / {sh[1]:+.2f} | {sp.get((cn, 'nominal'))} -> {s_post} | {n}{'*' if bad else ''} "
                  f"({'r' if raced else 'm'}) |")
    dice = sorted({(r["corner"], r["die"]) for r in rows if r["die"] != "nominal"})
    if dice:
        md += ["", "## Dice (40 fixed seeds of spec mc_spread) at tt and ss: settled code and count", "",
               "| corner | dice raced | settled codes pre | settled codes post | counts post (model) | outside the window |",
               "|" + "---|" * 6]
        for cn in sorted({d[0] for d in dice}):
            ds = [d for d in dice if d[0] == cn]
            kn = [got[d][:2] for d in ds]
            out_ = [(d[1], k, n) for d, (k, n) in zip(ds, kn) if not lo <= n <= hi]
            md.append(f"| {cn} | {len(ds)} | {min(sp[d] for d in ds if d in sp)}..{max(sp[d] for d in ds if d in sp)} | "
                      f"{min(k for k, _ in kn)}..{max(k for k, _ in kn)} | {min(n for _, n in kn)}..{max(n for _, n in kn)} | "
                      + (", ".join(f"die {d} code {k} count {n}" for d, k, n in out_) or "none") + " |")
    miss = misses(got)
    md += ["", f"Settled counts outside {lo}..{hi}: {len(miss)}" + (": " + "; ".join(
        f"{c} {d} code {k} count {n}" for c, d, k, n in miss) if miss else "") + ".", ""]
    text = "\n".join(md)
    Path(out).write_text(text)
    return text


def tune_report(gate: bool = True, rows=None, out=TUNE_MD) -> str:
    """reports/rival_c_post_tune.md: the loop (model and gate level) closed around every plant
    of the csv, from reset and from the bottom code, and the temperature ramps (tune_report)."""
    from . import tune_report as tr
    return tr.report(trim.rows(CSV) if rows is None else rows, gate=gate, out=out, head=(
        "# Rival C: tuning loop closed around the plant after layout (issue 30, item 2)",
        f"Command: `{COMMAND}` (the report: python -m shiver.cores.c.post_plant --report).  Plant: "
        "reports/rival_c_post_plant.csv (noiseless ring-only races of the ring cut of the block extracted R + C, "
        f"shiver.cores.c.block_ring: the 27 corners at codes {', '.join(map(str, CODES))} and each corner's "
        f"pre-layout settled code +-1, the 40 fixed-seed dice at tt and ss at codes "
        f"{', '.join(map(str, DICE_CODES))} (stopped at {DICE_LAPS} laps: their drift), and the settled "
        f"rounds' races of codes the loop settled on; reports/rival_c_post_plant.md)"))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m shiver.cores.c.post_plant")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("NPROC", "2")))
    ap.add_argument("--dice", type=int, default=40)
    ap.add_argument("--post", type=Path, default=POST_RC, help="the R + C post netlist (make rival_c_block-pex-rc)")
    ap.add_argument("--post-cc", type=Path, default=block_race.POST, help="the C-only one (make rival_c_block-pex)")
    ap.add_argument("--report", action="store_true", help="only the reports from the committed csv files")
    a = ap.parse_args(argv)
    if not a.report:
        run_cc(a.post_cc, jobs=a.jobs)
        run(a.post, a.post_cc, jobs=a.jobs, dice=a.dice)
    print(report())
    print(tune_report())
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
