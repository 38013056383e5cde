* rival C: edge-racing collapse TRNG core (shiver/rival_c.py writes this file)
* stdcells by reference: .include sg13g2_stdcell.spice in the bench
* sizes (nm): {'l': 300, 'wn': 150, 'wp': 450, 'wn_nand': 300, 'wp_nand': 600, 'wn_nor': 150, 'skew_wp_nor': 900, 'wp_even': 480, 'l_tap': 130, 'wn_tap': 150, 'wp_tap': 300, 'wide_stage': None, 'wide_x': 4.0}
.subckt rival_c EN Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 OVF VDD VSS
XMP0a n0 n7 VDD VDD sg13_lv_pmos w=0.6u l=0.3u ng=1 m=1
XMP0b n0 ENd VDD VDD sg13_lv_pmos w=0.6u l=0.3u ng=1 m=1
XMN0a n0 ENd x0 VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1
XMN0b x0 n7 VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1
XMP4a n4 n3 x4 VDD sg13_lv_pmos w=0.9u l=0.3u ng=1 m=1
XMP4b x4 RST VDD VDD sg13_lv_pmos w=0.9u l=0.3u ng=1 m=1
XMN4a n4 n3 VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XMN4b n4 RST VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XMP1 n1 n0 VDD VDD sg13_lv_pmos w=0.45u l=0.3u ng=1 m=1
XMN1 n1 n0 VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XMP2 n2 n1 VDD VDD sg13_lv_pmos w=0.48u l=0.3u ng=1 m=1
XMN2 n2 n1 VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XMP3 n3 n2 VDD VDD sg13_lv_pmos w=0.45u l=0.3u ng=1 m=1
XMN3 n3 n2 VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XMP5 n5 n4 VDD VDD sg13_lv_pmos w=0.45u l=0.3u ng=1 m=1
XMN5 n5 n4 VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XMP6 n6 n5 VDD VDD sg13_lv_pmos w=0.48u l=0.3u ng=1 m=1
XMN6 n6 n5 VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XMP7 n7 n6 VDD VDD sg13_lv_pmos w=0.45u l=0.3u ng=1 m=1
XMN7 n7 n6 VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XMP_tap tap n2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN_tap tap n2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xtap tapb tap VDD VSS sg13g2_inv_1
XMP_dum dum n5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN_dum dum n5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xdum dumb dum VDD VSS sg13g2_inv_1
Xrst RST EN VDD VSS sg13g2_inv_1
Xend ENd RST VDD VSS sg13g2_inv_1
Xq0 Q0 Q0_N tapb Q0_N EN VDD VSS sg13g2_dfrbp_1
Xq1 Q1 Q1_N Q0_N Q1_N EN VDD VSS sg13g2_dfrbp_1
Xq2 Q2 Q2_N Q1_N Q2_N EN VDD VSS sg13g2_dfrbp_1
Xq3 Q3 Q3_N Q2_N Q3_N EN VDD VSS sg13g2_dfrbp_1
Xq4 Q4 Q4_N Q3_N Q4_N EN VDD VSS sg13g2_dfrbp_1
Xq5 Q5 Q5_N Q4_N Q5_N EN VDD VSS sg13g2_dfrbp_1
Xq6 Q6 Q6_N Q5_N Q6_N EN VDD VSS sg13g2_dfrbp_1
Xq7 Q7 Q7_N Q6_N Q7_N EN VDD VSS sg13g2_dfrbp_1
Xovf OVF OVF_N Q7_N EN EN VDD VSS sg13g2_dfrbp_1
.ends rival_c
