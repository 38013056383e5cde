# Rival B: fixed-seed Monte Carlo (spread, never entropy)

`python -m shiver.rival_b --mc`: 40 runs, kit mismatch library mos_tt_mismatch, `.option seed` = 20261216 + run, tt 1.2 V 27 C, noiseless (no noise source). Slow ring with its clock gate, 8 periods; bare fast ring (no flop load), 12 periods.

- f_slow (bit rate): 2.711 MHz (sd 0.22 %, 2.698..2.726)
- f_fast: 1.324 GHz (sd 1.04 %, 1.29..1.354)
- tap non-uniformity (max-min)/mean of the 10 per-transition delays: mean 0.166, worst 0.229
- P1 (jitter.p1_B of the delays: fall delays' share = static raw bias): mean 0.4731, sd 0.0028, range 0.4645..0.4791
- cost: 113080 accepted ngspice time points (both benches of all runs)

The bare ring's P1 is lower than the loaded ring's at tt (0.4758 in rival_b.md): wp = 0.58 balances rise and fall *with* the flops' D load, and this MC leaves that load out (it is ~15x slower to simulate). Mismatch moves P1 by a few 0.1 %; the von Neumann corrector removes any static bias.

The per-die min-entropy bound on the *extracted* core with the flops' load, at ss/tt/ff under each corner's own mismatch library, is in `reports/rival_b_mc_post.md` (`make rival_b-mc-post`).
