* rival C bench: one race (EN low -> high at t_en), transient, optional seeded noise sources
* corner $corner  VDD=$vdd V  T=$temp C   ($note)
* Bench-only watchdog (ideal elements, not in the core): w1 (w2) charges while
* n0 is low (high) and is reset while n0 is high (low) or EN is low; the
* transient stops when either reaches 0.5 V, i.e. n0 has held one level for
* t_idle: the race has collapsed (or never started).
$lib
.include sg13g2_stdcell.spice
.temp $temp
$core
Vdd VDD 0 $vdd
Ven EN 0 pulse(0 $vdd $t_en 20p 20p 1 2)
Xc EN $qs OVF ${extra}VDD 0 $cell
Cw1 w1 0 1p
Rw1 w1 0 1Meg
Iw1 0 w1 dc $iwd
Bw1 w1 0 i = v(w1)*0.1*(1.5 - v(EN)/$vdd + tanh((v(xc.n0)-$vdd/2)/0.05)/2)
Cw2 w2 0 1p
Rw2 w2 0 1Meg
Iw2 0 w2 dc $iwd
Bw2 w2 0 i = v(w2)*0.1*(1.5 - v(EN)/$vdd - tanh((v(xc.n0)-$vdd/2)/0.05)/2)
.control
$opts
stop when v(w1) > 0.5
stop when v(w2) > 0.5
tran $tstep $tstop $tmax
wrdata race.dat v(xc.n0) v(xc.n4) v(xc.tapb) i(Vdd)
$finals
.endc
.end
