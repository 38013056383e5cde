# Short transistor-level records (128 bits) against the behavioural generator

Issues 6, 7, 8 item 7.  `make record128` (`python -m shiver.record128 --core a|b|c`); mechanism and definitions in shiver/record128.py.  Corner mos_tt_1.20V_27C.  Noisy whole-core transients (trnoise per ring device sized from .noise as each rival's own noisy benches), one trnoise seed per ngspice run, start-up strobes discarded; reference: shiver.bitgen driven by the committed reports/rival_<x>_jitter.csv tt row (2x10^5 samples).  'agree': every test's p >= 0.05 / (number of tests), Bonferroni over the binomial and distribution tests of a core (family false-alarm rate 0.05).  For A and B successive bits of one run share the slow-ring phase history, so the marginal tests treat correlated samples as independent (the increment tests do not need that).

What n = 128 resolves (alpha 0.05 two-sided, power 0.8): a ones-fraction difference of 0.124 (around 0.5); a KS distance of 0.119, i.e. a Gaussian location shift of 0.30 sd or a scale ratio of 1.65x.  Smaller differences pass unseen: agreement here is a consistency check of the generator's parameters, never a statistics proof (that is the 10^6-bit behavioural run).

| core | bits recorded | resolves at this n (ones diff, KS D) | ones | ones (generator) | p binomial | distribution tests (stat, p) | agree |
|---|---|---|---|---|---|---|---|
| A | 65 (partial) | 0.17, 0.17 | 0.523 | 0.501 | 0.804 | KS var: 0.0615, p=0.954; chi2 var (7 dof): 4.05, p=0.774; KS increment: 0.142, p=0.188; sd increment ratio: 0.755, p=0.000731 | partial: DISAGREES |
| B | 0 | | | | | not run (see below) | - |
| C | 128 | 0.12, 0.12 | 0.492 | 0.499 | 0.93 | KS var: 0.0886, p=0.253; chi2 var (9 dof): 16, p=0.0667 | yes |

Diagnostics (not the verdict): the same records against the generator with its flicker term off (zeta = 0, white jitter only), and for C against the 10^6-bit stream's 1/f drift wander over successive races (which independent runs cannot hold):

- A, white only: ones (generator) 0.501, p binomial 0.804; KS var: 0.0615, p=0.954; chi2 var (7 dof): 4.05, p=0.774; KS increment: 0.142, p=0.188; sd increment ratio: 0.755, p=0.000731
- C, white only: ones (generator) 0.502, p binomial 0.86; KS var: 0.305, p=4.48e-11; chi2 var (9 dof): 170, p=6.39e-32
- C, 1/f over races: ones (generator) 0.503, p binomial 0.86; KS var: 0.24, p=5.34e-07; chi2 var (9 dof): 105, p=1.4e-18

Record summary and simulation cost (time points = rows of the wrdata file, the accepted transient steps):

- A: 65 bits from 9 runs; var mean 0.4864, sd 0.291 (generator 0.5001, sd 0.2888; white only 0.5001, sd 0.2888); time points not on record (the csv predates its `points` column)
- C: 128 bits from 128 runs; var mean 92.68, sd 9.857 (generator 93.95, sd 9.564; white only 93.06, sd 3.384; 1/f over races 100.3, sd 30.6); time points not on record (the csv predates its `points` column)
  - counts: 97 101 84 97 108 87 84 97 107 84 90 85 79 87 97 75 106 95 85 71 106 99 93 98 96 88 97 110 102 98 95 101 70 80 90 87 82 104 96 97 95 97 86 83 100 101 82 88 87 98 107 93 91 90 99 94 92 94 100 103 79 100 118 102 90 95 82 98 87 96 78 91 101 84 98 105 87 80 109 86 112 100 90 87 79 85 88 77 79 88 105 83 85 96 122 92 88 101 74 99 102 79 99 74 111 84 91 85 95 95 84 107 90 100 103 90 96 78 87 80 98 87 107 94 96 83 99 88
  - separation walk, 128 races, first 55 laps each (walk_stats): drift -3.21 ps/lap; white step per lap 1.27 ps = 0.395 x |drift| (generator sigma/drift 0.425); race-to-race drift spread beyond the white steps 0.435 ps/lap = 0.135 x |drift| (generator, fresh per race, sqrt2 zeta t_lap/drift 0.117)
  - count against that race's early drift: d(K/<K>)/d(drift/<drift>) = -0.70 (correlation -0.96); generator (drift table) -0.71 (correlation -0.96); a linear walk to a fixed wall gives -1
  - whole walk against the noiseless drift table g(w) (walk_fit, 128 races, 89 laps each): per-lap change = a + b g(w) + white; (RSS multiplicative - RSS additive) / sigma^2 = 259 (> 0: an additive shift fits better, same number of parameters); two-parameter b 0.999, sd 0.075 over races against 0.056 from the white steps alone (additive shift) and ~0.135 were the shift multiplicative; additive shift a: sd 0.425 ps/lap (0.403 beyond the white steps; generator sqrt2 zeta t_lap / drift x |drift| 0.376)

A: the whole core (blocks/rival_a/rival_a.spice) with one nmos and one pmos trnoise source per ring stage, sized from .noise of that ring's inverter (rival_a.ring_noise), NT = t_stage/5 (T/30) per ring and max step T_fast/60, as rival_a.characterise; sampling instant = rising crossing of the sampler's internal clk, phase from the rising crossings of f2 (Q follows f2: d = !f2 and the DFF output stage inverts); the bit is Q 0.3 T_slow after the edge.  Two start-up strobes per run are dropped.  The committed 65 bits were recorded before issue 15, with the slow ring's white drain noise sized on the GHz plateau (3-4x the in-band PSD); the reference is driven by the current reports/rival_a_jitter.csv (in-band sizing), so the two differ in their noise sizing until the record is re-run.

B: the whole core (blocks/rival_b/rival_b.spice: rings, clock gate, five sg13g2_dfrbp_1 and the XOR encoder) with trnoise per ring stage from rival_b.dev_noise (NT = t_d/5, max step NT/2, the rival's own sizing); position = tap crossings since the last f0 rising crossing at the CLK rising edge; bit = BIT 0.3 T_slow later.

C: the record uses the short form (`--short`: the ring, its tap inverters and the counter-clock inverter of the core, counted on the counter's clock node tapb), about 5x cheaper than the whole core with its sg13g2 counter.  `make record128-c-whole` runs the whole core and reads the count from the counter's flops (a probe race, seed 7: counter 105 = 105 rising tapb edges).  Each race is its own ngspice run with its own trnoise seed, and ngspice pins each 1/f trnoise sequence to zero at t = 0, so a race holds only the flicker it builds up within itself: the reference draws the flicker drift shift t_lap*(y1 - y2) afresh per race, y ~ N(0, zeta) (bitgen.collapse_counts(independent=True)); the 10^6-bit stream's 1/f sequence over successive races (Allan deviation zeta at one race, its spread over 2x10^5 races x2.6 larger) is slow wander no set of independent runs holds, shown as a diagnostic only.  The separation-walk line (walk_stats, first 60 % of the noiseless laps of each race) checks the generator's two parameters directly: the white step per lap against sigma/drift, the race-to-race drift spread beyond the white steps against sqrt2 zeta t_lap/drift.
