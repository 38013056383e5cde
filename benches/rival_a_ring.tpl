* rival A: one ring of the core alone (with its buffer load), noisy transient.
* trnoise drain-current sources per stage sized from .noise (shiver.noise); none in the core.
$lib
.temp $temp
.option seed=$seed
$subckt
Vdd VDD 0 $vdd
Ven EN 0 $vdd
XR VDD 0 EN out ring
$sources
.ic v(xr.n0)=$vdd v(xr.n1)=0 v(xr.n2)=$vdd
.control
set wr_singlescale
tran $tstep $tstop 0 $tmax uic
let ivdd = -i(Vdd)
wrdata ring.dat v(xr.n2) ivdd
.endc
.end
