# rival_c_block: rival C laid out as one block (issue 28)

**What it is.** The trimmed racing core of `blocks/rival_c_trim` (16-stage ring of own
sg13_lv devices with its 16 trim / fixed header PMOS, launch inverters, tap and dummy tap),
its collapse counter (9 sg13g2_dfrbp_1) and the tuning loop (kit cells from yosys) as one
layout, drawn from the block's xschem netlist `rival_c_block.spice` (`make rival_c_block-sch`;
`shiver.cores.c.block.flat()` gives every leaf instance: own device W/L are read there,
never typed). The loop in the netlist today is the 70-cell loop (9 dfrbpq_1); the layout
takes whatever cell list `flat()` returns.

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
- **Search**: `build()` tries the floorplans (block width, rows under the ring) in order of
  area and keeps the first that routes (`--plan W,nb` draws one given plan).

## Area and sign-off (70-cell loop, the netlist of commit 7e8075f)

Plan 66.24 um x 7 rows (3 under the ring): **66.77 x 27.24 um = 1818.8 um^2**, over the
spec's 1500 (the loop's 70 cells alone take 1045 um^2 of row). By part (um^2): ring rows
(own devices, headers, in-line taps) 191.0; counter 473.6; loop 1045.1; launch inverters
10.9; routing overhead and fill (incl. the bounding margins) 98.2. The denser plans tried
first (92.16 um x 5 rows) do not route.

| check | result | command |
|---|---|---|
| kit DRC, every group but density, antenna on | 0 errors | `make rival_c_block-drc` |
| ties (LU.d 6 um) | longest run 1.12 um (n+ VDD), 8 ties | tests/test_rival_c_block_layout.py |
| kit LVS, deep | MATCH, 262 devices, no pin / net / device mismatch; every own device at its schematic W/L | `make rival_c_block-lvs` |
| area | 1818.8 um^2 against 1500: FAILS with this loop | tests/test_rival_c_block_layout.py::test_area_within_spec |
| planted faults (patches on copies, tests/faults/rival_c_block_*.patch) | short: LVS fails (n2/n3); poly: DRC Gat.b 2; missize: LVS names MN7, L 0.31 vs 0.30; open: one Via1 fewer, LVS fails on n2's split | tests/test_rival_c_block_layout.py |
| LVS damage | W +5 nm on MP7: fails on W; Q0/Q1 swapped on rc_counter's .subckt line: fails | same |
| garbled / missing inputs | truncated GDS: LVS fails, DRC does not pass; missing netlist: error | same |

Commands and commit: DRC / LVS / faults / damage from `PYTHONPATH=. build/venv/bin/python -m
pytest -q tests/test_rival_c_block_layout.py` on branch i28-lay: at 4f0cf25 9 passed, 3 failed
(the area, and two test faults fixed in 48b9c8e, whose two tests then passed: 11 of 12 pass,
the area test fails as stated).
PEX (`make rival_c_block-pex`, kpex 2.5D): kpex's own LVS pass runs the kit deck in its
default (flat) mode, which fails on this block as on B and C (shiver.signoff.LVS_MODE_WHY);
the 2.5D extraction of the 66.77 x 27.24 um block had not finished after 30 min on one
thread when these notes were written: no extracted netlist on record yet.

## When the loop netlist shrinks

Nothing in the layout names a loop cell: `make rival_c_block-sch` regenerates the netlist
from the new blocks/rival_c_tune/rival_c_tune.spice and `build()` packs and routes the new
list. A stand-in for the reduced loop (the present loop's first 20 gates and 5 of its
dfrbpq_1, so about its size; its nets are not the new loop's) packs and routes at
43.2 um x 7 rows (1 row under the ring), about 1190 um^2 by the bounding box: the block
should land near the 1200 um^2 goal, to be measured on the real netlist.

## Open

- Area over the limit with the 70-cell loop (spec/unmet.toml row `area`, issue 28); to be
  measured again on the reduced loop.
- No post-layout simulation of the block yet (the extracted netlist is produced only).
