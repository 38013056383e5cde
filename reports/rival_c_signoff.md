# Rival C core: layout and sign-off (issue 8)

Layout: `blocks/rival_c/layout.py`. It uses the row machinery of `shiver/layout/stdrow.py`
unchanged, and no new helper module. GDS goes under `build/rival_c_layout/` only. The
kit standard cells (`sg13g2_inv_1` x 4, `sg13g2_dfrbp_1` x 9) are copied from
`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds` at build time,
and their LVS subckts come from the kit CDL. No copy of either is committed.

| item | result |
|---|---|
| floorplan | R0: own ring in the order NOR(8), 9..15, NAND(0), 1..7, then the dummy-tap pair (L = 0.13) with Xdum, the tap pair with Xtap, then Xend and Xrst (kit inv_1). R1 (mirrored, shares VDD with R0): Xq0..Xq4. 11-track Metal1/Metal2 channel: every ring-net track (n0, n2, n7, n9, tapb) between quiet ones (`TRACK_SPLIT`), plus a 5.5 um open stub on n0 past its riser, the layout-only drift trim (`TRIM_N0`, +~1.7 fF; reports/rival_c_postlayout.md). R2: Xq5..Xq7, Xovf |
| boundary | 76.50 x 17.75 um = **1357.9 um^2** (spec `area` <= 1500 um^2: PASS, margin 142 um^2; was 76.50 x 17.29 = 1322.7 before the session-3 trim track; recorded as `figures.record('C', 'area', 'layout', ...)` by the CI test) |
| kit DRC (`run_drc.py`, every rule group but density, antenna included: `--no_density --antenna`) | **0 errors** |
| ties: kit LU.d / LU.d1 (tie Activ <= 6 um beyond a contact), `signoff.tie_runs` on the GDS (CI) | longest run 0.34 um (was 6.6 um: R0's VDD tie left of R1) |
| kit LVS (`run_lvs.py --run_mode=deep`: hierarchical: in the kit's flat mode the stdcell pin labels flatten into the top cell and rename B's and C's ports: flat mode on this layout extracts EN as `A|D|EN|RESET_B`, Q0 as `Q|Q0`, OVF as `OVF|Q` and ends in "Netlists don't match") vs the xschem LVS netlist of `rival_c.sch` + kit CDL `sg13g2_inv_1`, `sg13g2_dfrbp_1` | **match**: pins EN, Q0..Q7, OVF, VDD, VSS; no device, net or pin mismatch. The series order of the NAND and NOR stacks matches the schematic (NAND: n15 on the VSS side; NOR: RST on the VDD side). W/L as in the schematic, including the 0.405 um PMOS of stages 2 and 10. The stdcell transistors are compared too (no black box) |
| planted faults (CI, `shiver.layout.faults`; each a gate on record, `C fault_<name> fault layout`) | short: a Metal1 bridge from stage 3's gate pad to stage 4's pick-up shorts n2 and n3, and LVS fails. poly: a GatPoly stub 150 nm from stage 2's gate gives DRC `Gat.b`. missize: ring stage 5 NMOS M18 (MM18, n4 -> n5) drawn L = 0.31 um (L + 10 nm): LVS names M18 and L (0.31 vs 0.3 um), no other device, no pin. open: the pick-up Via1 of ring stage 6 left out (its gate floats off n5; the GDS differs by that Via1 alone): LVS fails on n5. The missize and open layouts: DRC 0 errors (checked by hand) |
| CI | `tests/test_core_layouts.py`: 4 tests, 29 s on 2 workers (`pytest -n 2`) |

Density and fill rules are off because they apply only to a finished tile. No rule is waived.

Commands: `make rival_c-layout`, `make rival_c-drc`, `make rival_c-lvs`, or
`python blocks/rival_c/layout.py drc lvs [--fault short|poly]`.

Three fixes were needed to get the DRC clean. Each is in the layout script, not a waiver:
* The 0.405 um PMOS fingers put their contact on a half nanometre (`cont_drw_Offgrid`).
  `snap_contacts()` moves R0's contacts onto the 5 nm grid.
* The kit inv_1 cells in R0 and the flops in R1 both draw tie contacts in the shared VDD
  rail, at 160 + k x 480 nm from their origins. When the two sets are out of phase they
  merge into contact bars (`CntB.*`). R1's origin and the tap segment's end are therefore
  held on the 480 nm pitch of R0's kit cells.
* Via1 on the inv_1 A pins needed the Metal2 endcap (`M2.c1`), so those vias get Metal2 pads.

Where the area goes: the 9 flops (9 x 13.92 um = 125 um of cell width) sit in 5 + 4
rows (R1 69.6 um). R1 starts 6.4 um right of the rail straps. That is the first offset on
the 480 nm tie pitch where R1's pin risers clear the ring's risers (RST, n7, n2, n9, tapb,
EN) through R1. R0 is 33.8 um wide, so about 36 um of R0 under R1 is empty. About 15 um of
R2 is empty too. A tighter placement has not been tried. Two options: move Xovf or an
inv_1 into that space, or let R1 start at the rail straps with the risers moved. Either
could save roughly 100 um^2.

## Session 3 (post-layout fix) sign-off, re-run
`python blocks/rival_c/layout.py drc lvs` (= `make rival_c-drc rival_c-lvs`) on the committed
layout (`TRACK_SPLIT = True`, `TRIM_N0 = 5500`): **DRC 0 errors** (full deck, no density; with antenna on since issue 17: still 0),
**LVS MATCH**, 76 devices, no device, net or pin mismatch.  The schematic is unchanged
(wp_even 405 nm); the trim is wire only.  `make views` regenerated the LEF (17.75 um high).

## Not done
* (done in session 3: `python -m shiver.rival_c --post`, reports/rival_c_postlayout.md: counts 73 / 50 / 104 at tt / ss / ff.)
* There is no SKY130 port, and no 40-run MC on the extracted netlist.
