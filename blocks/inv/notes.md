# inv — notes

Inverter on the row template (`shiver/layout/row.py`) from our own
sg13_lv_nmos/pmos primitives (`shiver/layout/mos.py`); no kit PCell.

- Schematic `inv.sch` is written by `shiver/layout/xsch.py:inverter_sch()` (a
  test keeps the committed file equal to it); symbol `inv.sym`.
- Pins: `in` (Metal1 gate pad), `out` (Metal2 drain strap), `vdd`, `vss`
  (Metal1 rails).  Default W_n/W_p = 0.3/0.6 um, L = 0.13 um.
- Layout: `python blocks/inv/layout.py` -> `build/signoff/inv/inv.gds`;
  `make drc lvs` checks it.  Figures: `reports/signoff.md`.
