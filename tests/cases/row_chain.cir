* LVS reference of cells.inverter_chain(CHAIN) in tests/test_layout.py
.subckt chain a y vdd vss
M1 n1 a vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
M2 n1 a vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
M3 n2 n1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=2
M4 n2 n1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2
M5 y n2 vss vss sg13_lv_nmos w=1.2u l=0.2u ng=3
M6 y n2 vdd vdd sg13_lv_pmos w=2.4u l=0.2u ng=3
.ends
