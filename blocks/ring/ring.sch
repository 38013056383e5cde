v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=n1}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=out}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -100 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -70 0 0 {name=l6 lab=n1}
C {lab_pin.sym} 130 -100 0 0 {name=l7 lab=en}
C {lab_pin.sym} 170 -130 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 170 -100 0 0 {name=l9 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l11 lab=n1}
C {lab_pin.sym} -20 100 0 0 {name=l12 lab=en}
C {lab_pin.sym} 20 130 0 0 {name=l13 lab=x1}
C {lab_pin.sym} 20 100 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l16 lab=x1}
C {lab_pin.sym} -20 250 0 0 {name=l17 lab=out}
C {lab_pin.sym} 20 280 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -70 0 0 {name=l21 lab=n2}
C {lab_pin.sym} 280 -100 0 0 {name=l22 lab=n1}
C {lab_pin.sym} 320 -130 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 320 -100 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l26 lab=n2}
C {lab_pin.sym} 280 100 0 0 {name=l27 lab=n1}
C {lab_pin.sym} 320 130 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l29 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -100 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -70 0 0 {name=l31 lab=n3}
C {lab_pin.sym} 430 -100 0 0 {name=l32 lab=n2}
C {lab_pin.sym} 470 -130 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 470 -100 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 100 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 70 0 0 {name=l36 lab=n3}
C {lab_pin.sym} 430 100 0 0 {name=l37 lab=n2}
C {lab_pin.sym} 470 130 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 470 100 0 0 {name=l39 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 0 {name=l41 lab=n4}
C {lab_pin.sym} 580 -100 0 0 {name=l42 lab=n3}
C {lab_pin.sym} 620 -130 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 620 -100 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l46 lab=n4}
C {lab_pin.sym} 580 100 0 0 {name=l47 lab=n3}
C {lab_pin.sym} 620 130 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l49 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -100 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -70 0 0 {name=l51 lab=out}
C {lab_pin.sym} 730 -100 0 0 {name=l52 lab=n4}
C {lab_pin.sym} 770 -130 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 770 -100 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 100 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 70 0 0 {name=l56 lab=out}
C {lab_pin.sym} 730 100 0 0 {name=l57 lab=n4}
C {lab_pin.sym} 770 130 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 770 100 0 0 {name=l59 lab=vss}
C {ipin.sym} -300 -200 0 0 {name=p60 lab=en}
C {opin.sym} -300 -140 0 0 {name=p61 lab=out}
C {iopin.sym} -300 -80 0 0 {name=p62 lab=vdd}
C {iopin.sym} -300 -20 0 0 {name=p63 lab=vss}
