# Bit streams from the behavioural generators

Source of per-corner figures: `reports/rival_*_jitter.csv`
Bits per stream: 1000000; jitter-noise scale (kappa and zeta): 1.0; generation + tests: 39 s.  Command: `make bits`.

H_min (model): shiver.jitter.hmin_A/B/C on white jitter only, worst case. H_min (MCV): SP800-90B §6.3.1 on the raw stream. p-values: SP800-22 §2.1, §2.2 (M = smallest legal), §2.3, §2.12 (m = 10) on the whole stream; '1x10^6': all four p >= 0.01; '10x10^5': the §4.2.1 proportion rule on ten 10^5-bit pieces (fewest pieces passing any one test shown; >= 9 of 10 needed); 'after vN': the same proportion rule on the corrected stream (m = 8 for its shorter pieces). vN bias: |P(1) - 1/2| after the von Neumann corrector. Entropy row checked on min(model, MCV) against spec `min_entropy`. Bit rate: f_slow for A and B; for C n_lsb per collapse over the simulated mean count x lap time, reset time not included.

| rival | corner | H_min model | H_min MCV | p freq | p block | p runs | p ApEn | SP800-22 1x10^6 | SP800-22 10x10^5 | SP800-22 after vN | ones | vN bias | bit rate | entropy row | vN row |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | tt_1.20V_27C | 0.9968 | 0.9924 | 0.0063 | 0.0856 | 0.3542 | 0.4324 | FAIL | PASS (9/10) | FAIL (8/10) | 0.5014 | 0.00102 | 2.476 Mbit/s | PASS | PASS |
| A | ss_1.08V_125C | 0.9700 | 0.9653 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | FAIL | FAIL (0/10) | PASS (10/10) | 0.5109 | 0.00036 | 1.412 Mbit/s | PASS | PASS |
| A | ff_1.32V_m40C | 0.9340 | 0.9441 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | FAIL | FAIL (0/10) | PASS (10/10) | 0.4815 | 0.00066 | 3.902 Mbit/s | PASS | PASS |
| B | tt_1.20V_27C | 0.9570 | 0.9778 | 0.0000 | 0.0000 | 0.0000 | 0.0002 | FAIL | FAIL (1/10) | PASS (10/10) | 0.4935 | 0.00188 | 2.712 Mbit/s | PASS | PASS |
| B | ss_1.08V_125C | 0.9919 | 0.9883 | 0.0000 | 0.0536 | 0.0000 | 0.0719 | FAIL | FAIL (7/10) | PASS (10/10) | 0.4972 | 0.00178 | 1.561 Mbit/s | PASS | PASS |
| B | ff_1.32V_-40C | 0.9486 | 0.9762 | 0.0000 | 0.0000 | 0.0000 | 0.0001 | FAIL | FAIL (0/10) | PASS (10/10) | 0.4930 | 0.00150 | 4.187 Mbit/s | PASS | PASS |
| C | tt_1.20V_27C | 1.0000 | 0.9795 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | FAIL | FAIL (5/10) | PASS (10/10) | 0.5059 | 0.00015 | 7.77 Mbit/s | PASS | PASS |
| C | ss_1.08V_125C | 0.9920 | 0.9946 | 0.2436 | 0.3128 | 0.3916 | 0.4428 | PASS | PASS (9/10) | PASS (9/10) | 0.5006 | 0.00136 | 11.85 Mbit/s | PASS | PASS |
| C | ff_1.32V_-40C | 1.0000 | 0.8128 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | FAIL | FAIL (0/10) | PASS (9/10) | 0.5680 | 0.00085 | 8.364 Mbit/s | FAIL | PASS |

Rival B, P(1) predicted from this die's static tap mismatch (odd-tap share of the period) against measured: tt_1.20V_27C: 0.4938 vs 0.4935; ss_1.08V_125C: 0.4974 vs 0.4972; ff_1.32V_-40C: 0.4926 vs 0.4930. Mismatch is a fixed bias, not entropy; the von Neumann corrector removes it.

Rival C collapse counts: tt_1.20V_27C: mean 101.6, timeouts 1.163%; ss_1.08V_125C: mean 41.4, timeouts 0.000%; ff_1.32V_-40C: mean 140.1, timeouts 13.647%
