v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {rc_ring.sym} 0 0 0 0 {name=Xring}
C {rc_counter.sym} 500 0 0 0 {name=Xcnt}
C {rc_loop.sym} 1000 0 0 0 {name=Xloop}
C {ipin.sym} -300 0 0 0 {name=p0 lab=EN}
C {ipin.sym} -300 20 0 0 {name=p1 lab=SMP}
C {ipin.sym} -300 40 0 0 {name=p2 lab=RESET_B}
C {ipin.sym} -300 60 0 0 {name=p3 lab=FREEZE}
C {opin.sym} 1600 0 0 0 {name=p4 lab=Q0}
C {opin.sym} 1600 20 0 0 {name=p5 lab=Q1}
C {opin.sym} 1600 40 0 0 {name=p6 lab=Q2}
C {opin.sym} 1600 60 0 0 {name=p7 lab=Q3}
C {opin.sym} 1600 80 0 0 {name=p8 lab=Q4}
C {opin.sym} 1600 100 0 0 {name=p9 lab=Q5}
C {opin.sym} 1600 120 0 0 {name=p10 lab=Q6}
C {opin.sym} 1600 140 0 0 {name=p11 lab=Q7}
C {opin.sym} 1600 160 0 0 {name=p12 lab=OVF}
C {opin.sym} 1600 180 0 0 {name=p13 lab=DIR}
C {opin.sym} 1600 200 0 0 {name=p14 lab=TRIM0}
C {opin.sym} 1600 220 0 0 {name=p15 lab=TRIM1}
C {opin.sym} 1600 240 0 0 {name=p16 lab=TRIM2}
C {opin.sym} 1600 260 0 0 {name=p17 lab=TRIM3}
C {opin.sym} 1600 280 0 0 {name=p18 lab=TRIM4}
C {opin.sym} 1600 300 0 0 {name=p19 lab=LOCK}
C {opin.sym} 1600 320 0 0 {name=p20 lab=FLAG}
C {iopin.sym} 1600 340 0 0 {name=p21 lab=VDD}
C {iopin.sym} 1600 360 0 0 {name=p22 lab=VSS}
N 100.0 20.0 120.0 20.0 {lab=DIR}
N 120.0 20.0 120.0 520 {lab=DIR}
N 900.0 240.0 880.0 240.0 {lab=DIR}
N 880.0 240.0 880.0 520 {lab=DIR}
N 1600 180 1580 180 {lab=DIR}
N 1580 180 1580 520 {lab=DIR}
N 120.0 520 1580 520 {lab=DIR}
C {lab_wire.sym} 120.0 520 0 0 {name=l0 lab=DIR}
N -300 0 -280 0 {lab=EN}
N -280 0 -280 540 {lab=EN}
N -100.0 0.0 -120.0 0.0 {lab=EN}
N -120.0 0.0 -120.0 540 {lab=EN}
N 400.0 20.0 380.0 20.0 {lab=EN}
N 380.0 20.0 380.0 540 {lab=EN}
N -280 540 380.0 540 {lab=EN}
C {lab_wire.sym} -280 540 0 0 {name=l1 lab=EN}
N 1100.0 120.0 1120.0 120.0 {lab=FLAG}
N 1120.0 120.0 1120.0 560 {lab=FLAG}
N 1600 320 1570 320 {lab=FLAG}
N 1570 320 1570 560 {lab=FLAG}
N 1120.0 560 1570 560 {lab=FLAG}
C {lab_wire.sym} 1120.0 560 0 0 {name=l2 lab=FLAG}
N -300 60 -270 60 {lab=FREEZE}
N -270 60 -270 580 {lab=FREEZE}
N 900.0 40.0 870.0 40.0 {lab=FREEZE}
N 870.0 40.0 870.0 580 {lab=FREEZE}
N -270 580 870.0 580 {lab=FREEZE}
C {lab_wire.sym} -270 580 0 0 {name=l3 lab=FREEZE}
N 1100.0 100.0 1130.0 100.0 {lab=LOCK}
N 1130.0 100.0 1130.0 600 {lab=LOCK}
N 1600 300 1560 300 {lab=LOCK}
N 1560 300 1560 600 {lab=LOCK}
N 1130.0 600 1560 600 {lab=LOCK}
C {lab_wire.sym} 1130.0 600 0 0 {name=l4 lab=LOCK}
N 600.0 160.0 620.0 160.0 {lab=OVF}
N 620.0 160.0 620.0 620 {lab=OVF}
N 900.0 220.0 860.0 220.0 {lab=OVF}
N 860.0 220.0 860.0 620 {lab=OVF}
N 1600 160 1550 160 {lab=OVF}
N 1550 160 1550 620 {lab=OVF}
N 620.0 620 1550 620 {lab=OVF}
C {lab_wire.sym} 620.0 620 0 0 {name=l5 lab=OVF}
N 600.0 0.0 630.0 0.0 {lab=Q0}
N 630.0 0.0 630.0 640 {lab=Q0}
N 900.0 60.0 850.0 60.0 {lab=Q0}
N 850.0 60.0 850.0 640 {lab=Q0}
N 1600 0 1540 0 {lab=Q0}
N 1540 0 1540 640 {lab=Q0}
N 630.0 640 1540 640 {lab=Q0}
C {lab_wire.sym} 630.0 640 0 0 {name=l6 lab=Q0}
N 600.0 20.0 640.0 20.0 {lab=Q1}
N 640.0 20.0 640.0 660 {lab=Q1}
N 900.0 80.0 840.0 80.0 {lab=Q1}
N 840.0 80.0 840.0 660 {lab=Q1}
N 1600 20 1530 20 {lab=Q1}
N 1530 20 1530 660 {lab=Q1}
N 640.0 660 1530 660 {lab=Q1}
C {lab_wire.sym} 640.0 660 0 0 {name=l7 lab=Q1}
N 600.0 40.0 650.0 40.0 {lab=Q2}
N 650.0 40.0 650.0 680 {lab=Q2}
N 900.0 100.0 830.0 100.0 {lab=Q2}
N 830.0 100.0 830.0 680 {lab=Q2}
N 1600 40 1520 40 {lab=Q2}
N 1520 40 1520 680 {lab=Q2}
N 650.0 680 1520 680 {lab=Q2}
C {lab_wire.sym} 650.0 680 0 0 {name=l8 lab=Q2}
N 600.0 60.0 660.0 60.0 {lab=Q3}
N 660.0 60.0 660.0 700 {lab=Q3}
N 900.0 120.0 820.0 120.0 {lab=Q3}
N 820.0 120.0 820.0 700 {lab=Q3}
N 1600 60 1510 60 {lab=Q3}
N 1510 60 1510 700 {lab=Q3}
N 660.0 700 1510 700 {lab=Q3}
C {lab_wire.sym} 660.0 700 0 0 {name=l9 lab=Q3}
N 600.0 80.0 670.0 80.0 {lab=Q4}
N 670.0 80.0 670.0 720 {lab=Q4}
N 900.0 140.0 810.0 140.0 {lab=Q4}
N 810.0 140.0 810.0 720 {lab=Q4}
N 1600 80 1500 80 {lab=Q4}
N 1500 80 1500 720 {lab=Q4}
N 670.0 720 1500 720 {lab=Q4}
C {lab_wire.sym} 670.0 720 0 0 {name=l10 lab=Q4}
N 600.0 100.0 680.0 100.0 {lab=Q5}
N 680.0 100.0 680.0 740 {lab=Q5}
N 900.0 160.0 800.0 160.0 {lab=Q5}
N 800.0 160.0 800.0 740 {lab=Q5}
N 1600 100 1490 100 {lab=Q5}
N 1490 100 1490 740 {lab=Q5}
N 680.0 740 1490 740 {lab=Q5}
C {lab_wire.sym} 680.0 740 0 0 {name=l11 lab=Q5}
N 600.0 120.0 690.0 120.0 {lab=Q6}
N 690.0 120.0 690.0 760 {lab=Q6}
N 900.0 180.0 790.0 180.0 {lab=Q6}
N 790.0 180.0 790.0 760 {lab=Q6}
N 1600 120 1480 120 {lab=Q6}
N 1480 120 1480 760 {lab=Q6}
N 690.0 760 1480 760 {lab=Q6}
C {lab_wire.sym} 690.0 760 0 0 {name=l12 lab=Q6}
N 600.0 140.0 700.0 140.0 {lab=Q7}
N 700.0 140.0 700.0 780 {lab=Q7}
N 900.0 200.0 780.0 200.0 {lab=Q7}
N 780.0 200.0 780.0 780 {lab=Q7}
N 1600 140 1470 140 {lab=Q7}
N 1470 140 1470 780 {lab=Q7}
N 700.0 780 1470 780 {lab=Q7}
C {lab_wire.sym} 700.0 780 0 0 {name=l13 lab=Q7}
N -300 40 -260 40 {lab=RESET_B}
N -260 40 -260 800 {lab=RESET_B}
N 900.0 20.0 770.0 20.0 {lab=RESET_B}
N 770.0 20.0 770.0 800 {lab=RESET_B}
N -260 800 770.0 800 {lab=RESET_B}
C {lab_wire.sym} -260 800 0 0 {name=l14 lab=RESET_B}
N -300 20 -250 20 {lab=SMP}
N -250 20 -250 820 {lab=SMP}
N 900.0 0.0 760.0 0.0 {lab=SMP}
N 760.0 0.0 760.0 820 {lab=SMP}
N -250 820 760.0 820 {lab=SMP}
C {lab_wire.sym} -250 820 0 0 {name=l15 lab=SMP}
N -100.0 20.0 -130.0 20.0 {lab=TRIM0}
N -130.0 20.0 -130.0 840 {lab=TRIM0}
N 1100.0 0.0 1140.0 0.0 {lab=TRIM0}
N 1140.0 0.0 1140.0 840 {lab=TRIM0}
N 1600 200 1460 200 {lab=TRIM0}
N 1460 200 1460 840 {lab=TRIM0}
N -130.0 840 1460 840 {lab=TRIM0}
C {lab_wire.sym} -130.0 840 0 0 {name=l16 lab=TRIM0}
N -100.0 40.0 -140.0 40.0 {lab=TRIM1}
N -140.0 40.0 -140.0 860 {lab=TRIM1}
N 1100.0 20.0 1150.0 20.0 {lab=TRIM1}
N 1150.0 20.0 1150.0 860 {lab=TRIM1}
N 1600 220 1450 220 {lab=TRIM1}
N 1450 220 1450 860 {lab=TRIM1}
N -140.0 860 1450 860 {lab=TRIM1}
C {lab_wire.sym} -140.0 860 0 0 {name=l17 lab=TRIM1}
N -100.0 60.0 -150.0 60.0 {lab=TRIM2}
N -150.0 60.0 -150.0 880 {lab=TRIM2}
N 1100.0 40.0 1160.0 40.0 {lab=TRIM2}
N 1160.0 40.0 1160.0 880 {lab=TRIM2}
N 1600 240 1440 240 {lab=TRIM2}
N 1440 240 1440 880 {lab=TRIM2}
N -150.0 880 1440 880 {lab=TRIM2}
C {lab_wire.sym} -150.0 880 0 0 {name=l18 lab=TRIM2}
N -100.0 80.0 -160.0 80.0 {lab=TRIM3}
N -160.0 80.0 -160.0 900 {lab=TRIM3}
N 1100.0 60.0 1170.0 60.0 {lab=TRIM3}
N 1170.0 60.0 1170.0 900 {lab=TRIM3}
N 1600 260 1430 260 {lab=TRIM3}
N 1430 260 1430 900 {lab=TRIM3}
N -160.0 900 1430 900 {lab=TRIM3}
C {lab_wire.sym} -160.0 900 0 0 {name=l19 lab=TRIM3}
N -100.0 100.0 -170.0 100.0 {lab=TRIM4}
N -170.0 100.0 -170.0 920 {lab=TRIM4}
N 1100.0 80.0 1180.0 80.0 {lab=TRIM4}
N 1180.0 80.0 1180.0 920 {lab=TRIM4}
N 1600 280 1420 280 {lab=TRIM4}
N 1420 280 1420 920 {lab=TRIM4}
N -170.0 920 1420 920 {lab=TRIM4}
C {lab_wire.sym} -170.0 920 0 0 {name=l20 lab=TRIM4}
N -100.0 120.0 -180.0 120.0 {lab=VDD}
N -180.0 120.0 -180.0 940 {lab=VDD}
N 400.0 40.0 370.0 40.0 {lab=VDD}
N 370.0 40.0 370.0 940 {lab=VDD}
N 900.0 260.0 750.0 260.0 {lab=VDD}
N 750.0 260.0 750.0 940 {lab=VDD}
N 1600 340 1410 340 {lab=VDD}
N 1410 340 1410 940 {lab=VDD}
N -180.0 940 1410 940 {lab=VDD}
C {lab_wire.sym} -180.0 940 0 0 {name=l21 lab=VDD}
N -100.0 140.0 -190.0 140.0 {lab=VSS}
N -190.0 140.0 -190.0 960 {lab=VSS}
N 400.0 60.0 360.0 60.0 {lab=VSS}
N 360.0 60.0 360.0 960 {lab=VSS}
N 900.0 280.0 740.0 280.0 {lab=VSS}
N 740.0 280.0 740.0 960 {lab=VSS}
N 1600 360 1400 360 {lab=VSS}
N 1400 360 1400 960 {lab=VSS}
N -190.0 960 1400 960 {lab=VSS}
C {lab_wire.sym} -190.0 960 0 0 {name=l22 lab=VSS}
N 100.0 0.0 130.0 0.0 {lab=tapb}
N 130.0 0.0 130.0 980 {lab=tapb}
N 400.0 0.0 350.0 0.0 {lab=tapb}
N 350.0 0.0 350.0 980 {lab=tapb}
N 130.0 980 350.0 980 {lab=tapb}
C {lab_wire.sym} 130.0 980 0 0 {name=l23 lab=tapb}
