# Rival C: collapse count, per-stage jitter and drift per corner

Command: `python -m shiver.rival_c --jitter --runs 20 --runs-ext 10` (`make rival_c-jitter`), code commit 663225adc353.  Design {'l': 300, 'wn': 150, 'wp': 450, 'wn_nand': 300, 'wp_nand': 600, 'wn_nor': 150, 'skew_wp_nor': 900, 'wp_even': 405, 'n_stages': 16, 'l_tap': 130, 'wn_tap': 150, 'wp_tap': 300, 'wide_stage': None, 'wide_x': 4.0}.
Noiseless race: count of counter clock edges (tap) until collapse, drift = linear fit of the separation over the first 20 laps, d0 = count x |drift| (usable separation).  Noisy: seeded drain-current source per ring device (shiver.noisesrc: numpy white + Kasdin 1/f, the trnoise PSD) sized from .noise of one reference inverter (shiver.noise); race k of a corner draws the streams of key rival_c|race|pre|<corner>|run<k>|<device> (rival_c.race_key), so every figure here reproduces bit for bit from this commit.  sigma_stage from the noisy lap times against the noiseless ones.  Model: edge-racing TRNG paper eqs. 8-9 via shiver.jitter.collapse_params/collapse_sd with (d0, drift, sigma_stage, S).  Fitted (fit_separation): the noisy separation walk about the noiseless one over the first 60 % of its laps, from its per-lap changes: kappa_sep from the white step per lap, zeta_sep from the race-to-race drift spread beyond the steps, i.e. the two terms of sigma^2 = kappa_sep^2 dT + zeta_sep^2 dT^2 (white + flicker); these drive the generator (rival_c_jitter.csv: kappa = kappa_sep/sqrt2, zeta = zeta_sep/sqrt2, times u); only the white part counts toward H_min.  Solver floor: race 0's deck at amplitude 0 (same sources and key, scale 0) against the noiseless race: floor sigma_stage = RMS lap deviation / sqrt(S) over the same laps (floor_sigma); its share of kappa^2 = (floor / sigma_stage)^2 must stay < 10 % (tests/test_rival_c.py holds it at the slowest corner).

| corner | lap | count (noiseless) | drift ps/lap | d0 ps | sigma_stage fs | runs | mean count (noisy) | sd count (noisy) | sd model | H_min model, n_lsb | bit rate | I avg (ring only) | kappa_sep fitted (white) | kappa_sep from sigma_stage | zeta_sep fitted | floor sigma_stage fs (count) | floor share of kappa^2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt_1.20V_27C | 1267 ps | 93 | -2.99 | 278 | 219 | 20 | 98.0 | 11.11 | 4.01 | 1.000 (1) | 1.1 Mbit/s | 8.7 uA | 3.49e-08 | 3.49e-08 | 0.000232 | 3.03 (93) | 1.91e-04 |
| mos_ss_1.08V_125C | 2037 ps | 41 | -12.95 | 531 | 427 | 10 | 43.0 | 2.31 | 1.19 | 0.998 (1) | 1.1 Mbit/s | 3.3 uA | 5.43e-08 | 5.35e-08 | 0.000232 | 2.06 (41) | 2.34e-05 |
| mos_ff_1.32V_m40C | 854 ps | 120 | -1.36 | 163 | 125 | 10 | 130.1 | 16.31 | 5.73 | 1.000 (1) | 1.1 Mbit/s | 13.3 uA | 2.49e-08 | 2.43e-08 | 6.98e-05 | 6.33 (120) | 2.55e-03 |

Counts per run: mos_tt_1.20V_27C: 90 77 100 101 91 120 112 90 91 85 96 95 108 98 85 104 101 103 93 119; mos_ss_1.08V_125C: 46 45 43 40 42 47 42 41 43 41; mos_ff_1.32V_m40C: 125 150 159 120 116 115 119 138 144 115

Bit rate: n_lsb per run period T_RUN = 875 ns (0.5 ns + a 256-lap timeout + the reset must fit it: timeout_fits).  I avg: supply charge of one noiseless race of the short-form bench (ring and taps, no counter flops) per T_RUN; the full core with its counter is measured by the counter bench (tests/test_rival_c.py).
