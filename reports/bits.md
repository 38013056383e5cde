# Bit streams from the behavioural generators

Source of per-corner figures: `reports/rival_*_jitter.csv`
Bits per stream: 1000000; jitter-noise scale (kappa and zeta): 1.0; generation + tests: 41 s.  Command: `make bits`.

H_min (model): shiver.jitter.hmin_A/B/C on white jitter only, worst case. H_min (MCV): SP800-90B §6.3.1 on the raw stream. p-values: SP800-22 §2.1, §2.2 (M = smallest legal), §2.3, §2.12 (m = 10) on the whole stream; '1x10^6': all four p >= 0.01; '10x10^5': the §4.2.1 proportion rule on ten 10^5-bit pieces (fewest pieces passing any one test shown; >= 9 of 10 needed); 'after vN': the same proportion rule on the corrected stream (m = 8 for its shorter pieces). vN bias: |P(1) - 1/2| after the von Neumann corrector. Entropy row checked on min(model, MCV) against spec `min_entropy`. Bit rate: f_slow for A and B; for C n_lsb per collapse over the simulated mean count x lap time, reset time not included.

| rival | corner | H_min model | H_min MCV | p freq | p block | p runs | p ApEn | SP800-22 1x10^6 | SP800-22 10x10^5 | SP800-22 after vN | ones | vN bias | bit rate | entropy row | vN row |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | tt_1.20V_27C | 0.9968 | 0.9924 | 0.0063 | 0.0856 | 0.3542 | 0.4324 | FAIL | PASS (9/10) | FAIL (8/10) | 0.5014 | 0.00102 | 2.476 Mbit/s | PASS | PASS |
| A | ss_1.08V_125C | 0.9700 | 0.9653 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | FAIL | FAIL (0/10) | PASS (10/10) | 0.5109 | 0.00036 | 1.412 Mbit/s | PASS | PASS |
| A | ff_1.32V_m40C | 0.9340 | 0.9441 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | FAIL | FAIL (0/10) | PASS (10/10) | 0.4815 | 0.00066 | 3.902 Mbit/s | PASS | PASS |
| B | tt_1.20V_27C | 0.9062 | 0.9292 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | FAIL | FAIL (0/10) | PASS (9/10) | 0.4761 | 0.00184 | 2.712 Mbit/s | PASS | PASS |
| B | ss_1.08V_125C | 0.9712 | 0.9683 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | FAIL | FAIL (0/10) | PASS (9/10) | 0.4902 | 0.00081 | 1.561 Mbit/s | PASS | PASS |
| B | ff_1.32V_-40C | 0.8399 | 0.9127 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | FAIL | FAIL (0/10) | PASS (9/10) | 0.4701 | 0.00128 | 4.187 Mbit/s | FAIL | PASS |
| C | tt_1.20V_27C | 1.0000 | 0.9795 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | FAIL | FAIL (5/10) | PASS (10/10) | 0.5059 | 0.00015 | 7.77 Mbit/s | PASS | PASS |
| C | ss_1.08V_125C | 0.9920 | 0.9946 | 0.2436 | 0.3128 | 0.3916 | 0.4428 | PASS | PASS (9/10) | PASS (9/10) | 0.5006 | 0.00136 | 11.85 Mbit/s | PASS | PASS |
| C | ff_1.32V_-40C | 1.0000 | 0.8128 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | FAIL | FAIL (0/10) | PASS (9/10) | 0.5680 | 0.00085 | 8.364 Mbit/s | FAIL | PASS |

Rival B, P(1) predicted from the tap delays (jitter.p1_B: the odd bins' share of the period; the measured delays where the jitter table carries d0..d9, else a die drawn from t_tap and tap_sigma) against the stream's share of ones: tt_1.20V_27C: 0.4758 vs 0.4761; ss_1.08V_125C: 0.4902 vs 0.4902; ff_1.32V_-40C: 0.4700 vs 0.4701. Mismatch is a fixed bias, not entropy; the von Neumann corrector removes it.

Rival C collapse counts: tt_1.20V_27C: mean 101.6, timeouts 1.163%; ss_1.08V_125C: mean 41.4, timeouts 0.000%; ff_1.32V_-40C: mean 140.1, timeouts 13.647%
