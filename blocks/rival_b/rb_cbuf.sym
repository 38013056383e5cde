v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

B 4 -60 -10 60 120 {}
T {rb_cbuf} -55 -30 0 0 0.25 0.25 {}
B 5 -82.5 7.5 -77.5 12.5 {name=A dir=inout}
L 4 -80 10 -60 10 {}
T {A} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=B dir=inout}
L 4 -80 30 -60 30 {}
T {B} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=CLK dir=inout}
L 4 -80 50 -60 50 {}
T {CLK} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=VDD dir=inout}
L 4 -80 70 -60 70 {}
T {VDD} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=VSS dir=inout}
L 4 -80 90 -60 90 {}
T {VSS} -55 84 0 0 0.15 0.15 {}
