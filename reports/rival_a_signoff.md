# Rival A core: layout and sign-off (issue 6)

Layout: `blocks/rival_a/layout.py`, using only our own primitives (`shiver.layout.mos`, with
`StdRow` rails/implants and `Channel` from `shiver.layout.stdrow`). GDS goes under
`build/rival_a_layout/` only. Commands: `make rival_a-layout | rival_a-drc | rival_a-lvs |
rival_a-pex`. CI: `tests/test_core_layouts.py and tests/test_rival_a_postlayout.py` (the latter runs kpex once per pytest run, shared with tests/test_rival_a_mc.py, then the ff post-layout bench, and records the ff current and bit rate as `<corner> post-layout`; tt and ss come from the committed `make rival_a-resim`).

| item | result |
|---|---|
| devices | 50 own devices (fast ring 8, slow ring 8 at L = 12 um, clock chain 12, data buffer 2, TG master-slave flop 16, output buffers 4), one finger each; clock drivers BCK/BCT 0.45/0.90 and BC4 0.30/0.60 um, data-buffer pmos 0.65 um (issue 6, second pass) |
| floorplan | two rows on the 3.78 um stdcell pitch (R0 mirrored, R1 normal), VSS rails facing one 10-track Metal1/Metal2 channel; Metal2 straps at the left edge join the rails; EN/Q/CLKO pins on their tracks at the right edge |
| boundary | 97.93 x 13.68 um = **1339.7 um^2** (unchanged by the second pass) (spec `area` <= 1500 um^2: PASS, margin 160 um^2; recorded with `figures.record('A', 'area', 'layout', ...)` by the CI test) |
| kit DRC (`run_drc.py`, every rule group but density, antenna included: `--no_density --antenna`) | **0 errors** |
| ties: kit LU.d / LU.d1 (tie Activ <= 6 um beyond a contact), `signoff.tie_runs` on the GDS (CI) | longest run 0.43 um |
| kit LVS (`run_lvs.py --run_mode=deep`: hierarchical: in the kit's flat mode the stdcell pin labels flatten into the top cell and rename B's and C's ports; A has no stdcell, one mode for the three cores) vs the xschem LVS netlist (M-prefixed) of `rival_a.sch` | **match**: pins VDD VSS EN Q CLKO; no device, net or pin mismatch; the 50 extracted (W, L) equal the schematic's one for one |
| planted faults (CI, `shiver.layout.faults`; each a gate on record, `A fault_<name> fault layout`) | short: Metal1 bridge between the fast-ring tracks f0/f1 -> LVS fails (7 net, 5 device mismatches); poly: GatPoly stub 150 nm from the next gate pad -> DRC `Gat.b`; missize: slow-ring NMOS NS1 (MNS1) drawn L = 12.01 um (L + 10 nm) -> LVS names NS1 and L (12.01 vs 12 um), no other device, no pin; open: the channel Via1 of NS2's gate on s1 left out (the GDS differs from the sound one by that Via1 alone) -> LVS fails on s1. The missize and open layouts: DRC 0 errors (checked by hand, `layout.py drc --fault missize|open`) |

No rule is waived. Density and fill rules are off because they apply only to a finished tile.

## Post-layout (kpex 2.5D, whole core, noiseless)

The core is extracted with kpex (`--2.5D`). The extracted subckt is wrapped by
`post_netlist()` so that f2 and s2 are reachable by name: they are the gates of the stage-0
NMOS with source VSS, (0.3, 0.2) um in the fast ring and (0.3, 12) um in the slow one. The
bench is `benches/rival_a_core.tpl` (the same deck as `make rival_a-core`) with a window
1.6x longer (`resim()`), evaluated by `analyse()`. Pre and post use the same deck. No
trnoise: these are frequency and current, never entropy.

| corner | f_fast pre -> post | f_slow = bit rate pre -> post | I avg pre -> post | row check post |
|---|---|---|---|---|
| tt 1.20 V 27 C | 2.90 -> 1.07 GHz | 2.48 -> 1.885 MHz | 43.8 -> 43.3 uA | current PASS, bit rate PASS |
| ss 1.08 V 125 C | 1.81 -> 0.64 GHz | 1.41 -> **1.053 MHz** | 24.0 -> 23.1 uA | current PASS, bit rate PASS (margin 53 kHz) |
| ff 1.32 V -40 C | 4.33 -> 1.69 GHz | 3.90 -> 3.03 MHz | 76.2 -> **76.8 uA** | current PASS (margin 3.2 uA), bit rate PASS |

Post-layout rows are from `make rival_a-post-entropy` (second pass: upsized clock
drivers, d_wp 0.65). The first pass gave 1.046 MHz and 76.4 uA. Pre-layout figures are
from `make rival_a-core` before the second pass. Re-run with the second-pass sizes
(reports/rival_a_core.md): f_fast 2.93 / 1.83 / 4.37 GHz, current 43.8 / 24.0 / 76.1 uA,
bit rate unchanged.

On the ff current: the parasitics do not break the 80 uA row with this floorplan. The
margin is 3.6 uA, about as thin as before layout (3.8 uA). The first floorplan did break
it, at 84.7 uA, with the master TG far from the data buffer: the node d, which toggles at
f_fast and is driven by a 0.7 um PMOS, carried 9.5 fF, including 3.5 fF of coupling to the
EN track. Diagnostics on that first floorplan at ff: with the extracted capacitors
removed, the current was 79.7 uA and f_fast 4.14 GHz. Removing the junction areas as/ad
changed nothing (84.6 uA). So the wiring capacitance is the cause, not the diffusion.
Placing the TG beside the buffer fixed it.

What changes and is not re-derived:
- The fast ring runs 2.6-2.8x slower after extraction. Its nodes carry 2-5 fF of
  wiring against about 1.5 fF of device load. T_fast grows, so sigma_w/T_fast shrinks.
  The entropy model (d_eff, H_min per corner) must be re-run on extracted rings before the
  entropy row can be claimed post-layout. Done since: reports/rival_a_postlayout.md
  (`make rival_a-post-entropy`, in-band noise sizing, slow-ring max step T/1800):
  **H_min 0.286 / 0.394 / 0.112 (tt/ss/ff), FAIL** (spec/unmet.toml, issue 19):
  sigma_w/T_fast is 0.19 / 0.22 / 0.15 after layout, so the jitter limits it; d_eff is
  0.503 / 0.511 / 0.470 (sampler skew 41 / 66 / 10 ps).
- The slow ring is 26-30% slower: its nodes carry 14-22 fF. At ss 1.08 V 125 C the bit
  rate keeps only a 4.6% margin. The other 24 corners of the full sweep have not been
  re-simulated post-layout, so a slower one may fail the 1 Mbit/s row. **Not checked.**
