# Rival A: ring jitter from noisy transients

Command: `make rival_a-jitter` (`python -m shiver.rival_a --jitter`). Each ring of the core alone with its buffer load (benches/rival_a_ring.tpl), one nmos and one pmos trnoise drain-current source per stage sized from `.noise` on that ring's inverter at its trip point (shiver.noise), NT = t_stage/5. sigma(dT) = std of t[k+m] - t[k] over rising crossings at VDD/2; kappa, zeta from sigma^2 = kappa^2 dT + zeta^2 dT^2 (shiver.jitter.fit_kappa_zeta). Model kappa: shiver.jitter.stage_delay_variance with the kit-extracted parameters of the same inverter (shiver.devparams, 3-stage ring).

| corner | ring | f | I (ring+buffer) | edges | kappa meas | kappa model | meas/model | zeta meas |
|---|---|---|---|---|---|---|---|---|
| mos_tt_1.20V_27C | fast | 2912 MHz | 30.9 uA | 1981 | 2.22e-08 | 2.44e-08 | 0.91 | 0 |
| mos_tt_1.20V_27C | slow | 2.476 MHz | 0.83 uA | 381 | 2.49e-07 | 1.52e-07 | 1.64 | 0 |
| mos_ss_1.08V_125C | fast | 1812 MHz | 16.8 uA | 1983 | 3.48e-08 | 4.06e-08 | 0.86 | 3.34e-05 |
| mos_ss_1.08V_125C | slow | 1.412 MHz | 0.351 uA | 381 | 4.06e-07 | 2.65e-07 | 1.53 | 6.48e-05 |
| mos_ff_1.32V_m40C | fast | 4404 MHz | 54.2 uA | 1983 | 1.63e-08 | 1.56e-08 | 1.05 | 0 |
| mos_ff_1.32V_m40C | slow | 3.902 MHz | 2.15 uA | 381 | 1.5e-07 | 9.53e-08 | 1.58 | 2.05e-05 |

sigma(dT) points (s), per corner and ring:

- mos_tt_1.20V_27C fast: 3.43e-10:4.29e-13, 6.87e-10:6.16e-13, 1.03e-09:7.65e-13, 1.72e-09:9.8e-13, 2.75e-09:1.24e-12, 4.12e-09:1.51e-12, 6.52e-09:1.89e-12, 9.96e-09:2.29e-12, 1.55e-08:2.84e-12, 2.37e-08:3.39e-12, 3.61e-08:4.02e-12, 5.53e-08:4.9e-12, 8.48e-08:5.5e-12
- mos_tt_1.20V_27C slow: 4.04e-07:1.44e-10, 8.08e-07:2.18e-10, 1.21e-06:2.79e-10, 1.62e-06:3.38e-10, 2.02e-06:3.93e-10, 2.83e-06:4.8e-10, 4.04e-06:5.83e-10, 5.65e-06:6.67e-10, 7.67e-06:7.45e-10, 1.01e-05:7.89e-10, 1.37e-05:8.78e-10, 1.9e-05:9.18e-10
- mos_ss_1.08V_125C fast: 5.52e-10:8.02e-13, 1.1e-09:1.14e-12, 1.66e-09:1.41e-12, 2.76e-09:1.82e-12, 4.42e-09:2.33e-12, 6.62e-09:2.87e-12, 1.05e-08:3.6e-12, 1.6e-08:4.43e-12, 2.48e-08:5.56e-12, 3.81e-08:7.06e-12, 5.8e-08:8.82e-12, 8.89e-08:1.06e-11, 1.36e-07:1.35e-11
- mos_ss_1.08V_125C slow: 7.08e-07:3.32e-10, 1.42e-06:4.84e-10, 2.12e-06:6.03e-10, 2.83e-06:7.14e-10, 3.54e-06:8.09e-10, 4.96e-06:9.85e-10, 7.08e-06:1.18e-09, 9.91e-06:1.46e-09, 1.35e-05:1.75e-09, 1.77e-05:2.06e-09, 2.41e-05:2.55e-09, 3.33e-05:3.1e-09
- mos_ff_1.32V_m40C fast: 2.27e-10:2.49e-13, 4.54e-10:3.61e-13, 6.81e-10:4.43e-13, 1.14e-09:5.81e-13, 1.82e-09:7.29e-13, 2.72e-09:8.83e-13, 4.31e-09:1.14e-12, 6.58e-09:1.42e-12, 1.02e-08:1.75e-12, 1.57e-08:2.1e-12, 2.38e-08:2.37e-12, 3.66e-08:2.9e-12, 5.61e-08:3.39e-12
- mos_ff_1.32V_m40C slow: 2.56e-07:7.96e-11, 5.13e-07:1.11e-10, 7.69e-07:1.34e-10, 1.03e-06:1.53e-10, 1.28e-06:1.71e-10, 1.79e-06:2.03e-10, 2.56e-06:2.41e-10, 3.59e-06:2.84e-10, 4.87e-06:3.4e-10, 6.41e-06:3.92e-10, 8.71e-06:4.88e-10, 1.2e-05:5.93e-10
