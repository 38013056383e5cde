v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p2 lab=BIT}
C {iopin.sym} -400 120 0 0 {name=p3 lab=CLK}
C {rb_fast.sym} 0 0 0 0 {name=XF}
C {lab_pin.sym} -80 10 0 0 {name=l1 sig_type=std_logic lab=f0}
C {lab_pin.sym} -80 30 0 0 {name=l2 sig_type=std_logic lab=f1}
C {lab_pin.sym} -80 50 0 0 {name=l3 sig_type=std_logic lab=f2}
C {lab_pin.sym} -80 70 0 0 {name=l4 sig_type=std_logic lab=f3}
C {lab_pin.sym} -80 90 0 0 {name=l5 sig_type=std_logic lab=f4}
C {lab_pin.sym} -80 110 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 130 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {rb_slow.sym} 300 0 0 0 {name=XS}
C {lab_pin.sym} 220 10 0 0 {name=l8 sig_type=std_logic lab=s0}
C {lab_pin.sym} 220 30 0 0 {name=l9 sig_type=std_logic lab=s1}
C {lab_pin.sym} 220 50 0 0 {name=l10 sig_type=std_logic lab=s2}
C {lab_pin.sym} 220 70 0 0 {name=l11 sig_type=std_logic lab=s3}
C {lab_pin.sym} 220 90 0 0 {name=l12 sig_type=std_logic lab=s4}
C {lab_pin.sym} 220 110 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 130 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {rb_cbuf.sym} 600 0 0 0 {name=XB}
C {lab_pin.sym} 520 10 0 0 {name=l15 sig_type=std_logic lab=s0}
C {lab_pin.sym} 520 30 0 0 {name=l16 sig_type=std_logic lab=s1}
C {lab_pin.sym} 520 50 0 0 {name=l17 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 520 70 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 90 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {rb_capture.sym} 900 0 0 0 {name=XC}
C {lab_pin.sym} 820 10 0 0 {name=l20 sig_type=std_logic lab=f0}
C {lab_pin.sym} 820 30 0 0 {name=l21 sig_type=std_logic lab=f1}
C {lab_pin.sym} 820 50 0 0 {name=l22 sig_type=std_logic lab=f2}
C {lab_pin.sym} 820 70 0 0 {name=l23 sig_type=std_logic lab=f3}
C {lab_pin.sym} 820 90 0 0 {name=l24 sig_type=std_logic lab=f4}
C {lab_pin.sym} 820 110 0 0 {name=l25 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 820 130 0 0 {name=l26 sig_type=std_logic lab=BIT}
C {lab_pin.sym} 820 150 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 170 0 0 {name=l28 sig_type=std_logic lab=VSS}
