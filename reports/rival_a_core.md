# Rival A: whole-core noiseless benches

Command: `make rival_a-core` (`python -m shiver.rival_a --core`), benches/rival_a_core.tpl: blocks/rival_a/rival_a.spice, EN stepped high at 5 ns, about 2.5 slow periods, max step 20 ps. No trnoise here: these figures are frequency, current, start-up and duty, never entropy.

| corner | f_fast | duty(f2) | f_slow = bit rate | I avg | start-up (EN to first strobe) | bits (noiseless) |
|---|---|---|---|---|---|---|
| mos_tt_1.20V_27C | 2.926 GHz | 0.454 | 2.476 MHz | 43.83 uA | 399 ns | 01 |
| mos_ss_1.08V_125C | 1.829 GHz | 0.462 | 1.412 MHz | 24.01 uA | 702 ns | 101 |
| mos_ff_1.32V_m40C | 4.369 GHz | 0.448 | 3.902 MHz | 76.13 uA | 256 ns | 00 |

```
core_current  mos_tt_1.20V_27C         limit <= 80 uA         brief 'at most 80 uA'  measured 43.83 uA       margin 36.17 uA       PASS
bit_rate      mos_tt_1.20V_27C         limit >= 1 Mbit/s      brief 'at least 1 Mbit/s'  measured 2.476 Mbit/s   margin 1.476 Mbit/s   PASS
core_current  mos_ss_1.08V_125C        limit <= 80 uA         brief 'at most 80 uA'  measured 24.01 uA       margin 55.99 uA       PASS
bit_rate      mos_ss_1.08V_125C        limit >= 1 Mbit/s      brief 'at least 1 Mbit/s'  measured 1.412 Mbit/s   margin 412.4 kbit/s   PASS
core_current  mos_ff_1.32V_m40C        limit <= 80 uA         brief 'at most 80 uA'  measured 76.13 uA       margin 3.87 uA        PASS
bit_rate      mos_ff_1.32V_m40C        limit >= 1 Mbit/s      brief 'at least 1 Mbit/s'  measured 3.902 Mbit/s   margin 2.902 Mbit/s   PASS
```
