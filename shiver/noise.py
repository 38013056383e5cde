"""Drain-current noise from ``.noise`` and the ``trnoise`` sources that carry it
into ``.tran`` (where ngspice devices are noiseless).

1. `extract()` runs ``.noise`` on one inverter biased at its trip point
   (benches/inv_noise.cir) and splits each device's drain-current noise into a
   white part ``sw`` (A^2/Hz) and a flicker part ``kf/f**af`` (PSP's own
   ``flicker`` contribution, fitted).
2. `trnoise()` sizes one ngspice ``trnoise(NA NT NALPHA NAMP)`` current source
   so that its one-sided spectrum is ``sw + kf/f**af``:

   * white: NA-rms samples every NT, linearly interpolated -> one-sided PSD
     ``2 NA^2 NT sinc^4(f NT)``, hence ``NA = sqrt(sw / (2 NT))``;
   * flicker: ngspice filters NAMP-rms white samples with Kasdin's
     ``(1 - z^-1)^(-af/2)`` (src/frontend/trannoise/1-f-code.c), one-sided PSD
     ``2 NAMP^2 NT / (2 pi f NT)^af``, hence
     ``NAMP = sqrt(kf (2 pi NT)^af / (2 NT))`` (= sqrt(pi kf) for af = 1).

   NT is the noise bandwidth: ``nt_for_delay()`` takes a fifth of the stage
   delay, so the sinc^4 roll-off (-1 dB at f = 0.19/NT) sits above the
   stage's own bandwidth (~1/(2 pi td)).  The ring benches check that halving
   NT leaves the jitter unchanged (reports/ring_benches.md).
3. `static_test()` is the proof: the self-biased inverter's output spectrum in
   ``.tran`` with those sources (Welch) against ``.noise`` on the same circuit,
   in a white band and in a 1/f band (benches/inv_static.cir).

Injection point: one source per device, drain to source, in parallel with the
channel -- exactly where PSP's drain-current noise sits, so no transfer
function is needed.  In a ring the sources are sized at the trip-point bias and
held constant (stationary); the jitter is made during the transition, when the
stage is near its trip point, so this is the same approximation the hand model
(I and gm at the switching point) makes.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, asdict
from string import Template

import numpy as np
from scipy import signal

from . import paths, spice

KT = 1.380649e-23


def _tpl(name: str) -> Template:
    return Template((paths.BENCHES / name).read_text())


@dataclass
class DevNoise:
    sw: float      # white drain-current PSD, A^2/Hz (one-sided)
    kf: float      # flicker: S(f) = kf / f**af, A^2/Hz at 1 Hz
    af: float
    fc: float      # corner frequency where flicker = white, Hz

    def psd(self, f):
        return self.sw + self.kf / np.asarray(f) ** self.af


@dataclass
class InvNoise:
    corner: tuple
    vm: float          # trip point, V
    id: float          # drain current at the trip point, A
    n: DevNoise
    p: DevNoise

    def row(self) -> dict:
        c, v, t = self.corner
        d = dict(corner=c, vdd=v, temp=t, vm=self.vm, id=self.id)
        for k, dv in (("n", self.n), ("p", self.p)):
            d.update({f"{k}_{q}": x for q, x in asdict(dv).items()})
        return d


def _split(f, tot, fl) -> DevNoise:
    """Total and flicker drain-noise amplitude spectra (A/rtHz) -> DevNoise."""
    tot2, fl2 = tot ** 2, fl ** 2
    lo = f <= 1e5                          # flicker fit where it dominates
    slope, icpt = np.polyfit(np.log(f[lo]), np.log(fl2[lo]), 1)
    af, kf = -slope, math.exp(icpt)
    band = (f >= 3e8) & (f <= 3e9)         # white: above the corner, below the gate-coupling rise
    sw = float(np.median(tot2[band] - fl2[band]))
    return DevNoise(sw, kf, af, (kf / sw) ** (1 / af))


def inv_noise_deck(corner, wn=0.5e-6, wp=1e-6, l=0.13e-6, ppd=5, fmin=1e3, fmax=1e10) -> str:
    c, v, t = corner
    return _tpl("inv_noise.cir").substitute(
        lib=spice.model_lib_line(c), temp=t, vdd=v, wn=wn, wp=wp, l=l,
        ppd=ppd, fmin=fmin, fmax=fmax)


def _parse(corner, res) -> InvNoise:
    a = res.table("drain_noise.txt")
    f = a[:, 0]
    return InvNoise(corner, res["vm"], res["id_n"],
                    _split(f, a[:, 1], a[:, 3]), _split(f, a[:, 5], a[:, 7]))


def extract(corner=spice.TT, **sizes) -> InvNoise:
    deck = inv_noise_deck(corner, **sizes)
    return _parse(corner, spice.run(deck, "invnoise_" + spice.corner_name(corner)))


def extract_many(corners, jobs=3, **sizes) -> list[InvNoise]:
    decks = {"invnoise_" + spice.corner_name(c): inv_noise_deck(c, **sizes) for c in corners}
    res = spice.run_many(decks, jobs=jobs)
    return [_parse(c, res["invnoise_" + spice.corner_name(c)]) for c in corners]


# --- trnoise sizing --------------------------------------------------------

def trnoise(dev: DevNoise, nt: float, scale: float = 1.0, flicker: bool = True) -> str:
    """``trnoise(NA NT NALPHA NAMP)`` text for a current source with PSD
    ``scale^2 * dev.psd(f)`` (scale multiplies the amplitude; 0.1 = the planted fault)."""
    na = scale * math.sqrt(dev.sw / (2 * nt))
    if flicker and dev.kf > 0:
        af = min(max(dev.af, 0.2), 1.95)
        namp = scale * math.sqrt(dev.kf * (2 * math.pi * nt) ** af / (2 * nt))
        return f"trnoise({na:.6g} {nt:.6g} {af:.4g} {namp:.6g})"
    return f"trnoise({na:.6g} {nt:.6g} 0 0)"


def nt_for_delay(td: float) -> float:
    return td / 5


def sources(inv: InvNoise, drain: str, vdd: str, vss: str, nt: float,
            scale: float = 1.0, tag: str = "", flicker: bool = True) -> str:
    """Two trnoise drain-current sources for one stage (bench files only)."""
    return (f"Inn{tag} {drain} {vss} dc 0 {trnoise(inv.n, nt, scale, flicker)}\n"
            f"Inp{tag} {vdd} {drain} dc 0 {trnoise(inv.p, nt, scale, flicker)}\n")


# --- bias-modulated (cyclostationary) sources for switching circuits -----------

@dataclass
class Sweep:
    """Drain-noise of each device against the inverter's input (gate) voltage,
    drain held at the trip point: white PSD sw (A^2/Hz) and flicker kf (A^2)."""
    vg: np.ndarray
    sw_n: np.ndarray
    kf_n: np.ndarray
    sw_p: np.ndarray
    kf_p: np.ndarray


def sweep_deck(inv: InvNoise, wn=0.5e-6, wp=1e-6, l=0.13e-6, n=25, fw=1e9, ff=1e4) -> str:
    c, v, t = inv.corner
    vgs = " ".join(f"{x:.4f}" for x in np.linspace(0, v, n))
    return _tpl("inv_noise_sweep.cir").substitute(
        lib=spice.model_lib_line(c), temp=t, vdd=v, vm=f"{inv.vm:.5f}", wn=wn, wp=wp, l=l,
        fw=fw, ff=ff, vgs=vgs)


def sweep(inv: InvNoise, wn=0.5e-6, wp=1e-6, l=0.13e-6, n=25) -> Sweep:
    fw, ff = 1e9, 1e4
    name = f"invsweep_{spice.corner_name(inv.corner)}_{wn:g}_{wp:g}_{l:g}"
    (paths.WORK / name / "sweep.txt").unlink(missing_ok=True)     # the deck appends
    r = spice.run(sweep_deck(inv, wn, wp, l, n, fw, ff), name)
    a = r.table("sweep.txt").reshape(n, -1, 8)            # steps x freqs x columns
    lo, hi = a[:, 0, :], a[:, -1, :]

    def dev(c):
        tot, fl = hi[:, c] ** 2, hi[:, c + 2] ** 2
        return np.maximum(tot - fl, 0), lo[:, c + 2] ** 2 * ff   # kf for 1/f (af ~ 1)
    sn, kn = dev(1)
    sp, kp = dev(5)
    return Sweep(np.linspace(0, inv.corner[1], n), sn, kn, sp, kp)


def _pwl(gate: str, x, y) -> str:
    return f"pwl(V({gate}), " + ", ".join(f"{a:.4g}, {b:.5g}" for a, b in zip(x, y)) + ")"


def modulated_sources(inv: InvNoise, sw: Sweep, drain: str, gate: str, vdd: str, vss: str,
                      nt: float, scale: float = 1.0, tag: str = "", flicker: bool = True) -> str:
    """Per device: unit-PSD trnoise voltages (white, and 1/f with the fitted
    exponent) scaled by sqrt(S(V(gate))) from the sweep, injected drain to
    source by a B-source.  At V(gate) = Vm this is `sources()`; away from it
    the noise follows the device's bias through the transition."""
    out = []
    for k, (s_w, k_f, af, a, b) in {"n": (sw.sw_n, sw.kf_n, inv.n.af, drain, vss),
                                   "p": (sw.sw_p, sw.kf_p, inv.p.af, vdd, drain)}.items():
        nm = f"{k}{tag}"
        out.append(f"Vzw{nm} zw{nm} 0 dc 0 {trnoise(DevNoise(1.0, 0, 1, 0), nt, scale, False)}")
        expr = f"V(zw{nm})*{_pwl(gate, sw.vg, np.sqrt(s_w))}"
        if flicker:
            out.append(f"Vzf{nm} zf{nm} 0 dc 0 trnoise(0 {nt:.6g} {min(max(af, 0.2), 1.95):.4g} "
                       f"{scale * math.sqrt((2 * math.pi * nt) ** af / (2 * nt)):.6g})")
            expr += f" + V(zf{nm})*{_pwl(gate, sw.vg, np.sqrt(k_f))}"
        out.append(f"B{nm} {a} {b} I = {expr}")
    return "\n".join(out) + "\n"


# --- the static test ----------------------------------------------------------

@dataclass
class StaticResult:
    corner: tuple
    white_db: float       # 10 log10(Welch / .noise), white band
    flicker_db: float     # same, 1/f band
    white_band: tuple
    flicker_band: tuple
    f: np.ndarray
    p_tran: np.ndarray
    p_noise: np.ndarray


def static_decks(inv: InvNoise, cl=10e-15, nt=100e-12, t_stop=20e-6, scale=1.0,
                 wn=0.5e-6, wp=1e-6, l=0.13e-6):
    c, v, t = inv.corner
    common = dict(lib=spice.model_lib_line(c), temp=t, vdd=v, wn=wn, wp=wp, l=l, cl=cl)
    tpl = _tpl("inv_static.cir")
    noise = tpl.substitute(common, sources="", analysis=(
        "noise v(out) vx dec 20 1e5 1e10 1\nsetplot previous\n"
        "wrdata static_noise.txt onoise_spectrum"))
    tran = tpl.substitute(common, sources=sources(inv, "out", "vdd", "0", nt, scale),
                          analysis=(f"tran {nt} {t_stop} 0 {nt}\n"
                                    f"linearize out\nwrdata static_tran.txt v(out)"))
    return noise, tran


#: (NT, record, Welch segment, band): a white-band run at fine NT and a long
#: coarse run for the 1/f band, where resolution and averaging matter more
#: than bandwidth.  50k and 100k trnoise steps.
WHITE_RUN = (100e-12, 5e-6, 0.5e-6, (20e6, 200e6))
FLICKER_RUN = (2e-9, 200e-6, 5e-6, (0.3e6, 3e6))


def _welch_vs_noise(tran_res, fn, pn, seg, band, skip=1e-6):
    w = tran_res.table("static_tran.txt")
    tt, vv = w[:, 0], w[:, 1]
    dt = float(np.median(np.diff(tt)))
    vv = vv[tt > skip]                               # start-up of the op and the 1/f generator
    f, p = signal.welch(vv - vv.mean(), fs=1 / dt, nperseg=int(round(seg / dt)))
    f, p = f[1:], p[1:]
    pn_i = np.exp(np.interp(np.log(f), np.log(fn), np.log(pn)))
    m = (f >= band[0]) & (f <= band[1])
    return 10 * math.log10(p[m].sum() / pn_i[m].sum()), f, p, pn_i


def static_test(inv: InvNoise, scale=1.0, tag="", white=WHITE_RUN, flicker=FLICKER_RUN,
                jobs=3) -> StaticResult:
    """Welch PSD of the .tran output with trnoise against .noise, in dB (+ = .tran higher)."""
    name = f"static_{spice.corner_name(inv.corner)}{tag}"
    nd, tw = static_decks(inv, nt=white[0], t_stop=white[1], scale=scale)
    _, tf = static_decks(inv, nt=flicker[0], t_stop=flicker[1], scale=scale)
    r = spice.run_many({name + "_noise": nd, name + "_w": tw, name + "_f": tf}, jobs=jobs)
    a = r[name + "_noise"].table("static_noise.txt")
    fn, pn = a[:, 0], a[:, 1] ** 2
    dbw, f, p, pni = _welch_vs_noise(r[name + "_w"], fn, pn, white[2], white[3])
    dbf, *_ = _welch_vs_noise(r[name + "_f"], fn, pn, flicker[2], flicker[3])
    return StaticResult(inv.corner, dbw, dbf, white[3], flicker[3], f, p, pni)


def within(r: StaticResult, db=1.0) -> bool:
    return abs(r.white_db) <= db and abs(r.flicker_db) <= db


def report(full=True) -> str:
    cs = spice.all_corners() if full else list(spice.SHORT_CORNERS)
    invs = extract_many(cs)
    out = ["# Drain-current noise of one inverter at its trip point, and the static trnoise check",
           "", "Generated by `python -m shiver.noise --report` (benches/inv_noise.cir, "
           "benches/inv_static.cir); inverter wn=0.5u wp=1u l=0.13u.", "",
           "sw: white drain-current PSD (one-sided); kf/f^af: PSP flicker, fitted 1 kHz-100 kHz; "
           "fc: flicker corner.  NA/NAMP: trnoise amplitudes at NT = 5 ps.", "",
           "| corner | vdd | T | Vm | Id | n sw A²/Hz | n kf | n af | n fc | p sw A²/Hz | p kf | p af | p fc | n NA, NAMP (5 ps) |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for i in invs:
        c, v, t = i.corner
        out.append(f"| {c} | {v} | {t:g} | {i.vm:.3f} | {i.id * 1e6:.2f} uA | {i.n.sw:.3g} | {i.n.kf:.3g} | "
                   f"{i.n.af:.3f} | {i.n.fc / 1e6:.1f} MHz | {i.p.sw:.3g} | {i.p.kf:.3g} | {i.p.af:.3f} | "
                   f"{i.p.fc / 1e6:.1f} MHz | `{trnoise(i.n, 5e-12)}` |")
    out += ["", "## Static test: .tran with trnoise vs .noise (limit 1 dB)", "",
            f"White band {WHITE_RUN[3][0] / 1e6:g}-{WHITE_RUN[3][1] / 1e6:g} MHz (NT {WHITE_RUN[0] * 1e12:g} ps, "
            f"{WHITE_RUN[1] * 1e6:g} us); 1/f band {FLICKER_RUN[3][0] / 1e6:g}-{FLICKER_RUN[3][1] / 1e6:g} MHz "
            f"(NT {FLICKER_RUN[0] * 1e9:g} ns, {FLICKER_RUN[1] * 1e6:g} us).  Ratio of band power, Welch / .noise.", "",
            "| corner | trnoise scale | white band dB | 1/f band dB | within 1 dB |", "|---|---|---|---|---|"]
    byc = {i.corner: i for i in invs}
    for c in spice.SHORT_CORNERS:
        for sc in (1.0, 2.0):
            r = static_test(byc[c], scale=sc, tag=f"_s{sc:g}")
            out.append(f"| {spice.corner_name(c)} | {sc:g} | {r.white_db:+.2f} | {r.flicker_db:+.2f} | "
                       f"{'yes' if within(r) else 'NO'} |")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    from . import cli
    with cli.entry():
        import argparse
        ap = argparse.ArgumentParser(description="drain-noise table and static test")
        ap.add_argument("--report", action="store_true", help="write reports/noise_static.md (27 corners)")
        a = ap.parse_args()
        if a.report:
            (paths.REPORTS / "noise_static.md").write_text(report())
        else:
            for inv in extract_many(list(spice.SHORT_CORNERS)):
                print(" ".join(f"{k}={x:.4g}" if isinstance(x, float) else f"{k}={x}"
                               for k, x in inv.row().items()))
