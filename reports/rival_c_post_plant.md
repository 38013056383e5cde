# Rival C after layout: the plant the loop closes around (issue 30, item 1)

Made by `make rival_c-post-plant` (python -m shiver.cores.c.post_plant; rows of reports/rival_c_post_plant.csv, 516 races, cut sha1 5264d752c735; C-only post netlist sha1 7692d27ce07f); report: `python -m shiver.cores.c.post_plant --report`.  Plant: the ring cut (shiver.cores.c.block_ring) of the block extracted by kpex 2.5D in R + C mode from its flattened copy, the resistor networks of rc_ring's nets kept; noiseless ring-only races on the pre-layout plant's bench (max step 5 ps, watchdog stop at collapse, 256-lap timeout); drift fitted over the first 20 laps.  Counts outside the spec window 40..160 are marked *.

## The cut against the whole block (both C only)

The whole block's races (reports/rival_c_block_drift.csv, view post: the loop's flops preset, the counter counting) and the cut's (reports/rival_c_post_plant_cc.csv) on the same C-only extraction; the difference in drift in code steps of that corner (the drift step between its codes 15 and 16 after layout).

| corner | code | count whole / cut | drift whole / cut ps/lap | in code steps | lap whole / cut ps | w0 whole / cut ps |
|---|---|---|---|---|---|---|
| mos_tt_1.20V_27C | 31 | 8 / 8 | 60.29 / 60.495 | +0.06 | 1750.2 / 1749.8 | 970.8 / 970.4 |
| mos_tt_1.20V_27C | 0 | 9 / 9 | -64.194 / -63.949 | +0.07 | 1748.3 / 1747.9 | 871.2 / 870.9 |
| mos_tt_1.20V_27C | 15 | 98 / 98 | -3.667 / -3.643 | +0.01 | 1750.6 / 1750.3 | 906.6 / 906.4 |
| mos_ss_1.08V_125C | 16 | 85 / 87 | -7.708 / -7.435 | +0.05 | 2843.6 / 2843.1 | 1497.3 / 1497.2 |
| mos_ff_1.32V_m40C | 15 | 88 / 88 | -2.681 / -2.663 | +0.01 | 1157.1 / 1156.9 | 603.7 / 603.5 |
| mos_tt_1.20V_27C | 16 | 256 / 270 | -0.167 / -0.053 | +0.03 | 1750.3 / 1749.9 | 937.4 / 937.4 |
| mos_ff_1.32V_m40C | 16 | 232 / 240 | -0.71 / -0.638 | +0.04 | 1156.9 / 1156.7 | 622.3 / 622.4 |

## R + C against C only (the cut of each extraction)

| corner | code | count C / RC | drift C / RC ps/lap | RC - C in code steps | lap C / RC ps |
|---|---|---|---|---|---|
| mos_tt_1.20V_27C | 0 | 9 / 9 | -63.949 / -63.299 | +0.19 | 1747.9 / 1751.1 |
| mos_ss_1.08V_125C | 0 | 9 / 9 | -107.204 / -106.531 | +0.12 | 2839.5 / 2842.7 |
| mos_ff_1.32V_m40C | 0 | 9 / 9 | -39.567 / -38.97 | +0.33 | 1155.2 / 1158.2 |
| mos_tt_1.20V_27C | 16 | 270 / 224 | -0.053 / 0.905 | +0.29 | 1749.9 / 1752.4 |
| mos_tt_1.20V_27C | 31 | 8 / 8 | 60.495 / 61.942 | +0.43 | 1749.8 / 1752.9 |
| mos_tt_1.20V_27C | 15 | 98 / 131 | -3.643 / -2.43 | +0.36 | 1750.3 / 1753.4 |
| mos_ss_1.08V_125C | 16 | 87 / 97 | -7.435 / -6.42 | +0.19 | 2843.1 / 2846.3 |
| mos_ss_1.08V_125C | 17 | 270 / 270 | -0.828 / 0.288 | +0.20 | 2843.5 / 2846.3 |
| mos_ff_1.32V_m40C | 15 | 88 / 129 | -2.663 / -1.545 | +0.62 | 1156.9 / 1159.9 |
| mos_ff_1.32V_m40C | 16 | 240 / 270 | -0.638 / 0.251 | +0.49 | 1156.7 / 1159.3 |

## Per corner: drift after layout against before, the settled code and its count

Settled: the loop model from reset around each plant (tune.settled_codes: the same runs as reports/rival_c_tune.md and reports/rival_c_post_tune.md); its count: the race at that code when raced (r), else the plant's count model (m).  Shift: drift after minus before at codes 15 and 16, in code steps after layout.

| corner | drift post at 0 / 15 / 16 / 31 ps/lap | code step ps/lap | shift at 15 / 16 | settled pre -> post | count at settled post |
|---|---|---|---|---|---|
| mos_tt_1.08V_m40C | -74.52 / 2.10 / 6.58 / 83.03 | 4.48 | +0.25 / +0.35 | 16 -> 16 | 58 (r) |
| mos_tt_1.08V_27C | -82.40 / -6.35 / -1.72 / 74.58 | 4.63 | -0.06 / +0.10 | 15 -> 15 | 74 (r) |
| mos_tt_1.08V_125C | -94.68 / -21.85 / -17.88 / 56.11 | 3.97 | -0.28 / -0.16 | 19 -> 18 | 65 (r) |
| mos_tt_1.20V_m40C | -55.15 / 4.51 / 7.72 / 67.32 | 3.21 | +0.80 / +0.88 | 15 -> 15 | 68 (r) |
| mos_tt_1.20V_27C | -63.30 / -2.43 / 0.91 / 61.94 | 3.33 | +0.46 / +0.58 | 15 -> 17 | 62 (r) |
| mos_tt_1.20V_125C | -76.70 / -16.04 / -13.08 / 48.74 | 2.95 | +0.15 / +0.24 | 19 -> 18 | 86 (r) |
| mos_tt_1.32V_m40C | -42.88 / 6.11 / 8.51 / 57.27 | 2.40 | +1.45 / +1.48 | 15 -> 14 | 88 (r) |
| mos_tt_1.32V_27C | -50.83 / 0.23 / 2.73 / 53.65 | 2.50 | +1.07 / +1.15 | 15 -> 16 | 89 (r) |
| mos_tt_1.32V_125C | -64.07 / -11.90 / -9.56 / 43.70 | 2.34 | +0.64 / +0.71 | 19 -> 17 | 68 (r) |
| mos_ss_1.08V_m40C | -82.78 / 17.44 / 23.09 / 122.61 | 5.65 | +1.08 / +1.17 | 14 -> 13 | 99 (r) |
| mos_ss_1.08V_27C | -93.00 / 7.29 / 13.06 / 112.83 | 5.77 | +0.72 / +0.80 | 15 -> 15 | 73 (r) |
| mos_ss_1.08V_125C | -106.53 / -11.88 / -6.42 / 88.82 | 5.46 | +0.42 / +0.54 | 16 -> 16 | 97 (r) |
| mos_ss_1.20V_m40C | -57.56 / 17.60 / 21.51 / 96.05 | 3.91 | +1.80 / +1.87 | 13 -> 12 | 122 (r) |
| mos_ss_1.20V_27C | -67.77 / 9.68 / 13.79 / 90.67 | 4.11 | +1.36 / +1.42 | 15 -> 14 | 92 (r) |
| mos_ss_1.20V_125C | -82.61 / -6.15 / -2.16 / 74.67 | 3.98 | +0.99 / +1.09 | 16 -> 15 | 84 (r) |
| mos_ss_1.32V_m40C | -42.00 / 17.82 / 20.70 / 79.94 | 2.87 | +2.65 / +2.69 | 12 -> 12 | 58 (r) |
| mos_ss_1.32V_27C | -51.48 / 11.40 / 14.43 / 76.81 | 3.03 | +2.13 / +2.17 | 14 -> 13 | 100 (r) |
| mos_ss_1.32V_125C | -66.62 / -2.06 / 0.93 / 65.44 | 2.99 | +1.69 / +1.74 | 16 -> 17 | 70 (r) |
| mos_ff_1.08V_m40C | -61.96 / -6.42 / -3.03 / 52.97 | 3.39 | -0.23 / -0.09 | 16 -> 16 | 106 (r) |
| mos_ff_1.08V_27C | -68.71 / -13.58 / -10.38 / 45.82 | 3.20 | -0.50 / -0.35 | 18 -> 17 | 63 (r) |
| mos_ff_1.08V_125C | -80.59 / -26.61 / -24.01 / 31.11 | 2.60 | -0.70 / -0.62 | 22 -> 21 | 68 (r) |
| mos_ff_1.20V_m40C | -48.05 / -3.53 / -1.09 / 43.81 | 2.43 | +0.25 / +0.36 | 16 -> 15 | 80 (r) |
| mos_ff_1.20V_27C | -55.01 / -9.80 / -7.41 / 38.79 | 2.39 | -0.07 / +0.06 | 18 -> 17 | 78 (r) |
| mos_ff_1.20V_125C | -67.46 / -21.47 / -19.53 / 27.63 | 1.94 | -0.34 / -0.30 | 23 -> 21 | 80 (r) |
| mos_ff_1.32V_m40C | -38.97 / -1.54 / 0.25 / 37.79 | 1.80 | +0.84 / +0.89 | 15 -> 14 | 62 (r) |
| mos_ff_1.32V_27C | -45.58 / -7.11 / -5.29 / 34.06 | 1.81 | +0.45 / +0.54 | 18 -> 16 | 58 (r) |
| mos_ff_1.32V_125C | -57.97 / -17.72 / -16.25 / 25.21 | 1.46 | +0.10 / +0.08 | 22 -> 21 | 99 (r) |

## Dice (40 fixed seeds of spec mc_spread) at tt and ss: settled code and count

| corner | dice raced | settled codes pre | settled codes post | counts post (model) | outside the window |
|---|---|---|---|---|---|
| mos_ss_1.08V_125C | 40 | 7..28 | 8..26 | 49..123 | none |
| mos_tt_1.20V_27C | 40 | 7..24 | 9..23 | 57..113 | none |

Settled counts outside 40..160: 0.
