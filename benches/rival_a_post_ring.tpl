* rival A after layout: one ring of the EXTRACTED whole core (kpex netlist wrapped by
* blocks/rival_a/layout.py post_netlist, ring nodes reachable as xa.f0.. / xa.s0..),
* noisy transient.  Seeded drain-current noise sources on the ring's three stage outputs
* (shiver.noisesrc, key rival_a|<ring>|post|<corner>|run<k>), sized from .noise exactly as
* benches/rival_a_ring.tpl; none in the core.
* $holdnote
$lib
.temp $temp
.include $netlist
Vdd VDD 0 $vdd
Ven EN 0 $vdd
XA VDD 0 EN Q CLKO rival_a
CQ Q 0 2f
CC CLKO 0 2f
$hold
$sources
.ic v(xa.${p}0)=$vdd v(xa.${p}1)=0 v(xa.${p}2)=$vdd
.control
set wr_singlescale
tran $tstep $tstop 0 $tmax uic
let ivdd = -i(Vdd)
wrdata ring.dat v(xa.${p}2) ivdd
.endc
.end
