"""Rival C's tuning loop closed around every characterised plant (reports/rival_c_trim.csv),
from reset and from the bottom code, and through temperature ramps, in the Python model and
the gate-level netlist -> reports/rival_c_tune.md (`make rival_c-tune`)."""
from __future__ import annotations

import functools
from pathlib import Path

import numpy as np

from ... import paths
from . import trim
from .tune import (GL, HI, K, LO, NB, SPREAD, TIMEOUT, Loop, close_pair, corner_plants, gate_sim, ordered_plants,
                   plant_table, run_model, spec_window, synth)


def ramp_plant(plants: dict, process: str, vdd: str, n_races: int):
    """(count_at, pos_at) for a temperature ramp -40 -> 125 C over n_races at one process
    and supply: each code's drift and the count model interpolated linearly in
    temperature between the plants at -40, 27 and 125 C."""
    temps = [-40.0, 27.0, 125.0]
    ps = [plants[(f"{process}_{vdd}V_{'m40' if t < 0 else int(t)}C", "nominal")] for t in temps]
    codes = np.arange(1 << NB)

    @functools.lru_cache(maxsize=2)
    def plant(r):                  # count_at(r) and pos_at(r) build it once per race
        t = -40.0 + 165.0 * r / max(1, n_races - 1)
        lin = lambda f: float(np.interp(t, temps, [f(p) for p in ps]))
        d = np.array([np.interp(t, temps, [p.drift_at(c) for p in ps]) for c in codes])
        return trim.Plant(codes, d, lin(lambda p: p.alpha_neg), lin(lambda p: p.alpha_pos), lin(lambda p: p.beta))

    return (lambda r: plant(r).count(codes)), (lambda r: ~plant(r).mode_neg(codes))


def ramp(plants: dict, process: str, vdd: str, n_races: int = 4000, seed: int = 3, run_dir=None, k: int = K) -> dict:
    """The loop from reset through a temperature ramp: share of races in the loop's and the
    spec's window, timeouts, the codes it took."""
    count_at, pos_at = ramp_plant(plants, process, vdd, n_races)
    tab, pos = plant_table(count_at, pos_at, n_races, seed)
    rows = run_model(tab, pos, Loop(k=k))
    lo, hi = spec_window()
    skip = 128                       # the first races settle from reset at -40 C
    c = rows[skip:, 1]
    mean = np.array([count_at(r)[rows[r, 0]] for r in range(skip, n_races)])
    out = dict(process=process, vdd=vdd, races=n_races, in_loop_window=float(np.mean((c >= LO) & (c < HI))),
               mean_in_spec=float(np.mean((mean >= lo) & (mean <= hi))), timeouts=int(np.sum(c >= TIMEOUT)),
               codes=f"{rows[skip, 0]} -> {rows[-1, 0]}", steps=int(np.sum(np.diff(rows[skip:, 0]) != 0)),
               flag=int(rows[:, 3].max()))
    if run_dir is not None:
        out["gate_agrees"] = bool((gate_sim(tab, run_dir, pos) == rows).all())
    return out


REPORT = paths.REPORTS / "rival_c_tune.md"


def report(rows=None, n_races: int = 400, gate: bool = True, out=REPORT, head: tuple[str, str] | None = None) -> str:
    """reports/rival_c_tune.md from reports/rival_c_trim.csv: the loop's cells and area,
    per corner and die the closed loop from reset and from the bottom code (model and,
    with gate=True, the gate-level netlist, which must agree bit for bit), and the
    temperature ramps at tt and ss.  No ngspice (the plant is the characterised table).
    head: (title, the command and plant sentence) for another plant's rows (after layout:
    shiver.cores.c.post_plant)."""
    from ... import spice
    rows = rows if rows is not None else trim.rows()
    plants = corner_plants(rows)
    syn = synth(out=paths.BUILD / "tune" / "synth")
    same = (paths.BUILD / "tune" / "synth" / GL.name).read_text() == GL.read_text()
    work = paths.WORK / "tune"
    lo, hi = spec_window()
    title, plant = head or ("# Rival C: tuning loop closed around the trimmed core (issues 18, 28)",
                            "Command: `make rival_c-tune` (`python -m shiver.cores.c.tune_report`).  Plant: "
                            "reports/rival_c_trim.csv (`make rival_c-trim`: noiseless ring-only races of "
                            "blocks/rival_c_trim at 6 codes per corner and 3 per die at tt and ss, 40 fixed-seed dice "
                            "of the kit's mismatch library, and at every code the loop settled on in the rounds of "
                            "`make rival_c-trim-settled`, each raced and added)")
    md = [title, "",
          f"{plant}, drift linear between codes, 1/count = alpha |drift| + beta fitted per corner "
          f"(shiver/trim.py Plant; at a raced code its race's count), each race "
          f"a fresh Gaussian count of sd {SPREAD:g} x its mean (the largest spread measured on the untrimmed "
          f"core's noisy races), seeds fixed.  Loop: blocks/rival_c_tune/rival_c_tune.v, K = {K}, NB = {NB}: "
          f"a race votes when its count is out of the spec window {LO}..{HI} (a count of {HI} votes too slow) or "
          f"times out, and the code steps on a vote only when the {K} race(s) before it voted too; Python model (tune.Loop) and the yosys netlist "
          f"(blocks/rival_c_tune/rival_c_tune_gl.v with the kit's cell models, iverilog) on the same table.  "
          f"Settling: races from reset until every race runs at a code whose noiseless count is in the spec "
          f"window {lo}..{hi}; 'from bottom': after forced timeouts have walked the code to 0; excursions: races "
          f"at a code whose noiseless count is out of the spec window after the first race at a code whose count is in "
          f"it (a race-to-race outlier stepping the code to a neighbour outside the window and back).", "",
          f"Loop: {syn['n_cells']} cells, {syn['area_um2']:.0f} um^2 (kit Liberty areas), "
          f"{syn['cells'].get('sg13g2_dfrbpq_1', 0)} flops; committed netlist is yosys's output now: "
          f"{'yes' if same else 'NO'}.  Cells: " + ", ".join(f"{c} x{n}" for c, n in sorted(syn['cells'].items())) + ".", "",
          "| corner | die | drift at code 0 / 16 / 31 ps/lap | settled code | its count | settle races (reset / bottom) "
          "| excursions (reset / bottom) | in loop window | timeouts | FLAG | gate = model |", "|" + "---|" * 11]
    bad, figs = [], []
    for i, (cn, die), p in ordered_plants(rows):
        a, b = close_pair(p, i, n_races, work if gate else None)
        ok = a["settle_races"] >= 0 and b["settle_races"] >= 0 and not a["flag"] and lo <= a["model_count"] <= hi
        if not ok or (gate and not (a["gate_agrees"] and b["gate_agrees"])):
            bad.append((cn, die))
        figs.append((die == "nominal", a["code"], a["model_count"], a["settle_races"], b["settle_races"],
                     a["excursions"], b["excursions"]))
        md.append(f"| {cn} | {die} | {p.drift_at(0):.1f} / {p.drift_at(16):.1f} / {p.drift_at(31):.1f} | {a['code']} | "
                  f"{a['model_count']} | {a['settle_races']} / {b['settle_races']} | {a['excursions']} / {b['excursions']} | "
                  f"{a['in_window']:.2f} | "
                  f"{a['timeouts']} | {a['flag']} | {'-' if not gate else ('yes' if a['gate_agrees'] and b['gate_agrees'] else 'NO')} |")
    md += ["", f"Not settled into the spec window, FLAG raised or gate != model: {len(bad)} of {len(plants)}"
           + (f": {', '.join(f'{c} {d}' for c, d in bad)}" if bad else "") + "."]
    for nom, what in ((True, "27 corners, nominal die"), (False, "dice at tt and ss")):
        f = [x for x in figs if x[0] == nom]
        if f:
            md.append(f"- {what}: settled codes {min(x[1] for x in f)}..{max(x[1] for x in f)}, their counts "
                      f"{min(x[2] for x in f)}..{max(x[2] for x in f)}; settling from reset at most {max(x[3] for x in f)} "
                      f"races, from the bottom code at most {max(x[4] for x in f)} races; after the first race at a code "
                      f"whose count is in the window, races at a code whose count is out of it: at most "
                      f"{max(max(x[5], x[6]) for x in f)} of {n_races} ({sum(x[5] + x[6] > 0 for x in f)} of {len(f)} "
                      f"plants have any).")
    md.append("")
    md += ["## Temperature ramp -40 -> 125 C (the plants at -40, 27, 125 C interpolated in temperature)", "",
           "| process | VDD | races | share in loop window | share at a code whose mean is in the spec window | "
           "timeouts | code | steps | FLAG | gate = model |", "|" + "---|" * 10]
    for k, (pr, v) in enumerate((("mos_tt", "1.20"), ("mos_ss", "1.08"), ("mos_ss", "1.20"))):
        if not all((f"{pr}_{v}V_{t}C", "nominal") in plants for t in ("m40", "27", "125")):
            continue
        r = ramp(plants, pr, v, run_dir=work / f"ramp{k}" if gate else None)
        md.append(f"| {pr} | {v} | {r['races']} | {r['in_loop_window']:.3f} | {r['mean_in_spec']:.3f} | "
                  f"{r['timeouts']} | {r['codes']} | {r['steps']} | {r['flag']} | "
                  f"{'-' if not gate else ('yes' if r['gate_agrees'] else 'NO')} |")
    md += ["", *k_compare(rows, n_races)]
    text = "\n".join(md) + "\n"
    Path(out).write_text(text)
    return text


def k_compare(rows, n_races: int = 400, long: int = 2000, skip: int = 100) -> list[str]:
    """Why K (the vote flops): the model with K = 0 and with K on the runs of the table (from
    reset and from the bottom, n_races, the same seeds) and on `long` races from reset
    (seed 1 + index): runs not settled into the spec window or with FLAG, and the share of
    races after `skip` at a code whose noiseless count is out of the spec window."""
    lo, hi = spec_window()
    codes = np.arange(1 << NB)
    md = [f"## The vote flop: K = 0 against K = {K} (Python model, the same plants and seeds)", "",
          f"| K | flops | not settled into the spec window or FLAG (runs of the table) | share of races {skip}..{long} "
          f"from reset at a code whose noiseless count is out of {lo}..{hi}: mean, worst run | runs with such a race |",
          "|---|---|---|---|---|"]
    for k in sorted({0, K}):
        bad, share = [], []
        for i, key, p in ordered_plants(rows):
            a, b = close_pair(p, i, n_races, k=k)
            if a["settle_races"] < 0 or b["settle_races"] < 0 or a["flag"] or not lo <= a["model_count"] <= hi:
                bad.append(f"{key[0]} {key[1]} (code {a['code']}, count {a['model_count']}; settle "
                           f"{a['settle_races']} / {b['settle_races']})")
            cnt, up = p.count(codes), ~p.mode_neg(codes)
            ok = (cnt >= lo) & (cnt <= hi)
            tab, pos = plant_table(lambda r: cnt, lambda r: up, long, 1 + i)
            c = run_model(tab, pos, Loop(k=k))[skip:, 0]
            share.append((float(np.mean(~ok[c])), f"{key[0]} {key[1]}"))
        w = max(share)
        md.append(f"| {k} | {NB + k} | {len(bad)} of {len(share)}{': ' + '; '.join(bad) if bad else ''} | "
                  f"{np.mean([x[0] for x in share]):.4f}, {w[0]:.3f} ({w[1]}) | {sum(x[0] > 0 for x in share)} |")
    return md


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(prog="python -m shiver.cores.c.tune_report")
    ap.add_argument("--no-gate", action="store_true", help="the Python model only (no iverilog)")
    a = ap.parse_args(argv)
    print(report(gate=not a.no_gate))


if __name__ == "__main__":
    main()
