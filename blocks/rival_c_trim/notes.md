# rival_c_trim: rival C with a 5-bit drift trim (C's design of record, schematic level)

**What it is for.** The core of `blocks/rival_c` (16-stage even ring, NAND launch at n0, NOR
at n8, tap on n2, 8-bit ripple counter of sg13g2_dfrbp_1 + OVF; edge-racing TRNG paper
§II-A) with the fixed `wp_even` knob replaced by a 5-bit trim of the drift and a DIR output,
so that the on-die loop `blocks/rival_c_tune` holds the mean collapse count in its window
40..160 at every corner and on every die. The fixed-drift core leaves the window at 11 of 27
corners and on 30 of 40 dice at ss (blocks/rival_c/notes.md). C's rows of record (supply,
count window, current, bit rate, start-up, entropy, vN bias, the 40-dice count rows) are
this core's, with the loop closed. Schematic level: not laid out yet (issue 28).

## Circuit and sizes

`blocks/rival_c_trim/rival_c_trim.{spice,sch,sym}` are written by `make rival_c-netlist`
from the sizes in `shiver/cores/c/`. Ports EN, Q0..Q7, OVF, TRIM0..TRIM4 (in), DIR (out),
VDD, VSS. Ring, launch, taps and counter as `blocks/rival_c`, but every inverter PMOS is
0.45 um (no knob), and 16 header/switch PMOS (L 0.13) set the drift:

| element | stages | devices, W (um) at L 0.13 | what it does |
|---|---|---|---|
| trim bits 0-2 | 2, 4, 6 | per stage two equal headers on the PMOS source node vh<i>, one always on, one switched by TRIM<b> (1 = off: R -> 2R); W 2.795 / 1.12 / 0.56 (W/L 21.5 / 8.6 / 4.3) | a larger header resistance delays edge B's rise: a higher code is a more positive drift |
| trim bit 3 | 10 | one header W 0.43 (W/L 3.3) bypassed by a switch W 3.38 (W/L 26) that TRIM3 = 1 opens | the larger steps |
| trim bit 4 | 12, 14 | the same kind of header, W 0.46 (W/L 3.55), on two stages | two stages of bit 3's kind, so that its step is about twice bit 3's at every corner (a single header's step compresses as its R grows) |
| fixed headers | 3, 5, 11, 13 | one header each, W 0.87 (W/L 6.7) | slow edge A's rise by the same kind of element as the trim, so mid code sits near zero drift and both edges' headers track in temperature; what is left the loop follows (code 16 at tt 1.2 V: +4.9 / -1.0 / -13.8 ps/lap at -40 / 27 / 125 C, reports/rival_c_tune.md) |
| DIR | n9 | the dummy tap's inv_1 output | after collapse n9 = NOT n0, and n0 ends high when B caught A (drift < 0): the loop reads which side of zero the drift is on |

The steps add over stages (the lap's rise/fall asymmetry is a sum over stages); the headers'
gates are static, so the ring nodes carry no more load. Range: the fixed-drift core's drift
spreads -20.53 +- 24.14 ps/lap over 40 dice at ss (reports/rival_c_mc.md); the trim spans
-86.1 .. +63.3 ps/lap at ss (code 0 .. 31, nominal die) and -50.8 .. +46.4 at tt
(reports/rival_c_trim.csv). Lap at the settled code: 1347 ps at tt, 2158 ps at ss.
The headers carry no noise source in the noisy benches (their channel noise is left out).

## Figures of record (pre-layout)

tt = mos_tt 1.2 V 27 C, ss = mos_ss 1.08 V 125 C, ff = mos_ff 1.32 V -40 C. Settled codes of
the nominal die: tt 15, ss 16, ff 15 (`make rival_c-tune`, reports/rival_c_tune.md).

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| trim characterisation | 6 codes x 27 corners, 3 codes x 40 dice at tt and ss, plus every settled code | | | `make rival_c-trim`, reports/rival_c_trim.csv (noiseless ring-only races) |
| count / drift at the settled code (noiseless) | 77 / -3.97 ps/lap | 57 / -9.36 | 67 / -3.06 | same |
| sigma_stage; kappa_sep; zeta_sep | 227 fs; 3.50e-8; 2.45e-4 | 468 fs; 5.55e-8; 3.24e-4 | 138 fs; 2.57e-8; 2.32e-4 | `make rival_c-trim-jitter`, reports/rival_c_trim_jitter.csv (commit ab118fd542fb; 20 / 16 / 16 seeded races, keys `rival_c_trim|race|pre|<corner>|code<c>|run<k>`) |
| noisy count mean / sd | 86.40 / 9.76 | 59.56 / 5.69 | 70.94 / 7.39 | same |
| solver floor, share of kappa^2 | 1.92e-4 | 1.68e-5 | 1.0e-3 | same (limit 0.1) |
| generator with the loop, 10^6 bits: mean count; timeouts | 61.2; 0.001 % | 65.2; 0.011 % | 67.0; 0.000 % | `make bits`, reports/bits.md (figures from reports/rival_c_trim_jitter.csv) |
| codes after settling (share) | 14: 0.762, 15: 0.238 | 15: 0.034, 16: 0.833, 17: 0.133 | 14: 0.206, 15: 0.781, 16: 0.013 | same |
| **H_min model / MCV** | 0.9994 / 0.9947 | **0.9998** / 0.9960 | 0.9994 / 0.9944 | same; limit 0.9 at ss: PASS |
| vN bias; SP800-22 (1x10^6; 10x10^5; after vN) | 0.00018; PASS; PASS; PASS | 0.00216; PASS; **FAIL (8/10)**; PASS | 0.00033; PASS; PASS; PASS | same (commit 9a31dc1, the reduced loop); limit 0.01: PASS |
| bit rate | 1.143 Mbit/s | 1.143 | 1.143 | 1 LSB per T_RUN = 875 ns |
| 27 corners, whole core at each settled code | all start and collapse in the run; count 54 .. 104; current 9.68 .. 23.69 uA (ff 1.20 V 125 C); bit rate 1.143 Mbit/s; EN -> collapse 59 .. 199 ns; lap frequency rises +79 .. +192 %/V: lowest working supply 1.08 V | | | `make rival_c-trim-sweep`, reports/rival_c_trim_sweep.csv (noiseless, 10 ps) |
| second measurement at tt, ss, ff | count -1.8 .. -3.0 %, lap frequency -0.03 .. -0.19 %, EN -> collapse -2.5 .. -3.5 % against the ring-only race at the same code | | | reports/crosscheck.md ('trim sweep' pairs; ring-only races of `make rival_c-trim-settled`) |
| 40 dice, each at its own settled code | 40 of 40 in 40..160 (count 52 .. 156) | 40 of 40 (51 .. 143) | - | `make rival_c-trim-settled`, reports/rival_c_trim_settled.csv (seeds 20261216 + k, noiseless; a spread, never entropy) |
| 27 corners, noisy races at each settled code | noisy mean count 47.25 (ss 1.32 V 27 C) .. 120.94 (ff 1.20 V 125 C) | | | `make jitter-all`, reports/rival_c_jitter_all.csv (each row names its commit; several rows were run from a tree with uncommitted changes, "+dirty") |
| area | not laid out: estimate in the open rows | | | |

The generator (`shiver/cores/c/`, used by `make bits`): race after race the separation walk at
the loop's current code from the corner's plant (reports/rival_c_trim.csv), white jitter
kappa_sep per lap, the 1/f wander of the drift between races; the counter sampled at the end
of EN high (a count >= 256 sets OVF and delivers its LSBs as they are; a race that has not
collapsed delivers a fixed value); the loop model (tune.Loop, the reduced loop: a step on the second of two successive
out-of-window races) steps the code from each race's count, OVF and DIR; the first 1024 races from reset are not delivered. One LSB is kept.

Planted fault (`make rival_c-trim-fault`, reports/rival_c_trim_fault.md, re-run on the
reduced loop): ring stage 7 4x wide (the stage of the 14 that moves the drift most,
+91.7 ps/lap at tt). With the code frozen at the healthy settled code the count leaves the
window at 27 of 27 corners (5 .. 11 counts); at 17 of 27 the drift is still positive at code 0,
so no code reaches the window. Closed (model and gate level agree): FLAG at code 0 at tt,
ff 1.32 V -40 C and ff 1.08 V -40 C; settled at code 2 (count 79) at ss.

## Open (spec/unmet.toml)

- **area, estimate core + trim + loop pre** (issue 28): 1978 um^2, a lower bound, not laid
  out (the fixed-drift core's boundary 1358 um^2 + the reduced loop's 38 cells 617 um^2:
  5-bit code + one vote flop, LOCK and FLAG as gates, blocks/rival_c_tune/notes.md + the
  headers' gates 3 um^2) against 1500 (tests/test_rival_c_tune.py). Left: a compact
  floorplan of core + trim + loop, laid out whole; the core's boundary alone is 1358 um^2.
- **vn_bias, tt / ss / ff post** (issue 30): not measured; no post-layout jitter table
  (this block is not laid out, so it has no extracted noisy races).
- **bits_large_run, large post** (issue 30): no 10^8-bit streams post-layout at tt, ss, ff,
  for the same reason.
- **min_entropy, large pre; restart, large pre; sp800_22_large, large pre** (issue 28), from
  `make bits-large` (reports/bits_large.md, 10^8 bits a stream at each corner's settled code,
  commit 47f1a7a): model H_min below 0.9 at 3 of 27 corners (worst ss 1.20 V 27 C, 0.853; the
  90B check flags no corner); the SP800-90B restart sanity test fails at 8 of 27 corners (the
  loop run from reset, no warm-up discard); SP800-22 fails at 13 of 27 corners (the share of
  ones moves from one 10^6-bit sequence to the next; after the von Neumann corrector they pass).
- **max_step, sweep pre** (issue 30): the whole-core bench at 10 ps moves C's count, and so
  its current, by about 1 % when the step halves (measured on the fixed-drift core at ff,
  reports/core_step.md); the trim sweep above ran at 10 ps, so its current carries that error.

Not run or left out: the headers' channel noise; noisy races at codes other than each
corner's settled code and on the dice (the generator uses the settled code's noise there);
the current has no second bench; layout, DRC, LVS and extraction of core + trim + loop.
