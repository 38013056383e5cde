"""Rival C's drift trim (issue 18): the trimmed core design.TRIMMED characterised
against its trim code, and the plant the tuning loop (shiver.cores.c.tune) closes around.

`characterise()` runs noiseless ring-only races (the pre-layout short form of
shiver.cores.c.benches: ring and taps, the laps from the tap's edges, watchdog stop at
collapse) of the trimmed core at given corners and codes, nominal or on fixed-seed
mismatch dice (the kit's <corner>_mismatch library, seeds of spec row mc_spread),
-> rows (corner, die, code, count, ovf (the 256-lap timeout), drift, lap, w0, mode) for
reports/rival_c_trim.csv.  `Plant` turns the rows of one corner and die into the
count the core answers at every code (its docstring).  The races at the codes the loop
settles on (make rival_c-trim-settled): shiver.cores.c.tune.settled_races.
"""
from __future__ import annotations

import csv
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ... import paths, spice
from . import analysis, benches, design, mc

CSV = paths.REPORTS / "rival_c_trim.csv"
SETTLED_CSV = paths.REPORTS / "rival_c_trim_settled.csv"    # the races at the codes the loop settles on (tune)
COLS = ("corner", "die", "code", "count", "ovf", "drift_ps", "lap_ps", "w0_ps", "mode")
T_STOP = 600e-9          # benches.T_STOP: a 256-lap timeout at the slowest corner fits
NCODE = 1 << design.n_trim(design.TRIMMED)


def core_text(netlist) -> str:
    """A trimmed core's netlist file (e.g. a patched copy of blocks/rival_c_trim/rival_c_trim.spice)
    as the race bench's ring-only `rc_core`: comments and the counter flops dropped, the subckt
    renamed (the product file gives design.subckt(TRIMMED, "rc_core", counter=False) exactly)."""
    lines = [ln for ln in Path(netlist).read_text().splitlines()
             if ln.strip() and not ln.startswith("*") and not ln.rstrip().endswith("sg13g2_dfrbp_1")]
    text = "\n".join(lines) + "\n"
    text, n = re.subn(r"(?m)^(\.subckt|\.ends) \S+", r"\1 rc_core", text)
    if n != 2:
        raise paths.ShiverError(f"{netlist}: not one .subckt ... .ends")
    return text


def race_row(corner, code: int, die=None, s: design.Size = design.TRIMMED, netlist=None, run=None,
             t_stop: float = T_STOP, options: str = "", lap_cap: bool = False) -> dict:
    """One noiseless ring-only race of the trimmed core at `code` (die: a mismatch seed or None);
    netlist: the core read from that file (a copy: core_text; the post-layout ring cut,
    block_ring) instead of written from `s`; run: the run folder (under paths.WORK), default
    rival_c_trim or the file's stem; t_stop: the hard stop, which must leave room for the
    256-lap timeout (a race still running at t_stop with fewer laps is an error, unless
    lap_cap: then t_stop is a lap cap, the row's mode LAP_STOP, its drift fitted as any
    other's, its count the laps run, which no plant reads as a count); options: the deck's
    ngspice options (benches.race_deck), for a netlist file."""
    cn = spice.corner_name(corner)
    if netlist is not None and die is not None:
        r = mc.mc_race(die, corner, t_stop, f"{run or Path(netlist).stem}/{cn}_d{die}_c{code}", s, code,
                       core=core_text(netlist), options=options)
    elif netlist is not None:
        r = benches.race(corner, s, name=f"{run or Path(netlist).stem}/{cn}_c{code}", t_stop=t_stop,
                         tstep=benches.TMAX, counter=False, code=code, core=core_text(netlist), options=options)
    elif die is None:
        r = benches.race(corner, s, name=f"{run or 'rival_c_trim'}/{cn}_c{code}", t_stop=T_STOP,
                         tstep=benches.TMAX, counter=False, code=code)
    else:
        r = mc.mc_race(die, corner, T_STOP, f"rival_c_trim/{cn}_d{die}_c{code}", s, code)
    capped = r.t_collapse > t_stop - 4e-9 and not r.ovf      # toggling to the end (benches' watchdog: 4 ns idle)
    if capped and not lap_cap:
        raise paths.ShiverError(f"{cn} die {die} code {code}: still racing at the hard stop {t_stop * 1e9:g} ns "
                                f"after {r.count} laps: no room for the 256-lap timeout")
    w0, d = analysis.drift_fit(r)
    mode = LAP_STOP if capped else "B catches A" if r.n0_end > corner[1] / 2 else "A catches B"
    return dict(corner=cn, die="nominal" if die is None else die, code=code, count=r.count + 256 * r.ovf,
                ovf=int(r.ovf), drift_ps=round(d * 1e12, 3), lap_ps=round(r.t_lap * 1e12, 1),
                w0_ps=round(w0 * 1e12, 1), mode=mode)


def characterise(corners, codes, dice=(None,), jobs: int = 2, done=None, out=None, netlist=None, head=None):
    """Rows for every corner x die x code, `jobs` ngspice at a time (one thread each);
    rows already in `done` ({(corner, die, code)}) are not run again; each new row is
    appended to `out` (csv, first line `head` when new) as it comes, with progress n of N.
    netlist: race that core file (race_row) instead of design.TRIMMED."""
    todo = [(c, d, k) for c in corners for d in dice for k in codes
            if (spice.corner_name(c), "nominal" if d is None else str(d), str(k)) not in (done or set())]
    return run_rows(todo, jobs, out, netlist=netlist, head=head)


def run_rows(todo, jobs: int = 2, out=None, what: str = "trim", netlist=None, head=None, t_stop=None,
             options: str = "", lap_cap: bool = False) -> list[dict]:
    """race_row of every (corner, die, code) in todo, `jobs` at a time (netlist: race that core
    file; t_stop: {corner name: hard stop} where not T_STOP, a lap cap with lap_cap); each row
    appended to `out` (csv, first line `head` when new) as it comes, progress n of N printed."""
    rows = []
    stop = lambda c: (t_stop or {}).get(spice.corner_name(c), T_STOP)
    with ThreadPoolExecutor(jobs) as ex:
        for i, row in enumerate(ex.map(lambda t: race_row(t[0], t[2], t[1], netlist=netlist, t_stop=stop(t[0]),
                                                          options=options, lap_cap=lap_cap), todo), 1):
            rows.append(row)
            if out:
                append(row, out, head or HEAD)
            print(f"{what} {i} of {len(todo)}: {row['corner']} die {row['die']} code {row['code']}: "
                  f"count {row['count']}, drift {row['drift_ps']} ps/lap, {row['mode']}", flush=True)
    return rows


HEAD = ("# rival C trimmed core (shiver/trim.py, rival_c.TRIMMED): noiseless ring-only races per "
        "corner, die (mismatch seed or nominal) and trim code; drift fitted over the first 20 laps; "
        "mode: which gap collapsed (B catches A: drift < 0, n0 ends high)")


def append(row: dict, path=CSV, head: str = HEAD):
    path = Path(path)
    new = not path.exists()
    with open(path, "a", newline="") as fh:
        if new:
            fh.write(head + "\n")
            csv.writer(fh, lineterminator="\n").writerow(COLS)
        csv.writer(fh, lineterminator="\n").writerow([row[c] for c in COLS])


def rows(path=CSV) -> list[dict]:
    return paths.csv_rows(path)


@dataclass
class Plant:
    """The count one corner and die answers at every code: the drift linear between the
    characterised codes, and 1/count = alpha * |drift| + beta, alpha per side (the gap
    differs: w0 when B catches A, lap - w0 for the other) and beta shared, fitted by least
    squares on the corner's collapsed nominal races.  beta is the collapse that a drift of
    zero still has (the pulse narrowing speeds the last laps); a count >= 256 is the timeout."""
    codes: np.ndarray
    drift: np.ndarray        # ps/lap at the characterised codes
    alpha_neg: float
    alpha_pos: float
    beta: float
    raced: dict = None       # {code: count} of the races of this corner and die (a timeout 256)

    @classmethod
    def from_rows(cls, rs: list[dict], fit=None) -> "Plant":
        rs = sorted(rs, key=lambda r: int(r["code"]))
        codes = np.array([int(r["code"]) for r in rs])
        drift = np.array([float(r["drift_ps"]) for r in rs])
        return cls(codes, drift, *(fit or fit_count(rs)), raced=raced_counts(rs))

    def drift_at(self, code) -> np.ndarray:
        return np.interp(code, self.codes, self.drift)

    def count(self, code) -> np.ndarray:
        """The raced count at a raced code, else the model's."""
        c = np.asarray(code, dtype=float)
        d = self.drift_at(c)
        inv = np.where(d < 0, self.alpha_neg, self.alpha_pos) * np.abs(d) + self.beta
        with np.errstate(divide="ignore"):
            n = np.minimum(np.where(inv > 0, np.floor(1.0 / np.maximum(inv, 1e-12)), 256), 256).astype(int)
        for k, v in (self.raced or {}).items():
            n = np.where(c == k, v, n)
        return n.astype(int)

    def mode_neg(self, code) -> np.ndarray:
        """drift < 0 (edge B catches A; DIR = 0)."""
        return self.drift_at(np.asarray(code, dtype=float)) < 0


LAP_STOP = "none (lap stop)"     # the mode of a race stopped by its lap cap: its drift counts, its count does not


def raced_counts(rs: list[dict]) -> dict:
    """{code: count} of races (a timeout as 256); a race stopped at its lap cap has no count."""
    return {int(r["code"]): 256 if int(r["ovf"]) else min(int(r["count"]), 256) for r in rs if r["mode"] != LAP_STOP}


def fit_count(rs: list[dict]) -> tuple[float, float, float]:
    """(alpha_neg, alpha_pos, beta): least squares of 1/count on |drift| by side over the
    collapsed races (count > 2, no timeout); one side without races takes the other's alpha."""
    ok = [r for r in rs if int(r["ovf"]) == 0 and int(r["count"]) > 2 and r["mode"] != LAP_STOP]
    d = np.array([float(r["drift_ps"]) for r in ok])
    y = 1.0 / np.array([int(r["count"]) for r in ok], dtype=float)
    neg, pos = d < 0, d >= 0
    if neg.any() and pos.any():
        A = np.column_stack([np.abs(d) * neg, np.abs(d) * pos, np.ones_like(d)])
        an, ap, b = np.linalg.lstsq(A, y, rcond=None)[0]
    else:
        (an, b) = np.linalg.lstsq(np.column_stack([np.abs(d), np.ones_like(d)]), y, rcond=None)[0]
        ap = an
    return float(an), float(ap), float(b)


def main(argv=None):
    """make rival_c-trim: the 27 corners at the characterised codes (nominal die) and
    the 40 fixed-seed dice at tt and ss -> reports/rival_c_trim.csv (resumes: rows
    already in the csv are kept and not run again)."""
    import argparse
    from ... import spec
    ap = argparse.ArgumentParser(prog="python -m shiver.cores.c.trim")
    ap.add_argument("--corners", default="all", help="all | short (tt, ss, ff)")
    ap.add_argument("--codes", default="0,8,15,16,24,31")
    ap.add_argument("--dice", default="", help="mismatch dice at tt and ss: N (seeds of spec mc_spread)")
    ap.add_argument("--dice-codes", default="0,16,31")
    ap.add_argument("--jobs", type=int, default=int(__import__("os").environ.get("NPROC", "2")))
    ap.add_argument("--out", type=Path, default=CSV)
    a = ap.parse_args(argv)
    done = {(r["corner"], r["die"], r["code"]) for r in rows(a.out)} if a.out.exists() else set()
    corners = spice.all_corners() if a.corners == "all" else list(spice.SHORT_CORNERS)
    characterise(corners, [int(x) for x in a.codes.split(",")], jobs=a.jobs, done=done, out=a.out)
    if a.dice:
        sp = spec.load()["mc_spread"]
        seeds = [int(sp["seed"]) + k for k in range(int(a.dice))]
        characterise([spice.TT, spice.SLOW], [int(x) for x in a.dice_codes.split(",")], dice=seeds,
                     jobs=a.jobs, done=done, out=a.out)


if __name__ == "__main__":
    main()
