# Rival A: ring jitter from noisy transients

Command: `make rival_a-jitter` (`python -m shiver.rival_a --jitter`). Each ring of the core alone with its buffer load (benches/rival_a_ring.tpl), one nmos and one pmos trnoise drain-current source per stage sized from `.noise` on that ring's inverter at its trip point (shiver.noise), NT = t_stage/5. sigma(dT) = std of t[k+m] - t[k] over rising crossings at VDD/2; kappa, zeta from sigma^2 = kappa^2 dT + zeta^2 dT^2 (shiver.jitter.fit_kappa_zeta). Model kappa: shiver.jitter.stage_delay_variance with the kit-extracted parameters of the same inverter (shiver.devparams, 3-stage ring).

| corner | ring | f | I (ring+buffer) | edges | kappa meas | kappa model | meas/model | zeta meas |
|---|---|---|---|---|---|---|---|---|
| mos_tt_1.20V_27C | fast | 3130 MHz | 29.8 uA | 1981 | 2.31e-08 | 2.44e-08 | 0.94 | 0 |
| mos_tt_1.20V_27C | slow | 2.476 MHz | 0.83 uA | 381 | 3.53e-07 | 1.52e-07 | 2.32 | 0 |
| mos_ss_1.08V_125C | fast | 1945 MHz | 16.2 uA | 1983 | 3.4e-08 | 4.06e-08 | 0.84 | 6.83e-05 |
| mos_ss_1.08V_125C | slow | 1.412 MHz | 0.351 uA | 381 | 8.05e-07 | 2.65e-07 | 3.04 | 0.000129 |
| mos_ff_1.32V_m40C | fast | 4732 MHz | 52.1 uA | 1984 | 1.62e-08 | 1.56e-08 | 1.04 | 4.13e-05 |
| mos_ff_1.32V_m40C | slow | 3.902 MHz | 2.15 uA | 382 | 2.83e-07 | 9.53e-08 | 2.97 | 3.67e-05 |

sigma(dT) points (s), per corner and ring:

- mos_tt_1.20V_27C fast: 3.19e-10:3.96e-13, 6.39e-10:5.56e-13, 9.58e-10:6.85e-13, 1.6e-09:9.03e-13, 2.56e-09:1.17e-12, 3.83e-09:1.48e-12, 6.07e-09:1.9e-12, 9.26e-09:2.37e-12, 1.44e-08:2.99e-12, 2.2e-08:3.69e-12, 3.35e-08:4.57e-12, 5.14e-08:5.46e-12, 7.89e-08:5.71e-12
- mos_tt_1.20V_27C slow: 4.04e-07:2.61e-10, 8.08e-07:3.72e-10, 1.21e-06:4.5e-10, 1.62e-06:5.22e-10, 2.02e-06:5.85e-10, 2.83e-06:6.82e-10, 4.04e-06:7.9e-10, 5.65e-06:8.72e-10, 7.67e-06:9.47e-10, 1.01e-05:1.04e-09, 1.37e-05:1.14e-09, 1.9e-05:1.27e-09
- mos_ss_1.08V_125C fast: 5.14e-10:7.92e-13, 1.03e-09:1.12e-12, 1.54e-09:1.38e-12, 2.57e-09:1.74e-12, 4.11e-09:2.16e-12, 6.17e-09:2.69e-12, 9.77e-09:3.42e-12, 1.49e-08:4.23e-12, 2.31e-08:5.24e-12, 3.55e-08:6.56e-12, 5.4e-08:8.73e-12, 8.28e-08:1.14e-11, 1.27e-07:1.52e-11
- mos_ss_1.08V_125C slow: 7.08e-07:6.62e-10, 1.42e-06:9.56e-10, 2.12e-06:1.2e-09, 2.83e-06:1.41e-09, 3.54e-06:1.6e-09, 4.96e-06:1.93e-09, 7.08e-06:2.37e-09, 9.91e-06:2.92e-09, 1.35e-05:3.5e-09, 1.77e-05:4.14e-09, 2.41e-05:5.08e-09, 3.33e-05:6.08e-09
- mos_ff_1.32V_m40C fast: 2.11e-10:2.33e-13, 4.23e-10:3.27e-13, 6.34e-10:4.02e-13, 1.06e-09:5.3e-13, 1.69e-09:6.77e-13, 2.54e-09:8.49e-13, 4.02e-09:1.09e-12, 6.13e-09:1.32e-12, 9.51e-09:1.61e-12, 1.46e-08:1.99e-12, 2.24e-08:2.51e-12, 3.42e-08:3.3e-12, 5.24e-08:4.4e-12
- mos_ff_1.32V_m40C slow: 2.56e-07:1.48e-10, 5.13e-07:2e-10, 7.69e-07:2.44e-10, 1.03e-06:2.79e-10, 1.28e-06:3.12e-10, 1.79e-06:3.75e-10, 2.56e-06:4.66e-10, 3.59e-06:5.79e-10, 4.87e-06:7e-10, 6.41e-06:8.37e-10, 8.71e-06:9.59e-10, 1.2e-05:9.89e-10
