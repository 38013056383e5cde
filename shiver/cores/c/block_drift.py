"""Rival C's whole block, drift(code) before and after layout (issue 29, item 2): the races
of shiver.cores.c.block_race at mos_tt 1.2 V 27 C codes 0, 16, 31, and at tt, ss and ff at
each corner's settled code (tune.settled_codes() of the nominal die, the loop run on the
pre-layout characterisation) and its neighbour (settled + 1, or - 1 at the top: the code
step), each on every netlist given (a view name and a file: pre = the block's schematic
netlist, post = the kpex 2.5D post-layout netlist; later e.g. post_rc = an R+C extraction)
-> reports/rival_c_block_drift.csv, one row per race, appended as it finishes (a row already
there for the same corner, code, view and netlist content is not run again), and
reports/rival_c_block_drift.md: drift(code) after layout against before, per corner, and
against reports/rival_c_trim.csv (the ring-only core before layout), in ps/lap and in code
steps.  At most 3 ngspice at a time, one thread each; progress n of N.

    python -m shiver.cores.c.block_drift [--jobs 3] [--netlist VIEW=PATH ...] [--report-only]
"""
from __future__ import annotations

import argparse
import csv
import hashlib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from ... import paths, spice
from . import benches, block_race as br, trim, tune

CSV = paths.REPORTS / "rival_c_block_drift.csv"
MD = paths.REPORTS / "rival_c_block_drift.md"
COLS = ("corner", "code", "view", "netlist", "count", "count_n0", "ovf", "drift_ps", "lap_ps", "w0_ps", "mode",
        "steps", "tmax_ps", "netlist_sha1", "commit")
HEAD = ("# rival C whole block (shiver/cores/c/block_drift.py): noiseless races of the block at a preset trim "
        "code, loop held (benches/rival_c_block_race.tpl); count from the counter (+256 at OVF), count_n0 = n0's "
        "rising edges after EN; drift fitted over the first 20 laps (analysis.drift_fit); steps = accepted time points")
VIEWS = {"pre": (br.SCH, False), "post": (br.POST, True)}
COMMAND = "make rival_c_block-drift"
MAX_JOBS = 3


def sha1(path) -> str:
    return hashlib.sha1(Path(path).read_bytes()).hexdigest()[:12]


def plan(settled: dict | None = None) -> list[tuple]:
    """[(corner, code)]: tt at 0, 16, 31; tt, ss, ff at the settled code and its neighbour."""
    settled = tune.settled_codes() if settled is None else settled
    out = [(spice.TT, c) for c in (0, 16, 31)]
    for cor in spice.SHORT_CORNERS:
        key = (spice.corner_name(cor), "nominal")
        if key not in settled:
            raise paths.ShiverError(f"tune.settled_codes() has no {key}")
        s = int(settled[key])
        for c in (s, s + 1 if s < (1 << tune.NB) - 1 else s - 1):
            if (cor, c) not in out:
                out.append((cor, c))
    return out


def row(corner, code: int, view: str, netlist, post: bool, tmax: float = benches.TMAX, commit: str = "") -> dict:
    """One race as a csv row; commit: the code's commit (taken when the run started)."""
    cn = spice.corner_name(corner)
    r = br.race(netlist, post, code, corner, tmax, work=paths.WORK / "rival_c_block_race" / f"{view}_{cn}_c{code}")
    return dict(corner=cn, code=code, view=view, netlist=Path(netlist).name, count=r["count"], count_n0=r["count_n0"],
                ovf=r["ovf"], drift_ps=round(r["drift"] * 1e12, 3), lap_ps=round(r["lap"] * 1e12, 1),
                w0_ps=round(r["w0"] * 1e12, 1), mode=r["mode"], steps=r["steps"], tmax_ps=round(tmax * 1e12, 3),
                netlist_sha1=sha1(netlist), commit=commit or paths.code_commit())


def append(r: dict, path=CSV):
    path = Path(path)
    new = not path.exists()
    with open(path, "a", newline="") as fh:
        if new:
            fh.write(HEAD + "\n")
            csv.writer(fh, lineterminator="\n").writerow(COLS)
        csv.writer(fh, lineterminator="\n").writerow([r[c] for c in COLS])


def rows(path=CSV) -> list[dict]:
    """The csv's rows, each checked: every column present and of its kind (a garbled row
    is an error naming its line)."""
    out = []
    for i, r in enumerate(paths.csv_rows(paths.need(path, COMMAND)), 1):
        try:
            if list(r) != list(COLS) or None in r.values() or any(v is None or v == "" for v in r.values()):
                raise ValueError("columns")
            for k in ("code", "count", "count_n0", "ovf", "steps"):
                int(r[k])
            for k in ("drift_ps", "lap_ps", "w0_ps", "tmax_ps"):
                float(r[k])
            if r["mode"] not in ("B catches A", "A catches B", "none (lap stop)") or r["ovf"] not in ("0", "1"):
                raise ValueError("mode/ovf")
        except ValueError as e:
            raise paths.ShiverError(f"{path}: row {i} garbled ({e}): {r}") from None
        out.append(r)
    return out


def run(views: dict, todo=None, jobs: int = MAX_JOBS, out=CSV, tmax: float = benches.TMAX) -> list[dict]:
    """Every (corner, code) of `todo` (default plan()) on every view {name: (netlist, post)},
    `jobs` (at most 3) at a time, rows appended to `out` as they finish; rows already there
    (same corner, code, view, netlist sha1, max step) are not run again."""
    jobs = max(1, min(jobs, MAX_JOBS))
    have = {(r["corner"], r["code"], r["view"], r["netlist_sha1"], r["tmax_ps"]) for r in rows(out)} \
        if Path(out).exists() else set()
    shas = {v: sha1(paths.need(p, COMMAND)) for v, (p, _) in views.items()}
    tk = str(round(tmax * 1e12, 3))
    allr = [(c, k, v) for c, k in (todo or plan()) for v in views]
    left = [(c, k, v) for c, k, v in allr if (spice.corner_name(c), str(k), v, shas[v], tk) not in have]
    print(f"block drift: {len(allr) - len(left)} of {len(allr)} races already in {out}", flush=True)
    done, commit = [], paths.code_commit()       # the code this process loaded, not the tree at a row's end
    with ThreadPoolExecutor(jobs) as ex:
        futs = [ex.submit(row, c, k, v, *views[v], tmax, commit) for c, k, v in left]
        for i, f in enumerate(as_completed(futs), 1):
            r = f.result()
            append(r, out)
            done.append(r)
            print(f"block drift {i} of {len(left)}: {r['view']} {r['corner']} code {r['code']}: count {r['count']}, "
                  f"drift {r['drift_ps']} ps/lap, lap {r['lap_ps']} ps, {r['mode']}, {r['steps']} steps", flush=True)
    return done


def _f(x) -> str:
    return "" if x is None else f"{x:+.2f}" if isinstance(x, float) else str(x)


def report(path=CSV, out=MD, trim_csv=trim.CSV, views=("pre", "post"), settled: dict | None = None) -> str:
    """reports/rival_c_block_drift.md from the csv (the latest row of each corner, code, view);
    settled: tune.settled_codes() (marked * in the tables)."""
    settled = tune.settled_codes() if settled is None else settled
    rs = {(r["corner"], int(r["code"]), r["view"]): r for r in rows(path)}
    tr = {(r["corner"], int(r["code"])): r for r in trim.rows(trim_csv) if r["die"] == "nominal"}
    a, b = views
    d = lambda cn, c, v: float(rs[cn, c, v]["drift_ps"]) if (cn, c, v) in rs else None
    dt = lambda cn, c: float(tr[cn, c]["drift_ps"]) if (cn, c) in tr else None
    L = [f"# Rival C's whole block: drift(code) {b} against {a} (issue 29, item 2)", "",
         "Noiseless races of the whole block (benches/rival_c_block_race.tpl, shiver.cores.c.block_race): the loop's",
         "code flops preset by `.ic` (read back on TRIM0..4), the loop held (SMP low, FREEZE high), EN rising at 1 ns;",
         "stop at collapse (n0 idle 4 ns) or the counter's 256th lap (OVF).  drift = change per lap of the separation",
         "of the two edges at n0, fitted over the first 20 laps (analysis.drift_fit, as reports/rival_c_trim.csv).",
         f"`{a}`: {', '.join(sorted({r['netlist'] for k, r in rs.items() if k[2] == a}))}; "
         f"`{b}`: {', '.join(sorted({r['netlist'] for k, r in rs.items() if k[2] == b}))}; trim = the ring-only core",
         "before layout (reports/rival_c_trim.csv, nominal die).", "",
         f"Made by `{COMMAND}` (python -m shiver.cores.c.block_drift) at commit(s) "
         f"{', '.join(sorted({r['commit'] for r in rs.values()}))}; max step "
         f"{', '.join(sorted({r['tmax_ps'] for r in rs.values()}))} ps.", "",
         "Drift in ps/lap; * = the corner's settled code (tune.settled_codes(), nominal die).  A count of 256 or",
         "more is the lap stop (OVF set, no collapse: outside the count window, a timeout to the loop); it reads",
         "257 where OVF rises after the next lap's edge (the ripple through the nine counter flops outlasts a lap).", "",
         f"| corner | code | drift trim | drift {a} | drift {b} | {b} - {a} | {b} - trim | count {a} / {b} | "
         f"lap {a} / {b} ps | steps {a} / {b} |", "|---|---|---|---|---|---|---|---|---|---|"]
    corners = sorted({k[0] for k in rs}, key=lambda cn: [spice.corner_name(c) for c in spice.SHORT_CORNERS].index(cn)
                     if cn in [spice.corner_name(c) for c in spice.SHORT_CORNERS] else 9)
    for cn in corners:
        for c in sorted({k[1] for k in rs if k[0] == cn}):
            x, y = d(cn, c, a), d(cn, c, b)
            g = lambda k, v: rs[cn, c, v][k] if (cn, c, v) in rs else "-"
            z = dt(cn, c)
            star = "*" if settled.get((cn, "nominal")) == c else ""
            L.append(f"| {cn} | {c}{star} | {_f(z) or '-'} | {_f(x) or '-'} | {_f(y) or '-'} | "
                     f"{_f(y - x) if x is not None and y is not None else '-'} | "
                     f"{_f(y - z) if z is not None and y is not None else '-'} | {g('count', a)} / {g('count', b)} | "
                     f"{g('lap_ps', a)} / {g('lap_ps', b)} | {g('steps', a)} / {g('steps', b)} |")
    L += ["", "Code steps (a code step = the drift difference between the neighbouring codes raced at that corner,",
          f"on the same netlist); the shift after layout at each raced code in code steps of `{b}`, and the block",
          "before layout against the ring-only core in code steps of trim:", "",
          f"| corner | codes | step trim | step {a} | step {b} | {b} - {a} (steps of {b}) | {a} - trim (steps of trim) "
          f"| {b} - trim (steps of trim) |", "|---|---|---|---|---|---|---|---|"]
    for cn in corners:
        cs = sorted({k[1] for k in rs if k[0] == cn})
        for c0, c1 in zip(cs, cs[1:]):
            if c1 != c0 + 1:
                continue
            st = [None if None in (f(c0), f(c1)) else f(c1) - f(c0) for f in
                  (lambda c: dt(cn, c), lambda c: d(cn, c, a), lambda c: d(cn, c, b))]
            sh = [f"{(d(cn, c, b) - d(cn, c, a)) / st[2]:+.2f} at {c}" for c in (c0, c1)
                  if st[2] and None not in (d(cn, c, a), d(cn, c, b))]
            sp = [f"{(d(cn, c, a) - dt(cn, c)) / st[0]:+.2f} at {c}" for c in (c0, c1)
                  if st[0] and None not in (d(cn, c, a), dt(cn, c))]
            sq = [f"{(d(cn, c, b) - dt(cn, c)) / st[0]:+.2f} at {c}" for c in (c0, c1)
                  if st[0] and None not in (d(cn, c, b), dt(cn, c))]
            L.append(f"| {cn} | {c0}, {c1} | {_f(st[0]) or '-'} | {_f(st[1]) or '-'} | {_f(st[2]) or '-'} | "
                     f"{'; '.join(sh) or '-'} | {'; '.join(sp) or '-'} | {'; '.join(sq) or '-'} |")
    L += ["", "Cost (accepted time points per race, max step as above): " + "; ".join(
        f"{v}: {min(ss)}..{max(ss)}, total {sum(ss)}" for v in views
        for ss in [[int(r['steps']) for k, r in rs.items() if k[2] == v]] if ss) + "."]
    text = "\n".join(L) + "\n"
    if out:
        Path(out).write_text(text)
    return text


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m shiver.cores.c.block_drift")
    ap.add_argument("--jobs", type=int, default=MAX_JOBS, help="ngspice at a time (at most 3)")
    ap.add_argument("--netlist", action="append", default=[], metavar="VIEW=PATH",
                    help="a post-layout view to race besides pre (default post=" + str(br.POST) + ")")
    ap.add_argument("--report-only", action="store_true")
    a = ap.parse_args(argv)
    views = {"pre": VIEWS["pre"]}
    extra = dict(x.split("=", 1) for x in a.netlist) or {"post": str(VIEWS["post"][0])}
    views.update({v: (Path(p), True) for v, p in extra.items()})
    if not a.report_only:
        run(views, jobs=a.jobs)
    for v in views:
        if v != "pre":
            print(report(out=MD if v == "post" else MD.with_name(f"rival_c_block_drift_{v}.md"), views=("pre", v)))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
