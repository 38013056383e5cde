* Static check of the noise injection: one inverter self-biased at its trip
* point (Rf out->in, Cin holds the input at AC ground), load Cl.
* mode=noise: .noise with the kit's device noise (output spectrum v(out)).
* mode=tran : the same circuit in .tran (devices noiseless) with one trnoise
*             drain-current source per device, sized by shiver.noise.
$lib
.temp $temp
Vdd vdd 0 $vdd
XMN out in 0 0 sg13_lv_nmos w=$wn l=$l ng=1
XMP out in vdd vdd sg13_lv_pmos w=$wp l=$l ng=1
Rf out in 1e9 noisy=0
Cin in cx 1u
Vx cx 0 dc 0 ac 1
Cl out 0 $cl
$sources
.control
$analysis
.endc
.end
