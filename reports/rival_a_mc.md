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
| mos_ff_1.32V_m40C | 87 ps, 0.15 | 0.4700, 0.1118 | 0.4671 / 0.0229 / 0.4153..0.5086 | 7.9 / 12.8 ps | 0.0070 | 0.1105 / 0.0198 / 0.0717 | none | **40 of 40** | 892634 | 40, 10 |
| mos_ss_1.08V_125C | 335 ps, 0.22 | 0.5108, 0.3943 | 0.5054 / 0.0392 / 0.4134..0.5702 | 56.5 / 57.1 ps | 0.0086 | 0.3591 / 0.0390 / 0.2762 | none | **40 of 40** | 756794 | 15, 9 |
| mos_tt_1.20V_27C | 173 ps, 0.19 | 0.5032, 0.2865 | 0.4993 / 0.0297 / 0.4306..0.5504 | 37.1 / 26.0 ps | 0.0077 | 0.2569 / 0.0261 / 0.1975 | none | **40 of 40** | 758665 | 15, 9 |

steps: accepted ngspice time points of the corner's MC runs (40 ring runs and 40 x (3 + 2 n_bisect) sampler runs; the nominal die's ~30 runs not counted).

Per die (run, seed, T_fast ps, duty, skew ps, d_eff, H_min):

- mos_ff_1.32V_m40C: 0 585 0.4489 27.1 0.4952 0.136; 1 579 0.4587 2.4 0.4629 0.111; 2 582 0.4556 7.6 0.4687 0.113; 3 579 0.4495 -6.3 0.4386 0.092; 4 594 0.4357 14.0 0.4593 0.097; 5 573 0.4435 25.5 0.4879 0.139; 6 581 0.4649 -0.1 0.4648 0.111; 7 569 0.4548 5.7 0.4648 0.121; 8 590 0.4597 15.9 0.4866 0.124; 9 574 0.4509 7.9 0.4647 0.117; 10 598 0.4421 21.4 0.4779 0.109; 11 585 0.4633 13.8 0.4870 0.128; 12 590 0.4549 21.2 0.4909 0.127; 13 591 0.4552 17.3 0.4844 0.120; 14 576 0.4525 22.6 0.4918 0.140; 15 590 0.4555 -0.3 0.4550 0.096; 16 578 0.4580 13.7 0.4817 0.128; 17 595 0.4479 8.9 0.4629 0.099; 18 593 0.4462 -7.4 0.4336 0.079; 19 576 0.4512 -0.1 0.4510 0.103; 20 589 0.4607 18.0 0.4913 0.129; 21 591 0.4607 11.0 0.4793 0.116; 22 585 0.4481 -10.5 0.4302 0.083; 23 583 0.4491 15.5 0.4757 0.119; 24 588 0.4540 -7.1 0.4420 0.088; 25 589 0.4519 33.4 0.5086 0.129; 26 586 0.4432 5.7 0.4530 0.098; 27 612 0.4619 -13.6 0.4397 0.072; 28 588 0.4601 24.0 0.5009 0.137; 29 578 0.4637 21.1 0.5003 0.146; 30 592 0.4560 15.1 0.4814 0.117; 31 597 0.4663 -0.1 0.4661 0.100; 32 588 0.4608 -2.3 0.4570 0.100; 33 587 0.4482 -19.3 0.4153 0.072; 34 588 0.4445 3.2 0.4499 0.094; 35 589 0.4561 6.2 0.4666 0.107; 36 576 0.4561 19.4 0.4898 0.138; 37 578 0.4467 11.8 0.4672 0.115; 38 582 0.4561 -13.3 0.4333 0.086; 39 582 0.4479 -11.4 0.4283 0.083
- mos_ss_1.08V_125C: 0 1541 0.4612 109.0 0.5319 0.360; 1 1514 0.4742 34.8 0.4972 0.426; 2 1528 0.4729 68.3 0.5176 0.391; 3 1518 0.4644 -12.3 0.4562 0.353; 4 1570 0.4464 32.9 0.4674 0.343; 5 1501 0.4589 126.3 0.5430 0.364; 6 1522 0.4819 24.5 0.4980 0.422; 7 1483 0.4699 51.1 0.5043 0.441; 8 1564 0.4787 59.1 0.5165 0.373; 9 1505 0.4662 61.2 0.5069 0.423; 10 1581 0.4550 100.9 0.5188 0.359; 11 1545 0.4809 108.7 0.5513 0.328; 12 1556 0.4710 141.5 0.5619 0.306; 13 1563 0.4705 98.4 0.5335 0.345; 14 1509 0.4676 127.6 0.5522 0.345; 15 1565 0.4733 34.6 0.4954 0.393; 16 1525 0.4741 106.7 0.5440 0.349; 17 1580 0.4600 77.4 0.5090 0.377; 18 1566 0.4610 -1.8 0.4599 0.334; 19 1524 0.4662 21.1 0.4800 0.389; 20 1551 0.4757 86.6 0.5315 0.355; 21 1558 0.4764 59.4 0.5145 0.379; 22 1538 0.4599 -24.2 0.4442 0.324; 23 1534 0.4617 104.9 0.5301 0.366; 24 1560 0.4687 -43.4 0.4408 0.308; 25 1561 0.4669 161.4 0.5702 0.292; 26 1540 0.4554 17.1 0.4665 0.357; 27 1635 0.4790 -13.1 0.4709 0.316; 28 1550 0.4763 143.3 0.5688 0.299; 29 1520 0.4808 121.4 0.5606 0.326; 30 1561 0.4716 95.7 0.5329 0.348; 31 1591 0.4847 42.4 0.5114 0.367; 32 1553 0.4782 21.5 0.4920 0.394; 33 1549 0.4613 -74.1 0.4134 0.276; 34 1547 0.4589 43.6 0.4870 0.388; 35 1554 0.4704 61.0 0.5096 0.390; 36 1511 0.4719 96.8 0.5360 0.369; 37 1511 0.4625 49.8 0.4954 0.424; 38 1535 0.4723 -36.8 0.4484 0.332; 39 1532 0.4617 -22.2 0.4472 0.332
- mos_tt_1.20V_27C: 0 923 0.4530 68.7 0.5275 0.252; 1 910 0.4642 28.6 0.4957 0.297; 2 916 0.4619 38.2 0.5037 0.292; 3 911 0.4549 6.6 0.4622 0.247; 4 939 0.4394 32.4 0.4739 0.242; 5 901 0.4490 71.0 0.5278 0.269; 6 914 0.4713 17.4 0.4903 0.285; 7 893 0.4601 38.1 0.5028 0.313; 8 933 0.4671 44.8 0.5151 0.261; 9 903 0.4563 41.1 0.5019 0.306; 10 945 0.4466 60.0 0.5101 0.260; 11 923 0.4697 54.5 0.5288 0.250; 12 931 0.4608 74.9 0.5413 0.228; 13 934 0.4606 55.9 0.5204 0.253; 14 906 0.4578 69.2 0.5342 0.256; 15 933 0.4623 19.6 0.4833 0.259; 16 913 0.4638 56.2 0.5254 0.263; 17 942 0.4521 46.9 0.5020 0.274; 18 937 0.4516 12.3 0.4647 0.231; 19 911 0.4566 18.8 0.4773 0.268; 20 928 0.4658 52.2 0.5220 0.256; 21 932 0.4664 38.4 0.5076 0.273; 22 921 0.4520 1.7 0.4539 0.229; 23 919 0.4533 60.8 0.5194 0.266; 24 931 0.4592 -2.8 0.4562 0.225; 25 931 0.4573 86.7 0.5504 0.216; 26 923 0.4472 23.2 0.4724 0.252; 27 972 0.4684 0.0 0.4684 0.212; 28 928 0.4662 73.3 0.5452 0.225; 29 911 0.4699 67.8 0.5443 0.239; 30 934 0.4617 52.2 0.5176 0.257; 31 947 0.4731 24.3 0.4988 0.271; 32 927 0.4671 19.0 0.4877 0.270; 33 927 0.4527 -20.5 0.4306 0.197; 34 926 0.4496 30.0 0.4819 0.263; 35 930 0.4612 36.6 0.5006 0.286; 36 907 0.4617 54.1 0.5213 0.274; 37 908 0.4525 37.5 0.4938 0.295; 38 918 0.4619 -6.6 0.4547 0.232; 39 918 0.4527 2.4 0.4552 0.233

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
