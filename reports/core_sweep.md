# Whole-core corner sweep (pre-layout, noiseless)

Command: `make cores-sweep` (`python -m shiver.corebench --sweep --corners all`). One bench for the three cores (benches/corebench.tpl, shiver/corebench.py): the netlists as they are in blocks/<core>/<core>.spice, supply ramp 0 -> VDD in 1 ns, EN (A, C) at 5 ns, a +50 mV supply step later in the same run. **Noiseless** (no trnoise): frequency, current, start-up and supply sensitivity only, never entropy. A, B: bit rate = bit-strobe rate (CLKO, CLK) and current over whole strobe periods before the step, the first period after start-up left out when a second one is in the window (it starts from the held state), slow-ring frequency from crossings two apart (whole periods), start-up = EN (A) or supply at 50 % (B, no enable) to the first strobe. C: run 1 at the design period T_RUN = 875 ns (EN low 20 ns for reset) at VDD, the step in the reset, run 2 (40 ns, lap frequency only) at VDD + 50 mV; bit rate = kept LSBs / T_RUN if run 1 collapsed before EN fell without overflow (else 0), start-up = EN to collapse (bit ready), f = lap frequency, count = the counter's Q7..Q0 (+256 x OVF). Sensitivity = (df/f)/dV in %/V. Max step (column h; CORES[...].tmax): A 5 ps, B 20 ps, C 10 ps: f_fast, f_slow and the current move < 0.5 % when it halves (reports/core_step.md, measured at ff 1.32 V -40 C, tt and ss; the figures move by more at a coarser step).

Corners in this table per core: A 27 of 27, B 27 of 27, C 27 of 27. 'Worst' below is over the corners present only; a partial table is not a sign-off (tests/test_corebench.py records worst-corner figures only from a complete 27-corner sweep).

## Rival A

| corner | starts | f_fast | f_slow | I avg | bit rate | start-up (->first bit) | ->first fast edge | df/dV fast | df/dV slow | steps | h | note |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt_1.08V_m40C | yes | 2.57 GHz | 2.74 MHz | 34 uA | 2.74 Mb/s | 50 ns | 387 ps | +195.8 %/V | +149.5 %/V | 338347 | 5 ps |  |
| mos_tt_1.08V_27C | yes | 2.43 GHz | 2.14 MHz | 32.1 uA | 2.14 Mb/s | 64 ns | 409 ps | +179.0 %/V | +138.3 %/V | 449533 | 5 ps |  |
| mos_tt_1.08V_125C | yes | 2.27 GHz | 1.6 MHz | 30.8 uA | 1.6 Mb/s | 89 ns | 439 ps | +152.2 %/V | +116.7 %/V | 612161 | 5 ps |  |
| mos_tt_1.20V_m40C | yes | 3.18 GHz | 3.19 MHz | 47.1 uA | 3.19 Mb/s | 42 ns | 321 ps | +153.5 %/V | +121.5 %/V | 292085 | 5 ps |  |
| mos_tt_1.20V_27C | yes | 2.96 GHz | 2.48 MHz | 43.9 uA | 2.48 Mb/s | 54 ns | 345 ps | +142.2 %/V | +114.0 %/V | 388023 | 5 ps |  |
| mos_tt_1.20V_125C | yes | 2.69 GHz | 1.82 MHz | 41.2 uA | 1.82 Mb/s | 77 ns | 378 ps | +123.8 %/V | +99.8 %/V | 528349 | 5 ps |  |
| mos_tt_1.32V_m40C | yes | 3.77 GHz | 3.62 MHz | 62 uA | 3.62 Mb/s | 36 ns | 278 ps | +123.6 %/V | +100.6 %/V | 255727 | 5 ps |  |
| mos_tt_1.32V_27C | yes | 3.46 GHz | 2.79 MHz | 57.3 uA | 2.79 Mb/s | 48 ns | 301 ps | +115.8 %/V | +95.5 %/V | 339681 | 5 ps |  |
| mos_tt_1.32V_125C | yes | 3.1 GHz | 2.03 MHz | 53.1 uA | 2.03 Mb/s | 69 ns | 334 ps | +102.8 %/V | +85.2 %/V | 462479 | 5 ps |  |
| mos_ss_1.08V_m40C | yes | 2.06 GHz | 2.4 MHz | 26.8 uA | 2.4 Mb/s | 62 ns | 473 ps | +222.3 %/V | +177.3 %/V | 388945 | 5 ps |  |
| mos_ss_1.08V_27C | yes | 1.95 GHz | 1.87 MHz | 25.3 uA | 1.87 Mb/s | 76 ns | 500 ps | +203.7 %/V | +164.5 %/V | 516809 | 5 ps |  |
| mos_ss_1.08V_125C | yes | 1.84 GHz | 1.41 MHz | 24 uA | 1.41 Mb/s | 101 ns | 532 ps | +174.1 %/V | +138.0 %/V | 703833 | 5 ps |  |
| mos_ss_1.20V_m40C | yes | 2.62 GHz | 2.86 MHz | 38.1 uA | 2.86 Mb/s | 49 ns | 381 ps | +170.4 %/V | +143.1 %/V | 335745 | 5 ps |  |
| mos_ss_1.20V_27C | yes | 2.43 GHz | 2.21 MHz | 35.3 uA | 2.21 Mb/s | 63 ns | 410 ps | +159.0 %/V | +133.6 %/V | 446073 | 5 ps |  |
| mos_ss_1.20V_125C | yes | 2.23 GHz | 1.63 MHz | 32.7 uA | 1.63 Mb/s | 86 ns | 447 ps | +139.9 %/V | +115.4 %/V | 607449 | 5 ps |  |
| mos_ss_1.32V_m40C | yes | 3.17 GHz | 3.3 MHz | 50.8 uA | 3.3 Mb/s | 41 ns | 323 ps | +134.9 %/V | +118.1 %/V | 293933 | 5 ps |  |
| mos_ss_1.32V_27C | yes | 2.9 GHz | 2.53 MHz | 46.6 uA | 2.53 Mb/s | 53 ns | 351 ps | +127.8 %/V | +111.3 %/V | 390479 | 5 ps |  |
| mos_ss_1.32V_125C | yes | 2.61 GHz | 1.85 MHz | 42.6 uA | 1.85 Mb/s | 75 ns | 389 ps | +114.2 %/V | +98.2 %/V | 531697 | 5 ps |  |
| mos_ff_1.08V_m40C | yes | 3.19 GHz | 3.09 MHz | 43.4 uA | 3.09 Mb/s | 43 ns | 320 ps | +170.1 %/V | +120.5 %/V | 321481 | 5 ps |  |
| mos_ff_1.08V_27C | yes | 3.01 GHz | 2.42 MHz | 41.3 uA | 2.42 Mb/s | 57 ns | 340 ps | +153.8 %/V | +111.2 %/V | 427107 | 5 ps |  |
| mos_ff_1.08V_125C | yes | 2.78 GHz | 1.8 MHz | 40.1 uA | 1.8 Mb/s | 82 ns | 369 ps | +129.6 %/V | +96.1 %/V | 581605 | 5 ps |  |
| mos_ff_1.20V_m40C | yes | 3.85 GHz | 3.51 MHz | 58.9 uA | 3.51 Mb/s | 38 ns | 273 ps | +135.0 %/V | +100.0 %/V | 277533 | 5 ps |  |
| mos_ff_1.20V_27C | yes | 3.57 GHz | 2.73 MHz | 55.4 uA | 2.73 Mb/s | 50 ns | 294 ps | +124.9 %/V | +92.7 %/V | 368673 | 5 ps |  |
| mos_ff_1.20V_125C | yes | 3.22 GHz | 2.01 MHz | 52.8 uA | 2.01 Mb/s | 72 ns | 324 ps | +108.1 %/V | +82.2 %/V | 501983 | 5 ps |  |
| mos_ff_1.32V_m40C | yes | 4.47 GHz | 3.9 MHz | 76.6 uA | 3.9 Mb/s | 34 ns | 241 ps | +110.0 %/V | +83.0 %/V | 242993 | 5 ps |  |
| mos_ff_1.32V_27C | yes | 4.1 GHz | 3.03 MHz | 71.5 uA | 3.03 Mb/s | 45 ns | 261 ps | +102.1 %/V | +79.9 %/V | 322749 | 5 ps |  |
| mos_ff_1.32V_125C | yes | 3.64 GHz | 2.21 MHz | 67.3 uA | 2.21 Mb/s | 66 ns | 292 ps | +89.8 %/V | +72.4 %/V | 439405 | 5 ps |  |

Started at all 27 corners: **yes** (supply 1.08..1.32 V). Worst corners:

```
bit_rate      mos_ss_1.08V_125C        limit >= 1 Mbit/s      brief 'at least 1 Mbit/s'  measured 1.413 Mbit/s   margin 412.5 kbit/s   PASS
core_current  mos_ff_1.32V_m40C        limit <= 80 uA         brief 'at most 80 uA'  measured 76.61 uA       margin 3.395 uA       PASS
```

## Rival B

| corner | starts | f_fast | f_slow | I avg | bit rate | start-up (->first bit) | ->first fast edge | df/dV fast | df/dV slow | steps | h | note |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt_1.08V_m40C | yes | 0.858 GHz | 3.04 MHz | 38.5 uA | 3.04 Mb/s | 0 ns | 1956 ps | +159.4 %/V | +131.4 %/V | 94048 | 20 ps |  |
| mos_tt_1.08V_27C | yes | 0.774 GHz | 2.36 MHz | 34.8 uA | 2.36 Mb/s | 0 ns | 1944 ps | +148.4 %/V | +124.5 %/V | 100797 | 20 ps |  |
| mos_tt_1.08V_125C | yes | 0.68 GHz | 1.75 MHz | 31.9 uA | 1.75 Mb/s | 0 ns | 1996 ps | +129.5 %/V | +111.0 %/V | 135880 | 20 ps |  |
| mos_tt_1.20V_m40C | yes | 1.02 GHz | 3.51 MHz | 51.7 uA | 3.51 Mb/s | 0 ns | 1521 ps | +122.6 %/V | +106.8 %/V | 80310 | 20 ps |  |
| mos_tt_1.20V_27C | yes | 0.907 GHz | 2.71 MHz | 46.4 uA | 2.71 Mb/s | 0 ns | 1575 ps | +115.0 %/V | +102.8 %/V | 86072 | 20 ps |  |
| mos_tt_1.20V_125C | yes | 0.782 GHz | 1.98 MHz | 42 uA | 1.98 Mb/s | 0 ns | 1713 ps | +103.3 %/V | +94.1 %/V | 117276 | 20 ps |  |
| mos_tt_1.32V_m40C | yes | 1.16 GHz | 3.95 MHz | 66.1 uA | 3.95 Mb/s | 0 ns | 1258 ps | +98.7 %/V | +88.6 %/V | 56673 | 20 ps |  |
| mos_tt_1.32V_27C | yes | 1.03 GHz | 3.04 MHz | 59.3 uA | 3.04 Mb/s | 0 ns | 1345 ps | +92.4 %/V | +86.6 %/V | 75330 | 20 ps |  |
| mos_tt_1.32V_125C | yes | 0.876 GHz | 2.2 MHz | 53.6 uA | 2.2 Mb/s | 0 ns | 1513 ps | +85.7 %/V | +81.1 %/V | 102618 | 20 ps |  |
| mos_ss_1.08V_m40C | yes | 0.697 GHz | 2.69 MHz | 30.5 uA | 2.69 Mb/s | 1 ns | 419 ps | +184.3 %/V | +154.5 %/V | 86277 | 20 ps |  |
| mos_ss_1.08V_27C | yes | 0.635 GHz | 2.09 MHz | 27.6 uA | 2.09 Mb/s | 0 ns | 484 ps | +170.9 %/V | +145.5 %/V | 114712 | 20 ps |  |
| mos_ss_1.08V_125C | yes | 0.566 GHz | 1.56 MHz | 25 uA | 1.56 Mb/s | 0 ns | 498 ps | +148.6 %/V | +127.5 %/V | 156252 | 20 ps |  |
| mos_ss_1.20V_m40C | yes | 0.847 GHz | 3.18 MHz | 41.7 uA | 3.18 Mb/s | 0 ns | 492 ps | +138.7 %/V | +124.2 %/V | 74454 | 20 ps |  |
| mos_ss_1.20V_27C | yes | 0.761 GHz | 2.45 MHz | 37.4 uA | 2.45 Mb/s | 0 ns | 2021 ps | +132.8 %/V | +118.8 %/V | 98998 | 20 ps |  |
| mos_ss_1.20V_125C | yes | 0.664 GHz | 1.8 MHz | 33.4 uA | 1.8 Mb/s | 0 ns | 2052 ps | +119.4 %/V | +106.9 %/V | 134833 | 20 ps |  |
| mos_ss_1.32V_m40C | yes | 0.984 GHz | 3.64 MHz | 54 uA | 3.64 Mb/s | 0 ns | 497 ps | +108.5 %/V | +102.3 %/V | 65163 | 20 ps |  |
| mos_ss_1.32V_27C | yes | 0.877 GHz | 2.79 MHz | 48.2 uA | 2.79 Mb/s | 0 ns | 1645 ps | +106.0 %/V | +99.2 %/V | 86618 | 20 ps |  |
| mos_ss_1.32V_125C | yes | 0.756 GHz | 2.03 MHz | 42.9 uA | 2.03 Mb/s | 0 ns | 1752 ps | +97.9 %/V | +91.3 %/V | 117999 | 20 ps |  |
| mos_ff_1.08V_m40C | yes | 1.03 GHz | 3.36 MHz | 48.2 uA | 3.36 Mb/s | 0 ns | 1482 ps | +137.9 %/V | +108.3 %/V | 71285 | 20 ps |  |
| mos_ff_1.08V_27C | yes | 0.924 GHz | 2.62 MHz | 43.7 uA | 2.62 Mb/s | 0 ns | 1515 ps | +125.5 %/V | +103.6 %/V | 94758 | 20 ps |  |
| mos_ff_1.08V_125C | yes | 0.798 GHz | 1.92 MHz | 41 uA | 1.92 Mb/s | 0 ns | 1609 ps | +109.9 %/V | +95.1 %/V | 129090 | 20 ps |  |
| mos_ff_1.20V_m40C | yes | 1.19 GHz | 3.79 MHz | 63.5 uA | 3.79 Mb/s | 0 ns | 1212 ps | +106.2 %/V | +89.2 %/V | 61518 | 20 ps |  |
| mos_ff_1.20V_27C | yes | 1.06 GHz | 2.94 MHz | 57.5 uA | 2.94 Mb/s | 0 ns | 1279 ps | +102.0 %/V | +86.7 %/V | 81772 | 20 ps |  |
| mos_ff_1.20V_125C | yes | 0.9 GHz | 2.14 MHz | 53.5 uA | 2.14 Mb/s | 0 ns | 1418 ps | +92.8 %/V | +81.6 %/V | 111397 | 20 ps |  |
| mos_ff_1.32V_m40C | yes | 1.34 GHz | 4.19 MHz | 80.5 uA | 4.19 Mb/s | 0 ns | 1038 ps | +85.3 %/V | +74.7 %/V | 53843 | 20 ps |  |
| mos_ff_1.32V_27C | yes | 1.18 GHz | 3.24 MHz | 73 uA | 3.24 Mb/s | 0 ns | 1119 ps | +81.2 %/V | +73.7 %/V | 71566 | 20 ps |  |
| mos_ff_1.32V_125C | yes | 0.995 GHz | 2.35 MHz | 67.7 uA | 2.35 Mb/s | 0 ns | 1282 ps | +75.2 %/V | +71.0 %/V | 97491 | 20 ps |  |

Started at all 27 corners: **yes** (supply 1.08..1.32 V). Worst corners:

```
bit_rate      mos_ss_1.08V_125C        limit >= 1 Mbit/s      brief 'at least 1 Mbit/s'  measured 1.561 Mbit/s   margin 561 kbit/s     PASS
core_current  mos_ff_1.32V_m40C        limit <= 80 uA         brief 'at most 80 uA'  measured 80.55 uA       margin -549 nA        FAIL
```

## Rival C

| corner | starts | f_lap | count (run 1) | I avg | bit rate | start-up (EN->bit) | EN->first edge | df/dV lap | steps | h | note |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt_1.08V_m40C | yes | 0.743 GHz | 182 | 32 uA | 1.14 Mb/s | 244.1 ns | 144 ps | +164.1 %/V | 92035 | 10 ps |  |
| mos_tt_1.08V_27C | yes | 0.67 GHz | 61 | 10.8 uA | 1.14 Mb/s | 90.0 ns | 152 ps | +151.3 %/V | 92035 | 10 ps |  |
| mos_tt_1.08V_125C | yes | 0.586 GHz | 27 | 5.16 uA | 1.14 Mb/s | 44.9 ns | 171 ps | +131.3 %/V | 92035 | 10 ps |  |
| mos_tt_1.20V_m40C | yes | 0.886 GHz | 132 | 26.2 uA | 1.14 Mb/s | 149.9 ns | 120 ps | +127.3 %/V | 92035 | 10 ps |  |
| mos_tt_1.20V_27C | yes | 0.789 GHz | 90 | 18 uA | 1.14 Mb/s | 114.4 ns | 129 ps | +119.7 %/V | 92035 | 10 ps |  |
| mos_tt_1.20V_125C | yes | 0.677 GHz | 31 | 6.56 uA | 1.14 Mb/s | 44.7 ns | 148 ps | +106.8 %/V | 92035 | 10 ps |  |
| mos_tt_1.32V_m40C | yes | 1.02 GHz | 63 | 14 uA | 1.14 Mb/s | 62.7 ns | 104 ps | +101.3 %/V | 92035 | 10 ps |  |
| mos_tt_1.32V_27C | yes | 0.899 GHz | 173 | 38.3 uA | 1.14 Mb/s | 191.6 ns | 114 ps | +96.8 %/V | 92035 | 10 ps |  |
| mos_tt_1.32V_125C | yes | 0.762 GHz | 35 | 8.27 uA | 1.14 Mb/s | 44.9 ns | 133 ps | +88.4 %/V | 92035 | 10 ps |  |
| mos_ss_1.08V_m40C | yes | 0.611 GHz | 66 | 11.4 uA | 1.14 Mb/s | 109.6 ns | 175 ps | +188.4 %/V | 92035 | 10 ps |  |
| mos_ss_1.08V_27C | **NO** | 0.553 GHz | 472 | 80.5 uA | 0 Mb/s | 854.2 ns | 185 ps | +174.0 %/V | 92035 | 10 ps | overflow (timeout) |
| mos_ss_1.08V_125C | yes | 0.491 GHz | 41 | 7.18 uA | 1.14 Mb/s | 82.0 ns | 205 ps | +150.9 %/V | 92035 | 10 ps |  |
| mos_ss_1.20V_m40C | yes | 0.746 GHz | 42 | 8.2 uA | 1.14 Mb/s | 56.3 ns | 142 ps | +144.1 %/V | 92035 | 10 ps |  |
| mos_ss_1.20V_27C | yes | 0.667 GHz | 89 | 17.2 uA | 1.14 Mb/s | 133.4 ns | 152 ps | +135.2 %/V | 92035 | 10 ps |  |
| mos_ss_1.20V_125C | yes | 0.578 GHz | 51 | 10.1 uA | 1.14 Mb/s | 88.6 ns | 173 ps | +121.2 %/V | 92035 | 10 ps |  |
| mos_ss_1.32V_m40C | yes | 0.872 GHz | 32 | 6.98 uA | 1.14 Mb/s | 36.7 ns | 121 ps | +113.3 %/V | 92035 | 10 ps |  |
| mos_ss_1.32V_27C | yes | 0.773 GHz | 54 | 11.6 uA | 1.14 Mb/s | 69.8 ns | 132 ps | +107.9 %/V | 92035 | 10 ps |  |
| mos_ss_1.32V_125C | yes | 0.661 GHz | 70 | 15.3 uA | 1.14 Mb/s | 104.8 ns | 153 ps | +99.2 %/V | 92035 | 10 ps |  |
| mos_ff_1.08V_m40C | yes | 0.888 GHz | 55 | 10.1 uA | 1.14 Mb/s | 62.1 ns | 121 ps | +141.1 %/V | 92035 | 10 ps |  |
| mos_ff_1.08V_27C | yes | 0.796 GHz | 35 | 6.56 uA | 1.14 Mb/s | 43.1 ns | 129 ps | +130.0 %/V | 92035 | 10 ps |  |
| mos_ff_1.08V_125C | yes | 0.686 GHz | 21 | 5.06 uA | 1.14 Mb/s | 29.5 ns | 147 ps | +113.3 %/V | 92035 | 10 ps |  |
| mos_ff_1.20V_m40C | yes | 1.03 GHz | 76 | 15.6 uA | 1.14 Mb/s | 72.7 ns | 103 ps | +111.3 %/V | 92035 | 10 ps |  |
| mos_ff_1.20V_27C | yes | 0.917 GHz | 41 | 8.62 uA | 1.14 Mb/s | 43.9 ns | 112 ps | +104.3 %/V | 92035 | 10 ps |  |
| mos_ff_1.20V_125C | yes | 0.778 GHz | 22 | 5.94 uA | 1.14 Mb/s | 28.5 ns | 131 ps | +93.4 %/V | 92035 | 10 ps |  |
| mos_ff_1.32V_m40C | yes | 1.17 GHz | 116 | 26.6 uA | 1.14 Mb/s | 98.6 ns | 92 ps | +89.5 %/V | 92035 | 10 ps |  |
| mos_ff_1.32V_27C | yes | 1.03 GHz | 47 | 11.1 uA | 1.14 Mb/s | 45.8 ns | 101 ps | +85.0 %/V | 92035 | 10 ps |  |
| mos_ff_1.32V_125C | yes | 0.863 GHz | 24 | 7.01 uA | 1.14 Mb/s | 27.0 ns | 118 ps | +78.1 %/V | 92035 | 10 ps |  |

Started at all 27 corners: **NO** (supply 1.08..1.32 V). Worst corners:

```
bit_rate      mos_ss_1.08V_27C         limit >= 1 Mbit/s      brief 'at least 1 Mbit/s'  measured 0 bit/s        margin -1 Mbit/s      FAIL
core_current  mos_ss_1.08V_27C         limit <= 80 uA         brief 'at most 80 uA'  measured 80.52 uA       margin -516 nA        FAIL
rival_c_count_window mos_ff_1.08V_125C        limit [40, 160]        brief 'issue 8: a target window for the mean count (edge-racing TRNG paper used 70-90 cycles at 40 nm)'  measured 21             margin -19            FAIL
rival_c_count_window mos_ss_1.08V_27C         limit [40, 160]        brief 'issue 8: a target window for the mean count (edge-racing TRNG paper used 70-90 cycles at 40 nm)'  measured 472            margin -312           FAIL
```

