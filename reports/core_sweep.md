# Whole-core corner sweep (pre-layout, noiseless)

Command: `make cores-sweep` (`python -m shiver.corebench --sweep --corners all`). One bench for the three cores (benches/corebench.tpl, shiver/corebench.py): the netlists as they are in blocks/<core>/<core>.spice, supply ramp 0 -> VDD in 1 ns, EN (A, C) at 5 ns, a +50 mV supply step later in the same run. **Noiseless** (no trnoise): frequency, current, start-up and supply sensitivity only, never entropy. A, B: bit rate = bit-strobe rate (CLKO, CLK) and current over whole strobe periods before the step, the first period after start-up left out when a second one is in the window (it starts from the held state), slow-ring frequency from crossings two apart (whole periods), start-up = EN (A) or supply at 50 % (B, no enable) to the first strobe. C: run 1 at the design period T_RUN = 800 ns (EN low 20 ns for reset) at VDD, the step in the reset, run 2 (40 ns, lap frequency only) at VDD + 50 mV; bit rate = kept LSBs / T_RUN if run 1 collapsed before EN fell without overflow (else 0), start-up = EN to collapse (bit ready), f = lap frequency, count = the counter's Q7..Q0 (+256 x OVF). Sensitivity = (df/f)/dV in %/V. Max step: A, B 20 ps, C 10 ps (C's noiseless count depends on the max step: rival_c uses 5 ps, see its notes; 10 ps here reads a few counts lower at tt).

Corners in this table per core: A 2 of 27, C 1 of 27. 'Worst' below is over the corners present only; a partial table is not a sign-off (tests/test_corebench.py records worst-corner figures only from a complete 27-corner sweep).

## Rival A

| corner | starts | f_fast | f_slow | I avg | bit rate | start-up (->first bit) | ->first fast edge | df/dV fast | df/dV slow | steps | note |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt_1.20V_27C | yes | 2.9 GHz | 2.48 MHz | 43.8 uA | 2.48 Mb/s | 55 ns | 350 ps | +135.0 %/V | +114.8 %/V | 88022 |  |
| mos_ff_1.32V_m40C | yes | 4.32 GHz | 3.9 MHz | 76.2 uA | 3.9 Mb/s | 34 ns | 249 ps | +109.6 %/V | n/a %/V | 51366 | slow-ring step sensitivity not measured: post-step window short |

Started at all 2 corners: **yes** (supply 1.20..1.32 V). Worst corners:

```
bit_rate      mos_tt_1.20V_27C         limit >= 1 Mbit/s      brief 'at least 1 Mbit/s'  measured 2.476 Mbit/s   margin 1.476 Mbit/s   PASS
core_current  mos_ff_1.32V_m40C        limit <= 80 uA         brief 'at most 80 uA'  measured 76.19 uA       margin 3.812 uA       PASS
```

## Rival C

| corner | starts | f_lap | count (run 1) | I avg | bit rate | start-up (EN->bit) | EN->first edge | df/dV lap | steps | note |
|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt_1.20V_27C | yes | 0.789 GHz | 90 | 19.7 uA | 1.25 Mb/s | 114.4 ns | 129 ps | +119.7 %/V | 84535 |  |

Started at all 1 corners: **yes** (supply 1.20..1.20 V). Worst corners:

```
bit_rate      mos_tt_1.20V_27C         limit >= 1 Mbit/s      brief 'at least 1 Mbit/s'  measured 1.25 Mbit/s    margin 250 kbit/s     PASS
core_current  mos_tt_1.20V_27C         limit <= 80 uA         brief 'at most 80 uA'  measured 19.67 uA       margin 60.33 uA       PASS
```

