# Jitter slope from the noisy transient against the model

Reproduce: `python -m shiver.ringbench --full` (this file, ring_benches.md, corner_jitter.csv).
Model: shiver.jitter.stage_delay_variance with the kit figures of shiver.devparams (kappa = sigma_stage/sqrt(t_d)).  Measured: two-sample std of rising VDD/2 crossings of `out` against dT = m*T0, fit sigma^2 = kappa^2 dT + zeta^2 dT^2.  Tolerance |kappa/model - 1| <= 30%; kappa 95 % statistical half-width ~ 1.96/sqrt(2*edges) on sigma^2, i.e. ~5 % on kappa at 400 edges.

| corner | kappa measured | kappa model | ratio | within tolerance |
|---|---|---|---|---|
| mos_tt_1.20V_27C | 1.47e-08 | 1.3e-08 | 1.128 | yes |
| mos_ss_1.08V_125C | 2.52e-08 | 2.16e-08 | 1.169 | yes |
| mos_ff_1.32V_m40C | 9.67e-09 | 8.15e-09 | 1.187 | yes |

## Checks at mos_tt_1.20V_27C

| run | NT | kappa | ratio to model | zeta | noisy steps | steps per simulated ns |
|---|---|---|---|---|---|---|
| as tabled (modulated, NT = t_stage/5) | 6.76 ps | 1.47e-08 | 1.128 | 0.000117 | 21409 | 148 |
| NT halved (t_stage/10) | 3.38 ps | 1.58e-08 | 1.217 | 0.000211 | 42807 | 296 |
| stationary sources at trip point | 6.76 ps | 9.55e-09 | 0.734 | 7.78e-05 | 21409 | 148 |
| white only (no 1/f) | 6.76 ps | 1.36e-08 | 1.043 | 0 | 21409 | 148 |
| FAULT noise x 0.1 | 6.76 ps | 2.14e-09 | 0.165 | 0 | 21409 | 148 |
| solver floor (noise x 0) | 6.76 ps | 3.4e-10 | 0.026 | 2.24e-06 | 21409 | 148 |

Noiseless power-on run at TT: 12267 steps over 41.6 ns = 295 steps/ns (max step T/100).  Noisy: 148 steps/ns (max step NT); cost ratio noisy/noiseless per simulated ns = 0.5 in accepted solver steps (ngspice rusage; 20 seeded sources and 10 B-sources).  Every run above draws the stream key ringbench|demo|mos_tt_1.20V_27C|run0 (shiver.noisesrc): the x0.1 and x0 runs are the same waveform scaled, so the floor row is what the solver alone puts into sigma(dT) on this bench: its kappa^2 is 0.05% of the noisy kappa^2 (tests/test_ringbench.py holds it below 10 %).

Reading: the jitter estimate is honest at NT = t_stage/5 if halving NT leaves kappa inside its statistical band; stationary trip-point sources underestimate kappa (the switching device's noise is higher at full gate drive) and barely show flicker upconversion, which is why the benches modulate each source by its gate voltage (shiver.noise.modulated_sources).  zeta from a 400-period record is poorly determined (1/f needs long records); it is reported, never counted as entropy.

## White kappa (1/f off) against the model, 250 periods -- the test's comparison

| corner | kappa white | kappa model | ratio | within tolerance |
|---|---|---|---|---|
| mos_tt_1.20V_27C | 1.38e-08 | 1.3e-08 | 1.059 | yes |
| mos_ss_1.08V_125C | 2.21e-08 | 2.16e-08 | 1.023 | yes |
| mos_ff_1.32V_m40C | 9.34e-09 | 8.15e-09 | 1.146 | yes |

With 1/f on, the two-term fit over a ~100 ns record trades kappa against zeta and the full-noise kappa above scatters +0..+37 % over the 27 corners (ring_benches.md); that column is the ring's total short-lag jitter, not the model's white term.
