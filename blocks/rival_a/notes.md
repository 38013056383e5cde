# Rival A: dual-oscillator sampling — design note

Theory: 000 ch. 6 (a fast ring sampled by a slow, jittery ring; only the
accumulated *white* jitter of one sampling period counts), 000 §6.5.1 (make the
slow ring deliberately jittery: starved, minimum width, low current).
Model: `shiver.jitter.hmin_A` — worst-case min-entropy of a 50 % square wave
sampled with white jitter sigma_w = sqrt(kappa_fast^2 + kappa_slow^2) *
sqrt(T_slow); H_min >= 0.9 needs sigma_w >= ~0.38 T_fast.

## Circuit (blocks/rival_a/rival_a.spice, .sch, .sym — all written by `python -m shiver.rival_a --netlist` from `shiver.rival_a.SIZES`)

| part | devices (W/L um) | role |
|---|---|---|
| fast ring | NAND2(EN) + 2 inv, n 0.15 (NAND 2x0.30 series) / p 0.30, L = 0.20 | the sampled phase; short L for a small T_fast |
| slow ring | NAND2(EN) + 2 inv, n 0.15 (NAND 2x0.30) / p 0.15, L = 12 | the jittery clock; long L -> sub-uA, weak-inversion switching, large kappa |
| data buffer | inv n 0.15 / p 0.65, L 0.13 (`d_wn`, `d_wp`; 0.70 before the post-layout re-centring) | f2 -> d; p width sets the sampler's rise/fall skew (see below) |
| clock buffers | inv 0.15/0.30 L 0.13 (cb1-cb3); BC4 0.30/0.60 (`c4_wn/wp`); BCK and BCT 0.45/0.90 (`c_wn/wp`) | s2 -> cb1 .. cb4 (`n_clk` = 4) -> clkb, cb4 -> always-on TG -> clk; the CLKO output inverter is driven from cb3 (clkb's phase), not from clkb |
| sampler | static transmission-gate master-slave DFF (12 devices) + Q buffer | Q = f2 at the rising edge of clk |
| pins | VDD VSS EN Q CLKO | CLKO = bit strobe (one raw bit per slow period) |

50 transistors, all sg13_lv_nmos/pmos; nothing ideal in the core.  A static
(not TSPC/dynamic) flop was chosen because the clock period is ~0.3–0.7 us and
a dynamic node would leak away at 125 C.  EN low stops both rings (NAND stages).

## Sizing from the model, and what the noisy benches say

Hand analysis (reports/milestone1_sizing.md, lead): fast 3-stage L=0.3, slow
L=14, H_min 0.917 at the slowest corner but 0.38 at ff — the model's slow-ring
kappa (1.5–2.9e-7) gives a thin margin.

Measured with trnoise sized from `.noise` (reports/rival_a_jitter.md):

* the **fast** ring's kappa agrees with the model within 16 % (meas/model 0.84–1.04);
* the **slow** ring's kappa is **2.3–3.0x the model** (3.5e-7 tt, 8.1e-7 ss,
  2.8e-7 ff).  Reason: the model's thermal term uses the square-law
  gm/I = 2/(VDD-Vt); the L = 12 um stage switches in weak/moderate inversion
  (`.noise` trip-point current 0.05–0.25 uA, white drain noise ~2qI), where
  gm/I ~ 1/(n Ut) is ~10x larger, i.e. ~3x in kappa.  This is a model
  limitation for starved rings, not a bench artefact: the noiseless floor of
  the same bench is kappa 2.3e-8 (3 % of the noisy figure, 0.1 % in variance).
* Flicker: zeta up to 1.3e-4 (slow ring, ss); corner dT (kappa/zeta)^2 ~ 40 us,
  far above one sampling period (0.26–0.71 us).  Flicker is not counted.

With the measured kappa the design has room, so the fast ring went from
L = 0.3 to L = 0.2 (smaller T_fast, more entropy at ff) and the slow ring from
L = 14 to 12 (bit rate margin at ss: 1.41 Mbit/s).

Earlier figures (first sampler, data buffer 0.15/0.30): T_fast 319 / 514 / 211 ps,
sigma_w 225 / 678 / 144 ps (tt/ss/ff).  Current netlist (data buffer p 0.70 loads f2 more;
re-run of `make rival_a-jitter`, same seeds): T_fast 347 / 557 / 229 ps, sigma_w 256 / 740 /
94 ps, slow-ring kappa 4.0e-7 / 8.8e-7 / 1.8e-7 (meas/model 2.6 / 3.3 / 1.9), fast-ring
kappa meas/model 0.94 / 0.61 / 1.02.  The slow ring is unchanged, yet its ff kappa came out
1.8e-7 against 2.8e-7 in the first CSV (commit c3a3ae6; same f_slow 3.902 MHz).  Not
investigated: it may be fit scatter over 400 periods or a change in the noise setup since;
ff (sigma_w/T_fast 0.41) is where it matters, ss is not sensitive to it.

**The jitter is not what limits this core — the sampler is.**  Once
sigma_w >> T_fast the sampled phase is uniform and P(1) tends to the
*effective duty* d_eff = duty(f2) + (dt_rise - dt_fall)/T_fast, the share of the fast
period in which the sampler returns 1 (dt = decision point of a rising / falling f2 edge
relative to clk, `latch_char`), so H_min tends to -log2(max(d_eff, 1 - d_eff)); the 0.9 row
needs |d_eff - 0.5| < 0.036.

First design: duty(f2) 0.46-0.47 and a 120-180 ps skew, d_eff 0.83-0.85, H_min 0.23-0.27: FAIL.
Fix, in two steps (measured at ss with the latch bench):

1. The skew was mostly the *clock*: the slow ring's s2 edge takes ns, and after two
   inverters clk still rose in 640 ps (10-90 %) at ss, so the TG's nmos and pmos turned off
   at different instants for rising and falling data.  Four inverters (`n_clk = 4`):
   183 -> 56 ps; six: 61 ps (no further gain — the rest is the data path).
2. The data buffer's p width sets how fast a rising d reaches the master: skew at ss
   56 / 23 / 14 / 6 ps for d_wp = 0.3 / 0.6 / 0.8 / 1.0 um.  The fast ring's high time is
   12-21 ps short of half a period (NAND stage), so d_wp = 0.7 leaves +4..+19 ps of skew
   that cancels most of it.

Result (reports/rival_a_entropy.md, `make rival_a-jitter`):

| corner | T_fast | sigma_w/T_fast | duty f2 | skew | d_eff | H_min |
|---|---|---|---|---|---|---|
| tt 1.2 V 27 C | 347 ps | 0.74 | 0.455 | 11.2 ps | 0.487 | 0.964 |
| ss 1.08 V 125 C | 557 ps | 1.33 | 0.464 | 18.6 ps | 0.497 | **0.991** (row PASS) |
| ff 1.32 V -40 C | 229 ps | 0.41 | 0.450 | 4.4 ps | 0.469 | 0.852 |

Re-run with the second-pass sizes (clock drivers 3x, CLKO off cb3, d_wp 0.65; `make
rival_a-jitter`, same seeds; 1.18 M accepted ngspice time points: noisy fast rings 3 x 300 k,
slow 3 x 60 k, 99 sampler runs 84 k): the skew is 15.1 / 24.9 / 6.8 ps, d_eff 0.501 / 0.511 /
0.482, and **H_min 0.997 / 0.970 / 0.934** (tt/ss/ff; ff was 0.852). Pre-layout core
(`make rival_a-core`): ff current 76.1 uA; bit rate 2.48 / 1.41 / 3.90 Mbit/s, unchanged.

This balances two asymmetries by sizing; it is not symmetric by construction and its
mismatch spread is not yet measured (40-run MC open).  A divide-by-2 was not built: it only
halves the skew's weight (skew / 2 T_fast) and a TG toggle flop at up to 4.4 GHz would add
well over the 3.8 uA left at ff.  A differential sense-amplifier sampler remains the
by-construction option if the MC spread of d_eff is too wide.

## Costs and margins

* Core current is set by the fast ring plus the d buffer toggling at f_fast:
  43.8 / 24.0 / **76.2 uA** (tt/ss/ff, whole-core noiseless bench, `make rival_a-core`).
  ff margin is only 3.8 uA before layout parasitics.  Fall-back if extraction breaks
  the row: fast ring L = 0.25 measures 64.8 uA at ff (duty 0.435, so d_wp must be
  re-centred), but then the planted fast-stage fault is no longer caught (76.0 uA).
* Planted fault: the fast ring's F1 inverter 4x wide gives 87.2 uA at ff -> the current
  row fails (caught, `test_planted_fault_fast_stage_widened_4x_fails_current`); the slow
  ring's stage 4x wide moves f_slow 1.41 -> 1.39 MHz only (strict xfail kept; the 4x gate load alone gives
  0.998 MHz, S2 4x 1.201, S0 4x 1.132 MHz: the wide stage's drive pays for its load; reports/rival_a.md).
* Bit rate = f_slow: 2.48 / 1.41 / 3.90 Mbit/s.
* Raw ones-fraction = d_eff (0.469-0.497); shiver.bitgen.RivalA reads it from the `duty`
  column of reports/rival_a_jitter.csv.  Raw 10^6-bit streams fail the SP800-22 frequency
  test at every corner (the bias), pass after the von Neumann corrector; vN bias <= 0.0011.

## Open

Layout (sign-off flow) not started for this core; 128-bit transistor-level
record not run; full 27-corner sweep, supply-step sensitivity and 40-run MC
not run.  See the report in the issue.

## Layout (issue 6)

`blocks/rival_a/layout.py` draws the whole core from `blocks/rival_a/rival_a.spice`. All
50 devices are our own `sg13_lv_nmos` / `sg13_lv_pmos` primitives (`shiver.layout.mos.mos`);
there are no kit cells. The GDS goes to `build/rival_a_layout/` only. Make targets are in
`mk/core_layouts.mk` (`rival_a-layout`, `-drc`, `-lvs`, `-pex`) and the CI test is
`tests/test_core_layouts.py and tests/test_rival_a_postlayout.py`.

* Floorplan: two rows on the 3.78 um stdcell cross-section (`shiver.layout.stdrow.StdRow`
  rails, ties and implants). R0 is mirrored, R1 is normal, and their VSS rails face one
  Metal1/Metal2 routing channel (`stdrow.Channel`, 10 tracks). Metal2 straps on the left
  edge join the two VSS rails and the two VDD rails. The EN, Q and CLKO pins sit on their
  channel tracks at the right edge; VDD and VSS are on the rails.
* Devices: one finger each, each on its own Activ island, NMOS in the lower half of the
  row and PMOS in the upper half. Each device has its own x range, so no two devices
  share one. Columns and gates are 480 nm apart, so every non-rail terminal drops on its
  own Metal2 vertical to the channel. Rail sources are Metal1 straps. A gate tied to a rail
  (the always-on clock TG) is a Metal2 vertical to that rail. R1's devices slide right
  until their verticals clear R0's. The slow ring's L = 12 um devices are drawn unfolded,
  12.9 um each: six are in R0 and two are in R1.
* Order: the fast ring comes first, then the data buffer and the master TG. The node d
  toggles at f_fast, so its wire sets the ff current: with the buffer only next to the
  ring and the TG far off in R1, d carried 9.5 fF and the post-layout ff current was
  84.7 uA (FAIL). With the TG next to the buffer, the current is 76.4 uA (PASS). After
  that come the slow ring and then the rest in netlist order, split into two rows of
  about equal length.
* Boundary: 97.93 x 13.68 um = 1339.7 um^2 (area row <= 1500 um^2: PASS, margin 160 um^2).
  The unfolded slow ring (8 x 12.9 um = 103 um of row) sets the width. Folding it, or
  packing N and P of the short devices into shared x ranges (as `StdRow.inverter`
  does), are the obvious savings. Neither has been tried.
* Sign-off: kit DRC (full deck, `--no_density`) 0 errors; kit LVS (deep) against the xschem
  LVS netlist of `rival_a.sch`: match, with pins VDD VSS EN Q CLKO and all 50 W/L
  identical. Planted faults in CI: a Metal1 bridge between the f0 and f1 tracks fails
  LVS, and a GatPoly stub 150 nm from the next gate pad fails DRC on Gat.b.
* Post-layout: see reports/rival_a_signoff.md. kpex 2.5D and the whole-core noiseless
  bench (`resim()`; the extracted subckt is wrapped with f2 and s2 brought out by name).
  The fast ring runs 2.5x slower after extraction (ff: 4.33 -> 1.69 GHz), because its
  nodes carry 2-5 fF of wiring against ~1.5 fF of device load. The entropy figures
  (d_eff, sigma_w/T_fast) have not been re-derived with the extracted rings.

## Entropy after layout (issue 6, `make rival_a-post-entropy`)

`python -m shiver.rival_a --post` runs the pre-layout entropy flow on the kpex 2.5D netlist
(`layout.extracted()`; `post_netlist` now brings out f0 f1 f2 s0 s1 s2 clk by name, found
from the devices by `ring_nodes`). `characterise`, `ring_deck`, `latch_char` and
`latch_deck` take `netlist_path`: each ring is measured *inside the extracted core*
(benches/rival_a_post_ring.tpl) with the same trnoise sources (from `.noise`) on its three
stage outputs; the other ring is held by a bench source (fast-ring run: s0 = 0, clk low,
master TG transparent; slow-ring run: f0 = 0). A first run with the slow ring free gave a
fast-ring "kappa" 5x too large: the sampler's clock state modulates the fast period
(sigma grew linearly with the lag: deterministic, not jitter), hence the hold. The sampler
is characterised on the extracted core with the fast ring broken at f0 and times taken at
f2's crossing (benches/rival_a_post_latch.tpl). Periods: 500 fast / 150 slow
(`POST_N_PERIODS`; inside the whole core a fast period costs far more than the isolated ring).

| corner | T_fast pre -> post | sigma_w/T_fast | duty f2 | skew rise-fall | d_eff | H_min pre -> post |
|---|---|---|---|---|---|---|
| tt | 347 -> 927 ps | 0.61 | 0.458 | 87 ps | 0.552 | 0.964 -> **0.858** FAIL |
| ss 1.08 V 125 C | 557 -> 1547 ps | 0.82 | 0.467 | 152 ps | 0.566 | 0.991 -> **0.822** FAIL (spec row) |
| ff 1.32 V -40 C | 229 -> 588 ps | 0.60 | 0.452 | 29 ps | 0.501 | 0.852 -> **0.997** PASS |

Finding: the **jitter is not the problem after layout** — the slow ring's kappa rose
(7.7e-7 / 1.29e-6 / 6.1e-7, its nodes carry 15-22 fF), so sigma_w/T_fast stays 0.6-0.8 and
H_min with a 50 % duty would be >= 0.998 at all three corners. What breaks the row is the
**sampler's rise/fall decision skew** on the extracted netlist: 87 / 152 / 29 ps
(pre-layout 11 / 19 / 4 ps). The clock nets clk/clkb carry 16-21 fF on min-size buffers and
m1 13.6 fF; at ss the clk->Q delay is 1.38 ns (pre 0.23 ns) and f2 must cross ~0.84 ns
(rising) / 0.99 ns (falling) before clk. The pre-layout balance (duty deficit ~-0.04 against
+skew) is overshot to d_eff 0.55-0.57. The ff corner improved only because its skew
happens to land on the duty deficit.

The table above is the first post-layout run (d_wp 0.70, minimum-size clock drivers). The
fix that followed is below.

## Fix of the post-layout sampler skew (issue 6, second pass)

Circuit (`shiver.rival_a.Sizes`, .spice/.sch regenerated with `make rival_a-netlist`; 50
devices as before, all own sg13_lv primitives):

1. **Clock drivers upsized.** BCK (-> clkb) and the always-on TG BCT (-> clk) went from
   0.15/0.30 to 0.45/0.90. BC4, which drives both, went to 0.30/0.60. cb1-cb3 stay at the
   minimum size: BC1 sees the slow s2 edge, so a wider BC1 would only add crowbar current.
   The clock toggles at 1-3 MHz, so this costs no measurable current. The single-finger
   devices keep their x ranges, so the **boundary does not change: 97.93 x 13.68 um =
   1339.7 um^2**.
2. **CLKO taken off clkb.** The bit-strobe inverter OC is now driven from cb3, which has
   clkb's phase, so CLKO keeps its polarity. clkb now loads only the four TG gates.
3. **d_wp re-centred** from 0.70 to 0.65 um. On the kpex core (quick bench, see below) d_eff
   was 0.501 / 0.494 / 0.461 (ss/tt/ff) at 0.70 and 0.548 / 0.539 / 0.502 at 0.50. At
   0.65 it is 0.511 / 0.503 / 0.470. That value is the one that keeps all three corners
   above 0.9. Post-layout, ss and ff move together at about 0.22 per um of d_wp, so no one
   width centres all three.

Layout: the floorplan is unchanged. A compact one was tried: fast ring, data buffer,
flop and clock chain in one contiguous run of row R1, over the slow ring in R0. clk and
clkb fell to 8.3 / 7.1 fF of wiring, against 16-17 fF in this floorplan. But the fast-ring
nodes and m1 went up: f0/f1/f2 5.2/4.0/5.8 fF against 3.8/2.3/4.5 fF, and m1 9.5 fF.
**The ff current failed at 90.7 uA.** In the sampling state (clk low, master transparent)
m1, m2 and m3 toggle at f_fast. Removing m1's extracted capacitors alone took the
transparent-state current from 105 to 87 uA. The first floorplan is kept: with 3x clock
drivers its 16-17 fF clock nets switch sharply enough.

Quick per-iteration check (not committed; build/iter/quick.py on the kpex netlist, one
step of the loop (tt, ss and ff) costs 156 k accepted ngspice time points). It runs `latch_char` on the
extracted core, plus a 40-period noiseless fast-ring run for T_fast and duty (these agree
with the noisy runs within 0.3 %), plus the ff whole-core bench for current.

Result, `make rival_a-post-entropy` (reports/rival_a_postlayout.md, 500 fast / 150 slow
periods, kpex 2.5D, 743.8 k accepted ngspice time points in all: noisy fast rings 3 x 75 k,
noisy slow rings 3 x 24 k, 105 sampler runs 90 k, noiseless cores 60 k / 90 k / 195 k at
ff / tt / ss):

| corner | T_fast | sigma_w/T_fast | duty f2 | skew rise-fall (was) | d_eff | H_min (was) |
|---|---|---|---|---|---|---|
| tt 1.2 V 27 C | 923 ps | 0.85 | 0.458 | 41 ps (87) | 0.503 | **0.991** (0.858) PASS |
| ss 1.08 V 125 C | 1542 ps | 1.26 | 0.468 | 66 ps (152) | 0.511 | **0.969** (0.822) PASS, spec row |
| ff 1.32 V -40 C | 585 ps | 0.55 | 0.453 | 10 ps (29) | 0.470 | **0.911** (0.997) PASS, margin 0.011 |

Whole extracted core, noiseless: bit rate 1.885 / **1.053** / 3.033 MHz (tt/ss/ff; ss was
1.047, margin 53 kHz); current 43.3 / 23.1 / **76.8 uA** (ff was 76.4, margin 3.2 uA).
10^6-bit streams (reports/rival_a_postlayout_bits.md): MCV H_min 0.986 / 0.963 / 0.912. Raw
SP800-22 fails on the bias (ones 0.504 / 0.512 / 0.470). All pass after von Neumann; vN
bias <= 6.2e-4.

Caveats:
* The slow ring's kappa in these runs is 1.08e-6 / 2.0e-6 / 5.6e-7, against 7.7e-7 / 1.29e-6
  / 6.1e-7 in the first post-layout run. The slow ring and its s2 load are unchanged.
  That is 150 periods per run, and the extracted netlist is numbered differently. The
  spread was not investigated. It does not limit H_min: with sigma_w/T_fast >= 0.55,
  H_min is set by d_eff.
* ff now binds, at margin 0.011: d_eff 0.470 where 0.9 needs about 0.465. ss, the
  spec row, has margin 0.069. The d_eff mismatch spread: see the next section (it is wide:
  about 40 % of dice fall below 0.9 at ss and ff).
* The ff current margin is 3.2 uA, about the same as before.

## Mismatch spread of d_eff and H_min (issue 6, sampler skew in the 40-run MC)

`make rival_a-mc-sampler` (`python -m shiver.corebench --mc-a-sampler`), reports/rival_a_mc.md
(section "Sampler decision skew under mismatch") and reports/rival_a_mc_sampler.csv.

Mechanism. This is the same fixed-seed MC as `make rival_a-mc`: run k is seeded 20261216 + k,
and rndseed is set before the circuit is sourced (`corebench.mc_run`). It runs on the kpex
core at tt, ss and ff. The kit has a mismatch library for each corner (cornerMOSlv.lib
`mos_ss_mismatch` and `mos_ff_mismatch` are the corner's parameters plus the agauss() draws of
w, l, delvto and factuo per device), so no tt deltas were carried over to the other corners.

One seed is one die only if every bench of that run draws the same value for the same device.
The agauss() draws follow the parse order, so both benches include the whole extracted core
and nothing else that draws:

* the fast ring inside the core, noiseless, with s0 held, gives T_fast and duty;
* `latch_char` on the core with f0 driven gives the skew; its new `mc_seed` argument runs each
  bisection deck under mismatch.

Checked: all 50 devices' delvto are identical in the two decks for one seed and differ for the
next seed (`tests/test_rival_a_mc.py`). The old split decks do not share a die: the sampler
deck alone drew TM's nmos delvto +22 mV, and the whole core drew -41 mV for the same seed.

sigma_w is the corner's white-jitter figure from the noisy post-layout benches. It is the same
for every die: mismatch is a static bias and never entropy. The nominal die reproduces
reports/rival_a_postlayout.md: H_min 0.9909 / 0.9692 / 0.9117 against 0.9908 / 0.9689 /
0.9112 (tt/ss/ff).

| corner | d_eff mean / sd / min..max | skew mean / sd | duty sd | H_min mean / sd / min | below 0.9 |
|---|---|---|---|---|---|
| tt 1.2 V 27 C | 0.499 / 0.030 / 0.431..0.550 | 37 / 26 ps | 0.008 | 0.933 / 0.046 / 0.813 | **10 of 40** |
| ss 1.08 V 125 C (spec row) | 0.505 / 0.039 / 0.413..0.570 | 57 / 57 ps | 0.009 | 0.911 / 0.059 / 0.770 | **16 of 40** |
| ff 1.32 V -40 C | 0.467 / 0.023 / 0.415..0.509 | 8 / 13 ps | 0.007 | 0.904 / 0.059 / 0.770 | **19 of 40** |

Cost, in accepted ngspice time points of the MC runs (the nominal die's runs are not
counted): ff 893 k (40-period rings, 10 bisection steps), ss 757 k and tt 759 k (15-period rings,
9 steps, 1.2 ps). The CI short form (4 dice at tt) costs 89 k; its dice match the 40-die run
within 0.0006 in d_eff with the finer settings.

**Finding: the nominal PASS hides a die yield problem.** H_min >= 0.9 needs d_eff within
0.465..0.535 at every corner, i.e. +-0.035. The sampler's rise/fall decision skew varies from
die to die with sd 13 / 26 / 57 ps (ff/tt/ss), which is 0.022 / 0.028 / 0.037 of T_fast. The
fast ring's own duty varies by only 0.007-0.009. So the skew is about 90 % of the d_eff
variance.

* ff: the nominal die sits at 0.470, at the window's edge, so about half the dice fail
  (19 of 40).
* ss: the nominal die is centred (0.511), but the spread is wide, so 16 of 40 fail.

Read at the die level, the spec row (judged at ss) holds for 24 of 40 dice. The datasheet's
PASS is for the nominal die only. No spec limit was changed. The von Neumann corrector still
removes the static bias from the output (vn_bias row); the spread is in the raw bit's bound.

No sizes were changed: there is no small fix. To keep 3 sigma inside +-0.035, a centred
design needs sd(d_eff) <= 0.012. At ss that is a skew sd of about 18 ps, against 57 ps now,
so the skew-setting devices would need about 10x their area (Pelgrom). Those devices are
probably:

* the master TG TM, n 0.15 x 0.13 um, sigma Vt about 28 mV;
* the master inverter M1, whose trip point decides the captured value;
* the data buffer BD's nmos, 0.15 x 0.13 um.

A Vt offset moves the rise and fall decision points in opposite directions, by offset / slew.
The skew sd follows the corners' edge times (13 / 26 / 57 ps), which fits that picture. **This
attribution is a hypothesis: no per-device sensitivity was run.** Larger devices load d and
m1, which toggle at f_fast, and the ff current margin is 3.2 uA. They also need a new layout,
kpex run and post-layout entropy run.

Other options, in the order I would try them:

1. Per-device sensitivity first (one delvto step per sampler device, at ss, with the
   nominal-die bisection: about 30 sampler runs per device). This finds the one or two
   devices that set the skew.
2. Upsize only those devices, and re-centre ff with d_wp. ff and ss move together with d_wp,
   so ff's nominal 0.470 also needs the duty deficit of the NAND stage fixed: for example, a
   NAND pull-up sized against the inverters. The current margin caps this option.
3. If upsizing cannot reach the target: a per-die trim of the data buffer's pmos width (2-3
   bits, about 0.02 d_eff per step at ss, about 0.22 per um). A die's bias is static and
   measurable from its ones-fraction, so a trim removes it. It costs a few devices and a
   test step.
4. A sampler that is symmetric by construction, such as a clocked sense amplifier on
   f2/f2b. Its input offset is still a mismatch term, so it would also need the MC.

Re-verify each option with `make rival_a-jitter rival_a-core` (pre-layout), then layout,
`make rival_a-post-entropy` and `make rival_a-mc-sampler`.


### Per-device sensitivity (done; reports/rival_a_mc.md "Per-device sensitivity")

`python -m shiver.rival_a --sens-post` at ss: +1 kit sigma of delvto on one device at a time (ngspice
`alter` on the PSP instance, sigma from the kit's sg13g2_moslv_mismatch.lib), skew by the nominal-die
bisection on the kpex core. The hypothesis above holds in part: the data buffer's nmos NBD
(-33.6 ps, 47 % of the variance), the master inverter's nmos NM1 (+26.4 ps, 29 %) and the master TG's
nmos NTM (-16.7 ps, 12 %) carry 88 %; all three are 0.15 x 0.13 um (sigma Vt 28 mV). The RSS, 48.9 ps,
is 86 % of the MC's 57 ps (delvto only; factuo/W/L make up the rest). The schematic sampler bench
(ideal 20 ps f2 edges) does not see it: RSS 7.6 ps there, matched by its own 40-die MC (6.9 ps). The
weak NBD pull-down (0.15 nmos against a 0.65 pmos, the d_wp that centres d_eff) gives d a slow falling
edge at ss, and a Vt step on a slow edge is a large time step; NM1/NTM are where that slow edge is
resolved. So pre-layout sampler figures cannot judge a fix to the spread; it must be checked on the
extracted core.

### Upsizing NBD, NM1, NTM: tried, not kept (core current fails at ff)

Tried: the three nmos scaled in W and L together by a (a^2 area, sigma Vt / a, W/L and so the drive
kept); `Sizes.d_wn/d_ln` (BD nmos) and `Sizes.m_wn/m_ln` (TM and M1 nmos) exist for this, defaults
unchanged (0.15 x 0.13).

* a = 3 (0.45 x 0.39 um), resized in place in a bench-only copy of the kpex core (same wiring;
  /tmp script, not kept): ss nominal d_eff 0.504 (T_fast 1625 ps, skew 53 ps), ff 0.501 (was 0.470:
  ff comes to the centre without a d_wp change). Skew sensitivity at ss after the change:
  NBD -8.3, NM1 +9.9, NTM -2.1, PM1 -11.5, PTM +5.2 ps; with the unchanged rest of the table the
  delvto RSS is 21 ps (from 49), i.e. ~24 ps MC-equivalent against 57 ps: d_eff sd at ss ~0.017,
  about 2 of 40 dice below 0.9 expected (16 now). Not measured by MC.
* the schematic netlist with a = 3: layout 1339.7 um^2 (unchanged: the row has room), kit DRC 0,
  LVS MATCH (50 devices); whole-core bench (`rival_a.core_runs`): ss bit rate 1.412 MHz (PASS),
  **ff 1.32 V -40 C core current 88.81 uA, limit 80 uA: FAIL** (76.13 uA now; f_fast 4.37 -> 3.90 GHz).
* a = 2 (0.30 x 0.26 um), ff current 82.68 uA: FAIL as well (f_fast 4.16 GHz).

So each um^2 of gate on f2/d/m1 costs ~27 uA at ff (about 12.7 uA for a = 3, 6.6 uA for a = 2:
the extra gate and junction charge toggles at f_fast, ~4 GHz, plus the BD crowbar on f2's slow
edges), and the 3.9 uA margin allows about a = 1.5 on NBD and NM1 only, which would bring the
skew sd to ~40 ps at best. The size change was reverted (netlist, schematic, layout as before);
pre-layout H_min, kpex and the MC were not run for it.

What is left (in order): (1) find current for the upsizing elsewhere in the fast path, e.g. a
smaller d_wp/BD together with a fast ring whose own duty is centred (the 0.65 um pmos in BD exists
only to pull d_eff up from the ring's 0.45 duty, and the slow d edge it makes is what turns NBD's
Vt into time), then a = 2-3 on NBD/NM1/NTM; (2) or the per-die trim of notes option 3; each then
through `make rival_a-jitter rival_a-core`, layout drc lvs, `--mc-a-sampler --mc-corners ss`
and `make rival_a-post-entropy`.

## The tt vN stream's SP800-22 proportion FAIL (8/10) in reports/rival_a_bits.md (checked, session 6)
The committed stream (seed 101, tt row of reports/rival_a_jitter.csv) fails the §4.2.1
proportion rule after von Neumann on one test only (runs, 8 of 10 pieces pass; the rule
needs 9).  The same generator with seeds 200..299 fails that rule on 1 of 100 streams
(seeds 1..20: 0 of 20), about the rate the rule's own false alarm gives for four tests
at alpha 0.01 on ten pieces; raw lag-1..3 correlations are below 1e-3.  A chance event
of that seed, not a defect of the stream; left as generated (no seed picked to pass).
