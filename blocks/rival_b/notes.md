# Rival B: delay-line sampling core: design note

Brief build-order step 4, issue 7. Theory: 000 ch. 7 (delay-line sampling) and
§3.3 (how jitter grows with dT); 001 §V (keeping LSBs of a Gaussian code).

## Architecture

| sub-cell | what | devices |
|---|---|---|
| `rb_fast` | the tapped line, closed into a 5-stage ring. Its 5 nodes are the taps. | 5 inverters, sg13_lv n 0.15/0.3, p 0.58/0.3 (W/L, um) |
| `rb_slow` | the jittery capture ring: 5 stages, long L | 5 inverters, n and p 0.15/10 |
| `rb_cbuf` | squares the slow edges: CLK = NAND(s0, s1) (two min inverters, a NOR2, an inverter) | 10 sg13_lv devices, L=0.13 |
| `rb_capture` | 5 x **sg13g2_dfrbp_1** (kit standard cell, by reference, RESET_B tied high), 4 x sg13g2_xor2_1 | stdcells |

BIT is the XOR of the 5 captured taps. Each transition of the ring flips exactly one node, so the XOR is the parity of the edge's position along the line. One fast period has 2N = 10 bins, rise and fall taken apart, and the labels alternate between bins. BIT is valid after CLK rises; the bit rate is f_slow. The core has no enable: both rings run free from power-up, and the benches start them from an `.ic` kick.

Why CLK = NAND(s0, s1) and not a buffered copy of one node: the flop's master latch is open while CLK is low. With a plain 50 % clock, the internal nodes of 5 flops follow the ~1 GHz taps half the time. At tt that made the fast ring plus flops draw **93 uA**, over the 80 uA row (first bench iteration). s0 and s1 are both high for about one slow stage delay, ~1/10 of the period, so CLK is low only ~7-10 % of the time. The measured duty is in `clk_high`, and the tt current fell to 42 uA (second iteration, wp = 0.42). The capture edge (CLK rising) is s1 falling.

Why wp = 0.58 um: the bit's static bias is the share of the period held by the odd bins. In the ring's firing order those bins are all the *falling* transitions (f0r, f1f, f2r, f3f, f4r, f0f, ...). So P(1) under a uniform phase = sum(fall delays) / period. Measured with the flops' D load at tt: wp = 0.3 gives rise/fall delays of 125/90 ps (P1 = 0.412), and wp = 0.42 gives 116/95 ps (P1 = 0.449). wp = 0.58 comes from extrapolating those two. That bias is static. It caps the worst-case min-entropy at -log2(max(P1, 1-P1)), however large the jitter, so it counts against the entropy row. It is not removed by adding noise.

## Sizing from the jitter model, and what the benches measured

Hand analysis (kit device parameters: `python -m shiver.devparams --short --wn 0.15 --wp 0.15 --l 10 --nring 5`):
the slow ring runs at 2.74 / 1.58 / 4.23 MHz (tt / ss 1.08 V 125 C / ff 1.32 V -40 C), with model kappa
1.39e-7 / 2.43e-7 / 8.7e-8 sqrt(s). The white jitter over one slow period, kappa*sqrt(T), is then 84 / 193 / 42 ps.
hmin_B needs about 0.77 x the tap delay.

The noisy transients (trnoise drain-current sources sized from `.noise` of each stage's own devices at each corner, through shiver.noise) measure a slow-ring kappa **2.1-2.8x above the model** at tt and ss: 3.0e-7 to 3.7e-7 at tt, 6.9e-7 at ss. This is an open disagreement between model and transient, left to the noise issue (4). The long-L devices' flicker corner is only 4-8 kHz, so the slow ring's jitter is white over the 0.1-100 us window, and the fit gives zeta ~ 0.

Measured by the noisy transients (`make rival_b`: 100 slow periods, 100 fast periods and 20 tap periods per corner). Full table: `reports/rival_b.md`.

| corner | f_slow | f_fast | sigma_w per bit | rise / fall tap delay | P1 (static) | I core | H_min model (worst case) |
|---|---|---|---|---|---|---|---|
| tt 1.2 V 27 C | 2.71 MHz | 0.94 GHz | 182 ps | 112 / 102 ps | 0.476 | 45.9 uA | 0.931 |
| ss 1.08 V 125 C | 1.56 MHz | 0.58 GHz | 483 ps | 175 / 168 ps | 0.491 | 24.8 uA | 0.973 |
| ff 1.32 V -40 C | 4.19 MHz | 1.39 GHz | 91 ps | 76 / 68 ps | 0.459 | **79.8 uA** | 0.914 |

What binds:
- **current at ff**: 0.2 uA of margin on the 80 uA row. The fast ring plus the flops' D-input nodes draw 77 uA of it. The next lever is a longer fast-ring L (0.35-0.4 um): that cuts current as 1/t_d, and sigma_w / t_d at ff still has room (91 ps against 72 ps).
- **H_min at ff, and bias everywhere**: the rise/fall inequality, not the jitter. At ss the jitter is 2.8x the tap delay.
- **raw SP800-22 fails** on 10^6 bits at every corner, on the bias (P1 0.46-0.49). After von Neumann: bias <= 0.0015 and all four tests pass.
- **planted fault** (slow-ring stage 0 widened 4x, ss): f_slow 1.56 -> 1.32 MHz, which still meets the 1 Mbit/s row. So the fault is **not caught** by the frequency limit, and `test_fault_wide_slow_stage_fails_bit_rate` fails, honestly. To catch it, f_slow at ss would have to sit within ~15 % of the limit (L ~ 12 um), which leaves little room for mismatch and supply.

Monte Carlo (40 runs, seed 20261216, tt, mismatch library): `reports/rival_b_mc.md`. f_slow sd 0.22 %, f_fast sd 1.0 %; tap non-uniformity mean 0.165 / worst 0.228 (bare ring); P1 sd 0.0034.

## Simulation cost (ratios)

- The slow-ring bench without the flops' clock pins runs ~6x faster than with them. The buffer isolates them, so they are left out of that bench.
- The fast ring with 5 dfrbp_1 on its taps is ~15x slower per simulated ns than the bare ring. So the fast ring's kappa comes from the bare ring over 100-300 periods, and tap delays and current from 20 periods with the flops.
- The trnoise step NT = t_stage/5, and ngspice's max step = NT/2. The slow bench needs `.option minbreak=1e-13`: without it, ngspice stopped with "timestep too small" at s0 after 5-20 us, with both gear and trap.

## Known limits and approximations

- The buffer (`rb_cbuf`) and the flops carry no noise sources, so their delays count as deterministic. That is conservative.
- Tap delays are measured at the VDD/2 crossings of the ring nodes. The flops' own rise/fall setup skew is not in them. The 128-bit transistor-level record (not done yet) would show it.
- sg13g2_dfrbp_1 is 13.92 x 3.78 um and sg13g2_xor2_1 is 3.84 x 3.78 um (kit LEF). That puts 263 + 58 = 321 um^2 of stdcell area in the capture block.

## Layout (blocks/rival_b/layout.py, reports/rival_b_signoff.md)

- **Rows on the 3.78 um stdcell pitch.** `shiver/layout/stdrow.py` `StdRow` is the row template with the kit cells' cross-section: rails Metal1 +-0.22 over ties, NWell 1.75-4.17 um, pSD 1.76-3.6 um. PMOS sit at y >= 2.06 (NW.c) and NMOS top at <= 1.44 (NW.d). An own segment therefore abuts a kit cell in the same row (R1: fast ring | 4 flops), and rows mirror about shared rails (R0/R1 share VDD). The shared VDD tie gets its contacts from one side only (R1 and its kit cells), because two rows of offset contacts merge into contact bars (CntB.*).
- **Long L.** The slow ring's 0.15/10 um devices are drawn unfolded: one 10 um poly per device, horizontal in the row. The `mos` primitive handles L = 10 um as drawn, and LVS extracts L = 10 um. A series fold would not survive LVS: the deck does not combine series devices. 5 stages take 55 um of R0's 60 um.
- **Clock gate NOR2.** NMOS in parallel, with drains on the outer columns joined by a Metal1 link above the NMOS. PMOS in series. Input B drops to the bottom Metal2 track, so that drop clears the output strap (the gate pitch is set by 2 x the Metal2 pitch, as in the row's NAND2).
- **Routing.** Inside a row: Metal2 on a bottom track (slow-ring loop, a1b) and T1/T2 above the PMOS straps (s1 and s0 to the gate), with Metal1 pick-ups to the gate pads. Between R1 and R2: a two-layer channel (Metal1 tracks packed left-edge first; Metal2 verticals from a Via1 on each kit pin, whose Metal1 is used as drawn). R2's x offset is searched so that no two verticals collide. RESET_B of each flop goes by Metal2 to its row's VDD rail. VSS and VDD rails are joined by Metal2 straps at the left edge.
- **Tap wiring (second floorplan).** The first floorplan (fast ring | F0..F3 in R1, F4 in R2) ran each tap up to ~50 um to its flop: the extracted taps carried 7-12 fF and the fast ring ran 3x slower than the schematic (tap delay 110 -> 342 ps at tt), which would cost the entropy row. Now the flops sit against the ring, each D pin facing it: R1 is F0 (turned 180 deg) | fast ring | F1 F2, and R2 holds F3 (mirrored about its vertical axis) and F4 with their D pins at a seam over the ring's right end (R2's offset is searched for no Metal2 collision, fewest tracks, then the seam nearest the ring). Which flop takes which tap is free, because BIT is the XOR of all five. A first try of this idea (F1 | ring | F2 F3, F0 | F4 in R2) left one tap at 8.4 fF, because it ran beside the long x01 track, and ss H_min came out at 0.894. The assignment used now gives tap nets of 1.9-3.8 fF (kpex 2.5D, wire + coupling). Tap delay at tt: 342 -> 180 ps (mean; pre-layout 107 ps). No schematic change, no tap buffers.
- **Result.** 62.85 x 16.37 um = 1028.9 um^2 (first floorplan 988.8 um^2; the channel needs 8 tracks instead of 6), DRC 0, LVS match with pins and sizes (own devices and the kit cells' transistors). CI: `tests/test_core_layouts.py`.
- **Entropy after layout.** `make rival_b-post` runs this note's noisy benches on the kpex netlist (`shiver.rival_b --post`; the other ring is held by a source, and the slow bench leaves out the flops as pre-layout): `reports/rival_b_postlayout.md`. Model H_min post-layout: **0.950 at ss** (the row's corner: PASS), 0.898 tt, 0.859 ff (below 0.9). ff core current post-layout: 68.5 uA.

## Sign-off figures completed (2026-12-16, wt-b)

**What CI now measures for B** (each is recorded with `figures.record` and held by `spec.check`):

| row | corner | value | test |
|---|---|---|---|
| bit_rate / core_current | tt post | 2.231 Mbit/s / 38.16 uA | `tests/test_rival_b_postlayout.py::test_post_layout[tt]` |
| bit_rate / core_current | ss post | 1.264 Mbit/s / 20.33 uA | `test_post_layout[ss]` |
| bit_rate / core_current | ff post | 3.510 Mbit/s / 67.74 uA | `test_post_layout[ff]` (68.46 uA with the old window, see below) |
| vn_bias | tt / ss / ff pre | 0.00171 / 0.00109 / 0.00118 (raw P1 0.476 / 0.491 / 0.470) | `tests/test_rival_b.py::test_vn_bias_with_measured_taps[...]` (10^6 generator bits, that corner's measured taps and noisy kappa) |
| vn_bias | tt / ff post | 0.00030 / 0.00031 (a second run: 0.00169 / 0.00113. The trnoise draws are not seeded, so the short-form noisy figures move from run to run. In the same two runs, ss post gave vN bias 0.00085 / 0.00104 and H_min 0.946 / 0.952) | `test_post_layout_vn_bias[tt,ff]` (short-form noisy benches on the kpex netlist, as the ss entropy test; only vn_bias is recorded: the min_entropy row binds at ss. The short form's model H_min there is 0.887 tt and 0.853 ff: below 0.9, as the long form in `reports/rival_b_postlayout.md`) |
| mc_spread (report) | ss post | sd of P1 0.0082 over 4 dice, H_min min 0.928, 0 of 4 below 0.9 | `test_mc_post_short_ss` |

Why CI had only ff post: the resim windows were sized for the first floorplan (fast ring 3.2x the schematic's period), so the fast/bg windows were ~1.8x longer than needed with the short taps. `layout.POST_FAST` = 1.8 now (f2's 25th rise still has >= 13 % of the window to spare at every corner). Accepted time points of the 5 windows: tt 33.9k, ss 57.5k, ff 23.8k (ff was ~35k: its 4 fast/bg windows were 3.2/1.8 = 1.78x longer). With that, all three corners cost about 3.3x the old ff-only test in steps. The shorter bg window moved ff post I_core from 68.46 to 67.74 uA (-1 %): bg current is now averaged over the same ~25 fast periods as the fast window, not a span twice as long that reached further into the slow cycle. On this machine (load ~18 on 8 cores) the whole post-layout test file took 7 min on 2 workers (kpex 72 s, ss 148 s, tt 104 s, ff 36 s, ss entropy 35 s, MC 23 s), plus 2 x ~45 s for the tt/ff vn_bias tests. `pytest -n 2 --dist loadfile tests/test_rival_b.py` took 96 s.

**Per-die min-entropy bound under mismatch** (`make rival_b-mc-post`, `reports/rival_b_mc_post.md` and `.csv`). Extracted (kpex) core, not the schematic: each die is a noiseless tap bench of the whole core (CLK low, the five flops' D load). Each corner uses its own kit mismatch library, with seeds 20261216 + k for 40 dice. H_min = `jitter.hmin_B(sigma_w, the die's 10 delays)`, where sigma_w is the corner's noisy post-layout figure, the same for every die. Each die costs ~1940 steps (77.5k steps per corner).

| corner | sigma_w | P1 mean / sd / range | H_min mean / min..max | dice below 0.9 |
|---|---|---|---|---|
| **ss 1.08 V 125 C** (the row's corner) | 614 ps | 0.4882 / 0.0058 / 0.478..0.499 | 0.949 / 0.921..0.974 | **0 of 40** |
| tt 1.2 V 27 C | 238 ps | 0.4709 / 0.0062 / 0.460..0.487 | 0.892 / 0.856..0.923 | **29 of 40** |
| ff 1.32 V -40 C | 121 ps | 0.4665 / 0.0085 / 0.451..0.479 | 0.851 / 0.819..0.882 | **40 of 40** |

Reading: at the slowest corner every die keeps the min_entropy row. The worst die has 0.021 of margin, against 0.050 for the nominal die. At ss the jitter is 2.1x the mean tap delay, so tap non-uniformity (0.17-0.32) and P1 (down to 0.478) cost little. At tt and ff the jitter is only 1.3x and 1.0x the tap delay, so each die's static split of rise and fall delays sets the bound. The nominal die is already below 0.9 there (0.899 tt, 0.859 ff). The spec row binds only at ss, so B passes it, but a die at tt/ff gives less than 0.9 bit per raw bit by the model. Someone who needs 0.9 at every corner needs a faster fast ring post-layout, or a post-processing rate to match.

Commands: `make rival_b-mc-post` (40 dice x 3 corners, 2 ngspice jobs); CI: `pytest -n 2 tests/test_rival_b.py tests/test_rival_b_postlayout.py`.

## 27-corner whole-core sweep (session 6): complete, one honest FAIL
`make cores-sweep` (B rows resumed with `python -m shiver.corebench --sweep --cores B --keep
--extremes-first --jobs 7`; reports/core_sweep.md): the whole core (rings, clock gate, five
dfrbp_1, XOR encoder, 2 fF on BIT and CLK), noiseless, 20 ps max step, 54k-156k accepted
steps a corner.  It starts at all 27 corners, so the supply row holds (1.08..1.32 V); the
worst bit rate is 1.561 Mbit/s at ss 1.08 V 125 C (margin 0.56 Mbit/s).
**core_current FAILs at ff 1.32 V -40 C: 80.55 uA (limit 80 uA, margin -0.55 uA).**  The CI
short-form bench of tests/test_rival_b.py (rings + flops, without the clock gate, the XOR
encoder and the output loads) reads 79.73 uA there; the whole core adds 0.8 uA.  The extracted
core draws 68.5 uA at that corner (its fast ring runs slower with the tap wiring), so the FAIL
is a pre-layout one; the row must hold on both.  Next ff corners: tt 1.32 V -40 C 66.1,
ff 1.32 V 27 C 73.0 uA.  Fix to try (not done): the fast ring's pmos 0.58 -> ~0.55 um
(about -3 % of the ring's C V f at ff), then the tt/ff entropy (already below 0.9 after layout)
and the ss post-layout entropy row must be re-measured; the ss row has 0.050 of margin.
test_corebench's B worst-corner test is a strict xfail that records the FAIL row in CI.
