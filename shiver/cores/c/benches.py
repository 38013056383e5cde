"""Rival C's race bench: one race of the ring (benches/rival_c_tran.tpl), its noise sources,
its run and what it measured (`Race`), and the timing every race bench of C keeps to.

A race launches the two edges at EN's rise and runs until the bench's watchdog sees n0
idle (collapse) or the hard stop; the long form counts the laps on the core's dfrbp_1
counter, the short form (counter=False: ring and taps only) counts the counter's clock
edges at tapb.  Noisy races carry one seeded drain-current source per ring device
(shiver.noise.source), sized from the .noise of one reference inverter (inv_noise).
"""
from __future__ import annotations

import re
from dataclasses import dataclass

import numpy as np

from ... import paths
from .design import DESIGN, NCNT, Size, instances, n_trim, subckt

TMAX = 5e-12     # max step: 2 ps and 5 ps give the same noiseless count (93) and
                 # drift (-3.0 ps/lap) at tt; 10 ps -> 92, 20 ps -> 86 (notes.md)
T_RST = 20e-9    # EN low per run (counter reset)
T_RUN = 875e-9   # run period (EN high + T_RST): 0.5 ns + a 256-lap timeout + reset at the slowest
                 # post-layout lap (mos_ss 1.08 V 125 C, 3186 ps: 836 ns) with 4.8 % margin on the
                 # EN-high time (MC lap sd 0.8 %); 1/T_RUN = 1.14 Mbit/s (notes.md, session 4)
T_STOP = 600e-9  # hard stop; the watchdog ends a run at collapse


def timeout_fits(t_lap: float, t_run: float = T_RUN) -> bool:
    """A 256-lap timeout (launch at 0.5 ns, OVF set) ends before EN falls: 0.5 ns +
    256 laps + the reset fit the run period."""
    return 0.5e-9 + 256 * t_lap + T_RST <= t_run


def noise_lines(s: Size, inv, nt: float, scale: float, key: str, w_ref=(150, 300)) -> list[str]:
    """Seeded drain-current sources (bench copies only; shiver.noise.source,
    stream key `key`|<device>), one per ring MOS, D to S, sized from the
    .noise of one reference inverter (`inv`, an shiver.noise.InvNoise at
    wn/wp = w_ref, same L) with the white and flicker PSD scaled by W/W_ref
    (drain noise ~ gm ~ W at equal bias).  `scale` multiplies every amplitude
    and is never part of the key: scale 0.1 is the same waveform x0.1, scale 0
    the solver's floor with the same deck topology."""
    from ... import noise
    out = []
    for kind, nm, pins, p in instances(s):
        if kind not in "np" or p["role"] != "ring":      # ring devices only: not the taps, not the trim headers
            continue
        dev, wr = (inv.n, w_ref[0]) if kind == "n" else (inv.p, w_ref[1])
        d, _, src, _ = pins
        out.append(noise.source(nm, d, src, dev, nt, scale * (p["w"] / wr) ** 0.5, seed=key).rstrip("\n"))
    return out


def race_key(corner, run, post: bool = False) -> str:
    """The noise stream key of one noisy race: rival_c|race|<pre|post>|<corner
    name>|run<k> (k the race index; never the amplitude scale or a path)."""
    from ... import spice
    return f"rival_c|race|{'post' if post else 'pre'}|{spice.corner_name(corner)}|run{run}"


def race_deck(corner, s: Size = DESIGN, t_stop=80e-9, inv=None, nt=None, scale=1.0,
              seed=None, t_en=0.5e-9, tstep=2e-12, tmax=None, counter=True, t_idle=4e-9,
              core=None, method=None, code=None, options: str = "") -> str:
    """One race.  tmax: max time step (default tstep); method: ngspice integration
    method (default trap; 'gear' for the coarse-step CI post-layout form); counter=False: ring and
    taps only (short form); t_idle: the bench watchdog stops the transient once
    n0 has not toggled for t_idle (collapse), so a run costs its own length.
    core: a post-layout `rc_core` text (post.post_core()) instead of the schematic's;
    the noise sources go on the same named nets.  inv/nt: seeded noise sources
    (noise_lines); seed: their stream key (text), or a race index k for the key
    race_key(corner, k, post) (rival_c|race|<pre|post>|<corner>|run<k>).
    code: the trim code of a trimmed core (s.trim_stages), held by bench sources.
    options: ngspice options for the deck (`.options <options>`, e.g. klu: the KLU solver,
    2.2x faster than Sparse 1.3 on the R + C ring cut of the extracted block)."""
    from string import Template
    from ... import spice
    c, v, t = corner
    nb = n_trim(s)
    if nb and code is None:
        raise paths.ShiverError("a race of the trimmed core needs its trim code")
    extra = "".join(f"TRIM{b} " for b in range(nb)) + ("DIR " if nb else "")
    trimsrc = "".join(f"Vtrim{b} TRIM{b} 0 {v if (code >> b) & 1 else 0}\n" for b in range(nb))
    post = core is not None
    core = core if post else subckt(s, "rc_core", counter=counter)
    if inv is not None:
        if seed is None:
            raise paths.ShiverError("a noisy race needs its noise seed (a key or a race index)")
        key = seed if isinstance(seed, str) else race_key(corner, int(seed), post)
        core = re.sub(r"(?mi)^\.ends rc_core", lambda _: "\n".join(noise_lines(s, inv, nt, scale, key))
                      + "\n.ends rc_core", core)
    qs = " ".join(f"Q{i}" for i in range(NCNT))
    finals = [f"q{i}" for i in range(NCNT)] + ["ovf"] if counter else []
    deck = Template((paths.BENCHES / "rival_c_tran.tpl").read_text()).substitute(
        corner=c, vdd=v, temp=t, note="noisy" if inv else "noiseless", lib=spice.model_lib_line(c),
        core=core + trimsrc, t_en=t_en, qs=qs, extra=extra, cell="rc_core", iwd=f"{0.5e-12 / t_idle:.4g}",
        opts="", tstep=tstep, tstop=t_stop,
        tmax=f"0 {tmax or tstep}", finals="\n".join(
            f"let {q}e = v({q})[length(time)-1]\nprint {q}e" for q in finals))
    if method:
        deck = deck.replace("\n.control", f"\n.option method={method}\n.control", 1)
    if options:
        deck = deck.replace("\n.control", f"\n.options {options}\n.control", 1)
    if re.search(r"(?mi)^\.subckt sg13g2_inv_1\b", core):    # the extracted netlist carries its own stdcells
        deck = deck.replace(".include sg13g2_stdcell.spice\n", "")
    return deck


@dataclass
class Race:
    fall: "np.ndarray"     # edge A at n0 (falling), s
    rise: "np.ndarray"     # edge B at n0 (rising), s
    count: int             # counter value at the end (Q7..Q0)
    ovf: bool
    t_collapse: float      # last edge at n0 after EN, s (nan if none)
    q_run: float           # supply charge drawn from EN rise to the end, C
    t_lap: float           # median lap time, s
    drift: float           # separation change per lap (B - A), s
    w0: float              # separation at the first lap, s
    n0_end: float = float("nan")   # n0 at the end, V: high once edge B caught A (drift < 0), low for the other gap


def cross(t, x, vm, rising):
    """Times where x crosses vm (rising or falling), linearly interpolated."""
    b = x > vm
    i = np.nonzero((b[1:] & ~b[:-1]) if rising else (~b[1:] & b[:-1]))[0]
    return t[i] + (vm - x[i]) * (t[i + 1] - t[i]) / (x[i + 1] - x[i])


def parse_race(res, vdd, t_en=0.5e-9) -> Race:
    a = res.table("race.dat")
    t, n0, tapb, idd = a[:, 0], a[:, 1], a[:, 5], a[:, 7]
    fall, rise = cross(t, n0, vdd / 2, False), cross(t, n0, vdd / 2, True)
    if "q0e" in res.values:     # the counter's own value
        bits = [res[f"q{i}e"] > vdd / 2 for i in range(NCNT)]
        count, ovf = sum(b << i for i, b in enumerate(bits)), res["ovfe"] > vdd / 2
    else:                       # short form: the counter's clock edges (tapb rising)
        tk = cross(t, tapb, vdd / 2, True)
        count = int((tk > t_en).sum())
        ovf, count = count >= 2 ** NCNT, count % 2 ** NCNT
    m = t >= t_en
    q = float(np.trapezoid(-idd[m], t[m])) if hasattr(np, "trapezoid") else float(np.trapz(-idd[m], t[m]))
    k = min(fall.size, rise.size)
    lap = float(np.median(np.diff(fall))) if fall.size > 2 else float("nan")
    if k > 4:   # separation B after A per lap, linear over the first laps (noiseless: exact)
        w = rise[:k] - fall[:k]
        w = np.where(w < 0, w + lap, w)
        j = np.arange(min(k, 12))
        drift, w0 = np.polyfit(j, w[: j.size], 1)
    else:
        drift, w0 = float("nan"), float("nan")
    edges = np.concatenate([fall, rise])
    return Race(fall, rise, int(count), bool(ovf),
                float(edges.max()) if edges.size else float("nan"), q, lap, float(drift), float(w0), float(n0[-1]))


def race(corner, s: Size = DESIGN, name=None, reuse: bool = False, **kw) -> Race:
    """One race; reuse=True parses a kept run of the identical deck
    (build/work/<name>/) instead of running ngspice again."""
    import hashlib
    from ... import spice
    deck = race_deck(corner, s, **kw)
    name = name or f"rc_race_{spice.corner_name(corner)}_{hashlib.sha1(deck.encode()).hexdigest()[:8]}"
    d = paths.WORK / name
    if reuse and (d / "race.dat").exists() and (d / "deck.cir").read_text() == deck:
        log = (d / "ngspice.log").read_text()
        r = spice.Result(d / "deck.cir", log, spice.parse_scalars(log))
    else:
        r = spice.run(deck, name)
    return parse_race(r, corner[1], kw.get("t_en", 0.5e-9))


def inv_noise(corner, t_stage):
    """.noise of one reference inverter at the ring's L (wn 150 / wp 300 nm),
    white level in the band of a stage of delay t_stage (= t_lap / n_stages)."""
    from ... import noise
    s = DESIGN
    return noise.extract(corner, t_stage=t_stage, wn=150e-9, wp=300e-9, l=s.l * 1e-9)
