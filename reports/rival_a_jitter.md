# Rival A: ring jitter from noisy transients

Command: `make rival_a-jitter` (`python -m shiver.rival_a --jitter`). Each ring of the core alone with its buffer load (benches/rival_a_ring.tpl), one nmos and one pmos trnoise drain-current source per stage sized from `.noise` on that ring's inverter at its trip point (shiver.noise), NT = t_stage/5. sigma(dT) = std of t[k+m] - t[k] over rising crossings at VDD/2; kappa, zeta from sigma^2 = kappa^2 dT + zeta^2 dT^2 (shiver.jitter.fit_kappa_zeta). Model kappa: shiver.jitter.stage_delay_variance with the kit-extracted parameters of the same inverter (shiver.devparams, 3-stage ring).

| corner | ring | f | I (ring+buffer) | edges | kappa meas | kappa model | meas/model | zeta meas |
|---|---|---|---|---|---|---|---|---|
| mos_tt_1.20V_27C | fast | 2913 MHz | 30.9 uA | 1981 | 2.42e-08 | 2.44e-08 | 0.99 | 3.04e-05 |
| mos_tt_1.20V_27C | slow | 2.476 MHz | 0.83 uA | 381 | 4.29e-07 | 1.52e-07 | 2.82 | 5e-05 |
| mos_ss_1.08V_125C | fast | 1812 MHz | 16.8 uA | 1983 | 2.91e-08 | 4.06e-08 | 0.72 | 0 |
| mos_ss_1.08V_125C | slow | 1.412 MHz | 0.351 uA | 381 | 7.81e-07 | 2.65e-07 | 2.94 | 3.09e-05 |
| mos_ff_1.32V_m40C | fast | 4404 MHz | 54.2 uA | 1983 | 1.49e-08 | 1.56e-08 | 0.96 | 0 |
| mos_ff_1.32V_m40C | slow | 3.902 MHz | 2.15 uA | 381 | 2.22e-07 | 9.53e-08 | 2.33 | 0 |

sigma(dT) points (s), per corner and ring:

- mos_tt_1.20V_27C fast: 3.43e-10:4.26e-13, 6.87e-10:6.1e-13, 1.03e-09:7.53e-13, 1.72e-09:9.85e-13, 2.75e-09:1.26e-12, 4.12e-09:1.59e-12, 6.52e-09:2.03e-12, 9.96e-09:2.51e-12, 1.54e-08:3.1e-12, 2.37e-08:4.03e-12, 3.6e-08:5.02e-12, 5.53e-08:6.15e-12, 8.48e-08:7.05e-12
- mos_tt_1.20V_27C slow: 4.04e-07:2.8e-10, 8.08e-07:4.02e-10, 1.21e-06:4.94e-10, 1.62e-06:5.68e-10, 2.02e-06:6.24e-10, 2.83e-06:7.18e-10, 4.04e-06:8.41e-10, 5.65e-06:1.02e-09, 7.67e-06:1.2e-09, 1.01e-05:1.44e-09, 1.37e-05:1.76e-09, 1.9e-05:2.19e-09
- mos_ss_1.08V_125C fast: 5.52e-10:7.86e-13, 1.1e-09:1.08e-12, 1.66e-09:1.3e-12, 2.76e-09:1.64e-12, 4.42e-09:2.06e-12, 6.62e-09:2.51e-12, 1.05e-08:3.13e-12, 1.6e-08:3.85e-12, 2.48e-08:4.73e-12, 3.81e-08:5.84e-12, 5.8e-08:6.68e-12, 8.89e-08:7.35e-12, 1.36e-07:9.4e-12
- mos_ss_1.08V_125C slow: 7.08e-07:7.05e-10, 1.42e-06:9.67e-10, 2.12e-06:1.15e-09, 2.83e-06:1.31e-09, 3.54e-06:1.47e-09, 4.96e-06:1.75e-09, 7.08e-06:2.03e-09, 9.91e-06:2.37e-09, 1.35e-05:2.81e-09, 1.77e-05:3.18e-09, 2.41e-05:4.01e-09, 3.33e-05:4.87e-09
- mos_ff_1.32V_m40C fast: 2.27e-10:2.57e-13, 4.54e-10:3.66e-13, 6.81e-10:4.51e-13, 1.14e-09:5.86e-13, 1.82e-09:7.51e-13, 2.72e-09:9.12e-13, 4.31e-09:1.15e-12, 6.58e-09:1.41e-12, 1.02e-08:1.72e-12, 1.57e-08:1.99e-12, 2.38e-08:2.26e-12, 3.66e-08:2.35e-12, 5.61e-08:2.72e-12
- mos_ff_1.32V_m40C slow: 2.56e-07:1.4e-10, 5.13e-07:1.85e-10, 7.69e-07:2.25e-10, 1.03e-06:2.59e-10, 1.28e-06:2.79e-10, 1.79e-06:3.09e-10, 2.56e-06:3.43e-10, 3.59e-06:3.91e-10, 4.87e-06:4.49e-10, 6.41e-06:5.12e-10, 8.71e-06:6.04e-10, 1.2e-05:7.48e-10
