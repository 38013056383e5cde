# Rival A (dual-oscillator sampling): status and figures

Design note: blocks/rival_a/notes.md.  Pre-layout only; layout not done.

## Entropy per raw bit at the three short corners

White jitter from noisy ring transients (reports/rival_a_jitter.md, `make rival_a-jitter`);
sampler decision points from the latch bench (benches/rival_a_latch.tpl,
`shiver.rival_a.latch_char`, current netlist with matched clk/clkb); f2 duty from the
whole-core noiseless bench (reports/rival_a_core.md).  d_eff = duty(f2) + (dt_rise - dt_fall)/T_fast:
the share of the fast period in which the sampler returns 1 (dt = f2 edge time minus clk
crossing at the decision point).  H_min = shiver.jitter.hmin_A(sigma_w, T_fast, duty), worst
case over the deterministic phase.

| corner | T_fast | sigma_w (one slow period) | duty f2 | decision pt rise / fall | d_eff | H_min duty 0.5 | H_min duty f2 | **H_min d_eff** | latch tau | clk->Q |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_1.20V_27C | 319 ps | 225 ps | 0.464 | -60 / -181 ps | 0.842 | 0.9999 | 0.8996 | 0.249 | 5.8 ps | 202 ps |
| ss_1.08V_125C | 514 ps | 678 ps | 0.473 | -103 / -286 ps | 0.829 | 1.0000 | 0.9241 | 0.270 | 22.1 ps | 302 ps |
| ff_1.32V_m40C | 211 ps | 144 ps | 0.458 | -41 / -124 ps | 0.853 | 0.9998 | 0.8835 | 0.229 | 16.1 ps | 86 ps |

**min_entropy row (>= 0.9 at the slowest corner): FAIL, 0.27 at ss_1.08V_125C.**  The
jitter is ample (sigma_w/T_fast = 1.3 at ss) but the TG master-slave sampler's aperture is
asymmetric by 120-180 ps (a third of T_fast), so the raw bit is ~83 % ones.  Even with an
ideal sampler the f2 duty (0.46-0.47) alone gives 0.90/0.92/0.88 (tt/ss/ff).  The bias is
fixed (not entropy) and the von Neumann corrector removes it, so the vN row is not the
binding one; the raw-bit entropy row fails honestly.  Fix (not done): a symmetric sampler
(differential sense-amplifier flop on f2 / not-f2) or sampling a divide-by-2 of the fast
ring (50 % by construction).

Latch regeneration time constant tau 6-22 ps and clk->Q 86-302 ps against 0.26-0.71 us
slow periods: metastability resolves ~1000 tau before the next strobe; it does not bias
the bit, the aperture asymmetry does.

The behavioural generator (reports/rival_a_bits.md, 10^6 bits per corner, `make
rival_a-bits`) uses shiver.bitgen.RivalA, which fixes duty = 0.5 and does not read a duty
column: its H_min 0.9998-1.0000, SP800-22 PASS and vN bias 0.0008-0.0016 describe the jitter
with an ideal 50 % sampler, not this sampler.  A duty/d_eff column in rival_*_jitter.csv read
by bitgen would close that gap (not my file).

## Other rows (pre-layout)

| row | tt | ss (slowest) | ff (fastest) | source |
|---|---|---|---|---|
| core current (<= 80 uA) | 43.3 uA PASS | 23.7 uA PASS | 75.0 uA PASS (margin 5 uA) | whole-core noiseless (`make rival_a-core`); tt/ss on the first clock-buffer version, ff re-run on the current netlist: 75.01 uA |
| bit rate (>= 1 Mbit/s) | 2.48 Mbit/s PASS | 1.41 Mbit/s PASS | 3.90 Mbit/s PASS | f_slow |
| start-up EN -> first strobe | 399 ns | 702 ns | 256 ns | same bench |
| area (<= 1500 um^2) | - | - | - | NOT DONE (no layout) |
| 40-run MC spread | - | - | - | NOT DONE |

Kappa: fast ring meas/model 0.84-1.04; slow (L = 12 um, weak-inversion switching) meas/model
2.3-3.0 — the model's square-law gm/I underestimates a starved ring (notes.md).
