* rival C bench: one race (EN low -> high at t_en), transient, optional trnoise
* corner $corner  VDD=$vdd V  T=$temp C   ($note)
$lib
.include sg13g2_stdcell.spice
.temp $temp
.option savecurrents
$core
Vdd VDD 0 $vdd
Ven EN 0 pulse(0 $vdd $t_en 20p 20p 1 2)
Xc EN $qs OVF VDD 0 $cell
.control
$opts
tran $tstep $tstop $tmax
wrdata race.dat v(xc.n0) v(xc.n4) v(xc.tapb) i(Vdd)
$finals
.endc
.end
