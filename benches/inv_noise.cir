* .noise on one inverter biased at its trip point: drain-current noise per device.
* The output is held at the trip point by Vo; the current through Vs is the sum
* of both drain currents, turned into a voltage 1 V/A by H1 so that ngspice's
* per-device output contributions are each device's drain-current noise (A/rtHz).
* XMNB/XMPB: a self-biased (in = out) replica that finds the trip point.
$lib
.temp $temp
Vdd vdd 0 $vdd
Vin in 0 dc 0.6 ac 1
Vs out outs 0
Vo outs 0 0.6
H1 hn 0 Vs 1
XMN out in 0 0 sg13_lv_nmos w=$wn l=$l ng=1
XMP out in vdd vdd sg13_lv_pmos w=$wp l=$l ng=1
XMNB sb sb 0 0 sg13_lv_nmos w=$wn l=$l ng=1
XMPB sb sb vdd vdd sg13_lv_pmos w=$wp l=$l ng=1
.control
op
let vm = v(sb)
print vm
alter vin dc = vm
alter vo dc = vm
op
let id_n = -i(vdd)/2
print id_n
noise v(hn) vin dec $ppd $fmin $fmax 1
setplot previous
wrdata drain_noise.txt onoise_n.xmn.nsg13_lv_nmos onoise_n.xmn.nsg13_lv_nmos_flicker onoise_n.xmp.nsg13_lv_pmos onoise_n.xmp.nsg13_lv_pmos_flicker
.endc
.end
