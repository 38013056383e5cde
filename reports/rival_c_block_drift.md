# Rival C's whole block: drift(code) post against pre (issue 29, item 2)

Noiseless races of the whole block (benches/rival_c_block_race.tpl, shiver.cores.c.block_race): the loop's
code flops preset by `.ic` (read back on TRIM0..4), the loop held (SMP low, FREEZE high), EN rising at 1 ns;
stop at collapse (n0 idle 4 ns) or the counter's 256th lap (OVF).  drift = change per lap of the separation
of the two edges at n0, fitted over the first 20 laps (analysis.drift_fit, as reports/rival_c_trim.csv).
`pre`: rival_c_block.spice; `post`: rival_c_block_post.spice; trim = the ring-only core
before layout (reports/rival_c_trim.csv, nominal die).

Made by `make rival_c_block-drift` (python -m shiver.cores.c.block_drift) at commit(s) b1b90a41ab95; max step 5.0 ps.

Drift in ps/lap; * = the corner's settled code (tune.settled_codes(), nominal die).  A count of 256 or
more is the lap stop (OVF set, no collapse: outside the count window, a timeout to the loop); it reads
257 where OVF rises after the next lap's edge (the ripple through the nine counter flops outlasts a lap).

| corner | code | drift trim | drift pre | drift post | post - pre | post - trim | count pre / post | lap pre / post ps | steps pre / post |
|---|---|---|---|---|---|---|---|---|---|
| mos_tt_1.20V_27C | 0 | -50.84 | -50.85 | -64.50 | -13.66 | -13.66 | 9 / 8 | 1345.6 / 1747.9 | 3230 / 3568 |
| mos_tt_1.20V_27C | 15* | -3.97 | -4.05 | -3.73 | +0.32 | +0.24 | 76 / 85 | 1347.3 / 1750.3 | 21292 / 30531 |
| mos_tt_1.20V_27C | 16 | -1.04 | -1.06 | -0.36 | +0.70 | +0.68 | 205 / 257 | 1347.0 / 1750.1 | 56287 / 90137 |
| mos_tt_1.20V_27C | 31 | +46.42 | +46.35 | +60.04 | +13.69 | +13.62 | 7 / 9 | 1345.9 / 1750.8 | 3165 / 4200 |
| mos_ss_1.08V_125C | 16* | -9.36 | -9.41 | -7.83 | +1.58 | +1.53 | 56 / 73 | 2158.5 / 2843.1 | 25280 / 42144 |
| mos_ss_1.08V_125C | 17 | -4.57 | -4.60 | -1.23 | +3.38 | +3.34 | 100 / 257 | 2158.7 / 2843.5 | 43866 / 146255 |
| mos_ff_1.32V_m40C | 15* | -3.06 | -3.10 | -2.75 | +0.35 | +0.30 | 67 / 76 | 904.7 / 1156.9 | 13006 / 18444 |
| mos_ff_1.32V_m40C | 16 | -1.35 | -1.36 | -0.85 | +0.51 | +0.51 | 126 / 194 | 904.5 / 1156.7 | 23679 / 45952 |

Code steps (a code step = the drift difference between the neighbouring codes raced at that corner,
on the same netlist); the shift after layout at each raced code in code steps of `post`, and the block
before layout against the ring-only core in code steps of trim:

| corner | codes | step trim | step pre | step post | post - pre (steps of post) | pre - trim (steps of trim) | post - trim (steps of trim) |
|---|---|---|---|---|---|---|---|
| mos_tt_1.20V_27C | 15, 16 | +2.92 | +2.99 | +3.37 | +0.10 at 15; +0.21 at 16 | -0.03 at 15; -0.01 at 16 | +0.08 at 15; +0.23 at 16 |
| mos_ss_1.08V_125C | 16, 17 | +4.79 | +4.81 | +6.60 | +0.24 at 16; +0.51 at 17 | -0.01 at 16; -0.01 at 17 | +0.32 at 16; +0.70 at 17 |
| mos_ff_1.32V_m40C | 15, 16 | +1.70 | +1.74 | +1.90 | +0.18 at 15; +0.27 at 16 | -0.02 at 15; -0.00 at 16 | +0.18 at 15; +0.30 at 16 |

Cost (accepted time points per race, max step as above): pre: 3165..56287, total 189805; post: 3568..146255, total 381231.
