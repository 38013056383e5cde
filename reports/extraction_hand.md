# Which extractor is right on C's block: a hand estimate (issue 29)

What this is for: rival C's block was extracted twice, capacitance only (klayout-pex 0.6.12
2.5D, CC mode; Magic 8.3.629 with the kit tech file, flattened, `ext2spice cthresh 0`), and
the two disagree by 1.3-1.8x per net. Here both are held against an estimate made from the
drawn geometry and the kit's ITF. Verdict: **kpex is right to within about 10 %; Magic
puts about 2x the same-layer coupling on every net; kpex's ENd total (14.85 fF) is not
ENd's.**

## What was run (worktree i29-hand at 8add171: modules f0e57cf, flow 8add171; the block's GDS is identical to the one extracted at main a6c48f5, XOR empty on every drawn layer)

- `PDK=ihp-sg13g2 PYTHONPATH=. build/venv/bin/python -m shiver.hand_cap` gives the table of coefficients (14 s).
- `PDK=ihp-sg13g2 PYTHONPATH=. build/venv/bin/python -m shiver.flows.extraction_hand --kpex /tmp/hand/rival_c_block_kpex_cc.spice --magic /tmp/hand/rival_c_block_magic_flat.spice`
  draws the block, runs kit LVS (MATCH) for the probe points, computes the hand values, and reads
  both netlists paired with the schematic by shiver.netpair. Output goes to build/extraction_hand/hand.json (about 12 min on 8 cores).
  A second run with `--ground deep --nets Xring/n0,Xring/ENd` checked the ground-plane choice.
- `build/venv/bin/python -m pytest tests/test_hand_cap.py`: 14 passed. The whole suite (`make test`) was not run.

## The model

- **Layer table.** From `sg13g2_typ.itf`, using the ITF convention: each conductor sits on the dielectric below it. Bottom heights above the ground plane (the top of `Trench`, which is the plane both tools' tables use) are GatPoly 0.40, Metal1 1.08, Metal2 2.00, Metal3 3.03 and Metal4 4.06 um. Metal thickness is 0.42 for Metal1 and 0.49 um for the others; the oxides are ER 4.1, with the fox at 3.95 and a 0.04 um nitride at 6.5. kpex's stack puts Metal1 at 1.04 um. The ITF lists `oxTopMetal2` twice; this matters only above Metal5. Putting the ground at the bottom of `Trench` instead (its ER of 8.85 then in series) changes n0 by -2 % and ENd by -1 %.
- **Hand model.**
  - Area: series parallel plates.
  - Coupling and fringe: a 2-D finite-volume solution of Laplace's equation on the layered stack (`shiver.cap2d`). It converges to 0.6 % between 10 nm and 5 nm grid steps. It gives exactly eps*w/h for a plate filling the width, and stays within 6 % (single line) and 10 % (three-line total) of Sakurai & Tamaru ("Simple formulas for two- and three-dimensional capacitances", IEEE TED 1983) where their fits apply (tests).
  - Why not the closed forms: they do not apply to these wires. At w/h = 0.05-0.2 the coupled-line fit is outside its stated range (s/h above 0.5, w/h above 0.3). Even inside its range, its C21 is not the mutual capacitance: the fit is to the middle line's total, and the solver's mutual part is about 2x C21 at w = t = s = h.
  - Lower bound of the sidewall coupling: the parallel plate eps*t/s.
  - "Open" means the ground plane only; "dense" adds grounded plates on the metal layers just below and above. The coupling of the routed wires lies between the two.
- **Net totals.** `shiver.hand_net` cuts every box of the net's shapes across its run, once in each interval between neighbouring shape edges (within 3 um, on every layer). In each cut the box is one conductor, the rest of its net is another, every other net is its own conductor, and Activ is tied to the ground. Summing the box's Maxwell row gives the net's capacitance to every other net. This is 2.5-D: wire ends, via landings and the along-run fringe at crossings are missed. Margin: ±10 % on long parallel runs, ±15 % on short nets.

## The tools' coefficients against the hand model (aF/um, area aF/um^2)

Both tools carry one table: the kit's Magic extract section (nominal variant) and kpex's `ihp-sg13g2_tech.pb.json` have equal sidewall, area and perimeter values. They differ in how a sidewall rule (c, offset) becomes coupling per um of parallel run at spacing s:

- **kpex 0.6.12** (`rcx25/c/sidewall_and_fringe_extractor.py`, `emit_sidewall`): each of the two facing edges adds c/(s+off)/4, so c/(2(s+off)) per pair.
- **Magic 8.3.629**: c/(s+off) per pair. This was read off Magic's output, not its source. The block's runs reproduce Magic's numbers with it: TRIM0-EN 7.80 of 7.88 fF, n0-ENd 0.35 of 0.36 fF. kpex's rule gives 3.90 of 4.04 and 0.17 of 0.21; the rest is overlap and fringe.

| layer | s um | area kit / hand | fringe kit / hand (w 0.2) | Magic | kpex | hand open / dense | plate eps*t/s |
|---|---|---|---|---|---|---|---|
| Metal1 | 0.18 (min) | 35.0 / 33.6 | 39.6 / 38.7 | 233.6 | 116.8 | 131.5 / 119.0 | 84.7 |
| Metal2 | 0.21 (min) | 18.2 / 18.2 | 34.8 / 33.4 | 231.5 | 115.8 | 133.6 / 110.9 | 84.7 |
| Metal2 | 0.28 (track) | | | 165.9 | 83.0 | 107.0 / 83.5 | 63.5 |
| Metal3 | 0.22 (track) | 12.0 / 12.0 | 31.4 / 30.1 | 215.3 | 107.7 | 131.3 / 106.7 | 80.9 |
| Metal4 | 0.28 (track) | 8.95 / 8.94 | 29.1 / 28.2 | 174.4 | 87.2 | 110.9 / 94.7 | 63.5 |

How the tools compare with the hand model:

- **Area and fringe** agree with the hand model to within 5 % in both tools. Metal1 is the exception: its area value is 4 % above the hand's, because of the 1.04 vs 1.08 um height.
- **Coupling.** kpex lies at or just below the hand's dense value: -8 % to +4 % of dense, -22 % to -2 % of open. Magic is 1.55-2.1x the hand and 2.6-2.8x the parallel plate.

## (a) TRIM0 and TRIM0-EN

Geometry of TRIM0, area / perimeter per layer in um^2 / um:

| layer | area / perimeter |
|---|---|
| GatPoly | 4.09 / 60.0 |
| Metal1 | 1.83 / 15.7 |
| Metal2 | 4.71 / 50.3 |
| Metal3 | 11.16 / 114.0 |
| Metal4 | 3.93 / 39.7 |

TRIM0 runs beside EN on two layers, plus a few short runs and overlaps:

- on adjacent Metal3 tracks, 19.99 um at s = 0.22;
- on adjacent Metal4 columns, 19.63 um at s = 0.28;
- short runs of 0.2-1.6 um at 1-2.7 um;
- overlaps of 0.01-0.12 um^2.

Components of the coupling, in fF:

| component | Magic | kpex | hand open / dense |
|---|---|---|---|
| Metal3 run | 4.30 | 2.15 | 2.65 / 2.15 |
| Metal4 run | 3.42 | 1.71 | 2.20 / 1.88 |

| | hand (slices) | kpex | Magic |
|---|---|---|---|
| TRIM0-EN | 4.44 | 4.04 (-9 %) | 7.88 (+78 %) |
| TRIM0 total | 22.37 | 20.54 (-8 %) | 35.43 (+58 %) |
| of it to VDD/VSS/ground | 2.80 | 2.95 | 3.49 |
| of it to signal nets | 19.57 | 17.59 | 31.94 |

Verdict: kpex is right within the margin. Magic's excess is the sidewall coupling: 1.7-1.8x on each of TRIM0's neighbours (TRIM1 4.20 vs 2.45, TRIM2 3.48 vs 2.04, Xcnt/Q0_N 3.41 vs 1.87). Its ground part is +25 %.

## (b) Xring/n0 and its coupling to Xring/ENd

Geometry of n0, area / perimeter per layer: GatPoly 0.68 / 5.1, Metal1 0.41 / 4.6, Metal2 0.64 / 6.8 (um^2 / um).

Next to ENd:

- Metal2: 1.19 um at s = 0.21, the fold wire beside ENd's drop, plus 0.2 um at 0.47;
- Metal1: 0.3 um at 0.51;
- GatPoly: 2.27 um at 0.99;
- Metal2 over ENd's poly: 0.06 um^2.

The main component is the Metal2 run: Magic 0.276, kpex 0.138, hand 0.133 (dense) to 0.160 (open) fF.

| | hand | kpex | Magic |
|---|---|---|---|
| n0-ENd | 0.207 (0.199 sliced from ENd's side) | 0.207 (0 %) | 0.361 (+75 %) |
| n0 total | 0.754 (deep ground 0.736) | 0.815 (+8 %) | 1.159 (+54 %) |
| of it to VDD/VSS/ground | 0.455 | 0.481 | 0.609 |

Verdict: kpex is right within the margin. Magic doubles the coupling and is also 34 % high on ground, so the ring node carries about 0.4 fF too much.

## (c) Xring/ENd

Geometry of ENd, area / perimeter per layer:

| layer | area / perimeter |
|---|---|
| GatPoly | 0.73 / 5.4 |
| Metal1 | 0.68 / 6.8 |
| Metal2 | 0.96 / 10.4 |
| Metal3 | 0.35 / 4.3 |
| Metal4 | 0.23 / 2.7 |

What lies within 2 um of ENd's wires:

- Xring/RST: Metal2 0.73 um at 0.28, Metal3 0.79 um at 0.22, Metal1;
- n0;
- n15;
- Xcnt/Q0_N: Metal1 / Metal2, 0.7-0.8 um at 0.6-0.8;
- the VDD/VSS rails.

What lies over it: EN and RST on Metal3 over 0.04 um^2, and ENd's Metal3/Metal4 over the VSS rail. No shape of Xcnt/Q3_N comes within 2 um.

| | hand | kpex | Magic |
|---|---|---|---|
| ENd total | 1.41 (deep 1.39) | 14.85 (10.5x) | 2.08 (+48 %) |
| of it to VDD/VSS/ground | 0.64 | 6.23 | 0.93 |
| to RST | 0.34 | 0.32 | 0.49 |
| to EN | 0.04 | 1.08 | 0.05 |
| to Xcnt/Q3_N | 0 | 1.55 | 0 |
| to kpex's unpaired \$5 / \$4 / \$7 | 0 | 1.70 / 1.42 / 1.05 | none |

kpex's 14.85 fF is not real for ENd:

- In kpex's netlist, ENd is the top-level net `\$13`.
- `sg13g2_dfrbp_1` has an internal net `\$13` of its own: the gate of its Q_N output inverter.
- kpex writes kit-cell internal parasitics at top level under the cell's local name, so the two names collide.
- That node of the 9 dfrbp_1 instances comes to 11.33 fF by hand, 4.76 fF of it to the rails. This is `qn_gate_nodes`: a contact of the net in the .lvsdb cell, moved to each instance.
- Adding ENd's own 1.41 gives 12.74 of kpex's 14.85 fF. The rest, 2.1 fF, is not placed. `sg13g2_dfrbpq_1` has an internal `\$13` too (a series node, 6 instances, not estimated), and the kpex values of those nodes need not equal the hand's.

Verdict: on ENd's real neighbours kpex agrees with the hand (RST, n0), but its ENd total is wrong by the name collision. Magic's 2.08 is ENd's own, but 48 % high from sidewall. Xcnt/Q2_N (`\$11`; dfrbp_1, dfrbpq_1 and mux2_1 have an internal `\$11`) is very likely the same case; it was not estimated.

## Not done

- No 3-D field solution; no field solver is installed.
- Magic's 8.3.629 source was not read: its rule is inferred from its output on this block.
- No two-line test structure was run through either tool.
- Neither the kpex name collision nor Magic's sidewall factor is fixed or worked around in shiver.signoff / shiver.magic_pex or the spec.
- Cores A and B were not examined.
- The ITF's conformal layers are taken as planar, as listed.
