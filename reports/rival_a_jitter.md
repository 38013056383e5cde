# Rival A: ring jitter from noisy transients

Command: `make rival_a-jitter` (`python -m shiver.rival_a --jitter`). Each ring of the core alone with its buffer load (benches/rival_a_ring.tpl), one nmos and one pmos trnoise drain-current source per stage sized from `.noise` on that ring's inverter at its trip point (shiver.noise), NT = t_stage/5; max step T/60 (fast ring) and T/1800 (slow ring: at T/60 its integration error made a flat sigma(dT) floor, rival_a.NOISY_STEPS). sigma(dT) = std of t[k+m] - t[k] over rising crossings at VDD/2; kappa, zeta from sigma^2 = kappa^2 dT + zeta^2 dT^2 (shiver.jitter.fit_kappa_zeta). Model kappa: shiver.jitter.stage_delay_variance with the kit-extracted parameters of the same inverter (shiver.devparams, 3-stage ring).

| corner | ring | f | I (ring+buffer) | edges | kappa meas | kappa model | meas/model | zeta meas |
|---|---|---|---|---|---|---|---|---|
| mos_tt_1.20V_27C | fast | 2913 MHz | 30.9 uA | 1981 | 2.04e-08 | 2.44e-08 | 0.83 | 0 |
| mos_tt_1.20V_27C | slow | 2.477 MHz | 0.829 uA | 381 | 2.12e-07 | 1.52e-07 | 1.40 | 0 |
| mos_ss_1.08V_125C | fast | 1812 MHz | 16.8 uA | 1983 | 2.93e-08 | 4.06e-08 | 0.72 | 0 |
| mos_ss_1.08V_125C | slow | 1.413 MHz | 0.351 uA | 381 | 3.3e-07 | 2.65e-07 | 1.24 | 0 |
| mos_ff_1.32V_m40C | fast | 4404 MHz | 54.2 uA | 1983 | 1.63e-08 | 1.56e-08 | 1.05 | 0 |
| mos_ff_1.32V_m40C | slow | 3.903 MHz | 2.15 uA | 382 | 1.51e-07 | 9.53e-08 | 1.59 | 3.55e-05 |

sigma(dT) points (s), per corner and ring:

- mos_tt_1.20V_27C fast: 3.43e-10:4.29e-13, 6.87e-10:6.05e-13, 1.03e-09:7.45e-13, 1.72e-09:9.61e-13, 2.75e-09:1.2e-12, 4.12e-09:1.43e-12, 6.52e-09:1.73e-12, 9.96e-09:2.04e-12, 1.54e-08:2.53e-12, 2.37e-08:2.99e-12, 3.6e-08:3.67e-12, 5.53e-08:4.42e-12, 8.48e-08:4.89e-12
- mos_tt_1.20V_27C slow: 4.04e-07:1.48e-10, 8.07e-07:2.02e-10, 1.21e-06:2.41e-10, 1.61e-06:2.78e-10, 2.02e-06:3.14e-10, 2.83e-06:3.69e-10, 4.04e-06:4.41e-10, 5.65e-06:5.04e-10, 7.67e-06:5.93e-10, 1.01e-05:6.72e-10, 1.37e-05:7.37e-10, 1.9e-05:8.12e-10
- mos_ss_1.08V_125C fast: 5.52e-10:8.32e-13, 1.1e-09:1.2e-12, 1.66e-09:1.47e-12, 2.76e-09:1.88e-12, 4.42e-09:2.4e-12, 6.62e-09:2.92e-12, 1.05e-08:3.63e-12, 1.6e-08:4.3e-12, 2.48e-08:5.08e-12, 3.81e-08:5.69e-12, 5.8e-08:6.38e-12, 8.89e-08:7.36e-12, 1.36e-07:8.5e-12
- mos_ss_1.08V_125C slow: 7.08e-07:3.5e-10, 1.42e-06:4.8e-10, 2.12e-06:5.77e-10, 2.83e-06:6.63e-10, 3.54e-06:7.27e-10, 4.96e-06:8.51e-10, 7.08e-06:1e-09, 9.91e-06:1.1e-09, 1.35e-05:1.11e-09, 1.77e-05:1.16e-09, 2.41e-05:1.41e-09, 3.33e-05:1.73e-09
- mos_ff_1.32V_m40C fast: 2.27e-10:2.54e-13, 4.54e-10:3.57e-13, 6.81e-10:4.4e-13, 1.14e-09:5.66e-13, 1.82e-09:7.14e-13, 2.72e-09:8.58e-13, 4.31e-09:1.07e-12, 6.58e-09:1.32e-12, 1.02e-08:1.64e-12, 1.57e-08:2.06e-12, 2.38e-08:2.39e-12, 3.66e-08:2.94e-12, 5.61e-08:3.68e-12
- mos_ff_1.32V_m40C slow: 2.56e-07:7.59e-11, 5.12e-07:1.07e-10, 7.69e-07:1.35e-10, 1.02e-06:1.58e-10, 1.28e-06:1.79e-10, 1.79e-06:2.17e-10, 2.56e-06:2.63e-10, 3.59e-06:3.16e-10, 4.87e-06:3.83e-10, 6.41e-06:4.46e-10, 8.71e-06:5.37e-10, 1.2e-05:6.69e-10
