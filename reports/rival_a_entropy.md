# Rival A: model min-entropy per raw bit with the sampler's effective duty

Command: `make rival_a-jitter` (`python -m shiver.rival_a --model --jitter`).  sigma_w: white jitter of both rings over one slow period (noisy ring benches, reports/rival_a_jitter.md); duty(f2): the fast ring's node n2 in the same noisy bench; decision points: sampler bench (benches/rival_a_latch.tpl, `latch_char`, f2 edge time minus clk crossing at which Q flips); d_eff = duty(f2) + (dt_rise - dt_fall)/T_fast; H_min = shiver.jitter.hmin_A(sigma_w, T_fast, d_eff), worst case over the phase.

| corner | T_fast | sigma_w | sigma_w/T_fast | duty f2 | decision pt rise / fall | skew | d_eff | H_min duty 0.5 | **H_min d_eff** | clk->Q |
|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt_1.20V_27C | 347 ps | 256 ps | 0.74 | 0.455 | -111 / -122 ps | 11.2 ps | 0.4874 | 1.0000 | **0.9640** | 141 ps |
| mos_ss_1.08V_125C | 557 ps | 740 ps | 1.33 | 0.464 | -143 / -161 ps | 18.6 ps | 0.4969 | 1.0000 | **0.9912** | 226 ps |
| mos_ff_1.32V_m40C | 229 ps | 94 ps | 0.41 | 0.450 | -80 / -84 ps | 4.4 ps | 0.4692 | 0.9337 | **0.8516** | 58 ps |

```
min_entropy   mos_tt_1.20V_27C         limit >= 0.9 bit/bit   brief 'at least 0.9 at the slowest corner'  measured 0.964 bit/bit  margin 0.06396 bit/bit PASS
min_entropy   mos_ss_1.08V_125C        limit >= 0.9 bit/bit   brief 'at least 0.9 at the slowest corner'  measured 0.9912 bit/bit margin 0.09121 bit/bit PASS
min_entropy   mos_ff_1.32V_m40C        limit >= 0.9 bit/bit   brief 'at least 0.9 at the slowest corner'  measured 0.8516 bit/bit margin -0.0484 bit/bit FAIL
```
