v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=n0}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=n7}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=M2 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -70 0 0 {name=l6 lab=n0}
C {lab_pin.sym} 80 -100 0 0 {name=l7 lab=ENd}
C {lab_pin.sym} 120 -130 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 120 -100 0 0 {name=l9 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M3 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l11 lab=n0}
C {lab_pin.sym} 180 100 0 0 {name=l12 lab=ENd}
C {lab_pin.sym} 220 130 0 0 {name=l13 lab=x0}
C {lab_pin.sym} 220 100 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M4 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l16 lab=x0}
C {lab_pin.sym} 280 100 0 0 {name=l17 lab=n7}
C {lab_pin.sym} 320 130 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l19 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M5 l=0.3u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 0 {name=l21 lab=n4}
C {lab_pin.sym} 380 -100 0 0 {name=l22 lab=n3}
C {lab_pin.sym} 420 -130 0 0 {name=l23 lab=x4}
C {lab_pin.sym} 420 -100 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=M6 l=0.3u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -70 0 0 {name=l26 lab=x4}
C {lab_pin.sym} 480 -100 0 0 {name=l27 lab=RST}
C {lab_pin.sym} 520 -130 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 520 -100 0 0 {name=l29 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M7 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l31 lab=n4}
C {lab_pin.sym} 580 100 0 0 {name=l32 lab=n3}
C {lab_pin.sym} 620 130 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=M8 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l36 lab=n4}
C {lab_pin.sym} 680 100 0 0 {name=l37 lab=RST}
C {lab_pin.sym} 720 130 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 720 100 0 0 {name=l39 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M9 l=0.3u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -70 0 0 {name=l41 lab=n1}
C {lab_pin.sym} 780 -100 0 0 {name=l42 lab=n0}
C {lab_pin.sym} 820 -130 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 820 -100 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M10 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l46 lab=n1}
C {lab_pin.sym} 880 100 0 0 {name=l47 lab=n0}
C {lab_pin.sym} 920 130 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 920 100 0 0 {name=l49 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=M11 l=0.3u w=0.48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 0 {name=l51 lab=n2}
C {lab_pin.sym} 980 -100 0 0 {name=l52 lab=n1}
C {lab_pin.sym} 1020 -130 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1020 -100 0 0 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=M12 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l56 lab=n2}
C {lab_pin.sym} 1080 100 0 0 {name=l57 lab=n1}
C {lab_pin.sym} 1120 130 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1120 100 0 0 {name=l59 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M13 l=0.3u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 0 {name=l61 lab=n3}
C {lab_pin.sym} 1180 -100 0 0 {name=l62 lab=n2}
C {lab_pin.sym} 1220 -130 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1220 -100 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=M14 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l66 lab=n3}
C {lab_pin.sym} 1280 100 0 0 {name=l67 lab=n2}
C {lab_pin.sym} 1320 130 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 1320 100 0 0 {name=l69 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=M15 l=0.3u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -70 0 0 {name=l71 lab=n5}
C {lab_pin.sym} 1380 -100 0 0 {name=l72 lab=n4}
C {lab_pin.sym} 1420 -130 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1420 -100 0 0 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=M16 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l76 lab=n5}
C {lab_pin.sym} 1480 100 0 0 {name=l77 lab=n4}
C {lab_pin.sym} 1520 130 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1520 100 0 0 {name=l79 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=M17 l=0.3u w=0.48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -70 0 0 {name=l81 lab=n6}
C {lab_pin.sym} 1580 -100 0 0 {name=l82 lab=n5}
C {lab_pin.sym} 1620 -130 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 1620 -100 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=M18 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 0 {name=l86 lab=n6}
C {lab_pin.sym} 1680 100 0 0 {name=l87 lab=n5}
C {lab_pin.sym} 1720 130 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 1720 100 0 0 {name=l89 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=M19 l=0.3u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -70 0 0 {name=l91 lab=n7}
C {lab_pin.sym} 1780 -100 0 0 {name=l92 lab=n6}
C {lab_pin.sym} 1820 -130 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1820 -100 0 0 {name=l94 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=M20 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 0 {name=l96 lab=n7}
C {lab_pin.sym} 1880 100 0 0 {name=l97 lab=n6}
C {lab_pin.sym} 1920 130 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 1920 100 0 0 {name=l99 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -70 0 0 {name=l101 lab=tap}
C {lab_pin.sym} 1980 -100 0 0 {name=l102 lab=n2}
C {lab_pin.sym} 2020 -130 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 2020 -100 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l106 lab=tap}
C {lab_pin.sym} 2080 100 0 0 {name=l107 lab=n2}
C {lab_pin.sym} 2120 130 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 2120 100 0 0 {name=l109 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -100 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -70 0 0 {name=l111 lab=dum}
C {lab_pin.sym} 2180 -100 0 0 {name=l112 lab=n5}
C {lab_pin.sym} 2220 -130 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 2220 -100 0 0 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 100 0 0 {name=M24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 70 0 0 {name=l116 lab=dum}
C {lab_pin.sym} 2280 100 0 0 {name=l117 lab=n5}
C {lab_pin.sym} 2320 130 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 2320 100 0 0 {name=l119 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 400 0 0 {name=Xtap VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 40.0 400.0 0 0 {name=l121 lab=tapb}
C {lab_pin.sym} -40.0 400.0 0 0 {name=l122 lab=tap}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 400 0 0 {name=Xdum VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 340.0 400.0 0 0 {name=l124 lab=dumb}
C {lab_pin.sym} 260.0 400.0 0 0 {name=l125 lab=dum}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 400 0 0 {name=Xrst VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 640.0 400.0 0 0 {name=l127 lab=RST}
C {lab_pin.sym} 560.0 400.0 0 0 {name=l128 lab=EN}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 400 0 0 {name=Xend VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 940.0 400.0 0 0 {name=l130 lab=ENd}
C {lab_pin.sym} 860.0 400.0 0 0 {name=l131 lab=RST}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 400 0 0 {name=Xq0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1290.0 380.0 0 0 {name=l133 lab=Q0}
C {lab_pin.sym} 1290.0 400.0 0 0 {name=l134 lab=Q0_N}
C {lab_pin.sym} 1110.0 380.0 0 0 {name=l135 lab=tapb}
C {lab_pin.sym} 1110.0 400.0 0 0 {name=l136 lab=Q0_N}
C {lab_pin.sym} 1110.0 420.0 0 0 {name=l137 lab=EN}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1500 400 0 0 {name=Xq1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1590.0 380.0 0 0 {name=l139 lab=Q1}
C {lab_pin.sym} 1590.0 400.0 0 0 {name=l140 lab=Q1_N}
C {lab_pin.sym} 1410.0 380.0 0 0 {name=l141 lab=Q0_N}
C {lab_pin.sym} 1410.0 400.0 0 0 {name=l142 lab=Q1_N}
C {lab_pin.sym} 1410.0 420.0 0 0 {name=l143 lab=EN}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 600 0 0 {name=Xq2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 90.0 580.0 0 0 {name=l145 lab=Q2}
C {lab_pin.sym} 90.0 600.0 0 0 {name=l146 lab=Q2_N}
C {lab_pin.sym} -90.0 580.0 0 0 {name=l147 lab=Q1_N}
C {lab_pin.sym} -90.0 600.0 0 0 {name=l148 lab=Q2_N}
C {lab_pin.sym} -90.0 620.0 0 0 {name=l149 lab=EN}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 600 0 0 {name=Xq3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 390.0 580.0 0 0 {name=l151 lab=Q3}
C {lab_pin.sym} 390.0 600.0 0 0 {name=l152 lab=Q3_N}
C {lab_pin.sym} 210.0 580.0 0 0 {name=l153 lab=Q2_N}
C {lab_pin.sym} 210.0 600.0 0 0 {name=l154 lab=Q3_N}
C {lab_pin.sym} 210.0 620.0 0 0 {name=l155 lab=EN}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 600 0 0 {name=Xq4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 690.0 580.0 0 0 {name=l157 lab=Q4}
C {lab_pin.sym} 690.0 600.0 0 0 {name=l158 lab=Q4_N}
C {lab_pin.sym} 510.0 580.0 0 0 {name=l159 lab=Q3_N}
C {lab_pin.sym} 510.0 600.0 0 0 {name=l160 lab=Q4_N}
C {lab_pin.sym} 510.0 620.0 0 0 {name=l161 lab=EN}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 900 600 0 0 {name=Xq5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 990.0 580.0 0 0 {name=l163 lab=Q5}
C {lab_pin.sym} 990.0 600.0 0 0 {name=l164 lab=Q5_N}
C {lab_pin.sym} 810.0 580.0 0 0 {name=l165 lab=Q4_N}
C {lab_pin.sym} 810.0 600.0 0 0 {name=l166 lab=Q5_N}
C {lab_pin.sym} 810.0 620.0 0 0 {name=l167 lab=EN}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 600 0 0 {name=Xq6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1290.0 580.0 0 0 {name=l169 lab=Q6}
C {lab_pin.sym} 1290.0 600.0 0 0 {name=l170 lab=Q6_N}
C {lab_pin.sym} 1110.0 580.0 0 0 {name=l171 lab=Q5_N}
C {lab_pin.sym} 1110.0 600.0 0 0 {name=l172 lab=Q6_N}
C {lab_pin.sym} 1110.0 620.0 0 0 {name=l173 lab=EN}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1500 600 0 0 {name=Xq7 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1590.0 580.0 0 0 {name=l175 lab=Q7}
C {lab_pin.sym} 1590.0 600.0 0 0 {name=l176 lab=Q7_N}
C {lab_pin.sym} 1410.0 580.0 0 0 {name=l177 lab=Q6_N}
C {lab_pin.sym} 1410.0 600.0 0 0 {name=l178 lab=Q7_N}
C {lab_pin.sym} 1410.0 620.0 0 0 {name=l179 lab=EN}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 800 0 0 {name=Xovf VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 90.0 780.0 0 0 {name=l181 lab=OVF}
C {lab_pin.sym} 90.0 800.0 0 0 {name=l182 lab=OVF_N}
C {lab_pin.sym} -90.0 780.0 0 0 {name=l183 lab=Q7_N}
C {lab_pin.sym} -90.0 800.0 0 0 {name=l184 lab=EN}
C {lab_pin.sym} -90.0 820.0 0 0 {name=l185 lab=EN}
C {ipin.sym} -400 -400 0 0 {name=p186 lab=EN}
C {opin.sym} -400 -360 0 0 {name=p187 lab=Q0}
C {opin.sym} -400 -320 0 0 {name=p188 lab=Q1}
C {opin.sym} -400 -280 0 0 {name=p189 lab=Q2}
C {opin.sym} -400 -240 0 0 {name=p190 lab=Q3}
C {opin.sym} -400 -200 0 0 {name=p191 lab=Q4}
C {opin.sym} -400 -160 0 0 {name=p192 lab=Q5}
C {opin.sym} -400 -120 0 0 {name=p193 lab=Q6}
C {opin.sym} -400 -80 0 0 {name=p194 lab=Q7}
C {opin.sym} -400 -40 0 0 {name=p195 lab=OVF}
C {iopin.sym} -400 0 0 0 {name=p196 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p197 lab=VSS}
