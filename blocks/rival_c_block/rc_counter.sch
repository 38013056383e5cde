v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 400 0 0 {name=Xq0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 90.0 380.0 0 0 {name=l1 lab=Q0}
C {lab_pin.sym} 90.0 400.0 0 0 {name=l2 lab=Q0_N}
C {lab_pin.sym} -90.0 380.0 0 0 {name=l3 lab=tapb}
C {lab_pin.sym} -90.0 400.0 0 0 {name=l4 lab=Q0_N}
C {lab_pin.sym} -90.0 420.0 0 0 {name=l5 lab=EN}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 400 0 0 {name=Xq1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 390.0 380.0 0 0 {name=l7 lab=Q1}
C {lab_pin.sym} 390.0 400.0 0 0 {name=l8 lab=Q1_N}
C {lab_pin.sym} 210.0 380.0 0 0 {name=l9 lab=Q0_N}
C {lab_pin.sym} 210.0 400.0 0 0 {name=l10 lab=Q1_N}
C {lab_pin.sym} 210.0 420.0 0 0 {name=l11 lab=EN}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 400 0 0 {name=Xq2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 690.0 380.0 0 0 {name=l13 lab=Q2}
C {lab_pin.sym} 690.0 400.0 0 0 {name=l14 lab=Q2_N}
C {lab_pin.sym} 510.0 380.0 0 0 {name=l15 lab=Q1_N}
C {lab_pin.sym} 510.0 400.0 0 0 {name=l16 lab=Q2_N}
C {lab_pin.sym} 510.0 420.0 0 0 {name=l17 lab=EN}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 900 400 0 0 {name=Xq3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 990.0 380.0 0 0 {name=l19 lab=Q3}
C {lab_pin.sym} 990.0 400.0 0 0 {name=l20 lab=Q3_N}
C {lab_pin.sym} 810.0 380.0 0 0 {name=l21 lab=Q2_N}
C {lab_pin.sym} 810.0 400.0 0 0 {name=l22 lab=Q3_N}
C {lab_pin.sym} 810.0 420.0 0 0 {name=l23 lab=EN}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 400 0 0 {name=Xq4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1290.0 380.0 0 0 {name=l25 lab=Q4}
C {lab_pin.sym} 1290.0 400.0 0 0 {name=l26 lab=Q4_N}
C {lab_pin.sym} 1110.0 380.0 0 0 {name=l27 lab=Q3_N}
C {lab_pin.sym} 1110.0 400.0 0 0 {name=l28 lab=Q4_N}
C {lab_pin.sym} 1110.0 420.0 0 0 {name=l29 lab=EN}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1500 400 0 0 {name=Xq5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1590.0 380.0 0 0 {name=l31 lab=Q5}
C {lab_pin.sym} 1590.0 400.0 0 0 {name=l32 lab=Q5_N}
C {lab_pin.sym} 1410.0 380.0 0 0 {name=l33 lab=Q4_N}
C {lab_pin.sym} 1410.0 400.0 0 0 {name=l34 lab=Q5_N}
C {lab_pin.sym} 1410.0 420.0 0 0 {name=l35 lab=EN}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 600 0 0 {name=Xq6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 90.0 580.0 0 0 {name=l37 lab=Q6}
C {lab_pin.sym} 90.0 600.0 0 0 {name=l38 lab=Q6_N}
C {lab_pin.sym} -90.0 580.0 0 0 {name=l39 lab=Q5_N}
C {lab_pin.sym} -90.0 600.0 0 0 {name=l40 lab=Q6_N}
C {lab_pin.sym} -90.0 620.0 0 0 {name=l41 lab=EN}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 600 0 0 {name=Xq7 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 390.0 580.0 0 0 {name=l43 lab=Q7}
C {lab_pin.sym} 390.0 600.0 0 0 {name=l44 lab=Q7_N}
C {lab_pin.sym} 210.0 580.0 0 0 {name=l45 lab=Q6_N}
C {lab_pin.sym} 210.0 600.0 0 0 {name=l46 lab=Q7_N}
C {lab_pin.sym} 210.0 620.0 0 0 {name=l47 lab=EN}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 600 0 0 {name=Xovf VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 690.0 580.0 0 0 {name=l49 lab=OVF}
C {lab_pin.sym} 690.0 600.0 0 0 {name=l50 lab=OVF_N}
C {lab_pin.sym} 510.0 580.0 0 0 {name=l51 lab=Q7_N}
C {lab_pin.sym} 510.0 600.0 0 0 {name=l52 lab=EN}
C {lab_pin.sym} 510.0 620.0 0 0 {name=l53 lab=EN}
C {ipin.sym} -400 -400 0 0 {name=p54 lab=tapb}
C {ipin.sym} -400 -360 0 0 {name=p55 lab=EN}
C {opin.sym} -400 -320 0 0 {name=p56 lab=Q0}
C {opin.sym} -400 -280 0 0 {name=p57 lab=Q1}
C {opin.sym} -400 -240 0 0 {name=p58 lab=Q2}
C {opin.sym} -400 -200 0 0 {name=p59 lab=Q3}
C {opin.sym} -400 -160 0 0 {name=p60 lab=Q4}
C {opin.sym} -400 -120 0 0 {name=p61 lab=Q5}
C {opin.sym} -400 -80 0 0 {name=p62 lab=Q6}
C {opin.sym} -400 -40 0 0 {name=p63 lab=Q7}
C {opin.sym} -400 0 0 0 {name=p64 lab=OVF}
C {iopin.sym} -400 40 0 0 {name=p65 lab=VDD}
C {iopin.sym} -400 80 0 0 {name=p66 lab=VSS}
