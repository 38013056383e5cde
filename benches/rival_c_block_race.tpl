* rival C's whole block, one noiseless race at a preset trim code (shiver.cores.c.block_race):
* the block as netlisted ($what: $netname), mos corner $corner  VDD=$vdd V  T=$temp C, code $code.
* Bench parts (ideal, not in the block): the supply; RESET_B high; SMP low (no loop clock:
* the loop's flops keep their preset); FREEZE high; EN rising at $t_en s.
* Loop preset: .ic on the slave-latch nodes of the loop's sg13g2_dfrbpq_1 (net5 = Q, net2 and
* net1 = not Q; the slave holds while SMP is low), the code with its MSB stored inverted,
* the vote flop 0 as after reset; TRIM0..4 are read back from the run.
* Stops: the watchdog (as rival_c_tran.tpl: w1 (w2) charges while n0 is low (high), reset
* while n0 is high (low) or EN is low; 0.5 V = n0 idle for $t_idle s: collapse); the lap stop
* (the counter's bit $stopq rises: $laps laps counted; OVF = the 256-lap hard stop); tstop
* $tstop s is only a backstop ($laps laps at $lap_max s each), never reached by a sound run.
$lib
$include
.temp $temp
* operating point: source stepping at once (as rival_c_tune_tl.tpl: gmin stepping is slow on the loop)
.option gminsteps=0
Vdd VDD 0 $vdd
Ven EN 0 pulse(0 $vdd $t_en 20p 20p 1 2)
Vrb RESET_B 0 $vdd
Vfz FREEZE 0 $vdd
Vsm SMP 0 0
Xb $conn rival_c_block
Cw1 w1 0 1p
Rw1 w1 0 1Meg
Iw1 0 w1 dc $iwd
Bw1 w1 0 i = v(w1)*0.1*(1.5 - v(EN)/$vdd + tanh((v($n0)-$vdd/2)/0.05)/2)
Cw2 w2 0 1p
Rw2 w2 0 1Meg
Iw2 0 w2 dc $iwd
Bw2 w2 0 i = v(w2)*0.1*(1.5 - v(EN)/$vdd - tanh((v($n0)-$vdd/2)/0.05)/2)
$ic
.control
stop when v(w1) > 0.5
stop when v(w2) > 0.5
stop when v($stopq) > $vhalf
tran $tmax $tstop 0 $tmax
wrdata race.dat $nodes
.endc
.end
