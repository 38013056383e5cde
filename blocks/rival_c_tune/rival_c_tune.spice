* rival C tuning loop (issue 18): yosys netlist of blocks/rival_c_tune/rival_c_tune.v, K=1, NB=5; shiver.cores.c.tune.synth writes this file
* stdcells by reference: .include sg13g2_stdcell.spice in the bench
.subckt rival_c_tune SMP RESET_B FREEZE Q_0 Q_1 Q_2 Q_3 Q_4 Q_5 Q_6 Q_7 OVF DIR TRIM_0 TRIM_1 TRIM_2 TRIM_3 TRIM_4 LOCK FLAG VDD VSS
X_24_ _01_ armed VDD VSS sg13g2_inv_1
X_25_ TRIM_4 s_4 VDD VSS sg13g2_inv_1
X_26_ _02_ Q_4 Q_3 Q_5 VDD VSS sg13g2_o21ai_1
X_27_ _03_ _02_ VDD VSS sg13g2_inv_1
X_28_ _04_ Q_6 Q_7 OVF _03_ VDD VSS sg13g2_nor4_1
X_29_ _05_ Q_6 Q_5 Q_7 VDD VSS sg13g2_o21ai_1
X_30_ _06_ _05_ VDD VSS sg13g2_inv_1
X_31_ LOCK OVF _04_ _06_ VDD VSS sg13g2_nor3_1
X_32_ vote LOCK VDD VSS sg13g2_inv_1
X_33_ _07_ OVF _05_ VDD VSS sg13g2_nor2_1
X_34_ _08_ _04_ _07_ DIR VDD VSS sg13g2_mux2_1
X_35_ _09_ TRIM_0 TRIM_1 _08_ VDD VSS sg13g2_nand3_1
X_36_ _10_ TRIM_0 TRIM_1 _08_ VDD VSS sg13g2_nor3_1
X_37_ _11_ _10_ _09_ VDD VSS sg13g2_nand2b_1
X_38_ _12_ TRIM_2 TRIM_3 _08_ VDD VSS sg13g2_and3_1
X_39_ _13_ TRIM_2 TRIM_3 _08_ VDD VSS sg13g2_nor3_1
X_40_ _14_ _12_ _13_ _11_ VDD VSS sg13g2_o21ai_1
X_41_ _15_ s_4 _08_ VDD VSS sg13g2_xnor2_1
X_42_ _16_ _14_ _15_ VDD VSS sg13g2_nor2_1
X_43_ _17_ _01_ FREEZE LOCK _16_ VDD VSS sg13g2_nor4_1
X_44_ _18_ _11_ _17_ VDD VSS sg13g2_nand2_1
X_45_ _19_ TRIM_2 _08_ VDD VSS sg13g2_xor2_1
X_46_ _20_ _18_ _19_ VDD VSS sg13g2_nor2_1
X_47_ _00__3 TRIM_3 _20_ VDD VSS sg13g2_xor2_1
X_48_ _00__2 TRIM_2 _18_ VDD VSS sg13g2_xnor2_1
X_49_ _21_ TRIM_0 _08_ VDD VSS sg13g2_xnor2_1
X_50_ _22_ _17_ _21_ VDD VSS sg13g2_nand2_1
X_51_ _00__1 TRIM_1 _22_ VDD VSS sg13g2_xnor2_1
X_52_ _00__0 TRIM_0 _17_ VDD VSS sg13g2_xor2_1
X_53_ FLAG LOCK _14_ _15_ VDD VSS sg13g2_nor3_1
X_54_ _23_ _14_ _17_ VDD VSS sg13g2_nor2b_1
X_55_ _00__4 TRIM_4 _23_ VDD VSS sg13g2_xnor2_1
X_56_ TRIM_0 SMP _00__0 RESET_B VDD VSS sg13g2_dfrbpq_1
X_57_ TRIM_1 SMP _00__1 RESET_B VDD VSS sg13g2_dfrbpq_1
X_58_ TRIM_2 SMP _00__2 RESET_B VDD VSS sg13g2_dfrbpq_1
X_59_ TRIM_3 SMP _00__3 RESET_B VDD VSS sg13g2_dfrbpq_1
X_60_ s_4 SMP _00__4 RESET_B VDD VSS sg13g2_dfrbpq_1
X_61_ armed SMP vote RESET_B VDD VSS sg13g2_dfrbpq_1
.ends rival_c_tune
