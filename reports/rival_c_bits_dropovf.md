# Bit streams from the behavioural generators

Source of per-corner figures: `reports/rival_c_jitter.csv`
Bits per stream: 1000000; jitter-noise scale (kappa and zeta): 1.0.  Command: `make bits`.

**C: timed-out runs (count = kmax, OVF) dropped, no bit** (`--drop-timeouts`): a proposed design fix, behavioural only -- the core as built outputs the saturated count's LSB.  Timeouts below are the share of runs dropped; the bit rate falls by it.

H_min (model): shiver.jitter.hmin_A/B/C on white jitter only, worst case. H_min (MCV): SP800-90B §6.3.1 on the raw stream. p-values: SP800-22 §2.1, §2.2 (M = smallest legal), §2.3, §2.12 (m = 10) on the whole stream; '1x10^6': all four p >= 0.01; '10x10^5': the §4.2.1 proportion rule on ten 10^5-bit pieces (fewest pieces passing any one test shown; >= 9 of 10 needed); 'after vN': the same proportion rule on the corrected stream (m = 8 for its shorter pieces). vN bias: |P(1) - 1/2| after the von Neumann corrector. Entropy row checked on min(model, MCV) against spec `min_entropy`. Bit rate: f_slow for A and B; for C n_lsb per collapse over the simulated mean count x lap time, reset time not included.

| rival | corner | H_min model | H_min MCV | p freq | p block | p runs | p ApEn | SP800-22 1x10^6 | SP800-22 10x10^5 | SP800-22 after vN | ones | vN bias | bit rate | entropy row | vN row |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| C | tt_1.20V_27C | 1.0000 | 0.9960 | 0.8368 | 0.7242 | 0.4066 | 0.4029 | PASS | PASS (10/10) | PASS (9/10) | 0.4999 | 0.00099 | 7.97 Mbit/s | PASS | PASS |
| C | ss_1.08V_125C | 0.9924 | 0.9955 | 0.6031 | 0.6138 | 0.4438 | 0.4731 | PASS | PASS (10/10) | PASS (10/10) | 0.4997 | 0.00105 | 11.86 Mbit/s | PASS | PASS |
| C | ff_1.32V_-40C | 1.0000 | 0.9962 | 0.9745 | 0.6330 | 0.6143 | 0.8549 | PASS | PASS (10/10) | PASS (9/10) | 0.5000 | 0.00097 | 9.662 Mbit/s | PASS | PASS |

Rival C collapse counts: tt_1.20V_27C: mean 99.0, timeouts 0.381%; ss_1.08V_125C: mean 41.4, timeouts 0.000%; ff_1.32V_-40C: mean 121.3, timeouts 0.000%
