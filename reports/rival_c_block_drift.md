# Rival C's whole block: drift(code) post against pre (issue 29, item 2)

Noiseless races of the whole block (benches/rival_c_block_race.tpl, shiver.cores.c.block_race): the loop's
code flops preset by `.ic` (read back on TRIM0..4), the loop held (SMP low, FREEZE high), EN rising at 1 ns;
stop at collapse (n0 idle 4 ns) or the counter's 256th lap (OVF).  drift = change per lap of the separation
of the two edges at n0, fitted over the first 20 laps (analysis.drift_fit, as reports/rival_c_trim.csv).
`pre`: rival_c_block.spice; `post`: rival_c_block_post.spice; trim = the ring-only core
before layout (reports/rival_c_trim.csv, nominal die).

Made by `make rival_c_block-drift` (python -m shiver.cores.c.block_drift) at commit(s) 6d28ba4513ac+dirty, b1b90a41ab95; max step 5.0 ps.

Drift in ps/lap; * = the corner's settled code (tune.settled_codes(), nominal die).  A count of 256 or
more is the lap stop (OVF set, no collapse: outside the count window, a timeout to the loop); it reads
257 where OVF rises after the next lap's edge (the ripple through the nine counter flops outlasts a lap).

| corner | code | drift trim | drift pre | drift post | post - pre | post - trim | count pre / post | lap pre / post ps | steps pre / post |
|---|---|---|---|---|---|---|---|---|---|
| mos_tt_1.20V_27C | 0 | -50.84 | -50.85 | -64.19 | -13.35 | -13.35 | 9 / 9 | 1345.6 / 1748.3 | 3230 / 3903 |
| mos_tt_1.20V_27C | 15* | -3.97 | -4.05 | -3.67 | +0.39 | +0.30 | 76 / 98 | 1347.3 / 1750.6 | 21292 / 35399 |
| mos_tt_1.20V_27C | 16 | -1.04 | -1.06 | -0.17 | +0.90 | +0.88 | 205 / 256 | 1347.0 / 1750.3 | 56287 / 90146 |
| mos_tt_1.20V_27C | 31 | +46.42 | +46.35 | +60.29 | +13.94 | +13.87 | 7 / 8 | 1345.9 / 1750.2 | 3165 / 3836 |
| mos_ss_1.08V_125C | 16* | -9.36 | -9.41 | -7.71 | +1.70 | +1.65 | 56 / 85 | 2158.5 / 2843.6 | 25280 / 48935 |
| mos_ss_1.08V_125C | 17 | -4.57 | -4.60 | - | - | - | 100 / - | 2158.7 / - | 43866 / - |
| mos_ff_1.32V_m40C | 15* | -3.06 | -3.10 | -2.68 | +0.42 | +0.38 | 67 / 88 | 904.7 / 1157.1 | 13006 / 21425 |
| mos_ff_1.32V_m40C | 16 | -1.35 | -1.36 | -0.71 | +0.65 | +0.64 | 126 / 232 | 904.5 / 1156.9 | 23679 / 54529 |

Code steps (a code step = the drift difference between the neighbouring codes raced at that corner,
on the same netlist); the shift after layout at each raced code in code steps of `post`, and the block
before layout against the ring-only core in code steps of trim:

| corner | codes | step trim | step pre | step post | post - pre (steps of post) | pre - trim (steps of trim) | post - trim (steps of trim) |
|---|---|---|---|---|---|---|---|
| mos_tt_1.20V_27C | 15, 16 | +2.92 | +2.99 | +3.50 | +0.11 at 15; +0.26 at 16 | -0.03 at 15; -0.01 at 16 | +0.10 at 15; +0.30 at 16 |
| mos_ss_1.08V_125C | 16, 17 | +4.79 | +4.81 | - | - | -0.01 at 16; -0.01 at 17 | +0.34 at 16 |
| mos_ff_1.32V_m40C | 15, 16 | +1.70 | +1.74 | +1.97 | +0.21 at 15; +0.33 at 16 | -0.02 at 15; -0.00 at 16 | +0.22 at 15; +0.38 at 16 |

Cost (accepted time points per race, max step as above): pre: 3165..56287, total 189805; post: 3836..90146, total 258173.
