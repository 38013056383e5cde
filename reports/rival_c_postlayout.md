# Rival C: post-layout re-simulation (kpex 2.5D): the race does not collapse (FAIL)

Flow: `blocks/rival_c/layout.py` `extracted()` runs klayout-pex 2.5D (CC mode) on the
committed floorplan (1322.7 um^2, DRC 0, LVS match). `post_netlist()` then turns the
extracted netlist into the bench's `rc_core`. It finds the ring nets n0..n15, x0, x8, RST,
ENd, tap and tapb from the extracted devices' topology, renames every other kpex net
`\$X` to `kX`, and makes instance names unique. No element value changes. The bench is the
pre-layout race bench unchanged (`shiver.rival_c.race_deck(core=...)`), and
`shiver.rival_c.post_core()` adds one bench option, `.option rshunt=1e12`, for nets that
hold only extracted capacitors. All figures below are noiseless.

## Figures (committed floorplan; the counter's flops are dropped in the count race, their wires kept)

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

## Cause (measured)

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

## Design fix (not done: it needs a new ring floorplan)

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

## CI short form: measured (one run, 2 ngspice, 1387 s wall on the loaded machine)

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
