# Extraction we can trust: R as well as C, and a second extractor on every core (issue 29)

What the post-layout figures are simulated on, and why.  **Decision: capacitance from
klayout-pex 0.6.12 2.5D (CC mode), as before; Magic's capacitance is not used.  R is not
negligible for C's race (drift +0.95 ps/lap at tt), so every core's post-layout netlist
lacks a figure-moving part until it is extracted with R: listed as `<rival> pex_r netlist
post` in spec/unmet.toml (A #37, B #35, C #30).  kpex also puts capacitance that is not
theirs on 9 of B's nets and 7 of C's (its net names clash with the kit cells' internal
ones): listed as `<rival> pex_names netlist post` (B #35, C #30).**

**Issue 30: C's block is now extracted from a flattened copy** (`signoff.flat_copy`: the kit
cells' labels removed, every cell flattened into the top, so kpex numbers every net once and
writes the kit cells' own nets where they are), and read back transistor by transistor against
the schematic with the kit cells expanded (`block_post.expand`; 0 problems).  No net clashes
(`C pex_names netlist post` passes and left the list); ENd carries 1.383 fF (hand estimate
1.41 fF, 14.85 fF before); section 1's C row is the flattened extraction's (made again by
`python -m shiver.flows.extraction --tables` on the tree of issue 30's first commit), the
resims of section 2 and the R + C race of section 3 are still the hierarchical extraction's
(issue 29).  R + C of the flattened block: `make rival_c_block-pex-rc`; C's plant after
layout is raced on it (reports/rival_c_post_plant.md).

Settings (spec/spec.toml `[conditions]`, held by tests/test_extraction.py to signoff.pex,
mk/signoff.mk, the installed tools and shiver/magic_ext.tcl): `extraction_args = --pdk
ihp_sg13g2 --2.5D --mode CC`, `extraction_tool` klayout-pex 0.6.12, one thread, no C or R
threshold (2.5D writes every capacitor it finds); `extraction_rc_args` the same with `--mode
RC`; `extraction_second` Magic 8.3 (8.3.629 here) with the kit tech file on a flattened copy
(a hierarchical run of C's block split VSS in two), `ext2spice cthresh 0 rthresh 0`, tolerance
25 %.

## 1. Two extractors, net by net

`make extraction` (`python -m shiver.flows.extraction --tables`, made again at commit d5b7236 with no change, on the
GDS and kpex netlists of `make rival_a-pex rival_b-pex rival_c_block-pex` of that tree)
writes reports/extraction_nets.md: per schematic net outside the kit cells, the total
capacitance (ground and coupling, each capacitor on both ends) from each extractor, nets
paired with the schematic transistor by transistor (shiver.netpair; 0 pairing problems on
all three cores).  CI makes the three tables again from its own extractions and compares
them net for net with the committed ones (`test_two_extractors_table_is_the_committed_one`
in tests/test_rival_{a,b}_postlayout.py and tests/test_rival_c_block_pex.py).

| core | signal nets | off by > 25 % | summed kpex | summed Magic | Magic / kpex |
|---|---|---|---|---|---|
| A | 24 | 24 | 199.3 fF | 325.7 fF | 1.63 |
| B | 29 | 23 | 126.1 fF | 153.2 fF | 1.21 |
| C's block (flattened copy, issue 30) | 94 | 91 | 439.8 fF | 738.3 fF | 1.68 |
| C's block (hierarchical, issue 29) | 94 | 88 | 516.8 fF | 738.3 fF | 1.43 |

Magic is higher on almost every net, and the excess is coupling between nets (C's TRIM0-EN:
kpex 4.04 fF, Magic 7.88 fF).  Which is right was decided by a hand estimate from the
drawn geometry and the kit's ITF layer table (reports/extraction_hand.md: 2-D field
solution of the layered stack, cross-sections along each net; ±10-15 %):

| C's block | hand | kpex 2.5D | Magic |
|---|---|---|---|
| TRIM0-EN coupling | 4.44 fF | 4.04 fF (-9 %) | 7.88 fF (+78 %) |
| TRIM0 total | 22.37 fF | 20.54 fF (-8 %; 20.30 fF flattened copy) | 35.43 fF (+58 %) |
| n0-ENd coupling | 0.207 fF | 0.207 fF | 0.361 fF (+75 %) |
| ring node n0 total | 0.754 fF | 0.815 fF (+8 %) | 1.159 fF (+54 %) |
| ENd total | 1.41 fF | 14.85 fF (hierarchical); 1.383 fF (flattened copy, -2 %) | 2.08 fF (+48 %) |

Both tools carry the same coefficient table (the kit's); they differ in how a sidewall rule
becomes coupling: kpex 0.6.12 c/(2(s+offset)) per facing pair (read in its source), Magic
8.3.629 c/(s+offset) (inferred from its output, which it reproduces to 1 %), twice as much.
kpex sits within -8..+4 % of the hand model's coupling on Metal1-4, Magic at 1.55-2.1x;
area and fringe agree within 5 % in both.  So for our versions **kpex is right and Magic
doubles same-layer coupling**; Magic stays as a check (a fast one: 0.8-2.3 s a core against
kpex's 6.5 min for C's block).

The nets where kpex is the higher one are a kpex defect, not geometry: kpex numbers
unlabelled nets \$1, \$2, ... and writes a kit cell's internal net's capacitance at the top
level under the cell's own name (\$13 of sg13g2_dfrbp_1), so a block net it happened to
number \$13 (C's ENd) takes on 11.33 fF of the nine flops' internal Q_N gate node
(hand estimate).  pex_check.clashes finds such nets: A none; B 9 (the capture flops'
q0, q1, q3, q4, x01, x23, x03 and the fast ring's f1, f2); C 7 (ENd, RST, tapb, Q0_N..Q3_N).
Their totals are overstated by an amount not estimated for B; the fix (a flattened copy
extracted, every net numbered once, or every net labelled) goes with #35 and #30.
B's q0n..q4n (flop Q_N pins wired to nothing) carry 0 fF in kpex, 0.59 fF in Magic: kpex
writes that wire under the cell's internal name, the same mechanism.

## 2. One figure per core on each extraction

`python -m shiver.flows.extraction --resim` (reports/extraction_resim.csv; the same bench
on each netlist; steps = accepted time points where recorded):

| core, figure | schematic | kpex 2.5D (C) | Magic (C) | kpex RC, R on the ring's nets |
|---|---|---|---|---|
| A, fast-ring period, ss 1.08 V 125 C (whole core, `make rival_a-resim`'s bench) | 546.4 ps | 1547.1 ps | 2155.3 ps (+39 %) | not run |
| B, mean tap delay, tt (`make rival_b-resim`'s windows, 34k steps) | 110.13 ps | 182.32 ps | 221.30 ps (+21 %) | not run |
| C, lap, tt, code 16 (loop in reset; 25 ns, 5 ps max step, 5014 points) | 1345.6 ps | 1750.0 ps | 1888.8 ps (+7.9 %) | 1753.8 ps (+0.2 %) |
| C, drift over the first 10 laps, same race | -0.988 ps/lap | -0.317 ps/lap | -1.604 ps/lap | +0.631 ps/lap |

Had Magic been used, A's post-layout fast ring would be 39 % slower and B's taps 21 %
longer: the extractor choice moves the verdicts, as the issue feared; the hand estimate sides
with kpex.  A code step of C's trim is ~4 ps/lap at tt (drift -64.5 at code 0, +60.0 at 31
after layout, reports/rival_c_block_drift.csv), so Magic would move C's drift by a third of a
step.

## 3. R as well as C (C's block)

- kpex RC: `kpex extract --pdk ihp_sg13g2 --2.5D --mode RC --threads 1 --schematic
  <block LVS netlist>` on C's block as drawn at 3f78058 (layout unchanged since): 23.5 min wall
  (1347 s CPU, 5.2 GB) on a loaded machine, against ~6.5 min for CC; 22853 capacitors, 4225
  resistors (contacts 15-17 ohm, vias 9 ohm, poly up to 219 ohm, metal segments mostly below
  1 ohm).  kpex's own check fails (exit 1: 39 resistor islands of kit-cell internal nets touch
  no net, 2 nets have no port); 27 device terminals on diffusion strips no contact reaches
  (between fingers of a header) or on unreached poly, and some wire pieces, are on no
  resistor.  shiver.cores.c.block_post reads this form (`tests/test_extraction.py`): nodes
  joined by resistors are one net, an island or an off-network node goes onto its net's main
  node (a few ohms left out), internal-net resistors are dropped with their net; the pairing
  with the schematic then has 0 problems.
- ngspice on the whole network (3412 nodes) did not find the operating point in 5 min (C only:
  32 s), so the race keeps the resistor networks of the ring's nets only
  (`shiver.flows.extraction.ring_nets`: every net of rc_ring but VDD/VSS: n0..n15, the header
  nodes, tap, tapb, dum, ENd, RST, EN, DIR, TRIM0..4: 887 resistors, 818 sub-nodes in
  build/extraction/rival_c_block/kpex_rc_post.spice), every other net on one node.
- Result (table above): lap +3.8 ps (+0.2 %), drift +0.95 ps/lap (-0.317 -> +0.631) at tt,
  code 16: a quarter of a code step, and at code 16 the sign of the drift, so which edge
  catches the other, changes.  **Not negligible for a race**: C's post-layout plant and
  counts (#30) must be run on R + C of the ring's nets; until then every core's post-layout
  figures miss R (listed).  A and B were not extracted with R.
- Magic's extresist (`make magic-pex`, reports/magic_pex.md) was tried as the other route: on
  the flattened block it gives 2.23x the C-only total and VSS pieces up to 1.15 Mohm through
  the p-well: not usable as it stands.

## 4. C's drift after layout (item 2)

reports/rival_c_block_drift.md (`make rival_c_block-drift`, shiver.cores.c.block_race): noiseless
races of the whole block at preset codes (5 ps max step, drift over the first 20 laps) on the
schematic and on the kpex (C) extraction.  At tt the block before layout follows the ring-only
core (reports/rival_c_trim.csv) within 0.03 code steps; after layout the drift at the settled
codes moves up by +0.32 / +0.70 ps/lap (tt codes 15 / 16; 0.10 / 0.21 code steps), +1.58 (ss 16),
+0.35 / +0.51 (ff 15 / 16; 0.18 / 0.27 steps), and the drift at the ends of the range grows
with the lap (tt code 0: -50.85 -> -64.50, code 31: +46.35 -> +60.04 ps/lap, lap +30 %).  The
counts move with it: tt code 16 from 205 laps to a 256-lap timeout, ss 16 56 -> 73, ss 17
100 -> timeout (drift -4.60 -> -1.23), ff 16 126 -> 194; at the settled codes (tt 15, ss 16,
ff 15) the counts stay in the window 40..160 after layout (85, 73, 76).

## Not done

- R + C on A's and B's cores; a hand estimate of A's or B's nets (the coefficients are
  per layer, so the verdict on C carries over, but no net of A or B was estimated).
- A full-network RC race of C's block (section 3); kpex's `--reduce` was not tried.
- The kpex name clash is mended for C's block (issue 30: a flattened copy extracted), not yet for
  B's core (#35); B's clash nets were not estimated.
- Magic's source was not read; no 3-D field solver is installed.
