"""Rival C's fixed-seed mismatch Monte Carlo: noiseless ring-only races on the kit's
mismatch library -> the spread of the collapse count and lap frequency from one die to the
next (reports/rival_c_mc.md, `--mc`); a spread, never entropy."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ... import paths
from .benches import TMAX, Race, parse_race, race_deck
from .design import DESIGN, Size


def mc_race(seed: int, corner, t_stop: float, name: str, s: Size = DESIGN, code=None, core=None,
            options: str = "") -> Race:
    """One noiseless ring-only race with the kit mismatch library
    (<corner>_mismatch).  The kit draws mismatch with agauss() while the netlist
    is parsed, so, as shiver.ringbench.mc_run does, the deck is a control script
    that sets the seed before it sources the circuit.  core: an `rc_core` text
    (benches.race_deck) instead of the schematic's; options: its ngspice options."""
    from ... import spice
    c = (corner[0] + "_mismatch", corner[1], corner[2])
    deck = race_deck(c, s, t_stop=t_stop, tstep=TMAX, counter=False, code=code, core=core, options=options)
    circ, ctl = deck.split(".control", 1)
    d = paths.WORK / name
    d.mkdir(parents=True, exist_ok=True)
    (d / "circuit.cir").write_text(circ + ".end\n")
    ctl = (f"* rival C mc seed {seed}\n.control\nset rndseed={seed}\nsetseed {seed}\n"
           f"source circuit.cir\n" + ctl)
    r = spice.run(ctl, name)
    return parse_race(r, corner[1])


def mc(corner, runs=None, seed0=None, jobs=2, laps=262, tag="") -> list:
    """Fixed-seed Monte Carlo (spec row mc_spread): seeds seed0 .. seed0+runs-1,
    collapse count (noiseless, ring-only short form) and ring (lap) frequency.
    A spread of one die to the next, never counted as entropy.  laps: stop
    after about this many laps (262: a 256-lap timeout is seen as one; the CI
    short form stops at 16, after the 12 laps that fix the drift, so its count
    is only a lower bound)."""
    from concurrent.futures import ThreadPoolExecutor
    from ... import spec, spice
    sp = spec.load()["mc_spread"]
    runs, seed0 = runs or int(sp["runs"]), seed0 or int(sp["seed"])
    t_lap = {"mos_ss": 2.1e-9, "mos_ff": 0.9e-9}.get(corner[0], 1.3e-9)
    t_stop = 0.5e-9 + laps * t_lap
    cn = spice.corner_name(corner)
    go = lambda k: mc_race(seed0 + k, corner, t_stop, f"rival_c/mc{tag}/{cn}_{seed0 + k}")
    with ThreadPoolExecutor(jobs) as ex:
        rs = list(ex.map(go, range(runs)))
    return [dict(seed=seed0 + k, count=r.count + 256 * r.ovf, ovf=r.ovf, f_lap=1 / r.t_lap,
                 drift=r.drift) for k, r in enumerate(rs)]


def mc_counts_committed(path=None) -> dict:
    """{corner name: [count per seed]} from the committed report's 'Counts per
    seed' line (written by mc_report)."""
    path = path or paths.REPORTS / "rival_c_mc.md"
    out = {}
    for ln in Path(path).read_text().splitlines():
        if ln.startswith("Counts per seed: "):
            for part in ln[len("Counts per seed: "):].split(";"):
                name, vals = part.split(":")
                out[name.strip()] = [int(x) for x in vals.split()]
    return out


def mc_report(corners=None, path=None) -> str:
    from ... import spec, spice
    corners = corners or (spice.TT, spice.SLOW)
    sp = spec.load()
    lo, hi = sp["rival_c_count_window"]["lo"], sp["rival_c_count_window"]["hi"]
    md = ["# Rival C: fixed-seed Monte Carlo of the collapse count and ring frequency", "",
          f"Command: `make rival_c-mc` (`python -m shiver.cores.c --mc`).  {sp['mc_spread']['runs']} "
          f"runs per corner, seeds {sp['mc_spread']['seed']} + k (spec row mc_spread), kit mismatch "
          "library (<corner>_mismatch, agauss drawn at parse time after `set rndseed`), noiseless "
          "ring-only race (the pre-layout short form).  Count = laps to collapse (>= 256 = timeout); "
          "f_lap = 1 / lap time of an edge round the 16-stage ring.  Mismatch moves the die's "
          "designed drift: **a spread, never counted as entropy**; holding the window is the next "
          "release's tuning loop.", "",
          "| corner | runs | count median | count mean (excl. timeouts) | count sd (excl. timeouts) | "
          "count min / max | timeouts | in window 40-160 | f_lap mean | f_lap sd/mean | drift mean / sd ps/lap |",
          "|" + "---|" * 11]
    per, per_dr = [], []
    for c in corners:
        r = mc(c)
        k = np.array([x["count"] for x in r]); f = np.array([x["f_lap"] for x in r])
        dr = np.array([x["drift"] for x in r]) * 1e12
        ok = k < 256
        inw = int(((k >= lo) & (k <= hi)).sum())
        kk = k[ok] if ok.any() else np.array([np.nan])
        md.append(f"| {spice.corner_name(c)} | {k.size} | {np.median(k):.0f} | {np.mean(kk):.1f} | "
                  f"{np.std(kk, ddof=1) if kk.size > 1 else float('nan'):.1f} | {k.min()} / "
                  f"{k.max() if ok.all() else '>=256'} | {int((~ok).sum())} | **{inw} of {k.size}** | "
                  f"{f.mean() / 1e6:.1f} MHz | {f.std(ddof=1) / f.mean() * 100:.2f} % | "
                  f"{np.nanmean(dr):.2f} / {np.nanstd(dr, ddof=1):.2f} |")
        per.append(f"{spice.corner_name(c)}: " + " ".join(str(x) for x in k))
        per_dr.append(f"{spice.corner_name(c)}: " + " ".join(f"{x:.2f}" for x in dr))
    md += ["", "Counts per seed: " + "; ".join(per), "",
           "Drift per seed (ps/lap, first 12 laps): " + "; ".join(per_dr)]
    path = path or paths.REPORTS / "rival_c_mc.md"
    path.write_text("\n".join(md) + "\n")
    return "\n".join(md)
