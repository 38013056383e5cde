"""Ring-oscillator benches, used by every rival.

The block: blocks/ring/ring.spice, subckt ``ring en out vdd vss`` (NAND2 enable
stage + N-1 inverters, transistors only), written by `write_netlist()` from
`ring_subckt()`; N is fixed per netlist, wn/wp/l/wn_nand/wp_nand are subckt
parameters.  The bench (benches/ring_tran.cir) adds the supply, the enable and
an observer inverter on ``out``.

Benches (`bench()` runs both for one corner):
* power: supply ramp 0 -> VDD in 1 ns with en following it -> start-up time
  (supply at 50 % to the first full-swing period, 10 %/90 %), frequency and
  average supply current over whole periods, then a +dv supply step ->
  frequency sensitivity in %/V;
* noise: constant supply, one nmos + one pmos seeded drain-current source at
  every stage node (shiver.noise, sized from .noise at that corner,
  NT = t_stage/5); rising threshold crossings of ``out`` at VDD/2;
  two-sample std sigma(dT) = std(t[k+m] - t[k]) over k at dT = m*T0, the
  equivalent-time method on simulated edges; kappa/zeta fit
  (jitter.fit_kappa_zeta: sigma^2 = kappa^2 dT + zeta^2 dT^2).  Each source
  is modulated by its device's gate voltage (noise.modulated_sources, from a
  .noise sweep of the inverter); the NAND2 stage uses the inverter's tables
  (an approximation: its stack is sized for equal drive).

CLI: ``python -m shiver.ringbench [--full] [--jobs 3]`` writes
reports/ring_benches.md and reports/corner_jitter.csv (--full: 27 corners).
"""
from __future__ import annotations

import csv
import math
from dataclasses import dataclass, field, fields
from string import Template

import numpy as np

from . import jitter, noise, paths, spice

NETLIST = paths.BLOCKS / "ring" / "ring.spice"


@dataclass(frozen=True)
class Ring:
    n: int = 5
    wn: float = 0.5e-6
    wp: float = 1e-6
    l: float = 0.13e-6
    wn_nand: float = 1e-6     # two in series
    wp_nand: float = 1e-6     # two in parallel

    @property
    def name(self):
        return f"ring{self.n}_{self.wn * 1e6:g}_{self.wp * 1e6:g}_{self.l * 1e6:g}"

    def nodes(self):
        return [f"n{k}" for k in range(1, self.n)] + ["out"]


DEFAULT = Ring()


def ring_subckt(n: int = 5) -> str:
    """The N-stage ring as a transistor-only subckt (same topology and nets
    as blocks/ring/ring.sch: NAND2 A = out next to vss, B = en next to n1)."""
    if n < 3 or n % 2 == 0:
        raise ValueError("ring needs an odd number of stages >= 3")
    nodes = [f"n{k}" for k in range(1, n)] + ["out"]
    L = [f"* {n}-stage ring oscillator with enable: NAND2 + {n - 1} inverters.",
         "* Written by shiver.ringbench.write_netlist(); transistors only.",
         ".subckt ring en out vdd vss wn=0.5u wp=1u l=0.13u wn_nand=1u wp_nand=1u",
         "XMP0A n1 out vdd vdd sg13_lv_pmos w={wp_nand} l={l} ng=1",
         "XMP0B n1 en vdd vdd sg13_lv_pmos w={wp_nand} l={l} ng=1",
         "XMN0B n1 en x1 vss sg13_lv_nmos w={wn_nand} l={l} ng=1",
         "XMN0A x1 out vss vss sg13_lv_nmos w={wn_nand} l={l} ng=1"]
    for k in range(1, n):
        a, y = nodes[k - 1], nodes[k]
        L += [f"XMP{k} {y} {a} vdd vdd sg13_lv_pmos w={{wp}} l={{l}} ng=1",
              f"XMN{k} {y} {a} vss vss sg13_lv_nmos w={{wn}} l={{l}} ng=1"]
    return "\n".join(L + [".ends ring"]) + "\n"


def write_netlist(n: int = 5, path=NETLIST):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(ring_subckt(n))
    return path


def _ringlib(ring: Ring):
    """Path of the netlist for ring.n: the committed block for its N, else a generated one."""
    if NETLIST.exists() and f"{ring.n}-stage" in NETLIST.read_text().splitlines()[0]:
        return NETLIST
    p = paths.WORK / "netlists" / f"ring{ring.n}.spice"
    return write_netlist(ring.n, p)


def deck(corner, ring: Ring = DEFAULT, mode="power", tstop=20e-9, tmax=2e-12,
         t_step=None, dv=0.05, inv=None, nt=None, scale=1.0, flicker=True, sweep=None,
         seed=None) -> str:
    c, v, t = corner
    trise = 1e-9
    if mode == "power":
        t_step = t_step or tstop * 0.6
        supply = (f"Vdd vdd 0 dc 0 pwl(0 0 {trise:g} {v} {t_step:.6g} {v} "
                  f"{t_step + 50e-12:.6g} {v + dv})")
        src = ""
    else:
        supply = f"Vdd vdd 0 dc {v}"
        nodes = [n if n == "out" else f"xr.{n}" for n in ring.nodes()]
        if sweep is None:      # stationary, sized at the trip point
            src = "".join(noise.sources(inv, y, "vdd", "0", nt, scale, tag=str(k), flicker=flicker,
                                        seed=seed)
                          for k, y in enumerate(nodes))
        else:                  # modulated by each stage's gate voltage (its input node)
            src = "".join(noise.modulated_sources(inv, sweep, y, nodes[k - 1], "vdd", "0", nt,
                                                  scale, tag=str(k), flicker=flicker, seed=seed)
                          for k, y in enumerate(nodes))
    return Template((paths.BENCHES / "ring_tran.cir").read_text()).substitute(
        lib=spice.model_lib_line(c), temp=t, vdd=v, ringlib=_ringlib(ring), supply=supply,
        trise=f"{trise:g}", wn=ring.wn, wp=ring.wp, l=ring.l, wn_nand=ring.wn_nand,
        wp_nand=ring.wp_nand, sources=src, tmax=f"{tmax:.4g}", tstop=f"{tstop:.6g}")


# --- edge extraction ----------------------------------------------------------

def crossings(t, x, level, rising=True):
    """Threshold-crossing times by linear interpolation between time points."""
    s = 1 if rising else -1
    i = np.flatnonzero((s * x[:-1] < s * level) & (s * x[1:] >= s * level))
    return t[i] + (level - x[i]) / (x[i + 1] - x[i]) * (t[i + 1] - t[i])


def two_sample(tc, ms):
    """sigma(dT): std of t[k+m] - t[k] over k, for each lag m; dT = m*T0."""
    T0 = float(np.mean(np.diff(tc)))
    return np.asarray(ms) * T0, np.array([np.std(tc[m:] - tc[:-m], ddof=1) for m in ms])


def lags(n_edges, max_frac=0.1, n=14):
    return np.unique(np.geomspace(1, max(2, int(n_edges * max_frac)), n).astype(int))


# --- the power bench ------------------------------------------------------------

@dataclass
class PowerResult:
    f: float
    i_avg: float
    t_start: float          # supply at 50 % -> first full-swing period ends
    started: bool
    sens: float             # (df/f)/dV, 1/V
    cost_steps: int         # accepted solver steps (ngspice rusage)


def analyse_power(tab, vdd, t_step, dv=0.05, trise=1e-9):
    t, v, i = tab[:, 0], tab[:, 1], tab[:, 2]
    lo, hi = 0.1 * vdd, 0.9 * vdd
    up = crossings(t, v, vdd / 2)
    # start-up: first rising VDD/2 crossing preceded by a <10 % and followed by a >90 % excursion
    t_start, started = math.nan, False
    for tc in up:
        before = (t < tc) & (t > tc - 5e-9)
        after = (t > tc) & (t < tc + 5e-9)
        if before.any() and after.any() and v[before].min() < lo and v[after].max() > hi:
            t_start, started = tc - trise / 2, True
            break
    pre = up[(up > t_start + 0.25 * (t_step - t_start)) & (up < t_step)]
    post = up[up > t_step + 0.25 * (t[-1] - t_step)]
    if not started or len(pre) < 4 or len(post) < 4:
        return PowerResult(math.nan, math.nan, t_start, started, math.nan, len(t))
    f1 = (len(pre) - 1) / (pre[-1] - pre[0])
    f2 = (len(post) - 1) / (post[-1] - post[0])
    m = (t >= pre[0]) & (t <= pre[-1])
    i_avg = float(np.trapezoid(i[m], t[m]) / (pre[-1] - pre[0]))
    return PowerResult(f1, i_avg, t_start, True, (f2 - f1) / f1 / dv, len(t))


def power(corner, ring: Ring = DEFAULT, periods=60, t_guess=None, tag=""):
    """Start-up, frequency, current, supply-step sensitivity.  The run is
    sized from a guess of the period and repeated once if it was too short."""
    T = t_guess or 0.4e-9
    for _ in range(3):
        tstop = 1e-9 + 2 * periods * T
        r = spice.run(deck(corner, ring, "power", tstop, tmax=T / 100),
                      f"ringbench/{ring.name}/power_{spice.corner_name(corner)}{tag}")
        res = analyse_power(r.table("ring.dat"), corner[1], tstop * 0.6)
        res.cost_steps = noise.solver_steps(r.log)[0]
        if res.started and not math.isnan(res.f) and res.f * (tstop - 1e-9) > 1.5 * periods:
            return res
        if res.started and not math.isnan(res.f):
            T = 1 / res.f
        else:
            T *= 4
    return res


# --- the noise bench -------------------------------------------------------------

@dataclass
class JitterResult:
    f: float
    kappa: float
    zeta: float
    n_edges: int
    dT: np.ndarray = field(repr=False)
    sigma: np.ndarray = field(repr=False)
    nt: float = 0.0
    cost_steps: int = 0     # accepted solver steps (ngspice rusage)

    @property
    def kappa_ci(self):
        """Approximate 95 % relative half-width of kappa (chi^2 on the
        lag-1 variance with n_edges-1 differences)."""
        return 1.96 / math.sqrt(2 * (self.n_edges - 1))


def analyse_jitter(tab, vdd, skip=20, max_frac=0.1):
    tc = crossings(tab[:, 0], tab[:, 1], vdd / 2)[skip:]
    dT, sig = two_sample(tc, lags(len(tc), max_frac))
    k, z = jitter.fit_kappa_zeta(dT, sig)
    return tc, dT, sig, k, z


def jitter_run(corner, ring: Ring = DEFAULT, inv=None, periods=400, T=None, nt=None,
               scale=1.0, flicker=True, tag="", tmax_frac=1.0, modulated=True, sweep=None, run=0):
    """Noisy transient: `periods` periods of a ring with seeded noise on every
    stage (bias-modulated by default; modulated=False: stationary at the trip
    point).  Stream key ringbench|ring|corner|run<run>: variants of one run
    (scale, NT, flicker, modulation) draw the same white samples where their
    sample count agrees, so their comparison is not a comparison of draws."""
    if T is None:
        T = 1 / power(corner, ring).f
    if inv is None:
        inv = noise.extract(corner, t_stage=T / (2 * ring.n), wn=ring.wn, wp=ring.wp, l=ring.l)
    if modulated and sweep is None:
        sweep = noise.sweep(inv, ring.wn, ring.wp, ring.l)
    nt = nt or noise.nt_for_delay(T / (2 * ring.n))
    tstop = 1e-9 + (periods + 25) * T
    r = spice.run(deck(corner, ring, "noise", tstop, tmax=nt * tmax_frac, inv=inv, nt=nt,
                       scale=scale, flicker=flicker, sweep=sweep if modulated else None,
                       seed=f"ringbench|{ring.name}|{spice.corner_name(corner)}|run{run}"),
                  f"ringbench/{ring.name}/noise_{spice.corner_name(corner)}_s{scale:g}"
                  f"{'_mod' if modulated else ''}{tag}")
    tab = r.table("ring.dat")
    tc, dT, sig, k, z = analyse_jitter(tab, corner[1])
    return JitterResult(1 / float(np.mean(np.diff(tc))), k, z, len(tc), dT, sig, nt,
                        noise.solver_steps(r.log)[0])


# --- fixed-seed Monte Carlo of frequency (mismatch: a spread, never entropy) -----

def mc_run(seed: int, corner=spice.TT, ring: Ring = DEFAULT, tstop=None, T=None, tag=""):
    """One mos_tt_mismatch run.  The kit draws mismatch with agauss() while the
    netlist is parsed (sg13g2_moslv_mod_mismatch.lib), so the deck is a
    control script that sets rndseed *before* it sources the circuit."""
    T = T or 0.4e-9
    tstop = tstop or 1e-9 + 60 * T
    c = ("mos_tt_mismatch" if corner[0] == "mos_tt" else corner[0] + "_mismatch", corner[1], corner[2])
    circ = deck(c, ring, "power", tstop, tmax=T / 100, t_step=2 * tstop)   # no supply step
    circ = circ.split(".control")[0] + ".end\n"
    name = f"ringbench/{ring.name}/mc_{spice.corner_name(corner)}_seed{seed}{tag}"
    d = paths.WORK / name
    d.mkdir(parents=True, exist_ok=True)
    (d / "circuit.cir").write_text(circ)
    ctl = (f"* mc seed {seed}\n.control\nset rndseed={seed}\nsetseed {seed}\nsource circuit.cir\n"
           f"set wr_singlescale\ntran {T / 100:.4g} {tstop:.6g} 0 {T / 100:.4g}\n"
           "let ivdd = -i(vdd)\nwrdata ring.dat v(out) ivdd\n.endc\n.end\n")
    r = spice.run(ctl, name)
    tab = r.table("ring.dat")
    up = crossings(tab[:, 0], tab[:, 1], corner[1] / 2)
    up = up[up > tstop / 3]
    return (len(up) - 1) / (up[-1] - up[0])


def monte_carlo(runs=None, seed0=None, corner=spice.TT, ring: Ring = DEFAULT, jobs=3):
    """Fixed-seed MC: runs and seed0 default to spec row mc_spread."""
    from concurrent.futures import ThreadPoolExecutor
    from . import spec
    sp = spec.load()["mc_spread"]
    runs = runs or int(sp["runs"])
    seed0 = seed0 if seed0 is not None else int(sp["seed"])
    T = 1 / power(corner, ring).f
    with ThreadPoolExecutor(jobs) as ex:
        f = np.array(list(ex.map(lambda k: mc_run(seed0 + k, corner, ring, T=T), range(runs))))
    return seed0, f


# --- the corner table ---------------------------------------------------------------

def model_kappa(corner, ring: Ring = DEFAULT):
    """The lead's model (shiver.devparams + shiver.jitter) for this inverter."""
    from . import devparams
    d = devparams.extract([corner], ring.wn * 1e6, ring.wp * 1e6, ring.l * 1e6, ring.n)[0]
    return d.kappa(), d


@dataclass
class CornerRow:
    ring: str
    corner: str
    f: float
    i_avg: float
    kappa: float
    zeta: float
    kappa_model: float
    t_stage: float
    t_start: float
    started: bool
    sens_pct_per_v: float
    f_noisy: float
    n_edges: int
    nt: float
    steps_noise: int
    steps_power: int


def corner_row(corner, ring: Ring = DEFAULT, periods=400, scale=1.0) -> tuple[CornerRow, JitterResult]:
    p = power(corner, ring)
    inv = noise.extract(corner, t_stage=1 / p.f / (2 * ring.n), wn=ring.wn, wp=ring.wp, l=ring.l)
    j = jitter_run(corner, ring, inv, periods, T=1 / p.f, scale=scale)
    row = CornerRow(ring.name, spice.corner_name(corner), p.f, p.i_avg, j.kappa, j.zeta,
                    model_kappa(corner, ring)[0],
                    1 / p.f / (2 * ring.n), p.t_start, p.started, 100 * p.sens, j.f, j.n_edges,
                    j.nt, j.cost_steps, p.cost_steps)
    return row, j


def table(corners, ring: Ring = DEFAULT, periods=400, jobs=3):
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(jobs) as ex:
        return list(ex.map(lambda c: corner_row(c, ring, periods), corners))


def csv_line(r: CornerRow) -> str:
    """One row of corner_jitter.csv as written (the CI test compares its
    own tt/ss/ff rows with the committed file's, byte for byte)."""
    return ",".join(f"{x:.5g}" if isinstance(x, float) else str(x)
                    for x in (getattr(r, f.name) for f in fields(CornerRow)))


def write_csv(rows, path=paths.REPORTS / "corner_jitter.csv"):
    lines = [",".join(f.name for f in fields(CornerRow))] + [csv_line(r) for r in rows]
    path.write_text("\n".join(lines) + "\n")


def write_md(rows, path=paths.REPORTS / "ring_benches.md", cmd="python -m shiver.ringbench --full"):
    out = ["# Ring-oscillator benches", "",
           f"Generated by `{cmd}` (benches/ring_tran.cir, blocks/ring/ring.spice).  "
           "f, current, start-up and sensitivity from the noiseless power-on run; kappa/zeta from the "
           "noisy transient (seeded sources sized from .noise, NT = t_stage/5; stream key "
           "ringbench|demo|<corner>|run0, shiver.noisesrc).  Start-up: supply at 50 % to the end "
           "of the first full-swing (10-90 %) rising edge.  Sensitivity: +50 mV supply step.", "",
           "| ring | corner | f | I avg | t_stage | start-up | starts | df/f per V | kappa (sqrt s) | model kappa | zeta | edges | noisy steps |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        out.append(f"| {r.ring} | {r.corner} | {r.f / 1e9:.3f} GHz | {r.i_avg * 1e6:.1f} uA | "
                   f"{r.t_stage * 1e12:.1f} ps | {r.t_start * 1e12:.0f} ps | {'yes' if r.started else 'NO'} | "
                   f"{r.sens_pct_per_v:+.1f} %/V | {r.kappa:.3g} | {r.kappa_model:.3g} | {r.zeta:.3g} | {r.n_edges} | "
                   f"{r.steps_noise} |")
    path.write_text("\n".join(out) + "\n")


TOL = 0.30   # white kappa vs model, see tests/test_ringbench.py


def jitter_vs_model(rows, periods=400, path=paths.REPORTS / "jitter_vs_model.md"):
    """kappa table at TT/SLOW/FAST, the NT check, stationary vs modulated,
    the /10 fault, and cost ratios (all at TT for the checks)."""
    byc = {r.corner: r for r in rows}
    tt = byc[spice.corner_name(spice.TT)]
    T = 1 / tt.f
    base = jitter_run(spice.TT, periods=periods, T=T, tag="_base")
    checks = [("as tabled (modulated, NT = t_stage/5)", base),
              ("NT halved (t_stage/10)", jitter_run(spice.TT, periods=periods, T=T,
                                                    nt=noise.nt_for_delay(T / (2 * DEFAULT.n)) / 2, tag="_nt2")),
              ("stationary sources at trip point", jitter_run(spice.TT, periods=periods, T=T,
                                                              modulated=False, tag="_stat")),
              ("white only (no 1/f)", jitter_run(spice.TT, periods=periods, T=T, flicker=False,
                                                 tag="_white")),
              ("FAULT noise x 0.1", jitter_run(spice.TT, periods=periods, T=T, scale=0.1,
                                               tag="_fault")),
              ("solver floor (noise x 0)", jitter_run(spice.TT, periods=periods, T=T, scale=0.0,
                                                      tag="_floor"))]
    km = tt.kappa_model
    out = ["# Jitter slope from the noisy transient against the model", "",
           "Reproduce: `python -m shiver.ringbench --full` (this file, ring_benches.md, corner_jitter.csv).",
           "Model: shiver.jitter.stage_delay_variance with the kit figures of shiver.devparams "
           "(kappa = sigma_stage/sqrt(t_d)).  Measured: two-sample std of rising VDD/2 crossings of `out` "
           f"against dT = m*T0, fit sigma^2 = kappa^2 dT + zeta^2 dT^2.  Tolerance |kappa/model - 1| <= {TOL:.0%}; "
           "kappa 95 % statistical half-width ~ 1.96/sqrt(2*edges) on sigma^2, i.e. ~5 % on kappa at 400 edges.",
           "", "| corner | kappa measured | kappa model | ratio | within tolerance |", "|---|---|---|---|---|"]
    for c in spice.SHORT_CORNERS:
        r = byc[spice.corner_name(c)]
        q = r.kappa / r.kappa_model
        out.append(f"| {r.corner} | {r.kappa:.3g} | {r.kappa_model:.3g} | {q:.3f} | "
                   f"{'yes' if abs(q - 1) <= TOL else 'NO'} |")
    out += ["", "## Checks at mos_tt_1.20V_27C", "",
            "| run | NT | kappa | ratio to model | zeta | noisy steps | steps per simulated ns |",
            "|---|---|---|---|---|---|---|"]
    for name, j in checks:
        ns = (periods + 25) * T * 1e9 + 1
        out.append(f"| {name} | {j.nt * 1e12:.2f} ps | {j.kappa:.3g} | {j.kappa / km:.3f} | {j.zeta:.3g} | "
                   f"{j.cost_steps} | {j.cost_steps / ns:.0f} |")
    p_ns = (1e-9 + 2 * 60 * T) * 1e9
    out += ["", f"Noiseless power-on run at TT: {tt.steps_power} steps over {p_ns:.1f} ns = "
            f"{tt.steps_power / p_ns:.0f} steps/ns (max step T/100).  Noisy: "
            f"{base.cost_steps / ((periods + 25) * T * 1e9 + 1):.0f} steps/ns (max step NT); cost ratio noisy/noiseless "
            f"per simulated ns = {(base.cost_steps / ((periods + 25) * T * 1e9 + 1)) / (tt.steps_power / p_ns):.1f} in "
            "accepted solver steps (ngspice rusage; 20 seeded sources and 10 B-sources).  Every run above "
            "draws the stream key ringbench|demo|mos_tt_1.20V_27C|run0 (shiver.noisesrc): the x0.1 and x0 "
            "runs are the same waveform scaled, so the floor row is what the solver alone puts into sigma(dT) "
            f"on this bench: its kappa^2 is {(checks[-1][1].kappa / base.kappa) ** 2:.2%} of the noisy kappa^2 "
            "(tests/test_ringbench.py holds it below 10 %).",
            "",
            "Reading: the jitter estimate is honest at NT = t_stage/5 if halving NT leaves kappa inside its "
            "statistical band; stationary trip-point sources underestimate kappa (the switching device's noise "
            "is higher at full gate drive) and barely show flicker upconversion, which is why the benches "
            "modulate each source by its gate voltage (shiver.noise.modulated_sources).  zeta from a 400-period "
            "record is poorly determined (1/f needs long records); it is reported, never counted as entropy."]
    path.write_text("\n".join(out) + "\n")


def white_section(rows, periods=250, path=paths.REPORTS / "jitter_vs_model.md"):
    """The model comparison proper: the model's kappa is the white term, so
    compare with white-only noisy transients (what tests/test_ringbench.py does)."""
    byc = {r.corner: r for r in rows}
    out = ["", f"## White kappa (1/f off) against the model, {periods} periods -- the test's comparison", "",
           "| corner | kappa white | kappa model | ratio | within tolerance |", "|---|---|---|---|---|"]
    for c in spice.SHORT_CORNERS:
        r = byc[spice.corner_name(c)]
        j = jitter_run(c, periods=periods, T=1 / r.f, flicker=False, tag="_white_rep")
        q = j.kappa / r.kappa_model
        out.append(f"| {r.corner} | {j.kappa:.3g} | {r.kappa_model:.3g} | {q:.3f} | "
                   f"{'yes' if abs(q - 1) <= TOL else 'NO'} |")
    out += ["", "With 1/f on, the two-term fit over a ~100 ns record trades kappa against zeta and the full-noise "
            "kappa above scatters +0..+37 % over the 27 corners (ring_benches.md); that column is the ring's total "
            "short-lag jitter, not the model's white term."]
    with open(path, "a") as fh:
        fh.write("\n".join(out) + "\n")


def read_rows(path=paths.REPORTS / "corner_jitter.csv"):
    with open(path) as fh:
        return [CornerRow(**{f.name: (v if f.type in ("str", str) else v == "True" if f.type in ("bool", bool)
                                      else int(float(v)) if f.type in ("int", int) else float(v))
                             for f, v in zip(fields(CornerRow), row.values())})
                for row in csv.DictReader(fh)]


def mc_report(runs=None, path=paths.REPORTS / "ring_benches.md"):
    seed0, f = monte_carlo(runs)
    runs = len(f)
    txt = (f"\n## Fixed-seed Monte Carlo of frequency (mos_tt_mismatch, TT, {runs} runs)\n\n"
           f"Seeds {seed0}..{seed0 + runs - 1} (`setseed` before the circuit is sourced; kit agauss "
           "mismatch).  A spread, never entropy.\n\n| mean | sigma | sigma/mean | min | max |\n|---|---|---|---|---|\n"
           f"| {f.mean() / 1e9:.4f} GHz | {f.std(ddof=1) / 1e6:.2f} MHz | {f.std(ddof=1) / f.mean():.3%} | "
           f"{f.min() / 1e9:.4f} GHz | {f.max() / 1e9:.4f} GHz |\n")
    with open(path, "a") as fh:
        fh.write(txt)
    return f


if __name__ == "__main__":
    from . import cli
    with cli.entry():
        import argparse
        ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
        ap.add_argument("--full", action="store_true", help="27 corners (else TT/SLOW/FAST)")
        ap.add_argument("--jobs", type=int, default=3)
        ap.add_argument("--periods", type=int, default=400)
        ap.add_argument("--netlist", action="store_true", help="(re)write blocks/ring/ring.spice and stop")
        ap.add_argument("--white-section", action="store_true",
                        help="append the white-kappa comparison to jitter_vs_model.md from corner_jitter.csv")
        a = ap.parse_args()
        if a.netlist:
            print(write_netlist())
        elif a.white_section:
            white_section(read_rows())
        else:
            cs = spice.all_corners() if a.full else list(spice.SHORT_CORNERS)
            res = table(cs, periods=a.periods, jobs=a.jobs)
            rows = [r for r, _ in res]
            write_csv(rows)
            write_md(rows, cmd=f"python -m shiver.ringbench{' --full' if a.full else ''} --periods {a.periods}")
            mc_report()
            jitter_vs_model(rows, a.periods)
            white_section(rows)
            for r in rows:
                print(r)
