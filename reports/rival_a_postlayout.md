# Rival A after layout: noisy benches of the extracted core, model min-entropy

Command: `make rival_a-post-entropy` (`python -m shiver.rival_a --post`, then `python -m shiver.bitgen` on reports/rival_a_postlayout.csv -> reports/rival_a_postlayout_bits.md). The core is drawn by blocks/rival_a/layout.py, extracted with kpex 2.5D and wrapped by `post_netlist` (ring nodes by name). The pre-layout flow of `make rival_a-jitter` is run on it unchanged except for the netlist: each ring *inside the extracted core* (benches/rival_a_post_ring.tpl) gets one nmos and one pmos trnoise drain-current source per stage, sized from `.noise` on that ring's inverter (shiver.noise); kappa/zeta from the two-sample std of VDD/2 crossings (shiver.jitter.fit_kappa_zeta). For the slow-ring run the fast ring is held by a bench source on f0; for the fast-ring run the slow ring is held at s0 = 0 (clk low, master TG transparent: the sampling state), so the sampler's clock does not modulate the fast period deterministically. The sampler's decision points come from the extracted core with the fast ring broken at f0 (benches/rival_a_post_latch.tpl), timed at f2's crossing. H_min = shiver.jitter.hmin_A(sigma_w, T_fast, d_eff), worst case over the phase, white jitter only (zeta not counted).

## Jitter and entropy (post-layout; pre-layout from reports/rival_a_jitter.csv in brackets)

| corner | T_fast | f_slow | kappa fast | kappa slow | zeta fast / slow | sigma_w | sigma_w/T_fast | duty f2 | skew rise-fall | d_eff | **H_min** |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt_1.20V_27C | 926 (347) ps | 1.885 (2.476) MHz | 1.9e-08 (2.29e-08) | 1.09e-06 (4.02e-07) | 0 / 0 | 796 ps | 0.86 | 0.458 (0.455) | 33.6 ps | 0.4939 (0.4874) | **0.9826** (0.9640) |
| mos_ss_1.08V_125C | 1546 (557) ps | 1.054 (1.412) MHz | 3.33e-08 (2.48e-08) | 2.15e-06 (8.79e-07) | 0 / 0 | 2095 ps | 1.35 | 0.468 (0.464) | 52.0 ps | 0.5015 (0.4969) | **0.9958** (0.9912) |
| mos_ff_1.32V_m40C | 587 (229) ps | 3.036 (3.902) MHz | 1.77e-08 (1.58e-08) | 7.22e-07 (1.84e-07) | 3.71e-05 / 0 | 414 ps | 0.71 | 0.453 (0.450) | 4.8 ps | 0.4607 (0.4692) | **0.8907** (0.8516) |

sigma(dT) points (s) of the noisy post-layout ring runs:

- mos_tt_1.20V_27C fast (480 edges): 9.26e-10:6.85e-13, 1.85e-09:9.65e-13, 2.78e-09:1.18e-12, 3.7e-09:1.36e-12, 5.56e-09:1.66e-12, 8.34e-09:2.03e-12, 1.11e-08:2.3e-12, 1.57e-08:2.69e-12, 2.13e-08:3.1e-12, 2.87e-08:3.28e-12, 3.98e-08:3.17e-12, 5.56e-08:3.46e-12
- mos_tt_1.20V_27C slow (130 edges): 5.3e-07:1.59e-09, 1.06e-06:1.82e-09, 1.59e-06:1.74e-09, 2.12e-06:1.71e-09, 2.65e-06:2.02e-09, 3.18e-06:2.05e-09, 4.24e-06:2.18e-09, 5.3e-06:2.21e-09, 6.37e-06:2.47e-09, 8.49e-06:2.89e-09
- mos_ss_1.08V_125C fast (481 edges): 1.55e-09:1.39e-12, 3.09e-09:1.93e-12, 4.64e-09:2.37e-12, 6.19e-09:2.77e-12, 9.28e-09:3.43e-12, 1.39e-08:4.07e-12, 1.86e-08:4.58e-12, 2.63e-08:5.29e-12, 3.56e-08:6.1e-12, 4.79e-08:7.02e-12, 6.65e-08:8e-12, 9.28e-08:9.41e-12
- mos_ss_1.08V_125C slow (129 edges): 9.48e-07:2.17e-09, 1.9e-06:3.15e-09, 2.85e-06:3.97e-09, 3.79e-06:4.57e-09, 4.74e-06:5.2e-09, 5.69e-06:5.71e-09, 7.59e-06:6.46e-09, 9.48e-06:6.98e-09, 1.14e-05:7.15e-09, 1.52e-05:6.64e-09
- mos_ff_1.32V_m40C fast (481 edges): 5.87e-10:4.19e-13, 1.17e-09:5.97e-13, 1.76e-09:7.47e-13, 2.35e-09:8.71e-13, 3.52e-09:1.08e-12, 5.29e-09:1.32e-12, 7.05e-09:1.52e-12, 9.98e-09:1.8e-12, 1.35e-08:2.14e-12, 1.82e-08:2.55e-12, 2.53e-08:3e-12, 3.52e-08:3.49e-12
- mos_ff_1.32V_m40C slow (131 edges): 3.29e-07:7.99e-10, 6.59e-07:7.76e-10, 9.88e-07:6.65e-10, 1.32e-06:9.19e-10, 1.65e-06:1.01e-09, 1.98e-06:9.52e-10, 2.64e-06:1.19e-09, 3.29e-06:1.27e-09, 3.95e-06:1.34e-09, 5.27e-06:1.53e-09

## Whole extracted core, noiseless (benches/rival_a_core.tpl)

| corner | f_fast | duty f2 | f_slow = bit rate | I avg | start-up |
|---|---|---|---|---|---|
| mos_tt_1.20V_27C | 1.074 GHz | 0.458 | 1.884 MHz | 43.23 uA | 530 ns |
| mos_ss_1.08V_125C | 0.644 GHz | 0.467 | 1.053 MHz | 23.03 uA | 949 ns |
| mos_ff_1.32V_m40C | 1.688 GHz | 0.452 | 3.033 MHz | 76.52 uA | 332 ns |

```
min_entropy   mos_tt_1.20V_27C post-layout limit >= 0.9 bit/bit   brief 'at least 0.9 at the slowest corner'  measured 0.9826 bit/bit margin 0.08261 bit/bit PASS
min_entropy   mos_ss_1.08V_125C post-layout limit >= 0.9 bit/bit   brief 'at least 0.9 at the slowest corner'  measured 0.9958 bit/bit margin 0.09578 bit/bit PASS
min_entropy   mos_ff_1.32V_m40C post-layout limit >= 0.9 bit/bit   brief 'at least 0.9 at the slowest corner'  measured 0.8907 bit/bit margin -0.00931 bit/bit FAIL
core_current  mos_tt_1.20V_27C post-layout limit <= 80 uA         brief 'at most 80 uA'  measured 43.23 uA       margin 36.77 uA       PASS
bit_rate      mos_tt_1.20V_27C post-layout limit >= 1 Mbit/s      brief 'at least 1 Mbit/s'  measured 1.884 Mbit/s   margin 884 kbit/s     PASS
core_current  mos_ss_1.08V_125C post-layout limit <= 80 uA         brief 'at most 80 uA'  measured 23.03 uA       margin 56.97 uA       PASS
bit_rate      mos_ss_1.08V_125C post-layout limit >= 1 Mbit/s      brief 'at least 1 Mbit/s'  measured 1.053 Mbit/s   margin 53.11 kbit/s   PASS
core_current  mos_ff_1.32V_m40C post-layout limit <= 80 uA         brief 'at most 80 uA'  measured 76.52 uA       margin 3.477 uA       PASS
bit_rate      mos_ff_1.32V_m40C post-layout limit >= 1 Mbit/s      brief 'at least 1 Mbit/s'  measured 3.033 Mbit/s   margin 2.033 Mbit/s   PASS
```
