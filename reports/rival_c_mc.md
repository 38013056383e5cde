# Rival C: fixed-seed Monte Carlo of the collapse count and ring frequency

Command: `make rival_c-mc` (`python -m shiver.rival_c --mc`).  40 runs per corner, seeds 20261216 + k (spec row mc_spread), kit mismatch library (<corner>_mismatch, agauss drawn at parse time after `set rndseed`), noiseless ring-only race (the pre-layout short form).  Count = laps to collapse (>= 256 = timeout); f_lap = 1 / lap time of an edge round the 16-stage ring.  Mismatch moves the die's designed drift: **a spread, never counted as entropy**; holding the window is the next release's tuning loop.

| corner | runs | count median | count mean (excl. timeouts) | count sd (excl. timeouts) | count min / max | timeouts | in window 40-160 | f_lap mean | f_lap sd/mean | drift mean / sd ps/lap |
|---|---|---|---|---|---|---|---|---|---|---|
| mos_ss_1.08V_125C | 40 | 24 | 43.8 | 45.5 | 11 / >=256 | 1 | **10 of 40** | 490.2 MHz | 0.80 % | -20.53 / 24.14 |

Counts per seed: mos_ss_1.08V_125C: 209 271 13 51 22 31 25 32 14 73 91 25 18 125 76 15 17 17 11 11 23 159 15 132 20 37 11 21 78 17 17 20 17 22 29 24 74 70 15 31

mos_tt not run in this session: a tt race is about 5x the cost of an ss one on this machine. `make rival_c-mc` runs tt and ss.
