"""One race of rival C's tuning loop closed at transistor level (issue 18, item 3): the
trimmed core (blocks/rival_c_trim) and the loop's yosys netlist of kit stdcells
(blocks/rival_c_tune), TRIM wired to the core, at mos_tt 1.2 V 27 C, noiseless
(benches/rival_c_tune_tl.tpl), started from a loop state preset by `.ic` on the storage
nodes of the loop's sg13g2_dfrbpq_1 instances; the state it ends in, read off the flops.
A noiseless run is a function of its start state, so finished runs are cached by start
state and deck in the run folder; the deck names the content of the loop's and the core's
netlists (sha1), so a run made with another netlist is never reused.  The chain of such
races: shiver.cores.c.tune_tl.

State: (code, vote): the loop's flops (tune.Loop.state).  LOCK and FLAG are gates on the
count held and the code: read with the count, 0.1 ns before SMP rises.  Every flop of the
netlist resets to 0; the code's MSB is stored inverted (reset: mid code).  The flops are
read from the netlist (flops()), checked by the reset-state decode.
"""
from __future__ import annotations

import hashlib
import json
import re
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from ... import paths, spice
from . import benches, design, tune

TPL = paths.BENCHES / "rival_c_tune_tl.tpl"
CORE_NET = design.TRIM_BLOCK / "rival_c_trim.spice"
CORNER = spice.TT
T_EN = 1e-9          # EN rises this long after the run starts (the reset phase is the operating point)
T_IDLE = 4e-9        # SMP rises once n0 has not toggled for this long (collapse)
T_GUARD = 5e-9       # ... or at the latest this long before EN falls (a race that never collapses)
T_HOLD = 2e-9        # the run stops this long after SMP rose (the flops have taken their new state)
TMAX = 10e-12        # max step: the whole-core bench's (shiver.cores.c.TRIM_BENCH.tmax, reports/core_step.md); the
                     # ring-only characterisation (reports/rival_c_trim.csv) used benches.TMAX = 5 ps
WORK = paths.WORK / "tune_tl"


def flops(net: Path = tune.SPICE) -> dict:
    """{flop instance: (its Q net, state bit, stored inverted)} of the loop's netlist: a Q net
    TRIM_i or s_i is code bit i (s_(NB-1) stored inverted: TRIM = s ^ 2^(NB-1)); the one
    other flop is the vote flop ("vote")."""
    out, other = {}, []
    for m in re.finditer(r"^(X\S+) (\S+) \S+ \S+ \S+ \S+ \S+ sg13g2_dfrbpq_1$", Path(net).read_text(), re.M):
        inst, q = m.groups()
        b = re.fullmatch(r"(TRIM|s)_(\d)", q)
        if b:
            out[inst] = (q, int(b.group(2)), int(b.group(1) == "s" and int(b.group(2)) == tune.NB - 1))
        else:
            other.append((inst, q))
    if len(other) != tune.K or sorted(v[1] for v in out.values()) != list(range(tune.NB)):
        raise paths.ShiverError(f"{net}: flops {out} and {other} are not NB code bits and K vote flops")
    out.update({inst: (q, "vote", 0) for inst, q in other})
    return out


FLOPS = flops()


@dataclass(frozen=True)
class State:
    code: int
    vote: int = 0

    def key(self) -> str:
        return f"c{self.code}_v{self.vote}"

    def __str__(self):
        return f"{self.code}/{self.vote}"

    @classmethod
    def parse(cls, s: str) -> "State":
        c, v = (int(x) for x in s.split("/"))
        return cls(c, v)


def reset_state() -> State:
    return State(*tune.Loop().state)


def initial(code: int) -> State:
    """Code `code`, the vote flop 0 as after reset."""
    return State(code, 0)


def stored(s: State) -> dict:
    """{flop instance: the value its slave latch holds} for state s."""
    return {inst: (s.vote if bit == "vote" else (s.code >> bit) & 1) ^ inv for inst, (_, bit, inv) in FLOPS.items()}


def decode(q: dict) -> State:
    """The state from {flop instance: its Q (0/1)}."""
    code = vote = 0
    for inst, (_, bit, inv) in FLOPS.items():
        v = int(q[inst]) ^ inv
        if bit == "vote":
            vote = v
        else:
            code |= v << bit
    return State(code, vote)


def q_node(inst: str) -> str:
    """The bench node of a flop's Q: a port's bench net, else the net inside Xl."""
    net = FLOPS[inst][0]
    return f"TRIM{net[5:]}" if net.startswith("TRIM_") else f"xl.{net}"


NODES = (["SMP", "EN", "xc.n0", *[f"Q{i}" for i in range(8)], "OVF", "DIR", "LOCK", "FLAG"]
         + [q_node(i) for i in FLOPS])


def deck(start: State | None, corner=CORNER) -> str:
    """One race of the closed loop from `start` (None: no preset, the operating point decides)."""
    c, v, t = corner
    ic = []
    for inst, val in (stored(start).items() if start is not None else ()):
        hi, lo = (v, 0) if val else (0, v)
        ic.append(f".ic v(xl.{inst.lower()}.net5)={hi} v(xl.{inst.lower()}.net2)={lo} "
                  f"v(xl.{inst.lower()}.net1)={lo}")
    t_high = benches.T_RUN - benches.T_RST
    t_late = T_EN + t_high - T_GUARD
    text = Template(TPL.read_text()).substitute(
        corner=c, vdd=v, temp=t, lib=spice.model_lib_line(c), core_net=CORE_NET, loop_net=tune.SPICE,
        t_en=f"{T_EN:g}", t_high=f"{t_high - 20e-12:.6g}", t_run=f"{benches.T_RUN:.6g}", t_idle=f"{T_IDLE:g}",
        t_late=f"{t_late:.6g}", t_guard=f"{T_GUARD:g}", t_hold=f"{T_HOLD:g}", iwd=f"{0.5e-12 / T_IDLE:.4g}",
        iw3=f"{0.5e-12 / T_HOLD:.4g}", ic="\n".join(ic), tmax=f"{TMAX:g}",
        tstop=f"{T_EN + t_high + 2e-9:.6g}", nodes=" ".join(f"v({n})" for n in NODES))
    sha = {p.name: hashlib.sha1(p.read_bytes()).hexdigest()[:12] for p in (tune.SPICE, CORE_NET)}
    return text.replace("\n", "\n* netlists (sha1, the run cache's key): " + ", ".join(f"{k} {v}" for k, v in sha.items())
                        + "\n", 1)


def analyse(tab: np.ndarray, vdd: float) -> dict:
    """Count, OVF, DIR, LOCK, FLAG just before SMP rose; the flops' state at EN's rise
    (start) and at the end of the run (end); steps = accepted time points."""
    t = tab[:, 0]
    col = {n: tab[:, 2 * k + 1] for k, n in enumerate(NODES)}     # wrdata: x y pairs per vector
    bit = lambda n, j: int(col[n][j] > vdd / 2)
    up = np.flatnonzero((col["SMP"][:-1] < vdd / 2) & (col["SMP"][1:] >= vdd / 2))
    if up.size != 1:
        raise paths.ShiverError(f"SMP rose {up.size} times in the run (one expected)")
    j = int(np.searchsorted(t, t[up[0]] - 0.1e-9))                 # 0.1 ns before SMP rose
    j0 = int(np.searchsorted(t, T_EN)) - 1                          # EN rises
    qs = lambda k: {inst: bit(q_node(inst), k) for inst in FLOPS}
    return dict(count=sum(bit(f"Q{i}", j) << i for i in range(8)), ovf=bit("OVF", j), dir=bit("DIR", j),
                lock=bit("LOCK", j), flag=bit("FLAG", j), start=str(decode(qs(j0))), end=str(decode(qs(-1))),
                t_smp=float(t[up[0]]), steps=len(t))


def run(start: State | None, corner=CORNER, work: Path = WORK) -> dict:
    """One race from `start`, cached in work/runs/ by start state and deck."""
    d = deck(start, corner)
    h = hashlib.sha1(d.encode()).hexdigest()[:10]
    name = f"{start.key() if start else 'op'}_{h}"
    cache = Path(work) / "runs" / f"{name}.json"
    if cache.exists():
        return json.loads(cache.read_text())
    res = spice.run(d, workdir=Path(work) / "spice" / name)
    out = analyse(res.table("tl.dat"), corner[1])
    out.update(preset=str(start) if start else "", deck=h)
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps(out))
    return out


def current_runs(work: Path = WORK) -> list[Path]:
    """The cached runs made by the current bench (the deck's hash in the name)."""
    out = []
    for f in (Path(work) / "runs").glob("c*_v*_*.json"):
        c, v, h = re.match(r"c(\d+)_v(\d)_(\w+)", f.stem).groups()
        if hashlib.sha1(deck(State(int(c), int(v))).encode()).hexdigest()[:10] == h:
            out.append(f)
    return out


def model_step(s: State, count: int, ovf: int, dir_: int) -> tuple[State, int, int]:
    """tune.Loop.step from state s: (the end state, LOCK, FLAG of the race) as the RTL gives."""
    lp = tune.Loop(code=s.code, vote=s.vote)
    lp.step(256 if ovf else count, bool(dir_))
    return State(*lp.state), lp.lock, lp.flag
