# Magic 8.3 extraction of the cores (issue 29)

Written by `python -m shiver.flows.magic_cores --r` (PDK=ihp-sg13g2) at de6c5c418169; Magic `magic` on a flattened copy of each top cell (shiver/magic_ext.tcl), C only (`cthresh 0`), netlist in kpex's style (shiver.magic_pex).  kpex: `make <core>-pex` of the same GDS (2.5D, one thread).

| cell | MOS | caps (Magic's, zeros incl.) | total C fF | kpex caps | kpex total C fF | Magic wall s | ports (Magic's order) | kpex ports |
|---|---|---|---|---|---|---|---|---|
| rival_a | 50 | 180 (209) | 209.5 | 217 | 141.1 | 0.8 | VSS VDD EN Q CLKO | VDD CLKO EN Q VSS |
| rival_b | 240 | 711 (1070) | 183.6 | 364 | 133.5 | 1.0 | VSS VDD CLK BIT | VDD CLK BIT VSS \$10 \$12 \$13 \$14 \$15 \$16 \$17 \$20 \$21 \$22 \$23 \$24 \$27 |
| rival_c_block | 778 | 3630 (6708) | 642.9 | 2139 | 419.3 | 1.8 | VSS VDD DIR EN LOCK Q0 Q1 Q2 Q3 RESET_B SMP TRIM0 TRIM2 TRIM3 FLAG FREEZE OVF Q4 Q5 Q6 Q7 TRIM1 TRIM4 | TRIM0 Q0 Q1 Q2 Q3 EN TRIM1 TRIM2 VDD Q5 TRIM4 Q4 TRIM3 DIR Q6 Q7 OVF FREEZE LOCK FLAG SMP RESET_B VSS \$10 \$11 \$12 \$125 \$13 \$131 \$133 \$134 \$135 \$136 \$14 \$196 \$198 \$200 \$201 \$203 \$204 \$205 \$206 \$207 \$208 \$209 \$210 \$211 \$212 \$213 \$215 \$216 \$217 \$218 \$220 \$221 \$223 \$224 \$226 \$227 \$228 \$229 \$231 \$233 \$8 \$9 \$I166 \$I180 \$I69 |
| ring | 12 | 28 (32) | 6.2 | - | - | 0.6 | en out vdd vss | - |

MOS W summed per (model, L), kit cells expanded, Magic against kpex: equal on every core (largest relative difference rival_a 1.3e-16, rival_b 6.6e-16, rival_c_block 1.8e-15).  MOS cards with as=0 or ad=0 (Magic: the shared diffusion goes to one device of a pair) and the largest area: rival_a 0 of 50, 0.51 um^2, rival_b 0 of 240, 4.75 um^2, rival_c_block 0 of 778, 3.25 um^2, ring 0 of 12, 0.49 um^2.

Readers on Magic's netlist:

- rival_a: ring_nodes/post_netlist: f2 a_420_480_h, f0 a_176_576_h, f1 a_1352_606_h, s2 a_3894_1944_h, s0 a_6032_576_h, s1 a_1494_1908_h, clk a_3360_380_h
- rival_b: post_netlist chains: s0 a_2074_120_h, s1 a_4264_120_h, s2 a_6454_120_h, s3 a_8644_120_h, s4 a_74_84_h, f0 sg13g2_dfrbp_1_0__D, f1 sg13g2_dfrbp_1_4__D, f2 sg13g2_dfrbp_1_3__D, f3 sg13g2_dfrbp_1_2__D, f4 sg13g2_dfrbp_1_1__D
- rival_c_block: block_post.read: 778 MOS, 0 kit-cell instances, 3630 caps, 0 cards not read, ports 23

Capacitance touching each net both netlists name (fF, Magic / kpex):

- rival_a: CLKO 6.2 / 3.7, EN 39.3 / 23.9, Q 6.3 / 3.9, VDD 23.6 / 22.0, VSS 69.7 / 60.9
- rival_b: BIT 4.0 / 2.7, CLK 21.2 / 13.4, VDD 43.0 / 36.0, VSS 68.0 / 57.0
- rival_c_block: DIR 5.7 / 3.8, EN 58.2 / 37.5, FLAG 2.4 / 1.6, FREEZE 3.4 / 2.0, LOCK 19.0 / 11.3, OVF 25.7 / 14.8, Q0 0.8 / 0.5, Q1 0.8 / 0.5, Q2 0.8 / 0.5, Q3 2.5 / 1.7, Q4 7.4 / 4.3, Q5 20.5 / 11.6, Q6 17.5 / 10.1, Q7 21.3 / 12.3, RESET_B 33.0 / 21.4, SMP 20.8 / 12.5, TRIM0 35.4 / 20.5, TRIM1 27.1 / 15.8, TRIM2 31.0 / 18.3, TRIM3 22.0 / 13.3, TRIM4 24.1 / 14.4, VDD 107.4 / 85.0, VSS 120.8 / 95.9

## Magic extresist on C's block (`extract(..., r=True)`)

ext2sim labels on, extresist tolerance 10, extresist all, ext2spice extresist on, on the flattened copy (3.8 s): 3829 resistors on 268 nets, 3056 capacitors (C-only run: 3630); total C 1431.5 fF against 642.9 fF C-only (2.23x); capacitors between two nets neither of which is VSS: 809 against 3331.

| net | C-only C fF | R-run C fF | R cards | summed R ohm | largest R ohm |
|---|---|---|---|---|---|
| VDD | 107.4 | 164.2 | 720 | 3868 | 49.09 |
| VSS | 120.8 | 1103.9 | 1572 | 2.211e+06 | 1.15e+06 |
| Q6 | 17.5 | 33.9 | 15 | 196.7 | 86.89 |
| Q5 | 20.5 | 39.7 | 14 | 168 | 83.17 |
| sg13g2_inv_1_5.Y | 2.1 | 3.1 | 7 | 106.3 | 71.3 |
| TRIM1 | 27.1 | 51.3 | 21 | 266.5 | 68.83 |
| Q7 | 21.3 | 41.1 | 19 | 172.5 | 68.55 |
| sg13g2_inv_1_6.Y | 14.0 | 26.3 | 11 | 155.6 | 68.23 |

Resistors above 1 kohm: 32, all on VSS; the largest 1.15e+06 ohm.
C per net but VSS, R-run / C-only: min 0.54, median 0.95, max 1.95.
Of the 64 ends of the resistors above 1 kohm, 28 are pieces that only NMOS bulk terminals touch: those resistors run through the p-well/substrate, which Magic's tech merges into VSS and gives 3 kohm/sq (ihp-sg13g2-extract.tech `resist (pwell,digisub)/well 3000000` mohm; 1.15 Mohm is ~380 squares of it), not through the VSS metal (Metal1 0.11 ohm/sq, contacts 15-17 ohm, vias 9 ohm there: VDD's largest piece, 49 ohm, is of that order).  The R run keeps far fewer capacitors between two signal nets and more to VSS, and VSS's own capacitance grows ~9x: not a netlist to simulate without checking it against the C-only run.

## Notes

- Magic's ports keep their drawn names, in Magic's order (not the schematic's or kpex's): a parent must connect the extracted subckt by name.  kpex adds anonymous nets (\$12) to its port list; Magic does not.
- Magic's C-only total is above kpex's on every core and on every net both name (table above); which extractor is nearer the truth is not settled here.
- Substrate capacitors with Magic's `**FLOATING` remark (written without `$`, so not a SPICE comment; the remark dropped by shiver.magic_pex.convert, the capacitor kept): rival_a 21, rival_b 102, rival_c_block 311, ring 5.
- No MOS card with as=0 or ad=0 on the flattened copies (TOOL-NOTES saw them on kit-cell devices); Magic gives a shared diffusion to one device, so single cards reach several um^2 (above).
- Hierarchical check, by hand (the same script without `flatten`, on C's block): 4 `connect: no such node` warnings (rc_r1_0/a_1506_n30#, rc_r0_0/a_2400_n30#) and VSS split in two nets, VSS (465 MOS terminals) and sg13g2_inv_1_1/VSS (168 MOS terminals, 501 with capacitors); the flattened copy has one VSS, as KLayout's metal connectivity does.
