* rival C tuning loop (issue 18): yosys netlist of blocks/rival_c_tune/rival_c_tune.v, K=2, NB=5; shiver.tune.synth writes this file
* stdcells by reference: .include sg13g2_stdcell.spice in the bench
.subckt rival_c_tune SMP RESET_B FREEZE Q_0 Q_1 Q_2 Q_3 Q_4 Q_5 Q_6 Q_7 OVF DIR TRIM_0 TRIM_1 TRIM_2 TRIM_3 TRIM_4 LOCK FLAG VDD VSS
X_057_ TRIM_4 _003_ VDD VSS sg13g2_inv_1
X_058_ _011_ OVF Q_7 VDD VSS sg13g2_or2_1
X_059_ _012_ Q_5 Q_4 VDD VSS sg13g2_and2_1
X_060_ _013_ Q_6 _011_ _012_ VDD VSS sg13g2_nor3_1
X_061_ _001_ _011_ _013_ VDD VSS sg13g2_nor2_1
X_062_ _014_ OVF DIR VDD VSS sg13g2_nand2b_1
X_063_ _015_ OVF Q_7 DIR VDD VSS sg13g2_nand3b_1
X_064_ _016_ DIR Q_6 _011_ _012_ VDD VSS sg13g2_or4_1
X_065_ _017_ acc_0 TRIM_1 TRIM_3 VDD VSS sg13g2_nand3_1
X_066_ _018_ TRIM_0 TRIM_2 VDD VSS sg13g2_nand2_1
X_067_ _019_ _003_ _002_ _017_ _018_ VDD VSS sg13g2_nor4_1
X_068_ _020_ _019_ VDD VSS sg13g2_inv_1
X_069_ _021_ _015_ _016_ _020_ VDD VSS sg13g2_a21o_1
X_070_ _022_ acc_0 TRIM_1 TRIM_3 VDD VSS sg13g2_nor3_1
X_071_ _023_ TRIM_0 TRIM_2 VDD VSS sg13g2_nor2_1
X_072_ _024_ _003_ _002_ _022_ _023_ VDD VSS sg13g2_nand4_1
X_073_ _025_ DIR _013_ _014_ _011_ VDD VSS sg13g2_a22oi_1
X_074_ _000_ _024_ _025_ _021_ VDD VSS sg13g2_o21ai_1
X_075_ _026_ _015_ _016_ FREEZE VDD VSS sg13g2_a21oi_1
X_076_ _027_ _020_ _026_ VDD VSS sg13g2_nand2_1
X_077_ _028_ FREEZE _025_ VDD VSS sg13g2_nor2_1
X_078_ _029_ _020_ _026_ _028_ _024_ VDD VSS sg13g2_a22oi_1
X_079_ _030_ TRIM_2 _027_ VDD VSS sg13g2_nand2_1
X_080_ _031_ TRIM_2 _027_ VDD VSS sg13g2_xnor2_1
X_081_ _032_ TRIM_1 _027_ VDD VSS sg13g2_and2_1
X_082_ _033_ TRIM_1 _026_ VDD VSS sg13g2_nand2b_1
X_083_ _034_ TRIM_0 _027_ VDD VSS sg13g2_nand2_1
X_084_ _035_ _020_ _026_ _002_ VDD VSS sg13g2_a21oi_1
X_085_ _036_ _002_ _026_ VDD VSS sg13g2_nand2_1
X_086_ _037_ _035_ _036_ VDD VSS sg13g2_nor2b_1
X_087_ _038_ acc_0 _036_ _035_ VDD VSS sg13g2_a21oi_1
X_088_ _039_ TRIM_0 _027_ VDD VSS sg13g2_xnor2_1
X_089_ _040_ _038_ _039_ _034_ VDD VSS sg13g2_o21ai_1
X_090_ _041_ _032_ _040_ _033_ VDD VSS sg13g2_o21ai_1
X_091_ _042_ _031_ _041_ _030_ VDD VSS sg13g2_o21ai_1
X_092_ _043_ TRIM_3 _027_ VDD VSS sg13g2_and2_1
X_093_ _044_ TRIM_3 _026_ VDD VSS sg13g2_nand2b_1
X_094_ _045_ _043_ _044_ VDD VSS sg13g2_nand2b_1
X_095_ _046_ _042_ _045_ VDD VSS sg13g2_xnor2_1
X_096_ _004_ _046_ TRIM_3 _029_ VDD VSS sg13g2_mux2_1
X_097_ _047_ TRIM_2 _029_ VDD VSS sg13g2_nand2_1
X_098_ _048_ _031_ _041_ VDD VSS sg13g2_xnor2_1
X_099_ _005_ _029_ _048_ _047_ VDD VSS sg13g2_o21ai_1
X_100_ _049_ _032_ _033_ VDD VSS sg13g2_nand2b_1
X_101_ _050_ _040_ _049_ VDD VSS sg13g2_xnor2_1
X_102_ _006_ _050_ TRIM_1 _029_ VDD VSS sg13g2_mux2_1
X_103_ _051_ _038_ _039_ VDD VSS sg13g2_xnor2_1
X_104_ _052_ TRIM_0 _029_ VDD VSS sg13g2_nand2_1
X_105_ _007_ _029_ _051_ _052_ VDD VSS sg13g2_o21ai_1
X_106_ _053_ acc_0 _037_ VDD VSS sg13g2_xnor2_1
X_107_ _008_ _053_ _002_ _029_ VDD VSS sg13g2_mux2_1
X_108_ _054_ _042_ _043_ _044_ VDD VSS sg13g2_o21ai_1
X_109_ _055_ _026_ _027_ TRIM_4 VDD VSS sg13g2_mux2_1
X_110_ _056_ _054_ _055_ VDD VSS sg13g2_xnor2_1
X_111_ _009_ _056_ _003_ _029_ VDD VSS sg13g2_mux2_1
X_112_ _010_ acc_0 _029_ VDD VSS sg13g2_xnor2_1
X_113_ acc_0 SMP _010_ RESET_B VDD VSS sg13g2_dfrbpq_1
X_114_ _002_ SMP _008_ RESET_B VDD VSS sg13g2_dfrbpq_1
X_115_ TRIM_0 SMP _007_ RESET_B VDD VSS sg13g2_dfrbpq_1
X_116_ TRIM_1 SMP _006_ RESET_B VDD VSS sg13g2_dfrbpq_1
X_117_ TRIM_2 SMP _005_ RESET_B VDD VSS sg13g2_dfrbpq_1
X_118_ TRIM_3 SMP _004_ RESET_B VDD VSS sg13g2_dfrbpq_1
X_119_ _003_ SMP _009_ RESET_B VDD VSS sg13g2_dfrbpq_1
X_120_ LOCK SMP _001_ RESET_B VDD VSS sg13g2_dfrbpq_1
X_121_ FLAG SMP _000_ RESET_B VDD VSS sg13g2_dfrbpq_1
R_acc[6:2] acc[6:2] TRIM 1m
.ends rival_c_tune
