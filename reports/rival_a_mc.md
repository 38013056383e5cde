# Rival A: fixed-seed Monte Carlo (spread, never entropy)

`make rival_a-mc` (`python -m shiver.corebench --mc-a`): 40 runs, kit mismatch library mos_tt_mismatch, run k seeded 20261216 + k (rndseed set before the circuit is sourced, as shiver.ringbench.mc_run), tt 1.2 V 27 C, **noiseless**. Each ring of the core alone with its buffer load (shiver.rival_a.ring_deck): fast ring 40 periods, slow ring 6 periods.

- f_fast: 2.917 GHz (sd 1.82 %, range 2.824..3.042)
- f_slow (= bit rate): 2.476 MHz (sd 0.50 %, range 2.455..2.5); runs below the bit-rate limit 1 Mbit/s: 0 of 40
- duty of the fast ring at f2 (the sampled pattern's share of ones before the sampler's decision skew): mean 0.4577, sd 0.0069, range 0.4399..0.4714
- ring currents: fast 31.01 uA (sd 1.91 %, range 30.02..32.2), slow 0.8367 uA (sd 7.49 %, range 0.6742..0.9638)

Mismatch moves each die's frequencies and duty; a die keeps its draw, so this spread is static: it is not counted as entropy. The duty offset is a static bias, removed by the von Neumann corrector (its row is held by the bit-generator runs). The sampler's decision skew, per die on the extracted core, is in the section below.

| run | seed | f_fast GHz | f_slow MHz | duty f2 |
|---|---|---|---|---|
| 0 | 20261216 | 2.8517 | 2.4734 | 0.4683 |
| 1 | 20261217 | 3.0011 | 2.4880 | 0.4573 |
| 2 | 20261218 | 2.9858 | 2.4668 | 0.4527 |
| 3 | 20261219 | 2.9077 | 2.4978 | 0.4689 |
| 4 | 20261220 | 2.9032 | 2.4664 | 0.4598 |
| 5 | 20261221 | 2.8996 | 2.4799 | 0.4554 |
| 6 | 20261222 | 2.9287 | 2.4679 | 0.4540 |
| 7 | 20261223 | 3.0126 | 2.4965 | 0.4469 |
| 8 | 20261224 | 2.8552 | 2.4579 | 0.4581 |
| 9 | 20261225 | 2.8890 | 2.4919 | 0.4528 |
| 10 | 20261226 | 2.9206 | 2.4767 | 0.4572 |
| 11 | 20261227 | 2.8907 | 2.4712 | 0.4551 |
| 12 | 20261228 | 2.8569 | 2.4629 | 0.4555 |
| 13 | 20261229 | 2.9377 | 2.4923 | 0.4623 |
| 14 | 20261230 | 2.9556 | 2.4686 | 0.4601 |
| 15 | 20261231 | 2.9025 | 2.4683 | 0.4399 |
| 16 | 20261232 | 2.8242 | 2.4996 | 0.4714 |
| 17 | 20261233 | 2.8495 | 2.4723 | 0.4573 |
| 18 | 20261234 | 2.9102 | 2.4595 | 0.4602 |
| 19 | 20261235 | 2.9885 | 2.4610 | 0.4465 |
| 20 | 20261236 | 2.8593 | 2.4817 | 0.4588 |
| 21 | 20261237 | 2.8434 | 2.4676 | 0.4607 |
| 22 | 20261238 | 2.9086 | 2.4772 | 0.4628 |
| 23 | 20261239 | 2.8660 | 2.4871 | 0.4588 |
| 24 | 20261240 | 2.9371 | 2.4888 | 0.4568 |
| 25 | 20261241 | 2.8892 | 2.4681 | 0.4583 |
| 26 | 20261242 | 2.9136 | 2.4734 | 0.4511 |
| 27 | 20261243 | 2.8620 | 2.4552 | 0.4577 |
| 28 | 20261244 | 2.9468 | 2.4873 | 0.4629 |
| 29 | 20261245 | 2.9486 | 2.4589 | 0.4581 |
| 30 | 20261246 | 2.9875 | 2.4783 | 0.4440 |
| 31 | 20261247 | 2.9693 | 2.4804 | 0.4617 |
| 32 | 20261248 | 2.9574 | 2.4792 | 0.4530 |
| 33 | 20261249 | 2.8632 | 2.4547 | 0.4712 |
| 34 | 20261250 | 2.8683 | 2.4720 | 0.4466 |
| 35 | 20261251 | 2.8835 | 2.4780 | 0.4613 |
| 36 | 20261252 | 2.9731 | 2.4992 | 0.4660 |
| 37 | 20261253 | 2.9228 | 2.4770 | 0.4587 |
| 38 | 20261254 | 2.9645 | 2.4720 | 0.4595 |
| 39 | 20261255 | 3.0417 | 2.4829 | 0.4615 |

## Sampler decision skew under mismatch: per-die d_eff and H_min (post-layout)

`make rival_a-mc-sampler` (`python -m shiver.corebench --mc-a-sampler`; figures in reports/rival_a_mc_sampler.csv). The kpex 2.5D core (blocks/rival_a/layout.py `extracted()`), 40 runs per corner, run k seeded 20261216 + k with the corner's own kit mismatch library (cornerMOSlv.lib `mos_tt_mismatch`, `mos_ss_mismatch`, `mos_ff_mismatch`: the corner's parameters plus agauss() mismatch of w, l, delvto, factuo per device), rndseed set before the circuit is sourced (corebench.mc_run, as the ring MC above). Per die, both benches include the *whole* extracted core and nothing else that draws, so one seed gives every device the same draw in both (checked: all 50 devices' delvto identical in the ring and sampler decks; tests/test_rival_a_mc.py); the earlier split decks (ring alone, sampler alone) do not give one die.

* T_fast, duty(f2): noiseless fast ring inside the core, slow ring held at s0 = 0 (the sampling state, as the noisy post-layout bench), 40 or 15 periods (per corner in the table; noiseless, so the count only sets the averaging);
* skew = dt_rise - dt_fall: `rival_a.latch_char` on the core with the fast ring broken at f0, bisection (10 steps: 0.6 ps, or 9: 1.2 ps, per corner in the table) in a +-0.3 ns bracket around the nominal die's decision point;
* d_eff = duty + skew / T_fast; H_min = jitter.hmin_A(sigma_w, T_fast, d_eff); sigma_w = the corner's white jitter from reports/rival_a_postlayout.csv (sqrt(kappa_fast^2 + kappa_slow^2) / sqrt(f_slow), the noisy post-layout benches), the same for every die; hmin re-scored by `make rival_a-mc-sampler-rescore` (python -m shiver.corebench --mc-a-sampler --rescore), the dice not re-simulated.

The per-die patterns (T_fast, duty, skew, d_eff) and the steps are the MC run's; sigma_w, H_min, the d_eff window and the dice below 0.9 follow the jitter file named above.

Mismatch is a die's *static* bias, never entropy: the spread below is of the per-die bound (which share of dice have a sampled pattern far enough from 50 % that H_min < 0.9), the jitter that makes the entropy is the noisy benches' and is not touched by the MC.

| corner | sigma_w, / T_fast | nominal d_eff, H_min | d_eff mean / sd / min..max | skew mean / sd | duty sd | H_min mean / sd / min | d_eff window for H_min >= 0.9 | dice below 0.9 | steps | ring periods, bisection steps |
|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt_1.20V_27C | 168 ps, 0.18 | 0.5031, 0.2627 | 0.5044 / 0.0333 / 0.4005..0.5618 | 44.6 / 28.7 ps | 0.0059 | 0.2343 / 0.0269 / 0.1560 | none | **40 of 40** | 888074 | 40, 10 |
| mos_ss_1.08V_125C | 355 ps, 0.23 | 0.5108, 0.4465 | 0.5116 / 0.0418 / 0.3712..0.5726 | 71.0 / 59.9 ps | 0.0065 | 0.4097 / 0.0463 / 0.2762 | none | **40 of 40** | 885294 | 40, 10 |
| mos_ff_1.32V_m40C | 82 ps, 0.14 | 0.4700, 0.0890 | 0.4713 / 0.0269 / 0.3987..0.5229 | 11.9 / 14.7 ps | 0.0054 | 0.0897 / 0.0154 / 0.0498 | none | **40 of 40** | 892145 | 40, 10 |

steps: accepted ngspice time points of the corner's MC runs (40 ring runs and 40 x (3 + 2 n_bisect) sampler runs; the nominal die's ~30 runs not counted).

Per die (run, seed, T_fast ps, duty, skew ps, d_eff, H_min):

- mos_tt_1.20V_27C: 0 918 0.4544 48.2 0.5069 0.262; 1 923 0.4510 64.1 0.5204 0.239; 2 928 0.4495 23.1 0.4744 0.228; 3 916 0.4506 -12.0 0.4375 0.193; 4 946 0.4501 55.8 0.5090 0.237; 5 911 0.4525 47.1 0.5042 0.271; 6 879 0.4590 10.9 0.4715 0.263; 7 904 0.4619 34.8 0.5004 0.283; 8 929 0.4463 33.0 0.4818 0.237; 9 914 0.4660 34.4 0.5036 0.269; 10 932 0.4635 48.3 0.5154 0.239; 11 917 0.4533 61.0 0.5198 0.244; 12 906 0.4563 69.0 0.5325 0.236; 13 930 0.4487 15.7 0.4656 0.216; 14 915 0.4470 -42.5 0.4005 0.156; 15 928 0.4619 41.5 0.5067 0.254; 16 920 0.4632 43.7 0.5107 0.255; 17 908 0.4509 -5.6 0.4447 0.206; 18 938 0.4649 68.2 0.5376 0.206; 19 934 0.4591 52.7 0.5155 0.238; 20 914 0.4513 45.9 0.5016 0.273; 21 913 0.4515 31.5 0.4860 0.256; 22 907 0.4596 29.5 0.4921 0.270; 23 922 0.4627 19.1 0.4835 0.245; 24 943 0.4643 59.3 0.5271 0.215; 25 897 0.4489 91.0 0.5503 0.220; 26 916 0.4477 39.9 0.4913 0.261; 27 937 0.4572 88.7 0.5518 0.190; 28 935 0.4680 62.8 0.5352 0.212; 29 911 0.4558 69.3 0.5318 0.233; 30 924 0.4558 26.0 0.4840 0.244; 31 947 0.4512 59.2 0.5137 0.230; 32 921 0.4587 67.3 0.5318 0.226; 33 917 0.4638 71.0 0.5412 0.217; 34 912 0.4542 98.1 0.5618 0.196; 35 936 0.4590 84.4 0.5492 0.194; 36 927 0.4528 17.0 0.4712 0.225; 37 906 0.4591 64.1 0.5299 0.240; 38 938 0.4570 32.6 0.4918 0.245; 39 939 0.4563 35.0 0.4936 0.246
- mos_ss_1.08V_125C: 0 1533 0.4641 77.0 0.5143 0.446; 1 1541 0.4599 111.9 0.5325 0.408; 2 1550 0.4574 27.6 0.4752 0.417; 3 1530 0.4588 -47.7 0.4276 0.350; 4 1581 0.4584 90.3 0.5154 0.416; 5 1521 0.4627 69.8 0.5086 0.464; 6 1461 0.4697 12.3 0.4780 0.476; 7 1505 0.4723 44.3 0.5017 0.487; 8 1556 0.4553 28.4 0.4736 0.410; 9 1526 0.4763 52.2 0.5105 0.457; 10 1554 0.4733 84.9 0.5280 0.409; 11 1533 0.4629 111.6 0.5358 0.408; 12 1508 0.4657 123.5 0.5475 0.402; 13 1553 0.4574 5.6 0.4610 0.391; 14 1524 0.4548 -127.3 0.3712 0.276; 15 1551 0.4722 73.5 0.5195 0.426; 16 1537 0.4728 70.9 0.5189 0.435; 17 1515 0.4597 -36.8 0.4354 0.370; 18 1570 0.4753 122.3 0.5532 0.359; 19 1567 0.4684 102.1 0.5335 0.392; 20 1522 0.4596 70.2 0.5057 0.469; 21 1519 0.4603 50.5 0.4935 0.469; 22 1514 0.4705 42.4 0.4985 0.482; 23 1539 0.4719 24.7 0.4880 0.447; 24 1583 0.4746 106.2 0.5416 0.370; 25 1495 0.4579 149.2 0.5578 0.393; 26 1523 0.4571 55.1 0.4933 0.466; 27 1569 0.4667 156.9 0.5667 0.339; 28 1566 0.4778 119.3 0.5539 0.360; 29 1522 0.4656 122.9 0.5463 0.396; 30 1544 0.4652 27.8 0.4832 0.434; 31 1589 0.4592 93.9 0.5183 0.406; 32 1538 0.4698 122.0 0.5492 0.382; 33 1530 0.4743 119.3 0.5523 0.382; 34 1521 0.4632 166.4 0.5726 0.355; 35 1571 0.4682 157.4 0.5684 0.335; 36 1549 0.4624 23.1 0.4773 0.421; 37 1510 0.4696 118.7 0.5482 0.400; 38 1569 0.4657 57.1 0.5021 0.447; 39 1573 0.4654 60.7 0.5040 0.441
- mos_ff_1.32V_m40C: 0 582 0.4487 15.6 0.4756 0.096; 1 586 0.4464 24.3 0.4878 0.103; 2 589 0.4456 0.8 0.4468 0.071; 3 582 0.4466 -14.9 0.4209 0.061; 4 599 0.4455 15.8 0.4718 0.082; 5 579 0.4466 15.0 0.4724 0.095; 6 560 0.4532 -7.0 0.4407 0.086; 7 575 0.4563 8.0 0.4702 0.097; 8 588 0.4414 11.1 0.4602 0.081; 9 580 0.4601 7.4 0.4729 0.095; 10 591 0.4578 9.7 0.4743 0.089; 11 583 0.4480 22.2 0.4862 0.104; 12 576 0.4513 19.0 0.4844 0.108; 13 589 0.4437 -5.2 0.4348 0.064; 14 582 0.4436 -26.1 0.3987 0.050; 15 589 0.4561 12.3 0.4769 0.092; 16 583 0.4577 7.5 0.4706 0.091; 17 576 0.4463 -8.5 0.4315 0.069; 18 594 0.4592 22.7 0.4975 0.105; 19 590 0.4537 9.6 0.4700 0.086; 20 581 0.4469 12.4 0.4683 0.091; 21 580 0.4465 2.1 0.4501 0.079; 22 575 0.4531 1.0 0.4548 0.085; 23 584 0.4581 -0.5 0.4573 0.081; 24 596 0.4582 20.4 0.4923 0.100; 25 570 0.4441 44.7 0.5226 0.106; 26 582 0.4423 9.4 0.4585 0.083; 27 594 0.4518 36.1 0.5127 0.097; 28 591 0.4626 22.4 0.5004 0.109; 29 578 0.4503 22.3 0.4889 0.110; 30 586 0.4503 4.0 0.4572 0.080; 31 598 0.4471 19.4 0.4796 0.088; 32 585 0.4524 24.6 0.4944 0.110; 33 582 0.4578 27.0 0.5042 0.113; 34 579 0.4495 42.5 0.5229 0.099; 35 591 0.4538 30.4 0.5052 0.105; 36 587 0.4475 -5.1 0.4387 0.067; 37 576 0.4531 18.6 0.4854 0.109; 38 593 0.4523 4.0 0.4592 0.077; 39 594 0.4515 2.9 0.4564 0.075

## Per-device sensitivity of the sampler skew (ss 1.08 V 125 C)

`python -m shiver.rival_a --sens --sens-mc 40` (schematic sampler bench) and `--sens-post` (kpex core,
benches/rival_a_post_latch.tpl) -> reports/rival_a_skew_sens.csv, reports/rival_a_skew_sens_post.csv.
One device at a time gets +1 kit sigma of its PSP instance parameter, set with ngspice `alter`
(`rival_a.skew_sensitivity`; delvto and factuo are instance parameters of the kit's subckt, so no
netlist change and no source in the gate). sigma is the kit's own Pelgrom figure from
sg13g2_moslv_mismatch.lib, the one the MC's agauss() draws: delvto 3.9 mV um (nmos) / 2.2 mV um
(pmos) over sqrt(W L), factuo 0.5 % um / 0.33 % um over sqrt(W L); +delvto raises |Vt| of both types
(checked: both currents drop). The skew is `latch_char`'s nominal-die bisection (0.12 ps for the
nominal, then +-0.15 ns bracket and 10 steps: 0.3 ps). Share = d_skew^2 / sum of d_skew^2.

**Schematic bench (sampler alone, ideal 20 ps f2 edges):** nominal skew 25.2 ps; RSS of delvto and
factuo over the 32 sampler devices 7.6 ps, against a 40-die MC of the same bench 6.9 ps (mean 25.4 ps).
NBD delvto -5.3 ps (48 %), then NBD factuo, NM1 and NTM delvto 2.3 ps each. The schematic bench does
not show the problem: with ideal f2 edges the skew spread is 8x smaller than on the extracted core.

**Extracted core (the MC's bench, fast ring broken at f0, f2 through the extracted F1/F2):**
nominal skew 66.5 ps; delvto of 26 devices (the slave TS/SL1/SL2/TSK/OQ, which act after the
decision and gave 0.0-0.3 ps on the schematic bench, not run here):

| device | W x L um | sigma delvto | d skew at +1 sigma | share of variance |
|---|---|---|---|---|
| NBD (data buffer nmos) | 0.15 x 0.13 | 27.9 mV | -33.6 ps | 47 % |
| NM1 (master inverter nmos) | 0.15 x 0.13 | 27.9 mV | +26.4 ps | 29 % |
| NTM (master TG nmos) | 0.15 x 0.13 | 27.9 mV | -16.7 ps | 12 % |
| PM1 | 0.30 x 0.13 | 11.1 mV | -10.6 ps | 4.7 % |
| PTM | 0.30 x 0.13 | 11.1 mV | +7.9 ps | 2.6 % |
| NM2, PM2, PBD, PBC4, NF2, PF2, NBC3 | | | 3-5 ps each | 0.4-1.0 % each |
| 14 others (clock chain, F1, keeper TG) | | | <= 1.7 ps | < 0.2 % each |

RSS (delvto only) 48.9 ps against the MC's skew sd at ss 57.1 ps: delvto explains ~73 % of the
MC variance; the rest is factuo/W/L mismatch (factuo was ~30 % of delvto's effect per device on the
schematic bench) and the slave devices not run. Three minimum nmos, NBD, NM1 and NTM, carry 88 %
of the delvto variance. Cost: 23 sampler runs per device and parameter (reference + 2 x (10 bisection + 1 check)), plus
~31 for the nominal; on the kpex core that bench costs ~0.9 k accepted time points per run (the
ss MC: 757 k points for 40 x 21 runs), i.e. ~21 k points per device; 26 devices ~0.55 M points.

### Upsizing the three nmos (attempt, not kept)

NBD, NM1, NTM scaled in W and L by a (W/L kept). a = 3 on the kpex core resized in place (bench
only): nominal d_eff ss 0.504, ff 0.501; skew sensitivity at ss NBD -8.3, NM1 +9.9, NTM -2.1, PM1 -11.5,
PTM +5.2 ps, delvto RSS 21 ps (from 49 ps). Schematic with a = 3: DRC 0, LVS match, 1339.7 um^2, ss bit
rate 1.412 MHz, but **ff core current 88.8 uA > 80 uA** (a = 2: 82.7 uA; current sizes 76.1 uA), so the
change was not kept (blocks/rival_a/notes.md).
