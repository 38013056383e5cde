"""make bits: one >= 10^6-bit stream per rival and corner from the behavioural generators
(each row's generator made by its core, shiver.cores), our SP800-22 tests, the MCV estimate and
the von Neumann bias -> reports/bits.md.  The planted fault 'noise / 10' (make bits-fault) runs
this on copies of the jitter tables patched by tests/faults/noise_tenth.patch (--corners).

    python -m shiver.flows.bits_report [--n N] [--corners CSV ...] [--strict]
"""
from __future__ import annotations

import argparse
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from .. import bitgen as bg, cores, paths, spec
from .. import sp800_22 as st


def evaluate(r: dict, n: int, out_dir: Path | None = None,
             flicker_scale: float | None = None, drop_timeouts: bool = False) -> dict:
    p = cores.get(r["rival"].strip()).generator(r, flicker_scale)
    if drop_timeouts and isinstance(p, bg.RivalC):
        p = replace(p, drop_timeouts=True)
    info: dict = {}
    x = bg.generate(p, n, bg._num(r, "seed", int), info)
    if out_dir:
        out_dir.mkdir(parents=True, exist_ok=True)
        np.packbits(x).tofile(out_dir / f"{r['rival']}_{r['corner']}.bin")
    res = st.all_tests(x)
    v = st.von_neumann(x)
    vn_prop = st.proportion(v, 10)
    vn_pass = all(t[2] for t in vn_prop.values())
    prop = st.proportion(x, 10)
    races = info.pop("_races", None)                 # gen_c: the model sees the stream's codes and wander
    h_model, h_mcv = (p.hmin_model() if races is None else p.hmin_model(races)), st.mcv_min_entropy(x)
    row = dict(rival=r["rival"], corner=r["corner"], n=x.size, h_model=h_model, h_mcv=h_mcv,
               **{t.name: t.p for t in res}, stats_pass=all(t.passed for t in res),
               prop_pass=all(v_[2] for v_ in prop.values()),
               prop_min=min(v_[0] for v_ in prop.values()),
               ones=float(x.mean()), vn_bias=st.bias(v), vn_stats_pass=vn_pass, vn_prop_min=min(t[0] for t in vn_prop.values()),
               bit_rate=p.bit_rate(**({"mean_count": info["mean_count"]} if "mean_count" in info else {})),
               **info)
    # the entropy figure held against the spec: the model (white jitter only),
    # never above what the stream itself shows (MCV)
    row["h_check"] = spec.check("min_entropy", min(h_model, h_mcv), f"{r['rival']} {r['corner']}")
    row["vn_check"] = spec.check("vn_bias", row["vn_bias"], f"{r['rival']} {r['corner']}")
    return row


def report(rows: list[dict], src: Path, n: int, seconds: float,
           drop_timeouts: bool = False) -> str:
    tests = ["frequency", "block_frequency", "runs", "approximate_entropy"]
    out = ["# Bit streams from the behavioural generators", "",
           f"Source of per-corner figures: `{src.relative_to(paths.ROOT)}`"
           + ("  (**placeholders**, not extracted)" if src == bg.NOMINAL_CSV else ""),
           f"Bits per stream: {n}.  Command: `make bits`.", ""] + (          # no wall time: a report regenerates byte-identically
           ["**C: timed-out runs (count = kmax, OVF) dropped, no bit** (`--drop-timeouts`): a "
            "proposed design fix, behavioural only -- the core as built outputs the saturated "
            "count's LSB.  Timeouts below are the share of runs dropped; the bit rate falls by it.",
            ""] if drop_timeouts else []) + [
           "H_min (model): shiver.jitter.hmin_A/B/C on white jitter only, worst case. "
           "H_min (MCV): SP800-90B §6.3.1 on the raw stream. "
           "p-values: SP800-22 §2.1, §2.2 (M = smallest legal), §2.3, §2.12 (m = 10) on the whole "
           "stream; '1x10^6': all four p >= 0.01; '10x10^5': the §4.2.1 proportion rule on ten "
           "10^5-bit pieces (fewest pieces passing any one test shown; >= 9 of 10 needed); "
           "'after vN': the same proportion rule on the corrected stream (m = 8 for its shorter pieces). "
           "vN bias: |P(1) - 1/2| after the von Neumann corrector. "
           "Entropy row checked on min(model, MCV) against spec `min_entropy`. "
           "Bit rate: f_slow for A and B; for C with its loop (rows from rival_c_trim_jitter.csv) "
           "n_lsb per run period T_RUN; for C rows of the untrimmed generator n_lsb per collapse over the "
           "simulated mean count x lap time, reset time not included.", "",
           "| rival | corner | H_min model | H_min MCV | p freq | p block | p runs | p ApEn "
           "| SP800-22 1x10^6 | SP800-22 10x10^5 | SP800-22 after vN | ones | vN bias | bit rate | entropy row | vN row |",
           "|" + "---|" * 16]
    for r in rows:
        out.append(
            f"| {r['rival']} | {r['corner']} | {r['h_model']:.4f} | {r['h_mcv']:.4f} | "
            + " | ".join(f"{r[t]:.4f}" for t in tests)
            + f" | {'PASS' if r['stats_pass'] else 'FAIL'}"
            f" | {'PASS' if r['prop_pass'] else 'FAIL'} ({r['prop_min']}/10) | {'PASS' if r['vn_stats_pass'] else 'FAIL'} ({r['vn_prop_min']}/10)"
            f" | {r['ones']:.4f} | {r['vn_bias']:.5f}"
            f" | {spec.eng(r['bit_rate'], 'bit/s')} | {'PASS' if r['h_check'].passed else 'FAIL'}"
            f" | {'PASS' if r['vn_check'].passed else 'FAIL'} |")
    b = [r for r in rows if "p1_mismatch" in r]
    if b:
        out += ["", "Rival B, P(1) predicted from the tap delays (jitter.p1_B: the odd bins' share of the "
                "period; the measured delays where the jitter table carries d0..d9, else a die drawn from "
                "t_tap and tap_sigma) against the stream's share of ones: " + "; ".join(
                    f"{r['corner']}: {r['p1_mismatch']:.4f} vs {r['ones']:.4f}" for r in b)
                + ". Mismatch is a fixed bias, not entropy; the von Neumann corrector removes it."]
    c = [r for r in rows if "mean_count" in r]
    if c:
        out += ["", "Rival C collapse counts: " + "; ".join(
            f"{r['corner']}: mean {r['mean_count']:.1f}, timeouts {100 * r['timeouts']:.3f}%"
            + (f" (never collapsed before the sample {100 * r['no_collapse']:.3f}%), codes after settling "
               f"(code:share) {r['codes']}, bit rate {spec.eng(r['bit_rate'], 'bit/s')}" if "codes" in r else "")
            for r in c)]
    if any("codes" in r for r in c):
        out += ["", "Rival C rows: the trimmed core with its tuning loop (shiver.cores.c.gen, figures from "
                "reports/rival_c_trim_jitter.csv, plant reports/rival_c_trim.csv): race after race the separation walk "
                "at the loop's current code, white jitter + the 1/f wander between races, the 8-bit counter sampled "
                "at the end of EN-high (a timeout: count >= 256, OVF; its LSBs are delivered as they are, and a race "
                "that never collapses delivers a fixed value), the loop (tune.Loop) stepping the code from each "
                "race's count, OVF and DIR; the first "
                f"{_warmup()} races from reset are not delivered. H_min model: "
                "gen_c.hmin_model, the count given each race's code and wander (white first passage, its mass "
                "beyond the sample the fixed value) folded to the kept LSBs, averaged guessing probability over "
                "the stream's (code, wander) components.  Bit rate: n_lsb per run period T_RUN."]
    return "\n".join(out) + "\n"


def _warmup() -> int:
    from ..cores.c import gen as gen_c
    return gen_c.WARMUP


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", type=Path, nargs="+", help="corner CSVs (default: extracted, else nominal)")
    ap.add_argument("--n", type=int, default=1_000_000, help="bits per stream")
    ap.add_argument("--flicker-scale", type=float, help="scale zeta separately")
    ap.add_argument("--out", type=Path, default=paths.BUILD / "bits")
    ap.add_argument("--report", type=Path, default=paths.REPORTS / "bits.md")
    ap.add_argument("--drop-timeouts", action="store_true",
                    help="C: a run that times out gives no bit (proposed fix, behavioural only)")
    ap.add_argument("--strict", action="store_true",
                    help="exit 1 if any entropy, vN or SP800-22 row fails")
    a = ap.parse_args(argv)
    t0 = time.time()
    corners, src = bg.load_corners(a.corners)
    rows = [evaluate(r, a.n, a.out, a.flicker_scale, a.drop_timeouts) for r in corners]
    text = report(rows, src, a.n, time.time() - t0, a.drop_timeouts)
    a.report.parent.mkdir(parents=True, exist_ok=True)
    a.report.write_text(text)
    print(text)
    for r in rows:
        print(r["h_check"].line(spec.load()))
        print(r["vn_check"].line(spec.load()))
    bad = [r for r in rows if not (r["h_check"].passed and r["vn_check"].passed and r["stats_pass"])]
    return 1 if (a.strict and bad) else 0


if __name__ == "__main__":
    from .. import cli
    with cli.entry():
        raise SystemExit(main())
