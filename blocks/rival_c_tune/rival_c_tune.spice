* rival C tuning loop (issue 18): yosys netlist of blocks/rival_c_tune/rival_c_tune.v, K=2, NB=5; shiver.tune.synth writes this file
* stdcells by reference: .include sg13g2_stdcell.spice in the bench
.subckt rival_c_tune SMP RESET_B FREEZE Q_0 Q_1 Q_2 Q_3 Q_4 Q_5 Q_6 Q_7 OVF DIR TRIM_0 TRIM_1 TRIM_2 TRIM_3 TRIM_4 LOCK FLAG VDD VSS
X_064_ TRIM_4 _003_ VDD VSS sg13g2_inv_1
X_065_ _011_ _002_ VDD VSS sg13g2_inv_1
X_066_ _012_ TRIM_1 VDD VSS sg13g2_inv_1
X_067_ _013_ TRIM_2 VDD VSS sg13g2_inv_1
X_068_ _014_ TRIM_3 VDD VSS sg13g2_inv_1
X_069_ _015_ DIR VDD VSS sg13g2_inv_1
X_070_ _016_ Q_7 OVF VDD VSS sg13g2_or2_1
X_071_ _017_ Q_5 Q_4 VDD VSS sg13g2_nand2_1
X_072_ _018_ Q_7 OVF Q_6 VDD VSS sg13g2_nor3_1
X_073_ _019_ _017_ _018_ VDD VSS sg13g2_and2_1
X_074_ _001_ _016_ _019_ VDD VSS sg13g2_nor2_1
X_075_ _020_ _002_ acc_0 VDD VSS sg13g2_nor2b_1
X_076_ _021_ _002_ acc_0 TRIM_0 VDD VSS sg13g2_nand3b_1
X_077_ _022_ _012_ _021_ VDD VSS sg13g2_nor2_1
X_078_ _023_ _012_ _013_ _014_ _021_ VDD VSS sg13g2_nor4_1
X_079_ _024_ _015_ _017_ _018_ VDD VSS sg13g2_nand3_1
X_080_ _025_ OVF DIR Q_7 VDD VSS sg13g2_nand3b_1
X_081_ _026_ _024_ _025_ VDD VSS sg13g2_nand2_1
X_082_ _027_ TRIM_4 _023_ _026_ VDD VSS sg13g2_nand3_1
X_083_ _028_ DIR _017_ _018_ VDD VSS sg13g2_nand3_1
X_084_ _029_ Q_7 _015_ OVF VDD VSS sg13g2_a21oi_1
X_085_ _030_ _028_ _029_ VDD VSS sg13g2_and2_1
X_086_ _031_ acc_0 _002_ VDD VSS sg13g2_nand2b_1
X_087_ _032_ TRIM_0 TRIM_1 _031_ VDD VSS sg13g2_nor3_1
X_088_ _033_ TRIM_0 TRIM_1 TRIM_2 _031_ VDD VSS sg13g2_nor4_1
X_089_ _034_ _014_ _033_ VDD VSS sg13g2_nand2_1
X_090_ _035_ _003_ _014_ _033_ VDD VSS sg13g2_nand3_1
X_091_ _000_ _030_ _035_ _027_ VDD VSS sg13g2_o21ai_1
X_092_ _036_ _028_ _029_ FREEZE VDD VSS sg13g2_a21oi_1
X_093_ _037_ _035_ _036_ VDD VSS sg13g2_nand2_1
X_094_ _038_ TRIM_4 _023_ FREEZE VDD VSS sg13g2_a21oi_1
X_095_ _039_ TRIM_4 _023_ _024_ _025_ FREEZE VDD VSS sg13g2_a221oi_1
X_096_ _040_ _026_ _038_ VDD VSS sg13g2_nand2_1
X_097_ _041_ _035_ _036_ _039_ VDD VSS sg13g2_a21oi_1
X_098_ _042_ TRIM_0 _031_ VDD VSS sg13g2_xor2_1
X_099_ _043_ TRIM_0 _020_ VDD VSS sg13g2_xor2_1
X_100_ _044_ TRIM_0 _041_ _043_ _039_ VDD VSS sg13g2_a22oi_1
X_101_ _004_ _037_ _042_ _044_ VDD VSS sg13g2_o21ai_1
X_102_ _045_ FREEZE _016_ _019_ VDD VSS sg13g2_nor3_1
X_103_ _046_ _045_ _041_ VDD VSS sg13g2_nand2b_1
X_104_ _047_ _020_ _031_ VDD VSS sg13g2_nand2b_1
X_105_ _048_ _037_ _040_ _047_ VDD VSS sg13g2_mux2_1
X_106_ _005_ _011_ _046_ _048_ VDD VSS sg13g2_o21ai_1
X_107_ _049_ acc_0 _041_ VDD VSS sg13g2_nor2b_1
X_108_ _006_ acc_0 _046_ _049_ VDD VSS sg13g2_a21oi_1
X_109_ _050_ TRIM_2 _022_ TRIM_3 VDD VSS sg13g2_a21oi_1
X_110_ _051_ _023_ _050_ VDD VSS sg13g2_nor2_1
X_111_ _052_ TRIM_3 _033_ VDD VSS sg13g2_xnor2_1
X_112_ _053_ TRIM_3 _041_ _051_ _039_ VDD VSS sg13g2_a22oi_1
X_113_ _007_ _037_ _052_ _053_ VDD VSS sg13g2_o21ai_1
X_114_ _054_ TRIM_2 _032_ VDD VSS sg13g2_xnor2_1
X_115_ _055_ _013_ _022_ VDD VSS sg13g2_xnor2_1
X_116_ _056_ TRIM_2 _041_ _055_ _039_ VDD VSS sg13g2_a22oi_1
X_117_ _008_ _037_ _054_ _056_ VDD VSS sg13g2_o21ai_1
X_118_ _057_ TRIM_1 _041_ VDD VSS sg13g2_nand2_1
X_119_ _058_ TRIM_0 _031_ TRIM_1 VDD VSS sg13g2_o21ai_1
X_120_ _059_ _032_ _058_ VDD VSS sg13g2_nand2b_1
X_121_ _060_ _035_ _036_ _059_ VDD VSS sg13g2_nand3_1
X_122_ _061_ _012_ _021_ VDD VSS sg13g2_nand2_1
X_123_ _062_ _022_ _039_ _061_ VDD VSS sg13g2_nand3b_1
X_124_ _009_ _057_ _060_ _062_ VDD VSS sg13g2_nand3_1
X_125_ _063_ _023_ _039_ TRIM_4 VDD VSS sg13g2_a21o_1
X_126_ _010_ _034_ _037_ _063_ VDD VSS sg13g2_o21ai_1
X_127_ acc_0 SMP _006_ RESET_B VDD VSS sg13g2_dfrbpq_1
X_128_ _002_ SMP _005_ RESET_B VDD VSS sg13g2_dfrbpq_1
X_129_ TRIM_0 SMP _004_ RESET_B VDD VSS sg13g2_dfrbpq_1
X_130_ TRIM_1 SMP _009_ RESET_B VDD VSS sg13g2_dfrbpq_1
X_131_ TRIM_2 SMP _008_ RESET_B VDD VSS sg13g2_dfrbpq_1
X_132_ TRIM_3 SMP _007_ RESET_B VDD VSS sg13g2_dfrbpq_1
X_133_ _003_ SMP _010_ RESET_B VDD VSS sg13g2_dfrbpq_1
X_134_ LOCK SMP _001_ RESET_B VDD VSS sg13g2_dfrbpq_1
X_135_ FLAG SMP _000_ RESET_B VDD VSS sg13g2_dfrbpq_1
R_acc[6:2] acc[6:2] TRIM 1m
.ends rival_c_tune
