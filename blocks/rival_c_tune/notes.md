# rival_c_tune: the on-die tuning loop of rival C

**What it is for.** The digital loop that closes around the trimmed core
`blocks/rival_c_trim` and holds its mean collapse count in the spec window 40..160 (row
rival_c_count_window) at every corner, on every die and through temperature changes, by
stepping the 5-bit drift trim (edge-racing TRNG paper §III: a tuning loop holds the count).
Inputs Q0..Q7, OVF, DIR from the core, SMP, RESET_B, FREEZE; outputs TRIM0..TRIM4, LOCK, FLAG.

## Design

RTL `blocks/rival_c_tune/rival_c_tune.v` (parameters K = 1, NB = 5). `make rival_c-tune-synth`
runs yosys (synth, dfflibmap, and abc on the kit's sg13g2 typ Liberty with an area-oriented
script: abc's Liberty flow with `&nf -p -R 1000`) and writes the gate-level netlist
`rival_c_tune_gl.v` and its SPICE subcircuit `rival_c_tune.spice` (kit stdcells by reference,
pins in the kit's SPICE order, ports SMP RESET_B FREEZE Q_0..Q_7 OVF DIR TRIM_0..TRIM_4 LOCK
FLAG VDD VSS); the Python model of the same loop is `shiver.cores.c.tune.Loop`.

- One race per run period: SMP rises once while EN is high, after the race has collapsed
  (count and DIR valid) and before EN falls (the counter resets with EN low).
- Each race votes on its count: too slow (>= 160) asks for more |drift|, too fast (< 40)
  for less; DIR gives the side of zero the drift is on, so the code moves down (slow, DIR 0;
  fast, DIR 1) or up (fast, DIR 0; slow, DIR 1). A timeout (OVF) cannot tell the side and
  moves the code down, toward the designed side.
- The comparisons are gates on the counter bits (>= 160: Q7 (Q6 + Q5); < 40: not Q7, not
  Q6, not (Q5 (Q4 + Q3))), so there is no count accumulator.
- State: the 5-bit code, a saturating up/down register (TRIM), and one vote flop V (the last
  race was out of the window). The code steps one code on an out-of-window race only when V
  is set: a run of two out-of-window races makes the first step, each further one another.
  A race in the window leaves the code and clears V, so a lone outlier of a settled code, or
  outliers alternating with races in the window, never move it. V takes every race's vote,
  frozen or not.
- The step is a carry chain: bit j passes the step when it is 1 (up) or 0 (down); the code
  is at the end it would move to when every bit passes, which blocks the step (saturation).
- LOCK and FLAG are gates, no flops, valid while the count is held (after collapse, before
  EN falls), as SMP samples them. LOCK: the count held is in the window. FLAG: the code sits
  at an end and the race held pushes outward (the trim cannot reach the window).
- FREEZE holds the code (test: loop opened). RESET_B low: code 16 (mid range), V = 0. Every
  sg13g2_dfrbpq_1 resets to 0, so the code's MSB is stored inverted (one inv_1 to TRIM_4).
- Why K = 1 (one vote flop): without it (K = 0, the code steps on every out-of-window race)
  the race-to-race spread of the count (sd 0.2 x mean in the settling runs) steps the code
  onto a neighbour whose count is out of the window often enough that the loop ends there:
  1 of 107 plants not settled in reports/rival_c_tune.md (tt die 20261241, ending at code 15,
  count 192), and 8x the share of races at an out-of-window code (0.0049 against 0.0006 over
  races 100..2000 from reset). The old loop's 2 fraction bits are not needed (with K = 1,
  0 of 107 not settled).
- Size: 38 cells, 617 um^2 from the kit Liberty areas, all 1x drive: sg13g2_dfrbpq_1 x6, inv_1 x5,
  xnor2_1 x5, nor3_1 x4, nor2_1 x3, o21ai_1 x3, xor2_1 x3, nand2_1 x2, nor4_1 x2, and3_1,
  mux2_1, nand2b_1, nand3_1, nor2b_1 x1 each (reports/rival_c_tune.md). The loop of issue 18
  (7-bit vote counter, LOCK and FLAG flops) was 70 cells, 1045 um^2.
  The formulations tried (yosys + abc, kit typ Liberty areas): the step written as `+1`/`-1`
  with saturation compares (771 um^2 with abc's default script), as one `+/-1` adder
  (740), with the MSB offset by hand (740), and as the carry chain above (673 with the
  default script, 617 with the area script: kept). A cell set cut to 10 types (no and/or,
  mux, a2x, b-input cells) maps to 630 um^2. Floor of this structure: 6 flops are
  294 um^2, the carry chain and the toggles ~200, the window decode ~70; about 450 um^2
  would need fewer flops or no per-bit step logic, which a binary up/down code does not allow.

## Figures of record

| figure | value | run |
|---|---|---|
| loop closed around the trimmed core's plant, 27 corners (nominal die) | settled codes 12..23, their counts 52..138; settling from the bottom code at most 25 races; from reset at most 294 races (tt 1.08 V -40 C: the loop holds code 16, count 52, and a fast outlier pair steps it to code 15, count 174, and back: 9 of 400 races there; every other corner 0) | `make rival_c-tune`, reports/rival_c_tune.md (commit 9a31dc1; plant reports/rival_c_trim.csv; each race a fresh Gaussian count of sd 0.2 x its mean, fixed seeds) |
| 40 dice at tt and at ss | settled codes 7..28, counts 53..156; from the bottom at most 27 races, from reset at most 369 (excursions as above: at most 8 of 400 races, 6 of 80 dice have any) | same |
| not settled in the window, FLAG raised or gate level != model | 0 of 107 plants; no timeout | same |
| without the vote flop (K = 0, model) | 1 of 107 not settled (tt die 20261241 ends at code 15, count 192); share of races 100..2000 at an out-of-window code 0.0049 (worst 0.072) against 0.0006 (worst 0.045) with K = 1 | same, section "The vote flop" |
| temperature ramp -40 -> 125 C, 4000 races | tt 1.20 V code 15 -> 21 (8 steps), ss 1.08 V 13 -> 17 (6), ss 1.20 V 13 -> 16 (5); 0.972-0.983 of races in the loop window, every race at a code whose mean is in the spec window, no timeout, no FLAG | same |
| gate level (iverilog, kit cell models) = Python model | race for race (code, count, LOCK, FLAG) in every run above, at the window edges (39/40, 159/160, 255/256), on random edge counts, alternating outliers, both saturations (FLAG exactly at the end code) and frozen | same; tests/test_rival_c_tune.py |
| closed at transistor level, tt, noiseless, from the worst initial code (0; the model: 15 races) | 19 races as a chain of one-race transients, each preset by `.ic` on the 6 flops to the previous race's end state; every end state, LOCK and FLAG = the model's; every count in 40..160 from race 16, settled at code 14, count 47, LOCK 1, a fixed point; presets of every flop to 1 and to 0 held; runs cached by both netlists' sha1 | `make rival_c-tune-tl`, reports/rival_c_tune_tl.md (commit a5c840c's tree before commit; max step 10 ps) |
| with the planted 4x-wide stage in the core | FLAG at code 0 at tt, ff 1.32 V -40 C and ff 1.08 V -40 C (the trim cannot reach the window); settled at code 2 (count 79) at ss; model = gate level | `make rival_c-trim-fault`, reports/rival_c_trim_fault.md (run from a5c840c with the notes edited: "+dirty") |
| area | 617 um^2 (cells only, not laid out); core + trim + loop lower bound 1978 um^2 | reports/rival_c_tune.md; tests/test_rival_c_tune.py |

The loop's effect on C's bits (codes after settling, timeouts, H_min, vN bias) is in
blocks/rival_c_trim/notes.md.

## Open (spec/unmet.toml)

- **area, estimate core + trim + loop pre** (issue 28): 1978 um^2 (lower bound: core boundary
  1358 + loop 617 + headers' gates 3) against 1500. The loop is reduced; about 450 um^2 was
  the aim and is not reached (the floor of a binary up/down code, above). Left: a compact
  floorplan of core + trim + loop, laid out whole, and the core's own area.

Not run: the loop's layout; the loop at transistor level at other corners than tt, with
noise, or on the extracted block (issue 30); a continuous multi-race transient (the chain's
links are separate runs whose digital state is handed on).
