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
count of 257 is OVF's ripple outlasting a lap).  Max step 5 ps (benches.TMAX); the 16 races of
record cost 3165..146255 accepted steps (571036 in all; 189805 pre, 381231 post).

| corner | code | drift trim / pre / post (ps/lap) | count pre / post | lap pre / post (ps) |
|---|---|---|---|---|
| tt 1.2 V 27 C | 0 | -50.85 / -50.85 / -64.50 | 9 / 8 | 1346 / 1748 |
| | 15 (settled) | -3.97 / -4.05 / -3.73 | 76 / 85 | 1347 / 1750 |
| | 16 | -1.04 / -1.06 / -0.36 | 205 / 257 (OVF) | 1347 / 1750 |
| | 31 | +46.42 / +46.35 / +60.04 | 7 / 9 | 1346 / 1751 |
| ss 1.08 V 125 C | 16 (settled) | -9.36 / -9.41 / -7.83 | 56 / 73 | 2159 / 2843 |
| | 17 | -4.57 / -4.60 / -1.23 | 100 / 257 (OVF) | 2159 / 2844 |
| ff 1.32 V -40 C | 15 (settled) | -3.06 / -3.10 / -2.75 | 67 / 76 | 905 / 1157 |
| | 16 | -1.35 / -1.36 / -0.85 | 126 / 194 | 905 / 1157 |

- The schematic block races as the ring-only core did (reports/rival_c_trim.csv): drift within
  0.09 ps/lap (0.03 code steps) at every code, counts within 5; the counter, the loop and the
  launch inverters around the ring do not move the race.
- After layout the lap is 28-32 % longer, and so is the drift at the ends of the range (tt code
  0: x1.27, code 31: x1.29); the code step grows (tt 15->16 2.99 -> 3.37 ps/lap, ss 16->17
  4.81 -> 6.60, ff 15->16 1.74 -> 1.90).  Near the settled codes the drift moves toward zero by
  +0.3..+3.4 ps/lap: at the settled code +0.10 (tt), +0.24 (ss), +0.18 (ff) code steps of the
  extracted block.  The settled codes keep their count in the window 40..160 after layout (tt 85,
  ss 73, ff 76); the codes above them become slower (tt 16 and ss 17 time out), so by the loop's rules
  (from reset at 16: tt OVF -> 15, ss holds, ff too slow -> 15) it settles on the same codes.
- Max step: the CI race (tt code 16, 16 laps) gives drift -0.952 ps/lap at 5 ps (4638 steps)
  and -0.981 at 10 ps (2356 steps); code 0 to collapse -50.847 (5 ps, 3230 steps) and -50.817
  (10 ps, 1637 steps); the runs of record stay at 5 ps.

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

- Every post-layout figure of the block beyond the races above (issue 30), on R + C of the
  ring's nets, with kpex's name clash mended (a flattened copy extracted, or every net
  labelled).
- The area goal of 1200 um^2 (the spec's 1500 is met).
