# Rival C: tuning loop closed around the trimmed core (issues 18, 28)

Command: `make rival_c-tune` (`python -m shiver.cores.c.tune_report`).  Plant: reports/rival_c_trim.csv (`make rival_c-trim`: noiseless ring-only races of blocks/rival_c_trim at 6 codes per corner and 3 per die at tt and ss, 40 fixed-seed dice of the kit's mismatch library, and at every code the loop settled on in the rounds of `make rival_c-trim-settled`, each raced and added), drift linear between codes, 1/count = alpha |drift| + beta fitted per corner (shiver/trim.py Plant; at a raced code its race's count), each race a fresh Gaussian count of sd 0.2 x its mean (the largest spread measured on the untrimmed core's noisy races), seeds fixed.  Loop: blocks/rival_c_tune/rival_c_tune.v, K = 1, NB = 5: a race votes when its count is out of the spec window 40..160 (a count of 160 votes too slow) or times out, and the code steps on a vote only when the 1 race(s) before it voted too; Python model (tune.Loop) and the yosys netlist (blocks/rival_c_tune/rival_c_tune_gl.v with the kit's cell models, iverilog) on the same table.  Settling: races from reset until every race runs at a code whose noiseless count is in the spec window 40..160; 'from bottom': after forced timeouts have walked the code to 0; excursions: races at a code whose noiseless count is out of the spec window after the first race at a code whose count is in it (a race-to-race outlier stepping the code to a neighbour outside the window and back).

Loop: 38 cells, 617 um^2 (kit Liberty areas), 6 flops; committed netlist is yosys's output now: yes.  Cells: sg13g2_and3_1 x1, sg13g2_dfrbpq_1 x6, sg13g2_inv_1 x5, sg13g2_mux2_1 x1, sg13g2_nand2_1 x2, sg13g2_nand2b_1 x1, sg13g2_nand3_1 x1, sg13g2_nor2_1 x3, sg13g2_nor2b_1 x1, sg13g2_nor3_1 x4, sg13g2_nor4_1 x2, sg13g2_o21ai_1 x3, sg13g2_xnor2_1 x5, sg13g2_xor2_1 x3.

| corner | die | drift at code 0 / 16 / 31 ps/lap | settled code | its count | settle races (reset / bottom) | excursions (reset / bottom) | in loop window | timeouts | FLAG | gate = model |
|---|---|---|---|---|---|---|---|---|---|---|
| mos_ff_1.08V_125C | nominal | -66.9 / -22.4 / 20.8 | 22 | 60 | 11 / 21 | 0 / 0 | 0.95 | 0 | 0 | yes |
| mos_ff_1.08V_27C | nominal | -55.1 / -9.2 / 34.9 | 18 | 84 | 3 / 21 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ff_1.08V_m40C | nominal | -49.0 / -2.7 / 41.4 | 16 | 96 | 0 / 19 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ff_1.20V_125C | nominal | -56.7 / -18.9 / 17.9 | 23 | 106 | 6 / 23 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_ff_1.20V_27C | nominal | -44.9 / -7.6 / 28.8 | 18 | 88 | 0 / 16 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ff_1.20V_m40C | nominal | -38.8 / -2.0 / 33.4 | 16 | 108 | 0 / 14 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_ff_1.32V_125C | nominal | -49.2 / -16.4 / 16.0 | 22 | 65 | 6 / 25 | 0 / 0 | 0.97 | 0 | 0 | yes |
| mos_ff_1.32V_27C | nominal | -37.9 / -6.3 / 24.7 | 18 | 95 | 0 / 16 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ff_1.32V_m40C | nominal | -32.0 / -1.4 / 28.2 | 15 | 67 | 0 / 21 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | nominal | -86.1 / -9.4 / 63.3 | 16 | 57 | 0 / 16 | 0 / 0 | 0.94 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261216 | -100.5 / -25.7 / 48.0 | 20 | 81 | 4 / 19 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261217 | -92.0 / -16.9 / 55.7 | 18 | 69 | 3 / 19 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261218 | -57.6 / 15.6 / 91.9 | 12 | 69 | 4 / 9 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261219 | -129.3 / -52.7 / 19.1 | 26 | 99 | 9 / 24 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261220 | -40.8 / 36.7 / 107.7 | 9 | 103 | 7 / 6 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261221 | -99.4 / -24.1 / 48.9 | 20 | 123 | 18 / 19 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261222 | -98.2 / -21.6 / 53.6 | 20 | 143 | 3 / 18 | 0 / 0 | 0.94 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261223 | -29.9 / 48.8 / 122.1 | 7 | 82 | 9 / 4 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261224 | -67.7 / 9.1 / 82.0 | 15 | 64 | 0 / 11 | 0 / 0 | 0.95 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261225 | -75.2 / 0.9 / 75.5 | 17 | 62 | 4 / 13 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261226 | -61.7 / 16.2 / 90.3 | 13 | 105 | 4 / 18 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261227 | -58.8 / 19.3 / 93.7 | 12 | 113 | 3 / 9 | 0 / 0 | 0.97 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261228 | -89.2 / -9.3 / 65.7 | 17 | 102 | 0 / 16 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261229 | -87.6 / -7.4 / 65.8 | 16 | 68 | 0 / 15 | 0 / 0 | 0.97 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261230 | -86.8 / -12.1 / 60.5 | 17 | 70 | 0 / 16 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261231 | -101.6 / -28.3 / 47.7 | 21 | 114 | 4 / 19 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261232 | -83.6 / -8.3 / 66.2 | 16 | 61 | 0 / 15 | 0 / 0 | 0.94 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261233 | -62.9 / 18.7 / 87.8 | 14 | 143 | 2 / 26 | 0 / 0 | 0.73 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261234 | -66.9 / 10.0 / 84.5 | 14 | 96 | 0 / 11 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261235 | -136.5 / -61.2 / 10.4 | 28 | 116 | 11 / 26 | 0 / 0 | 0.94 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261236 | -64.4 / 10.2 / 81.1 | 15 | 58 | 0 / 11 | 0 / 0 | 0.91 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261237 | -105.5 / -30.3 / 46.2 | 21 | 85 | 5 / 23 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261238 | -97.6 / -23.4 / 48.3 | 20 | 105 | 3 / 18 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261239 | -61.0 / 17.0 / 88.9 | 14 | 59 | 3 / 13 | 0 / 0 | 0.97 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261240 | -71.5 / 5.1 / 76.7 | 16 | 68 | 0 / 12 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261241 | -80.4 / -0.9 / 72.0 | 15 | 64 | 2 / 14 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261242 | -101.7 / -27.2 / 49.4 | 20 | 72 | 4 / 21 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261243 | -77.8 / -3.9 / 67.8 | 16 | 112 | 0 / 14 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261244 | -67.0 / 11.0 / 84.4 | 15 | 57 | 5 / 11 | 0 / 0 | 0.95 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261245 | -82.8 / -5.9 / 70.2 | 16 | 82 | 0 / 15 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261246 | -38.6 / 40.9 / 113.0 | 9 | 63 | 7 / 5 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261247 | -134.8 / -56.6 / 14.9 | 27 | 102 | 20 / 26 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261248 | -91.4 / -15.4 / 58.2 | 18 | 81 | 8 / 17 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261249 | -69.7 / 8.0 / 78.0 | 14 | 99 | 39 / 12 | 1 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261250 | -66.8 / 15.3 / 87.2 | 15 | 62 | 2 / 11 | 0 / 0 | 0.97 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261251 | -92.5 / -14.3 / 59.3 | 18 | 98 | 0 / 16 | 0 / 0 | 0.92 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261252 | -62.0 / 11.0 / 82.1 | 14 | 80 | 6 / 23 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261253 | -81.9 / -7.3 / 66.2 | 16 | 71 | 0 / 15 | 0 / 0 | 0.97 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261254 | -56.0 / 22.9 / 94.4 | 12 | 100 | 4 / 9 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261255 | -85.1 / -6.8 / 63.6 | 16 | 74 | 0 / 15 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_27C | nominal | -72.8 / 8.5 / 84.3 | 15 | 98 | 0 / 12 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_m40C | nominal | -64.6 / 16.5 / 92.0 | 14 | 56 | 3 / 11 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_ss_1.20V_125C | nominal | -68.3 / -6.5 / 52.3 | 16 | 66 | 0 / 15 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_ss_1.20V_27C | nominal | -54.8 / 8.0 / 66.6 | 15 | 69 | 0 / 14 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_ss_1.20V_m40C | nominal | -46.6 / 14.2 / 71.0 | 13 | 80 | 5 / 10 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.32V_125C | nominal | -56.0 / -4.3 / 45.2 | 16 | 82 | 0 / 17 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_ss_1.32V_27C | nominal | -43.0 / 7.9 / 55.5 | 14 | 115 | 7 / 11 | 0 / 0 | 0.95 | 0 | 0 | yes |
| mos_ss_1.32V_m40C | nominal | -35.3 / 13.0 / 58.2 | 12 | 138 | 6 / 17 | 0 / 0 | 0.91 | 0 | 0 | yes |
| mos_tt_1.08V_125C | nominal | -76.9 / -17.2 / 40.0 | 19 | 67 | 3 / 18 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_tt_1.08V_27C | nominal | -64.6 / -2.2 / 57.0 | 15 | 63 | 0 / 14 | 0 / 0 | 0.92 | 0 | 0 | yes |
| mos_tt_1.08V_m40C | nominal | -57.8 / 5.0 / 64.0 | 16 | 52 | 294 / 13 | 9 / 0 | 0.97 | 0 | 0 | yes |
| mos_tt_1.20V_125C | nominal | -63.3 / -13.8 / 34.0 | 19 | 77 | 3 / 18 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_tt_1.20V_27C | nominal | -50.8 / -1.0 / 46.4 | 15 | 77 | 2 / 14 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261216 | -57.0 / -8.3 / 40.0 | 17 | 65 | 0 / 16 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261217 | -53.8 / -4.8 / 42.4 | 16 | 67 | 0 / 15 | 0 / 0 | 0.95 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261218 | -34.8 / 13.0 / 63.0 | 11 | 86 | 5 / 8 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261219 | -71.0 / -21.4 / 25.5 | 22 | 83 | 5 / 22 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261220 | -25.0 / 25.3 / 72.1 | 9 | 64 | 7 / 7 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261221 | -60.3 / -11.5 / 36.2 | 18 | 62 | 3 / 17 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261222 | -57.3 / -7.4 / 41.6 | 17 | 72 | 0 / 16 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261223 | -21.5 / 29.7 / 77.8 | 7 | 156 | 9 / 4 | 0 / 0 | 0.78 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261224 | -41.8 / 8.1 / 55.7 | 14 | 72 | 2 / 11 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261225 | -44.4 / 5.4 / 54.1 | 14 | 133 | 0 / 11 | 0 / 0 | 0.84 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261226 | -35.5 / 15.2 / 63.6 | 12 | 62 | 9 / 10 | 1 / 0 | 0.98 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261227 | -37.1 / 13.7 / 62.5 | 12 | 70 | 13 / 9 | 0 / 0 | 0.97 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261228 | -54.6 / -2.7 / 46.0 | 16 | 106 | 0 / 14 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261229 | -51.7 / 0.3 / 47.9 | 15 | 66 | 2 / 14 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261230 | -50.8 / -2.5 / 45.0 | 15 | 76 | 0 / 16 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261231 | -61.8 / -14.0 / 35.7 | 19 | 71 | 5 / 18 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261232 | -46.8 / 2.2 / 50.5 | 16 | 83 | 0 / 13 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261233 | -40.1 / 12.9 / 58.4 | 12 | 83 | 5 / 10 | 1 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261234 | -40.2 / 9.6 / 58.2 | 13 | 82 | 3 / 10 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261235 | -77.2 / -28.8 / 18.4 | 24 | 83 | 8 / 27 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261236 | -37.6 / 10.9 / 57.3 | 13 | 70 | 7 / 9 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261237 | -62.0 / -13.4 / 36.5 | 19 | 81 | 5 / 23 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261238 | -57.4 / -9.1 / 37.8 | 18 | 102 | 8 / 17 | 0 / 0 | 0.97 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261239 | -38.0 / 12.9 / 60.0 | 13 | 65 | 3 / 9 | 0 / 0 | 0.94 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261240 | -42.4 / 7.3 / 53.9 | 15 | 53 | 2 / 13 | 0 / 0 | 0.92 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261241 | -48.9 / 2.6 / 50.3 | 16 | 72 | 0 / 13 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261242 | -59.2 / -10.7 / 39.4 | 18 | 70 | 3 / 17 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261243 | -47.4 / 0.8 / 47.9 | 17 | 53 | 0 / 13 | 0 / 0 | 0.88 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261244 | -40.5 / 10.0 / 58.1 | 13 | 131 | 3 / 10 | 0 / 0 | 0.86 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261245 | -50.7 / -0.8 / 49.1 | 14 | 64 | 369 / 13 | 5 / 0 | 0.92 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261246 | -23.9 / 28.0 / 75.2 | 8 | 108 | 8 / 5 | 0 / 0 | 0.97 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261247 | -75.2 / -24.7 / 22.1 | 23 | 95 | 8 / 23 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261248 | -53.0 / -3.7 / 44.3 | 16 | 83 | 0 / 18 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261249 | -40.7 / 9.8 / 55.6 | 14 | 98 | 2 / 11 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261250 | -40.2 / 12.9 / 59.9 | 14 | 55 | 330 / 10 | 8 / 0 | 0.94 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261251 | -54.3 / -3.7 / 44.3 | 16 | 83 | 0 / 15 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261252 | -37.8 / 9.7 / 56.2 | 13 | 86 | 3 / 10 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261253 | -49.7 / -1.2 / 46.7 | 15 | 109 | 2 / 13 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261254 | -33.5 / 17.6 / 64.2 | 11 | 109 | 5 / 8 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261255 | -50.7 / 0.0 / 46.1 | 15 | 62 | 68 / 17 | 1 / 0 | 0.97 | 0 | 0 | yes |
| mos_tt_1.20V_m40C | nominal | -44.0 / 4.9 / 51.0 | 15 | 92 | 0 / 12 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.32V_125C | nominal | -53.7 / -11.2 / 30.0 | 19 | 91 | 2 / 17 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.32V_27C | nominal | -41.5 / -0.1 / 39.5 | 15 | 99 | 2 / 14 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.32V_m40C | nominal | -35.1 / 5.0 / 42.7 | 15 | 65 | 3 / 12 | 0 / 0 | 0.98 | 0 | 0 | yes |

Not settled into the spec window, FLAG raised or gate != model: 0 of 107.
- 27 corners, nominal die: settled codes 12..23, their counts 52..138; settling from reset at most 294 races, from the bottom code at most 25 races; after the first race at a code whose count is in the window, races at a code whose count is out of it: at most 9 of 400 (1 of 27 plants have any).
- dice at tt and ss: settled codes 7..28, their counts 53..156; settling from reset at most 369 races, from the bottom code at most 27 races; after the first race at a code whose count is in the window, races at a code whose count is out of it: at most 8 of 400 (6 of 80 plants have any).

## Temperature ramp -40 -> 125 C (the plants at -40, 27, 125 C interpolated in temperature)

| process | VDD | races | share in loop window | share at a code whose mean is in the spec window | timeouts | code | steps | FLAG | gate = model |
|---|---|---|---|---|---|---|---|---|---|
| mos_tt | 1.20 | 4000 | 0.972 | 1.000 | 0 | 15 -> 21 | 8 | 0 | yes |
| mos_ss | 1.08 | 4000 | 0.977 | 1.000 | 0 | 13 -> 17 | 6 | 0 | yes |
| mos_ss | 1.20 | 4000 | 0.983 | 1.000 | 0 | 13 -> 16 | 5 | 0 | yes |

## The vote flop: K = 0 against K = 1 (Python model, the same plants and seeds)

| K | flops | not settled into the spec window or FLAG (runs of the table) | share of races 100..2000 from reset at a code whose noiseless count is out of 40..160: mean, worst run | runs with such a race |
|---|---|---|---|---|
| 0 | 5 | 1 of 107: mos_tt_1.20V_27C 20261241 (code 15, count 192; settle -1 / 13) | 0.0049, 0.072 (mos_tt_1.08V_m40C nominal) | 36 |
| 1 | 6 | 0 of 107 | 0.0006, 0.045 (mos_tt_1.08V_m40C nominal) | 12 |
