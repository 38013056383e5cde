# Bit streams from the behavioural generators

Source of per-corner figures: `tests/cases/nominal_corners.csv`  (**placeholders**, not extracted)
Bits per stream: 1000000; jitter-noise scale (kappa and zeta): 1.0; generation + tests: 11 s.  Command: `make bits`.

H_min (model): shiver.jitter.hmin_A/B/C on white jitter only, worst case. H_min (MCV): SP800-90B §6.3.1 on the raw stream. p-values: SP800-22 §2.1, §2.2 (M = smallest legal), §2.3, §2.12 (m = 10) on the whole stream; '1x10^6': all four p >= 0.01; '10x10^5': the §4.2.1 proportion rule on ten 10^5-bit pieces (fewest pieces passing any one test shown; >= 9 of 10 needed); 'after vN': the same proportion rule on the corrected stream (m = 8 for its shorter pieces). vN bias: |P(1) - 1/2| after the von Neumann corrector. Entropy row checked on min(model, MCV) against spec `min_entropy`. Bit rate: f_slow for A and B; for C n_lsb per collapse over the simulated mean count x lap time, reset time not included.

| rival | corner | H_min model | H_min MCV | p freq | p block | p runs | p ApEn | SP800-22 1x10^6 | SP800-22 10x10^5 | SP800-22 after vN | ones | vN bias | bit rate | entropy row | vN row |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | tt_1.20V_27C | 0.9954 | 0.9960 | 0.8477 | 0.1202 | 0.6484 | 0.0779 | PASS | PASS (10/10) | PASS (9/10) | 0.4999 | 0.00015 | 1.3 Mbit/s | PASS | PASS |
| A | ss_1.08V_125C | 0.9929 | 0.9956 | 0.6412 | 0.7293 | 0.0612 | 0.0483 | PASS | PASS (9/10) | PASS (10/10) | 0.5002 | 0.00090 | 1 Mbit/s | PASS | PASS |
| A | ff_1.32V_-40C | 0.9922 | 0.9959 | 0.7749 | 0.4287 | 0.9427 | 0.7265 | PASS | PASS (9/10) | PASS (10/10) | 0.4999 | 0.00082 | 1.7 Mbit/s | PASS | PASS |
| B | tt_1.20V_27C | 0.9898 | 0.9958 | 0.7099 | 0.1847 | 0.0866 | 0.0521 | PASS | PASS (10/10) | PASS (9/10) | 0.5002 | 0.00084 | 1.3 Mbit/s | PASS | PASS |
| B | ss_1.08V_125C | 0.9571 | 0.9631 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | FAIL | FAIL (0/10) | PASS (10/10) | 0.5117 | 0.00117 | 1 Mbit/s | PASS | PASS |
| B | ff_1.32V_-40C | 0.9661 | 0.9810 | 0.0000 | 0.0000 | 0.0000 | 0.0934 | FAIL | FAIL (2/10) | PASS (10/10) | 0.5053 | 0.00166 | 1.7 Mbit/s | PASS | PASS |
| C | tt_1.20V_27C | 1.0000 | 0.9941 | 0.1236 | 0.3773 | 0.0640 | 0.7837 | PASS | PASS (9/10) | PASS (10/10) | 0.5008 | 0.00024 | 165.1 Mbit/s | PASS | PASS |
| C | ss_1.08V_125C | 1.0000 | 0.9962 | 0.9665 | 0.6665 | 0.4889 | 0.9276 | PASS | PASS (9/10) | PASS (10/10) | 0.5000 | 0.00016 | 123.9 Mbit/s | PASS | PASS |
| C | ff_1.32V_-40C | 1.0000 | 0.9963 | 0.9856 | 0.8053 | 0.5823 | 0.6743 | PASS | PASS (10/10) | PASS (10/10) | 0.5000 | 0.00097 | 225.2 Mbit/s | PASS | PASS |

Rival B, P(1) predicted from this die's static tap mismatch (odd-tap share of the period) against measured: tt_1.20V_27C: 0.5000 vs 0.5002; ss_1.08V_125C: 0.5117 vs 0.5117; ff_1.32V_-40C: 0.5056 vs 0.5053. Mismatch is a fixed bias, not entropy; the von Neumann corrector removes it.

Rival C collapse counts: tt_1.20V_27C: mean 100.9, timeouts 0.000%; ss_1.08V_125C: mean 100.9, timeouts 0.000%; ff_1.32V_-40C: mean 100.9, timeouts 0.000%
