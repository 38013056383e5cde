v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 400 0 0 {name=X_062_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 40.0 400.0 0 0 {name=l1 lab=TRIM4}
C {lab_pin.sym} -40.0 400.0 0 0 {name=l2 lab=lw003}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 400 0 0 {name=X_063_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 340.0 400.0 0 0 {name=l4 lab=lw011}
C {lab_pin.sym} 260.0 400.0 0 0 {name=l5 lab=lw002}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 400 0 0 {name=X_064_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 640.0 400.0 0 0 {name=l7 lab=lw012}
C {lab_pin.sym} 560.0 400.0 0 0 {name=l8 lab=OVF}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 900 400 0 0 {name=X_065_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 980.0 400.0 0 0 {name=l10 lab=lw013}
C {lab_pin.sym} 820.0 360.0 0 0 {name=l11 lab=Q4}
C {lab_pin.sym} 820.0 400.0 0 0 {name=l12 lab=Q3}
C {lab_pin.sym} 820.0 440.0 0 0 {name=l13 lab=Q5}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 1200 400 0 0 {name=X_066_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1260.0 400.0 0 0 {name=l15 lab=lw014}
C {lab_pin.sym} 1140.0 360.0 0 0 {name=l16 lab=Q7}
C {lab_pin.sym} 1140.0 400.0 0 0 {name=l17 lab=Q6}
C {lab_pin.sym} 1140.0 440.0 0 0 {name=l18 lab=OVF}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 1500 400 0 0 {name=X_067_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1580.0 400.0 0 0 {name=l20 lab=lw015}
C {lab_pin.sym} 1420.0 360.0 0 0 {name=l21 lab=Q5}
C {lab_pin.sym} 1420.0 400.0 0 0 {name=l22 lab=Q6}
C {lab_pin.sym} 1420.0 440.0 0 0 {name=l23 lab=Q7}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 600 0 0 {name=X_068_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 60.0 600.0 0 0 {name=l25 lab=lw016}
C {lab_pin.sym} -60.0 580.0 0 0 {name=l26 lab=lw012}
C {lab_pin.sym} -60.0 620.0 0 0 {name=l27 lab=lw015}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 300 600 0 0 {name=X_069_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 380.0 600.0 0 0 {name=l29 lab=lw001}
C {lab_pin.sym} 220.0 560.0 0 0 {name=l30 lab=lw013}
C {lab_pin.sym} 220.0 600.0 0 0 {name=l31 lab=lw014}
C {lab_pin.sym} 220.0 640.0 0 0 {name=l32 lab=lw016}
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 600 600 0 0 {name=X_070_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 660.0 600.0 0 0 {name=l34 lab=lw017}
C {lab_pin.sym} 540.0 560.0 0 0 {name=l35 lab=DIR}
C {lab_pin.sym} 540.0 600.0 0 0 {name=l36 lab=lw013}
C {lab_pin.sym} 540.0 640.0 0 0 {name=l37 lab=lw014}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 900 600 0 0 {name=X_071_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 960.0 600.0 0 0 {name=l39 lab=lw018}
C {lab_pin.sym} 840.0 580.0 0 0 {name=l40 lab=OVF}
C {lab_pin.sym} 840.0 620.0 0 0 {name=l41 lab=DIR}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 1200 600 0 0 {name=X_072_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1260.0 600.0 0 0 {name=l43 lab=lw019}
C {lab_pin.sym} 1140.0 580.0 0 0 {name=l44 lab=lw015}
C {lab_pin.sym} 1140.0 620.0 0 0 {name=l45 lab=lw018}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 1500 600 0 0 {name=X_073_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560.0 600.0 0 0 {name=l47 lab=lw020}
C {lab_pin.sym} 1440.0 580.0 0 0 {name=l48 lab=lw002}
C {lab_pin.sym} 1440.0 620.0 0 0 {name=l49 lab=acc_0}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 800 0 0 {name=X_074_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 60.0 800.0 0 0 {name=l51 lab=lw021}
C {lab_pin.sym} -60.0 780.0 0 0 {name=l52 lab=TRIM0}
C {lab_pin.sym} -60.0 820.0 0 0 {name=l53 lab=lw020}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 300 800 0 0 {name=X_075_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360.0 800.0 0 0 {name=l55 lab=lw022}
C {lab_pin.sym} 240.0 780.0 0 0 {name=l56 lab=TRIM1}
C {lab_pin.sym} 240.0 820.0 0 0 {name=l57 lab=lw021}
C {sg13g2_stdcells/sg13g2_and4_1.sym} 600 800 0 0 {name=X_076_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 660.0 800.0 0 0 {name=l59 lab=lw023}
C {lab_pin.sym} 540.0 740.0 0 0 {name=l60 lab=TRIM0}
C {lab_pin.sym} 540.0 780.0 0 0 {name=l61 lab=TRIM1}
C {lab_pin.sym} 540.0 820.0 0 0 {name=l62 lab=TRIM2}
C {lab_pin.sym} 540.0 860.0 0 0 {name=l63 lab=lw020}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 900 800 0 0 {name=X_077_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 960.0 800.0 0 0 {name=l65 lab=lw024}
C {lab_pin.sym} 840.0 760.0 0 0 {name=l66 lab=TRIM4}
C {lab_pin.sym} 840.0 800.0 0 0 {name=l67 lab=TRIM3}
C {lab_pin.sym} 840.0 840.0 0 0 {name=l68 lab=lw023}
C {sg13g2_stdcells/sg13g2_a21o_1.sym} 1200 800 0 0 {name=X_078_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1280.0 800.0 0 0 {name=l70 lab=lw025}
C {lab_pin.sym} 1120.0 760.0 0 0 {name=l71 lab=lw017}
C {lab_pin.sym} 1120.0 800.0 0 0 {name=l72 lab=lw019}
C {lab_pin.sym} 1120.0 840.0 0 0 {name=l73 lab=lw024}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1500 800 0 0 {name=X_079_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560.0 800.0 0 0 {name=l75 lab=lw026}
C {lab_pin.sym} 1440.0 760.0 0 0 {name=l76 lab=DIR}
C {lab_pin.sym} 1440.0 800.0 0 0 {name=l77 lab=lw013}
C {lab_pin.sym} 1440.0 840.0 0 0 {name=l78 lab=lw014}
C {sg13g2_stdcells/sg13g2_a21o_1.sym} 0 1000 0 0 {name=X_080_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 80.0 1000.0 0 0 {name=l80 lab=lw027}
C {lab_pin.sym} -80.0 960.0 0 0 {name=l81 lab=lw012}
C {lab_pin.sym} -80.0 1000.0 0 0 {name=l82 lab=lw015}
C {lab_pin.sym} -80.0 1040.0 0 0 {name=l83 lab=lw018}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 300 1000 0 0 {name=X_081_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360.0 1000.0 0 0 {name=l85 lab=lw028}
C {lab_pin.sym} 240.0 980.0 0 0 {name=l86 lab=lw026}
C {lab_pin.sym} 240.0 1020.0 0 0 {name=l87 lab=lw027}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 600 1000 0 0 {name=X_082_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 660.0 1000.0 0 0 {name=l89 lab=lw029}
C {lab_pin.sym} 540.0 980.0 0 0 {name=l90 lab=acc_0}
C {lab_pin.sym} 540.0 1020.0 0 0 {name=l91 lab=lw002}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 900 1000 0 0 {name=X_083_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 960.0 1000.0 0 0 {name=l93 lab=lw030}
C {lab_pin.sym} 840.0 960.0 0 0 {name=l94 lab=TRIM0}
C {lab_pin.sym} 840.0 1000.0 0 0 {name=l95 lab=TRIM1}
C {lab_pin.sym} 840.0 1040.0 0 0 {name=l96 lab=lw029}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 1200 1000 0 0 {name=X_084_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1260.0 1000.0 0 0 {name=l98 lab=lw031}
C {lab_pin.sym} 1140.0 940.0 0 0 {name=l99 lab=TRIM0}
C {lab_pin.sym} 1140.0 980.0 0 0 {name=l100 lab=TRIM1}
C {lab_pin.sym} 1140.0 1020.0 0 0 {name=l101 lab=TRIM2}
C {lab_pin.sym} 1140.0 1060.0 0 0 {name=l102 lab=lw029}
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 1500 1000 0 0 {name=X_085_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560.0 1000.0 0 0 {name=l104 lab=lw032}
C {lab_pin.sym} 1440.0 960.0 0 0 {name=l105 lab=TRIM3}
C {lab_pin.sym} 1440.0 1000.0 0 0 {name=l106 lab=lw031}
C {lab_pin.sym} 1440.0 1040.0 0 0 {name=l107 lab=lw003}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 0 1200 0 0 {name=X_086_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 80.0 1200.0 0 0 {name=l109 lab=lw000}
C {lab_pin.sym} -80.0 1160.0 0 0 {name=l110 lab=lw028}
C {lab_pin.sym} -80.0 1200.0 0 0 {name=l111 lab=lw032}
C {lab_pin.sym} -80.0 1240.0 0 0 {name=l112 lab=lw025}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 300 1200 0 0 {name=X_087_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 380.0 1200.0 0 0 {name=l114 lab=lw033}
C {lab_pin.sym} 220.0 1160.0 0 0 {name=l115 lab=lw026}
C {lab_pin.sym} 220.0 1200.0 0 0 {name=l116 lab=lw027}
C {lab_pin.sym} 220.0 1240.0 0 0 {name=l117 lab=FREEZE}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 1200 0 0 {name=X_088_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 660.0 1200.0 0 0 {name=l119 lab=lw034}
C {lab_pin.sym} 540.0 1180.0 0 0 {name=l120 lab=lw032}
C {lab_pin.sym} 540.0 1220.0 0 0 {name=l121 lab=lw033}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 900 1200 0 0 {name=X_089_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 980.0 1200.0 0 0 {name=l123 lab=lw035}
C {lab_pin.sym} 820.0 1160.0 0 0 {name=l124 lab=lw017}
C {lab_pin.sym} 820.0 1200.0 0 0 {name=l125 lab=lw019}
C {lab_pin.sym} 820.0 1240.0 0 0 {name=l126 lab=FREEZE}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1200 1200 0 0 {name=X_090_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1260.0 1200.0 0 0 {name=l128 lab=lw036}
C {lab_pin.sym} 1140.0 1180.0 0 0 {name=l129 lab=lw024}
C {lab_pin.sym} 1140.0 1220.0 0 0 {name=l130 lab=lw035}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 1500 1200 0 0 {name=X_091_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1580.0 1200.0 0 0 {name=l132 lab=lw037}
C {lab_pin.sym} 1420.0 1140.0 0 0 {name=l133 lab=lw032}
C {lab_pin.sym} 1420.0 1180.0 0 0 {name=l134 lab=lw033}
C {lab_pin.sym} 1420.0 1220.0 0 0 {name=l135 lab=lw035}
C {lab_pin.sym} 1420.0 1260.0 0 0 {name=l136 lab=lw024}
C {sg13g2_stdcells/sg13g2_xnor2_1.sym} 0 1400 0 0 {name=X_092_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 60.0 1400.0 0 0 {name=l138 lab=lw038}
C {lab_pin.sym} -60.0 1380.0 0 0 {name=l139 lab=TRIM2}
C {lab_pin.sym} -60.0 1420.0 0 0 {name=l140 lab=lw030}
C {sg13g2_stdcells/sg13g2_xnor2_1.sym} 300 1400 0 0 {name=X_093_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360.0 1400.0 0 0 {name=l142 lab=lw039}
C {lab_pin.sym} 240.0 1380.0 0 0 {name=l143 lab=TRIM2}
C {lab_pin.sym} 240.0 1420.0 0 0 {name=l144 lab=lw022}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 600 1400 0 0 {name=X_094_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 680.0 1400.0 0 0 {name=l146 lab=lw040}
C {lab_pin.sym} 520.0 1340.0 0 0 {name=l147 lab=TRIM2}
C {lab_pin.sym} 520.0 1380.0 0 0 {name=l148 lab=lw037}
C {lab_pin.sym} 520.0 1420.0 0 0 {name=l149 lab=lw039}
C {lab_pin.sym} 520.0 1460.0 0 0 {name=l150 lab=lw035}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 900 1400 0 0 {name=X_095_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 980.0 1400.0 0 0 {name=l152 lab=lw004}
C {lab_pin.sym} 820.0 1360.0 0 0 {name=l153 lab=lw034}
C {lab_pin.sym} 820.0 1400.0 0 0 {name=l154 lab=lw038}
C {lab_pin.sym} 820.0 1440.0 0 0 {name=l155 lab=lw040}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 1200 1400 0 0 {name=X_096_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1260.0 1400.0 0 0 {name=l157 lab=lw041}
C {lab_pin.sym} 1140.0 1380.0 0 0 {name=l158 lab=FREEZE}
C {lab_pin.sym} 1140.0 1420.0 0 0 {name=l159 lab=lw001}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1500 1400 0 0 {name=X_097_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560.0 1400.0 0 0 {name=l161 lab=lw042}
C {lab_pin.sym} 1440.0 1380.0 0 0 {name=l162 lab=lw037}
C {lab_pin.sym} 1440.0 1420.0 0 0 {name=l163 lab=lw041}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 0 1600 0 0 {name=X_098_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 60.0 1600.0 0 0 {name=l165 lab=lw043}
C {lab_pin.sym} -60.0 1580.0 0 0 {name=l166 lab=lw020}
C {lab_pin.sym} -60.0 1620.0 0 0 {name=l167 lab=lw029}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 300 1600 0 0 {name=X_099_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 340.0 1600.0 0 0 {name=l169 lab=lw044}
C {lab_pin.sym} 260.0 1580.0 0 0 {name=l170 lab=lw034}
C {lab_pin.sym} 260.0 1620.0 0 0 {name=l171 lab=lw036}
C {lab_pin.sym} 260.0 1660.0 0 0 {name=l172 lab=lw043}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 600 1600 0 0 {name=X_100_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 680.0 1600.0 0 0 {name=l174 lab=lw005}
C {lab_pin.sym} 520.0 1560.0 0 0 {name=l175 lab=lw011}
C {lab_pin.sym} 520.0 1600.0 0 0 {name=l176 lab=lw042}
C {lab_pin.sym} 520.0 1640.0 0 0 {name=l177 lab=lw044}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 900 1600 0 0 {name=X_101_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 960.0 1600.0 0 0 {name=l179 lab=lw045}
C {lab_pin.sym} 840.0 1580.0 0 0 {name=l180 lab=TRIM1}
C {lab_pin.sym} 840.0 1620.0 0 0 {name=l181 lab=lw037}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 1200 1600 0 0 {name=X_102_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1280.0 1600.0 0 0 {name=l183 lab=lw046}
C {lab_pin.sym} 1120.0 1560.0 0 0 {name=l184 lab=TRIM0}
C {lab_pin.sym} 1120.0 1600.0 0 0 {name=l185 lab=lw029}
C {lab_pin.sym} 1120.0 1640.0 0 0 {name=l186 lab=TRIM1}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 1500 1600 0 0 {name=X_103_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560.0 1600.0 0 0 {name=l188 lab=lw047}
C {lab_pin.sym} 1440.0 1580.0 0 0 {name=l189 lab=lw030}
C {lab_pin.sym} 1440.0 1620.0 0 0 {name=l190 lab=lw046}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 0 1800 0 0 {name=X_104_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 60.0 1800.0 0 0 {name=l192 lab=lw048}
C {lab_pin.sym} -60.0 1760.0 0 0 {name=l193 lab=lw032}
C {lab_pin.sym} -60.0 1800.0 0 0 {name=l194 lab=lw033}
C {lab_pin.sym} -60.0 1840.0 0 0 {name=l195 lab=lw047}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 300 1800 0 0 {name=X_105_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360.0 1800.0 0 0 {name=l197 lab=lw049}
C {lab_pin.sym} 240.0 1780.0 0 0 {name=l198 lab=TRIM1}
C {lab_pin.sym} 240.0 1820.0 0 0 {name=l199 lab=lw021}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 600 1800 0 0 {name=X_106_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 660.0 1800.0 0 0 {name=l201 lab=lw050}
C {lab_pin.sym} 540.0 1760.0 0 0 {name=l202 lab=lw022}
C {lab_pin.sym} 540.0 1800.0 0 0 {name=l203 lab=lw035}
C {lab_pin.sym} 540.0 1840.0 0 0 {name=l204 lab=lw049}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 900 1800 0 0 {name=X_107_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 960.0 1800.0 0 0 {name=l206 lab=lw006}
C {lab_pin.sym} 840.0 1760.0 0 0 {name=l207 lab=lw045}
C {lab_pin.sym} 840.0 1800.0 0 0 {name=l208 lab=lw048}
C {lab_pin.sym} 840.0 1840.0 0 0 {name=l209 lab=lw050}
C {sg13g2_stdcells/sg13g2_and4_1.sym} 1200 1800 0 0 {name=X_108_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1260.0 1800.0 0 0 {name=l211 lab=lw051}
C {lab_pin.sym} 1140.0 1740.0 0 0 {name=l212 lab=lw003}
C {lab_pin.sym} 1140.0 1780.0 0 0 {name=l213 lab=TRIM3}
C {lab_pin.sym} 1140.0 1820.0 0 0 {name=l214 lab=lw023}
C {lab_pin.sym} 1140.0 1860.0 0 0 {name=l215 lab=lw035}
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 1500 1800 0 0 {name=X_109_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560.0 1800.0 0 0 {name=l217 lab=lw052}
C {lab_pin.sym} 1440.0 1760.0 0 0 {name=l218 lab=TRIM3}
C {lab_pin.sym} 1440.0 1800.0 0 0 {name=l219 lab=lw031}
C {lab_pin.sym} 1440.0 1840.0 0 0 {name=l220 lab=lw033}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 0 2000 0 0 {name=X_110_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 80.0 2000.0 0 0 {name=l222 lab=lw007}
C {lab_pin.sym} -80.0 1960.0 0 0 {name=l223 lab=TRIM4}
C {lab_pin.sym} -80.0 2000.0 0 0 {name=l224 lab=lw052}
C {lab_pin.sym} -80.0 2040.0 0 0 {name=l225 lab=lw051}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 300 2000 0 0 {name=X_111_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360.0 2000.0 0 0 {name=l227 lab=lw053}
C {lab_pin.sym} 240.0 1980.0 0 0 {name=l228 lab=TRIM0}
C {lab_pin.sym} 240.0 2020.0 0 0 {name=l229 lab=lw037}
C {sg13g2_stdcells/sg13g2_xnor2_1.sym} 600 2000 0 0 {name=X_112_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 660.0 2000.0 0 0 {name=l231 lab=lw054}
C {lab_pin.sym} 540.0 1980.0 0 0 {name=l232 lab=TRIM0}
C {lab_pin.sym} 540.0 2020.0 0 0 {name=l233 lab=lw029}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 900 2000 0 0 {name=X_113_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 960.0 2000.0 0 0 {name=l235 lab=lw055}
C {lab_pin.sym} 840.0 1960.0 0 0 {name=l236 lab=lw032}
C {lab_pin.sym} 840.0 2000.0 0 0 {name=l237 lab=lw033}
C {lab_pin.sym} 840.0 2040.0 0 0 {name=l238 lab=lw054}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 2000 0 0 {name=X_114_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1260.0 2000.0 0 0 {name=l240 lab=lw056}
C {lab_pin.sym} 1140.0 1980.0 0 0 {name=l241 lab=TRIM0}
C {lab_pin.sym} 1140.0 2020.0 0 0 {name=l242 lab=lw020}
C {sg13g2_stdcells/sg13g2_or3_1.sym} 1500 2000 0 0 {name=X_115_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560.0 2000.0 0 0 {name=l244 lab=lw057}
C {lab_pin.sym} 1440.0 1960.0 0 0 {name=l245 lab=lw021}
C {lab_pin.sym} 1440.0 2000.0 0 0 {name=l246 lab=lw036}
C {lab_pin.sym} 1440.0 2040.0 0 0 {name=l247 lab=lw056}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 0 2200 0 0 {name=X_116_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 60.0 2200.0 0 0 {name=l249 lab=lw008}
C {lab_pin.sym} -60.0 2160.0 0 0 {name=l250 lab=lw053}
C {lab_pin.sym} -60.0 2200.0 0 0 {name=l251 lab=lw055}
C {lab_pin.sym} -60.0 2240.0 0 0 {name=l252 lab=lw057}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 300 2200 0 0 {name=X_117_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360.0 2200.0 0 0 {name=l254 lab=lw058}
C {lab_pin.sym} 240.0 2180.0 0 0 {name=l255 lab=acc_0}
C {lab_pin.sym} 240.0 2220.0 0 0 {name=l256 lab=lw037}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 600 2200 0 0 {name=X_118_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 680.0 2200.0 0 0 {name=l258 lab=lw009}
C {lab_pin.sym} 520.0 2160.0 0 0 {name=l259 lab=acc_0}
C {lab_pin.sym} 520.0 2200.0 0 0 {name=l260 lab=lw042}
C {lab_pin.sym} 520.0 2240.0 0 0 {name=l261 lab=lw058}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 900 2200 0 0 {name=X_119_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 960.0 2200.0 0 0 {name=l263 lab=lw059}
C {lab_pin.sym} 840.0 2180.0 0 0 {name=l264 lab=TRIM3}
C {lab_pin.sym} 840.0 2220.0 0 0 {name=l265 lab=lw023}
C {sg13g2_stdcells/sg13g2_xnor2_1.sym} 1200 2200 0 0 {name=X_120_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1260.0 2200.0 0 0 {name=l267 lab=lw060}
C {lab_pin.sym} 1140.0 2180.0 0 0 {name=l268 lab=TRIM3}
C {lab_pin.sym} 1140.0 2220.0 0 0 {name=l269 lab=lw031}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 1500 2200 0 0 {name=X_121_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1580.0 2200.0 0 0 {name=l271 lab=lw061}
C {lab_pin.sym} 1420.0 2140.0 0 0 {name=l272 lab=TRIM3}
C {lab_pin.sym} 1420.0 2180.0 0 0 {name=l273 lab=lw037}
C {lab_pin.sym} 1420.0 2220.0 0 0 {name=l274 lab=lw059}
C {lab_pin.sym} 1420.0 2260.0 0 0 {name=l275 lab=lw035}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 0 2400 0 0 {name=X_122_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 80.0 2400.0 0 0 {name=l277 lab=lw010}
C {lab_pin.sym} -80.0 2360.0 0 0 {name=l278 lab=lw034}
C {lab_pin.sym} -80.0 2400.0 0 0 {name=l279 lab=lw060}
C {lab_pin.sym} -80.0 2440.0 0 0 {name=l280 lab=lw061}
C {std_dfrbpq_1.sym} 300 2400 0 0 {name=X_123_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 400.0 2400.0 0 0 {name=l282 lab=acc_0}
C {lab_pin.sym} 200.0 2400.0 0 0 {name=l283 lab=SMP}
C {lab_pin.sym} 200.0 2420.0 0 0 {name=l284 lab=lw009}
C {lab_pin.sym} 200.0 2440.0 0 0 {name=l285 lab=RESET_B}
C {std_dfrbpq_1.sym} 600 2400 0 0 {name=X_124_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 700.0 2400.0 0 0 {name=l287 lab=lw002}
C {lab_pin.sym} 500.0 2400.0 0 0 {name=l288 lab=SMP}
C {lab_pin.sym} 500.0 2420.0 0 0 {name=l289 lab=lw005}
C {lab_pin.sym} 500.0 2440.0 0 0 {name=l290 lab=RESET_B}
C {std_dfrbpq_1.sym} 900 2400 0 0 {name=X_125_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1000.0 2400.0 0 0 {name=l292 lab=TRIM0}
C {lab_pin.sym} 800.0 2400.0 0 0 {name=l293 lab=SMP}
C {lab_pin.sym} 800.0 2420.0 0 0 {name=l294 lab=lw008}
C {lab_pin.sym} 800.0 2440.0 0 0 {name=l295 lab=RESET_B}
C {std_dfrbpq_1.sym} 1200 2400 0 0 {name=X_126_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1300.0 2400.0 0 0 {name=l297 lab=TRIM1}
C {lab_pin.sym} 1100.0 2400.0 0 0 {name=l298 lab=SMP}
C {lab_pin.sym} 1100.0 2420.0 0 0 {name=l299 lab=lw006}
C {lab_pin.sym} 1100.0 2440.0 0 0 {name=l300 lab=RESET_B}
C {std_dfrbpq_1.sym} 1500 2400 0 0 {name=X_127_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1600.0 2400.0 0 0 {name=l302 lab=TRIM2}
C {lab_pin.sym} 1400.0 2400.0 0 0 {name=l303 lab=SMP}
C {lab_pin.sym} 1400.0 2420.0 0 0 {name=l304 lab=lw004}
C {lab_pin.sym} 1400.0 2440.0 0 0 {name=l305 lab=RESET_B}
C {std_dfrbpq_1.sym} 0 2600 0 0 {name=X_128_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 100.0 2600.0 0 0 {name=l307 lab=TRIM3}
C {lab_pin.sym} -100.0 2600.0 0 0 {name=l308 lab=SMP}
C {lab_pin.sym} -100.0 2620.0 0 0 {name=l309 lab=lw010}
C {lab_pin.sym} -100.0 2640.0 0 0 {name=l310 lab=RESET_B}
C {std_dfrbpq_1.sym} 300 2600 0 0 {name=X_129_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 400.0 2600.0 0 0 {name=l312 lab=lw003}
C {lab_pin.sym} 200.0 2600.0 0 0 {name=l313 lab=SMP}
C {lab_pin.sym} 200.0 2620.0 0 0 {name=l314 lab=lw007}
C {lab_pin.sym} 200.0 2640.0 0 0 {name=l315 lab=RESET_B}
C {std_dfrbpq_1.sym} 600 2600 0 0 {name=X_130_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 700.0 2600.0 0 0 {name=l317 lab=LOCK}
C {lab_pin.sym} 500.0 2600.0 0 0 {name=l318 lab=SMP}
C {lab_pin.sym} 500.0 2620.0 0 0 {name=l319 lab=lw001}
C {lab_pin.sym} 500.0 2640.0 0 0 {name=l320 lab=RESET_B}
C {std_dfrbpq_1.sym} 900 2600 0 0 {name=X_131_ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1000.0 2600.0 0 0 {name=l322 lab=FLAG}
C {lab_pin.sym} 800.0 2600.0 0 0 {name=l323 lab=SMP}
C {lab_pin.sym} 800.0 2620.0 0 0 {name=l324 lab=lw000}
C {lab_pin.sym} 800.0 2640.0 0 0 {name=l325 lab=RESET_B}
C {ipin.sym} -400 -400 0 0 {name=p326 lab=SMP}
C {ipin.sym} -400 -360 0 0 {name=p327 lab=RESET_B}
C {ipin.sym} -400 -320 0 0 {name=p328 lab=FREEZE}
C {ipin.sym} -400 -280 0 0 {name=p329 lab=Q0}
C {ipin.sym} -400 -240 0 0 {name=p330 lab=Q1}
C {ipin.sym} -400 -200 0 0 {name=p331 lab=Q2}
C {ipin.sym} -400 -160 0 0 {name=p332 lab=Q3}
C {ipin.sym} -400 -120 0 0 {name=p333 lab=Q4}
C {ipin.sym} -400 -80 0 0 {name=p334 lab=Q5}
C {ipin.sym} -400 -40 0 0 {name=p335 lab=Q6}
C {ipin.sym} -400 0 0 0 {name=p336 lab=Q7}
C {ipin.sym} -400 40 0 0 {name=p337 lab=OVF}
C {ipin.sym} -400 80 0 0 {name=p338 lab=DIR}
C {opin.sym} -400 120 0 0 {name=p339 lab=TRIM0}
C {opin.sym} -400 160 0 0 {name=p340 lab=TRIM1}
C {opin.sym} -400 200 0 0 {name=p341 lab=TRIM2}
C {opin.sym} -400 240 0 0 {name=p342 lab=TRIM3}
C {opin.sym} -400 280 0 0 {name=p343 lab=TRIM4}
C {opin.sym} -400 320 0 0 {name=p344 lab=LOCK}
C {opin.sym} -400 360 0 0 {name=p345 lab=FLAG}
C {iopin.sym} -400 400 0 0 {name=p346 lab=VDD}
C {iopin.sym} -400 440 0 0 {name=p347 lab=VSS}
