* Drain-current noise of each inverter device against its gate voltage, the
* drain held at the trip point (Vo) -- for the bias-modulated (cyclostationary)
* trnoise sources of the ring benches.  One .noise (white at $fw, flicker at
* $ff) per gate voltage; per-device values appended to sweep.txt (two rows per step).
$lib
.temp $temp
Vdd vdd 0 $vdd
Vin in 0 dc 0.6 ac 1
Vs out outs 0
Vo outs 0 $vm
H1 hn 0 Vs 1
XMN out in 0 0 sg13_lv_nmos w=$wn l=$l ng=1
XMP out in vdd vdd sg13_lv_pmos w=$wp l=$l ng=1
.control
set appendwrite
foreach vg $vgs
  alter vin dc = $$vg
  noise v(hn) vin dec 1 $ff $fw 1
  setplot previous
  wrdata sweep.txt onoise_n.xmn.nsg13_lv_nmos onoise_n.xmn.nsg13_lv_nmos_flicker onoise_n.xmp.nsg13_lv_pmos onoise_n.xmp.nsg13_lv_pmos_flicker
  setplot const
end
.endc
.end
