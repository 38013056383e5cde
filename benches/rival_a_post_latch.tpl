* rival A after layout: the sampler of the EXTRACTED whole core.  The fast ring is
* broken at f0 (bench source: one PWL edge), so f2 gets its edge through the
* extracted F1/F2 stages and wiring; s2 is driven like benches/rival_a_latch.tpl
* (priming pulse, then a slow ramp).  The decision point is timed at f2's crossing.
$lib
.temp $temp
.include $netlist
Vdd VDD 0 $vdd
Ven EN 0 $vdd
XA VDD 0 EN Q CLKO rival_a
CQ Q 0 2f
CC CLKO 0 2f
Vs2 xa.s2 0 pwl(0 $vdd 2n $vdd 2.1n 0 10n 0 10.1n $vdd 20n $vdd 20.1n 0 30n 0 $tre $vdd)
Vf0 xa.f0 0 pwl(0 $va $tedge $va $tedge2 $vb)
.control
tran 2p $tstop 0 100p
meas tran tclk when v(xa.clk)=$vh rise=2
meas tran tf2 when v(xa.f2)=$vh cross=last
meas tran tq when v(Q)=$vh cross=last
meas tran vqend find v(Q) at=$tstop
.endc
.end
