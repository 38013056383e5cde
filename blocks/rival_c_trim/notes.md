# rival_c_trim — rival C with a digital drift trim (issue 18)

The core of `blocks/rival_c` (16-stage even ring, NAND launch at n0, NOR at n8, tap on n2,
8-bit ripple counter of `sg13g2_dfrbp_1` + OVF, ref 004 §II-A) with the fixed `wp_even`
knob replaced by a 5-bit trim of the drift, so that an on-die loop
(`blocks/rival_c_tune`) can hold the mean collapse count in its window at every corner
and on every die.  Written by `python -m shiver.rival_c --netlist` from
`shiver/rival_c.py:TRIMMED` (netlist, xschem schematic and symbol in this folder).
Schematic level: the layout follows in its own issue; `blocks/rival_c` stays the
laid-out, signed-off core until then.

## Circuit
- Even stages 2, 4, 6, 10, 12 (they carry edge B's rising transitions): PMOS
  W/L = 0.615/0.3 um with its source on a header node `vh<i>`; two equal header PMOS
  from `vh<i>` to VDD, one always on (gate VSS), one switched by `TRIM<b>`
  (gate = TRIM<b>: 1 = off).  Bit b sits on stage `trim_stages[b]`; its headers have
  W/L = 15.3 / 2^b (W x L: 1.99/0.13, 0.995/0.13, 0.495/0.13, 0.25/0.13,
  0.15/0.155 um).  TRIM<b> = 1 doubles that stage's header resistance (R -> 2R), so
  its rising edge comes later and the drift (B - A separation change per lap) rises.
- The steps add: each bit acts on its own stage, and the lap's rise/fall asymmetry is
  a sum over stages (two headers at once, stages 2 and 4: +51.9 ps/lap against
  +7.8 + 44.6 measured alone, tt).  A header's drift shift is about linear in its
  resistance (stage 2, tt: 0.056 / 0.028 squares -> +7.8 / +3.9 ps/lap), so bit b's
  step is about 2^b LSB.  The headers' gates are static: the ring nodes see no more
  load than the wider PMOS of the trim stages.
- `DIR` (new output) = the dummy tap's inverter on n9.  Once the race has collapsed the
  ring stops in the alternating pattern, n9 = NOT n0, and n0 ends high when edge B
  caught A (drift < 0) and low when A caught B (drift > 0): the loop reads the side.
  The count depends on |drift| only, so both sides give bits; the loop steps |drift|
  toward the window from whichever side the die is on.
- Ports: EN, Q0..Q7, OVF, TRIM0..TRIM4 (in), DIR (out), VDD, VSS.

## Sizing
- Needed range: the untrimmed core's drift moves x10 over corners (-1.4 .. -13 ps/lap
  at the three CI corners, ~0 at ss 1.08 V 27 C) and spreads -20.5 +- 24.1 ps/lap over
  the 40 dice at ss (reports/rival_c_mc.md): about +-75 ps/lap at ss.
- Needed step: the count is about a * gap / |drift| (a ~ 0.55 fitted on our races, gap
  ~ half a lap), so the loop's count window 48..127 is a drift window of
  [0.55 gap / 128, 0.55 gap / 48]: at tt (gap ~770 ps) 3.3 .. 8.8 ps/lap, at ff ~2.3 ..
  6.1.  The LSB must stay below that width at every corner.
- wp_trim sets where mid code (16) sits: at tt 1.20 V 27 C, 620 nm gave -8.3 ps/lap
  (count 45), 610 nm -1.1 (count 210); 615 nm puts mid code inside the window.
- Measured, tt, wp_trim 620 nm, noiseless ring-only races: code 0 / 8 / 16 / 24 / 31 ->
  drift -49.9 / -23.3 / -8.3 / +18.9 / +46.2 ps/lap: range 96 ps/lap, LSB ~3.1 ps/lap.
  The lap is 1377 ps (the untrimmed core: 1267 ps): the wider trim PMOS load their
  previous nodes.
- The full characterisation (27 corners x 5 codes, and the 40 dice at tt and ss) is in
  reports/rival_c_trim.csv (`make rival_c-trim`); the loop's closed-loop figures in
  reports/rival_c_tune.md.

## Area (estimate, schematic level)
Ten header PMOS (total W 6.2 um at L 0.13-0.155) and the wider PMOS of five stages
(+0.165 um each, stages 2 and 10 +0.21 um against the old knob): about 15-25 um^2 of
drawn devices; the loop (blocks/rival_c_tune) 65 cells, 1038 um^2 (kit Liberty areas).

## Open
- No noise source on the headers in the noisy benches (the seeded sources are sized from
  an inverter's .noise; a triode header is not one): its channel noise is left out.
- Layout, DRC/LVS and post-layout of the trimmed core: their own issue.
