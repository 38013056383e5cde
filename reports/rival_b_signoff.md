# Rival B core: layout and sign-off (issues 7 and 5)

Layout: `blocks/rival_b/layout.py` (row machinery: `shiver/layout/stdrow.py`). GDS under
`build/rival_b_layout/` only. The kit standard cells are copied from
`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds` at build time,
and their LVS subckts from the kit CDL. No copy of either is committed.

| item | result |
|---|---|
| floorplan | R0: slow ring (5 x n/p 0.15/10 um, L drawn unfolded) + clock gate (own, 10 devices); R1 (mirrored, shares VDD with R0): fast ring (own) + 4 x dfrbp_1; 6-track Metal1/Metal2 channel; R2: dfrbp_1 + 4 x xor2_1 |
| boundary | 64.00 x 15.45 um = **988.8 um^2** (spec `area` <= 1500 um^2: PASS, margin 511 um^2; recorded as `figures.record('B', 'area', 'layout', ...)`) |
| kit DRC (`run_drc.py`, full deck, `--no_density`) | **0 errors** |
| kit LVS (`run_lvs.py --run_mode=deep`, strict top ports) vs the xschem LVS netlist of `rival_b.sch` + kit CDL `sg13g2_dfrbp_1`, `sg13g2_xor2_1` | **match**: pins VDD VSS BIT CLK, no device, net or pin mismatch, stdcell transistors compared (no black box) |
| planted faults (CI) | Metal1 bridge between slow-ring gate wires s1/s2 -> LVS fails; GatPoly stub 150 nm from the next gate -> DRC `Gat.b` |
| CI | `tests/test_rival_b_layout.py`: 4 tests, 24 s on 2 workers |

Density and fill rules are off because they apply only to a finished tile. No rule is waived.

Where the area goes: the 10 L = 10 um devices set the width of R0 (5 stages x 10.95 um = 55 um). The 5 flops and 4 XORs take 4 x 13.92 um in R1 and 29.3 um in R2, so about 35 um of R2 is empty. The 6-track channel (4.1 um) is the rest of the height. A tighter floorplan (for example, the clock gate or a flop moved into R2) would save up to about 130 um^2. That has not been tried.

## Post-layout (kpex 2.5D, whole core, noiseless transient)

kpex (`kpex --pdk ihp_sg13g2 --2.5D`) extracts the whole core in about 2 min: 389 coupling and ground capacitances. The stdcells are extracted too, and the extracted netlist carries their subckts. Re-simulation helper: `resim()` in `blocks/rival_b/layout.py`. It binds the extracted ports by name, and for f_fast it probes the fast-ring tap, found as the drain net of the 0.15/0.3 um NMOS.

**Not done: no post-layout figures yet.** The first whole-core run was `tran 2p` over 1.3 us at tt, with max step = 2 ps and both rings plus 5 flops in one deck. It ran out of the 20-minute limit before and after layout, so there are no pre/post frequency or current numbers here, and no figure has been recorded. The next step: split the deck the way `shiver.rival_b` does for the schematic (slow ring + clock gate; fast ring + flops, 20 fast periods), with a 5-10 ps max step, at tt and ff (and ss).
