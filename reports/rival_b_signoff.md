# Rival B core: layout and sign-off (issues 7 and 5)

Layout: `blocks/rival_b/layout.py` (row machinery: `shiver/layout/stdrow.py`). GDS under
`build/rival_b_layout/` only. The kit standard cells are copied from
`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds` at build time,
and their LVS subckts from the kit CDL. No copy of either is committed.

| item | result |
|---|---|
| floorplan | R0: slow ring (5 x n/p 0.15/10 um, L drawn unfolded) + clock gate (own, 10 devices); R1 (mirrored, shares VDD with R0): F0 (turned 180 deg) \| fast ring (own) \| F1 F2 (dfrbp_1); 8-track Metal1/Metal2 channel; R2: xor2_1, F3 (mirrored about its vertical axis) \| F4, 3 x xor2_1, with the F3\|F4 seam over the ring. Every flop's D pin faces the ring (second floorplan, below) |
| boundary | 62.85 x 16.37 um = **1028.9 um^2** (spec `area` <= 1500 um^2: PASS, margin 471 um^2; recorded as `figures.record('B', 'area', 'layout', ...)`). First floorplan: 988.8 um^2 |
| kit DRC (`run_drc.py`, every rule group but density, antenna included: `--no_density --antenna`) | **0 errors** |
| ties: kit LU.d / LU.d1 (tie Activ <= 6 um beyond a contact), `signoff.tie_runs` on the GDS (CI) | longest run 0.65 um (was 12.5 um: R0's VDD tie beyond R1) |
| kit LVS (`run_lvs.py --run_mode=deep`: hierarchical: in the kit's flat mode the stdcell pin labels flatten into the top cell and rename B's and C's ports: flat mode on this layout extracts the ports `VSS RESET_B|VDD Q_N ... BIT|X ...` and ends in "Netlists don't match", `test_lvs_mode_is_deep_because_flat_renames_b_ports`; strict top ports) vs the xschem LVS netlist of `rival_b.sch` + kit CDL `sg13g2_dfrbp_1`, `sg13g2_xor2_1` | **match**: pins VDD VSS BIT CLK, no device, net or pin mismatch, stdcell transistors compared (no black box) |
| planted faults (CI, `shiver.layout.faults`; each a gate on record, `B fault_<name> fault layout`) | short: Metal1 bridge between slow-ring gate wires s1/s2 -> LVS fails; poly: GatPoly stub 150 nm from the next gate -> DRC `Gat.b`; missize: slow-ring stage 2 NMOS S.MN2 drawn L = 10.01 um (L + 10 nm) -> LVS names S.MN2 and L (10.01 vs 10 um), no other device, no pin; open: the pick-up Via1 of slow-ring stage 3 left out (its gate floats off s2; the GDS differs by that Via1 alone) -> LVS fails on s2. The missize and open layouts: DRC 0 errors (checked by hand) |
| CI | `tests/test_core_layouts.py -k 'b]'`: 4 tests pass (DRC 0, LVS match, area row, both faults caught), 70 s on 2 workers on a loaded machine (load ~22 on 8 cores) |

Density and fill rules are off because they apply only to a finished tile. No rule is waived.

Where the area goes: the 10 L = 10 um devices set the width of R0 (5 stages x 10.95 um = 55 um). R1 holds 3 flops and the fast ring (48 um), R2 2 flops and 4 XORs (43.2 um). The 8-track channel is the rest of the height; two more tracks than the first floorplan's 6 (+40 um^2) are the price of the short taps.

## Tap wiring: second floorplan (issue 7)

The first floorplan (fast ring | F0..F3 in R1, F4 in R2, 988.8 um^2) ran the taps up to ~50 um through the channel to their flops. The extracted tap nets carried 6.8-12.4 fF, the fast ring ran 3.0-3.2x slower than the schematic (tap delay 110 -> 342 ps at tt), and the post-layout entropy would have failed at tt and ff. The flops now sit against the ring, each D pin facing it (kit cells turned 180 deg or mirrored about their vertical axis). Which flop takes which tap is free, because BIT is the XOR of all five; LVS sees the same netlist. Three trials, each DRC 0 / LVS match, kpex 2.5D total capacitance on each tap net (wire + coupling; gate and diffusion are in the device models):

| floorplan | area | tap nets (fF) |
|---|---|---|
| first: ring \| F0..F3; F4 in R2 | 988.8 um^2 | 6.8-12.4 (tt tap delay 342 ps) |
| F1' \| ring \| F2 F3; R2: F0' \| F4 over the ring | 971.0 um^2 | 2.2, 2.3, 3.0, 3.6 and **8.4** (the f0 wire ran beside the long x01 track: 2.3 fF of coupling). Noisy post-layout H_min 0.894 at ss: FAIL |
| **now**: F0' \| ring \| F1 F2; R2: F3' \| F4 over the ring | 1028.9 um^2 | **1.9, 2.5, 3.0, 3.0, 3.8** (tt tap delay 180 ps mean, 154-201 ps) |

No schematic change: the tap buffers the issue allowed as a fallback were not needed (and at ~1 GHz each buffered tap wire would cost about C V f = 3 fF x 1.32 V x 1.3 GHz = 5 uA at ff).

## Post-layout (kpex 2.5D, whole core, noiseless, short windows)

kpex (`kpex --pdk ihp_sg13g2 --2.5D`) extracts the whole core in about 2 min. The result has 389 coupling and ground capacitances, and the stdcells are extracted as well. `resim()` in `blocks/rival_b/layout.py` runs the same decks on two netlists:
- pre-layout: the schematic's four blocks (`rb_fast`, `rb_slow`, `rb_cbuf`, `rb_capture`) plus the kit stdcell netlist;
- post-layout: the kpex subckt, bound by port name.

`post_netlist()` changes only names. It renames `\$I35` to `nI35` and adds the slow-ring nodes to the port list so that `.ic` can reach them. It finds the ring nodes from the devices: the slow ring as the inverters with L = 10 um, the fast ring as the 0.15/0.3 um NMOS, and s0/s1 as the two slow nodes that drive the clock gate. One transient of the whole core, with a ~1 GHz ring running for 3 slow periods, did not finish in 20 min. Each corner therefore runs five short windows instead, all started from a `.ic` ring state with `uic`:

- **slow**: fast tap f0 held at 0 by a source. The run covers 5.6 slow periods, max step 200 ps. f_slow is taken from CLK rises 2..5 (3 periods). The window also gives the CLK-high share and I(VDD) minus i(Vhold), because the fast stage driving f0 fights the source and its current is subtracted.
- **fast** (CLK high, then CLK low): everything runs for 27 fast periods, max step 10 ps, with two sources holding the clock gate's slow inputs s0, s1 at the state's values, so that CLK stays high or low through the window (`resim()` checks the window's mean v(CLK) within 2 % of its rail). f_fast is taken from tap f2 rises 5..25 (20 periods), along with I(VDD) over the same span.
- **bg** (CLK high, then CLK low): the same state and holds as the fast window with f0 held too, giving the current of everything except the fast ring in that window (the s0/s1 holds' currents are the same in both windows and cancel).
- I_core = I_slow + sum over the two CLK states of (CLK share) x (I_fast - I_bg). Tap delay = 1/(10 f_fast), the mean of the 10 transitions.

Max-step check of the first floorplan (post-layout, tt): f_fast is 292.83 MHz at 10 ps and 292.90 MHz at 2.5 ps (-0.02 %). f_slow is 2.2322 MHz at 200 ps and 2.2327 MHz at 50 ps (-0.02 %). Pre-layout tt f_slow at 200 ps (2.7114 MHz) agrees with the noisy bench in `reports/rival_b.md` (2.712 MHz).

Command: `make rival_b-resim` (= `python blocks/rival_b/layout.py resim tt ff ss`; kpex plus about 10 min of ngspice on 2 cores). It prints this table and writes `build/rival_b_layout/resim/resim.json`. Until 2026-12-17 the fast and bg windows did not hold s0, s1: started from the CLK-low state, the slow ring raised CLK within the window (mean v(CLK) 0.88 V of 1.2 V at tt pre-layout), so the CLK-low share weighted a mostly CLK-high current and I_core read 43.15 / 75.79 / 23.22 uA pre-layout (tt / ff / ss) against the whole core's 46.37 / 80.55 / 24.98 uA (`reports/core_sweep.csv`), and 38.48 / 68.46 / 20.47 uA post-layout. The cross-check of the current row found it (`reports/crosscheck.md`): the whole core at tt draws 42.0 uA while CLK is high (this window: 42.2 uA) and 105.6 uA while CLK is low (the five flops' masters follow the taps; the old window: 57.1 uA).

**Current floorplan (1028.9 um^2), re-run 2026-12-17** with `make rival_b-resim` (kpex of the committed layout, noiseless split windows with CLK held in each window's state, 2 ngspice processes):

| corner | f_slow = bit rate pre / post (MHz) | f_fast pre / post (MHz) | tap delay pre / post (ps) | I_core pre / post (uA) | CLK high share pre / post |
|---|---|---|---|---|---|
| mos_tt_1.20V_27C | 2.711 / 2.231 | 908.1 / 548.5 | 110.1 / 182.3 | 46.16 / 39.85 | 0.932 / 0.925 |
| mos_ff_1.32V_m40C | 4.191 / 3.510 | 1342.5 / 833.4 | 74.5 / 120.0 | 80.37 / 70.65 | 0.928 / 0.923 |
| mos_ss_1.08V_125C | 1.560 / 1.264 | 566.9 / 334.3 | 176.4 / 299.2 | 24.93 / 21.16 | 0.937 / 0.931 |

Max-step check (post-layout, tt): f_fast 547.90 MHz at 10 ps vs 548.35 MHz at 2.5 ps (-0.08 %); f_slow 2.2308 MHz at 200 ps vs 2.2312 MHz at 50 ps (-0.02 %).

```
bit_rate      mos_tt_1.20V_27C pre-layout limit >= 1 Mbit/s      brief 'at least 1 Mbit/s'  measured 2.711 Mbit/s   margin 1.711 Mbit/s   PASS
core_current  mos_tt_1.20V_27C pre-layout limit <= 80 uA         brief 'at most 80 uA'  measured 46.16 uA       margin 33.84 uA       PASS
bit_rate      mos_tt_1.20V_27C post-layout limit >= 1 Mbit/s      brief 'at least 1 Mbit/s'  measured 2.231 Mbit/s   margin 1.231 Mbit/s   PASS
core_current  mos_tt_1.20V_27C post-layout limit <= 80 uA         brief 'at most 80 uA'  measured 39.85 uA       margin 40.15 uA       PASS
bit_rate      mos_ff_1.32V_m40C pre-layout limit >= 1 Mbit/s      brief 'at least 1 Mbit/s'  measured 4.191 Mbit/s   margin 3.191 Mbit/s   PASS
core_current  mos_ff_1.32V_m40C pre-layout limit <= 80 uA         brief 'at most 80 uA'  measured 80.37 uA       margin -365.4 nA      FAIL
bit_rate      mos_ff_1.32V_m40C post-layout limit >= 1 Mbit/s      brief 'at least 1 Mbit/s'  measured 3.51 Mbit/s    margin 2.51 Mbit/s    PASS
core_current  mos_ff_1.32V_m40C post-layout limit <= 80 uA         brief 'at most 80 uA'  measured 70.65 uA       margin 9.351 uA       PASS
bit_rate      mos_ss_1.08V_125C pre-layout limit >= 1 Mbit/s      brief 'at least 1 Mbit/s'  measured 1.56 Mbit/s    margin 560.5 kbit/s   PASS
core_current  mos_ss_1.08V_125C pre-layout limit <= 80 uA         brief 'at most 80 uA'  measured 24.93 uA       margin 55.07 uA       PASS
bit_rate      mos_ss_1.08V_125C post-layout limit >= 1 Mbit/s      brief 'at least 1 Mbit/s'  measured 1.264 Mbit/s   margin 264.2 kbit/s   PASS
core_current  mos_ss_1.08V_125C post-layout limit <= 80 uA         brief 'at most 80 uA'  measured 21.16 uA       margin 58.84 uA       PASS
```

First floorplan (988.8 um^2), for comparison: post-layout f_fast 292.8 / 453.9 / 175.5 MHz, tap delay 341.5 / 220.3 / 569.6 ps, I_core 34.97 / 62.86 / 18.50 uA, bit rate 2.232 / 3.512 / 1.265 MHz (tt / ff / ss). The second floorplan's short taps make the fast ring 1.8-1.9x faster than the first's post-layout (tap delay 1.65-1.70x the schematic's instead of 3.0-3.2x); the cost is current (ff 62.9 -> 68.5 uA in the windows of then, 70.65 uA with CLK held: 9.35 uA of margin).

Current floorplan, ff (then `tests/test_rival_b_postlayout.py::test_ff_post_layout`, now `test_post_layout[ff]`, kpex of the layout as committed, noiseless windows): f_slow = bit rate **3.510 MHz**, f_fast 833.4 MHz (pre 1342.5), tap delay 120.0 ps (pre 74.5, first floorplan 220.3), CLK high share 0.923, **I_core 70.65 uA** (limit 80 uA: PASS, margin 9.35 uA; first floorplan 62.86 uA in the windows of then, pre-layout 80.37 uA: FAIL, listed with the sweep's 80.55 uA).

```
bit_rate      mos_ff_1.32V_m40C post-layout limit >= 1 Mbit/s      measured 3.51 Mbit/s    margin 2.51 Mbit/s    PASS
core_current  mos_ff_1.32V_m40C post-layout limit <= 80 uA         measured 68.47 uA       margin 11.53 uA       PASS
```

**Reading (first floorplan; the second is in the sections above and below).**
- **Bit rate** drops by 18-19 % after layout. The clock gate's input wires load s0/s1 (9.1 and 8.0 fF extracted), and CLK carries 11.6 fF. The bit rate still holds at ss, with 265 kbit/s of margin.
- **The fast ring is 3.0-3.2x slower after layout.** Each tap carries 6.8-12.4 fF of extracted wire capacitance (the taps run through the channel to the flops), against the few fF of gate load the schematic has. Because the ring is slower, core current falls: at ff it is 62.9 uA post-layout against 75.8 uA pre-layout, so **the tight ff current row is not broken by parasitics**.
- **The tripled tap delay threatens the entropy row.** The post-layout entropy has not been re-measured. As a rough estimate, we kept each corner's noisy-bench kappa (`reports/rival_b.md`), set sigma_w = sqrt((kappa_s^2 + kappa_f^2)/f_slow_post), and took the 10 taps as uniform at the post-layout tap delay. `shiver.jitter.hmin_B` then gives about 0.70 at tt, 0.45 at ff and 0.98 at ss. The pre-layout figures were 0.93, 0.91 and 0.97. This estimate is not a spec figure. If it is right, `min_entropy` fails post-layout at tt and ff; at ss, the corner that binds the spec row, it still holds. Candidate fixes: short tap wires (flops placed against the ring), or a buffer per tap.

## Entropy after layout (noisy post-layout benches, issue 7)

`make rival_b-post` (mk/rival_b_post.mk, in `make all`) runs kpex and then the noisy benches of `shiver/rival_b.py` on the extracted netlist (`--post`: the same trnoise sources sized from .noise, the other ring held by a source), 400 slow periods and 10 loaded fast periods per CLK state per corner, and drives `shiver.bitgen` with the post-layout figures for 10^6 bits per corner. Full table: `reports/rival_b_postlayout.md`.

| corner | kappa_s pre / post | tap delay pre / post (mean, ps) | non-uniformity pre / post | H_min model pre / post | vN bias post |
|---|---|---|---|---|---|
| tt 1.2 V 27 C | 2.99e-7 / 3.55e-7 | 106.8 / 179.7 | 0.099 / 0.257 | 0.931 / **0.898** | 0.00023 |
| ss 1.08 V 125 C | 6.02e-7 / 6.90e-7 | 171.6 / 295.6 | 0.040 / 0.207 | 0.973 / **0.950** | 0.00087 |
| ff 1.32 V -40 C | 1.86e-7 / 2.26e-7 | 71.9 / 117.9 | 0.123 / 0.281 | 0.914 / **0.859** | 0.00155 |

The `min_entropy` row (limit 0.9, at the slowest corner) holds at ss post-layout: 0.950, margin 0.050 (the row takes the smaller of the model and the stream's MCV estimate; the model is the smaller at every corner). Shown as the pre-layout report does at every corner, it **fails at tt (0.898, margin -0.002) and ff (0.859, margin -0.041)**: the fast ring is still 1.6-1.7x slower than the schematic with the short taps. SP800-22 fails on the raw streams (rise/fall bias, as pre-layout) and passes after von Neumann at all three corners.

CI: `tests/test_rival_b_postlayout.py::test_ss_post_layout_entropy` is the short form at ss (200 slow periods, 6 fast periods per CLK state, 10^6 bits): H_min 0.947 (PASS), vN bias 0.0002, recorded as `B min_entropy / vn_bias '<corner> post-layout'`. It takes 257 s (2 ngspice jobs, with the machine at load ~22 on 8 cores), plus the kpex it shares with the ff test (77 s). tt and ff were not added to CI: they would cost about as much each again.

CI (noiseless): `tests/test_rival_b_postlayout.py::test_ff_post_layout` runs kpex, binds the ports by name, runs the ff post-layout windows and records and holds the two rows. It took 92 s on 2 workers (`pytest -n 2 -m "not slow"`) on the first floorplan. On the current floorplan (fast ring 1.9x faster post-layout, so more steps per window) it took 532 s plus 52 s kpex, run alone with `-n 1` on a machine at load ~22 on 8 cores. It gave 68.46 uA on a second run (68.47 uA on the first). The max-step check and the tt/ss and pre-layout sides are marked `slow` and run under `make rival_b-resim`.

**Update (2026-12-16): CI now runs tt, ss and ff post-layout** (`test_post_layout[tt,ss,ff]`). The resim fast/bg windows were sized for the first floorplan (3.2x the schematic's fast period); `layout.POST_FAST` = 1.8 fits the second floorplan (1.60-1.70x measured, >= 13 % spare). Accepted time points of the 5 windows: tt 33.9k, ss 57.5k, ff 23.8k (ff was ~35k). Measured: tt 2.231 Mbit/s, 38.16 uA; ss 1.264 Mbit/s, 20.33 uA; ff 3.510 Mbit/s, 67.74 uA (68.46 uA with the longer window: bg current now averaged over the same span as the fast window; -1 %). All PASS. vn_bias post-layout at tt and ff is in CI too (`test_post_layout_vn_bias`: 0.00030, 0.00031 in one run, 0.00169, 0.00113 in a second: the short-form noisy figures move between runs). The per-die H_min bound under mismatch is in `reports/rival_b_mc_post.md` (ss: 0 of 40 dice below 0.9; tt 29, ff 40 of 40).

Not done:
- (done: the re-run table above; tt, ss and ff post-layout are in CI since 2026-12-16)
- post-layout min_entropy at tt and ff: below 0.9 (the row binds at ss, where it holds). The next lever is the fast ring's own drive against its ~2-4 fF tap nets (wider fast-ring devices, at a cost in ff current, which now has 11.5 uA of margin);
- the fast ring's own jitter post-layout (left out, conservative);
- the 9-corner post-layout set.
