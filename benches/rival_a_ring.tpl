* rival A: one ring of the core alone (with its buffer load), noisy transient.
* seeded drain-current noise sources per stage (shiver.noisesrc, key rival_a|<ring>|pre|<corner>|run<k>),
* sized from .noise (shiver.noise); none in the core.
$lib
.temp $temp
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
