# Rival A: fixed-seed Monte Carlo (spread, never entropy)

`make rival_a-mc` (`python -m shiver.corebench --mc-a`): 40 runs, kit mismatch library mos_tt_mismatch, run k seeded 20261216 + k (rndseed set before the circuit is sourced, as shiver.ringbench.mc_run), tt 1.2 V 27 C, **noiseless**. Each ring of the core alone with its buffer load (shiver.rival_a.ring_deck): fast ring 40 periods, slow ring 6 periods.

- f_fast: 2.889 GHz (sd 1.83 %, range 2.796..3.012)
- f_slow (= bit rate): 2.476 MHz (sd 0.50 %, range 2.455..2.5); runs below the bit-rate limit 1 Mbit/s: 0 of 40
- duty of the fast ring at f2 (the sampled pattern's share of ones before the sampler's decision skew): mean 0.4563, sd 0.0069, range 0.4384..0.4699
- ring currents: fast 31.15 uA (sd 1.92 %, range 30.16..32.35), slow 0.8367 uA (sd 7.49 %, range 0.6742..0.9638)

Mismatch moves each die's frequencies and duty; a die keeps its draw, so this spread is static: it is not counted as entropy. The duty offset is a static bias, removed by the von Neumann corrector (its row is held by the bit-generator runs). The sampler's own decision skew (rival_a.latch_char, a 28-run bisection per die) is not in this MC.

| run | seed | f_fast GHz | f_slow MHz | duty f2 |
|---|---|---|---|---|
| 0 | 20261216 | 2.8244 | 2.4734 | 0.4671 |
| 1 | 20261217 | 2.9733 | 2.4880 | 0.4559 |
| 2 | 20261218 | 2.9585 | 2.4668 | 0.4510 |
| 3 | 20261219 | 2.8803 | 2.4978 | 0.4675 |
| 4 | 20261220 | 2.8750 | 2.4664 | 0.4584 |
| 5 | 20261221 | 2.8729 | 2.4799 | 0.4540 |
| 6 | 20261222 | 2.9014 | 2.4679 | 0.4523 |
| 7 | 20261223 | 2.9861 | 2.4965 | 0.4452 |
| 8 | 20261224 | 2.8285 | 2.4579 | 0.4567 |
| 9 | 20261225 | 2.8614 | 2.4919 | 0.4511 |
| 10 | 20261226 | 2.8916 | 2.4767 | 0.4559 |
| 11 | 20261227 | 2.8630 | 2.4712 | 0.4536 |
| 12 | 20261228 | 2.8305 | 2.4629 | 0.4537 |
| 13 | 20261229 | 2.9088 | 2.4923 | 0.4609 |
| 14 | 20261230 | 2.9289 | 2.4686 | 0.4585 |
| 15 | 20261231 | 2.8762 | 2.4683 | 0.4384 |
| 16 | 20261232 | 2.7962 | 2.4996 | 0.4699 |
| 17 | 20261233 | 2.8221 | 2.4723 | 0.4560 |
| 18 | 20261234 | 2.8827 | 2.4595 | 0.4588 |
| 19 | 20261235 | 2.9602 | 2.4610 | 0.4449 |
| 20 | 20261236 | 2.8311 | 2.4817 | 0.4575 |
| 21 | 20261237 | 2.8161 | 2.4676 | 0.4594 |
| 22 | 20261238 | 2.8801 | 2.4772 | 0.4613 |
| 23 | 20261239 | 2.8386 | 2.4871 | 0.4573 |
| 24 | 20261240 | 2.9104 | 2.4888 | 0.4552 |
| 25 | 20261241 | 2.8633 | 2.4681 | 0.4567 |
| 26 | 20261242 | 2.8869 | 2.4734 | 0.4496 |
| 27 | 20261243 | 2.8360 | 2.4552 | 0.4563 |
| 28 | 20261244 | 2.9187 | 2.4873 | 0.4614 |
| 29 | 20261245 | 2.9214 | 2.4589 | 0.4565 |
| 30 | 20261246 | 2.9610 | 2.4783 | 0.4425 |
| 31 | 20261247 | 2.9407 | 2.4804 | 0.4602 |
| 32 | 20261248 | 2.9293 | 2.4792 | 0.4516 |
| 33 | 20261249 | 2.8353 | 2.4547 | 0.4698 |
| 34 | 20261250 | 2.8421 | 2.4720 | 0.4452 |
| 35 | 20261251 | 2.8558 | 2.4780 | 0.4600 |
| 36 | 20261252 | 2.9452 | 2.4992 | 0.4646 |
| 37 | 20261253 | 2.8949 | 2.4770 | 0.4573 |
| 38 | 20261254 | 2.9366 | 2.4720 | 0.4582 |
| 39 | 20261255 | 3.0124 | 2.4829 | 0.4600 |
