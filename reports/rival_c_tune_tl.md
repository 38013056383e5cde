# Rival C: the tuning loop closed at transistor level (issue 18, item 3)

Command: `make rival_c-tune-tl`.  Code commit d44a1cff1c03+dirty.  Bench: benches/rival_c_tune_tl.tpl (shiver/tune_tl.py): blocks/rival_c_trim/rival_c_trim.spice + blocks/rival_c_tune/rival_c_tune.spice (the loop's yosys netlist, kit stdcells by reference) + the kit stdcell SPICE, TRIM_i -> TRIM<i>, mos_tt 1.20 V 27 C, noiseless, max step 10 ps.  Bench sources only: supply, EN (run period 875 ns, low 20 ns), RESET_B high, FREEZE 0, SMP once per race 4 ns after n0 last toggled (collapse) or at the latest 5 ns before EN falls; a run stops 2 ns after SMP rose.

Chain: one transient per race; race r starts from the state measured at the end of race r-1, preset by `.ic` on the slave-latch nodes of the loop's 6 sg13g2_dfrbpq_1 (net5 = Q, net2 = net1 = not Q), RESET_B high from the operating point on.  Every run reads its flops at EN's rise: the preset held in every run of the chain (a run whose start differs stops the chain).  Counts, OVF, DIR, LOCK and FLAG (gates on the count held) are read 0.1 ns before SMP rises; the end state after SMP.  The model column is tune.Loop.step(count, DIR) from the race's start state: end state/LOCK/FLAG.  Runs are cached by start state and deck, the deck naming the sha1 of both netlists (a run of another netlist is not reused).  Runs: 17 distinct start states for the 19 races (a race from a state already raced is that run, the chain's cache); 0 speculative run(s) from a state the model predicted but the chain did not reach (run in parallel, not used).

## The worst initial code (model)

tune.Loop on the noiseless tt nominal plant of reports/rival_c_trim.csv (trim.Plant: raced codes as raced, the fit between), from every code 0..31 with the vote flop 0: races until every race runs at a code whose plant count is in the spec window 40..160 (tune.settled).

| initial code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 | 21 | 22 | 23 | 24 | 25 | 26 | 27 | 28 | 29 | 30 | 31 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| races to settle | 15 | 14 | 13 | 12 | 11 | 10 | 9 | 8 | 7 | 6 | 5 | 4 | 3 | 2 | 0 | 0 | 2 | 0 | 0 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 |
| settled code | 14 | 14 | 14 | 14 | 14 | 14 | 14 | 14 | 14 | 14 | 14 | 14 | 14 | 14 | 14 | 15 | 15 | 17 | 18 | 18 | 18 | 18 | 18 | 18 | 18 | 18 | 18 | 18 | 18 | 18 | 18 | 18 |

Worst: code 0 (15 races, to code 14, plant count 51); next code 1 (14 races, to code 14).  The code steps on a vote when the 1 race(s) before it voted too (a run of 2 votes for the first step, then one step per race): the settling time is set by how many codes lie between the initial code and the first code whose race is in the window on the way, so the worst code is an end of the range.

## The chain

Start: code 0, state 0/0 (code/vote).  Races: 19; every race's count inside 40..160 from race 16 (15 races to settle); settled code 14, count 47 (DIR 0), LOCK 1, FLAG 0; the last 4 races in the window at one code with LOCK 1: yes.  A race in the window leaves the code and clears the vote flop, so the settled state is a fixed point of the noiseless loop: its run repeats itself.

Gates (check_chain): all hold (starts at the worst code; every link starts at the previous end; every end, LOCK and FLAG = the model's, bit for bit; the last races in the window with LOCK 1).

Measured against the plant (the model analysis' counts): code 0 9 (9), code 1 9 (9), code 2 10 (10), code 3 10 (10), code 4 11 (11), code 5 12 (12), code 6 13 (13), code 7 14 (15), code 8 16 (16), code 9 18 (19), code 10 20 (21), code 11 23 (25), code 12 28 (30), code 13 35 (38), code 14 47 (51); the model predicted 15 races to settle from code 0.

Cost: 56295 accepted time points over the 17 runs (per run 1837..7162; the 19 races 70619); the settled race 7162.

| race | start | code | count | OVF | DIR | LOCK | FLAG | end | model end/LOCK/FLAG | steps |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0/0 | 0 | 9 | 0 | 0 | 0 | 0 | 0/1 | 0/1/0/0 | 1837 |
| 2 | 0/1 | 0 | 9 | 0 | 0 | 0 | 0 | 1/1 | 1/1/0/0 | 1837 |
| 3 | 1/1 | 1 | 9 | 0 | 0 | 0 | 0 | 2/1 | 2/1/0/0 | 1845 |
| 4 | 2/1 | 2 | 10 | 0 | 0 | 0 | 0 | 3/1 | 3/1/0/0 | 1974 |
| 5 | 3/1 | 3 | 10 | 0 | 0 | 0 | 0 | 4/1 | 4/1/0/0 | 2035 |
| 6 | 4/1 | 4 | 11 | 0 | 0 | 0 | 0 | 5/1 | 5/1/0/0 | 2115 |
| 7 | 5/1 | 5 | 12 | 0 | 0 | 0 | 0 | 6/1 | 6/1/0/0 | 2249 |
| 8 | 6/1 | 6 | 13 | 0 | 0 | 0 | 0 | 7/1 | 7/1/0/0 | 2382 |
| 9 | 7/1 | 7 | 14 | 0 | 0 | 0 | 0 | 8/1 | 8/1/0/0 | 2522 |
| 10 | 8/1 | 8 | 16 | 0 | 0 | 0 | 0 | 9/1 | 9/1/0/0 | 2800 |
| 11 | 9/1 | 9 | 18 | 0 | 0 | 0 | 0 | 10/1 | 10/1/0/0 | 3071 |
| 12 | 10/1 | 10 | 20 | 0 | 0 | 0 | 0 | 11/1 | 11/1/0/0 | 3459 |
| 13 | 11/1 | 11 | 23 | 0 | 0 | 0 | 0 | 12/1 | 12/1/0/0 | 3883 |
| 14 | 12/1 | 12 | 28 | 0 | 0 | 0 | 0 | 13/1 | 13/1/0/0 | 4440 |
| 15 | 13/1 | 13 | 35 | 0 | 0 | 0 | 0 | 14/1 | 14/1/0/0 | 5522 |
| 16 | 14/1 | 14 | 47 | 0 | 0 | 1 | 0 | 14/0 | 14/0/1/0 | 7162 |
| 17 | 14/0 | 14 | 47 | 0 | 0 | 1 | 0 | 14/0 | 14/0/1/0 | 7162 |
| 18 | 14/0 | 14 | 47 | 0 | 0 | 1 | 0 | 14/0 | 14/0/1/0 | 7162 |
| 19 | 14/0 | 14 | 47 | 0 | 0 | 1 | 0 | 14/0 | 14/0/1/0 | 7162 |

## Preset checks

One race from each state below: between them every flop's slave latch is preset to 1 and to 0 (the code's MSB is stored inverted).  Preset read back at EN's rise, and end, LOCK, FLAG = the model's:

| preset | count | OVF | DIR | LOCK | FLAG | read at EN's rise | end | model end/LOCK/FLAG | steps | ok |
|---|---|---|---|---|---|---|---|---|---|---|
| 15/1 | 75 | 0 | 0 | 1 | 0 | 15/1 | 15/0 | 15/0/1/0 | 10983 | yes |
| 16/0 | 202 | 0 | 0 | 0 | 0 | 16/0 | 16/1 | 16/1/0/0 | 28203 | yes |

Not run: other corners (issue 18 asks for tt once); a continuous multi-race transient (the chain's links are separate runs whose digital state is handed on).
