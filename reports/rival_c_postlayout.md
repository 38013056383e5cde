# Rival C: post-layout re-simulation (kpex 2.5D)

## Session 3: the extracted race collapses inside the window at tt, ss and ff (PASS)

Layout: `blocks/rival_c/layout.py` with `TRACK_SPLIT = True` (every ring-net channel track
between quiet ones; n7-n9 coupling 2.05 -> 0.48 fF) and `TRIM_N0 = 5500` (a 5.5 um open
stub on n0: a layout-only drift trim, wire only).  76.50 x 17.75 um = **1357.9 um^2**,
kit DRC 0 errors, kit LVS match (76 devices, pins, sizes).  Schematic unchanged
(wp_even 405 nm), so the pre-layout figures are those of tests/test_rival_c.py.

Command: `python -m shiver.rival_c --post --noisy-runs 2` (= `make rival_c-post` with 2
noisy runs instead of 4); generated table: reports/rival_c_postlayout_run.md.  Post-layout
bench: the whole extracted core **with its counter** (count read from the flops, OVF,
watchdog stop at collapse), noiseless, max step 5 ps.

| corner | count pre / **post** (window 40-160) | lap pre / post | drift post (first laps) | core current post (counter incl., per 800 ns run) | bit rate | steps (post race) |
|---|---|---|---|---|---|---|
| mos_tt 1.20 V 27 C | 93 / **73** PASS | 1267 / 1944 ps | -6.24 ps/lap | **20.4 uA** PASS | 1.25 Mbit/s PASS (256-lap timeout 498 ns < 800 ns) | 29k |
| mos_ss 1.08 V 125 C | 41 / **50** PASS | 2037 / 3186 ps | -13.87 ps/lap | **12.3 uA** PASS | 1.25 Mbit/s per collapsed run, but **the 256-lap timeout (816 ns) no longer fits T_RUN = 800 ns: FAIL** of the project's own fit condition (see below) | 33k |
| mos_ff 1.32 V -40 C | 120 / **104** PASS | 854 / 1279 ps | -2.60 ps/lap | **33.4 uA** PASS (was 198 uA) | 1.25 Mbit/s PASS | 27k |

Entropy post-layout (slowest corner, ss 1.08 V 125 C): 2 noisy races on the extracted core
with its counter (trnoise per ring device sized from .noise, as pre-layout), counts 46 and 47;
sigma_stage 753 fs from the lap jitter (pre-layout 431 fs; the longer post-layout stage delay
and only 2 runs), model (edge-racing TRNG paper eqs. 8-9) mean 50.0, sd 2.62, **H_min (1 LSB) 1.000 >= 0.9 PASS**.
Caveat, as pre-layout: sigma is taken from the noisy laps, which carry the trnoise's 1/f part
too; with sd 2.62 counts even a sigma halved (white only) leaves H_min(1 LSB) near 1.
Same method as tests/test_rival_c.py (`sigma_from_laps`).  Running currents (race not yet
collapsed): 116.3 / 61.5 / 202.0 uA; a race that never collapsed would draw that all period.

### Why it did not collapse before (measured, details in blocks/rival_c/notes.md)
1. The extracted ring had lost its designed drift: with every ring-to-ring coupling moved to
   ground, the first floorplan's race still drifts only -0.05 ps/lap at tt (no collapse in
   170 laps).  The ring's own parasitics (lap x1.5) take ~+3 ps/lap off the schematic's
   -3.0 ps/lap; the n7-n9 track coupling added ~+2.9 ps/lap.
2. The ring-only post bench of session 2 left the dropped counter flops' wires floating;
   through them ring nodes couple to one another, and that alone locks the two edges
   (split floorplan, knob 415, tt: ring-only no collapse; the same with every coupling of a
   ring node grounded: 49; the whole core with its counter: 77).  The post-layout benches now
   simulate the real circuit, counter included.
3. The fix needs drift back, not only less coupling.  The knob (wp_even) cannot serve both
   pre- and post-layout: 415 nm gives post 77 / 111 / 115 but pre ss 29 (FAIL).  So the
   schematic stays at 405 nm and the layout carries a wire trim on n0: 8 um gave tt 51, ss
   **38 (FAIL)**; 5.5 um (committed) gives 73 / 50 / 104.

### Margins and what is still weak (session 4: T_RUN is now 875 ns, see notes.md; the 800 ns figures below are of session 3)
* Margins to the nearest window edge: tt 33, ss 10, ff 56 counts; the n0 trim
  moves the drift ~2.3x more at ss than at tt, so it is not corner-neutral.  A
  corner-neutral knob would be a deliberate skew that scales with the lap (post-layout
  knob drift/lap 0.27 / 0.22 / 0.18 % at tt/ss/ff), but it must then be retuned pre-layout too.
* A residual locking tendency remains in the whole-core bench (the separation pauses for a
  few laps when it passes the counter's toggle instants); drifts below ~3 ps/lap at tt
  stall (n0 +1.0 fF netlist trim: no collapse in 170 laps).  The 40-run MC moves the drift
  by ~13 ps/lap (reports/rival_c_mc.md, pre-layout), so most dies still need the tuning loop.
* Bit-rate row: 1 LSB per T_RUN = 800 ns.  The post-layout 256-lap timeout at ss
  (0.5 + 256 x 3.186 = 816 ns; session 2 had 3.07 ns laps and fitted) no longer fits T_RUN;
  runs do collapse (50 laps = 160 ns), but a run that timed out would be cut by the next
  reset before OVF is set.  Session 3 kept this as an xfail at ss without a record.
  **Session 4:** T_RUN = 875 ns (0.5 ns + 256 x 3.186 ns + 20 ns reset = 836 ns, 4.8 %
  margin on EN high), 1.14 Mbit/s; the test records the bit-rate row pass or fail (0 when
  the timeout does not fit), no xfail (blocks/rival_c/notes.md, session 4).
* Not re-run this session: the 40-run MC on the extracted netlist, the 128-bit record
  post-layout, the other 24 corners.

## Session 2 (superseded): the first floorplan's race does not collapse (FAIL)

Flow: `blocks/rival_c/layout.py` `extracted()` runs klayout-pex 2.5D (CC mode) on the
committed floorplan (1322.7 um^2, DRC 0, LVS match). `post_netlist()` then turns the
extracted netlist into the bench's `rc_core`. It finds the ring nets n0..n15, x0, x8, RST,
ENd, tap and tapb from the extracted devices' topology, renames every other kpex net
`\$X` to `kX`, and makes instance names unique. No element value changes. The bench is the
pre-layout race bench unchanged (`shiver.rival_c.race_deck(core=...)`), and
`shiver.rival_c.post_core()` adds one bench option, `.option rshunt=1e12`, for nets that
hold only extracted capacitors. All figures below are noiseless.

### Figures (committed floorplan; the counter's flops are dropped in the count race, their wires kept)

| corner | lap pre / post | drift over first 20 laps pre / post | count pre | count post | separation post: start -> settles at |
|---|---|---|---|---|---|
| mos_tt 1.20 V 27 C | 1267 / 1877 ps | -2.99 / +2.81 ps/lap | 93 | **no collapse** (171 laps simulated) | 922 -> 983 ps (lap/2 = 939) |
| mos_ss 1.08 V 125 C | 2037 / 3070 ps | -12.95 / +4.54 ps/lap | 41 | **no collapse** (166 laps) | 1484 -> 1582 ps (lap/2 = 1535) |
| mos_ff 1.32 V -40 C | 854 / 1237 ps | -1.36 / +2.81 ps/lap | 120 | **no collapse** (180 laps) | 614 -> 676 ps (lap/2 = 618) |

Spec row `rival_c_count_window` (40-160) post-layout: **FAIL at tt, ss and ff**. In a real
run every race reaches the 256-lap timeout (OVF), so every run yields the same bits: zero
entropy. A post-layout H_min was therefore not derived. The noisy races on the extracted
netlist (`post_report`) only run when the slowest corner collapses.

The ring-only current while running (supply charge / run length, no counter) is
65.8 uA at tt, 35.3 uA at ss and **114.8 uA at ff**. Because the race never stops, the ring
runs for the whole run period, so the `core_current` row (<= 80 uA) **fails at ff**.
The CI short form gives the figures with the counter included (see the CI section below).
Bit rate: 1 LSB per T_RUN = 800 ns, i.e. 1.25 Mbit/s, and a 256-lap timeout still fits
T_RUN (ss: 0.5 + 256 x 3.07 = 786.5 ns < 800 ns, margin 13.5 ns). The rate row passes,
but every one of those bits is a timeout.

### Cause (measured)

The layout makes the two edges attract each other to an evenly spaced state, so the
separation stops drifting:
* The post-layout separation does not drift to a wall. It settles at about lap/2 at every
  corner (table above). The pre-layout separation, by contrast, drifts at a steady
  -3.0 ps/lap and collapses at lap 93 (tt).
* The schematic plus the layout's grounded wire capacitance alone still collapses: 4.9 fF on
  n2, 6 fF on n7 and 6 fF on n9 gave count 92 at tt. The schematic plus the **2.05 fF
  coupling between n7 and n9 alone does not collapse**: the separation settles at 679 ps at
  tt. In the first floorplan the n7 loop track and the n9 dummy-tap track are neighbouring
  Metal1 channel tracks over about 30 um.
* Ring-to-ring coupling therefore turns the race into a stable two-pulse oscillation. At the
  drifts this design uses (a few ps per lap), a fraction of a femtofarad is enough.

Experiments, each drawn, kit DRC 0, LVS match, extracted and re-simulated at tt.
`TRIM_N0` and `TRACK_SPLIT` stay in the layout script as switches, default off, so the
committed layout is unchanged. The n6 and n5 dummy tracks were removed:

| change | area | drift first laps | result |
|---|---|---|---|
| open dummy track on n6 (even) twinning the n7 loop | 1364.2 um^2 | +8.2 ps/lap | no collapse |
| the same on n5 (odd) | 1364.2 um^2 | +6.9 ps/lap | no collapse |
| `TRIM_N0` = 6 um open track on n0 (the most drift-sensitive node, -5.4 ps/lap per fF in a schematic C sweep) | 1357.9 um^2 | -2.65 ps/lap | separation settles at 866 ps: no collapse |
| `TRIM_N0` = 20 um | 1393.1 um^2 | -8.5 ps/lap | settles at 778 ps: no collapse |
| `TRACK_SPLIT`: reorder the channel tracks so that no two ring-net tracks are neighbours (n7-n9 coupling 2.05 -> 0.48 fF) | 1322.7 um^2 | +1.3 ps/lap | settles at 951 ps: no collapse |

Schematic drift sensitivity to 5 fF to ground (tt, count / drift): n7 19 / -14.7, n6 50 /
-4.7, n5 51 / -4.4, n2 35 / +6.8, n9 35 / +4.7, n0 13 / -30.0 ps/lap (nominal 93 / -3.0).

### Design fix (not done: it needs a new ring floorplan)

The ring nodes must not couple to one another. The coupling that remains after
`TRACK_SPLIT` is only 0.48 fF (n7-n9 risers), plus n7-n8 at 0.23 fF, and it still holds the
edges. Two changes follow:
1. **Fold the ring** (place the stages 0, 15, 1, 14, ... so that every stage drives its
   neighbour). This removes the long n7 loop wire, and the n2 and n9 taps can then drop
   straight to their inverters in R0 without channel tracks.
2. **Shield what must still run in the channel** (a VSS track between ring nets, or
   Metal3 over them). The designed drift then has to be swept again post-layout
   (`wp_even`), and the result carried back through the pre-layout figures.

A size-only change (the knob `wp_even`) cannot fix this. The coupling pulls the separation
back even when the first-lap drift is made -8.5 ps/lap (third experiment above). Holding the
mean count is still the tuning loop's job (next release), but no tuning can help a race
that does not collapse.

### CI short form: measured (one run, 2 ngspice, 1387 s wall on the loaded machine)

| row | mos_tt 1.20 V 27 C post-layout | mos_ss 1.08 V 125 C post-layout | mos_ff 1.32 V -40 C post-layout |
|---|---|---|---|
| rival_c_count_window 40-160 | >= 171 (no collapse) **FAIL** | >= 166 (no collapse) **FAIL** | >= 180 (no collapse) **FAIL** |
| bit_rate >= 1 Mbit/s | 1.25 Mbit/s PASS (+0.25) | 1.25 Mbit/s PASS (+0.25; a 256-lap timeout fits T_RUN by 13.5 ns) | 1.25 Mbit/s PASS (+0.25) |
| core_current <= 80 uA (counter included, running all period) | 111.5 uA **FAIL** (-31.5) | 59.7 uA PASS (+20.3) | 198.3 uA **FAIL** (-118.3) |


`tests/test_rival_c_postlayout.py` runs kpex, one race per corner capped at 165 laps (a
count of 163 or more is recorded as a lower bound, outside the window), and the full
extracted core with its counter over 16 laps for the current. It records
`<corner> post-layout` figures for `rival_c_count_window`, `bit_rate` and `core_current`.
The count rows are honest FAILs, marked `xfail` with the reason. The current row fails
(xfail) only where the race does not collapse and the limit is missed.

The test file is marked `slow` (deselected in `make test`), because its cost is over the
6 min CI budget on this machine. Cheaper options are a shorter cap, since the separation
has settled by lap 60, or fewer corners.

Commands: `make rival_c-pex`; `make rival_c-post` (long form, `python -m shiver.rival_c --post`,
which writes its generated table to reports/rival_c_postlayout_run.md; not yet run to the end
on this shared machine); `pytest tests/test_rival_c_postlayout.py`.

## CI check, session 3 (measured)
`pytest -n 0 -m "slow or not slow" tests/test_rival_c.py tests/test_rival_c_postlayout.py`
ran sequentially, so there were never more than 2 ngspice processes: **23 passed, 1 xfailed**
(the ss post-layout bit-rate timeout fit), 0 spec rows FAIL.

Post-layout: count 73 / 50 / 104 and core current 20.45 / 12.29 / 33.36 uA at tt / ss / ff,
the same values as the long run. Pre-layout: count 93 / 41 / 120, and H_min at ss is 0.996.
The former count xfails are now assertions, and they pass.

`pytest -n 2 tests/test_core_layouts.py -k c tests/test_views.py`: 28 passed.

## Session 4: T_RUN 875 ns and a CI form (measured)
`pytest -q tests/test_rival_c.py tests/test_rival_c_postlayout.py` (CI form `test_post_ci`:
whole extracted core, 20 ps max step, gear): 16 passed, 0 spec rows FAIL.  Post-layout
count 71 / 50 / 105, current 18.2 / 11.2 / 31.2 uA (per 875 ns), bit rate 1.143 Mbit/s at
tt / ss / ff.  The 5 ps long form (`pytest -m slow`) was not re-run in session 4.  Details
and the max-step check: blocks/rival_c/notes.md, session 4.
