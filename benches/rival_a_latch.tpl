* rival A sampler alone (data buffer, clock buffers, TG master-slave DFF, Q buffer):
* the fast ring node f2 is one PWL edge at td_edge, the slow ring node s2 a
* priming pulse and then a slow rising ramp (like the slow ring's own edge).
$lib
.temp $temp
$subckt
Vdd VDD 0 $vdd
Vs2 s2 0 pwl(0 $vdd 2n $vdd 2.1n 0 10n 0 10.1n $vdd 20n $vdd 20.1n 0 30n 0 $tre $vdd)
Vf2 f2 0 pwl(0 $va $tedge $va $tedge2 $vb)
XS VDD 0 f2 s2 Q clk sampler
CQ Q 0 2f
.control
tran 2p $tstop 0 100p
meas tran tclk when v(clk)=$vh rise=2
meas tran tq when v(Q)=$vh cross=last
meas tran vqend find v(Q) at=$tstop
.endc
.end
