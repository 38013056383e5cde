# Short transistor-level records (128 bits) against the behavioural generator

Issues 6, 7, 8 item 7.  `make record128` (`python -m shiver.record128 --core a|b|c`); mechanism and definitions in shiver/record128.py.  Corner mos_tt_1.20V_27C.  Noisy whole-core transients (trnoise per ring device sized from .noise as each rival's own noisy benches), one trnoise seed per ngspice run, start-up strobes discarded; reference: shiver.bitgen driven by the committed reports/rival_<x>_jitter.csv tt row (2x10^5 samples).  'agree': every test's p >= 0.05 / (number of tests), Bonferroni over the binomial and distribution tests of a core (family false-alarm rate 0.05).  For A and B successive bits of one run share the slow-ring phase history, so the marginal tests treat correlated samples as independent (the increment tests do not need that).

What n = 128 resolves (alpha 0.05 two-sided, power 0.8): a ones-fraction difference of 0.124 (around 0.5); a KS distance of 0.119, i.e. a Gaussian location shift of 0.30 sd or a scale ratio of 1.65x.  Smaller differences pass unseen: agreement here is a consistency check of the generator's parameters, never a statistics proof (that is the 10^6-bit behavioural run).

| core | bits recorded | resolves at this n (ones diff, KS D) | ones | ones (generator) | p binomial | distribution tests (stat, p) | agree |
|---|---|---|---|---|---|---|---|
| A | 1 (partial) | 1.40, 0.97 | 0.000 | 0.485 | 1 | KS var: 0.827, p=0.345; chi2 var (1 dof): 1, p=0.317 | partial: no disagreement seen |
| B | 0 | | | | | not run (see below) | - |
| C | 37 (partial) | 0.23, 0.22 | 0.541 | 0.576 | 0.74 | KS var: 0.374, p=3.74e-05; chi2 var (3 dof): 38.9, p=1.84e-08 | partial: DISAGREES |

Diagnostic (not the verdict): the same records against the generator with its flicker term off (zeta = 0, white jitter only):

- A: ones (generator) 0.485, p binomial 1; KS var: 0.827, p=0.345; chi2 var (1 dof): 1, p=0.317
- C: ones (generator) 0.499, p binomial 0.627; KS var: 0.235, p=0.0282; chi2 var (3 dof): 14.1, p=0.00273

Record summary and simulation cost (time points = rows of the wrdata file, the accepted transient steps):

- A: 1 bits from 1 runs; var mean 0.8267, sd nan (generator 0.5009, sd 0.2882; white only 0.5009, sd 0.2882); time points per run 6.32e+05, total 6.32e+05
- C: 37 bits from 37 runs; var mean 95.57, sd 8.783 (generator 121.9, sd 72.2; white only 93.59, sd 4.147); time points per run 4.73e+04, total 1.75e+06
  - counts: 87 83 100 95 85 98 102 91 77 98 81 119 98 95 99 112 91 100 95 99 94 90 91 112 89 91 94 89 106 98 105 96 90 107 96 86 97

A: the whole core (blocks/rival_a/rival_a.spice) with one nmos and one pmos trnoise source per ring stage, sized from .noise of that ring's inverter (rival_a.ring_noise), NT = T/6 per ring and max step min(NT_fast, T_fast/60), as rival_a.characterise; sampling instant = rising crossing of the sampler's internal clk, phase from the rising crossings of f2 (Q follows f2: d = !f2 and the DFF output stage inverts); the bit is Q 0.3 T_slow after the edge.  Two start-up strobes per run are dropped.

B: the whole core (blocks/rival_b/rival_b.spice: rings, clock gate, five sg13g2_dfrbp_1 and the XOR encoder) with trnoise per ring stage from rival_b.dev_noise (NT = t_d/5, max step NT/2, the rival's own sizing); position = tap crossings since the last f0 rising crossing at the CLK rising edge; bit = BIT 0.3 T_slow later.

C: the record uses the short form (`--short`: the ring, its tap inverters and the counter-clock inverter of the core, counted on the counter's clock node tapb), about 5x cheaper than the whole core with its sg13g2 counter.  `make record128-c-whole` runs the whole core and reads the count from the counter's flops (a probe race, seed 7: counter 105 = 105 rising tapb edges).  Each race is its own ngspice run with its own trnoise seed, so flicker slower than one race (~120 ns) is absent from the record, whereas the generator draws a flicker drift per race from zeta; a count spread far above the generator's white-only spread, or far below its flicker-included one, points at that term.
