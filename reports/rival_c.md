# Rival C: collapse count, per-stage jitter and drift per corner

Command: `python -m shiver.rival_c --jitter --runs 20`.  Design {'l': 300, 'wn': 150, 'wp': 450, 'wn_nand': 300, 'wp_nand': 600, 'wn_nor': 150, 'skew_wp_nor': 900, 'wp_even': 405, 'n_stages': 16, 'l_tap': 130, 'wn_tap': 150, 'wp_tap': 300, 'wide_stage': None, 'wide_x': 4.0}.
Noiseless race: count of counter clock edges (tap) until collapse, drift = linear fit of the separation over the first 20 laps, d0 = count x |drift| (usable separation).  Noisy: trnoise drain-current source per ring device sized from .noise of one reference inverter (shiver.noise), one seed per run.  sigma_stage from the noisy lap times against the noiseless ones.  Model: 004 eqs. 8-9 via shiver.jitter.collapse_params/collapse_sd with (d0, drift, sigma_stage, S).  Fitted (fit_separation): the noisy separation walk about the noiseless one over the first 60 % of its laps, from its per-lap changes: kappa_sep from the white step per lap, zeta_sep from the race-to-race drift spread beyond the steps, i.e. the two terms of sigma^2 = kappa_sep^2 dT + zeta_sep^2 dT^2 (white + flicker); these drive the generator (rival_c_jitter.csv: kappa = kappa_sep/sqrt2, zeta = zeta_sep/sqrt2, times u); only the white part counts toward H_min.

| corner | lap | count (noiseless) | drift ps/lap | d0 ps | sigma_stage fs | runs | mean count (noisy) | sd count (noisy) | sd model | H_min model, n_lsb | bit rate | I avg (ring only) | wall s | kappa_sep fitted (white) | kappa_sep from sigma_stage | zeta_sep fitted |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt_1.20V_27C | 1267 ps | 93 | -2.99 | 278 | 225 | 20 | 95.2 | 9.04 | 4.12 | 1.000 (1) | 1.1 Mbit/s | 8.7 uA | 2 | 3.57e-08 | 3.58e-08 | 0.000275 |
| mos_ss_1.08V_125C | 2037 ps | 41 | -12.95 | 531 | 427 | 10 | 40.9 | 1.79 | 1.19 | 0.998 (1) | 1.1 Mbit/s | 3.3 uA | 1 | 5.4e-08 | 5.35e-08 | 0.000266 |
| mos_ff_1.32V_m40C | 854 ps | 120 | -1.36 | 163 | 134 | 10 | 135.0 | 15.74 | 6.14 | 1.000 (1) | 1.1 Mbit/s | 13.3 uA | 1 | 2.43e-08 | 2.6e-08 | 0.000339 |

Counts per run: mos_tt_1.20V_27C: 100 89 89 105 80 90 113 116 100 98 96 93 91 82 91 98 96 88 90 99; mos_ss_1.08V_125C: 40 40 41 45 40 38 41 41 42 41; mos_ff_1.32V_m40C: 98 129 127 155 137 134 135 141 143 151

Bit rate: n_lsb per run period T_RUN = 875 ns (0.5 ns + a 256-lap timeout + the reset must fit it: timeout_fits).  I avg: supply charge of one noiseless race of the short-form bench (ring and taps, no counter flops) per T_RUN; the full core with its counter is measured by the counter bench (tests/test_rival_c.py).
