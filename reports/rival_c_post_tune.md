# Rival C: tuning loop closed around the plant after layout (issue 30, item 2)

Command: `make rival_c-post-plant` (the report: python -m shiver.cores.c.post_plant --report).  Plant: reports/rival_c_post_plant.csv (noiseless ring-only races of the ring cut of the block extracted R + C, shiver.cores.c.block_ring: the 27 corners at codes 0, 8, 15, 16, 24, 31 and each corner's pre-layout settled code +-1, the 40 fixed-seed dice at tt and ss at codes 0, 16, 31 (stopped at 40 laps: their drift), and the settled rounds' races of codes the loop settled on; reports/rival_c_post_plant.md), drift linear between codes, 1/count = alpha |drift| + beta fitted per corner (shiver/trim.py Plant; at a raced code its race's count), each race a fresh Gaussian count of sd 0.2 x its mean (the largest spread measured on the untrimmed core's noisy races), seeds fixed.  Loop: blocks/rival_c_tune/rival_c_tune.v, K = 1, NB = 5: a race votes when its count is out of the spec window 40..160 (a count of 160 votes too slow) or times out, and the code steps on a vote only when the 1 race(s) before it voted too; Python model (tune.Loop) and the yosys netlist (blocks/rival_c_tune/rival_c_tune_gl.v with the kit's cell models, iverilog) on the same table.  Settling: races from reset until every race runs at a code whose noiseless count is in the spec window 40..160; 'from bottom': after forced timeouts have walked the code to 0; excursions: races at a code whose noiseless count is out of the spec window after the first race at a code whose count is in it (a race-to-race outlier stepping the code to a neighbour outside the window and back).

Loop: 38 cells, 617 um^2 (kit Liberty areas), 6 flops; committed netlist is yosys's output now: yes.  Cells: sg13g2_and3_1 x1, sg13g2_dfrbpq_1 x6, sg13g2_inv_1 x5, sg13g2_mux2_1 x1, sg13g2_nand2_1 x2, sg13g2_nand2b_1 x1, sg13g2_nand3_1 x1, sg13g2_nor2_1 x3, sg13g2_nor2b_1 x1, sg13g2_nor3_1 x4, sg13g2_nor4_1 x2, sg13g2_o21ai_1 x3, sg13g2_xnor2_1 x5, sg13g2_xor2_1 x3.

| corner | die | drift at code 0 / 16 / 31 ps/lap | settled code | its count | settle races (reset / bottom) | excursions (reset / bottom) | in loop window | timeouts | FLAG | gate = model |
|---|---|---|---|---|---|---|---|---|---|---|
| mos_ff_1.08V_125C | nominal | -80.6 / -24.0 / 31.1 | 21 | 68 | 8 / 20 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ff_1.08V_27C | nominal | -68.7 / -10.4 / 45.8 | 17 | 63 | 0 / 16 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_ff_1.08V_m40C | nominal | -62.0 / -3.0 / 53.0 | 16 | 106 | 0 / 16 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ff_1.20V_125C | nominal | -67.5 / -19.5 / 27.6 | 21 | 80 | 4 / 19 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ff_1.20V_27C | nominal | -55.0 / -7.4 / 38.8 | 17 | 78 | 0 / 16 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ff_1.20V_m40C | nominal | -48.0 / -1.1 / 43.8 | 15 | 80 | 2 / 14 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ff_1.32V_125C | nominal | -58.0 / -16.3 / 25.2 | 21 | 99 | 4 / 19 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ff_1.32V_27C | nominal | -45.6 / -5.3 / 34.1 | 16 | 58 | 0 / 15 | 0 / 0 | 0.97 | 0 | 0 | yes |
| mos_ff_1.32V_m40C | nominal | -39.0 / 0.3 / 37.8 | 14 | 62 | 2 / 13 | 0 / 0 | 0.95 | 0 | 0 | yes |
| mos_ss_1.08V_125C | nominal | -106.5 / -6.4 / 88.8 | 16 | 97 | 0 / 14 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261216 | -120.2 / -22.9 / 69.2 | 18 | 64 | 3 / 17 | 0 / 0 | 0.95 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261217 | -99.6 / 3.0 / 95.3 | 16 | 107 | 0 / 13 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261218 | -102.3 / -5.1 / 93.7 | 16 | 92 | 0 / 19 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261219 | -121.4 / -22.7 / 68.8 | 19 | 123 | 2 / 19 | 0 / 0 | 0.94 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261220 | -130.4 / -31.1 / 61.5 | 20 | 93 | 3 / 18 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261221 | -154.7 / -51.4 / 42.9 | 23 | 66 | 9 / 22 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261222 | -115.8 / -17.0 / 79.1 | 17 | 65 | 0 / 16 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261223 | -124.3 / -24.5 / 70.7 | 19 | 106 | 2 / 17 | 0 / 0 | 0.97 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261224 | -134.6 / -41.7 / 54.2 | 22 | 102 | 10 / 20 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261225 | -89.3 / 10.4 / 103.5 | 15 | 107 | 0 / 14 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261226 | -134.8 / -35.9 / 59.9 | 20 | 60 | 4 / 19 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261227 | -167.5 / -69.6 / 24.7 | 26 | 88 | 9 / 24 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261228 | -81.0 / 15.8 / 109.8 | 14 | 68 | 8 / 13 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261229 | -132.8 / -34.6 / 63.5 | 20 | 61 | 4 / 19 | 0 / 0 | 0.95 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261230 | -108.8 / -11.6 / 82.7 | 19 | 66 | 0 / 17 | 0 / 0 | 0.94 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261231 | -101.4 / -6.0 / 85.3 | 16 | 85 | 0 / 20 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261232 | -142.2 / -42.8 / 56.8 | 22 | 101 | 5 / 22 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261233 | -126.0 / -23.2 / 72.7 | 18 | 63 | 2 / 17 | 0 / 0 | 0.94 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261234 | -98.3 / 2.3 / 96.5 | 17 | 65 | 0 / 13 | 0 / 0 | 0.97 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261235 | -93.3 / 6.0 / 100.2 | 16 | 78 | 0 / 12 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261236 | -84.5 / 11.7 / 107.0 | 14 | 80 | 0 / 10 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261237 | -110.7 / -12.6 / 83.4 | 17 | 104 | 0 / 15 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261238 | -139.4 / -37.4 / 57.4 | 21 | 85 | 4 / 19 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261239 | -64.4 / 36.4 / 130.1 | 11 | 83 | 5 / 7 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261240 | -66.4 / 39.1 / 134.0 | 12 | 49 | 9 / 13 | 0 / 0 | 0.78 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261241 | -100.7 / 1.4 / 99.0 | 17 | 68 | 0 / 13 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261242 | -174.1 / -73.8 / 23.1 | 26 | 72 | 10 / 25 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261243 | -68.6 / 34.9 / 126.5 | 12 | 60 | 4 / 10 | 0 / 0 | 0.94 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261244 | -122.5 / -21.7 / 73.5 | 18 | 73 | 4 / 17 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261245 | -81.0 / 20.7 / 117.0 | 14 | 60 | 2 / 10 | 0 / 0 | 0.95 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261246 | -160.1 / -61.4 / 33.7 | 24 | 61 | 10 / 23 | 0 / 0 | 0.97 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261247 | -165.3 / -66.8 / 23.5 | 26 | 112 | 9 / 24 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261248 | -145.1 / -44.1 / 54.6 | 22 | 98 | 5 / 20 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261249 | -99.9 / 1.7 / 95.3 | 17 | 67 | 0 / 15 | 0 / 0 | 0.97 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261250 | -111.6 / -10.6 / 85.9 | 16 | 61 | 0 / 21 | 0 / 0 | 0.95 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261251 | -114.9 / -14.5 / 77.6 | 17 | 84 | 0 / 18 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261252 | -155.0 / -55.6 / 40.6 | 24 | 86 | 7 / 22 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261253 | -48.6 / 53.8 / 153.9 | 8 | 69 | 8 / 5 | 0 / 0 | 0.97 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261254 | -120.6 / -20.5 / 77.1 | 18 | 82 | 2 / 22 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_125C | 20261255 | -145.1 / -46.4 / 50.6 | 22 | 69 | 8 / 29 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.08V_27C | nominal | -93.0 / 13.1 / 112.8 | 15 | 73 | 0 / 12 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_ss_1.08V_m40C | nominal | -82.8 / 23.1 / 122.6 | 13 | 99 | 3 / 10 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.20V_125C | nominal | -82.6 / -2.2 / 74.7 | 15 | 84 | 2 / 14 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.20V_27C | nominal | -67.8 / 13.8 / 90.7 | 14 | 92 | 2 / 13 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.20V_m40C | nominal | -57.6 / 21.5 / 96.0 | 12 | 122 | 7 / 9 | 0 / 0 | 0.91 | 0 | 0 | yes |
| mos_ss_1.32V_125C | nominal | -66.6 / 0.9 / 65.4 | 17 | 70 | 3 / 23 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_ss_1.32V_27C | nominal | -51.5 / 14.4 / 76.8 | 13 | 100 | 3 / 10 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_ss_1.32V_m40C | nominal | -42.0 / 20.7 / 79.9 | 12 | 58 | 13 / 8 | 0 / 0 | 0.94 | 0 | 0 | yes |
| mos_tt_1.08V_125C | nominal | -94.7 / -17.9 / 56.1 | 18 | 65 | 4 / 19 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.08V_27C | nominal | -82.4 / -1.7 / 74.6 | 15 | 74 | 2 / 14 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_tt_1.08V_m40C | nominal | -74.5 / 6.6 / 83.0 | 16 | 58 | 0 / 13 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_tt_1.20V_125C | nominal | -76.7 / -13.1 / 48.7 | 18 | 86 | 0 / 16 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_tt_1.20V_27C | nominal | -63.3 / 0.9 / 61.9 | 17 | 62 | 2 / 13 | 0 / 0 | 0.95 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261216 | -72.2 / -9.8 / 49.6 | 17 | 78 | 0 / 16 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261217 | -60.8 / 5.2 / 64.6 | 16 | 65 | 0 / 12 | 0 / 0 | 0.95 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261218 | -60.5 / 2.0 / 65.1 | 16 | 111 | 0 / 13 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261219 | -72.3 / -9.5 / 49.2 | 17 | 79 | 0 / 23 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261220 | -76.3 / -12.6 / 46.8 | 18 | 84 | 2 / 17 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261221 | -89.4 / -23.7 / 37.0 | 21 | 92 | 4 / 19 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261222 | -68.4 / -5.1 / 56.8 | 16 | 73 | 0 / 15 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261223 | -70.5 / -6.7 / 54.5 | 16 | 61 | 0 / 17 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261224 | -79.0 / -19.0 / 42.6 | 19 | 61 | 3 / 18 | 0 / 0 | 0.97 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261225 | -53.3 / 10.5 / 70.7 | 14 | 101 | 3 / 11 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261226 | -79.0 / -15.5 / 46.3 | 19 | 113 | 2 / 17 | 0 / 0 | 0.95 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261227 | -95.8 / -33.2 / 27.4 | 23 | 76 | 7 / 22 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261228 | -49.5 / 12.7 / 73.2 | 13 | 82 | 5 / 19 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261229 | -79.6 / -16.9 / 46.1 | 19 | 89 | 3 / 18 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261230 | -65.4 / -2.9 / 57.6 | 16 | 99 | 0 / 14 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261231 | -60.6 / 1.0 / 59.7 | 17 | 61 | 0 / 13 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261232 | -83.3 / -19.7 / 44.1 | 19 | 61 | 3 / 18 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261233 | -74.3 / -8.6 / 53.0 | 17 | 91 | 0 / 16 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261234 | -60.6 / 3.9 / 64.7 | 16 | 78 | 0 / 12 | 0 / 0 | 0.97 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261235 | -56.5 / 6.9 / 67.5 | 15 | 72 | 0 / 19 | 0 / 0 | 0.95 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261236 | -53.8 / 8.2 / 69.3 | 14 | 85 | 0 / 219 | 0 / 1 | 0.98 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261237 | -66.2 / -3.0 / 58.4 | 16 | 98 | 0 / 14 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261238 | -80.7 / -15.1 / 45.8 | 18 | 60 | 8 / 17 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261239 | -42.9 / 21.7 / 81.8 | 12 | 60 | 4 / 8 | 0 / 0 | 0.97 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261240 | -41.0 / 26.5 / 87.4 | 11 | 86 | 5 / 11 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261241 | -60.2 / 5.1 / 67.9 | 16 | 66 | 0 / 12 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261242 | -97.3 / -33.2 / 29.1 | 23 | 78 | 9 / 26 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261243 | -44.2 / 21.9 / 80.8 | 12 | 95 | 9 / 11 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261244 | -71.1 / -6.5 / 54.8 | 16 | 62 | 0 / 17 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261245 | -51.5 / 13.6 / 75.6 | 13 | 100 | 8 / 10 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261246 | -91.2 / -28.6 / 32.4 | 22 | 107 | 6 / 21 | 0 / 0 | 0.94 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261247 | -92.9 / -30.5 / 27.6 | 23 | 84 | 8 / 23 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261248 | -83.4 / -19.1 / 43.9 | 19 | 63 | 3 / 18 | 0 / 0 | 0.94 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261249 | -59.2 / 6.1 / 66.1 | 15 | 96 | 0 / 12 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261250 | -66.0 / -1.4 / 60.4 | 15 | 76 | 0 / 14 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261251 | -66.7 / -2.5 / 56.5 | 16 | 107 | 0 / 14 | 0 / 0 | 0.97 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261252 | -87.6 / -24.2 / 37.6 | 20 | 57 | 4 / 19 | 0 / 0 | 0.97 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261253 | -33.7 / 32.3 / 97.2 | 9 | 76 | 7 / 8 | 0 / 0 | 0.98 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261254 | -69.7 / -5.5 / 57.4 | 16 | 69 | 0 / 15 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_27C | 20261255 | -84.0 / -21.1 / 41.2 | 20 | 82 | 6 / 19 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.20V_m40C | nominal | -55.2 / 7.7 / 67.3 | 15 | 68 | 0 / 12 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.32V_125C | nominal | -64.1 / -9.6 / 43.7 | 17 | 68 | 0 / 16 | 0 / 0 | 0.97 | 0 | 0 | yes |
| mos_tt_1.32V_27C | nominal | -50.8 / 2.7 / 53.6 | 16 | 89 | 0 / 15 | 0 / 0 | 1.00 | 0 | 0 | yes |
| mos_tt_1.32V_m40C | nominal | -42.9 / 8.5 / 57.3 | 14 | 88 | 2 / 11 | 0 / 0 | 0.98 | 0 | 0 | yes |

Not settled into the spec window, FLAG raised or gate != model: 0 of 107.
- 27 corners, nominal die: settled codes 12..21, their counts 58..122; settling from reset at most 13 races, from the bottom code at most 23 races; after the first race at a code whose count is in the window, races at a code whose count is out of it: at most 0 of 400 (0 of 27 plants have any).
- dice at tt and ss: settled codes 8..26, their counts 49..123; settling from reset at most 10 races, from the bottom code at most 219 races; after the first race at a code whose count is in the window, races at a code whose count is out of it: at most 1 of 400 (1 of 80 plants have any).

## Temperature ramp -40 -> 125 C (the plants at -40, 27, 125 C interpolated in temperature)

| process | VDD | races | share in loop window | share at a code whose mean is in the spec window | timeouts | code | steps | FLAG | gate = model |
|---|---|---|---|---|---|---|---|---|---|
| mos_tt | 1.20 | 4000 | 0.981 | 1.000 | 0 | 15 -> 20 | 5 | 0 | yes |
| mos_ss | 1.08 | 4000 | 0.982 | 1.000 | 0 | 13 -> 18 | 7 | 0 | yes |
| mos_ss | 1.20 | 4000 | 0.980 | 1.000 | 0 | 12 -> 17 | 5 | 0 | yes |

## The vote flop: K = 0 against K = 1 (Python model, the same plants and seeds)

| K | flops | not settled into the spec window or FLAG (runs of the table) | share of races 100..2000 from reset at a code whose noiseless count is out of 40..160: mean, worst run | runs with such a race |
|---|---|---|---|---|
| 0 | 5 | 1 of 107: mos_ss_1.08V_125C 20261238 (code 23, count 75; settle 287 / -1) | 0.0034, 0.031 (mos_tt_1.20V_27C 20261222) | 37 |
| 1 | 6 | 0 of 107 | 0.0000, 0.001 (mos_tt_1.20V_27C nominal) | 3 |
