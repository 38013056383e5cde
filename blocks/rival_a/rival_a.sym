v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -70 60 70 {}
T {@symname} -40 -90 0 0 0.2 0.2 {}
T {@name} -40 75 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VDD dir=inout}
L 4 -80 -40 -60 -40 {}
T {VDD} -55 -45 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VSS dir=inout}
L 4 -80 -20 -60 -20 {}
T {VSS} -55 -25 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=EN dir=in}
L 4 -80 0 -60 0 {}
T {EN} -55 -5 0 0 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=Q dir=out}
L 4 80 -10 60 -10 {}
T {Q} 55 -15 0 1 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=CLKO dir=out}
L 4 80 10 60 10 {}
T {CLKO} 55 5 0 1 0.15 0.15 {}
