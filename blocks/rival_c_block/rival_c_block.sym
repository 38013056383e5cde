v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 340 {}
T {@symname} -75 -45 0 0 0.25 0.25 {}
T {@name} -75 -65 0 0 0.25 0.25 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN dir=in}
L 4 -100 0 -80 0 {}
T {EN} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=SMP dir=in}
L 4 -100 20 -80 20 {}
T {SMP} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=RESET_B dir=in}
L 4 -100 40 -80 40 {}
T {RESET_B} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=FREEZE dir=in}
L 4 -100 60 -80 60 {}
T {FREEZE} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VDD dir=inout}
L 4 -100 80 -80 80 {}
T {VDD} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VSS dir=inout}
L 4 -100 100 -80 100 {}
T {VSS} -75 94 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=Q0 dir=out}
L 4 100 0 80 0 {}
T {Q0} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=Q1 dir=out}
L 4 100 20 80 20 {}
T {Q1} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=Q2 dir=out}
L 4 100 40 80 40 {}
T {Q2} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=Q3 dir=out}
L 4 100 60 80 60 {}
T {Q3} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=Q4 dir=out}
L 4 100 80 80 80 {}
T {Q4} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=Q5 dir=out}
L 4 100 100 80 100 {}
T {Q5} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=Q6 dir=out}
L 4 100 120 80 120 {}
T {Q6} 75 114 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=Q7 dir=out}
L 4 100 140 80 140 {}
T {Q7} 75 134 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=OVF dir=out}
L 4 100 160 80 160 {}
T {OVF} 75 154 0 1 0.2 0.2 {}
B 5 97.5 177.5 102.5 182.5 {name=DIR dir=out}
L 4 100 180 80 180 {}
T {DIR} 75 174 0 1 0.2 0.2 {}
B 5 97.5 197.5 102.5 202.5 {name=TRIM0 dir=out}
L 4 100 200 80 200 {}
T {TRIM0} 75 194 0 1 0.2 0.2 {}
B 5 97.5 217.5 102.5 222.5 {name=TRIM1 dir=out}
L 4 100 220 80 220 {}
T {TRIM1} 75 214 0 1 0.2 0.2 {}
B 5 97.5 237.5 102.5 242.5 {name=TRIM2 dir=out}
L 4 100 240 80 240 {}
T {TRIM2} 75 234 0 1 0.2 0.2 {}
B 5 97.5 257.5 102.5 262.5 {name=TRIM3 dir=out}
L 4 100 260 80 260 {}
T {TRIM3} 75 254 0 1 0.2 0.2 {}
B 5 97.5 277.5 102.5 282.5 {name=TRIM4 dir=out}
L 4 100 280 80 280 {}
T {TRIM4} 75 274 0 1 0.2 0.2 {}
B 5 97.5 297.5 102.5 302.5 {name=LOCK dir=out}
L 4 100 300 80 300 {}
T {LOCK} 75 294 0 1 0.2 0.2 {}
B 5 97.5 317.5 102.5 322.5 {name=FLAG dir=out}
L 4 100 320 80 320 {}
T {FLAG} 75 314 0 1 0.2 0.2 {}
