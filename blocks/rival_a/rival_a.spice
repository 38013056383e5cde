* rival A core: dual-oscillator sampling TRNG (written by shiver.rival_a.write_netlist)
.subckt rival_a VDD VSS EN Q CLKO
* fast ring (3 stages) -> f2
XNF0a f0 EN F0_x VSS sg13_lv_nmos w=0.3u l=0.2u ng=1
XNF0b F0_x f2 VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=1
XPF0a f0 EN VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1
XPF0b f0 f2 VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1
XNF1 f1 f0 VSS VSS sg13_lv_nmos w=0.15u l=0.2u ng=1
XPF1 f1 f0 VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1
XNF2 f2 f1 VSS VSS sg13_lv_nmos w=0.15u l=0.2u ng=1
XPF2 f2 f1 VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1
* slow, jittery ring (3 stages, long L) -> s2
XNS0a s0 EN S0_x VSS sg13_lv_nmos w=0.3u l=12u ng=1
XNS0b S0_x s2 VSS VSS sg13_lv_nmos w=0.3u l=12u ng=1
XPS0a s0 EN VDD VDD sg13_lv_pmos w=0.15u l=12u ng=1
XPS0b s0 s2 VDD VDD sg13_lv_pmos w=0.15u l=12u ng=1
XNS1 s1 s0 VSS VSS sg13_lv_nmos w=0.15u l=12u ng=1
XPS1 s1 s0 VDD VDD sg13_lv_pmos w=0.15u l=12u ng=1
XNS2 s2 s1 VSS VSS sg13_lv_nmos w=0.15u l=12u ng=1
XPS2 s2 s1 VDD VDD sg13_lv_pmos w=0.15u l=12u ng=1
* buffers: fast data d (= not f2); sharp clock from s2 via two inverters (cb2), then
* clkb = inv(cb2) and clk = cb2 through an always-on TG matched to that inverter,
* so both devices of each DFF transmission gate switch together
XNBD d f2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPBD d f2 VDD VDD sg13_lv_pmos w=0.65u l=0.13u ng=1
XNBC1 cb1 s2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPBC1 cb1 s2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNBC2 cb2 cb1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPBC2 cb2 cb1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNBC3 cb3 cb2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPBC3 cb3 cb2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNBC4 cb4 cb3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPBC4 cb4 cb3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XNBCK clkb cb4 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
XPBCK clkb cb4 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
XNBCT clk VDD cb4 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
XPBCT clk VSS cb4 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
* static TG master-slave DFF: master transparent while clk low, Q on rising clk
XNTM m1 clkb d VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPTM m1 clk d VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNM1 m2 m1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPM1 m2 m1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNM2 m3 m2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPM2 m3 m2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNTMK m1 clk m3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPTMK m1 clkb m3 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNTS s1q clk m2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPTS s1q clkb m2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNSL1 qb s1q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPSL1 qb s1q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNSL2 s3q qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPSL2 s3q qb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNTSK s1q clkb s3q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPTSK s1q clk s3q VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNOQ Q qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPOQ Q qb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNOC CLKO cb3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPOC CLKO cb3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends rival_a
