v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 300 {}
T {@symname} -75 -45 0 0 0.25 0.25 {}
T {@name} -75 -65 0 0 0.25 0.25 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=SMP dir=in}
L 4 -100 0 -80 0 {}
T {SMP} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=RESET_B dir=in}
L 4 -100 20 -80 20 {}
T {RESET_B} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=FREEZE dir=in}
L 4 -100 40 -80 40 {}
T {FREEZE} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=Q0 dir=in}
L 4 -100 60 -80 60 {}
T {Q0} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=Q1 dir=in}
L 4 -100 80 -80 80 {}
T {Q1} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=Q2 dir=in}
L 4 -100 100 -80 100 {}
T {Q2} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=Q3 dir=in}
L 4 -100 120 -80 120 {}
T {Q3} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=Q4 dir=in}
L 4 -100 140 -80 140 {}
T {Q4} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=Q5 dir=in}
L 4 -100 160 -80 160 {}
T {Q5} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=Q6 dir=in}
L 4 -100 180 -80 180 {}
T {Q6} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=Q7 dir=in}
L 4 -100 200 -80 200 {}
T {Q7} -75 194 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=OVF dir=in}
L 4 -100 220 -80 220 {}
T {OVF} -75 214 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=DIR dir=in}
L 4 -100 240 -80 240 {}
T {DIR} -75 234 0 0 0.2 0.2 {}
B 5 -102.5 257.5 -97.5 262.5 {name=VDD dir=inout}
L 4 -100 260 -80 260 {}
T {VDD} -75 254 0 0 0.2 0.2 {}
B 5 -102.5 277.5 -97.5 282.5 {name=VSS dir=inout}
L 4 -100 280 -80 280 {}
T {VSS} -75 274 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=TRIM0 dir=out}
L 4 100 0 80 0 {}
T {TRIM0} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=TRIM1 dir=out}
L 4 100 20 80 20 {}
T {TRIM1} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=TRIM2 dir=out}
L 4 100 40 80 40 {}
T {TRIM2} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=TRIM3 dir=out}
L 4 100 60 80 60 {}
T {TRIM3} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=TRIM4 dir=out}
L 4 100 80 80 80 {}
T {TRIM4} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=LOCK dir=out}
L 4 100 100 80 100 {}
T {LOCK} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=FLAG dir=out}
L 4 100 120 80 120 {}
T {FLAG} 75 114 0 1 0.2 0.2 {}
