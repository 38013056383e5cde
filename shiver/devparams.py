"""Device parameters for the jitter model, extracted from the kit (not guessed).

One batch-ngspice bench per corner (benches/devparams.cir.tpl) on one
sg13_lv_nmos/pmos inverter gives:
  Idsat (|Vgs|=|Vds|=VDD) and I at |Vds|=VDD/2 -> Ieff = mean of the two;
  Vt (PSP's vth at Idsat bias); gm and gamma = S_id,white / (4 k T gm) from
  .noise with the gate at mid-rail and the drain at the far rail
  (|Vgs| = VDD/2, |Vds| = VDD, saturated); the 1/f drain-noise at 1 kHz and
  its corner;
  t_d from an N-stage ring of the same inverters (t_d = T / 2N);
  the effective switched node capacitance C = Ieff * t_d / (VDD/2).
`model()` turns them into the per-stage sigma and kappa of shiver.jitter.
"""
from __future__ import annotations

import argparse
import csv
from dataclasses import asdict, dataclass

import numpy as np

from . import jitter, paths, spice

TPL = paths.BENCHES / "devparams.cir.tpl"


@dataclass
class DevParams:
    corner: str
    vdd: float
    temp: float
    wn: float
    wp: float
    l: float
    idsat_n: float
    idsat_p: float
    ieff_n: float
    ieff_p: float
    vt_n: float
    vt_p: float
    gm_n: float
    gm_p: float
    gamma_n: float
    gamma_p: float
    fc_n: float   # 1/f corner of the drain-current noise (Hz)
    fc_p: float
    td: float     # stage delay in an N-stage ring of this inverter (s)
    C: float      # effective switched capacitance (F)
    nring: int = 5
    f_ring: float = 0.0   # frequency of the nring-stage ring (Hz)
    i_ring: float = 0.0   # its average supply current (A)

    @property
    def name(self):
        return spice.corner_name((self.corner, self.vdd, self.temp))

    @property
    def ieff(self):
        return 0.5 * (self.ieff_n + self.ieff_p)

    @property
    def vt(self):
        return 0.5 * (self.vt_n + self.vt_p)

    @property
    def gamma(self):
        return 0.5 * (self.gamma_n + self.gamma_p)

    def sigma2_stage(self, I=None, td=None, C=None):
        """Per-transition white delay variance, edge-racing TRNG paper eq. (3)."""
        return jitter.stage_delay_variance(jitter.kelvin(self.temp), self.gamma,
                                           td or self.td, I or self.ieff, self.vdd,
                                           self.vt, C or self.C)

    def kappa(self, **kw):
        return jitter.kappa_from_stage(self.sigma2_stage(**kw), kw.get("td") or self.td)


def deck(corner, wn=0.5, wp=1.0, l=0.13, nring=5) -> str:
    c, vdd, temp = corner
    nodes = [f"r{i}" for i in range(nring)] + ["r0"]
    ring = "\n".join(f"Xr{i} {nodes[i]} {nodes[i + 1]} vr inv" for i in range(nring))
    td_est = (60e-3 if c == "mos_ss" else 40e-3) * max(1.0, (l / 0.13) ** 1.7)  # ns
    tstop = 14 * 2 * nring * td_est                                   # ~14 periods
    ic = ".ic " + " ".join(f"v(r{i})={0 if i % 2 == 0 else vdd}" for i in range(nring))
    return TPL.read_text().format(corner=c, vdd=vdd, temp=temp, wn=wn, wp=wp, l=l,
                                  nring=nring, ring=ring, tstop=f'{tstop:.4g}', tstep=f'{tstop / 30000:.3g}', ic=ic, vhalf=vdd / 2,
                                  lib=spice.model_lib_line(c))


def ring_f_i(tab, vdd, skip=4):
    """Frequency and average supply current of a ring from a wrdata table
    (t, v(out), t, i(Vdd)), over whole periods after `skip` start-up periods."""
    t, v, i = tab[:, 0], tab[:, 1], -tab[:, 3]
    up = np.flatnonzero((v[:-1] < vdd / 2) & (v[1:] >= vdd / 2))
    tc = t[up] + (vdd / 2 - v[up]) / (v[up + 1] - v[up]) * (t[up + 1] - t[up])
    if len(tc) < skip + 3:
        raise RuntimeError(f"ring did not oscillate: {len(tc)} rising edges")
    a, b = tc[skip], tc[-1]
    m = (t >= a) & (t <= b)
    f = (len(tc) - 1 - skip) / (b - a)
    return float(f), float(np.trapezoid(i[m], t[m]) / (t[m][-1] - t[m][0]))


def parse(res: spice.Result, corner, wn, wp, l, nring) -> DevParams:
    c, vdd, temp = corner
    v = res.values
    kT4 = 4 * jitter.K_B * jitter.kelvin(temp)
    g = lambda dev, p: abs(v[f"@n.{dev}.nsg13_lv_{'nmos' if dev.startswith('xn') else 'pmos'}[{p}]"])
    gm_n, gm_p = g("xn3", "gm"), g("xp3", "gm")
    sw_n, sw_p = v["sn_white"], v["sp_white"]
    f_ring, i_ring = ring_f_i(res.table("ring.dat"), vdd)
    td = 1 / f_ring / (2 * nring)
    ieff_n = 0.5 * (g("xn1", "ids") + g("xn2", "ids"))
    ieff_p = 0.5 * (g("xp1", "ids") + g("xp2", "ids"))
    ieff = 0.5 * (ieff_n + ieff_p)
    return DevParams(
        corner=c, vdd=vdd, temp=temp, wn=wn, wp=wp, l=l,
        idsat_n=g("xn1", "ids"), idsat_p=g("xp1", "ids"), ieff_n=ieff_n, ieff_p=ieff_p,
        vt_n=g("xn1", "vth"), vt_p=g("xp1", "vth"), gm_n=gm_n, gm_p=gm_p,
        gamma_n=sw_n / (kT4 * gm_n), gamma_p=sw_p / (kT4 * gm_p),
        fc_n=v["sn_1k"] * 1e3 / sw_n, fc_p=v["sp_1k"] * 1e3 / sw_p,
        td=td, C=ieff * td / (vdd / 2), nring=nring,
        f_ring=f_ring, i_ring=i_ring)


def extract(corners=None, wn=0.5, wp=1.0, l=0.13, nring=5) -> list[DevParams]:
    corners = corners or spice.all_corners()
    decks = {f"devparams/{wn}_{wp}_{l}_{nring}/{spice.corner_name(c)}": deck(c, wn, wp, l, nring) for c in corners}
    res = spice.run_many(decks)
    return [parse(res[k], c, wn, wp, l, nring) for k, c in zip(decks, corners)]


def write_csv(rows: list[DevParams], path):
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        names = list(asdict(rows[0]).keys()) + ["sigma_stage", "kappa"]
        w.writerow(names)
        for r in rows:
            d = asdict(r)
            w.writerow([f"{x:.5g}" if isinstance(x, float) else x for x in d.values()]
                       + [f"{r.sigma2_stage() ** 0.5:.4g}", f"{r.kappa():.4g}"])


def read_csv(path) -> list[DevParams]:
    out = []
    with open(path) as f:
        for row in csv.DictReader(f):
            kw = {k: (row[k] if k == "corner" else int(row[k]) if k == "nring" else float(row[k]))
                  for k in DevParams.__dataclass_fields__}
            out.append(DevParams(**kw))
    return out


if __name__ == "__main__":
    from . import cli
    with cli.entry():
        ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
        ap.add_argument("--out", default=str(paths.REPORTS / "devparams.csv"))
        ap.add_argument("--short", action="store_true", help="tt + two extremes only")
        ap.add_argument("--wn", type=float, default=0.5)
        ap.add_argument("--wp", type=float, default=1.0)
        ap.add_argument("--l", type=float, default=0.13)
        ap.add_argument("--nring", type=int, default=5)
        a = ap.parse_args()
        rows = extract(list(spice.SHORT_CORNERS) if a.short else None, a.wn, a.wp, a.l, a.nring)
        write_csv(rows, a.out)
        print(f"{'corner':24s} {'Ieff':>8s} {'Vt':>6s} {'gamma':>6s} {'fc_n':>8s} {'td':>8s} {'C':>8s} {'kappa':>9s} {'f_ring':>11s} {'I_ring':>8s}")
        for r in rows:
            print(f"{r.name:24s} {r.ieff * 1e6:7.1f}u {r.vt:6.3f} {r.gamma:6.2f} {r.fc_n / 1e6:7.2f}M "
                  f"{r.td * 1e12:6.2f}ps {r.C * 1e15:6.2f}fF {r.kappa():9.3g} {r.f_ring / 1e6:8.1f}MHz {r.i_ring * 1e6:6.1f}uA")
