# Rival C: the planted 4x-wide ring stage on the trimmed core (issue 18 item 5)

Command: `make rival_c-trim-fault` (`python -m shiver.cores.c.trim_fault --races --survey --report`): noiseless ring-only races (shiver/trim.py race_row, the bench of reports/rival_c_trim.csv) of a COPY of blocks/rival_c_trim/rival_c_trim.spice with tests/faults/rival_c_trim_wide_stage.patch applied (a deliberate test bug: ring stage 7, XMP7 and XMN7, W x4) -> reports/rival_c_trim_fault.csv; the product netlist is not touched.  Not run: the closed loop at the other 23 corners (raced there only at the frozen code and code 0), the mismatch dice, the transistor-level closed loop with the fault.
Commit: a5c840c9feed+dirty.

## Which stage

Each inverter stage 4x wide in turn (rival_c.Size.wide_stage on TRIMMED; the patched copy's core is the same netlist for stage 7), one race at mos_tt_1.20V_27C, code 15 (the healthy settled code): reports/rival_c_trim_fault_survey.csv.  Healthy: count 77, drift -3.968 ps/lap.

| stage | count | drift ps/lap | shift ps/lap | lap ps |
|---|---|---|---|---|
| 1 | 25 | 11.486 | +15.5 | 1403.2 |
| 2 | 9 | -43.568 | -39.6 | 1443.5 |
| 3 | 10 | 33.709 | +37.7 | 1413.8 |
| 4 | 6 | -62.239 | -58.3 | 1479.8 |
| 5 | 9 | 44.939 | +48.9 | 1419.9 |
| 6 | 7 | -52.005 | -48.0 | 1476.6 |
| 7 | 5 | 87.685 | +91.7 | 1386.8 |
| 9 | 6 | 41.206 | +45.2 | 1389.5 |
| 10 | 23 | -15.581 | -11.6 | 1446.0 |
| 11 | 3 | 83.917 | +87.9 | 1408.0 |
| 12 | 8 | -64.312 | -60.3 | 1477.8 |
| 13 | 9 | 31.138 | +35.1 | 1417.2 |
| 14 | 7 | -67.814 | -63.8 | 1477.1 |
| 15 | 8 | 39.057 | +43.0 | 1396.3 |

Moves the drift most: stage 7 (the patch widens stage 7).  A plain inverter (no header: its devices are its two transistors); its 4x gate load falls on n6, driven by trim stage 6, whose rise (edge B's) comes through its header: the drift moves positive (B later each lap) and the count falls below 40.

## Loop frozen

The faulted core at the code the loop settled on for the healthy core (tune.settled_codes), at every corner; the spec window is 40..160 (row rival_c_count_window).  Code 0 is the trim's most negative drift: where it is still positive with the count below the window, no code reaches the window.

| corner | frozen code | healthy count | faulted count | faulted drift ps/lap | outside the window | code 0: count (drift ps/lap) | reach |
|---|---|---|---|---|---|---|---|
| mos_ff_1.08V_125C | 22 | 60 | 5 | 98.486 | yes | 20 (17.31) | NONE: drift > 0 at code 0 |
| mos_ff_1.08V_27C | 18 | 84 | 5 | 84.734 | yes | 11 (32.183) | NONE: drift > 0 at code 0 |
| mos_ff_1.08V_m40C | 16 | 96 | 5 | 80.236 | yes | 10 (33.212) | NONE: drift > 0 at code 0 |
| mos_ff_1.20V_125C | 23 | 106 | 5 | 83.2 | yes | 24 (11.756) | NONE: drift > 0 at code 0 |
| mos_ff_1.20V_27C | 18 | 88 | 5 | 66.571 | yes | 13 (23.689) | NONE: drift > 0 at code 0 |
| mos_ff_1.20V_m40C | 16 | 108 | 5 | 61.968 | yes | 11 (24.426) | NONE: drift > 0 at code 0 |
| mos_ff_1.32V_125C | 22 | 65 | 5 | 68.032 | yes | 30 (7.707) | NONE: drift > 0 at code 0 |
| mos_ff_1.32V_27C | 18 | 95 | 6 | 53.845 | yes | 14 (17.634) | NONE: drift > 0 at code 0 |
| mos_ff_1.32V_m40C | 15 | 67 | 5 | 60.921 | yes | 13 (18.269) | NONE: drift > 0 at code 0 |
| mos_ss_1.08V_125C | 16 | 57 | 9 | 72.839 | yes | 44 (-6.254) | code 0 in the window |
| mos_ss_1.08V_27C | 15 | 98 | 6 | 114.563 | yes | 66 (5.248) | code 0 in the window |
| mos_ss_1.08V_m40C | 14 | 56 | 6 | 102.128 | yes | 91 (-2.086) | code 0 in the window |
| mos_ss_1.20V_125C | 16 | 66 | 10 | 54.888 | yes | 29 (-9.414) | zero drift between code 0 and the frozen code |
| mos_ss_1.20V_27C | 15 | 69 | 6 | 84.789 | yes | 208 (-0.301) | zero drift between code 0 and the frozen code |
| mos_ss_1.20V_m40C | 13 | 80 | 7 | 69.95 | yes | 41 (-5.521) | code 0 in the window |
| mos_ss_1.32V_125C | 16 | 82 | 11 | 41.99 | yes | 22 (-12.186) | zero drift between code 0 and the frozen code |
| mos_ss_1.32V_27C | 14 | 115 | 7 | 61.629 | yes | 39 (-5.129) | zero drift between code 0 and the frozen code |
| mos_ss_1.32V_m40C | 12 | 138 | 8 | 49.181 | yes | 26 (-8.509) | zero drift between code 0 and the frozen code |
| mos_tt_1.08V_125C | 19 | 67 | 6 | 86.135 | yes | 27 (14.545) | NONE: drift > 0 at code 0 |
| mos_tt_1.08V_27C | 15 | 63 | 5 | 113.199 | yes | 15 (28.078) | NONE: drift > 0 at code 0 |
| mos_tt_1.08V_m40C | 16 | 52 | 5 | 89.035 | yes | 15 (25.551) | NONE: drift > 0 at code 0 |
| mos_tt_1.20V_125C | 19 | 77 | 7 | 68.512 | yes | 34 (8.926) | NONE: drift > 0 at code 0 |
| mos_tt_1.20V_27C | 15 | 77 | 5 | 87.685 | yes | 17 (19.365) | NONE: drift > 0 at code 0 |
| mos_tt_1.20V_m40C | 15 | 92 | 5 | 84.381 | yes | 17 (17.673) | NONE: drift > 0 at code 0 |
| mos_tt_1.32V_125C | 19 | 91 | 7 | 55.936 | yes | 49 (4.511) | code 0 in the window |
| mos_tt_1.32V_27C | 15 | 99 | 5 | 70.163 | yes | 21 (13.068) | NONE: drift > 0 at code 0 |
| mos_tt_1.32V_m40C | 15 | 65 | 5 | 66.419 | yes | 21 (11.751) | NONE: drift > 0 at code 0 |

Frozen count outside the window: 27 of 27 corners; no code reaches the window (drift > 0 at code 0): 17 of 27.  Bites hardest (the most positive drift at code 0): mos_ff_1.08V_m40C, 33.212 ps/lap; characterised and closed below with tt, ss and ff.

## The faulted plant

Codes 1, 2, 4, 8, 16 step one bit each from code 0: every step is positive at these corners (each header slows edge B's rise), so code 0 is the trim's most negative drift, the premise of the reach column above.  Bit 2 (trim stage 6, the wide stage's load) steps more than bit 3: with the fault in, code 4 has a higher drift than code 8 (the code is not monotonic).

| corner | code: count (drift ps/lap; healthy drift) |
|---|---|
| mos_tt_1.20V_27C | 0: 17 (19.365; -50.845); 1: 15 (22.498; -); 2: 14 (25.653; -); 4: 8 (53.208; -); 8: 9 (45.033; -25.702); 15: 5 (87.685; -3.968); 16: 6 (69.701; -1.043); 24: 4 (95.036; 24.538); 31: 3 (137.391; 46.425) |
| mos_ss_1.08V_125C | 0: 44 (-6.254; -86.139); 1: 124 (-0.876; -); 2: 79 (4.191; -); 4: 13 (45.721; -); 8: 16 (35.325; -46.883); 15: 7 (99.167; -14.177); 16: 9 (72.839; -9.359); 24: 6 (111.997; 30.39); 31: 4 (175.77; 63.329) |
| mos_ff_1.32V_m40C | 0: 13 (18.269; -31.979); 1: 12 (20.296; -); 2: 11 (22.097; -); 4: 7 (39.527; -); 8: 8 (34.166; -16.534); 15: 5 (60.921; -3.056); 16: 5 (49.338; -1.353); 24: 4 (64.922; 14.615); 31: 3 (91.635; 28.177) |
| mos_ff_1.08V_m40C | 0: 10 (33.212; -48.954); 1: 10 (36.146; -); 2: 9 (38.871; -); 4: 6 (64.723; -); 8: 6 (57.037; -25.591); 15: 4 (96.894; -5.641); 16: 5 (80.236; -2.731); 24: 4 (103.505; 21.046); 31: 3 (143.076; 41.369) |

## Loop closed

tune.close around the faulted plant (trim.Plant of the fault csv: drift linear between raced codes, 1/count fitted, a raced code answers its race), 400 races, each a fresh Gaussian count of sd 0.2 x its mean, fixed seeds; from reset (code 16, next to the healthy settled codes) and from the bottom code (after forced timeouts); the Python model and the yosys netlist in iverilog (gate = model: race for race).  Settle: races until every race runs at a code whose count is in the window (-1: never).

| corner | end code (reset / bottom) | its count | raced | settle races (reset / bottom) | in loop window | FLAG | outcome | gate = model |
|---|---|---|---|---|---|---|---|---|
| mos_tt_1.20V_27C | 0 / 0 | 17 | yes | -1 / -1 | 0.00 | 1 / 1 | FLAG | yes |
| mos_ss_1.08V_125C | 2 / 0 | 79 | yes | 15 / 0 | 1.00 | 0 / 0 | settles | yes |
| mos_ff_1.32V_m40C | 0 / 0 | 13 | yes | -1 / -1 | 0.00 | 1 / 1 | FLAG | yes |
| mos_ff_1.08V_m40C | 0 / 0 | 10 | yes | -1 / -1 | 0.00 | 1 / 1 | FLAG | yes |

Settled in the window: 1 of 4 corners; FLAG (the trim cannot reach the window): 3; neither (the loop silent out of the window): 0.
