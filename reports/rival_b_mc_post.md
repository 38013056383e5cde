# Rival B: per-die min-entropy bound under mismatch (post-layout; a spread, never entropy)

H_min re-scored without re-simulating the dice (`make rival_b-mc-post-rescore`, python -m shiver.rival_b --mc-post --rescore): the tap delays d0..d9, f_fast, non-uniformity and steps are those of the MC run (`make rival_b-mc-post`, 6 fast periods of the noiseless tap bench per die); sigma_w from reports/rival_b_postlayout.json (make rival_b-post: one seeded run per corner, post_sigma_w); hmin = jitter.hmin_B(sigma_w, d0..d9), p1 = jitter.p1_B(d0..d9). Per-die figures in reports/rival_b_mc_post.csv.

The kpex 2.5D core (`blocks/rival_b/layout.py`, the layout as committed, every wire and coupling capacitance, the stdcells extracted too), 40 runs per corner, run k seeded 20261216 + k with the corner's kit mismatch library (cornerMOSlv.lib `mos_*_mismatch`: agauss() mismatch per device), rndseed set before the circuit is sourced (corebench.mc_run, as rival A's sampler MC). Every device of the extracted core draws, the flops' and XORs' transistors too.

* taps: noiseless tap bench of the core (`rival_b.mc_taps_deck`: ring_deck "taps0" without noise sources: slow nodes s0, s1 held at VDD, so CLK is low and the five flops' open masters load the taps as when sampled), 6 nominal fast periods (the first 2 skipped) -> the die's 10 per-transition delays at VDD/2 (the mean of each transition over the record); P1 = `jitter.p1_B(delays)`, the fall delays' share of the period (the die's static raw bias);
* H_min = `jitter.hmin_B(sigma_w, delays)`, the model function of the min_entropy row for B (worst case over phase, white jitter only), sigma_w = sqrt(kappa_s^2 + kappa_f^2) / sqrt(f_slow) of the corner's noisy post-layout benches (reports/rival_b_postlayout.json (make rival_b-post: one seeded run per corner, post_sigma_w)), the same for every die.

Mismatch is a die's *static* bias, never entropy: the spread below is of the per-die bound (how many dice have taps so unequal, or a rise/fall split so far from 50 %, that H_min < 0.9 at that corner's jitter); the jitter that makes the entropy is the noisy benches' and is not touched by the MC. The min_entropy row binds at the slowest corner (mos_ss 1.08 V 125 C).

| corner | sigma_w | sigma_w / mean tap | nominal P1, H_min | P1 mean / sd / min..max | tap non-uniformity mean / worst | H_min mean / sd / min..max | dice below 0.9 | steps |
|---|---|---|---|---|---|---|---|---|
| mos_ss_1.08V_125C | 273 ps | 0.92 | 0.4930, 0.8903 | 0.4928 / 0.0041 / 0.4846..0.5013 | 0.237 / 0.320 | 0.8793 / 0.0150 / 0.8403..0.9144 | **38 of 40** | 77480 |
| mos_tt_1.20V_27C | 137 ps | 0.76 | 0.4795, 0.7748 | 0.4792 / 0.0040 / 0.4715..0.4878 | 0.271 / 0.359 | 0.7699 / 0.0148 / 0.7328..0.8006 | **40 of 40** | 77560 |
| mos_ff_1.32V_m40C | 71 ps | 0.60 | 0.4735, 0.5880 | 0.4731 / 0.0040 / 0.4656..0.4820 | 0.292 / 0.373 | 0.5850 / 0.0141 / 0.5519..0.6136 | **40 of 40** | 77560 |

steps: accepted ngspice time points of the corner's MC runs (the nominal die not counted), as simulated by the MC run (the re-score runs no ngspice).

Per die (run, f_fast MHz, P1, non-uniformity, H_min):

- mos_ss_1.08V_125C: 0 340.2 0.4935 0.271 0.875; 1 339.5 0.4965 0.200 0.907; 2 337.1 0.4912 0.223 0.893; 3 344.8 0.4881 0.241 0.848; 4 333.9 0.4948 0.290 0.872; 5 330.5 0.4977 0.208 0.885; 6 336.9 0.4948 0.232 0.880; 7 333.4 0.4935 0.290 0.849; 8 332.7 0.4987 0.306 0.865; 9 337.1 0.4937 0.236 0.900; 10 339.3 0.4899 0.320 0.868; 11 343.1 0.4875 0.229 0.859; 12 335.9 0.4944 0.313 0.869; 13 338.9 0.4926 0.216 0.885; 14 336.5 0.4948 0.173 0.897; 15 338.1 0.4915 0.210 0.876; 16 332.9 0.4962 0.169 0.914; 17 336.3 0.4930 0.229 0.892; 18 335.9 0.4935 0.269 0.871; 19 335.5 0.4965 0.193 0.887; 20 343.4 0.4874 0.257 0.840; 21 338.9 0.4920 0.185 0.889; 22 327.5 0.5013 0.187 0.895; 23 341.2 0.4883 0.193 0.879; 24 336.0 0.4949 0.175 0.887; 25 336.6 0.4976 0.224 0.899; 26 349.7 0.4862 0.254 0.876; 27 346.3 0.4883 0.232 0.877; 28 344.6 0.4874 0.264 0.874; 29 347.4 0.4869 0.281 0.871; 30 344.8 0.4903 0.238 0.877; 31 334.4 0.4983 0.232 0.882; 32 334.4 0.4962 0.224 0.882; 33 349.1 0.4846 0.252 0.870; 34 338.0 0.4933 0.266 0.877; 35 342.1 0.4925 0.186 0.888; 36 342.6 0.4867 0.257 0.874; 37 331.7 0.4991 0.255 0.877; 38 333.5 0.4939 0.264 0.886; 39 335.5 0.4934 0.220 0.885
- mos_tt_1.20V_27C: 0 559.4 0.4798 0.317 0.759; 1 558.1 0.4827 0.236 0.801; 2 554.8 0.4778 0.246 0.776; 3 565.7 0.4748 0.290 0.739; 4 549.9 0.4811 0.277 0.769; 5 544.8 0.4841 0.257 0.775; 6 554.7 0.4812 0.243 0.773; 7 549.0 0.4799 0.271 0.770; 8 548.8 0.4849 0.341 0.752; 9 554.9 0.4799 0.275 0.784; 10 557.3 0.4763 0.359 0.744; 11 563.6 0.4742 0.282 0.754; 12 553.4 0.4806 0.353 0.753; 13 557.6 0.4792 0.249 0.778; 14 554.3 0.4812 0.223 0.780; 15 556.0 0.4779 0.259 0.763; 16 549.3 0.4826 0.206 0.800; 17 552.9 0.4797 0.241 0.782; 18 553.0 0.4800 0.314 0.766; 19 552.9 0.4826 0.239 0.770; 20 562.9 0.4738 0.306 0.733; 21 557.1 0.4785 0.236 0.775; 22 541.2 0.4878 0.210 0.782; 23 559.9 0.4750 0.243 0.767; 24 552.9 0.4814 0.229 0.772; 25 554.4 0.4838 0.246 0.791; 26 572.0 0.4726 0.300 0.767; 27 567.5 0.4750 0.285 0.769; 28 565.4 0.4738 0.312 0.774; 29 568.6 0.4734 0.330 0.760; 30 566.0 0.4766 0.281 0.768; 31 551.4 0.4847 0.227 0.798; 32 550.8 0.4824 0.219 0.773; 33 570.9 0.4715 0.298 0.760; 34 555.7 0.4795 0.291 0.773; 35 561.9 0.4792 0.242 0.773; 36 561.9 0.4732 0.306 0.757; 37 546.9 0.4855 0.255 0.770; 38 550.2 0.4802 0.286 0.769; 39 552.1 0.4799 0.260 0.779
- mos_ff_1.32V_m40C: 0 852.7 0.4738 0.337 0.572; 1 850.4 0.4765 0.260 0.608; 2 846.6 0.4717 0.271 0.582; 3 861.2 0.4690 0.312 0.561; 4 839.7 0.4748 0.298 0.593; 5 832.1 0.4782 0.279 0.584; 6 846.6 0.4750 0.268 0.590; 7 837.8 0.4739 0.267 0.586; 8 839.0 0.4789 0.354 0.564; 9 847.1 0.4735 0.283 0.596; 10 848.7 0.4701 0.373 0.552; 11 858.6 0.4682 0.308 0.577; 12 845.2 0.4742 0.367 0.562; 13 850.6 0.4734 0.270 0.602; 14 846.5 0.4752 0.253 0.590; 15 848.0 0.4718 0.283 0.581; 16 840.1 0.4766 0.217 0.614; 17 842.8 0.4740 0.264 0.596; 18 844.0 0.4740 0.334 0.577; 19 844.5 0.4763 0.265 0.583; 20 856.0 0.4677 0.329 0.555; 21 849.4 0.4724 0.255 0.588; 22 828.8 0.4820 0.225 0.591; 23 852.2 0.4690 0.272 0.582; 24 843.5 0.4756 0.257 0.584; 25 846.2 0.4776 0.271 0.608; 26 868.1 0.4663 0.321 0.586; 27 862.8 0.4690 0.310 0.588; 28 860.4 0.4675 0.334 0.590; 29 863.6 0.4673 0.353 0.578; 30 861.7 0.4704 0.303 0.589; 31 842.7 0.4788 0.249 0.612; 32 840.9 0.4761 0.240 0.588; 33 866.3 0.4656 0.319 0.578; 34 847.0 0.4731 0.314 0.588; 35 856.0 0.4734 0.271 0.587; 36 855.2 0.4672 0.329 0.570; 37 835.8 0.4796 0.267 0.596; 38 841.2 0.4740 0.307 0.582; 39 842.6 0.4738 0.287 0.592
