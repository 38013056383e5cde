v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 400 0 0 {name=X_24_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 40.0 400.0 0 0 {name=l1 lab=lw01}
C {lab_pin.sym} -40.0 400.0 0 0 {name=l2 lab=armed}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 400 0 0 {name=X_25_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 340.0 400.0 0 0 {name=l4 lab=TRIM4}
C {lab_pin.sym} 260.0 400.0 0 0 {name=l5 lab=s_4}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 600 400 0 0 {name=X_26_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 680.0 400.0 0 0 {name=l7 lab=lw02}
C {lab_pin.sym} 520.0 360.0 0 0 {name=l8 lab=Q4}
C {lab_pin.sym} 520.0 400.0 0 0 {name=l9 lab=Q3}
C {lab_pin.sym} 520.0 440.0 0 0 {name=l10 lab=Q5}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 400 0 0 {name=X_27_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 940.0 400.0 0 0 {name=l12 lab=lw03}
C {lab_pin.sym} 860.0 400.0 0 0 {name=l13 lab=lw02}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 1200 400 0 0 {name=X_28_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1260.0 400.0 0 0 {name=l15 lab=lw04}
C {lab_pin.sym} 1140.0 340.0 0 0 {name=l16 lab=Q6}
C {lab_pin.sym} 1140.0 380.0 0 0 {name=l17 lab=Q7}
C {lab_pin.sym} 1140.0 420.0 0 0 {name=l18 lab=OVF}
C {lab_pin.sym} 1140.0 460.0 0 0 {name=l19 lab=lw03}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 1500 400 0 0 {name=X_29_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1580.0 400.0 0 0 {name=l21 lab=lw05}
C {lab_pin.sym} 1420.0 360.0 0 0 {name=l22 lab=Q6}
C {lab_pin.sym} 1420.0 400.0 0 0 {name=l23 lab=Q5}
C {lab_pin.sym} 1420.0 440.0 0 0 {name=l24 lab=Q7}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 600 0 0 {name=X_30_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 40.0 600.0 0 0 {name=l26 lab=lw06}
C {lab_pin.sym} -40.0 600.0 0 0 {name=l27 lab=lw05}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 300 600 0 0 {name=X_31_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360.0 600.0 0 0 {name=l29 lab=LOCK}
C {lab_pin.sym} 240.0 560.0 0 0 {name=l30 lab=OVF}
C {lab_pin.sym} 240.0 600.0 0 0 {name=l31 lab=lw04}
C {lab_pin.sym} 240.0 640.0 0 0 {name=l32 lab=lw06}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 600 0 0 {name=X_32_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 640.0 600.0 0 0 {name=l34 lab=vote}
C {lab_pin.sym} 560.0 600.0 0 0 {name=l35 lab=LOCK}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 600 0 0 {name=X_33_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 960.0 600.0 0 0 {name=l37 lab=lw07}
C {lab_pin.sym} 840.0 580.0 0 0 {name=l38 lab=OVF}
C {lab_pin.sym} 840.0 620.0 0 0 {name=l39 lab=lw05}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 1200 600 0 0 {name=X_34_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1240.0 600.0 0 0 {name=l41 lab=lw08}
C {lab_pin.sym} 1160.0 580.0 0 0 {name=l42 lab=lw04}
C {lab_pin.sym} 1160.0 620.0 0 0 {name=l43 lab=lw07}
C {lab_pin.sym} 1160.0 660.0 0 0 {name=l44 lab=DIR}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1500 600 0 0 {name=X_35_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560.0 600.0 0 0 {name=l46 lab=lw09}
C {lab_pin.sym} 1440.0 560.0 0 0 {name=l47 lab=TRIM0}
C {lab_pin.sym} 1440.0 600.0 0 0 {name=l48 lab=TRIM1}
C {lab_pin.sym} 1440.0 640.0 0 0 {name=l49 lab=lw08}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 0 800 0 0 {name=X_36_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 60.0 800.0 0 0 {name=l51 lab=lw10}
C {lab_pin.sym} -60.0 760.0 0 0 {name=l52 lab=TRIM0}
C {lab_pin.sym} -60.0 800.0 0 0 {name=l53 lab=TRIM1}
C {lab_pin.sym} -60.0 840.0 0 0 {name=l54 lab=lw08}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 300 800 0 0 {name=X_37_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360.0 800.0 0 0 {name=l56 lab=lw11}
C {lab_pin.sym} 240.0 780.0 0 0 {name=l57 lab=lw10}
C {lab_pin.sym} 240.0 820.0 0 0 {name=l58 lab=lw09}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 600 800 0 0 {name=X_38_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 660.0 800.0 0 0 {name=l60 lab=lw12}
C {lab_pin.sym} 540.0 760.0 0 0 {name=l61 lab=TRIM2}
C {lab_pin.sym} 540.0 800.0 0 0 {name=l62 lab=TRIM3}
C {lab_pin.sym} 540.0 840.0 0 0 {name=l63 lab=lw08}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 900 800 0 0 {name=X_39_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 960.0 800.0 0 0 {name=l65 lab=lw13}
C {lab_pin.sym} 840.0 760.0 0 0 {name=l66 lab=TRIM2}
C {lab_pin.sym} 840.0 800.0 0 0 {name=l67 lab=TRIM3}
C {lab_pin.sym} 840.0 840.0 0 0 {name=l68 lab=lw08}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 1200 800 0 0 {name=X_40_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1280.0 800.0 0 0 {name=l70 lab=lw14}
C {lab_pin.sym} 1120.0 760.0 0 0 {name=l71 lab=lw12}
C {lab_pin.sym} 1120.0 800.0 0 0 {name=l72 lab=lw13}
C {lab_pin.sym} 1120.0 840.0 0 0 {name=l73 lab=lw11}
C {sg13g2_stdcells/sg13g2_xnor2_1.sym} 1500 800 0 0 {name=X_41_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560.0 800.0 0 0 {name=l75 lab=lw15}
C {lab_pin.sym} 1440.0 780.0 0 0 {name=l76 lab=s_4}
C {lab_pin.sym} 1440.0 820.0 0 0 {name=l77 lab=lw08}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 1000 0 0 {name=X_42_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 60.0 1000.0 0 0 {name=l79 lab=lw16}
C {lab_pin.sym} -60.0 980.0 0 0 {name=l80 lab=lw14}
C {lab_pin.sym} -60.0 1020.0 0 0 {name=l81 lab=lw15}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 300 1000 0 0 {name=X_43_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360.0 1000.0 0 0 {name=l83 lab=lw17}
C {lab_pin.sym} 240.0 940.0 0 0 {name=l84 lab=lw01}
C {lab_pin.sym} 240.0 980.0 0 0 {name=l85 lab=FREEZE}
C {lab_pin.sym} 240.0 1020.0 0 0 {name=l86 lab=LOCK}
C {lab_pin.sym} 240.0 1060.0 0 0 {name=l87 lab=lw16}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 1000 0 0 {name=X_44_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 660.0 1000.0 0 0 {name=l89 lab=lw18}
C {lab_pin.sym} 540.0 980.0 0 0 {name=l90 lab=lw11}
C {lab_pin.sym} 540.0 1020.0 0 0 {name=l91 lab=lw17}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 900 1000 0 0 {name=X_45_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 960.0 1000.0 0 0 {name=l93 lab=lw19}
C {lab_pin.sym} 840.0 980.0 0 0 {name=l94 lab=TRIM2}
C {lab_pin.sym} 840.0 1020.0 0 0 {name=l95 lab=lw08}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 1000 0 0 {name=X_46_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1260.0 1000.0 0 0 {name=l97 lab=lw20}
C {lab_pin.sym} 1140.0 980.0 0 0 {name=l98 lab=lw18}
C {lab_pin.sym} 1140.0 1020.0 0 0 {name=l99 lab=lw19}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 1500 1000 0 0 {name=X_47_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560.0 1000.0 0 0 {name=l101 lab=lw00__3}
C {lab_pin.sym} 1440.0 980.0 0 0 {name=l102 lab=TRIM3}
C {lab_pin.sym} 1440.0 1020.0 0 0 {name=l103 lab=lw20}
C {sg13g2_stdcells/sg13g2_xnor2_1.sym} 0 1200 0 0 {name=X_48_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 60.0 1200.0 0 0 {name=l105 lab=lw00__2}
C {lab_pin.sym} -60.0 1180.0 0 0 {name=l106 lab=TRIM2}
C {lab_pin.sym} -60.0 1220.0 0 0 {name=l107 lab=lw18}
C {sg13g2_stdcells/sg13g2_xnor2_1.sym} 300 1200 0 0 {name=X_49_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360.0 1200.0 0 0 {name=l109 lab=lw21}
C {lab_pin.sym} 240.0 1180.0 0 0 {name=l110 lab=TRIM0}
C {lab_pin.sym} 240.0 1220.0 0 0 {name=l111 lab=lw08}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 1200 0 0 {name=X_50_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 660.0 1200.0 0 0 {name=l113 lab=lw22}
C {lab_pin.sym} 540.0 1180.0 0 0 {name=l114 lab=lw17}
C {lab_pin.sym} 540.0 1220.0 0 0 {name=l115 lab=lw21}
C {sg13g2_stdcells/sg13g2_xnor2_1.sym} 900 1200 0 0 {name=X_51_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 960.0 1200.0 0 0 {name=l117 lab=lw00__1}
C {lab_pin.sym} 840.0 1180.0 0 0 {name=l118 lab=TRIM1}
C {lab_pin.sym} 840.0 1220.0 0 0 {name=l119 lab=lw22}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 1200 1200 0 0 {name=X_52_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1260.0 1200.0 0 0 {name=l121 lab=lw00__0}
C {lab_pin.sym} 1140.0 1180.0 0 0 {name=l122 lab=TRIM0}
C {lab_pin.sym} 1140.0 1220.0 0 0 {name=l123 lab=lw17}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 1500 1200 0 0 {name=X_53_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560.0 1200.0 0 0 {name=l125 lab=FLAG}
C {lab_pin.sym} 1440.0 1160.0 0 0 {name=l126 lab=LOCK}
C {lab_pin.sym} 1440.0 1200.0 0 0 {name=l127 lab=lw14}
C {lab_pin.sym} 1440.0 1240.0 0 0 {name=l128 lab=lw15}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 0 1400 0 0 {name=X_54_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 60.0 1400.0 0 0 {name=l130 lab=lw23}
C {lab_pin.sym} -60.0 1380.0 0 0 {name=l131 lab=lw14}
C {lab_pin.sym} -60.0 1420.0 0 0 {name=l132 lab=lw17}
C {sg13g2_stdcells/sg13g2_xnor2_1.sym} 300 1400 0 0 {name=X_55_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360.0 1400.0 0 0 {name=l134 lab=lw00__4}
C {lab_pin.sym} 240.0 1380.0 0 0 {name=l135 lab=TRIM4}
C {lab_pin.sym} 240.0 1420.0 0 0 {name=l136 lab=lw23}
C {std_dfrbpq_1.sym} 600 1400 0 0 {name=X_56_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 700.0 1400.0 0 0 {name=l138 lab=TRIM0}
C {lab_pin.sym} 500.0 1400.0 0 0 {name=l139 lab=SMP}
C {lab_pin.sym} 500.0 1420.0 0 0 {name=l140 lab=lw00__0}
C {lab_pin.sym} 500.0 1440.0 0 0 {name=l141 lab=RESET_B}
C {std_dfrbpq_1.sym} 900 1400 0 0 {name=X_57_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1000.0 1400.0 0 0 {name=l143 lab=TRIM1}
C {lab_pin.sym} 800.0 1400.0 0 0 {name=l144 lab=SMP}
C {lab_pin.sym} 800.0 1420.0 0 0 {name=l145 lab=lw00__1}
C {lab_pin.sym} 800.0 1440.0 0 0 {name=l146 lab=RESET_B}
C {std_dfrbpq_1.sym} 1200 1400 0 0 {name=X_58_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1300.0 1400.0 0 0 {name=l148 lab=TRIM2}
C {lab_pin.sym} 1100.0 1400.0 0 0 {name=l149 lab=SMP}
C {lab_pin.sym} 1100.0 1420.0 0 0 {name=l150 lab=lw00__2}
C {lab_pin.sym} 1100.0 1440.0 0 0 {name=l151 lab=RESET_B}
C {std_dfrbpq_1.sym} 1500 1400 0 0 {name=X_59_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1600.0 1400.0 0 0 {name=l153 lab=TRIM3}
C {lab_pin.sym} 1400.0 1400.0 0 0 {name=l154 lab=SMP}
C {lab_pin.sym} 1400.0 1420.0 0 0 {name=l155 lab=lw00__3}
C {lab_pin.sym} 1400.0 1440.0 0 0 {name=l156 lab=RESET_B}
C {std_dfrbpq_1.sym} 0 1600 0 0 {name=X_60_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 100.0 1600.0 0 0 {name=l158 lab=s_4}
C {lab_pin.sym} -100.0 1600.0 0 0 {name=l159 lab=SMP}
C {lab_pin.sym} -100.0 1620.0 0 0 {name=l160 lab=lw00__4}
C {lab_pin.sym} -100.0 1640.0 0 0 {name=l161 lab=RESET_B}
C {std_dfrbpq_1.sym} 300 1600 0 0 {name=X_61_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 400.0 1600.0 0 0 {name=l163 lab=armed}
C {lab_pin.sym} 200.0 1600.0 0 0 {name=l164 lab=SMP}
C {lab_pin.sym} 200.0 1620.0 0 0 {name=l165 lab=vote}
C {lab_pin.sym} 200.0 1640.0 0 0 {name=l166 lab=RESET_B}
C {ipin.sym} -400 -400 0 0 {name=p167 lab=SMP}
C {ipin.sym} -400 -360 0 0 {name=p168 lab=RESET_B}
C {ipin.sym} -400 -320 0 0 {name=p169 lab=FREEZE}
C {ipin.sym} -400 -280 0 0 {name=p170 lab=Q0}
C {ipin.sym} -400 -240 0 0 {name=p171 lab=Q1}
C {ipin.sym} -400 -200 0 0 {name=p172 lab=Q2}
C {ipin.sym} -400 -160 0 0 {name=p173 lab=Q3}
C {ipin.sym} -400 -120 0 0 {name=p174 lab=Q4}
C {ipin.sym} -400 -80 0 0 {name=p175 lab=Q5}
C {ipin.sym} -400 -40 0 0 {name=p176 lab=Q6}
C {ipin.sym} -400 0 0 0 {name=p177 lab=Q7}
C {ipin.sym} -400 40 0 0 {name=p178 lab=OVF}
C {ipin.sym} -400 80 0 0 {name=p179 lab=DIR}
C {opin.sym} -400 120 0 0 {name=p180 lab=TRIM0}
C {opin.sym} -400 160 0 0 {name=p181 lab=TRIM1}
C {opin.sym} -400 200 0 0 {name=p182 lab=TRIM2}
C {opin.sym} -400 240 0 0 {name=p183 lab=TRIM3}
C {opin.sym} -400 280 0 0 {name=p184 lab=TRIM4}
C {opin.sym} -400 320 0 0 {name=p185 lab=LOCK}
C {opin.sym} -400 360 0 0 {name=p186 lab=FLAG}
C {iopin.sym} -400 400 0 0 {name=p187 lab=VDD}
C {iopin.sym} -400 440 0 0 {name=p188 lab=VSS}
