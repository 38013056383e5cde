# rival_c_block: rival C laid out as one block (issue 28)

**What it is.** The trimmed racing core of `blocks/rival_c_trim` (16-stage ring of own
sg13_lv devices with its 16 trim / fixed header PMOS, launch inverters, tap and dummy tap),
its collapse counter (9 sg13g2_dfrbp_1) and the tuning loop (kit cells from yosys) as one
layout, drawn from the block's xschem netlist `rival_c_block.spice` (`make rival_c_block-sch`;
`shiver.cores.c.block.flat()` gives every leaf instance: own device W/L are read there,
never typed). The loop is the reduced loop of blocks/rival_c_tune (38 cells, 6 dfrbpq_1);
the layout takes whatever cell list `flat()` returns.

## Floorplan (`blocks/rival_c_block/layout.py`)

Rows on the 3.78 um pitch, mirrored in pairs so neighbours share a rail:

- **R0** (normal): ring stages 0..7 left to right (NAND at n0), **R1** (drawn 8..15 and
  placed turned by 180 degrees, NOR at n8 on the right): the two ring rows share their VDD
  rail. Each header group sits beside its stage (left of it), on its own Activ island:
  VDD and vh columns alternating, fingers of at most 1.24 um (a 2.795 um header is three
  fingers, W summed by the kit LVS), vh joined to the stage's PMOS source on Metal1; the
  header gates run down to pads in the empty NMOS zone under them (VSS-gated ones drop to
  the VSS rail on Metal1; TRIM-gated ones leave on Metal2). The tap (own inverter on n2,
  drains joined on Metal1) and its inv_1 sit in line in R0 right after stage 2, the dummy
  tap and Xdum in R1 after stage 9; the ring node passes over them on its own Metal2.
- **Folds**: one Metal2 vertical at each end (n7 up into the NOR's B, n15 down onto the
  NAND's A pick-up); the rows are padded until both line up, so no ring node runs along the
  ring and every ring wire stays in its row (no long parallel ring-node tracks, the
  coupling that stopped the race in the first rival_c floorplan).
- **Keep-out**: nothing is routed over the ring. The nets that leave it (TRIM0..2, ENd,
  tapb from R0; TRIM3, TRIM4, RST, DIR from R1) go straight out through the ring's outer
  rail on Metal2, then on a short Metal3 jog to a router column; tapb and DIR never come
  near another ring node.
- **Kit rows** under and over the ring (and the part of R0 / R1 past the ring): every kit
  cell of `flat()` but the two in-line inv_1, in flat() order (launch inverters, counter,
  loop), packed by first fit (`shiver.layout.cellrows`); empty stretches get own fill
  (rails, ties on the kit cells' 480 nm contact pitch, wells; no devices).
- **Routing over the cells** (`shiver.layout.route`): a grid maze router on Metal2
  (vertical, 480 nm pitch = the cells' grid) / Metal3 (horizontal, 420 nm) / Metal4
  (vertical); Via1 onto the kit Metal1 pin boxes, obstacles from the drawn Metal2, A* per
  terminal onto the growing tree, negotiated rip-up and reroute. Every block port leaves at
  the block edge on the metal it arrives on (pin + label there); VDD and VSS are joined by
  the router (one Via1 per rail) and labelled on Metal1 at the left edge.
- **Floorplan of record**: `PLAN` in layout.py (58.56 um wide, 1 kit row under the ring),
  which `build()` draws (about 30 s).  `layout.py --search` tries the floorplans (block width,
  rows under the ring) in order of area and keeps the first that routes (about 4 min: the
  reduced loop's netlist routes at the 10th); after a netlist change it gives the new PLAN,
  and a PLAN that no longer routes is an error naming it.

## Area and sign-off (the reduced loop: 38 cells, 6 dfrbpq_1; netlist of commit 5e1e785)

Plan 58.56 um x 6 rows (1 under the ring): **59.04 x 23.46 um = 1385.1 um^2**, inside the
spec's 1500 (margin 114.9 um^2; the goal of 1200 is not reached). By part (um^2): ring rows
(own devices, headers, in-line taps) 191.0; counter 473.6; loop 616.9; launch inverters
10.9; routing overhead and fill (incl. the bounding margins) 92.7.  The loop is 45 % of
the block; the counter's nine flops 34 %.

| check | result | command |
|---|---|---|
| kit DRC, every group but density, antenna on | 0 errors | `make rival_c_block-drc` |
| kit LVS, deep | MATCH, 210 devices, no pin / net / device mismatch; every own device at its schematic W/L | `make rival_c_block-lvs` |
| kpex 2.5D of the flattened copy (canonical order), read back against the schematic with the kit cells expanded | 0 problems: 23 ports, every transistor (own and inside the kit cells) at its drawn W/L, every net found | `make rival_c_block-pex`; tests/test_rival_c_block_pex.py |
| area | 1385.1 um^2, limit 1500: PASS (C's area row) | tests/test_rival_c_block_layout.py::test_area_within_spec |
| ties, planted faults (patches on copies, tests/faults/rival_c_block_*.patch), LVS damage (W +5 nm; two ports swapped on rc_counter's .subckt line), garbled inputs | every one caught / failing as it must | tests/test_rival_c_block_layout.py: 12 passed at commit 5e1e785 + the route fix (`pytest tests/test_rival_c_block_layout.py`) |

The route fix: a pin whose on-grid nodes are all taken (the reduced loop's netlist put an
and3_1 input on TRIM2 next to busy columns) now falls back to an off-grid Via1 and a Metal2
jog, as an off-grid pin did (shiver/layout/route.py `pin`).

PEX (`make rival_c_block-pex`, klayout-pex 0.6.12 2.5D, CC mode, one thread; in CI
`tests/test_rival_c_block_pex.py`): since issue 30 kpex extracts a flattened copy of the GDS
(`shiver.signoff.flat_copy`: the labels of the kit cells removed, every cell flattened into
the top; the drawn geometry unchanged), ~17 min on one core of this machine (1000 s, the
hierarchical run took about as long).  kpex then numbers every net once, and the kit cells'
own nets (the flops' latches) carry their wiring capacitance where they are.  Before, kpex
wrote a kit cell's internal capacitance at the top level under the cell's net name (\$13 of
sg13g2_dfrbp_1), so seven block nets it happened to number alike (ENd, RST, tapb, Q0_N..Q3_N)
took on that capacitance (ENd 14.85 fF; 1.383 fF now, 1.41 fF estimated from the drawn
geometry); `C pex_names netlist post` passes now.

kpex's own LVS pass does not sum multi-finger devices, so its verdict is a mismatch and it
leaves the nets anonymous; the kit LVS above is the verdict on the layout.  The extracted
netlist is read back against the schematic by `shiver.cores.c.block_post` with the kit cells
expanded to their transistors (`expand`: a cell's own net is named rc_loop/X_56_/net5): a
pairing from the ports inward, fingers summed; every port, transistor and net found, each
transistor at its drawn W and L.  The post-layout netlist carries the schematic's names for
every net, and its cards are in an order of their own (`in_order`: sorted by the card without
its name), so it is the same file whichever names kpex's LVS pass gave.  Planted damage to the
extracted netlist (no capacitors, a port dropped, one finger 5 nm wide, an unreadable line, two
nets of a ring device swapped, an empty or missing file) each fails that check.

Which extraction (reports/extraction.md, issue 29): kpex's capacitance is right to within
~10 % of a hand estimate from the geometry and the kit's ITF (reports/extraction_hand.md);
Magic (a second extractor, `shiver.cores.c.block_magic` names its flat netlist as this one)
doubles same-layer coupling.  R as well as C (kpex `--mode RC`, R kept on the ring's nets,
hierarchical extraction of issue 29): lap +0.2 %, drift -0.317 -> +0.631 ps/lap at tt, code 16,
a quarter of a code step: not negligible, so the plant after layout is raced on R + C
(`make rival_c_block-pex-rc`, below).

First post-layout races: `block_post.laps` (benches/rival_c_block_lap.tpl, loop in reset =
code 16, tt, noiseless): lap 1345.6 ps on the schematic, 1750.0 ps on the extraction (+30 %:
the ring nodes' wiring), the counter one count per lap on both; drift(code) at tt, ss, ff
before and after layout: reports/rival_c_block_drift.md (`make rival_c_block-drift`).

## drift(code) after layout (issue 29, item 2; `make rival_c_block-drift`)

`shiver/cores/c/block_race.py` races the whole block (benches/rival_c_block_race.tpl) at a trim
code preset by `.ic` on the slave latch of the loop's six dfrbpq_1 (found by their Q nets
TRIM0..3, s_4 (the MSB inverted), armed; in the schematic netlist the latch is found by its
wiring in the kit's cell (net5, net2, net1); in the extraction of the flattened block the flops
are transistors and the latch nodes carry the names the pairing gave them
(rc_loop/X_56_/net5, `block_race.flat_flops`; each must be on a transistor of the netlist)),
RESET_B high, SMP low, FREEZE high; TRIM0..4 are read back at EN's rise and at the end
(a preset that did not take fails the race).  Stop: collapse (watchdog) or OVF (256 laps; a
count of 257 is OVF's ripple outlasting a lap).  Max step 5 ps (benches.TMAX).  Post: the
flattened extraction of issue 30 (the table below; ss code 17 not run yet, listed); pre: as in issue 29.

| corner | code | drift trim / pre / post (ps/lap) | count pre / post | lap pre / post (ps) |
|---|---|---|---|---|
| tt 1.2 V 27 C | 0 | -50.84 / -50.85 / -64.19 | 9 / 9 | 1346 / 1748 |
|  | 15 (settled) | -3.97 / -4.05 / -3.67 | 76 / 98 | 1347 / 1751 |
|  | 16 | -1.04 / -1.06 / -0.17 | 205 / 256 (OVF) | 1347 / 1750 |
|  | 31 | +46.42 / +46.35 / +60.29 | 7 / 8 | 1346 / 1750 |
| ss 1.08 V 125 C | 16 (settled) | -9.36 / -9.41 / -7.71 | 56 / 85 | 2158 / 2844 |
|  | 17 | -4.57 / -4.60 / not run | 100 / not run | 2159 / not run |
| ff 1.32 V -40 C | 15 (settled) | -3.06 / -3.10 / -2.68 | 67 / 88 | 905 / 1157 |
|  | 16 | -1.35 / -1.36 / -0.71 | 126 / 232 | 904 / 1157 |

- The schematic block races as the ring-only core did (reports/rival_c_trim.csv): drift within
  0.09 ps/lap (0.03 code steps) at every code, counts within 5; the counter, the loop and the
  launch inverters around the ring do not move the race.
- After layout (C only, the flattened extraction) the lap is 28-32 % longer, and so is the drift
  at the ends of the range; near the settled codes the drift moves toward zero (tt 15:
  -4.05 -> -3.67, ss 16: -9.41 -> -7.71, ff 15: -3.10 -> -2.68 ps/lap); the settled codes keep
  their counts in the window (98, 85, 88).  R moves it further (the plant below).
- Max step: the CI race (tt code 16, 16 laps) gives drift -0.952 ps/lap at 5 ps (4638 steps)
  and -0.981 at 10 ps (2356 steps); the runs of record stay at 5 ps.

## The plant after layout (issue 30, items 1 and 2; `make rival_c-post-plant`)

A race of the whole extracted block costs ~32 ms an accepted step on one core (~800
transistors; PSP model evaluation ~85 % of it: 987 s for tt code 15's 30531 steps), too much
for a plant of 27 corners x several codes and 40 dice.  The plant is therefore raced on the
**ring cut** of the extracted block (`shiver.cores.c.block_ring.cut`): the 74 transistors of
rc_ring (ring, trim headers, tap, dummy tap, launch inverters) with their extracted wiring; a
capacitor to a dropped net (the counter's, the loop's) goes to VSS, capacitors between one
pair of nodes are summed.  It runs on the pre-layout plant's ring-only bench
(`benches.race_deck`, core=), so the rows have the pre-layout plant's form
(reports/rival_c_post_plant.csv, `trim.COLS`) and the loop closes around them unchanged.

The cut against the whole block, both on the C-only extraction (reports/rival_c_post_plant.md,
first table; the whole block's races: `make rival_c_block-drift`): see the report; at tt code
15 count 98 / 98, drift -3.667 / -3.643 ps/lap (0.01 code step), lap 1750.6 / 1750.3 ps.

R + C: the plant is raced on the cut of the R + C extraction (`make rival_c_block-pex-rc`:
kpex --mode RC of the flattened block, `--check n`, read back with 0 problems) with the
resistor networks of the nets that carry current in a race kept (`block_ring.r_nets`: ring
nodes, header nodes, taps, ENd, RST; TRIM0..4 and EN, static through a race, and the supplies
each on one node: 468 nodes instead of 973, the same race within 0.006 ps/lap), ngspice's KLU
solver (2.2x faster than Sparse 1.3 here, the same figures).  R moves the race: tt code 15
count 98 -> 131, drift -3.643 -> -2.430 ps/lap (+0.36 code steps); tt code 16 from a timeout
(-0.053) to +0.905 ps/lap (the other edge catches up, count 224).  Cost: tt code 15 76 s (C
only) and 160 s (R + C) against 987 s for the whole block.

The loop around the plant after layout (reports/rival_c_post_plant.md, reports/rival_c_post_tune.md):
at every one of the 27 corners the loop model settles from reset on a code whose count is in
the window 40..160 (53..121; the codes move by 0..-2 against the pre-layout plant's: R and the
wiring move the drift by -0.7..+2.7 code steps at codes 15/16, most at ss and 1.32 V cold),
each settled code raced on the cut.  The 40 dice at tt and ss settle on codes 9..23 (tt) and
8..26 (ss) with counts 57..113 and 49..123: none outside the window; the gate-level loop agrees
with the model on all 107 plants.  74 of the 107 settled codes are raced to their end, the other
33 counts are the plant model's (listed: `C post_plant settled post`).

Each corner's hard stop is 258 laps of its code-0 lap (x1.05): after layout the slowest lap
is ~2.8 ns, where the pre-layout 600 ns would end a race at ~210 laps; a race still running
at its stop short of 256 laps is an error (`trim.race_row`).  A die's race stops at 40 laps
(`trim.LAP_STOP`): its drift is the die's offset from its corner's curve (`tune.corner_plants`),
its count is no count.

## When the loop netlist changes

Nothing in the layout names a loop cell: `make rival_c_block-sch` regenerates the netlist
from blocks/rival_c_tune/rival_c_tune.spice and `build()` packs and routes the new list.

## Schematic (`make rival_c_block-sch`, shiver/cores/c/block.py)

rc_ring (own devices + 4 inv_1), rc_counter (9 dfrbp_1) and rc_loop (the loop's yosys
cells; dfrbpq_1 has no kit xschem symbol, so std_dfrbpq_1.sym is ours, pins in the kit SPICE
order) as symbols, wired in rival_c_block.sch; xschem netlists it (rival_c_block.spice), and
tests/test_rival_c_block.py holds it device for device to blocks/rival_c_trim + the loop.
Views: rival_c_block.sym, .lef (size from the boundary, pins), .v (behavioural: the race
as rival_c's model and the loop's rules; -DSHIVER_BLACKBOX), `make views`, tests/test_views.py.

## Open

- Issue 30 beyond the plant and the loop around it (spec/unmet.toml, tests/test_not_built.py):
  the loop and the extracted block in one transient; supply, current, bit rate and start-up at
  the settled codes; the noisy races after layout (C's post-layout jitter table, vN bias and
  H_min after layout); the skewed corners mos_sf / mos_fs; the planted wide stage on the block;
  C's datasheet column from the block.
- The area goal of 1200 um^2 (the spec's 1500 is met).
