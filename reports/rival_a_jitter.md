# Rival A: ring jitter from noisy transients

Command: `make rival_a-jitter` (`python -m shiver.rival_a --jitter`). Each ring of the core alone with its buffer load (benches/rival_a_ring.tpl), one nmos and one pmos trnoise drain-current source per stage sized from `.noise` on that ring's inverter at its trip point (shiver.noise), NT = t_stage/5. sigma(dT) = std of t[k+m] - t[k] over rising crossings at VDD/2; kappa, zeta from sigma^2 = kappa^2 dT + zeta^2 dT^2 (shiver.jitter.fit_kappa_zeta). Model kappa: shiver.jitter.stage_delay_variance with the kit-extracted parameters of the same inverter (shiver.devparams, 3-stage ring).

| corner | ring | f | I (ring+buffer) | edges | kappa meas | kappa model | meas/model | zeta meas |
|---|---|---|---|---|---|---|---|---|
| mos_tt_1.20V_27C | fast | 2885 MHz | 31 uA | 1981 | 2.29e-08 | 2.44e-08 | 0.94 | 0 |
| mos_tt_1.20V_27C | slow | 2.476 MHz | 0.83 uA | 381 | 4.02e-07 | 1.52e-07 | 2.64 | 0 |
| mos_ss_1.08V_125C | fast | 1795 MHz | 16.9 uA | 1983 | 2.48e-08 | 4.06e-08 | 0.61 | 0 |
| mos_ss_1.08V_125C | slow | 1.412 MHz | 0.351 uA | 381 | 8.79e-07 | 2.65e-07 | 3.31 | 5.46e-05 |
| mos_ff_1.32V_m40C | fast | 4363 MHz | 54.5 uA | 1983 | 1.58e-08 | 1.56e-08 | 1.02 | 1.5e-05 |
| mos_ff_1.32V_m40C | slow | 3.902 MHz | 2.15 uA | 382 | 1.84e-07 | 9.53e-08 | 1.93 | 0 |

sigma(dT) points (s), per corner and ring:

- mos_tt_1.20V_27C fast: 3.47e-10:4.41e-13, 6.93e-10:6.2e-13, 1.04e-09:7.57e-13, 1.73e-09:9.73e-13, 2.77e-09:1.23e-12, 4.16e-09:1.5e-12, 6.59e-09:1.84e-12, 1.01e-08:2.24e-12, 1.56e-08:2.77e-12, 2.39e-08:3.39e-12, 3.64e-08:4.36e-12, 5.58e-08:5.5e-12, 8.56e-08:6.57e-12
- mos_tt_1.20V_27C slow: 4.04e-07:2.82e-10, 8.08e-07:4e-10, 1.21e-06:4.86e-10, 1.62e-06:5.59e-10, 2.02e-06:6.29e-10, 2.83e-06:7.48e-10, 4.04e-06:9.01e-10, 5.65e-06:1.04e-09, 7.67e-06:1.15e-09, 1.01e-05:1.26e-09, 1.37e-05:1.39e-09, 1.9e-05:1.37e-09
- mos_ss_1.08V_125C fast: 5.57e-10:8.31e-13, 1.11e-09:1.17e-12, 1.67e-09:1.44e-12, 2.79e-09:1.85e-12, 4.46e-09:2.3e-12, 6.69e-09:2.76e-12, 1.06e-08:3.3e-12, 1.62e-08:4.03e-12, 2.51e-08:4.76e-12, 3.84e-08:5.49e-12, 5.85e-08:6.16e-12, 8.97e-08:6.44e-12, 1.38e-07:6.51e-12
- mos_ss_1.08V_125C slow: 7.08e-07:7.17e-10, 1.42e-06:1.03e-09, 2.12e-06:1.25e-09, 2.83e-06:1.45e-09, 3.54e-06:1.66e-09, 4.96e-06:2.01e-09, 7.08e-06:2.41e-09, 9.91e-06:2.91e-09, 1.35e-05:3.53e-09, 1.77e-05:4.06e-09, 2.41e-05:4.58e-09, 3.33e-05:5.07e-09
- mos_ff_1.32V_m40C fast: 2.29e-10:2.53e-13, 4.58e-10:3.51e-13, 6.88e-10:4.26e-13, 1.15e-09:5.34e-13, 1.83e-09:6.51e-13, 2.75e-09:7.93e-13, 4.35e-09:1.02e-12, 6.65e-09:1.28e-12, 1.03e-08:1.65e-12, 1.58e-08:2.06e-12, 2.41e-08:2.45e-12, 3.69e-08:3.01e-12, 5.66e-08:3.92e-12
- mos_ff_1.32V_m40C slow: 2.56e-07:1.21e-10, 5.13e-07:1.6e-10, 7.69e-07:1.92e-10, 1.03e-06:2.27e-10, 1.28e-06:2.54e-10, 1.79e-06:2.94e-10, 2.56e-06:3.34e-10, 3.59e-06:3.64e-10, 4.87e-06:4.15e-10, 6.41e-06:4.52e-10, 8.71e-06:4.93e-10, 1.2e-05:4.87e-10
