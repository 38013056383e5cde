# Rival C: the tuning loop closed at transistor level (issue 18, item 3)

Command: `make rival_c-tune-tl`.  Code commit 55b069a9a08b.  Bench: benches/rival_c_tune_tl.tpl (shiver/tune_tl.py): blocks/rival_c_trim/rival_c_trim.spice + blocks/rival_c_tune/rival_c_tune.spice (the loop's yosys netlist, kit stdcells by reference) + the kit stdcell SPICE, TRIM_i -> TRIM<i>, mos_tt 1.20 V 27 C, noiseless, max step 10 ps.  Bench sources only: supply, EN (run period 875 ns, low 20 ns), RESET_B high, FREEZE 0, SMP once per race 4 ns after n0 last toggled (collapse) or at the latest 5 ns before EN falls; a run stops 2 ns after SMP rose.

Chain: one transient per race; race r starts from the state measured at the end of race r-1, preset by `.ic` on the slave-latch nodes of the loop's nine sg13g2_dfrbpq_1 (net5 = Q, net2 = net1 = not Q), RESET_B high from the operating point on.  Every run reads its flops at EN's rise: the preset held in every run of the chain (a run whose start differs stops the chain).  Counts, OVF and DIR are read 0.1 ns before SMP rises; the end state after SMP.  The model column is tune.Loop.step(count, DIR) from the race's start state.  Runs: 56 distinct start states for the 58 races (a race from a state already raced is that run, the chain's cache); 0 speculative run(s) from a state the model predicted but the chain did not reach (run in parallel, not used).

## The worst initial code (model)

tune.Loop on the noiseless tt nominal plant of reports/rival_c_trim.csv (trim.Plant: raced codes as raced, the fit between), from every code 0..31 at half a step, LOCK 0: races until every race runs at a code whose plant count is in the spec window 40..160 (tune.settled).

| initial code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 | 21 | 22 | 23 | 24 | 25 | 26 | 27 | 28 | 29 | 30 | 31 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| races to settle | 54 | 50 | 46 | 42 | 38 | 34 | 30 | 26 | 22 | 18 | 14 | 10 | 6 | 2 | 0 | 0 | 3 | 0 | 0 | 3 | 7 | 11 | 15 | 19 | 23 | 27 | 31 | 35 | 39 | 43 | 47 | 51 |
| settled code | 14 | 14 | 14 | 14 | 14 | 14 | 14 | 14 | 14 | 14 | 14 | 14 | 14 | 14 | 14 | 15 | 15 | 17 | 18 | 18 | 18 | 18 | 18 | 18 | 18 | 18 | 18 | 18 | 18 | 18 | 18 | 18 |

Worst: code 0 (54 races, to code 14, plant count 51); next code 31 (51 races, to code 18).  A code step takes 2^K = 4 net votes, the first one from half a step 2 (up) or 3 (down): the settling time is set by how many codes lie between the initial code and the first code whose race is in the window on the way, so the worst code is an end of the range; from the top the loop meets a code in the window sooner (the positive-drift side has counts in the window a few codes above mid range).

## The chain

Start: code 0, state 2/0/0 (acc/lock/flag).  Races: 58; every race's count inside 40..160 from race 55 (54 races to settle); settled code 14, count 48 (DIR 0), LOCK 1, FLAG 0; the last 4 races in the window at one code with LOCK 1: yes.  A race in the window puts the fraction back to half a step, so the settled state is a fixed point of the noiseless loop: its run repeats itself.

Gates (check_chain): all hold (starts at the worst code; every link starts at the previous end; every end = the model's, bit for bit; the last races in the window with LOCK 1).

Measured against the plant (the model analysis' counts): code 0 9 (9), code 1 9 (9), code 2 10 (10), code 3 10 (10), code 4 11 (11), code 5 12 (12), code 6 13 (13), code 7 14 (15), code 8 16 (16), code 9 18 (19), code 10 20 (21), code 11 24 (25), code 12 28 (30), code 13 36 (38), code 14 48 (51); the model predicted 54 races to settle from code 0.

Cost: 171811 accepted time points over the 56 runs (per run 1837..7168; the 58 races 186145); the settled race 7167.

| race | start | code | count | OVF | DIR | end | LOCK | FLAG | model end | steps |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 2/0/0 | 0 | 9 | 0 | 0 | 3/0/0 | 0 | 0 | 3/0/0 | 1837 |
| 2 | 3/0/0 | 0 | 9 | 0 | 0 | 4/0/0 | 0 | 0 | 4/0/0 | 1838 |
| 3 | 4/0/0 | 1 | 9 | 0 | 0 | 5/0/0 | 0 | 0 | 5/0/0 | 1845 |
| 4 | 5/0/0 | 1 | 9 | 0 | 0 | 6/0/0 | 0 | 0 | 6/0/0 | 1845 |
| 5 | 6/0/0 | 1 | 9 | 0 | 0 | 7/0/0 | 0 | 0 | 7/0/0 | 1845 |
| 6 | 7/0/0 | 1 | 9 | 0 | 0 | 8/0/0 | 0 | 0 | 8/0/0 | 1844 |
| 7 | 8/0/0 | 2 | 10 | 0 | 0 | 9/0/0 | 0 | 0 | 9/0/0 | 1974 |
| 8 | 9/0/0 | 2 | 10 | 0 | 0 | 10/0/0 | 0 | 0 | 10/0/0 | 1974 |
| 9 | 10/0/0 | 2 | 10 | 0 | 0 | 11/0/0 | 0 | 0 | 11/0/0 | 1974 |
| 10 | 11/0/0 | 2 | 10 | 0 | 0 | 12/0/0 | 0 | 0 | 12/0/0 | 1974 |
| 11 | 12/0/0 | 3 | 10 | 0 | 0 | 13/0/0 | 0 | 0 | 13/0/0 | 2052 |
| 12 | 13/0/0 | 3 | 10 | 0 | 0 | 14/0/0 | 0 | 0 | 14/0/0 | 2046 |
| 13 | 14/0/0 | 3 | 10 | 0 | 0 | 15/0/0 | 0 | 0 | 15/0/0 | 2048 |
| 14 | 15/0/0 | 3 | 10 | 0 | 0 | 16/0/0 | 0 | 0 | 16/0/0 | 2066 |
| 15 | 16/0/0 | 4 | 11 | 0 | 0 | 17/0/0 | 0 | 0 | 17/0/0 | 2115 |
| 16 | 17/0/0 | 4 | 11 | 0 | 0 | 18/0/0 | 0 | 0 | 18/0/0 | 2115 |
| 17 | 18/0/0 | 4 | 11 | 0 | 0 | 19/0/0 | 0 | 0 | 19/0/0 | 2115 |
| 18 | 19/0/0 | 4 | 11 | 0 | 0 | 20/0/0 | 0 | 0 | 20/0/0 | 2115 |
| 19 | 20/0/0 | 5 | 12 | 0 | 0 | 21/0/0 | 0 | 0 | 21/0/0 | 2249 |
| 20 | 21/0/0 | 5 | 12 | 0 | 0 | 22/0/0 | 0 | 0 | 22/0/0 | 2249 |
| 21 | 22/0/0 | 5 | 12 | 0 | 0 | 23/0/0 | 0 | 0 | 23/0/0 | 2249 |
| 22 | 23/0/0 | 5 | 12 | 0 | 0 | 24/0/0 | 0 | 0 | 24/0/0 | 2249 |
| 23 | 24/0/0 | 6 | 13 | 0 | 0 | 25/0/0 | 0 | 0 | 25/0/0 | 2382 |
| 24 | 25/0/0 | 6 | 13 | 0 | 0 | 26/0/0 | 0 | 0 | 26/0/0 | 2382 |
| 25 | 26/0/0 | 6 | 13 | 0 | 0 | 27/0/0 | 0 | 0 | 27/0/0 | 2382 |
| 26 | 27/0/0 | 6 | 13 | 0 | 0 | 28/0/0 | 0 | 0 | 28/0/0 | 2382 |
| 27 | 28/0/0 | 7 | 14 | 0 | 0 | 29/0/0 | 0 | 0 | 29/0/0 | 2522 |
| 28 | 29/0/0 | 7 | 14 | 0 | 0 | 30/0/0 | 0 | 0 | 30/0/0 | 2522 |
| 29 | 30/0/0 | 7 | 14 | 0 | 0 | 31/0/0 | 0 | 0 | 31/0/0 | 2522 |
| 30 | 31/0/0 | 7 | 14 | 0 | 0 | 32/0/0 | 0 | 0 | 32/0/0 | 2522 |
| 31 | 32/0/0 | 8 | 16 | 0 | 0 | 33/0/0 | 0 | 0 | 33/0/0 | 2800 |
| 32 | 33/0/0 | 8 | 16 | 0 | 0 | 34/0/0 | 0 | 0 | 34/0/0 | 2800 |
| 33 | 34/0/0 | 8 | 16 | 0 | 0 | 35/0/0 | 0 | 0 | 35/0/0 | 2800 |
| 34 | 35/0/0 | 8 | 16 | 0 | 0 | 36/0/0 | 0 | 0 | 36/0/0 | 2800 |
| 35 | 36/0/0 | 9 | 18 | 0 | 0 | 37/0/0 | 0 | 0 | 37/0/0 | 3072 |
| 36 | 37/0/0 | 9 | 18 | 0 | 0 | 38/0/0 | 0 | 0 | 38/0/0 | 3072 |
| 37 | 38/0/0 | 9 | 18 | 0 | 0 | 39/0/0 | 0 | 0 | 39/0/0 | 3072 |
| 38 | 39/0/0 | 9 | 18 | 0 | 0 | 40/0/0 | 0 | 0 | 40/0/0 | 3072 |
| 39 | 40/0/0 | 10 | 20 | 0 | 0 | 41/0/0 | 0 | 0 | 41/0/0 | 3469 |
| 40 | 41/0/0 | 10 | 20 | 0 | 0 | 42/0/0 | 0 | 0 | 42/0/0 | 3468 |
| 41 | 42/0/0 | 10 | 20 | 0 | 0 | 43/0/0 | 0 | 0 | 43/0/0 | 3468 |
| 42 | 43/0/0 | 10 | 20 | 0 | 0 | 44/0/0 | 0 | 0 | 44/0/0 | 3468 |
| 43 | 44/0/0 | 11 | 24 | 0 | 0 | 45/0/0 | 0 | 0 | 45/0/0 | 3887 |
| 44 | 45/0/0 | 11 | 24 | 0 | 0 | 46/0/0 | 0 | 0 | 46/0/0 | 3887 |
| 45 | 46/0/0 | 11 | 24 | 0 | 0 | 47/0/0 | 0 | 0 | 47/0/0 | 3887 |
| 46 | 47/0/0 | 11 | 24 | 0 | 0 | 48/0/0 | 0 | 0 | 48/0/0 | 3887 |
| 47 | 48/0/0 | 12 | 28 | 0 | 0 | 49/0/0 | 0 | 0 | 49/0/0 | 4558 |
| 48 | 49/0/0 | 12 | 28 | 0 | 0 | 50/0/0 | 0 | 0 | 50/0/0 | 4556 |
| 49 | 50/0/0 | 12 | 28 | 0 | 0 | 51/0/0 | 0 | 0 | 51/0/0 | 4557 |
| 50 | 51/0/0 | 12 | 28 | 0 | 0 | 52/0/0 | 0 | 0 | 52/0/0 | 4557 |
| 51 | 52/0/0 | 13 | 36 | 0 | 0 | 53/0/0 | 0 | 0 | 53/0/0 | 5526 |
| 52 | 53/0/0 | 13 | 36 | 0 | 0 | 54/0/0 | 0 | 0 | 54/0/0 | 5526 |
| 53 | 54/0/0 | 13 | 36 | 0 | 0 | 55/0/0 | 0 | 0 | 55/0/0 | 5526 |
| 54 | 55/0/0 | 13 | 36 | 0 | 0 | 56/0/0 | 0 | 0 | 56/0/0 | 5527 |
| 55 | 56/0/0 | 14 | 48 | 0 | 0 | 58/1/0 | 1 | 0 | 58/1/0 | 7168 |
| 56 | 58/1/0 | 14 | 48 | 0 | 0 | 58/1/0 | 1 | 0 | 58/1/0 | 7167 |
| 57 | 58/1/0 | 14 | 48 | 0 | 0 | 58/1/0 | 1 | 0 | 58/1/0 | 7167 |
| 58 | 58/1/0 | 14 | 48 | 0 | 0 | 58/1/0 | 1 | 0 | 58/1/0 | 7167 |

## Preset checks

One race from each state below: between them every flop's slave latch is preset to 1 and to 0 (acc[1] and acc[6] are stored inverted).  Preset read back at EN's rise, and end = the model's:

| preset | count | OVF | DIR | read at EN's rise | end | model end | steps | ok |
|---|---|---|---|---|---|---|---|---|
| 127/1/1 | 7 | 0 | 1 | 127/1/1 | 126/0/0 | 126/0/0 | 1804 | yes |
| 0/0/0 | 9 | 0 | 0 | 0/0/0 | 1/0/0 | 1/0/0 | 1838 | yes |

Not run: other corners (issue 18 asks for tt once); a continuous multi-race transient (the chain's links are separate runs whose digital state is handed on).
