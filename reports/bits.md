# Bit streams from the behavioural generators

Source of per-corner figures: `reports/rival_*_jitter.csv`
Bits per stream: 1000000; jitter-noise scale (kappa and zeta): 1.0.  Command: `make bits`.

H_min (model): shiver.jitter.hmin_A/B/C on white jitter only, worst case. H_min (MCV): SP800-90B §6.3.1 on the raw stream. p-values: SP800-22 §2.1, §2.2 (M = smallest legal), §2.3, §2.12 (m = 10) on the whole stream; '1x10^6': all four p >= 0.01; '10x10^5': the §4.2.1 proportion rule on ten 10^5-bit pieces (fewest pieces passing any one test shown; >= 9 of 10 needed); 'after vN': the same proportion rule on the corrected stream (m = 8 for its shorter pieces). vN bias: |P(1) - 1/2| after the von Neumann corrector. Entropy row checked on min(model, MCV) against spec `min_entropy`. Bit rate: f_slow for A and B; for C n_lsb per collapse over the simulated mean count x lap time, reset time not included.

| rival | corner | H_min model | H_min MCV | p freq | p block | p runs | p ApEn | SP800-22 1x10^6 | SP800-22 10x10^5 | SP800-22 after vN | ones | vN bias | bit rate | entropy row | vN row |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | tt_1.20V_27C | 0.9118 | 0.9956 | 0.6213 | 0.3304 | 0.0000 | 0.0000 | FAIL | FAIL (0/10) | FAIL (4/10) | 0.5002 | 0.00049 | 2.477 Mbit/s | PASS | PASS |
| A | ss_1.08V_125C | 0.9442 | 0.9661 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | FAIL | FAIL (0/10) | PASS (10/10) | 0.5106 | 0.00148 | 1.413 Mbit/s | PASS | PASS |
| A | ff_1.32V_m40C | 0.8278 | 0.9434 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | FAIL | FAIL (0/10) | FAIL (6/10) | 0.4813 | 0.00137 | 3.903 Mbit/s | FAIL | PASS |
| B | tt_1.20V_27C | 0.9254 | 0.9270 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | FAIL | FAIL (0/10) | PASS (10/10) | 0.4753 | 0.00039 | 2.712 Mbit/s | PASS | PASS |
| B | ss_1.08V_125C | 0.9722 | 0.9696 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | FAIL | FAIL (0/10) | PASS (10/10) | 0.4906 | 0.00033 | 1.561 Mbit/s | PASS | PASS |
| B | ff_1.32V_-40C | 0.8205 | 0.9128 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | FAIL | FAIL (0/10) | FAIL (4/10) | 0.4701 | 0.00103 | 4.187 Mbit/s | FAIL | PASS |
| C | tt_1.20V_27C | 1.0000 | 0.9907 | 0.0001 | 0.0000 | 0.0199 | 0.0044 | FAIL | FAIL (7/10) | PASS (10/10) | 0.5020 | 0.00057 | 7.982 Mbit/s | PASS | PASS |
| C | ss_1.08V_125C | 0.9924 | 0.9960 | 0.8368 | 0.4245 | 0.3650 | 0.9350 | PASS | PASS (10/10) | PASS (10/10) | 0.5001 | 0.00060 | 11.88 Mbit/s | PASS | PASS |
| C | ff_1.32V_-40C | 1.0000 | 0.9960 | 0.8477 | 0.2078 | 0.6730 | 0.3598 | PASS | PASS (10/10) | PASS (9/10) | 0.5001 | 0.00130 | 9.664 Mbit/s | PASS | PASS |

Rival B, P(1) predicted from the tap delays (jitter.p1_B: the odd bins' share of the period; the measured delays where the jitter table carries d0..d9, else a die drawn from t_tap and tap_sigma) against the stream's share of ones: tt_1.20V_27C: 0.4757 vs 0.4753; ss_1.08V_125C: 0.4905 vs 0.4906; ff_1.32V_-40C: 0.4698 vs 0.4701. Mismatch is a fixed bias, not entropy; the von Neumann corrector removes it.

Rival C collapse counts: tt_1.20V_27C: mean 98.9, timeouts 0.359%; ss_1.08V_125C: mean 41.3, timeouts 0.000%; ff_1.32V_-40C: mean 121.2, timeouts 0.000%
