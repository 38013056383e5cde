# Milestone 1 — hand analysis and the fixed specification

Reproduce: `make params` (kit device figures, 27 corners → `reports/devparams.csv`),
`make milestone1` (rival sizing at tt and the two extremes → `reports/milestone1_sizing.md`),
`make spec` (the table below).

## 1. Model and its inputs

* Per-transition white delay variance, edge-racing TRNG paper eq. (3) (after jitter dissertation §5.3):
  σ² = 4kTγ·t_d/(I·(VDD−Vt)) + kT·C/I²; ring figure of merit κ = σ/√t_d
  (jitter dissertation eq. 5.22); accumulated jitter σ(ΔT) = √(κ²ΔT + ζ²ΔT²) (jitter dissertation §3.3,
  eqs. 3.43–3.47). Code: `shiver/jitter.py`; tests against hand values and
  jitter dissertation Table 3.1 in `tests/test_jitter.py`.
* Every symbol comes from the kit, not from a textbook (`shiver/devparams.py`,
  bench `benches/devparams.cir.tpl`, PSP 103 via OSDI): I = I_eff (mean of the
  |V_DS| = VDD and VDD/2 saturation currents), Vt = PSP's vth, γ = S_id,white/(4kT·g_m)
  from `.noise` with the gate at mid-rail and the drain at the far rail (|V_GS| = VDD/2,
  |V_DS| = VDD; the floor of the spectrum between its 1/f and
  high-frequency parts), t_d from a ring of the same inverters, and
  C = I_eff·t_d/(VDD/2) so that the model's t_d = C·VDD/(2I) is consistent with
  the simulated delay. Extracted γ is 1.0–1.2 for both devices at every corner.
* Min-entropy is −log2 of the largest outcome probability, in the worst case
  over everything that is not fresh thermal noise (the deterministic phase a
  sampler starts from; the sub-cycle offset of a collapse), from the white
  jitter only. A and B: a wrapped-Gaussian sampling instant over the sampled
  pattern; C: the inverse-Gaussian collapse count of edge-racing TRNG paper eqs. (8)–(9), LSBs.
  No Shannon bound is used.

## 2. What the numbers say (full table: `reports/milestone1_sizing.md`)

* **Current of a free-running ring does not depend on its stage count**:
  I ≈ C·VDD/(2t_d), one transition in flight. A minimum inverter ring
  (0.15/0.3 µm, L = 0.13 µm) draws 34 µA at tt and 58 µA at ff/1.32 V/−40 °C;
  at L = 0.3 µm, 21 µA and 36 µA. The 80 µA row binds at the fast corner, so
  every fast ring here is a minimum-width, L = 0.3 µm ring.
* **A** needs white σ ≥ ≈0.38·T_fast for H_min = 0.9 (first Fourier term of the
  wrapped Gaussian). A 3-stage fast ring (T_fast = 379/613/253 ps at tt/slow/fast)
  therefore needs ~230 ps of white jitter per sample at the slowest corner: only a
  long-channel slow ring (W = 0.15, L = 14 µm, 3 stages, I ≈ 0.2–0.8 µA,
  κ ≈ 1.0–2.9·10⁻⁷ √s) gives that within 1 µs. Predicted at the slowest corner:
  1.43 Mb/s, 11 µA, H_min 0.917 — a thin margin (+0.017). At ff the same design
  predicts H_min ≈ 0.38: the brief's row binds only at the slowest corner, we
  keep it so and report every corner; A's fast-corner weakness is a ranking fact.
* **B** resolves the sampling instant to one tap delay (t_d ≈ 66/106/44 ps),
  not to half a fast period, so it needs only σ ≥ ≈0.77·t_tap. With the same slow
  ring as A, the prediction is H_min ≈ 1 at every corner, at the cost of five
  flops and an XOR tree (area, and a mismatch-driven raw bias that the von Neumann
  corrector removes, see `reports/bits.md`).
* **C**'s collapse count with a mean of 100 cycles has a white spread of ≈3
  cycles (λ from edge-racing TRNG paper eq. 9 with the kit's σ per stage), so its LSB is near
  H_min = 1 — *provided* the drift (rise/fall asymmetry + mismatch) is held in a
  window; a die whose mismatch gives a mean of a few cycles has no entropy
  (edge-racing TRNG paper §II-B). The mismatch spread is the 40-run MC row, never entropy. A
  free-running racing ring carries two edges (≈2× a ring's current, 43 µA tt,
  75 µA ff); it runs only for a collapse (~50–100 ns) per bit and idles between
  bits at 1.25 Mb/s, so the average current is a duty-cycled few µA plus the
  counter.

## 2b. What the first transistor-level runs changed (issues 6–8)

* A's sampler, not its jitter, limited it: the sampled share of ones was 0.83
  (aperture skew + fast-ring duty), model H_min 0.27; re-sizing the clock chain
  and data buffer centred it (0.497 at ss), H_min 0.991 at ss, 0.85 at ff
  (`reports/rival_a.md`). The long-L slow rings' measured κ is 2–3× the model
  (weak inversion, which eq. (3)'s strong-inversion form does not describe):
  the model is conservative there.  [Corrected later (issue 15): most of that
  excess was the noise sizing (white level read on the long devices' GHz rise)
  and a max-step floor of the slow-ring bench; measured now 1.2-1.6x the model,
  and after layout A misses its entropy row (blocks/rival_a/notes.md).]
* B's XOR-of-taps parity makes P(1) = Σ fall delays / period; the rise/fall
  balance (p-width 0.58 µm) is part of the entropy design (`reports/rival_b.md`).
* C needed 16 stages, not 8: in an 8-stage ring the two edges interact and the
  drift is not constant per lap (`reports/rival_c.md`).

## 3. The specification, confirmed

Every brief row stays, with the brief's limit. The hand analysis gives no
engineering reason to revise any limit: each row is reachable by at least two
rivals with the kit's devices. Definitions made precise here (they do not move a
limit):

| row | brief | our limit | precise meaning |
|---|---|---|---|
| supply | 1.08 to 1.32 V | 1.08–1.32 V | every figure is held at 1.08, 1.2 and 1.32 V |
| core current | ≤ 80 µA | ≤ 80 µA | average supply current of the whole core over a bit period, at every corner (ff binds) |
| raw bit rate | ≥ 1 Mbit/s | ≥ 1 Mbit/s | at every corner (slowest binds) |
| min-entropy | ≥ 0.9 at the slowest corner | ≥ 0.9 | model, white jitter only, worst case over start phase, at mos_ss / 1.08 V / 125 °C; all corners reported |
| vN bias | within 1 % | ≤ 0.01 | \|P(1) − ½\| after the von Neumann corrector on ≥ 10⁶ bits from the generator |
| area | ≤ 1500 µm² per core | ≤ 1500 µm² | layout boundary of the whole core (rings, sampler/flops, counter); ranking reported |
| MC spread | 40 runs, a spread | 40 runs, seed 20261216 | mean/σ/min/max of frequency (and C's collapse count); never entropy |
| C count window (added) | implied by the planted fault "the collapse count runs out of its window" | 40–160 cycles | mean collapse count of rival C; reason in `spec/spec.toml` |

The table is `spec/spec.toml`; `make spec` prints it with the brief's figure
beside each limit. It is fixed from here on.
