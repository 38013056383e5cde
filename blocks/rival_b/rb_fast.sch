v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -400 0 0 0 {name=p0 lab=f0}
C {iopin.sym} -400 40 0 0 {name=p1 lab=f1}
C {iopin.sym} -400 80 0 0 {name=p2 lab=f2}
C {iopin.sym} -400 120 0 0 {name=p3 lab=f3}
C {iopin.sym} -400 160 0 0 {name=p4 lab=f4}
C {iopin.sym} -400 200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=f0}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=f4}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP0 l=0.3u w=0.58u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=f0}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=f4}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN1 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=f1}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=f0}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP1 l=0.3u w=0.58u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=f1}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=f0}
C {lab_pin.sym} 920 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN2 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP2 l=0.3u w=0.58u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l21 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN3 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 sig_type=std_logic lab=f3}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=f2}
C {lab_pin.sym} 20 330 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MP3 l=0.3u w=0.58u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l29 sig_type=std_logic lab=f3}
C {lab_pin.sym} 280 300 0 0 {name=l30 sig_type=std_logic lab=f2}
C {lab_pin.sym} 320 270 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 300 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN4 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l33 sig_type=std_logic lab=f4}
C {lab_pin.sym} 580 300 0 0 {name=l34 sig_type=std_logic lab=f3}
C {lab_pin.sym} 620 330 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MP4 l=0.3u w=0.58u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l37 sig_type=std_logic lab=f4}
C {lab_pin.sym} 880 300 0 0 {name=l38 sig_type=std_logic lab=f3}
C {lab_pin.sym} 920 270 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 300 0 0 {name=l40 sig_type=std_logic lab=VDD}
