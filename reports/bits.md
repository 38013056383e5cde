# Bit streams from the behavioural generators

Source of per-corner figures: `reports/{rival_a_jitter.csv,rival_b_jitter.csv,rival_c_trim_jitter.csv}`
Bits per stream: 1000000; jitter-noise scale (kappa and zeta): 1.0.  Command: `make bits`.

H_min (model): shiver.jitter.hmin_A/B/C on white jitter only, worst case. H_min (MCV): SP800-90B §6.3.1 on the raw stream. p-values: SP800-22 §2.1, §2.2 (M = smallest legal), §2.3, §2.12 (m = 10) on the whole stream; '1x10^6': all four p >= 0.01; '10x10^5': the §4.2.1 proportion rule on ten 10^5-bit pieces (fewest pieces passing any one test shown; >= 9 of 10 needed); 'after vN': the same proportion rule on the corrected stream (m = 8 for its shorter pieces). vN bias: |P(1) - 1/2| after the von Neumann corrector. Entropy row checked on min(model, MCV) against spec `min_entropy`. Bit rate: f_slow for A and B; for C with its loop (rows from rival_c_trim_jitter.csv) n_lsb per run period T_RUN; for C rows of the untrimmed generator n_lsb per collapse over the simulated mean count x lap time, reset time not included.

| rival | corner | H_min model | H_min MCV | p freq | p block | p runs | p ApEn | SP800-22 1x10^6 | SP800-22 10x10^5 | SP800-22 after vN | ones | vN bias | bit rate | entropy row | vN row |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | tt_1.20V_27C | 0.9118 | 0.9956 | 0.6213 | 0.3304 | 0.0000 | 0.0000 | FAIL | FAIL (0/10) | FAIL (4/10) | 0.5002 | 0.00049 | 2.477 Mbit/s | PASS | PASS |
| A | ss_1.08V_125C | 0.9442 | 0.9661 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | FAIL | FAIL (0/10) | PASS (10/10) | 0.5106 | 0.00148 | 1.413 Mbit/s | PASS | PASS |
| A | ff_1.32V_m40C | 0.8278 | 0.9434 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | FAIL | FAIL (0/10) | FAIL (6/10) | 0.4813 | 0.00137 | 3.903 Mbit/s | FAIL | PASS |
| B | tt_1.20V_27C | 0.9254 | 0.9270 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | FAIL | FAIL (0/10) | PASS (10/10) | 0.4753 | 0.00039 | 2.712 Mbit/s | PASS | PASS |
| B | ss_1.08V_125C | 0.9722 | 0.9696 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | FAIL | FAIL (0/10) | PASS (10/10) | 0.4906 | 0.00033 | 1.561 Mbit/s | PASS | PASS |
| B | ff_1.32V_-40C | 0.8205 | 0.9128 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | FAIL | FAIL (0/10) | FAIL (4/10) | 0.4701 | 0.00103 | 4.187 Mbit/s | FAIL | PASS |
| C | mos_tt_1.20V_27C | 0.9994 | 0.9947 | 0.2819 | 0.9772 | 0.2154 | 0.5283 | PASS | PASS (10/10) | PASS (9/10) | 0.5005 | 0.00018 | 1.143 Mbit/s | PASS | PASS |
| C | mos_ss_1.08V_125C | 0.9998 | 0.9960 | 0.8399 | 0.0653 | 0.4043 | 0.2697 | PASS | FAIL (8/10) | PASS (9/10) | 0.5001 | 0.00216 | 1.143 Mbit/s | PASS | PASS |
| C | mos_ff_1.32V_m40C | 0.9994 | 0.9944 | 0.1971 | 0.3083 | 0.8116 | 0.3677 | PASS | PASS (9/10) | PASS (10/10) | 0.5006 | 0.00033 | 1.143 Mbit/s | PASS | PASS |

Rival B, P(1) predicted from the tap delays (jitter.p1_B: the odd bins' share of the period; the measured delays where the jitter table carries d0..d9, else a die drawn from t_tap and tap_sigma) against the stream's share of ones: tt_1.20V_27C: 0.4757 vs 0.4753; ss_1.08V_125C: 0.4905 vs 0.4906; ff_1.32V_-40C: 0.4698 vs 0.4701. Mismatch is a fixed bias, not entropy; the von Neumann corrector removes it.

Rival C collapse counts: mos_tt_1.20V_27C: mean 61.2, timeouts 0.001% (never collapsed before the sample 0.000%), codes after settling (code:share) 14:0.762 15:0.238 16:0.000, bit rate 1.143 Mbit/s; mos_ss_1.08V_125C: mean 65.2, timeouts 0.011% (never collapsed before the sample 0.002%), codes after settling (code:share) 15:0.034 16:0.833 17:0.133 18:0.000, bit rate 1.143 Mbit/s; mos_ff_1.32V_m40C: mean 67.0, timeouts 0.000% (never collapsed before the sample 0.000%), codes after settling (code:share) 14:0.206 15:0.781 16:0.013, bit rate 1.143 Mbit/s

Rival C rows: the trimmed core with its tuning loop (shiver.cores.c.gen, figures from reports/rival_c_trim_jitter.csv, plant reports/rival_c_trim.csv): race after race the separation walk at the loop's current code, white jitter + the 1/f wander between races, the 8-bit counter sampled at the end of EN-high (a timeout: count >= 256, OVF; its LSBs are delivered as they are, and a race that never collapses delivers a fixed value), the loop (tune.Loop) stepping the code from each race's count, OVF and DIR; the first 1024 races from reset are not delivered. H_min model: gen_c.hmin_model, the count given each race's code and wander (white first passage, its mass beyond the sample the fixed value) folded to the kept LSBs, averaged guessing probability over the stream's (code, wander) components.  Bit rate: n_lsb per run period T_RUN.
