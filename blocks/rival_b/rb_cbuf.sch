v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -400 0 0 0 {name=p0 lab=A}
C {iopin.sym} -400 40 0 0 {name=p1 lab=CLK}
C {iopin.sym} -400 80 0 0 {name=p2 lab=VDD}
C {iopin.sym} -400 120 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=cb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=cb}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=cb}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=cb}
C {lab_pin.sym} 920 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
