v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP0a l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=n0}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=n15}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MP0b l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -70 0 0 {name=l6 lab=n0}
C {lab_pin.sym} 80 -100 0 0 {name=l7 lab=ENd}
C {lab_pin.sym} 120 -130 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 120 -100 0 0 {name=l9 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN0a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l11 lab=n0}
C {lab_pin.sym} 180 100 0 0 {name=l12 lab=ENd}
C {lab_pin.sym} 220 130 0 0 {name=l13 lab=x0}
C {lab_pin.sym} 220 100 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN0b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l16 lab=x0}
C {lab_pin.sym} 280 100 0 0 {name=l17 lab=n15}
C {lab_pin.sym} 320 130 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l19 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP8a l=0.3u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 0 {name=l21 lab=n8}
C {lab_pin.sym} 380 -100 0 0 {name=l22 lab=n7}
C {lab_pin.sym} 420 -130 0 0 {name=l23 lab=x8}
C {lab_pin.sym} 420 -100 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MP8b l=0.3u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -70 0 0 {name=l26 lab=x8}
C {lab_pin.sym} 480 -100 0 0 {name=l27 lab=RST}
C {lab_pin.sym} 520 -130 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 520 -100 0 0 {name=l29 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN8a l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l31 lab=n8}
C {lab_pin.sym} 580 100 0 0 {name=l32 lab=n7}
C {lab_pin.sym} 620 130 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MN8b l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l36 lab=n8}
C {lab_pin.sym} 680 100 0 0 {name=l37 lab=RST}
C {lab_pin.sym} 720 130 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 720 100 0 0 {name=l39 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP1 l=0.3u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -70 0 0 {name=l41 lab=n1}
C {lab_pin.sym} 780 -100 0 0 {name=l42 lab=n0}
C {lab_pin.sym} 820 -130 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 820 -100 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MN1 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l46 lab=n1}
C {lab_pin.sym} 880 100 0 0 {name=l47 lab=n0}
C {lab_pin.sym} 920 130 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 920 100 0 0 {name=l49 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MHa2 l=0.13u w=2.795u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 0 {name=l51 lab=vh2}
C {lab_pin.sym} 980 -100 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 1020 -130 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1020 -100 0 0 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=MHb2 l=0.13u w=2.795u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -70 0 0 {name=l56 lab=vh2}
C {lab_pin.sym} 1080 -100 0 0 {name=l57 lab=TRIM0}
C {lab_pin.sym} 1120 -130 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1120 -100 0 0 {name=l59 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MP2 l=0.3u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 0 {name=l61 lab=n2}
C {lab_pin.sym} 1180 -100 0 0 {name=l62 lab=n1}
C {lab_pin.sym} 1220 -130 0 0 {name=l63 lab=vh2}
C {lab_pin.sym} 1220 -100 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MN2 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l66 lab=n2}
C {lab_pin.sym} 1280 100 0 0 {name=l67 lab=n1}
C {lab_pin.sym} 1320 130 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 1320 100 0 0 {name=l69 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MHf3 l=0.13u w=0.87u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -70 0 0 {name=l71 lab=vo3}
C {lab_pin.sym} 1380 -100 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 1420 -130 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1420 -100 0 0 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=MP3 l=0.3u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -70 0 0 {name=l76 lab=n3}
C {lab_pin.sym} 1480 -100 0 0 {name=l77 lab=n2}
C {lab_pin.sym} 1520 -130 0 0 {name=l78 lab=vo3}
C {lab_pin.sym} 1520 -100 0 0 {name=l79 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MN3 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l81 lab=n3}
C {lab_pin.sym} 1580 100 0 0 {name=l82 lab=n2}
C {lab_pin.sym} 1620 130 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1620 100 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -100 0 0 {name=MHa4 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -70 0 0 {name=l86 lab=vh4}
C {lab_pin.sym} 1680 -100 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1720 -130 0 0 {name=l88 lab=VDD}
C {lab_pin.sym} 1720 -100 0 0 {name=l89 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=MHb4 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -70 0 0 {name=l91 lab=vh4}
C {lab_pin.sym} 1780 -100 0 0 {name=l92 lab=TRIM1}
C {lab_pin.sym} 1820 -130 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1820 -100 0 0 {name=l94 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -100 0 0 {name=MP4 l=0.3u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -70 0 0 {name=l96 lab=n4}
C {lab_pin.sym} 1880 -100 0 0 {name=l97 lab=n3}
C {lab_pin.sym} 1920 -130 0 0 {name=l98 lab=vh4}
C {lab_pin.sym} 1920 -100 0 0 {name=l99 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MN4 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l101 lab=n4}
C {lab_pin.sym} 1980 100 0 0 {name=l102 lab=n3}
C {lab_pin.sym} 2020 130 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 2020 100 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -100 0 0 {name=MHf5 l=0.13u w=0.87u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -70 0 0 {name=l106 lab=vo5}
C {lab_pin.sym} 2080 -100 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 2120 -130 0 0 {name=l108 lab=VDD}
C {lab_pin.sym} 2120 -100 0 0 {name=l109 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -100 0 0 {name=MP5 l=0.3u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -70 0 0 {name=l111 lab=n5}
C {lab_pin.sym} 2180 -100 0 0 {name=l112 lab=n4}
C {lab_pin.sym} 2220 -130 0 0 {name=l113 lab=vo5}
C {lab_pin.sym} 2220 -100 0 0 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 100 0 0 {name=MN5 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 70 0 0 {name=l116 lab=n5}
C {lab_pin.sym} 2280 100 0 0 {name=l117 lab=n4}
C {lab_pin.sym} 2320 130 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 2320 100 0 0 {name=l119 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=MHa6 l=0.13u w=0.56u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -70 0 0 {name=l121 lab=vh6}
C {lab_pin.sym} 2380 -100 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 2420 -130 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 2420 -100 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -100 0 0 {name=MHb6 l=0.13u w=0.56u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -70 0 0 {name=l126 lab=vh6}
C {lab_pin.sym} 2480 -100 0 0 {name=l127 lab=TRIM2}
C {lab_pin.sym} 2520 -130 0 0 {name=l128 lab=VDD}
C {lab_pin.sym} 2520 -100 0 0 {name=l129 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -100 0 0 {name=MP6 l=0.3u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -70 0 0 {name=l131 lab=n6}
C {lab_pin.sym} 2580 -100 0 0 {name=l132 lab=n5}
C {lab_pin.sym} 2620 -130 0 0 {name=l133 lab=vh6}
C {lab_pin.sym} 2620 -100 0 0 {name=l134 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 100 0 0 {name=MN6 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 70 0 0 {name=l136 lab=n6}
C {lab_pin.sym} 2680 100 0 0 {name=l137 lab=n5}
C {lab_pin.sym} 2720 130 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 2720 100 0 0 {name=l139 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -100 0 0 {name=MP7 l=0.3u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -70 0 0 {name=l141 lab=n7}
C {lab_pin.sym} 2780 -100 0 0 {name=l142 lab=n6}
C {lab_pin.sym} 2820 -130 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 2820 -100 0 0 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 100 0 0 {name=MN7 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 70 0 0 {name=l146 lab=n7}
C {lab_pin.sym} 2880 100 0 0 {name=l147 lab=n6}
C {lab_pin.sym} 2920 130 0 0 {name=l148 lab=VSS}
C {lab_pin.sym} 2920 100 0 0 {name=l149 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -100 0 0 {name=MP9 l=0.3u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -70 0 0 {name=l151 lab=n9}
C {lab_pin.sym} 2980 -100 0 0 {name=l152 lab=n8}
C {lab_pin.sym} 3020 -130 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 3020 -100 0 0 {name=l154 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 100 0 0 {name=MN9 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 70 0 0 {name=l156 lab=n9}
C {lab_pin.sym} 3080 100 0 0 {name=l157 lab=n8}
C {lab_pin.sym} 3120 130 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 3120 100 0 0 {name=l159 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -100 0 0 {name=MHa10 l=0.13u w=0.43u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -70 0 0 {name=l161 lab=vh10}
C {lab_pin.sym} 3180 -100 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} 3220 -130 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 3220 -100 0 0 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -100 0 0 {name=MHb10 l=0.13u w=3.38u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -70 0 0 {name=l166 lab=vh10}
C {lab_pin.sym} 3280 -100 0 0 {name=l167 lab=TRIM3}
C {lab_pin.sym} 3320 -130 0 0 {name=l168 lab=VDD}
C {lab_pin.sym} 3320 -100 0 0 {name=l169 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -100 0 0 {name=MP10 l=0.3u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -70 0 0 {name=l171 lab=n10}
C {lab_pin.sym} 3380 -100 0 0 {name=l172 lab=n9}
C {lab_pin.sym} 3420 -130 0 0 {name=l173 lab=vh10}
C {lab_pin.sym} 3420 -100 0 0 {name=l174 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 100 0 0 {name=MN10 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 70 0 0 {name=l176 lab=n10}
C {lab_pin.sym} 3480 100 0 0 {name=l177 lab=n9}
C {lab_pin.sym} 3520 130 0 0 {name=l178 lab=VSS}
C {lab_pin.sym} 3520 100 0 0 {name=l179 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -100 0 0 {name=MHf11 l=0.13u w=0.87u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -70 0 0 {name=l181 lab=vo11}
C {lab_pin.sym} 3580 -100 0 0 {name=l182 lab=VSS}
C {lab_pin.sym} 3620 -130 0 0 {name=l183 lab=VDD}
C {lab_pin.sym} 3620 -100 0 0 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -100 0 0 {name=MP11 l=0.3u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -70 0 0 {name=l186 lab=n11}
C {lab_pin.sym} 3680 -100 0 0 {name=l187 lab=n10}
C {lab_pin.sym} 3720 -130 0 0 {name=l188 lab=vo11}
C {lab_pin.sym} 3720 -100 0 0 {name=l189 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 100 0 0 {name=MN11 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 70 0 0 {name=l191 lab=n11}
C {lab_pin.sym} 3780 100 0 0 {name=l192 lab=n10}
C {lab_pin.sym} 3820 130 0 0 {name=l193 lab=VSS}
C {lab_pin.sym} 3820 100 0 0 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -100 0 0 {name=MHa12 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -70 0 0 {name=l196 lab=vh12}
C {lab_pin.sym} 3880 -100 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 3920 -130 0 0 {name=l198 lab=VDD}
C {lab_pin.sym} 3920 -100 0 0 {name=l199 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -100 0 0 {name=MHb12 l=0.13u w=3.38u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -70 0 0 {name=l201 lab=vh12}
C {lab_pin.sym} 3980 -100 0 0 {name=l202 lab=TRIM4}
C {lab_pin.sym} 4020 -130 0 0 {name=l203 lab=VDD}
C {lab_pin.sym} 4020 -100 0 0 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -100 0 0 {name=MP12 l=0.3u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 -70 0 0 {name=l206 lab=n12}
C {lab_pin.sym} 4080 -100 0 0 {name=l207 lab=n11}
C {lab_pin.sym} 4120 -130 0 0 {name=l208 lab=vh12}
C {lab_pin.sym} 4120 -100 0 0 {name=l209 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 100 0 0 {name=MN12 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 70 0 0 {name=l211 lab=n12}
C {lab_pin.sym} 4180 100 0 0 {name=l212 lab=n11}
C {lab_pin.sym} 4220 130 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} 4220 100 0 0 {name=l214 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -100 0 0 {name=MHf13 l=0.13u w=0.87u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 -70 0 0 {name=l216 lab=vo13}
C {lab_pin.sym} 4280 -100 0 0 {name=l217 lab=VSS}
C {lab_pin.sym} 4320 -130 0 0 {name=l218 lab=VDD}
C {lab_pin.sym} 4320 -100 0 0 {name=l219 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -100 0 0 {name=MP13 l=0.3u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -70 0 0 {name=l221 lab=n13}
C {lab_pin.sym} 4380 -100 0 0 {name=l222 lab=n12}
C {lab_pin.sym} 4420 -130 0 0 {name=l223 lab=vo13}
C {lab_pin.sym} 4420 -100 0 0 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 100 0 0 {name=MN13 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 70 0 0 {name=l226 lab=n13}
C {lab_pin.sym} 4480 100 0 0 {name=l227 lab=n12}
C {lab_pin.sym} 4520 130 0 0 {name=l228 lab=VSS}
C {lab_pin.sym} 4520 100 0 0 {name=l229 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -100 0 0 {name=MHa14 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 -70 0 0 {name=l231 lab=vh14}
C {lab_pin.sym} 4580 -100 0 0 {name=l232 lab=VSS}
C {lab_pin.sym} 4620 -130 0 0 {name=l233 lab=VDD}
C {lab_pin.sym} 4620 -100 0 0 {name=l234 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 -100 0 0 {name=MHb14 l=0.13u w=3.38u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4720 -70 0 0 {name=l236 lab=vh14}
C {lab_pin.sym} 4680 -100 0 0 {name=l237 lab=TRIM4}
C {lab_pin.sym} 4720 -130 0 0 {name=l238 lab=VDD}
C {lab_pin.sym} 4720 -100 0 0 {name=l239 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -100 0 0 {name=MP14 l=0.3u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -70 0 0 {name=l241 lab=n14}
C {lab_pin.sym} 4780 -100 0 0 {name=l242 lab=n13}
C {lab_pin.sym} 4820 -130 0 0 {name=l243 lab=vh14}
C {lab_pin.sym} 4820 -100 0 0 {name=l244 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 100 0 0 {name=MN14 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 70 0 0 {name=l246 lab=n14}
C {lab_pin.sym} 4880 100 0 0 {name=l247 lab=n13}
C {lab_pin.sym} 4920 130 0 0 {name=l248 lab=VSS}
C {lab_pin.sym} 4920 100 0 0 {name=l249 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -100 0 0 {name=MP15 l=0.3u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -70 0 0 {name=l251 lab=n15}
C {lab_pin.sym} 4980 -100 0 0 {name=l252 lab=n14}
C {lab_pin.sym} 5020 -130 0 0 {name=l253 lab=VDD}
C {lab_pin.sym} 5020 -100 0 0 {name=l254 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 100 0 0 {name=MN15 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 70 0 0 {name=l256 lab=n15}
C {lab_pin.sym} 5080 100 0 0 {name=l257 lab=n14}
C {lab_pin.sym} 5120 130 0 0 {name=l258 lab=VSS}
C {lab_pin.sym} 5120 100 0 0 {name=l259 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -100 0 0 {name=MP_tap l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 -70 0 0 {name=l261 lab=tap}
C {lab_pin.sym} 5180 -100 0 0 {name=l262 lab=n2}
C {lab_pin.sym} 5220 -130 0 0 {name=l263 lab=VDD}
C {lab_pin.sym} 5220 -100 0 0 {name=l264 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 100 0 0 {name=MN_tap l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 70 0 0 {name=l266 lab=tap}
C {lab_pin.sym} 5280 100 0 0 {name=l267 lab=n2}
C {lab_pin.sym} 5320 130 0 0 {name=l268 lab=VSS}
C {lab_pin.sym} 5320 100 0 0 {name=l269 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -100 0 0 {name=MP_dum l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -70 0 0 {name=l271 lab=dum}
C {lab_pin.sym} 5380 -100 0 0 {name=l272 lab=n9}
C {lab_pin.sym} 5420 -130 0 0 {name=l273 lab=VDD}
C {lab_pin.sym} 5420 -100 0 0 {name=l274 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 100 0 0 {name=MN_dum l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 70 0 0 {name=l276 lab=dum}
C {lab_pin.sym} 5480 100 0 0 {name=l277 lab=n9}
C {lab_pin.sym} 5520 130 0 0 {name=l278 lab=VSS}
C {lab_pin.sym} 5520 100 0 0 {name=l279 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 400 0 0 {name=Xtap VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 40.0 400.0 0 0 {name=l281 lab=tapb}
C {lab_pin.sym} -40.0 400.0 0 0 {name=l282 lab=tap}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 400 0 0 {name=Xdum VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 340.0 400.0 0 0 {name=l284 lab=DIR}
C {lab_pin.sym} 260.0 400.0 0 0 {name=l285 lab=dum}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 400 0 0 {name=Xrst VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 640.0 400.0 0 0 {name=l287 lab=RST}
C {lab_pin.sym} 560.0 400.0 0 0 {name=l288 lab=EN}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 400 0 0 {name=Xend VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 940.0 400.0 0 0 {name=l290 lab=ENd}
C {lab_pin.sym} 860.0 400.0 0 0 {name=l291 lab=RST}
C {ipin.sym} -400 -400 0 0 {name=p292 lab=EN}
C {ipin.sym} -400 -360 0 0 {name=p293 lab=TRIM0}
C {ipin.sym} -400 -320 0 0 {name=p294 lab=TRIM1}
C {ipin.sym} -400 -280 0 0 {name=p295 lab=TRIM2}
C {ipin.sym} -400 -240 0 0 {name=p296 lab=TRIM3}
C {ipin.sym} -400 -200 0 0 {name=p297 lab=TRIM4}
C {opin.sym} -400 -160 0 0 {name=p298 lab=tapb}
C {opin.sym} -400 -120 0 0 {name=p299 lab=DIR}
C {iopin.sym} -400 -80 0 0 {name=p300 lab=VDD}
C {iopin.sym} -400 -40 0 0 {name=p301 lab=VSS}
