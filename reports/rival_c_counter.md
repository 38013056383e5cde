# Rival C: the counter race (whole core with its dfrbp_1 counter), pre-layout

Command: `make rival_c-counter` (`python -m shiver.rival_c --counter`), code commit b63648792518.  Noiseless race bench (benches/rival_c_tran.tpl, watchdog stop at collapse, max step 5 ps, T_STOP 600 ns): the whole core (counter flops in, count read from the flops) and the ring-only short form (count = the counter's clock edges at tapb).  Core current = the counter race's supply charge per run period T_RUN = 875 ns.  tests/test_rival_c.py re-runs ff (the highest current and longest count) and must reproduce its row exactly (noiseless: the same deck, the same figures).

| corner | count (counter) | OVF | count (ring-only) | charge fC | I_core uA | lap ps |
|---|---|---|---|---|---|---|
| mos_tt_1.20V_27C | 92 | 0 | 93 | 15822.4 | 18.083 | 1267.1 |
| mos_ss_1.08V_125C | 41 | 0 | 41 | 6103.78 | 6.976 | 2036.8 |
| mos_ff_1.32V_m40C | 119 | 0 | 120 | 23519.1 | 26.879 | 853.6 |
