v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p2 lab=EN}
C {opin.sym} -200 120 0 0 {name=p3 lab=Q}
C {opin.sym} -200 160 0 0 {name=p4 lab=CLKO}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=NF0a w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0_0 sig_type=std_logic lab=f0}
C {lab_pin.sym} -20 0 0 0 {name=l0_1 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l0_2 sig_type=std_logic lab=F0_x}
C {lab_pin.sym} 20 0 0 1 {name=l0_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=NF0b w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1_0 sig_type=std_logic lab=F0_x}
C {lab_pin.sym} 180 0 0 0 {name=l1_1 sig_type=std_logic lab=f2}
C {lab_pin.sym} 220 30 0 1 {name=l1_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l1_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=PF0a w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l2_0 sig_type=std_logic lab=f0}
C {lab_pin.sym} 380 0 0 0 {name=l2_1 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 -30 0 1 {name=l2_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l2_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=PF0b w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l3_0 sig_type=std_logic lab=f0}
C {lab_pin.sym} 580 0 0 0 {name=l3_1 sig_type=std_logic lab=f2}
C {lab_pin.sym} 620 -30 0 1 {name=l3_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l3_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=NF1 w=0.15u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l4_0 sig_type=std_logic lab=f1}
C {lab_pin.sym} 780 0 0 0 {name=l4_1 sig_type=std_logic lab=f0}
C {lab_pin.sym} 820 30 0 1 {name=l4_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l4_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=PF1 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l5_0 sig_type=std_logic lab=f1}
C {lab_pin.sym} 980 0 0 0 {name=l5_1 sig_type=std_logic lab=f0}
C {lab_pin.sym} 1020 -30 0 1 {name=l5_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 0 0 1 {name=l5_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=NF2 w=0.15u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l6_0 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1180 0 0 0 {name=l6_1 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1220 30 0 1 {name=l6_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l6_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=PF2 w=0.3u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l7_0 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1380 0 0 0 {name=l7_1 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1420 -30 0 1 {name=l7_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 0 0 1 {name=l7_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=NS0a w=0.3u l=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l8_0 sig_type=std_logic lab=s0}
C {lab_pin.sym} -20 200 0 0 {name=l8_1 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 230 0 1 {name=l8_2 sig_type=std_logic lab=S0_x}
C {lab_pin.sym} 20 200 0 1 {name=l8_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=NS0b w=0.3u l=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l9_0 sig_type=std_logic lab=S0_x}
C {lab_pin.sym} 180 200 0 0 {name=l9_1 sig_type=std_logic lab=s2}
C {lab_pin.sym} 220 230 0 1 {name=l9_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l9_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=PS0a w=0.15u l=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l10_0 sig_type=std_logic lab=s0}
C {lab_pin.sym} 380 200 0 0 {name=l10_1 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 170 0 1 {name=l10_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 200 0 1 {name=l10_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=PS0b w=0.15u l=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l11_0 sig_type=std_logic lab=s0}
C {lab_pin.sym} 580 200 0 0 {name=l11_1 sig_type=std_logic lab=s2}
C {lab_pin.sym} 620 170 0 1 {name=l11_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 200 0 1 {name=l11_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=NS1 w=0.15u l=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l12_0 sig_type=std_logic lab=s1}
C {lab_pin.sym} 780 200 0 0 {name=l12_1 sig_type=std_logic lab=s0}
C {lab_pin.sym} 820 230 0 1 {name=l12_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l12_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=PS1 w=0.15u l=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l13_0 sig_type=std_logic lab=s1}
C {lab_pin.sym} 980 200 0 0 {name=l13_1 sig_type=std_logic lab=s0}
C {lab_pin.sym} 1020 170 0 1 {name=l13_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 200 0 1 {name=l13_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=NS2 w=0.15u l=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l14_0 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1180 200 0 0 {name=l14_1 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1220 230 0 1 {name=l14_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l14_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=PS2 w=0.15u l=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 1 {name=l15_0 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1380 200 0 0 {name=l15_1 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1420 170 0 1 {name=l15_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 200 0 1 {name=l15_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=NBD w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l16_0 sig_type=std_logic lab=d}
C {lab_pin.sym} -20 400 0 0 {name=l16_1 sig_type=std_logic lab=f2}
C {lab_pin.sym} 20 430 0 1 {name=l16_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l16_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=PBD w=0.65u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l17_0 sig_type=std_logic lab=d}
C {lab_pin.sym} 180 400 0 0 {name=l17_1 sig_type=std_logic lab=f2}
C {lab_pin.sym} 220 370 0 1 {name=l17_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 400 0 1 {name=l17_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=NBC1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l18_0 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 380 400 0 0 {name=l18_1 sig_type=std_logic lab=s2}
C {lab_pin.sym} 420 430 0 1 {name=l18_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 400 0 1 {name=l18_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=PBC1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l19_0 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 580 400 0 0 {name=l19_1 sig_type=std_logic lab=s2}
C {lab_pin.sym} 620 370 0 1 {name=l19_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 400 0 1 {name=l19_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=NBC2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l20_0 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 780 400 0 0 {name=l20_1 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 820 430 0 1 {name=l20_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 400 0 1 {name=l20_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=PBC2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=l21_0 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 980 400 0 0 {name=l21_1 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 1020 370 0 1 {name=l21_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 400 0 1 {name=l21_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=NBC3 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l22_0 sig_type=std_logic lab=cb3}
C {lab_pin.sym} 1180 400 0 0 {name=l22_1 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 1220 430 0 1 {name=l22_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l22_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=PBC3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 430 0 1 {name=l23_0 sig_type=std_logic lab=cb3}
C {lab_pin.sym} 1380 400 0 0 {name=l23_1 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 1420 370 0 1 {name=l23_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 400 0 1 {name=l23_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=NBC4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l24_0 sig_type=std_logic lab=cb4}
C {lab_pin.sym} -20 600 0 0 {name=l24_1 sig_type=std_logic lab=cb3}
C {lab_pin.sym} 20 630 0 1 {name=l24_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l24_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=PBC4 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l25_0 sig_type=std_logic lab=cb4}
C {lab_pin.sym} 180 600 0 0 {name=l25_1 sig_type=std_logic lab=cb3}
C {lab_pin.sym} 220 570 0 1 {name=l25_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 600 0 1 {name=l25_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=NBCK w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l26_0 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 380 600 0 0 {name=l26_1 sig_type=std_logic lab=cb4}
C {lab_pin.sym} 420 630 0 1 {name=l26_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l26_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=PBCK w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l27_0 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 580 600 0 0 {name=l27_1 sig_type=std_logic lab=cb4}
C {lab_pin.sym} 620 570 0 1 {name=l27_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 600 0 1 {name=l27_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=NBCT w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l28_0 sig_type=std_logic lab=clk}
C {lab_pin.sym} 780 600 0 0 {name=l28_1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 630 0 1 {name=l28_2 sig_type=std_logic lab=cb4}
C {lab_pin.sym} 820 600 0 1 {name=l28_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=PBCT w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l29_0 sig_type=std_logic lab=clk}
C {lab_pin.sym} 980 600 0 0 {name=l29_1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 570 0 1 {name=l29_2 sig_type=std_logic lab=cb4}
C {lab_pin.sym} 1020 600 0 1 {name=l29_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=NTM w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l30_0 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1180 600 0 0 {name=l30_1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1220 630 0 1 {name=l30_2 sig_type=std_logic lab=d}
C {lab_pin.sym} 1220 600 0 1 {name=l30_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=PTM w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 630 0 1 {name=l31_0 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1380 600 0 0 {name=l31_1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1420 570 0 1 {name=l31_2 sig_type=std_logic lab=d}
C {lab_pin.sym} 1420 600 0 1 {name=l31_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=NM1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l32_0 sig_type=std_logic lab=m2}
C {lab_pin.sym} -20 800 0 0 {name=l32_1 sig_type=std_logic lab=m1}
C {lab_pin.sym} 20 830 0 1 {name=l32_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l32_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=PM1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 1 {name=l33_0 sig_type=std_logic lab=m2}
C {lab_pin.sym} 180 800 0 0 {name=l33_1 sig_type=std_logic lab=m1}
C {lab_pin.sym} 220 770 0 1 {name=l33_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 800 0 1 {name=l33_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=NM2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l34_0 sig_type=std_logic lab=m3}
C {lab_pin.sym} 380 800 0 0 {name=l34_1 sig_type=std_logic lab=m2}
C {lab_pin.sym} 420 830 0 1 {name=l34_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 800 0 1 {name=l34_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=PM2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 1 {name=l35_0 sig_type=std_logic lab=m3}
C {lab_pin.sym} 580 800 0 0 {name=l35_1 sig_type=std_logic lab=m2}
C {lab_pin.sym} 620 770 0 1 {name=l35_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 800 0 1 {name=l35_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=NTMK w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l36_0 sig_type=std_logic lab=m1}
C {lab_pin.sym} 780 800 0 0 {name=l36_1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 820 830 0 1 {name=l36_2 sig_type=std_logic lab=m3}
C {lab_pin.sym} 820 800 0 1 {name=l36_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=PTMK w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 830 0 1 {name=l37_0 sig_type=std_logic lab=m1}
C {lab_pin.sym} 980 800 0 0 {name=l37_1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1020 770 0 1 {name=l37_2 sig_type=std_logic lab=m3}
C {lab_pin.sym} 1020 800 0 1 {name=l37_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=NTS w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l38_0 sig_type=std_logic lab=s1q}
C {lab_pin.sym} 1180 800 0 0 {name=l38_1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1220 830 0 1 {name=l38_2 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1220 800 0 1 {name=l38_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=PTS w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 830 0 1 {name=l39_0 sig_type=std_logic lab=s1q}
C {lab_pin.sym} 1380 800 0 0 {name=l39_1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1420 770 0 1 {name=l39_2 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1420 800 0 1 {name=l39_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=NSL1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l40_0 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 1000 0 0 {name=l40_1 sig_type=std_logic lab=s1q}
C {lab_pin.sym} 20 1030 0 1 {name=l40_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l40_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=PSL1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 1 {name=l41_0 sig_type=std_logic lab=qb}
C {lab_pin.sym} 180 1000 0 0 {name=l41_1 sig_type=std_logic lab=s1q}
C {lab_pin.sym} 220 970 0 1 {name=l41_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1000 0 1 {name=l41_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=NSL2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l42_0 sig_type=std_logic lab=s3q}
C {lab_pin.sym} 380 1000 0 0 {name=l42_1 sig_type=std_logic lab=qb}
C {lab_pin.sym} 420 1030 0 1 {name=l42_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1000 0 1 {name=l42_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=PSL2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1030 0 1 {name=l43_0 sig_type=std_logic lab=s3q}
C {lab_pin.sym} 580 1000 0 0 {name=l43_1 sig_type=std_logic lab=qb}
C {lab_pin.sym} 620 970 0 1 {name=l43_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1000 0 1 {name=l43_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=NTSK w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l44_0 sig_type=std_logic lab=s1q}
C {lab_pin.sym} 780 1000 0 0 {name=l44_1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 820 1030 0 1 {name=l44_2 sig_type=std_logic lab=s3q}
C {lab_pin.sym} 820 1000 0 1 {name=l44_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=PTSK w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1030 0 1 {name=l45_0 sig_type=std_logic lab=s1q}
C {lab_pin.sym} 980 1000 0 0 {name=l45_1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1020 970 0 1 {name=l45_2 sig_type=std_logic lab=s3q}
C {lab_pin.sym} 1020 1000 0 1 {name=l45_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=NOQ w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l46_0 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1180 1000 0 0 {name=l46_1 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 1030 0 1 {name=l46_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1000 0 1 {name=l46_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=POQ w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1030 0 1 {name=l47_0 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1380 1000 0 0 {name=l47_1 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1420 970 0 1 {name=l47_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1000 0 1 {name=l47_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=NOC w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l48_0 sig_type=std_logic lab=CLKO}
C {lab_pin.sym} -20 1200 0 0 {name=l48_1 sig_type=std_logic lab=cb3}
C {lab_pin.sym} 20 1230 0 1 {name=l48_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l48_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=POC w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1230 0 1 {name=l49_0 sig_type=std_logic lab=CLKO}
C {lab_pin.sym} 180 1200 0 0 {name=l49_1 sig_type=std_logic lab=cb3}
C {lab_pin.sym} 220 1170 0 1 {name=l49_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1200 0 1 {name=l49_3 sig_type=std_logic lab=VDD}
