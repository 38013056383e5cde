# Jitter slope from the noisy transient against the model

Reproduce: `python -m shiver.ringbench --full` (this file, ring_benches.md, corner_jitter.csv).
Model: shiver.jitter.stage_delay_variance with the kit figures of shiver.devparams (kappa = sigma_stage/sqrt(t_d)).  Measured: two-sample std of rising VDD/2 crossings of `out` against dT = m*T0, fit sigma^2 = kappa^2 dT + zeta^2 dT^2.  Tolerance |kappa/model - 1| <= 30%; kappa 95 % statistical half-width ~ 1.96/sqrt(2*edges) on sigma^2, i.e. ~5 % on kappa at 400 edges.

| corner | kappa measured | kappa model | ratio | within tolerance |
|---|---|---|---|---|
| mos_tt_1.20V_27C | 1.43e-08 | 1.3e-08 | 1.101 | yes |
| mos_ss_1.08V_125C | 2.83e-08 | 2.16e-08 | 1.312 | NO |
| mos_ff_1.32V_m40C | 9.4e-09 | 8.15e-09 | 1.154 | yes |

## Checks at mos_tt_1.20V_27C

| run | NT | kappa | ratio to model | zeta | noisy steps | steps per simulated ns | wall s |
|---|---|---|---|---|---|---|---|
| as tabled (modulated, NT = t_stage/5) | 6.76 ps | 1.55e-08 | 1.193 | 9.32e-05 | 72065 | 650 | 10 |
| NT halved (t_stage/10) | 3.38 ps | 1.44e-08 | 1.110 | 4.03e-05 | 144561 | 1304 | 21 |
| stationary sources at trip point | 6.76 ps | 1e-08 | 0.772 | 3.73e-05 | 72913 | 658 | 11 |
| white only (no 1/f) | 6.76 ps | 1.3e-08 | 1.000 | 8.07e-05 | 72065 | 650 | 13 |
| FAULT trnoise x 0.1 | 6.76 ps | 1.71e-09 | 0.132 | 3.75e-05 | 72065 | 650 | 13 |

Noiseless power-on run at TT: 12267 steps over 41.6 ns = 295 steps/ns (max step T/100).  Noisy: 650 steps/ns (max step NT); cost ratio noisy/noiseless per simulated ns = 2.2 in steps (wall-clock per step is higher with noise: 20 trnoise sources and 10 B-sources; wall times above are on a shared, loaded machine).

Reading: the jitter estimate is honest at NT = t_stage/5 if halving NT leaves kappa inside its statistical band; stationary trip-point sources underestimate kappa (the switching device's noise is higher at full gate drive) and barely show flicker upconversion, which is why the benches modulate each source by its gate voltage (shiver.noise.modulated_sources).  zeta from a 400-period record is poorly determined (1/f needs long records); it is reported, never counted as entropy.

## White kappa (1/f off) against the model, 250 periods -- the test's comparison

| corner | kappa white | kappa model | ratio | within tolerance |
|---|---|---|---|---|
| mos_tt_1.20V_27C | 1.55e-08 | 1.3e-08 | 1.191 | yes |
| mos_ss_1.08V_125C | 2.34e-08 | 2.16e-08 | 1.084 | yes |
| mos_ff_1.32V_m40C | 9.13e-09 | 8.15e-09 | 1.120 | yes |

With 1/f on, the two-term fit over a ~100 ns record trades kappa against zeta and the full-noise kappa above scatters +0..+37 % over the 27 corners (ring_benches.md); that column is the ring's total short-lag jitter, not the model's white term.
