# Rival A after layout: noisy benches of the extracted core, model min-entropy

Command: `make rival_a-post-entropy` (`python -m shiver.rival_a --post`, then `python -m shiver.bitgen` on reports/rival_a_postlayout.csv -> reports/rival_a_postlayout_bits.md). The core is drawn by blocks/rival_a/layout.py, extracted with kpex 2.5D and wrapped by `post_netlist` (ring nodes by name). The pre-layout flow of `make rival_a-jitter` is run on it unchanged except for the netlist: each ring *inside the extracted core* (benches/rival_a_post_ring.tpl) gets one nmos and one pmos trnoise drain-current source per stage, sized from `.noise` on that ring's inverter (shiver.noise); kappa/zeta from the two-sample std of VDD/2 crossings (shiver.jitter.fit_kappa_zeta). For the slow-ring run the fast ring is held by a bench source on f0; for the fast-ring run the slow ring is held at s0 = 0 (clk low, master TG transparent: the sampling state), so the sampler's clock does not modulate the fast period deterministically. The sampler's decision points come from the extracted core with the fast ring broken at f0 (benches/rival_a_post_latch.tpl), timed at f2's crossing. H_min = shiver.jitter.hmin_A(sigma_w, T_fast, d_eff), worst case over the phase, white jitter only (zeta not counted).

## Jitter and entropy (post-layout; pre-layout from reports/rival_a_jitter.csv in brackets)

| corner | T_fast | f_slow | kappa fast | kappa slow | zeta fast / slow | sigma_w | sigma_w/T_fast | duty f2 | skew rise-fall | d_eff | **H_min** |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt_1.20V_27C | 927 (347) ps | 1.872 (2.476) MHz | 2.14e-08 (2.29e-08) | 7.74e-07 (4.02e-07) | 0 / 0 | 566 ps | 0.61 | 0.458 (0.455) | 86.8 ps | 0.5515 (0.4874) | **0.8575** (0.9640) |
| mos_ss_1.08V_125C | 1547 (557) ps | 1.047 (1.412) MHz | 3.58e-08 (2.48e-08) | 1.29e-06 (8.79e-07) | 0 / 0 | 1264 ps | 0.82 | 0.467 (0.464) | 151.8 ps | 0.5656 (0.4969) | **0.8222** (0.9912) |
| mos_ff_1.32V_m40C | 588 (229) ps | 3.014 (3.902) MHz | 1.8e-08 (1.58e-08) | 6.12e-07 (1.84e-07) | 2.75e-05 / 0 | 353 ps | 0.60 | 0.452 (0.450) | 28.6 ps | 0.5007 (0.4692) | **0.9966** (0.8516) |

sigma(dT) points (s) of the noisy post-layout ring runs:

- mos_tt_1.20V_27C fast (480 edges): 9.27e-10:7.44e-13, 1.85e-09:1.05e-12, 2.78e-09:1.3e-12, 3.71e-09:1.5e-12, 5.56e-09:1.84e-12, 8.34e-09:2.24e-12, 1.11e-08:2.55e-12, 1.58e-08:2.88e-12, 2.13e-08:3.15e-12, 2.87e-08:3.44e-12, 3.98e-08:3.68e-12, 5.56e-08:4.05e-12
- mos_tt_1.20V_27C slow (130 edges): 5.34e-07:1.44e-09, 1.07e-06:1.8e-09, 1.6e-06:1.85e-09, 2.14e-06:1.71e-09, 2.67e-06:1.65e-09, 3.21e-06:1.84e-09, 4.27e-06:2.02e-09, 5.34e-06:1.88e-09, 6.41e-06:1.94e-09, 8.55e-06:1.67e-09
- mos_ss_1.08V_125C fast (481 edges): 1.55e-09:1.33e-12, 3.09e-09:1.95e-12, 4.64e-09:2.42e-12, 6.19e-09:2.85e-12, 9.28e-09:3.56e-12, 1.39e-08:4.41e-12, 1.86e-08:5.1e-12, 2.63e-08:6.14e-12, 3.56e-08:7.01e-12, 4.8e-08:7.88e-12, 6.65e-08:8.87e-12, 9.28e-08:1.03e-11
- mos_ss_1.08V_125C slow (130 edges): 9.55e-07:2.85e-09, 1.91e-06:2.97e-09, 2.87e-06:2.59e-09, 3.82e-06:3.47e-09, 4.78e-06:3.24e-09, 5.73e-06:3.01e-09, 7.64e-06:3.07e-09, 9.55e-06:3.83e-09, 1.15e-05:4.28e-09, 1.53e-05:4.49e-09
- mos_ff_1.32V_m40C fast (481 edges): 5.88e-10:4.25e-13, 1.18e-09:6.11e-13, 1.76e-09:7.58e-13, 2.35e-09:8.92e-13, 3.53e-09:1.09e-12, 5.29e-09:1.33e-12, 7.05e-09:1.53e-12, 9.99e-09:1.84e-12, 1.35e-08:2.2e-12, 1.82e-08:2.48e-12, 2.53e-08:2.87e-12, 3.53e-08:3.55e-12
- mos_ff_1.32V_m40C slow (130 edges): 3.32e-07:1.08e-09, 6.64e-07:8.7e-10, 9.95e-07:1.11e-09, 1.33e-06:1e-09, 1.66e-06:1.03e-09, 1.99e-06:1.05e-09, 2.65e-06:1.14e-09, 3.32e-06:1.14e-09, 3.98e-06:1.15e-09, 5.31e-06:1.07e-09

```
min_entropy   mos_tt_1.20V_27C post-layout limit >= 0.9 bit/bit   brief 'at least 0.9 at the slowest corner'  measured 0.8575 bit/bit margin -0.04254 bit/bit FAIL
min_entropy   mos_ss_1.08V_125C post-layout limit >= 0.9 bit/bit   brief 'at least 0.9 at the slowest corner'  measured 0.8222 bit/bit margin -0.07783 bit/bit FAIL
min_entropy   mos_ff_1.32V_m40C post-layout limit >= 0.9 bit/bit   brief 'at least 0.9 at the slowest corner'  measured 0.9966 bit/bit margin 0.0966 bit/bit PASS
```

Provenance of this table (session of issue 6, machine load ~22): the ring runs and the tt/ff
sampler runs are those of one `python -m shiver.rival_a --post` run (500 fast / 150 slow
periods); its ss sampler run hit the old +-1 ns bisection window (no capture at the window
edge), so `latch_char` now uses -3/+1 ns on an extracted core and raises if the bracket does
not hold the decision point, and ss was re-run with it (clk->Q 1.38 ns, tau 0.43 ns). That run
was stopped before its noiseless whole-core section: the post-layout bit rate and current
at tt/ss/ff are in reports/rival_a_signoff.md (1.87 / 1.046 / 3.01 MHz; 43.0 / 22.9 /
76.4 uA), and the slow-ring benches above agree with them (f_slow 1.872 / 1.047 / 3.014 MHz).
10^6-bit streams from this CSV: reports/rival_a_postlayout_bits.md (ss: model H_min 0.822,
MCV 0.819, ones 0.566, raw SP800-22 FAIL, vN bias 1.3e-4 PASS).
