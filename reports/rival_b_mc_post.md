# Rival B: per-die min-entropy bound under mismatch (post-layout; a spread, never entropy)

H_min re-scored without re-simulating the dice (`make rival_b-mc-post-rescore`, python -m shiver.rival_b --mc-post --rescore): the tap delays d0..d9, f_fast, non-uniformity and steps are those of the MC run (`make rival_b-mc-post`, 6 fast periods of the noiseless tap bench per die); sigma_w from reports/rival_b_postlayout.json (make rival_b-post: one seeded run per corner, post_sigma_w); hmin = jitter.hmin_B(sigma_w, d0..d9), p1 = jitter.p1_B(d0..d9). Per-die figures in reports/rival_b_mc_post.csv.

The kpex 2.5D core (`blocks/rival_b/layout.py`, the layout as committed, every wire and coupling capacitance, the stdcells extracted too), 40 runs per corner, run k seeded 20261216 + k with the corner's kit mismatch library (cornerMOSlv.lib `mos_*_mismatch`: agauss() mismatch per device), rndseed set before the circuit is sourced (corebench.mc_run, as rival A's sampler MC). Every device of the extracted core draws, the flops' and XORs' transistors too.

* taps: noiseless tap bench of the core (`rival_b.mc_taps_deck`: ring_deck "taps0" without noise sources: slow nodes s0, s1 held at VDD, so CLK is low and the five flops' open masters load the taps as when sampled), 6 nominal fast periods (the first 2 skipped) -> the die's 10 per-transition delays at VDD/2 (the mean of each transition over the record); P1 = `jitter.p1_B(delays)`, the fall delays' share of the period (the die's static raw bias);
* H_min = `jitter.hmin_B(sigma_w, delays)`, the model function of the min_entropy row for B (worst case over phase, white jitter only), sigma_w = sqrt(kappa_s^2 + kappa_f^2) / sqrt(f_slow) of the corner's noisy post-layout benches (reports/rival_b_postlayout.json (make rival_b-post: one seeded run per corner, post_sigma_w)), the same for every die.

Mismatch is a die's *static* bias, never entropy: the spread below is of the per-die bound (how many dice have taps so unequal, or a rise/fall split so far from 50 %, that H_min < 0.9 at that corner's jitter); the jitter that makes the entropy is the noisy benches' and is not touched by the MC. The min_entropy row binds at the slowest corner (mos_ss 1.08 V 125 C).

| corner | sigma_w | sigma_w / mean tap | nominal P1, H_min | P1 mean / sd / min..max | tap non-uniformity mean / worst | H_min mean / sd / min..max | dice below 0.9 | steps |
|---|---|---|---|---|---|---|---|---|
| mos_ss_1.08V_125C | 275 ps | 0.93 | 0.4930, 0.8926 | 0.4928 / 0.0041 / 0.4846..0.5013 | 0.237 / 0.320 | 0.8817 / 0.0150 / 0.8426..0.9168 | **36 of 40** | 77480 |
| mos_tt_1.20V_27C | 137 ps | 0.76 | 0.4795, 0.7758 | 0.4792 / 0.0040 / 0.4715..0.4878 | 0.271 / 0.359 | 0.7708 / 0.0148 / 0.7338..0.8016 | **40 of 40** | 77560 |
| mos_ff_1.32V_m40C | 68 ps | 0.57 | 0.4735, 0.5468 | 0.4731 / 0.0040 / 0.4656..0.4820 | 0.292 / 0.373 | 0.5439 / 0.0138 / 0.5102..0.5703 | **40 of 40** | 77560 |

steps: accepted ngspice time points of the corner's MC runs (the nominal die not counted), as simulated by the MC run (the re-score runs no ngspice).

Per die (run, f_fast MHz, P1, non-uniformity, H_min):

- mos_ss_1.08V_125C: 0 340.2 0.4935 0.271 0.877; 1 339.5 0.4965 0.200 0.909; 2 337.1 0.4912 0.223 0.896; 3 344.8 0.4881 0.241 0.850; 4 333.9 0.4948 0.290 0.875; 5 330.5 0.4977 0.208 0.887; 6 336.9 0.4948 0.232 0.883; 7 333.4 0.4935 0.290 0.852; 8 332.7 0.4987 0.306 0.868; 9 337.1 0.4937 0.236 0.901; 10 339.3 0.4899 0.320 0.871; 11 343.1 0.4875 0.229 0.861; 12 335.9 0.4944 0.313 0.871; 13 338.9 0.4926 0.216 0.887; 14 336.5 0.4948 0.173 0.900; 15 338.1 0.4915 0.210 0.878; 16 332.9 0.4962 0.169 0.917; 17 336.3 0.4930 0.229 0.894; 18 335.9 0.4935 0.269 0.873; 19 335.5 0.4965 0.193 0.889; 20 343.4 0.4874 0.257 0.843; 21 338.9 0.4920 0.185 0.891; 22 327.5 0.5013 0.187 0.897; 23 341.2 0.4883 0.193 0.881; 24 336.0 0.4949 0.175 0.889; 25 336.6 0.4976 0.224 0.901; 26 349.7 0.4862 0.254 0.879; 27 346.3 0.4883 0.232 0.879; 28 344.6 0.4874 0.264 0.876; 29 347.4 0.4869 0.281 0.873; 30 344.8 0.4903 0.238 0.879; 31 334.4 0.4983 0.232 0.885; 32 334.4 0.4962 0.224 0.884; 33 349.1 0.4846 0.252 0.872; 34 338.0 0.4933 0.266 0.879; 35 342.1 0.4925 0.186 0.890; 36 342.6 0.4867 0.257 0.876; 37 331.7 0.4991 0.255 0.880; 38 333.5 0.4939 0.264 0.888; 39 335.5 0.4934 0.220 0.887
- mos_tt_1.20V_27C: 0 559.4 0.4798 0.317 0.760; 1 558.1 0.4827 0.236 0.802; 2 554.8 0.4778 0.246 0.777; 3 565.7 0.4748 0.290 0.739; 4 549.9 0.4811 0.277 0.770; 5 544.8 0.4841 0.257 0.776; 6 554.7 0.4812 0.243 0.773; 7 549.0 0.4799 0.271 0.770; 8 548.8 0.4849 0.341 0.753; 9 554.9 0.4799 0.275 0.785; 10 557.3 0.4763 0.359 0.745; 11 563.6 0.4742 0.282 0.755; 12 553.4 0.4806 0.353 0.754; 13 557.6 0.4792 0.249 0.779; 14 554.3 0.4812 0.223 0.781; 15 556.0 0.4779 0.259 0.764; 16 549.3 0.4826 0.206 0.801; 17 552.9 0.4797 0.241 0.783; 18 553.0 0.4800 0.314 0.767; 19 552.9 0.4826 0.239 0.771; 20 562.9 0.4738 0.306 0.734; 21 557.1 0.4785 0.236 0.776; 22 541.2 0.4878 0.210 0.783; 23 559.9 0.4750 0.243 0.767; 24 552.9 0.4814 0.229 0.773; 25 554.4 0.4838 0.246 0.792; 26 572.0 0.4726 0.300 0.768; 27 567.5 0.4750 0.285 0.770; 28 565.4 0.4738 0.312 0.775; 29 568.6 0.4734 0.330 0.761; 30 566.0 0.4766 0.281 0.769; 31 551.4 0.4847 0.227 0.799; 32 550.8 0.4824 0.219 0.774; 33 570.9 0.4715 0.298 0.761; 34 555.7 0.4795 0.291 0.774; 35 561.9 0.4792 0.242 0.774; 36 561.9 0.4732 0.306 0.758; 37 546.9 0.4855 0.255 0.771; 38 550.2 0.4802 0.286 0.770; 39 552.1 0.4799 0.260 0.780
- mos_ff_1.32V_m40C: 0 852.7 0.4738 0.337 0.531; 1 850.4 0.4765 0.260 0.565; 2 846.6 0.4717 0.271 0.541; 3 861.2 0.4690 0.312 0.521; 4 839.7 0.4748 0.298 0.553; 5 832.1 0.4782 0.279 0.542; 6 846.6 0.4750 0.268 0.549; 7 837.8 0.4739 0.267 0.546; 8 839.0 0.4789 0.354 0.522; 9 847.1 0.4735 0.283 0.554; 10 848.7 0.4701 0.373 0.510; 11 858.6 0.4682 0.308 0.537; 12 845.2 0.4742 0.367 0.520; 13 850.6 0.4734 0.270 0.561; 14 846.5 0.4752 0.253 0.548; 15 848.0 0.4718 0.283 0.540; 16 840.1 0.4766 0.217 0.570; 17 842.8 0.4740 0.264 0.555; 18 844.0 0.4740 0.334 0.535; 19 844.5 0.4763 0.265 0.542; 20 856.0 0.4677 0.329 0.516; 21 849.4 0.4724 0.255 0.547; 22 828.8 0.4820 0.225 0.549; 23 852.2 0.4690 0.272 0.542; 24 843.5 0.4756 0.257 0.543; 25 846.2 0.4776 0.271 0.566; 26 868.1 0.4663 0.321 0.546; 27 862.8 0.4690 0.310 0.548; 28 860.4 0.4675 0.334 0.549; 29 863.6 0.4673 0.353 0.538; 30 861.7 0.4704 0.303 0.549; 31 842.7 0.4788 0.249 0.570; 32 840.9 0.4761 0.240 0.548; 33 866.3 0.4656 0.319 0.538; 34 847.0 0.4731 0.314 0.547; 35 856.0 0.4734 0.271 0.546; 36 855.2 0.4672 0.329 0.529; 37 835.8 0.4796 0.267 0.556; 38 841.2 0.4740 0.307 0.541; 39 842.6 0.4738 0.287 0.550
