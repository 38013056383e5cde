# Rival C: post-layout re-simulation (kpex 2.5D)

Command: `make rival_c-post` (`python -m shiver.rival_c --post`).  Extracted netlist: `blocks/rival_c/layout.py` `extracted()` (klayout-pex 2.5D, CC mode) renamed by `post_netlist()` (ring nets found from the extracted devices' topology).  Pre-layout: the short-form race bench (ring + taps, no counter).  Post-layout: the same bench on the whole extracted core, counter flops included (count from the flops; watchdog stop at collapse; T_STOP 600 ns, max step 5 ps).  Core current: the collapsed race's own supply charge (ring + counter) once per run period T_RUN = 875 ns; a race that does not collapse: the core running 40 laps, all period.  Bit rate: 1 LSB per T_RUN when a 256-lap timeout fits T_RUN.  Code commit 42cc8bf2bf14.

| corner | count pre | count post | window 40-160 (post) | lap pre/post ps | drift pre/post ps/lap (first 20 laps) | separation start/end post ps | bit rate post | I_core post | current row |
|---|---|---|---|---|---|---|---|---|---|
| mos_tt_1.20V_27C | 93 | 73 | PASS | 1267 / 1944 | -2.91 / -6.24 | 932 / 422 | 1.14 Mbit/s (timeout fits) | 18.7 uA (running 116.3 uA) | PASS |
| mos_ss_1.08V_125C | 41 | 50 | PASS | 2037 / 3186 | -12.76 / -13.87 | 1494 / 183 | 1.14 Mbit/s (timeout fits) | 11.2 uA (running 61.5 uA) | PASS |
| mos_ff_1.32V_m40C | 120 | 104 | PASS | 854 / 1279 | -1.31 / -2.60 | 621 / 188 | 1.14 Mbit/s (timeout fits) | 30.5 uA (running 202.0 uA) | PASS |

Noisy races on the extracted netlist at mos_ss_1.08V_125C: 4 runs, counts 52 51 48 53; sigma_stage 649 fs; model (edge-racing TRNG paper eqs. 8-9) mean 50.0, sd 2.26; **H_min (1 LSB) 1.000** (spec >= 0.9).  Seeded noise (shiver.noisesrc), stream keys rival_c|race|post|mos_ss_1.08V_125C|run0..3 (+ |<device>).  Solver floor (run 0's deck at amplitude 0): sigma_stage 3.48 fs, count 50, share of kappa^2 2.88e-05 (< 0.1 required).

