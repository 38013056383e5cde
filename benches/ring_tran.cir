* Ring-oscillator bench (shiver.ringbench): the signed-off block blocks/ring/ring.spice
* (transistors only) between an ideal supply and an observer inverter on `out`.
* mode=power: supply ramps 0 -> VDD in 1 ns (en follows it): start-up, then
*             frequency and current, then a supply step: sensitivity.
* mode=noise: constant supply, one nmos + one pmos drain-current noise source
*             per stage node (sized by shiver.noise, seeded: shiver.noisesrc), edges for the jitter.
$lib
.temp $temp
.include $ringlib
$supply
Ven en 0 dc 0 pwl(0 0 $trise $vdd)
XR en out vdd 0 ring wn=$wn wp=$wp l=$l wn_nand=$wn_nand wp_nand=$wp_nand
XOBN obs out 0 0 sg13_lv_nmos w=$wn l=$l ng=1
XOBP obs out vdd vdd sg13_lv_pmos w=$wp l=$l ng=1
$sources
.control
set wr_singlescale
tran $tmax $tstop 0 $tmax
rusage accept rejected
let ivdd = -i(vdd)
wrdata ring.dat v(out) ivdd
.endc
.end
