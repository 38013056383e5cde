# Rival C — edge-racing collapse core (issue 8, ref 004 §II-A, §III-B)

Status: **schematic/netlist/symbol + noiseless race bench only. Not done.**
Design figures below are from hand analysis and a handful of noiseless
transients at tt; the noisy-transient, corner, MC, fault, layout and
128-bit-record items of issue 8 are open (see "Left undone").

## Circuit (written by `python -m shiver.rival_c` from `shiver/rival_c.py:Size`)
* Ring: S = 8 stages of own sg13_lv devices, L = 0.3 um (slow enough for the
  counter, see below). Stage 0 = NAND2(n7, ENd), stage 4 = NOR2(n3, RST),
  stages 1,2,3,5,6,7 inverters. Reset state is static and disagrees with the
  ring at n0 and n4 only, so EN 0->1 launches edge A (falling at n0) and edge
  B (rising at n4) half a ring apart. ENd = EN through two sg13g2_inv_1
  (RST = EN through one) so both launches see about the same gate delay;
  without it B started ~130 ps late and the initial pulse (230 ps of a 680 ps
  lap) was already near the collapse width (measured, tt).
* Drift (004 eq. 8) of this ring: lap_A − lap_B = Σ_odd(t_r−t_f) − Σ_even(t_r−t_f)
  (A rises at odd nodes, B at even). Four odd inverters against two even
  inverters + NAND + NOR: the NAND (N 2×0.6 series, P 0.6) and NOR (P 0.9
  series, N 0.15) are sized so their own skews stand in for the two missing
  even inverters; the residual is set by `wp_even` (PMOS of inverters 2, 6):
  measured sensitivity ≈ −0.3 ps of drift per nm of `wp_even` at tt (465 nm:
  +9.0 ps/lap, 480 nm: +4.3 ps/lap, noiseless, 8–11 laps fitted).
* Counter tap: own min inverter (L 0.13) on n2 -> sg13g2_inv_1 -> 8-bit ripple
  counter of sg13g2_dfrbp_1 (D = Q_N), reset by EN = 0; an identical dummy tap
  on n5 (odd node) cancels the tap's load skew. OVF: one more dfrbp_1 clocked
  by Q7_N, D = EN: count reached 256 = timeout flag (a run that never
  collapses). Stdcells instantiated by reference (`.include sg13g2_stdcell.spice`).
* After collapse the even ring is static: no supply current until next run.

## Sizing from the model and kit figures (reports/devparams.csv style, 0.15/0.3 L0.3 stage)
* devparams (`python -m shiver.devparams --short --wn 0.15 --wp 0.3 --l 0.3 --nring 7`):
  t_d 66/106/44 ps, sigma_stage 0.22/0.48/0.12 ps (tt/ss/ff).
* sd(K) = sqrt(M^3/lambda), lambda = d0^2/(2 S sigma^2) (shiver.jitter.collapse_params).
  With d0 = lap/2 and M = 80: sd ≈ M^1.5 (sigma/t_d) ≈ 2.4 / 3.2 / 1.9 counts
  (tt/ss/ff) -> 2 LSBs are the most one can keep at ff; 1 LSB is safe.
* Counter speed (measured, sg13g2_dfrbp_1 toggle flop behind inv_1, ideal
  clock): toggles correctly at 500 ps period at mos_ss/1.08 V/125 C, fails at
  400 ps; at mos_ff/1.32 V/−40 C fine at 150–200 ps. Lap (= counter clock
  period) measured 670–700 ps at tt, so L = 0.3 um stages are needed; min-L
  stages (~22 ps) would run the first flop at ~5 GHz.
* Measured in the noiseless race at tt: lap ≈ 680 ps; run charge 0.7–1.4 pC
  for 5–10 laps (≈ 0.14 pC per lap incl. counter). Average current =
  charge/run × run rate: 2 Mruns/s at M = 80 -> ≈ 22 uA (estimate, tt).

## Latest measurement (committed sizes, noiseless, tt) — FAIL against the window
With ENd (symmetric launch) at the committed sizes the race collapses after
5 laps (`wp_even` 480) / 6 laps (470): w0 ≈ 400–410 ps of a 710 ps lap, fitted
drift −48 / −34 ps per lap (fit over the only 6 laps, so it includes the
nonlinear end of the collapse). Count 5–6 against the window 40–160: **FAIL**.
The ENd change moved the balance by tens of ps; the knob must be re-swept
around the new point. Reproduce: `PYTHONPATH=. build/venv/bin/python -c
"from shiver import rival_c as rc, spice; r=rc.race(spice.TT, t_stop=50e-9, tstep=4e-12); print(r.count, r.t_lap, r.w0, r.drift)"`
(~6 min wall on the shared machine, 12.5k time steps at 4 ps).

## The real problem found (honest)
* Pulse-width collapse happens well before the separation reaches zero: with a
  drift of 4.3 ps/lap and 260 ps to the boundary the ring collapsed at 9 laps,
  i.e. the effective boundary is a minimum pulse of ≈ 3 stage delays
  (~220 ps at tt). The usable d0 is lap/2 − w_min ≈ 120 ps, so M = 80 needs a
  drift of ≈ 1.5 ps/lap = 0.2 % of the lap.
* Mismatch (kit: delvto 3.9 mV·um/sqrt(WL) for nmos) on 0.15×0.3 um devices
  gives ≈ 18 mV, a few % of a stage delay per device, summing to a random drift
  of several ps/lap: larger than the designed drift. The 40-run MC will show
  most dies out of any fixed window — this is what 004 §III-A's tuning loop
  fixes (next release), and it is why the designed knob alone cannot hold the
  window. To be reported as the MC spread, never as entropy.

## Left undone (issue 8)
noiseless count at the designed knob inside the window (tuning of `wp_even`
unfinished; runs take 5–7 min each on the loaded machine), noisy transients
with per-device trnoise (bench code exists: `rival_c.race_deck(inv=, nt=)`,
sizes scaled by W from one `.noise`-sized inverter), reports/rival_c_jitter.csv,
corners, 40-run MC, the 4x-widened-stage fault run (test written, slow-marked),
layout/DRC/LVS/PEX, 128-bit record.
