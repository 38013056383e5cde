# Rival A (dual-oscillator sampling): status and figures

Design note: blocks/rival_a/notes.md (the design as it is, every figure's origin).  The
figures below are copied from the generated reports named with them; those reports are the
record.  Figures not yet met: spec/unmet.toml.

## Entropy per raw bit at the three short corners

Generated tables: reports/rival_a_entropy.md (`make rival_a-jitter`, i.e.
`python -m shiver.rival_a --model --jitter`) and reports/rival_a_postlayout.md (`make
rival_a-post-entropy`, the same flow on the kpex-extracted core).  White jitter from the noisy
ring benches (seeded drain-current noise sized from `.noise` in the ring's own band, one run with
keys `rival_a|<fast|slow>|<pre|post>|<corner>|run0`, max step T/1800 for the slow ring; the
reports name the keys and the code commit), the fast ring's duty from the same noisy bench, the sampler's decision points from the
latch bench (`shiver.rival_a.latch_char`).  d_eff = duty(f2) + (dt_rise - dt_fall)/T_fast is
the share of the fast period in which the sampler returns 1; H_min =
shiver.jitter.hmin_A(sigma_w, T_fast, d_eff), worst case over the phase.  The same d_eff is
the `duty` column of reports/rival_a_jitter.csv / rival_a_postlayout.csv, which
shiver.bitgen.RivalA reads.

| corner | T_fast pre / post | sigma_w/T_fast pre / post | d_eff pre / post | **H_min pre / post** |
|---|---|---|---|---|
| tt_1.20V_27C | 344 / 924 ps | 0.39 / 0.19 | 0.501 / 0.503 | **0.912 / 0.286** |
| ss_1.08V_125C | 552 / 1543 ps | 0.46 / 0.22 | 0.510 / 0.511 | **0.944 / 0.394** |
| ff_1.32V_m40C | 227 / 586 ps | 0.37 / 0.15 | 0.481 / 0.470 | **0.828 / 0.112** |

**min_entropy row (>= 0.9 at the slowest corner): PASS pre-layout (0.944 at ss), FAIL after
layout (0.394 at ss; listed in spec/unmet.toml, issue 19).**  After layout the fast ring is
2.6-2.8x slower (its wiring) and the slow ring's white jitter is unchanged, so sigma_w/T_fast
falls below the ~0.39 a centred duty needs.  The 40-dice run on the extracted core
(reports/rival_a_mc.md) has every die below 0.9 at tt, ss and ff.

Kappa measured against the model (shiver.jitter with the kit's device figures): fast ring
0.79-1.01x, slow ring 1.14-1.72x, pre- and post-layout (table in reports/rival_a_postlayout.md).

Sampler design (why d_eff is near 0.5; blocks/rival_a/notes.md):
1. **Clock edge.** The slow ring's edge at s2 takes ns; four inverters before the clk/clkb
   split (`Sizes.n_clk = 4`) square it up (two left a 183 ps skew at ss, six gain nothing), and
   the clock drivers BC4 0.30/0.60, BCK and BCT 0.45/0.90 keep the extracted clock nets sharp.
2. **Data path centred on the ring's duty.** The data buffer's p width (`Sizes.d_wp` = 0.65 um)
   sets how fast a rising d reaches the master; its skew cancels most of the fast ring's
   duty deficit (NAND stage, duty 0.45-0.47).  A sizing balance, not symmetry by
   construction: the 40-dice run spreads d_eff with sd 0.023-0.039.
3. **Why not a divide-by-2.**  A toggle flop gives 50 % by construction but halves the
   sensitivity to skew only (skew / (2 T_fast)), and a TG flop toggling at up to 4.4 GHz would
   push the ff current well past 80 uA (the core is at 76 uA without it).  Not built.

Latch: clk->Q 84-247 ps pre-layout against 0.26-0.95 us slow periods; metastability resolves
long before the next strobe.

The behavioural generator (10^6 bits per corner; reports/rival_a_bits.md, `make
rival_a-bits`, and reports/rival_a_postlayout_bits.md): ones 0.500 / 0.511 / 0.481 pre-layout,
0.503 / 0.512 / 0.470 post-layout (tt/ss/ff); vN bias at most 0.0016 (PASS, limit 0.01).  The raw
streams fail SP800-22 at every corner (bias, and the correlation a small sigma_w/T_fast
leaves); after the von Neumann corrector only ss pre-layout passes the proportion rule.

## Other rows

| row | tt | ss (slowest) | ff (fastest) | source |
|---|---|---|---|---|
| core current (<= 80 uA) | 43.8 / 43.3 uA PASS | 24.0 / 23.1 uA PASS | 76.2 / 76.8 uA PASS (margin 3.2 uA post) | whole-core noiseless, pre / post-layout: reports/rival_a_core.md, reports/rival_a_postlayout.md |
| bit rate (>= 1 Mbit/s) | 2.48 / 1.885 Mbit/s PASS | 1.41 / 1.053 Mbit/s PASS | 3.90 / 3.033 Mbit/s PASS | f_slow, pre / post-layout |
| start-up EN -> first strobe | 399 / 530 ns | 702 / 949 ns | 256 / 332 ns | same benches |
| area (<= 1500 um^2) | 1339.7 um^2 PASS | | | layout boundary, reports/rival_a_signoff.md |
| 40-run MC | every die below 0.9 | every die below 0.9 | every die below 0.9 | reports/rival_a_mc.md (min_entropy per die, post-layout) |

The ff current margin is thin.  Measured fall-back: fast ring L = 0.25 um gives 64.8 uA at ff
(f_fast 3.37 GHz, duty 0.435; probe run of the core bench with `replace(SIZES, f_l=0.25)`), but
its duty would need the data buffer re-centred, and the planted fast-stage fault below would
then no longer be caught (76.0 uA).  Not adopted.

## Planted fault: one ring stage widened 4x

| fault | corner | figure | row | caught? | test |
|---|---|---|---|---|---|
| fast-ring inverter F1 4x wide (n 0.6 / p 1.2 um) | ff_1.32V_m40C | 87.2 uA (f_fast 4.33 -> 3.78 GHz) | core current <= 80 uA | **yes, FAIL as required** | `test_planted_fault_fast_stage_widened_4x_fails_current` |
| slow-ring inverter 4x wide | ss_1.08V_125C | f_slow 1.41 -> 1.39 MHz | bit rate >= 1 Mbit/s | no (listed in spec/unmet.toml) | `test_planted_fault_stage_widened_4x_fails_bit_rate` |

Physics: widening a fast stage 4x adds gate and drain capacitance switched at f_fast; the
ring slows by 13 % but C V f still rises by 11 uA.  Frequency does not fail: the bit rate is
f_slow, and the fast ring's frequency has no spec row of its own.  The catch depends on the ff
margin: with the fast ring at L = 0.25 the same fault measures 76.0 uA and passes the row (not
caught).  The slow stage widened 4x barely moves f_slow, so the brief's "frequency limit fails" does
not hold for this core.  Separated by a bench (session 6: the slow-ring bench of
`test_planted_fault_stage_widened_4x_fails_bit_rate`, ss 1.08 V 125 C, 12 periods;
`python benches/rival_a_stage_x4.py`): nominal 1.409 MHz; S1 4x wide 1.388 MHz (-1.5 %); S1's gate load alone 4x (three
dummy S1 inverters on n0, outputs open) **0.998 MHz (-29 %)**; S2 4x wide 1.201 MHz (-15 %);
the NAND S0 4x wide 1.132 MHz (-20 %).  Each L = 12 um stage is loaded by the next stage's gate,
so a wide stage's own 4x drive nearly pays for the 4x load it puts on the stage before it; no
single stage widened 4x takes f_slow below 1 Mbit/s (the best case, S0, leaves 13 % margin).
