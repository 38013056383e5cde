# Bit streams from the behavioural generators

Source of per-corner figures: `reports/rival_a_postlayout.csv`
Bits per stream: 1000000; jitter-noise scale (kappa and zeta): 1.0.  Command: `make bits`.

H_min (model): shiver.jitter.hmin_A/B/C on white jitter only, worst case. H_min (MCV): SP800-90B §6.3.1 on the raw stream. p-values: SP800-22 §2.1, §2.2 (M = smallest legal), §2.3, §2.12 (m = 10) on the whole stream; '1x10^6': all four p >= 0.01; '10x10^5': the §4.2.1 proportion rule on ten 10^5-bit pieces (fewest pieces passing any one test shown; >= 9 of 10 needed); 'after vN': the same proportion rule on the corrected stream (m = 8 for its shorter pieces). vN bias: |P(1) - 1/2| after the von Neumann corrector. Entropy row checked on min(model, MCV) against spec `min_entropy`. Bit rate: f_slow for A and B; for C n_lsb per collapse over the simulated mean count x lap time, reset time not included.

| rival | corner | H_min model | H_min MCV | p freq | p block | p runs | p ApEn | SP800-22 1x10^6 | SP800-22 10x10^5 | SP800-22 after vN | ones | vN bias | bit rate | entropy row | vN row |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | tt_1.20V_27C | 0.2625 | 0.9866 | 0.0000 | 0.5377 | 0.0000 | 0.0000 | FAIL | FAIL (0/10) | FAIL (0/10) | 0.5034 | 0.00149 | 1.884 Mbit/s | FAIL | PASS |
| A | ss_1.08V_125C | 0.4463 | 0.9644 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | FAIL | FAIL (0/10) | FAIL (0/10) | 0.5112 | 0.00001 | 1.053 Mbit/s | FAIL | PASS |
| A | ff_1.32V_m40C | 0.0891 | 0.9150 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | FAIL | FAIL (0/10) | FAIL (0/10) | 0.4709 | 0.00004 | 3.034 Mbit/s | FAIL | PASS |
