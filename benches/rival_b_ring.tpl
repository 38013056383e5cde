* rival B ring bench: one ring of the core (sub-cell $cell from the xschem
* netlist) with its real loads, seeded drain-current sources at every stage
* (shiver.noisesrc, sized from .noise by shiver.noise; none in the noiseless MC),
* free-running from an .ic kick.
* corner $corner  VDD=$vdd V  T=$temp C
$lib
.include $stdcells
.include $core
.temp $temp
Vdd vdd 0 $vdd
$dut
$noise
.ic $ic
.option minbreak=1e-13
.control
tran $tstep $tstop 0 $tmax uic
wrdata ring.dat $nodes i(Vdd)
.endc
.end
