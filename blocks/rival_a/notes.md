# Rival A: dual-oscillator sampling — design note

Theory: 000 ch. 6 (a fast ring sampled by a slow, jittery ring; only the
accumulated *white* jitter of one sampling period counts), 000 §6.5.1 (make the
slow ring deliberately jittery: starved, minimum width, low current).
Model: `shiver.jitter.hmin_A` — worst-case min-entropy of a 50 % square wave
sampled with white jitter sigma_w = sqrt(kappa_fast^2 + kappa_slow^2) *
sqrt(T_slow); H_min >= 0.9 needs sigma_w >= ~0.38 T_fast.

## Circuit (blocks/rival_a/rival_a.spice, .sch, .sym — all written by `python -m shiver.rival_a --netlist` from `shiver.rival_a.SIZES`)

| part | devices (W/L um) | role |
|---|---|---|
| fast ring | NAND2(EN) + 2 inv, n 0.15 (NAND 2x0.30 series) / p 0.30, L = 0.20 | the sampled phase; short L for a small T_fast |
| slow ring | NAND2(EN) + 2 inv, n 0.15 (NAND 2x0.30) / p 0.15, L = 12 | the jittery clock; long L -> sub-uA, weak-inversion switching, large kappa |
| buffers | inv 0.15/0.30 L 0.13 | f2 -> d (isolates the fast ring); s2 -> cb1 -> cb2 -> clkb, cb2 -> always-on TG -> clk |
| sampler | static transmission-gate master-slave DFF (12 devices) + Q buffer | Q = f2 at the rising edge of clk |
| pins | VDD VSS EN Q CLKO | CLKO = bit strobe (one raw bit per slow period) |

46 transistors, all sg13_lv_nmos/pmos; nothing ideal in the core.  A static
(not TSPC/dynamic) flop was chosen because the clock period is ~0.3–0.7 us and
a dynamic node would leak away at 125 C.  EN low stops both rings (NAND stages).

## Sizing from the model, and what the noisy benches say

Hand analysis (reports/milestone1_sizing.md, lead): fast 3-stage L=0.3, slow
L=14, H_min 0.917 at the slowest corner but 0.38 at ff — the model's slow-ring
kappa (1.5–2.9e-7) gives a thin margin.

Measured with trnoise sized from `.noise` (reports/rival_a_jitter.md):

* the **fast** ring's kappa agrees with the model within 16 % (meas/model 0.84–1.04);
* the **slow** ring's kappa is **2.3–3.0x the model** (3.5e-7 tt, 8.1e-7 ss,
  2.8e-7 ff).  Reason: the model's thermal term uses the square-law
  gm/I = 2/(VDD-Vt); the L = 12 um stage switches in weak/moderate inversion
  (`.noise` trip-point current 0.05–0.25 uA, white drain noise ~2qI), where
  gm/I ~ 1/(n Ut) is ~10x larger, i.e. ~3x in kappa.  This is a model
  limitation for starved rings, not a bench artefact: the noiseless floor of
  the same bench is kappa 2.3e-8 (3 % of the noisy figure, 0.1 % in variance).
* Flicker: zeta up to 1.3e-4 (slow ring, ss); corner dT (kappa/zeta)^2 ~ 40 us,
  far above one sampling period (0.26–0.71 us).  Flicker is not counted.

With the measured kappa the design has room, so the fast ring went from
L = 0.3 to L = 0.2 (smaller T_fast, more entropy at ff) and the slow ring from
L = 14 to 12 (bit rate margin at ss: 1.41 Mbit/s).

| corner | T_fast | sigma_w (white, one slow period) | sigma_w/T_fast | H_min model, duty 0.5 |
|---|---|---|---|---|
| tt 1.2 V 27 C | 319 ps | 225 ps | 0.70 | 0.9999 |
| ss 1.08 V 125 C | 514 ps | 678 ps | 1.32 | 1.0000 |
| ff 1.32 V -40 C | 211 ps | 144 ps | 0.68 | 0.9998 |

**But the jitter is not what limits this core — the sampler is.**  Once
sigma_w >> T_fast the sampled phase is uniform and P(1) tends to the
*effective duty* of the pattern as the sampler sees it, so the worst-case
H_min tends to -log2(max(d, 1-d)).  Two things move d away from 0.5:
the fast ring's own duty (0.46–0.47 at node f2, NAND-stage asymmetry; that
alone gives H_min 0.89 at tt/ff, 0.92 at ss) and, much larger, the sampler's
aperture asymmetry: the latch bench (benches/rival_a_latch.tpl,
`shiver.rival_a.latch_char`) finds the decision point for a rising and a
falling f2 edge 150–250 ps apart (first design, clkb = inv(clk)), 180 ps at ss
after the clock-skew fix now in the netlist (clk and clkb both from cb2, one
through an always-on TG matched to the inverter).  That is a third to half of
T_fast: d_eff ~0.8–0.9, and the model H_min per raw bit **fails** the 0.9 row
(reports/rival_a.md).  The von Neumann corrector removes a fixed bias, so the
vN row is unaffected; the raw-bit entropy row is an honest FAIL until the
sampler is made symmetric (a differential sense-amplifier flop driven by f2 and
its complement, or sampling a divide-by-2 of the fast ring, which is 50 % duty by
construction at the cost of half the phase resolution).

## Costs and margins

* Core current is set by the fast ring plus the d buffer toggling at f_fast:
  43 / 24 / **75 uA** (tt/ss/ff, whole-core noiseless bench).  ff margin is
  only 5 uA before layout parasitics.  Fall-back if extraction breaks the row:
  fast ring L = 0.25–0.3 (ring benches: 40 uA ring at ff for L = 0.3), at a cost
  of H_min at ff (sigma_w/T_fast ~0.41 at L = 0.3), not at the slow corner.
* Bit rate = f_slow: 2.48 / 1.41 / 3.90 Mbit/s.
* Duty of f2 is 0.46–0.47 (NAND stage asymmetry): the raw ones-fraction follows
  the sampler's *effective* duty (see latch characterisation); the von Neumann
  corrector removes this fixed bias — it is not entropy and not counted.

## Open

Layout (sign-off flow) not started for this core; 128-bit transistor-level
record not run; full 27-corner sweep, supply-step sensitivity and 40-run MC
not run.  See the report in the issue.
