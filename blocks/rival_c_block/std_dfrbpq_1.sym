v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @@Q @@CLK @@D @@RESET_B @VDD @VSS @prefix\\\\dfrbpq_1"
template="name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ "
}
V {}
S {}
E {}
B 4 -80 -20 80 60 {}
T {sg13g2_dfrbpq_1} -75 -45 0 0 0.25 0.25 {}
T {@name} -75 -65 0 0 0.25 0.25 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CLK dir=in}
L 4 -100 0 -80 0 {}
T {CLK} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=D dir=in}
L 4 -100 20 -80 20 {}
T {D} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=RESET_B dir=in}
L 4 -100 40 -80 40 {}
T {RESET_B} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=Q dir=out}
L 4 100 0 80 0 {}
T {Q} 75 -6 0 1 0.2 0.2 {}
