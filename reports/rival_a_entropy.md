# Rival A: model min-entropy per raw bit with the sampler's effective duty

Command: `make rival_a-jitter` (`python -m shiver.rival_a --model --jitter`).  sigma_w: white jitter of both rings over one slow period (noisy ring benches, reports/rival_a_jitter.md); duty(f2): the fast ring's node n2 in the same noisy bench; decision points: sampler bench (benches/rival_a_latch.tpl, `latch_char`, f2 edge time minus clk crossing at which Q flips); d_eff = duty(f2) + (dt_rise - dt_fall)/T_fast; H_min = shiver.jitter.hmin_A(sigma_w, T_fast, d_eff), worst case over the phase.

Noise: one seeded run, stream keys `rival_a|<fast|slow>|pre|<corner name>|run0` (+ `|<device>`; shiver.noisesrc: white + Kasdin 1/f from sha256 of the key, the same deck gives the same figures); code commit `663225adc353` (shiver.paths.code_commit).

| corner | T_fast | sigma_w | sigma_w/T_fast | duty f2 | decision pt rise / fall | skew | d_eff | H_min duty 0.5 | **H_min d_eff** | clk->Q |
|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt_1.20V_27C | 344 ps | 135 ps | 0.39 | 0.457 | -91 / -106 ps | 15.1 ps | 0.5009 | 0.9142 | **0.9119** | 152 ps |
| mos_ss_1.08V_125C | 552 ps | 255 ps | 0.46 | 0.465 | -116 / -141 ps | 24.9 ps | 0.5103 | 0.9731 | **0.9441** | 247 ps |
| mos_ff_1.32V_m40C | 227 ps | 83 ps | 0.37 | 0.451 | -68 / -75 ps | 6.8 ps | 0.4813 | 0.8764 | **0.8280** | 84 ps |

```
min_entropy   mos_tt_1.20V_27C         limit >= 0.9 bit/bit   brief 'at least 0.9 at the slowest corner'  measured 0.9119 bit/bit margin 0.01186 bit/bit PASS
min_entropy   mos_ss_1.08V_125C        limit >= 0.9 bit/bit   brief 'at least 0.9 at the slowest corner'  measured 0.9441 bit/bit margin 0.04408 bit/bit PASS
min_entropy   mos_ff_1.32V_m40C        limit >= 0.9 bit/bit   brief 'at least 0.9 at the slowest corner'  measured 0.828 bit/bit  margin -0.07197 bit/bit FAIL
```
