# Rival C: collapse count, per-stage jitter and drift per corner

Command: `python -m shiver.rival_c --jitter --runs 10`.  Design {'l': 300, 'wn': 150, 'wp': 450, 'wn_nand': 300, 'wp_nand': 600, 'wn_nor': 150, 'skew_wp_nor': 900, 'wp_even': 405, 'n_stages': 16, 'l_tap': 130, 'wn_tap': 150, 'wp_tap': 300, 'wide_stage': None, 'wide_x': 4.0}.
Noiseless race: count of counter clock edges (tap) until collapse, drift = linear fit of the separation over the first 20 laps, d0 = count x |drift| (usable separation).  Noisy: trnoise drain-current source per ring device sized from .noise of one reference inverter (shiver.noise), one seed per run.  sigma_stage from the noisy lap times against the noiseless ones.  Model: 004 eqs. 8-9 via shiver.jitter.collapse_params/collapse_sd with (d0, drift, sigma_stage, S).  Fitted (fit_separation): the noisy separation walk about the noiseless one over the first 60 % of its laps, from its per-lap changes: kappa_sep from the white step per lap, zeta_sep from the race-to-race drift spread beyond the steps, i.e. the two terms of sigma^2 = kappa_sep^2 dT + zeta_sep^2 dT^2 (white + flicker); these drive the generator (rival_c_jitter.csv: kappa = kappa_sep/sqrt2, zeta = zeta_sep/sqrt2, times u); only the white part counts toward H_min.

| corner | lap | count (noiseless) | drift ps/lap | d0 ps | sigma_stage fs | runs | mean count (noisy) | sd count (noisy) | sd model | H_min model, n_lsb | bit rate | I avg (ring only) | wall s | kappa_sep fitted (white) | kappa_sep from sigma_stage | zeta_sep fitted |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt_1.20V_27C | 1267 ps | 93 | -2.99 | 278 | 226 | 10 | 98.0 | 11.33 | 4.14 | 1.000 (1) | 1.2 Mbit/s | 9.6 uA | 63 | 3.48e-08 | 3.6e-08 | 0.000354 |

Corners not rerun (kept from the earlier run; their csv rows keep the hand-formula zeta = 5 kappa sqrt(fc), not fitted):

| corner | lap | count (noiseless) | drift ps/lap | d0 ps | sigma_stage fs | runs | mean count (noisy) | sd count (noisy) | sd model | H_min model, n_lsb | bit rate | I avg (ring only) | wall s | kappa_sep fitted (white) | kappa_sep from sigma_stage | zeta_sep fitted |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| mos_ss_1.08V_125C | 2037 ps | 41 | -12.95 | 531 | 431 | 4 | 41.5 | 2.65 | 1.21 | 0.998 (1) | 1.2 Mbit/s | 3.7 uA | 44 |
| mos_ff_1.32V_m40C | 854 ps | 120 | -1.36 | 163 | 129 | 4 | 128.8 | 23.78 | 5.90 | 1.000 (1) | 1.2 Mbit/s | 14.6 uA | 197 |

Counts per run: mos_tt_1.20V_27C: 100 89 89 105 80 90 113 116 100 98

Bit rate: n_lsb per run period T_RUN = 800 ns (a 255-lap timeout at mos_ss fits).  I avg: supply charge of one noiseless race of the short-form bench (ring and taps, no counter flops) per T_RUN; the full core with its counter is measured by the counter bench (tests/test_rival_c.py).
