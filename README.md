# shiver-rings

Smallest-area true random bit source for a 1.2 V microcontroller die on IHP
SG13G2, as three rival entropy cores built to one specification
(`spec/spec.toml`):

- **A** dual-oscillator sampling (fast ring sampled by a slow jittery ring through a latch);
- **B** delay-line sampling (a fast edge down a tapped line, captured on the slow edge);
- **C** edge racing (two edges in an even-stage ring; LSBs of the cycles-to-collapse count).

## The two commands

On a fresh machine (Debian, root, `$PDK_ROOT` holding `ihp-sg13g2`, default `/opt/pdk`):

```sh
make all     # set-up, then benches -> figures -> datasheet (reports/)
make test    # set-up, then the test suite (what CI runs: .ci/run)
```

Both install what they need themselves (apt packages if missing; a venv in
`build/venv` with numpy, scipy, pytest, klayout, pinned (Packages below); the klayout-pex venv
where the sign-off flow needs it) and are quick when already installed.
The Makefile sets `PDK=ihp-sg13g2` (the machine's default `PDK` is sky130A).
Bad input ends in one line, exit 2, nothing written (`shiver.cli.entry`): a
missing kit (`$PDK_ROOT`), a wrong kit (`PDK` other than ihp-sg13g2), an unknown
corner name, a missing netlist (with the make target that writes it).

## Other targets

| target | what it does | writes |
|---|---|---|
| `make spec` | prints the specification table with the brief's figure beside every limit | — |
| `make params` | kit device figures (I_eff, Vt, γ, 1/f corner, t_d, C, ring f and I) at 27 corners | `reports/devparams.csv` |
| `make milestone1` | sizes the three rivals from the jitter model with the kit's figures | `reports/milestone1_sizing.md` |
| `make noise-report` | `.noise` of every inverter geometry that sizes a core's noise sources (A, B fast/slow, C, demo) at tt/ss/ff: white level in its ring's band (the decade below 1/(2π t_stage), `noise.band_for_stage`), spectra of a short and a long device, the static `.tran`-vs-`.noise` test of each with the seeded source and with trnoise (accepted/rejected solver steps of each); faults: the old GHz sizing on the long devices, sources ×2 | `reports/noise_static.md` |
| `make benches` | ring benches at 27 corners: f, noisy two-sample jitter vs ΔT, κ/ζ fit, current, start-up, supply step, 40-run MC | `reports/ring_benches.md`, … |
| `make bits` / `make bits-fault` | ≥10⁶-bit streams per rival and corner from the behavioural generators (C: the trimmed core with its tuning loop, `shiver/cores/c/gen.py`, from `reports/rival_c_trim_jitter.csv`); SP800-22 tests, MCV, von Neumann bias; the noise/10 planted fault | `reports/bits.md` |
| `make jitter-all` | each rival's own noisy benches at all 27 corners, pre-layout (tt/ss/ff rows copied from each rival's table, the other 24 corners run by the same benches; C: 16 races per corner at its settled code; resumable) | `reports/rival_{a,b,c}_jitter_all.csv` |
| `make bits-large` | the larger bit run, not part of `make all` (several CPU-hours): 10⁸ bits per rival, corner and stage (27 corners pre-layout, tt/ss/ff post-layout; C post not yet: spec/unmet.toml), made 10⁶ bits at a time (`shiver/bitstream.py`); SP800-22 over 100 sequences with the §4.2 proportion and uniformity checks, the SP800-90B §6.3 estimators (`shiver/sp800_90b.py`, the predictors in `shiver/sp800_90b_predict.py`) against IID twins of the model's min-entropy, the §3.1.4 restart test (`shiver/sp800_90b_restart.py`); resumable per stream (`build/bits_large/`) | `reports/bits_large.{md,csv}` |
| `make drc lvs pex signoff` | kit DRC (every rule group of `run_drc.py`, antenna included, but density: density/fill apply only to a finished tile; `signoff.DRC_ON`/`DRC_OFF`), kit LVS (deep), klayout-pex 2.5D, pre/post-layout re-simulation | `reports/signoff.md` |
| `make rival_a`, `make rival_b`, `make rival_c` | each rival's benches, jitter extraction and bits | `reports/rival_*` |
| `make rival_a-layout rival_a-drc rival_a-lvs rival_a-pex` (and `rival_b-…`, `rival_c-…`) | the core's layout from our own primitives (kit stdcells by reference for B and C), kit DRC/LVS, kpex | `build/rival_*_layout/`, `reports/rival_*_signoff.md` |
| `make views` | hand-over views of each core, generated: LEF abstract (size from the layout boundary, top-level pin shapes, directions from the symbol) and Verilog model (ports from the symbol; behavioural, or `-DSHIVER_BLACKBOX`) | `blocks/rival_*/rival_*.lef`, `.v` |
| `make cores-sweep` | whole cores A, B, C at the 27 corners, noiseless: f, current, start-up, supply step, bit rate (long; extreme corners first; resumable with `python -m shiver.flows.corebench --sweep --cores ABC --extremes-first --keep`) | `reports/core_sweep.md`, `.csv` |
| `make start-second` | A and B whole cores at tt and ss 1.08 V 125 °C, noiseless, on the sweep's start convention in a deck of their own (1 ns ramp, A's EN at 5 ns, no supply step, 10 ps, cut by count at 1.1-1.25 guessed strobe periods): first strobe rise and fall, the running ring's first strobe, started; the second measurement of the start_up rows (`make crosscheck`) | `reports/start_second.csv` |
| `make cores-step` | max-step convergence of the sweep's bench: each core at ff 1.32 V −40 °C, tt and ss, the whole run at max step h and h/2 (f_fast, f_slow, current must move < 0.5 %; long, not in `make all`) | `reports/core_step.md`, `.csv` |
| `make rival_a-mc`, `make rival_a-mc-sampler` | rival A fixed-seed 40-run mismatch MC: rings (tt); the sampled pattern per die (duty + sampler decision skew, d_eff, H_min spread) on the extracted core at tt/ss/ff | `reports/rival_a_mc.md`, `reports/rival_a_mc_sampler.csv` |
| `make rival_a-mc-sampler-rescore` | rival A's committed 40 dice re-scored without simulation: each die's noiseless sampled pattern (f_fast, duty, skew, d_eff) from the MC run, H_min = hmin_A with the corner's white jitter from `reports/rival_a_postlayout.csv` (after a new `make rival_a-post-entropy`); the csv header and the report name both origins | `reports/rival_a_mc_sampler.csv`, the sampler section of `reports/rival_a_mc.md` |
| `make rival_b-mc-post` | rival B fixed-seed 40-run mismatch MC of the sampled pattern per die on the extracted core (noiseless tap delays with the flops' load, P1, hmin_B with the noisy post-layout jitter) at ss/tt/ff: how many dice fall below 0.9 | `reports/rival_b_mc_post.md`, `reports/rival_b_mc_post.csv` |
| `make rival_b-mc-post-rescore` | no ngspice: the committed 40 dice's tap delays (from the MC run) re-scored with each corner's sigma_w from `reports/rival_b_postlayout.json` (the seeded run of `make rival_b-post`; run it after that): every die's H_min and P1 | `reports/rival_b_mc_post.md`, `reports/rival_b_mc_post.csv` |
| `make rival_b-model` | rival B's model kappa (shiver.devparams of each ring's inverter, as `rival_a --model`) against the measured kappa pre- and post-layout, per ring and corner, with the ratio | `reports/rival_b_kappa.md` |
| `make rival_a-resim`, `make rival_b-resim` | the whole core noiseless, pre- and post-layout (kpex) at tt/ss/ff: bit rate, current (too long for CI; CI reads the committed result) | `reports/rival_a_resim.csv`, the table in `reports/rival_b_signoff.md` |
| `make rival_a-post-entropy`, `make rival_b-post`, `make rival_c-post` | post-layout (kpex) re-simulation: noisy jitter → entropy (A, B), collapse count/current (C) | `reports/rival_*_postlayout.md` |
| `make record128-c`, `record128-a`, `record128-b` | 128-bit transistor-level noisy records at tt against the behavioural generator (long, not in CI; resumable: the committed `reports/record128_<core>.csv` seeds the run cache, so a partial record grows across sessions and machines) | `reports/record128.md` |
| `make rival_c-mc` | rival C fixed-seed 40-run mismatch MC of the collapse count and lap frequency (noiseless ring-only race to collapse) at tt and ss: dice in the count window, per-seed counts and drifts; CI runs the first 4 seeds at ss for 16 laps (`tests/test_rival_c_mc.py`: the counts reproduce the report, the drift spread is recorded) | `reports/rival_c_mc.md` |
| `make rival_c-trim`, `make rival_c-tune` | rival C's next release (issue 18, schematic level): the trimmed core `blocks/rival_c_trim` (5-bit drift trim, DIR output) raced noiselessly at 6 codes x 27 corners and 3 codes x 40 dice at tt/ss; the on-die loop `blocks/rival_c_tune` (RTL, yosys gate-level netlist) closed around that plant in Python and in iverilog at every corner and die and through -40..125 C ramps | `reports/rival_c_trim.csv`, `reports/rival_c_tune.md` |
| `make rival_c-trim-settled`, `make rival_c-trim-sweep`, `make rival_c-tune-synth` | races of every corner and die at the code the loop settles on (C's 40-dice count rows at tt and ss); the sweep's whole-core bench on the trimmed core at each corner's settled code (C's rows of record for supply, bit rate, current, count window and start-up over the 27 corners; resumes, and reruns a row made at another code than the one the loop now settles on); yosys views of the loop | `reports/rival_c_trim_settled.csv`, `reports/rival_c_trim_sweep.csv`, `blocks/rival_c_tune/` |
| `make rival_c-trim-fault` | the planted fault on the trimmed core (issue 18 item 5): `tests/faults/rival_c_trim_wide_stage.patch` (ring stage 7 4x wide) on a copy of the netlist; a survey of the 14 stages at tt, races of the faulted copy at 27 corners (frozen code, code 0) and at tt/ss/ff and the corner where it bites hardest (9 codes), the loop frozen (count against the window) and closed (model and gate level) | `reports/rival_c_trim_fault{_survey,}.csv`, `reports/rival_c_trim_fault.md` |
| `make rival_c-trim-jitter` | seeded noisy races of the trimmed core at each corner's settled code (tt 20, ss and ff 16 each, + one amplitude-0 floor race per corner; resumable): white and flicker jitter fitted as `make rival_c-jitter` does, for C's generator with the loop | `reports/rival_c_trim_jitter.csv` |
| `make rival_c-tune-tl` | rival C's loop closed once at transistor level (issue 18, item 3): trimmed core + the loop's yosys netlist of kit stdcells at tt, noiseless, from the worst initial code of the model; a chain of one-race transients, each preset (`.ic` on the loop's flops) to the previous race's measured end state, every link held against `tune.Loop` bit for bit (resumable, 3 ngspice) | `reports/rival_c_tune_tl.csv`, `reports/rival_c_tune_tl.md` |
| `make rival_c_block-sch`, `rival_c_block-layout`, `rival_c_block-drc`, `rival_c_block-lvs`, `rival_c_block-pex` | rival C on die as one block (issue 28): the hierarchical schematic (ring with trim headers, counter, loop) netlisted by xschem; its layout (`blocks/rival_c_block/layout.py`, floorplan of record `PLAN`), kit DRC (every group but density), kit LVS (deep, pins and sizes), kpex 2.5D of the block's flattened copy (issue 30, `signoff.flat_copy`: every net numbered once, the kit cells' own nets extracted where they are) in canonical order, read back against the schematic with the kit cells expanded, transistor by transistor (`shiver/cores/c/block_post.py`: ports, W/L with fingers summed, every net) and written with the schematic's net names in an order of its own (`tests/test_rival_c_block_pex.py` runs it in CI) | `blocks/rival_c_block/*.sch`, `.spice`; `build/rival_c_block_layout/block/` |
| `make rival_c_block-drift` | C's whole block raced noiselessly at preset trim codes (issue 29, item 2; `shiver/cores/c/block_race.py`, `block_drift.py`, `benches/rival_c_block_race.tpl`): the loop's code flops preset by `.ic` (found by their Q nets, read back on TRIM0..4), loop held, stop at collapse or 256 laps (OVF); tt codes 0, 16, 31 and tt/ss/ff at the settled code and its neighbour, on the schematic netlist and the kpex 2.5D netlist (another view: `DRIFT_ARGS="--netlist post_rc=PATH"`); 3 ngspice, resumes; drift(code) after layout against before and against the ring-only core, in ps/lap and code steps | `reports/rival_c_block_drift.csv`, `reports/rival_c_block_drift.md` |
| `make rival_c_block-pex-rc` | C's block extracted by kpex 2.5D in R + C mode (spec `extraction_rc_args`) from its flattened copy (`signoff.flat_copy`: kit-cell labels removed, every net numbered once, as `make rival_c_block-pex` now does in C mode), read back against the schematic with the kit cells expanded (`block_post.expand`), the resistor networks of rc_ring's nets kept | `build/rival_c_block_layout/block/pex_rc/rival_c_block_post_rc.spice` |
| `make rival_c-post-plant` | C's plant after layout (issue 30; `shiver/cores/c/block_ring.py`, `post_plant.py`): the ring cut of the extracted block (rc_ring's transistors and wiring, a capacitor to a dropped net to VSS) raced on the pre-layout plant's bench: its C-only cut against the whole block at the drift points, then on the R + C cut the 27 corners at codes 0, 8, 15, 16, 24, 31 and each corner's settled code +-1, the 40 dice at tt and ss at codes 0, 16, 31; NPROC ngspice, resumes; the loop (model and gate level) closed around it, settled counts against the window; `--report` remakes the reports from the csv files | `reports/rival_c_post_plant{,_cc}.csv`, `reports/rival_c_post_plant.md`, `reports/rival_c_post_tune.md` |
| `make magic-pex` | a second extractor on every core (issue 29): Magic 8.3 (`shiver/magic_pex.py`: flattened top cell, C only, netlist in kpex's style, ngspice-safe names; kit cells come out as transistors) on the GDS of each core's kpex run (run `make rival_a-pex rival_b-pex rival_c_block-pex` first), MOS W per (model, L) against kpex, read by A's, B's and C's own readers; Magic's extresist on C's block against the C-only run; `python -m shiver.magic_pex GDS TOPCELL OUTDIR` for one GDS (`tests/test_magic_pex.py` in CI, on the ring cell) | `reports/magic_pex.md` |
| `make extraction` | the two extractors net by net on every core (issue 29; `shiver/flows/extraction.py`): kpex 2.5D (CC) against Magic, the total capacitance on every schematic net outside the kit cells, nets paired with the schematic transistor by transistor (`shiver/netpair.py`, `shiver/pex_compare.py`); one figure per core re-simulated on each extraction (A's fast-ring period at ss, B's mean tap delay at tt, C's lap and drift at tt, code 16; `RC=<kpex --mode RC netlist>` adds C's race on R + C); resumable; run the three `make <core>-pex` first; the decision they support: `reports/extraction.md` | `reports/extraction_nets.md`, `reports/extraction_resim.csv` |
| `make crosscheck` | a second, independent measurement behind every datasheet row at tt and its binding corner (bit rate: strobe count vs 1/T_slow; current: whole-core sweep vs a second bench; area: boundary vs LEF SIZE; H_min: model vs the worst-phase conditional counted on the generator's stream; vN bias: corrector vs pair counts, raw P(1) by formula vs the stream; C's count: counter flops vs tapb edges; supply: the core's fast-ring/lap f at tt and both ends of the range vs a second whole-core deck; start-up: C's EN->collapse, A's first strobe in periods, A's and B's first strobe rise against a deck of their own on the sweep's start convention (`make start-second`); C's lap, which its bit rate's T_RUN fit reads: median lap vs racing time / count; C post-layout: count, lap and current against CI post races at tt and ss, `tests/test_rival_c_postlayout.py`; A post-layout current: the resim against the sweep's deck on CI's extraction at tt and ff, `tests/test_rival_a_postlayout.py`; C's H_min of the CI races vs the generator's stream of their figures), each with its planted slips (x2, /2, other edge, other sense, min for max); no ngspice; CI holds the pairs as gates `xcheck_<row>` (`tests/test_crosscheck.py`) | `reports/crosscheck.md` |
| `make datasheet` | the datasheet from the figures on record (`build/figures`, written by `make test` or the benches; `--figures DIR`): per spec row and rival, tt/ss/ff pre- and post-layout with sources, margins, PASS/FAIL, the gaps, the area ranking, the committed 40-dice mismatch runs of each rival counted against their rows, and the measured-grounds winner; also the last step of `make all` | `reports/datasheet.md` |

`python -m shiver.bits FILE [--format ascii|binary]` runs our SP800-22
frequency, block-frequency, runs and approximate-entropy tests on a bit file.

CI (`.ci/run` → `make test`) runs the short form of every bench (tt and the two
extreme corners: mos_ss/1.08 V/125 °C and mos_ff/1.32 V/−40 °C), the planted
faults, every gate just past its limit (`tests/test_gates.py`), and reads the
committed report of every run too long for CI (the 27-corner sweep, the
pre/post-layout whole cores, C's long post-layout races, the 40-dice runs, the
128-bit records) and holds it against the spec.  At the end of the pytest output
it prints every figure it measured (limit, brief figure, measured value, margin,
PASS/FAIL), then **the one list of figures not yet met**, then the 30 slowest
tests.  Nothing is skipped, deselected or xfailed.  Cost of `.ci/run` in a fresh
clone with an empty `HOME` and `NPROC=2`, venvs installed from scratch included: a clean clone of
1eb3ecc pinned to two cores (`taskset -c 0,1`) of an 8-core machine, the other cores nearly idle: 874 tests,
57.1 min wall, 109.5 user CPU-min; 873 passed and one failed (tests/test_layers.py: shiver/signoff.py
413 lines, over the 400-line limit), mended in d025a3e by moving two functions to shiver/gdsfile.py;
that mend and the later test-text commits were run file by file, not in another clean-clone run.
reports/datasheet.md is made from that run's figures, with the six post-layout count-window records
of tests/test_rival_c_post_plant.py made again after it (their corner strings now say post-layout,
so the datasheet files them as such).
The run of 6d28ba4 (846 tests) took 60.9 min, 116.3 CPU-min on the same host (kpex of C's block:
1000 s on one idle core, 1138 s in that run, against 427 s at e6f74fb's 29.7 min run on a faster host);
the longest setup is that kpex extraction
(tests/test_rival_c_block_pex.py) on one worker while the other runs the benches;
every noisy bench is seeded, so two runs print the same figures.
kpex numbers the extracted devices in the order KLayout's LVS extraction made them, which
changes on a loaded machine (rival B: 2 of 8 extractions run at once under load; same cards,
other numbers and order), and ngspice draws mismatch and orders its matrix in card order; so
`signoff.pex` rewrites kpex's netlist in a canonical form (`pex_order.canonical`: each
subcircuit's instances and MOS sorted by their card without the name and renumbered, caps by
name, one card per line, no date line; kpex's own text is kept next to it as `*.kpex.spice`),
and every post-layout report was re-run on that form.  The heaviest tests are A's post-layout min-entropy at ss, C's post-layout
race and C's counter race (about 150-220 s each on one core; C's post-layout tests also wait
~110 s for the extraction in their setup).  `.ci/run` also fails when the run leaves a committed file
changed.  Every ngspice runs one model-evaluation thread
(`shiver/spice.py` adds `set num_threads=1` to the kit's .spiceinit).

## Noise in the benches: seeded, sized from `.noise`

Devices are noiseless in `.tran`.  Every noisy bench adds one drain-current
source per device, sized from the kit's `.noise` of that device's inverter in
the band its ring's jitter comes from (`shiver/noise.py`), and **seeded**:
`shiver/noisesrc.py` draws white + Kasdin 1/f samples with numpy from
`sha256(key)` (the 1/f part filtered circularly over the record, so it is
stationary from t = 0, as trnoise's), the key naming bench, corner, device and run (never the
amplitude, so a noise/10 fault or a zero-amplitude solver-floor run is the same
waveform scaled), writes them into the run folder and injects them through an
XSPICE `filesource` (linear interpolation, the PSD of ngspice's `trnoise` of the
same sizing).  The same deck therefore gives the same figure on every run and
machine; `spice.run` refuses a deck with `trnoise`/`trrandom` (ngspice 45 seeds
their pool from its process id) except the static test's reference run.
Reports quote their stream key; a long report also the commit of the code that
wrote it (`paths.code_commit`).  Proof and cost: `reports/noise_static.md`
(both sources within 1 dB of `.noise` at tt/ss/ff; trnoise takes several times
the seeded source's accepted solver steps).

## Figures not yet met: `spec/unmet.toml`

The only way a figure may miss.  One row per rival × figure × scope (`tt pre`,
`ss post`, `sweep pre` = the worst of the 27-corner sweep, `mc ss post` = the
worst die of a 40-dice run, `fault ss pre` = a planted fault), with the measured
value, the limit, why it misses, what would fix it and its issue.  The rule
(`shiver/unmet.py`, hooks in `shiver/pytest_plugin.py`):

- a figure that misses and is not listed fails its test and CI;
- a listed figure that is met in a run fails CI until its row is removed;
- in the whole suite (`make test` passes `--whole-suite`) a listed row that no
  test measures fails as stale, and a required spec figure (tt/ss/ff × pre/post;
  min_entropy at ss) with no record fails unless listed as not measured.

No release is cut while the list holds a row; the datasheet signs off no rival
with a listed row.

## Layout of the repository

| folder | what |
|---|---|
| `shiver/` | Python package, in three layers (below) |
| `spec/` | the specification table, one source of truth |
| `benches/` | SPICE bench templates and ngspice control scripts |
| `blocks/<cell>/` | xschem schematic/symbol, `layout.py`, design notes per cell |
| `reports/` | small committed results, milestone report, datasheet |
| `tests/` | pytest; `tests/cases/` our inputs, `tests/fixtures/` inputs from elsewhere |
| `build/` | everything generated (venvs, GDS, raw waveforms, extraction) — git-ignored |

### The Python package, by layer

The import graph is layered and has no circle (`shiver/layers.py`, held by `tests/test_layers.py`; no module over 400 lines):

- **lower layers**, `shiver/*.py` and `shiver/layout/`: the kit and corners (`paths`, `spec`, `spice`), noise sizing and seeded sources (`noise`, `noise_static`, `noisesrc`), the jitter model (`jitter`), device parameters (`devparams`), mismatch runs (`mismatch`), the demo ring's benches (`ringdeck`, `ringsim`, `ringbench`), sign-off wrappers (`signoff`, `pex_order`, `resim`), layout primitives, statistics (`sp800_22`, `sp800_90b*`), the generators' common parts (`bitgen`, `bitstream`), figures and the unmet list (`figures`, `unmet`). They never import a core, the registry or a flow: what they need of a core comes in as an argument.
- **one package per core**, `shiver/cores/a/`, `b/`, `c/` (C also holds its drift trim, tuning loop and generator with the loop): design, benches, analysis, post-layout, mismatch, each core's command line (`python -m shiver.cores.<x>`). A core imports the lower layers and its own package only. Its `CORE` (`shiver/cores/base.py`: block, whole-core bench, the geometries that size its noise, its generator) is what it declares to the rest.
- **the registry** `shiver/cores/__init__.py` (`cores.get("A")`, `cores.all_cores()`, `cores.generator(row)`) and **the flows** that span cores, `shiver/flows/`: the whole-core sweep and max-step check, cross-checks, 128-bit records, views, the datasheet, the noise report, `make bits`, the 27-corner jitter tables and the larger bit run.

## Packages

Everything the brief names is served, at pinned versions: numpy 2.4.6,
scipy 1.17.1, pytest 9.2.0 (+ pytest-xdist 3.9.0), klayout 0.30.12 (pip, in
`build/venv`), klayout-pex 0.6.12 (uv, in its own Python 3.12 venv
`build/kpex-venv`). ngspice, KLayout, xschem, yosys and iverilog (`iverilog`,
`vvp`) come from the machine; `make setup` apt-gets the Debian package of any
that is missing and stops with one line naming it if that fails (as `make
kpex` does for klayout-pex). The IHP kit comes from `$PDK_ROOT`.
