# Rival A after layout: noisy benches of the extracted core, model min-entropy

Command: `make rival_a-post-entropy` (`python -m shiver.rival_a --post`, then `python -m shiver.bitgen` on reports/rival_a_postlayout.csv -> reports/rival_a_postlayout_bits.md). The core is drawn by blocks/rival_a/layout.py, extracted with kpex 2.5D and wrapped by `post_netlist` (ring nodes by name). The pre-layout flow of `make rival_a-jitter` is run on it unchanged except for the netlist: each ring *inside the extracted core* (benches/rival_a_post_ring.tpl) gets one nmos and one pmos trnoise drain-current source per stage, sized from `.noise` on that ring's inverter (shiver.noise), max step T/60 (fast) and T/1800 (slow ring, rival_a.NOISY_STEPS); kappa/zeta from the two-sample std of VDD/2 crossings (shiver.jitter.fit_kappa_zeta). For the slow-ring run the fast ring is held by a bench source on f0; for the fast-ring run the slow ring is held at s0 = 0 (clk low, master TG transparent: the sampling state), so the sampler's clock does not modulate the fast period deterministically. The sampler's decision points come from the extracted core with the fast ring broken at f0 (benches/rival_a_post_latch.tpl), timed at f2's crossing. H_min = shiver.jitter.hmin_A(sigma_w, T_fast, d_eff), worst case over the phase, white jitter only (zeta not counted).

## Jitter and entropy (post-layout; pre-layout from reports/rival_a_jitter.csv in brackets)

| corner | T_fast | f_slow | kappa fast | kappa slow | zeta fast / slow | sigma_w | sigma_w/T_fast | duty f2 | skew rise-fall | d_eff | **H_min** |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt_1.20V_27C | 923 (343) ps | 1.884 (2.477) MHz | 2.41e-08 (2.04e-08) | 2.23e-07 (2.12e-07) | 3.41e-05 / 2.73e-05 | 163 ps | 0.18 | 0.459 (0.457) | 41.4 ps | 0.5035 (0.5012) | **0.2432** (0.9145) |
| mos_ss_1.08V_125C | 1542 (552) ps | 1.053 (1.412) MHz | 3.41e-08 (2.93e-08) | 3.68e-07 (3.3e-07) | 0 / 0 | 360 ps | 0.23 | 0.468 (0.465) | 66.1 ps | 0.5107 (0.5103) | **0.4592** (0.9588) |
| mos_ff_1.32V_m40C | 585 (227) ps | 3.034 (3.903) MHz | 1.72e-08 (1.63e-08) | 1.18e-07 (1.51e-07) | 3.38e-05 / 0 | 68 ps | 0.12 | 0.453 (0.451) | 10.0 ps | 0.4701 (0.4812) | **0.0342** (0.7749) |

## Measured against model kappa, per ring and corner

kappa model: shiver.jitter.stage_delay_variance with the kit-extracted parameters of the ring's inverter (shiver.devparams, 3-stage ring; build/rival_a/devparams_<ring>.csv written by `make rival_a-jitter`, the same figure as reports/rival_a_jitter.md). It knows neither the ring's buffer load nor the layout's wiring. Pre-layout kappa: reports/rival_a_jitter.csv (ring alone with its buffer load); post-layout: the table above (ring inside the extracted core).

| corner | ring | kappa model | kappa pre | pre/model | kappa post | post/model | post/pre |
|---|---|---|---|---|---|---|---|
| mos_tt_1.20V_27C | fast | 2.44e-08 | 2.04e-08 | 0.83 | 2.41e-08 | 0.99 | 1.18 |
| mos_tt_1.20V_27C | slow | 1.52e-07 | 2.12e-07 | 1.40 | 2.23e-07 | 1.47 | 1.05 |
| mos_ss_1.08V_125C | fast | 4.06e-08 | 2.93e-08 | 0.72 | 3.41e-08 | 0.84 | 1.16 |
| mos_ss_1.08V_125C | slow | 2.65e-07 | 3.3e-07 | 1.24 | 3.68e-07 | 1.39 | 1.12 |
| mos_ff_1.32V_m40C | fast | 1.56e-08 | 1.63e-08 | 1.04 | 1.72e-08 | 1.10 | 1.06 |
| mos_ff_1.32V_m40C | slow | 9.53e-08 | 1.51e-07 | 1.59 | 1.18e-07 | 1.24 | 0.78 |

sigma(dT) points (s) of the noisy post-layout ring runs:

- mos_tt_1.20V_27C fast (480 edges): 9.23e-10:6.8e-13, 1.85e-09:9.93e-13, 2.77e-09:1.23e-12, 3.69e-09:1.43e-12, 5.54e-09:1.79e-12, 8.31e-09:2.29e-12, 1.11e-08:2.73e-12, 1.57e-08:3.37e-12, 2.12e-08:3.99e-12, 2.86e-08:4.57e-12, 3.97e-08:5.06e-12, 5.54e-08:5.48e-12
- mos_tt_1.20V_27C slow (130 edges): 5.31e-07:1.67e-10, 1.06e-06:2.33e-10, 1.59e-06:2.88e-10, 2.12e-06:3.27e-10, 2.65e-06:3.69e-10, 3.18e-06:4.06e-10, 4.25e-06:4.66e-10, 5.31e-06:5.24e-10, 6.37e-06:5.83e-10, 8.49e-06:7.16e-10
- mos_ss_1.08V_125C fast (481 edges): 1.54e-09:1.39e-12, 3.08e-09:1.88e-12, 4.63e-09:2.31e-12, 6.17e-09:2.69e-12, 9.25e-09:3.28e-12, 1.39e-08:4e-12, 1.85e-08:4.71e-12, 2.62e-08:5.74e-12, 3.55e-08:6.46e-12, 4.78e-08:7.37e-12, 6.63e-08:8.44e-12, 9.25e-08:1.04e-11
- mos_ss_1.08V_125C slow (129 edges): 9.5e-07:3.9e-10, 1.9e-06:5.72e-10, 2.85e-06:7.19e-10, 3.8e-06:8.2e-10, 4.75e-06:9.03e-10, 5.7e-06:9.71e-10, 7.6e-06:1.05e-09, 9.5e-06:1.09e-09, 1.14e-05:1.12e-09, 1.52e-05:1.18e-09
- mos_ff_1.32V_m40C fast (481 edges): 5.85e-10:4.04e-13, 1.17e-09:5.82e-13, 1.76e-09:7.17e-13, 2.34e-09:8.36e-13, 3.51e-09:1.05e-12, 5.27e-09:1.27e-12, 7.02e-09:1.43e-12, 9.95e-09:1.76e-12, 1.35e-08:2.13e-12, 1.81e-08:2.47e-12, 2.52e-08:2.82e-12, 3.51e-08:3.36e-12
- mos_ff_1.32V_m40C slow (132 edges): 3.3e-07:8.77e-11, 6.59e-07:1.12e-10, 9.89e-07:1.27e-10, 1.32e-06:1.36e-10, 1.65e-06:1.53e-10, 1.98e-06:1.68e-10, 2.64e-06:1.89e-10, 3.3e-06:2.06e-10, 3.96e-06:2.18e-10, 5.27e-06:2.42e-10

## Whole extracted core, noiseless (benches/rival_a_core.tpl)

| corner | f_fast | duty f2 | f_slow = bit rate | I avg | start-up |
|---|---|---|---|---|---|
| mos_tt_1.20V_27C | 1.077 GHz | 0.458 | 1.885 MHz | 43.32 uA | 530 ns |
| mos_ss_1.08V_125C | 0.646 GHz | 0.468 | 1.053 MHz | 23.08 uA | 949 ns |
| mos_ff_1.32V_m40C | 1.694 GHz | 0.453 | 3.033 MHz | 76.82 uA | 332 ns |

```
min_entropy   mos_tt_1.20V_27C post-layout limit >= 0.9 bit/bit   brief 'at least 0.9 at the slowest corner'  measured 0.2432 bit/bit margin -0.6568 bit/bit FAIL
min_entropy   mos_ss_1.08V_125C post-layout limit >= 0.9 bit/bit   brief 'at least 0.9 at the slowest corner'  measured 0.4592 bit/bit margin -0.4408 bit/bit FAIL
min_entropy   mos_ff_1.32V_m40C post-layout limit >= 0.9 bit/bit   brief 'at least 0.9 at the slowest corner'  measured 0.03421 bit/bit margin -0.8658 bit/bit FAIL
core_current  mos_tt_1.20V_27C post-layout limit <= 80 uA         brief 'at most 80 uA'  measured 43.32 uA       margin 36.68 uA       PASS
bit_rate      mos_tt_1.20V_27C post-layout limit >= 1 Mbit/s      brief 'at least 1 Mbit/s'  measured 1.885 Mbit/s   margin 884.8 kbit/s   PASS
core_current  mos_ss_1.08V_125C post-layout limit <= 80 uA         brief 'at most 80 uA'  measured 23.08 uA       margin 56.92 uA       PASS
bit_rate      mos_ss_1.08V_125C post-layout limit >= 1 Mbit/s      brief 'at least 1 Mbit/s'  measured 1.053 Mbit/s   margin 53.12 kbit/s   PASS
core_current  mos_ff_1.32V_m40C post-layout limit <= 80 uA         brief 'at most 80 uA'  measured 76.82 uA       margin 3.183 uA       PASS
bit_rate      mos_ff_1.32V_m40C post-layout limit >= 1 Mbit/s      brief 'at least 1 Mbit/s'  measured 3.033 Mbit/s   margin 2.033 Mbit/s   PASS
```
