# Max time step of the core sweep: convergence

Command: `make cores-step` (`python -m shiver.corebench --step-convergence --cores A --step-corners ff --steps-ps 20,10,5,2.5`, ... per core and corner, the steps of the rows below; rows merge into reports/core_step.csv).  The sweep's own bench (`run_corner`, benches/corebench.tpl, noiseless) of one core at one corner, the whole run at max step h; the figures as the sweep reports them.  Change = (figure at h/2 - figure at h) / figure at h.  The sweep's step for a core is one at which every figure of f_fast, f_slow, i_avg moves by < 0.5 % when it halves, at every corner measured (ff 1.32 V -40 C is the fastest).  C: f_fast is the lap frequency; its current is the run-1 charge over T_RUN and the ring runs until the race collapses, so the current follows the noiseless collapse count (column count; one count is ~1/count of the current), which depends on the step through the small lap-time difference of the two rings.  steps = accepted time points of the run.

Max step of the sweep: A 5 ps, B 20 ps, C 10 ps.

## Rival A

| corner | h | f_fast | f_slow | I avg | df/dV fast | count | steps | change at h/2: f_fast | f_slow | I avg | df/dV fast |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt_1.20V_27C | 5 ps | 2.95564 GHz | 2.47642 MHz | 43.9111 uA | +142.23 %/V | n/a | 388023 | +0.051 % | +0.000 % | +0.007 % | +0.134 % |
| mos_tt_1.20V_27C | 2.5 ps | 2.95715 GHz | 2.47642 MHz | 43.914 uA | +142.42 %/V | n/a | 776023 |  |  |  |  |
| mos_ss_1.08V_125C | 5 ps | 1.8371 GHz | 1.41245 MHz | 24.039 uA | +174.14 %/V | n/a | 703833 | +0.020 % | +0.000 % | +0.005 % | +0.050 % |
| mos_ss_1.08V_125C | 2.5 ps | 1.83747 GHz | 1.41245 MHz | 24.0402 uA | +174.23 %/V | n/a | 1407643 |  |  |  |  |
| mos_ff_1.32V_m40C | 20 ps | 4.36524 GHz | 3.90215 MHz | 76.1302 uA | +102.54 %/V | n/a | 60764 | +1.827 % | +0.000 % | +0.622 % | +5.768 % |
| mos_ff_1.32V_m40C | 10 ps | 4.44501 GHz | 3.90215 MHz | 76.604 uA | +108.45 %/V | n/a | 121508 | +0.497 % | +0.000 % | +0.001 % | +1.416 % |
| mos_ff_1.32V_m40C | 5 ps | 4.46709 GHz | 3.90215 MHz | 76.6048 uA | +109.99 %/V | n/a | 242993 | +0.125 % | +0.000 % | +0.002 % | +0.351 % |
| mos_ff_1.32V_m40C | 2.5 ps | 4.47269 GHz | 3.90215 MHz | 76.6064 uA | +110.37 %/V | n/a | 485963 |  |  |  |  |

## Rival B

| corner | h | f_fast | f_slow | I avg | df/dV fast | count | steps | change at h/2: f_fast | f_slow | I avg | df/dV fast |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt_1.20V_27C | 20 ps | 0.907123 GHz | 2.71214 MHz | 46.3743 uA | +114.97 %/V | n/a | 86072 | +0.169 % | +0.000 % | -0.204 % | +0.483 % |
| mos_tt_1.20V_27C | 10 ps | 0.908659 GHz | 2.71214 MHz | 46.2799 uA | +115.52 %/V | n/a | 172123 |  |  |  |  |
| mos_ff_1.32V_m40C | 20 ps | 1.34053 GHz | 4.18748 MHz | 80.5492 uA | +85.25 %/V | n/a | 53843 | +0.405 % | +0.000 % | +0.178 % | +0.996 % |
| mos_ff_1.32V_m40C | 10 ps | 1.34596 GHz | 4.18748 MHz | 80.6929 uA | +86.10 %/V | n/a | 107665 |  |  |  |  |

## Rival C

| corner | h | f_fast | f_slow | I avg | df/dV fast | count | steps | change at h/2: f_fast | f_slow | I avg | df/dV fast |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mos_ff_1.32V_m40C | 10 ps | 1.16914 GHz | n/a MHz | 26.5839 uA | +89.51 %/V | 116 | 92035 | +0.207 % |  | +0.945 % | +0.644 % |
| mos_ff_1.32V_m40C | 5 ps | 1.17156 GHz | n/a MHz | 26.8351 uA | +90.09 %/V | 117 | 184035 | +0.054 % |  | +1.280 % | +0.111 % |
| mos_ff_1.32V_m40C | 2.5 ps | 1.17219 GHz | n/a MHz | 27.1787 uA | +90.19 %/V | 119 | 368035 |  |  |  |  |

Verdict at the sweep's steps: **FAIL**: C mos_ff_1.32V_m40C: i_avg moves +0.945 % from 10 to 5 ps

