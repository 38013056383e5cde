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
C {iopin.sym} -400 200 0 0 {name=p5 lab=CLK}
C {iopin.sym} -400 240 0 0 {name=p6 lab=BIT}
C {iopin.sym} -400 280 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 320 0 0 {name=p8 lab=VSS}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=XF0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -90 -20 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -90 0 0 0 {name=l2 sig_type=std_logic lab=f0}
C {lab_pin.sym} -90 20 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 90 -20 0 0 {name=l4 sig_type=std_logic lab=q0}
C {lab_pin.sym} 90 0 0 0 {name=l5 sig_type=std_logic lab=q0n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 0 0 0 {name=XF1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 210 -20 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 210 0 0 0 {name=l7 sig_type=std_logic lab=f1}
C {lab_pin.sym} 210 20 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 390 -20 0 0 {name=l9 sig_type=std_logic lab=q1}
C {lab_pin.sym} 390 0 0 0 {name=l10 sig_type=std_logic lab=q1n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 0 0 0 {name=XF2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 510 -20 0 0 {name=l11 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 510 0 0 0 {name=l12 sig_type=std_logic lab=f2}
C {lab_pin.sym} 510 20 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 690 -20 0 0 {name=l14 sig_type=std_logic lab=q2}
C {lab_pin.sym} 690 0 0 0 {name=l15 sig_type=std_logic lab=q2n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 900 0 0 0 {name=XF3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 810 -20 0 0 {name=l16 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 810 0 0 0 {name=l17 sig_type=std_logic lab=f3}
C {lab_pin.sym} 810 20 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 990 -20 0 0 {name=l19 sig_type=std_logic lab=q3}
C {lab_pin.sym} 990 0 0 0 {name=l20 sig_type=std_logic lab=q3n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 0 0 0 {name=XF4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1110 -20 0 0 {name=l21 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1110 0 0 0 {name=l22 sig_type=std_logic lab=f4}
C {lab_pin.sym} 1110 20 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1290 -20 0 0 {name=l24 sig_type=std_logic lab=q4}
C {lab_pin.sym} 1290 0 0 0 {name=l25 sig_type=std_logic lab=q4n}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 1500 0 0 0 {name=XX0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1440 -20 0 0 {name=l26 sig_type=std_logic lab=q0}
C {lab_pin.sym} 1440 20 0 0 {name=l27 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1560 0 0 0 {name=l28 sig_type=std_logic lab=x01}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 0 300 0 0 {name=XX1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 280 0 0 {name=l29 sig_type=std_logic lab=q2}
C {lab_pin.sym} -60 320 0 0 {name=l30 sig_type=std_logic lab=q3}
C {lab_pin.sym} 60 300 0 0 {name=l31 sig_type=std_logic lab=x23}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 300 300 0 0 {name=XX2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 240 280 0 0 {name=l32 sig_type=std_logic lab=x01}
C {lab_pin.sym} 240 320 0 0 {name=l33 sig_type=std_logic lab=x23}
C {lab_pin.sym} 360 300 0 0 {name=l34 sig_type=std_logic lab=x03}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 600 300 0 0 {name=XX3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 540 280 0 0 {name=l35 sig_type=std_logic lab=x03}
C {lab_pin.sym} 540 320 0 0 {name=l36 sig_type=std_logic lab=q4}
C {lab_pin.sym} 660 300 0 0 {name=l37 sig_type=std_logic lab=BIT}
