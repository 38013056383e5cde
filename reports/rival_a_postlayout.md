# Rival A after layout: noisy benches of the extracted core, model min-entropy

Command: `make rival_a-post-entropy` (`python -m shiver.rival_a --post`, then `python -m shiver.bitgen` on reports/rival_a_postlayout.csv -> reports/rival_a_postlayout_bits.md). The core is drawn by blocks/rival_a/layout.py, extracted with kpex 2.5D and wrapped by `post_netlist` (ring nodes by name). The pre-layout flow of `make rival_a-jitter` is run on it unchanged except for the netlist: each ring *inside the extracted core* (benches/rival_a_post_ring.tpl) gets one nmos and one pmos trnoise drain-current source per stage, sized from `.noise` on that ring's inverter (shiver.noise); kappa/zeta from the two-sample std of VDD/2 crossings (shiver.jitter.fit_kappa_zeta). For the slow-ring run the fast ring is held by a bench source on f0; for the fast-ring run the slow ring is held at s0 = 0 (clk low, master TG transparent: the sampling state), so the sampler's clock does not modulate the fast period deterministically. The sampler's decision points come from the extracted core with the fast ring broken at f0 (benches/rival_a_post_latch.tpl), timed at f2's crossing. H_min = shiver.jitter.hmin_A(sigma_w, T_fast, d_eff), worst case over the phase, white jitter only (zeta not counted).

## Jitter and entropy (post-layout; pre-layout from reports/rival_a_jitter.csv in brackets)

| corner | T_fast | f_slow | kappa fast | kappa slow | zeta fast / slow | sigma_w | sigma_w/T_fast | duty f2 | skew rise-fall | d_eff | **H_min** |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt_1.20V_27C | 923 (347) ps | 1.886 (2.476) MHz | 2.12e-08 (2.29e-08) | 1.08e-06 (4.02e-07) | 0 / 0 | 786 ps | 0.85 | 0.458 (0.455) | 41.4 ps | 0.5032 (0.4874) | **0.9908** (0.9640) |
| mos_ss_1.08V_125C | 1542 (557) ps | 1.054 (1.412) MHz | 3.4e-08 (2.48e-08) | 2e-06 (8.79e-07) | 0 / 0 | 1948 ps | 1.26 | 0.468 (0.464) | 66.1 ps | 0.5109 (0.4969) | **0.9689** (0.9912) |
| mos_ff_1.32V_m40C | 585 (229) ps | 3.035 (3.902) MHz | 1.57e-08 (1.58e-08) | 5.64e-07 (1.84e-07) | 4.61e-05 / 0 | 324 ps | 0.55 | 0.453 (0.450) | 10.0 ps | 0.4698 (0.4692) | **0.9112** (0.8516) |

sigma(dT) points (s) of the noisy post-layout ring runs:

- mos_tt_1.20V_27C fast (480 edges): 9.23e-10:7.28e-13, 1.85e-09:1.01e-12, 2.77e-09:1.24e-12, 3.69e-09:1.43e-12, 5.54e-09:1.72e-12, 8.31e-09:2.14e-12, 1.11e-08:2.5e-12, 1.57e-08:3.05e-12, 2.12e-08:3.51e-12, 2.86e-08:3.88e-12, 3.97e-08:3.9e-12, 5.54e-08:3.77e-12
- mos_tt_1.20V_27C slow (130 edges): 5.3e-07:1.65e-09, 1.06e-06:1.86e-09, 1.59e-06:1.79e-09, 2.12e-06:1.96e-09, 2.65e-06:2.29e-09, 3.18e-06:2.17e-09, 4.24e-06:2.28e-09, 5.3e-06:2.16e-09, 6.36e-06:2.3e-09, 8.48e-06:2.78e-09
- mos_ss_1.08V_125C fast (481 edges): 1.54e-09:1.38e-12, 3.08e-09:2.05e-12, 4.63e-09:2.54e-12, 6.17e-09:2.95e-12, 9.25e-09:3.52e-12, 1.39e-08:4.21e-12, 1.85e-08:4.66e-12, 2.62e-08:5.59e-12, 3.55e-08:6.61e-12, 4.78e-08:7.33e-12, 6.63e-08:7.97e-12, 9.25e-08:8.77e-12
- mos_ss_1.08V_125C slow (129 edges): 9.48e-07:2.07e-09, 1.9e-06:3.01e-09, 2.85e-06:3.68e-09, 3.79e-06:4.27e-09, 4.74e-06:4.8e-09, 5.69e-06:5.32e-09, 7.59e-06:6.12e-09, 9.48e-06:6.48e-09, 1.14e-05:6.59e-09, 1.52e-05:6.12e-09
- mos_ff_1.32V_m40C fast (481 edges): 5.85e-10:3.84e-13, 1.17e-09:5.52e-13, 1.76e-09:6.72e-13, 2.34e-09:7.77e-13, 3.51e-09:9.61e-13, 5.27e-09:1.18e-12, 7.02e-09:1.35e-12, 9.95e-09:1.56e-12, 1.35e-08:1.84e-12, 1.81e-08:2.17e-12, 2.52e-08:2.76e-12, 3.51e-08:3.6e-12
- mos_ff_1.32V_m40C slow (131 edges): 3.29e-07:9.01e-10, 6.59e-07:8.42e-10, 9.88e-07:9.25e-10, 1.32e-06:1.04e-09, 1.65e-06:1.18e-09, 1.98e-06:1.12e-09, 2.64e-06:1.12e-09, 3.29e-06:8.41e-10, 3.95e-06:1.01e-09, 5.27e-06:1.11e-09

## Whole extracted core, noiseless (benches/rival_a_core.tpl)

| corner | f_fast | duty f2 | f_slow = bit rate | I avg | start-up |
|---|---|---|---|---|---|
| mos_tt_1.20V_27C | 1.077 GHz | 0.458 | 1.885 MHz | 43.32 uA | 530 ns |
| mos_ss_1.08V_125C | 0.646 GHz | 0.468 | 1.053 MHz | 23.08 uA | 949 ns |
| mos_ff_1.32V_m40C | 1.694 GHz | 0.453 | 3.033 MHz | 76.82 uA | 332 ns |

```
min_entropy   mos_tt_1.20V_27C post-layout limit >= 0.9 bit/bit   brief 'at least 0.9 at the slowest corner'  measured 0.9908 bit/bit margin 0.09077 bit/bit PASS
min_entropy   mos_ss_1.08V_125C post-layout limit >= 0.9 bit/bit   brief 'at least 0.9 at the slowest corner'  measured 0.9689 bit/bit margin 0.06891 bit/bit PASS
min_entropy   mos_ff_1.32V_m40C post-layout limit >= 0.9 bit/bit   brief 'at least 0.9 at the slowest corner'  measured 0.9112 bit/bit margin 0.01118 bit/bit PASS
core_current  mos_tt_1.20V_27C post-layout limit <= 80 uA         brief 'at most 80 uA'  measured 43.32 uA       margin 36.68 uA       PASS
bit_rate      mos_tt_1.20V_27C post-layout limit >= 1 Mbit/s      brief 'at least 1 Mbit/s'  measured 1.885 Mbit/s   margin 884.8 kbit/s   PASS
core_current  mos_ss_1.08V_125C post-layout limit <= 80 uA         brief 'at most 80 uA'  measured 23.08 uA       margin 56.92 uA       PASS
bit_rate      mos_ss_1.08V_125C post-layout limit >= 1 Mbit/s      brief 'at least 1 Mbit/s'  measured 1.053 Mbit/s   margin 53.12 kbit/s   PASS
core_current  mos_ff_1.32V_m40C post-layout limit <= 80 uA         brief 'at most 80 uA'  measured 76.82 uA       margin 3.183 uA       PASS
bit_rate      mos_ff_1.32V_m40C post-layout limit >= 1 Mbit/s      brief 'at least 1 Mbit/s'  measured 3.033 Mbit/s   margin 2.033 Mbit/s   PASS
```
