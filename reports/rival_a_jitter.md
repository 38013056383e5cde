# Rival A: ring jitter from noisy transients

Command: `make rival_a-jitter` (`python -m shiver.rival_a --jitter`). Each ring of the core alone with its buffer load (benches/rival_a_ring.tpl), one nmos and one pmos seeded drain-current noise source per stage sized from `.noise` on that ring's inverter at its trip point (shiver.noise), NT = t_stage/5; max step T/60 (fast ring) and T/1800 (slow ring: at T/60 its integration error made a flat sigma(dT) floor, rival_a.NOISY_STEPS). sigma(dT) = std of t[k+m] - t[k] over rising crossings at VDD/2; kappa, zeta from sigma^2 = kappa^2 dT + zeta^2 dT^2 (shiver.jitter.fit_kappa_zeta). Model kappa: shiver.jitter.stage_delay_variance with the kit-extracted parameters of the same inverter (shiver.devparams, 3-stage ring).

Noise: one seeded run, stream keys `rival_a|<fast|slow>|pre|<corner name>|run0` (+ `|<device>`; shiver.noisesrc: white + Kasdin 1/f from sha256 of the key, the same deck gives the same figures); code commit `663225adc353` (shiver.paths.code_commit).

| corner | ring | f | I (ring+buffer) | edges | kappa meas | kappa model | meas/model | zeta meas |
|---|---|---|---|---|---|---|---|---|
| mos_tt_1.20V_27C | fast | 2911 MHz | 30.9 uA | 1979 | 2.11e-08 | 2.44e-08 | 0.87 | 0 |
| mos_tt_1.20V_27C | slow | 2.477 MHz | 0.829 uA | 381 | 2.11e-07 | 1.52e-07 | 1.39 | 0 |
| mos_ss_1.08V_125C | fast | 1811 MHz | 16.8 uA | 1982 | 3.21e-08 | 4.06e-08 | 0.79 | 0 |
| mos_ss_1.08V_125C | slow | 1.413 MHz | 0.351 uA | 381 | 3.02e-07 | 2.65e-07 | 1.14 | 0 |
| mos_ff_1.32V_m40C | fast | 4401 MHz | 54.2 uA | 1982 | 1.56e-08 | 1.56e-08 | 1.00 | 0 |
| mos_ff_1.32V_m40C | slow | 3.903 MHz | 2.15 uA | 382 | 1.64e-07 | 9.53e-08 | 1.72 | 2.31e-05 |

## Solver floor (noise scale 0)

The same decks with every source at scale 0 (same key, same max step, same periods): the jitter the integration alone makes, read by the same fit.  Held below 0.1 of the noisy kappa^2 (tests/test_rival_a.py runs it at ss).

| corner | ring | kappa noisy | kappa floor (scale 0) | floor^2 / noisy^2 | limit |
|---|---|---|---|---|---|
| mos_tt_1.20V_27C | fast | 2.115e-08 | 8.69e-11 | 1.7e-05 | < 0.1 PASS |
| mos_tt_1.20V_27C | slow | 2.109e-07 | 3.94e-10 | 3.5e-06 | < 0.1 PASS |
| mos_ss_1.08V_125C | fast | 3.21e-08 | 9.09e-11 | 8e-06 | < 0.1 PASS |
| mos_ss_1.08V_125C | slow | 3.015e-07 | 4.86e-10 | 2.6e-06 | < 0.1 PASS |
| mos_ff_1.32V_m40C | fast | 1.563e-08 | 1.39e-10 | 7.9e-05 | < 0.1 PASS |
| mos_ff_1.32V_m40C | slow | 1.639e-07 | 4.89e-10 | 8.9e-06 | < 0.1 PASS |

sigma(dT) points (s), per corner and ring:

- mos_tt_1.20V_27C fast: 3.44e-10:4.32e-13, 6.87e-10:6.26e-13, 1.03e-09:7.71e-13, 1.72e-09:9.83e-13, 2.75e-09:1.23e-12, 4.12e-09:1.47e-12, 6.53e-09:1.86e-12, 9.96e-09:2.29e-12, 1.55e-08:2.86e-12, 2.37e-08:3.5e-12, 3.61e-08:4.21e-12, 5.53e-08:4.56e-12, 8.49e-08:4.67e-12
- mos_tt_1.20V_27C slow: 4.04e-07:1.42e-10, 8.07e-07:1.93e-10, 1.21e-06:2.34e-10, 1.61e-06:2.67e-10, 2.02e-06:2.96e-10, 2.83e-06:3.54e-10, 4.04e-06:4.23e-10, 5.65e-06:4.89e-10, 7.67e-06:5.76e-10, 1.01e-05:6.72e-10, 1.37e-05:7.79e-10, 1.9e-05:9.1e-10
- mos_ss_1.08V_125C fast: 5.52e-10:8.1e-13, 1.1e-09:1.14e-12, 1.66e-09:1.38e-12, 2.76e-09:1.76e-12, 4.42e-09:2.21e-12, 6.63e-09:2.69e-12, 1.05e-08:3.24e-12, 1.6e-08:3.79e-12, 2.49e-08:4.73e-12, 3.81e-08:5.87e-12, 5.8e-08:7.35e-12, 8.89e-08:9.69e-12, 1.36e-07:1.26e-11
- mos_ss_1.08V_125C slow: 7.08e-07:3.27e-10, 1.42e-06:4.73e-10, 2.12e-06:5.61e-10, 2.83e-06:6.04e-10, 3.54e-06:6.28e-10, 4.96e-06:6.96e-10, 7.08e-06:8.35e-10, 9.91e-06:9.52e-10, 1.35e-05:1.06e-09, 1.77e-05:1.12e-09, 2.41e-05:1.3e-09, 3.33e-05:1.53e-09
- mos_ff_1.32V_m40C fast: 2.27e-10:2.47e-13, 4.54e-10:3.51e-13, 6.82e-10:4.3e-13, 1.14e-09:5.53e-13, 1.82e-09:7.07e-13, 2.73e-09:8.66e-13, 4.32e-09:1.07e-12, 6.59e-09:1.28e-12, 1.02e-08:1.55e-12, 1.57e-08:1.87e-12, 2.39e-08:2.22e-12, 3.66e-08:2.74e-12, 5.61e-08:3.63e-12
- mos_ff_1.32V_m40C slow: 2.56e-07:7.98e-11, 5.12e-07:1.15e-10, 7.69e-07:1.42e-10, 1.02e-06:1.65e-10, 1.28e-06:1.87e-10, 1.79e-06:2.32e-10, 2.56e-06:2.84e-10, 3.59e-06:3.37e-10, 4.87e-06:3.88e-10, 6.41e-06:4.48e-10, 8.71e-06:5.32e-10, 1.2e-05:6.03e-10
