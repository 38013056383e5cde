"""Rival C's tuning loop closed at transistor level (issue 18, item 3): the trimmed core
(blocks/rival_c_trim) and the loop's yosys netlist of kit stdcells (blocks/rival_c_tune),
TRIM wired to the core, at mos_tt 1.2 V 27 C, noiseless (benches/rival_c_tune_tl.tpl).

A whole-core race is tens of thousands of solver steps, so the closed loop is a CHAIN of
one-race transients split at race boundaries, where the loop's state is purely digital:
run r starts from the state measured at the end of run r-1, preset by `.ic` on the
storage nodes of the loop's sg13g2_dfrbpq_1 instances (the one-race bench:
shiver.cores.c.tune_tl_bench).  A noiseless run is a function of its start state, so
finished runs are cached by start state (and deck) in the run folder (resumable), and
likely next states (the Python model's prediction) run speculatively in parallel; the
committed chain is verified link by link: each run's measured start state is its preset,
its start is the previous run's measured end, and tune.Loop.step(count, DIR) from its
start gives its measured end state, bit for bit.
"""
from __future__ import annotations

import csv
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ... import paths, spice
from . import benches, trim, tune
from .tune_tl_bench import (CORNER, FLOPS, T_GUARD, T_HOLD, T_IDLE, TMAX, WORK, State, current_runs, decode, initial,
                            model_step, run)


# ---------------------------------------------------------------- the worst initial code
def tt_plant():
    return tune.corner_plants(trim.rows())[(spice.corner_name(CORNER), "nominal")]


def settle_from(plant, s: State, n_races: int = 300) -> dict:
    """The model (tune.Loop) from state s on the noiseless plant: races to settle
    (tune.settled: from then on every race at a code whose count is in the spec window)."""
    lo, hi = tune.spec_window()
    codes = np.arange(1 << tune.NB)
    tab = np.tile(plant.count(codes), (n_races, 1))
    pos = np.tile(~plant.mode_neg(codes), (n_races, 1))
    rows = tune.run_model(tab, pos, tune.Loop(code=s.code, vote=s.vote))
    f = tune.settled(rows, lambda c: lo <= plant.count(c) <= hi)
    return dict(settle=f["settle_races"], code=f["code"], count=int(plant.count(f["code"])))


def worst_initial(plant=None) -> tuple[int, dict]:
    """(the initial code whose settling takes the most races, {code: settle_from}) over codes
    0..2^NB-1 with the vote flop 0 (as after reset); a tie goes to the lower code."""
    plant = plant or tt_plant()
    res = {c: settle_from(plant, initial(c)) for c in range(1 << tune.NB)}
    bad = [c for c, r in res.items() if r["settle"] < 0]
    if bad:
        raise paths.ShiverError(f"the model does not settle from codes {bad}")
    return worst_of({c: r["settle"] for c, r in res.items()}), res


def worst_of(settle: dict) -> int:
    """The code with the most races to settle ({code: races}); a tie goes to the lower code."""
    return max(settle, key=lambda c: (settle[c], -c))


# ---------------------------------------------------------------- the chain
HOLD = 4             # races in the window at one code with LOCK = 1 that end the chain
N_MAX = 120          # the chain's limit (races)


def predict(s: State, seen: dict, plant) -> State:
    """The next state from s: the race's count and DIR as measured at this code by a run
    already done (the core sees only TRIM), else the plant's."""
    c = s.code
    if c in seen:
        n, o, d = seen[c]
    else:
        n, o, d = int(plant.count(c)), int(plant.count(c) >= tune.TIMEOUT), int(not plant.mode_neg(c))
    return model_step(s, min(n, 255), o, d)[0]


def held(links: list[dict], lo: int, hi: int, hold: int = HOLD) -> bool:
    """The last `hold` links raced one code, each count in lo..hi, no timeout, LOCK 1 after."""
    t = links[-hold:]
    return (len(t) == hold and len({x["code"] for x in t}) == 1
            and all(not x["ovf"] and lo <= x["count"] <= hi and x["lock"] == 1 for x in t))


def chain(start: State, n_max: int = N_MAX, hold: int = HOLD, jobs: int = 3, work: Path = WORK,
          corner=CORNER, plant=None, ahead: int = 6) -> list[dict]:
    """The closed loop as a chain of one-race runs from `start` until it has held the spec
    window for `hold` races (or n_max races).  Up to `jobs` runs at a time: the next link's
    and the model's prediction of the following ones; each link is committed only from
    the run whose preset is the previous link's measured end state."""
    from concurrent.futures import FIRST_COMPLETED, wait
    plant = plant or tt_plant()
    lo, hi = tune.spec_window()
    done: dict[State, dict] = {}
    links: list[dict] = []
    seen: dict[int, tuple] = {}
    s = start
    with ThreadPoolExecutor(jobs) as ex:
        busy = {}
        while len(links) < n_max and not held(links, lo, hi, hold):
            while s in done:                       # commit every link the finished runs allow
                r = done[s]
                if r["start"] != str(s):
                    raise paths.ShiverError(f"preset {s} did not hold: the run measured {r['start']} at EN's rise")
                m, ml, mf = model_step(s, r["count"], r["ovf"], r["dir"])
                links.append(dict(race=len(links) + 1, start=str(s), code=s.code, count=r["count"], ovf=r["ovf"],
                                  dir=r["dir"], lock=r["lock"], flag=r["flag"], end=r["end"], model=f"{m}/{ml}/{mf}",
                                  steps=r["steps"]))
                seen[s.code] = (r["count"], r["ovf"], r["dir"])
                print(f"tl race {len(links)} of at most {n_max}: start {s} code {s.code}: count {r['count']} "
                      f"ovf {r['ovf']} dir {r['dir']} lock {r['lock']} flag {r['flag']} -> end {r['end']} "
                      f"(model {m}, lock {ml}, flag {mf}), {r['steps']} steps", flush=True)
                s = State.parse(r["end"])
                if len(links) >= n_max or held(links, lo, hi, hold):
                    break
            if len(links) >= n_max or held(links, lo, hi, hold):
                break
            want, p = [], s                        # the next link's run and the predicted ones after it
            for _ in range(ahead):
                if p not in done and p not in busy.values():
                    want.append(p)
                p = predict(p, seen, plant)
            for w in want[: max(0, jobs - len(busy))]:
                busy[ex.submit(run, w, corner, work)] = w
            fin, _ = wait(list(busy), return_when=FIRST_COMPLETED)
            for f in fin:
                done[busy.pop(f)] = f.result()
        for f in busy:                             # speculative runs still going: let them finish (cached)
            f.result()
    return links


COLS = ("race", "start", "code", "count", "ovf", "dir", "lock", "flag", "end", "model", "steps")
CSV = paths.REPORTS / "rival_c_tune_tl.csv"
MD = paths.REPORTS / "rival_c_tune_tl.md"


def write_csv(links: list[dict], path=CSV, head: str = ""):
    with open(path, "w", newline="") as fh:
        fh.write("# rival C loop closed at transistor level (make rival_c-tune-tl, shiver/tune_tl.py): one row per "
                 "race of the chain; states code/vote (the loop's flops); count, ovf, dir, lock, flag just before SMP; "
                 f"model = tune.Loop.step from start: end/lock/flag; steps = accepted time points{head}\n")
        w = csv.writer(fh, lineterminator="\n")
        w.writerow(COLS)
        for x in links:
            w.writerow([x[c] for c in COLS])


def read_csv(path=CSV) -> list[dict]:
    """The committed chain; a missing file, column or unparsable value raises."""
    rows = paths.csv_rows(path)
    if not rows:
        raise paths.ShiverError(f"{path}: no rows")
    out = []
    for r in rows:
        if set(COLS) - set(r):
            raise paths.ShiverError(f"{path}: columns {sorted(set(COLS) - set(r))} missing")
        x = {c: r[c] for c in COLS}
        for c in ("race", "code", "count", "ovf", "dir", "lock", "flag", "steps"):
            x[c] = int(x[c])
        for c in ("start", "end"):
            State.parse(x[c])
        m = x["model"].split("/")
        if len(m) != 4:
            raise ValueError(f"{path}: model {x['model']!r} is not code/vote/lock/flag")
        State.parse("/".join(m[:2])), int(m[2]), int(m[3])
        out.append(x)
    return out


def settle_race(links: list[dict], lo: int, hi: int) -> int:
    """The race (1-based) from which every race of the chain counts inside lo..hi without a
    timeout; -1 if the last race does not."""
    bad = [x["race"] for x in links if x["ovf"] or not lo <= x["count"] <= hi]
    k = bad[-1] + 1 if bad else 1
    return k if k <= links[-1]["race"] else -1


def check_chain(links: list[dict], start: State, lo: int, hi: int, hold: int = HOLD) -> list[str]:
    """Every gate of the committed chain; [] when all hold, else what failed:
    'start' (the first race does not start at `start`), 'link r' (race r does not start at
    race r-1's end), 'model r' (race r's end, LOCK or FLAG is not tune.Loop.step's), 'window' (the last
    `hold` races are not all counts in lo..hi, no timeout, at one code), 'lock' (LOCK 0
    after one of them), 'short' (fewer than `hold` races)."""
    bad = []
    if not links or links[0]["start"] != str(start):
        bad.append("start")
    for a, b in zip(links, links[1:]):
        if b["start"] != a["end"] or b["race"] != a["race"] + 1:
            bad.append(f"link {b['race']}")
    for x in links:
        m, ml, mf = model_step(State.parse(x["start"]), x["count"], x["ovf"], x["dir"])
        if (str(m) != x["end"] or (ml, mf) != (x["lock"], x["flag"]) or x["model"] != f"{m}/{ml}/{mf}"
                or State.parse(x["start"]).code != x["code"]):
            bad.append(f"model {x['race']}")
    t = links[-hold:]
    if len(t) < hold:
        bad.append("short")
    if any(x["ovf"] or not lo <= x["count"] <= hi for x in t) or len({x["code"] for x in t}) != 1:
        bad.append("window")
    if any(x["lock"] != 1 for x in t):
        bad.append("lock")
    return bad


def report(links: list[dict], analysis: tuple, cmd: str, runs: list[Path], out=MD, plant=None,
           presets: list[dict] = ()) -> str:
    """reports/rival_c_tune_tl.md from the chain, the worst-initial-code analysis and the
    runs the bench made (current_runs())."""
    worst, res = analysis
    plant = plant or tt_plant()
    starts = {x["start"]: x for x in links}
    spec = len({re.match(r"c(\d+)_v(\d)", f.stem).groups() for f in runs}
               - {tuple(x["start"].split("/")) for x in links} - {tuple(str(p).split("/")) for p in PRESET_CHECKS})
    lo, hi = tune.spec_window()
    s0 = initial(worst)
    bad = check_chain(links, s0, lo, hi)
    k = settle_race(links, lo, hi)
    last = links[-1]
    steps = [x["steps"] for x in links]
    c, v, t = CORNER
    second = sorted(res, key=lambda x: -res[x]["settle"])[1]
    md = ["# Rival C: the tuning loop closed at transistor level (issue 18, item 3)", "",
          f"Command: `{cmd}`.  Code commit {paths.code_commit()}.  Bench: benches/rival_c_tune_tl.tpl "
          f"(shiver/tune_tl.py): blocks/rival_c_trim/rival_c_trim.spice + blocks/rival_c_tune/rival_c_tune.spice "
          f"(the loop's yosys netlist, kit stdcells by reference) + the kit stdcell SPICE, TRIM_i -> TRIM<i>, "
          f"{c} {v:.2f} V {t:g} C, noiseless, max step {TMAX * 1e12:g} ps.  Bench sources only: supply, EN "
          f"(run period {benches.T_RUN * 1e9:g} ns, low {benches.T_RST * 1e9:g} ns), RESET_B high, FREEZE 0, SMP once per race "
          f"{T_IDLE * 1e9:g} ns after n0 last toggled (collapse) or at the latest {T_GUARD * 1e9:g} ns before EN "
          f"falls; a run stops {T_HOLD * 1e9:g} ns after SMP rose.", "",
          "Chain: one transient per race; race r starts from the state measured at the end of race r-1, preset by "
          f"`.ic` on the slave-latch nodes of the loop's {len(FLOPS)} sg13g2_dfrbpq_1 (net5 = Q, net2 = net1 = not Q), "
          "RESET_B high from the operating point on.  Every run reads its flops at EN's rise: the preset held in "
          "every run of the chain (a run whose start differs stops the chain).  Counts, OVF, DIR, LOCK and FLAG "
          "(gates on the count held) are read 0.1 ns before SMP rises; the end state after SMP.  The model column is "
          "tune.Loop.step(count, DIR) from the race's start state: end state/LOCK/FLAG.  Runs are cached by start "
          f"state and deck, the deck naming the sha1 of both netlists (a run of another netlist is not reused).  Runs: {len(starts)} distinct start states for the {len(links)} races (a race from a "
          f"state already raced is that run, the chain's cache); {spec} speculative run(s) from a state the model "
          "predicted but the chain did not reach (run in parallel, not used).", "",
          "## The worst initial code (model)", "",
          f"tune.Loop on the noiseless tt nominal plant of reports/rival_c_trim.csv (trim.Plant: raced codes as raced, "
          f"the fit between), from every code 0..{(1 << tune.NB) - 1} with the vote flop 0: races until every race runs "
          f"at a code whose plant count is in the spec window {lo}..{hi} (tune.settled).", "",
          "| initial code | " + " | ".join(str(x) for x in res) + " |", "|---|" + "---|" * len(res),
          "| races to settle | " + " | ".join(str(res[x]["settle"]) for x in res) + " |",
          "| settled code | " + " | ".join(str(res[x]["code"]) for x in res) + " |", "",
          f"Worst: code {worst} ({res[worst]['settle']} races, to code {res[worst]['code']}, plant count "
          f"{res[worst]['count']}); next code {second} ({res[second]['settle']} races, to code {res[second]['code']}).  "
          f"The code steps on a vote when the {tune.K} race(s) before it voted too (a run of {tune.K + 1} votes for the "
          "first step, then one step per race): the "
          "settling time is set by how many codes lie between the initial code and the first code whose race is in the "
          "window on the way, so the worst code is an end of the range.", "",
          "## The chain", "",
          f"Start: code {worst}, state {s0} (code/vote).  Races: {len(links)}; every race's count inside "
          f"{lo}..{hi} from race {k}" + (f" ({k - 1} races to settle)" if k > 0 else " (NOT settled)") +
          f"; settled code {last['code']}, count {last['count']} (DIR {last['dir']}), LOCK {last['lock']}, "
          f"FLAG {last['flag']}; the last {HOLD} races in the window at one code with LOCK 1: "
          f"{'yes' if 'window' not in bad and 'lock' not in bad else 'NO'}.  A race in the window leaves the code and "
          "clears the vote flop, so the settled state is a fixed point of the noiseless loop: its run repeats itself.", "",
          f"Gates (check_chain): {'all hold' if not bad else 'FAILED: ' + ', '.join(bad)} (starts at the worst code; "
          "every link starts at the previous end; every end, LOCK and FLAG = the model's, bit for bit; the last races in the window "
          "with LOCK 1).", "",
          f"Measured against the plant (the model analysis' counts): "
          + ", ".join(f"code {cd} {n} ({int(plant.count(cd))})" for cd, n in sorted({x['code']: x['count'] for x in links}.items()))
          + f"; the model predicted {res[worst]['settle']} races to settle from code {worst}.", "",
          f"Cost: {sum(r['steps'] for r in starts.values())} accepted time points over the {len(starts)} runs "
          f"(per run {min(steps)}..{max(steps)}; the {len(links)} races {sum(steps)}); the settled race {last['steps']}.", "",
          "| race | start | code | count | OVF | DIR | LOCK | FLAG | end | model end/LOCK/FLAG | steps |", "|" + "---|" * 11]
    md += [f"| {x['race']} | {x['start']} | {x['code']} | {x['count']} | {x['ovf']} | {x['dir']} | {x['lock']} | "
           f"{x['flag']} | {x['end']} | {x['model']} | {x['steps']} |" for x in links]
    if presets:
        md += ["", "## Preset checks", "",
               "One race from each state below: between them every flop's slave latch is preset to 1 and to 0 "
               "(the code's MSB is stored inverted).  Preset read back at EN's rise, and end, LOCK, FLAG = the model's:", "",
               "| preset | count | OVF | DIR | LOCK | FLAG | read at EN's rise | end | model end/LOCK/FLAG | steps | ok |",
               "|" + "---|" * 11]
        md += [f"| {r['preset']} | {r['count']} | {r['ovf']} | {r['dir']} | {r['lock']} | {r['flag']} | {r['start']} | "
               f"{r['end']} | {r['model']} | {r['steps']} | {'yes' if r['ok'] else 'NO'} |" for r in presets]
    md += ["", "Not run: other corners (issue 18 asks for tt once); a continuous multi-race transient (the chain's links "
           "are separate runs whose digital state is handed on)."]
    text = "\n".join(md) + "\n"
    Path(out).write_text(text)
    return text


PRESET_CHECKS = (decode({i: 1 for i in FLOPS}), decode({i: 0 for i in FLOPS}))   # every flop at both stored values


def preset_checks(jobs: int = 2, work: Path = WORK) -> list[dict]:
    """One race from each of PRESET_CHECKS: between them every flop's slave latch is preset to
    1 and to 0; each must read back its preset at EN's rise and end where the model says."""
    with ThreadPoolExecutor(jobs) as ex:
        rs = list(ex.map(lambda st: run(st, work=work), PRESET_CHECKS))
    for st, r in zip(PRESET_CHECKS, rs):
        m, ml, mf = model_step(st, r["count"], r["ovf"], r["dir"])
        r["model"] = f"{m}/{ml}/{mf}"
        r["ok"] = r["start"] == str(st) and r["end"] == str(m) and (r["lock"], r["flag"]) == (ml, mf)
    return rs


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(prog="python -m shiver.cores.c.tune_tl")
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--n-max", type=int, default=N_MAX)
    a = ap.parse_args(argv)
    analysis = worst_initial()
    print(f"worst initial code {analysis[0]}: {analysis[1][analysis[0]]}", flush=True)
    links = chain(initial(analysis[0]), a.n_max, jobs=a.jobs)
    write_csv(links)
    pc = preset_checks(min(a.jobs, len(PRESET_CHECKS)))
    print(report(links, analysis, "make rival_c-tune-tl", current_runs(), presets=pc))
    lo, hi = tune.spec_window()
    if check_chain(links, initial(analysis[0]), lo, hi) or not all(r["ok"] for r in pc):
        raise SystemExit(1)


if __name__ == "__main__":
    main()
