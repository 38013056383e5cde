v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

B 4 -60 -10 60 200 {}
T {rb_capture} -55 -30 0 0 0.25 0.25 {}
B 5 -82.5 7.5 -77.5 12.5 {name=f0 dir=inout}
L 4 -80 10 -60 10 {}
T {f0} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=f1 dir=inout}
L 4 -80 30 -60 30 {}
T {f1} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=f2 dir=inout}
L 4 -80 50 -60 50 {}
T {f2} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=f3 dir=inout}
L 4 -80 70 -60 70 {}
T {f3} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=f4 dir=inout}
L 4 -80 90 -60 90 {}
T {f4} -55 84 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=CLK dir=inout}
L 4 -80 110 -60 110 {}
T {CLK} -55 104 0 0 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=BIT dir=inout}
L 4 -80 130 -60 130 {}
T {BIT} -55 124 0 0 0.15 0.15 {}
B 5 -82.5 147.5 -77.5 152.5 {name=VDD dir=inout}
L 4 -80 150 -60 150 {}
T {VDD} -55 144 0 0 0.15 0.15 {}
B 5 -82.5 167.5 -77.5 172.5 {name=VSS dir=inout}
L 4 -80 170 -60 170 {}
T {VSS} -55 164 0 0 0.15 0.15 {}
