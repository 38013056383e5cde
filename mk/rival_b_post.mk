# Rival B entropy after layout (issue 7).
#   rival_b-post : kpex 2.5D of the core, the noisy benches of shiver/rival_b.py on the
#                  extracted netlist at tt, ss 1.08 V 125 C, ff 1.32 V -40 C (400 slow
#                  periods, 10 loaded fast periods per CLK state, 150 loaded fast periods
#                  with CLK high for the fast ring's kappa), model H_min, 10^6
#                  generator bits per corner -> reports/rival_b_postlayout.md / .json
#                  (then `make rival_b-mc-post-rescore` re-scores the 40 dice with its sigma_w)
ALL_TARGETS += rival_b-post
.PHONY: rival_b-post
rival_b-post: setup kpex
	$(PY) -m shiver.rival_b --post --post-corners tt,ss,ff --slow-periods 400 --tap-periods 10 --post-fast-periods 150
#   rival_b-post-pool : the min_entropy row's figure at ss post-layout. One run's slow-ring kappa is
#                  a random draw (trnoise unseeded, issue 16): 8 independent noisy slow benches of
#                  the extracted core at ss 1.08 V 125 C, 400 slow periods each (~130k accepted
#                  time points a run, 2 ngspice at a time) -> reports/rival_b_post_pool.csv / .md:
#                  mean, sd, SE, kappa_lo = mean - 1.645 SE, H_min at the mean and at kappa_lo (the
#                  figure: an entropy claim takes the lower confidence bound). Run after
#                  `make rival_b-post` (kappa_f and tap delays from its json), before the re-score.
ALL_TARGETS += rival_b-post-pool
.PHONY: rival_b-post-pool
rival_b-post-pool: setup kpex
	$(PY) -m shiver.rival_b --post-pool --pool-corner ss --runs 8 --slow-periods 400
# the 40 dice of `make rival_b-mc-post` re-scored with the sigma_w just measured (no ngspice)
ALL_TARGETS += rival_b-mc-post-rescore
