v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=out}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l6 lab=out}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 130 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l9 lab=vss}
C {ipin.sym} -300 -200 0 0 {name=p10 lab=in}
C {opin.sym} -300 -140 0 0 {name=p11 lab=out}
C {iopin.sym} -300 -80 0 0 {name=p12 lab=vdd}
C {iopin.sym} -300 -20 0 0 {name=p13 lab=vss}
