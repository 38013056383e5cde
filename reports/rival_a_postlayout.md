# Rival A after layout: noisy benches of the extracted core, model min-entropy

Command: `make rival_a-post-entropy` (`python -m shiver.rival_a --post`, then `python -m shiver.bitgen` on reports/rival_a_postlayout.csv -> reports/rival_a_postlayout_bits.md). The core is drawn by blocks/rival_a/layout.py, extracted with kpex 2.5D and wrapped by `post_netlist` (ring nodes by name). The pre-layout flow of `make rival_a-jitter` is run on it unchanged except for the netlist: each ring *inside the extracted core* (benches/rival_a_post_ring.tpl) gets one nmos and one pmos seeded drain-current noise source per stage, sized from `.noise` on that ring's inverter (shiver.noise), max step T/60 (fast) and T/1800 (slow ring, rival_a.NOISY_STEPS); kappa/zeta from the two-sample std of VDD/2 crossings (shiver.jitter.fit_kappa_zeta). For the slow-ring run the fast ring is held by a bench source on f0; for the fast-ring run the slow ring is held at s0 = 0 (clk low, master TG transparent: the sampling state), so the sampler's clock does not modulate the fast period deterministically. The sampler's decision points come from the extracted core with the fast ring broken at f0 (benches/rival_a_post_latch.tpl), timed at f2's crossing. H_min = shiver.jitter.hmin_A(sigma_w, T_fast, d_eff), worst case over the phase, white jitter only (zeta not counted).

Noise: one seeded run, stream keys `rival_a|<fast|slow>|post|<corner name>|run0` (+ `|<device>`; shiver.noisesrc: white + Kasdin 1/f from sha256 of the key, the same deck gives the same figures); code commit `42cc8bf2bf14` (shiver.paths.code_commit).

## Jitter and entropy (post-layout; pre-layout from reports/rival_a_jitter.csv in brackets)

| corner | T_fast | f_slow | kappa fast | kappa slow | zeta fast / slow | sigma_w | sigma_w/T_fast | duty f2 | skew rise-fall | d_eff | **H_min** |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt_1.20V_27C | 924 (344) ps | 1.884 (2.477) MHz | 2.22e-08 (2.12e-08) | 2.29e-07 (2.11e-07) | 0 / 0 | 168 ps | 0.18 | 0.458 (0.457) | 41.4 ps | 0.5031 (0.5009) | **0.2625** (0.9119) |
| mos_ss_1.08V_125C | 1543 (552) ps | 1.053 (1.413) MHz | 3.36e-08 (3.21e-08) | 3.63e-07 (3.01e-07) | 3.06e-05 / 6.44e-05 | 355 ps | 0.23 | 0.468 (0.465) | 66.1 ps | 0.5109 (0.5103) | **0.4463** (0.9441) |
| mos_ff_1.32V_m40C | 586 (227) ps | 3.034 (3.903) MHz | 1.57e-08 (1.56e-08) | 1.43e-07 (1.64e-07) | 0 / 0 | 82 ps | 0.14 | 0.453 (0.451) | 10.0 ps | 0.4700 (0.4813) | **0.0890** (0.8280) |

## Measured against model kappa, per ring and corner

kappa model: shiver.jitter.stage_delay_variance with the kit-extracted parameters of the ring's inverter (shiver.devparams, 3-stage ring; build/rival_a/devparams_<ring>.csv written by `make rival_a-jitter`, the same figure as reports/rival_a_jitter.md). It knows neither the ring's buffer load nor the layout's wiring. Pre-layout kappa: reports/rival_a_jitter.csv (ring alone with its buffer load); post-layout: the table above (ring inside the extracted core).

| corner | ring | kappa model | kappa pre | pre/model | kappa post | post/model | post/pre |
|---|---|---|---|---|---|---|---|
| mos_tt_1.20V_27C | fast | nan | 2.12e-08 | nan | 2.22e-08 | nan | 1.05 |
| mos_tt_1.20V_27C | slow | nan | 2.11e-07 | nan | 2.29e-07 | nan | 1.09 |
| mos_ss_1.08V_125C | fast | nan | 3.21e-08 | nan | 3.36e-08 | nan | 1.05 |
| mos_ss_1.08V_125C | slow | nan | 3.01e-07 | nan | 3.63e-07 | nan | 1.20 |
| mos_ff_1.32V_m40C | fast | nan | 1.56e-08 | nan | 1.57e-08 | nan | 1.00 |
| mos_ff_1.32V_m40C | slow | nan | 1.64e-07 | nan | 1.43e-07 | nan | 0.87 |

## Solver floor (noise scale 0)

The same post-layout decks with every source at scale 0 (same key, same max step, same periods); held below 0.1 of the noisy kappa^2.

| corner | ring | kappa noisy | kappa floor (scale 0) | floor^2 / noisy^2 | limit |
|---|---|---|---|---|---|
| mos_tt_1.20V_27C | fast | 2.219e-08 | 2.96e-10 | 0.00018 | < 0.1 PASS |
| mos_tt_1.20V_27C | slow | 2.295e-07 | 1.84e-08 | 0.0064 | < 0.1 PASS |
| mos_ss_1.08V_125C | fast | 3.364e-08 | 4.5e-10 | 0.00018 | < 0.1 PASS |
| mos_ss_1.08V_125C | slow | 3.63e-07 | 4.55e-08 | 0.016 | < 0.1 PASS |
| mos_ff_1.32V_m40C | fast | 1.568e-08 | 3.4e-10 | 0.00047 | < 0.1 PASS |
| mos_ff_1.32V_m40C | slow | 1.428e-07 | 1.76e-08 | 0.015 | < 0.1 PASS |

sigma(dT) points (s) of the noisy post-layout ring runs:

- mos_tt_1.20V_27C fast (480 edges): 9.24e-10:6.8e-13, 1.85e-09:9.55e-13, 2.77e-09:1.19e-12, 3.7e-09:1.39e-12, 5.54e-09:1.66e-12, 8.31e-09:2e-12, 1.11e-08:2.32e-12, 1.57e-08:2.77e-12, 2.12e-08:3.21e-12, 2.86e-08:3.76e-12, 3.97e-08:4.4e-12, 5.54e-08:5.09e-12
- mos_tt_1.20V_27C slow (130 edges): 5.31e-07:1.62e-10, 1.06e-06:2.4e-10, 1.59e-06:3.06e-10, 2.12e-06:3.6e-10, 2.65e-06:4.01e-10, 3.18e-06:4.38e-10, 4.25e-06:4.91e-10, 5.31e-06:5.27e-10, 6.37e-06:5.51e-10, 8.49e-06:5.94e-10
- mos_ss_1.08V_125C fast (480 edges): 1.54e-09:1.31e-12, 3.09e-09:1.86e-12, 4.63e-09:2.29e-12, 6.17e-09:2.68e-12, 9.26e-09:3.32e-12, 1.39e-08:3.99e-12, 1.85e-08:4.57e-12, 2.62e-08:5.51e-12, 3.55e-08:6.42e-12, 4.78e-08:7.51e-12, 6.63e-08:8.74e-12, 9.26e-08:1.08e-11
- mos_ss_1.08V_125C slow (129 edges): 9.5e-07:3.61e-10, 1.9e-06:5.04e-10, 2.85e-06:6.32e-10, 3.8e-06:7.46e-10, 4.75e-06:8.49e-10, 5.7e-06:9.52e-10, 7.6e-06:1.14e-09, 9.5e-06:1.31e-09, 1.14e-05:1.46e-09, 1.52e-05:1.65e-09
- mos_ff_1.32V_m40C fast (481 edges): 5.86e-10:4.05e-13, 1.17e-09:5.66e-13, 1.76e-09:6.99e-13, 2.34e-09:8.07e-13, 3.51e-09:9.97e-13, 5.27e-09:1.24e-12, 7.03e-09:1.44e-12, 9.96e-09:1.69e-12, 1.35e-08:1.9e-12, 1.82e-08:2.17e-12, 2.52e-08:2.3e-12, 3.51e-08:2.37e-12
- mos_ff_1.32V_m40C slow (132 edges): 3.3e-07:8.41e-11, 6.59e-07:1.14e-10, 9.89e-07:1.44e-10, 1.32e-06:1.68e-10, 1.65e-06:1.88e-10, 1.98e-06:2.03e-10, 2.64e-06:2.27e-10, 3.3e-06:2.52e-10, 3.96e-06:2.78e-10, 5.27e-06:3.3e-10

## Whole extracted core, noiseless (benches/rival_a_core.tpl)

| corner | f_fast | duty f2 | f_slow = bit rate | I avg | start-up |
|---|---|---|---|---|---|
| mos_tt_1.20V_27C | 1.077 GHz | 0.458 | 1.885 MHz | 43.32 uA | 530 ns |
| mos_ss_1.08V_125C | 0.646 GHz | 0.468 | 1.053 MHz | 23.08 uA | 949 ns |
| mos_ff_1.32V_m40C | 1.694 GHz | 0.453 | 3.033 MHz | 76.82 uA | 332 ns |

```
min_entropy   mos_tt_1.20V_27C post-layout limit >= 0.9 bit/bit   brief 'at least 0.9 at the slowest corner'  measured 0.2625 bit/bit margin -0.6375 bit/bit FAIL
min_entropy   mos_ss_1.08V_125C post-layout limit >= 0.9 bit/bit   brief 'at least 0.9 at the slowest corner'  measured 0.4463 bit/bit margin -0.4537 bit/bit FAIL
min_entropy   mos_ff_1.32V_m40C post-layout limit >= 0.9 bit/bit   brief 'at least 0.9 at the slowest corner'  measured 0.08896 bit/bit margin -0.811 bit/bit FAIL
core_current  mos_tt_1.20V_27C post-layout limit <= 80 uA         brief 'at most 80 uA'  measured 43.32 uA       margin 36.68 uA       PASS
bit_rate      mos_tt_1.20V_27C post-layout limit >= 1 Mbit/s      brief 'at least 1 Mbit/s'  measured 1.885 Mbit/s   margin 884.8 kbit/s   PASS
core_current  mos_ss_1.08V_125C post-layout limit <= 80 uA         brief 'at most 80 uA'  measured 23.08 uA       margin 56.92 uA       PASS
bit_rate      mos_ss_1.08V_125C post-layout limit >= 1 Mbit/s      brief 'at least 1 Mbit/s'  measured 1.053 Mbit/s   margin 53.12 kbit/s   PASS
core_current  mos_ff_1.32V_m40C post-layout limit <= 80 uA         brief 'at most 80 uA'  measured 76.82 uA       margin 3.183 uA       PASS
bit_rate      mos_ff_1.32V_m40C post-layout limit >= 1 Mbit/s      brief 'at least 1 Mbit/s'  measured 3.033 Mbit/s   margin 2.033 Mbit/s   PASS
```
