* rival A: whole core, noiseless transient: start-up from EN, ring frequencies,
* supply current, bit strobe.  (Noiseless: any "randomness" here is not entropy.)
$lib
.temp $temp
.include $netlist
Vdd VDD 0 $vdd
Ven EN 0 pwl(0 0 $ton 0 $tonr $vdd)
XA VDD 0 EN Q CLKO rival_a
CQ Q 0 2f
CC CLKO 0 2f
.control
set wr_singlescale
tran $tstep $tstop 0 $tstep
let ivdd = -i(Vdd)
wrdata core.dat xa.f2 xa.s2 CLKO Q ivdd
.endc
.end
