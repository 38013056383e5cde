* rival C's whole block, laps of one race, noiseless (shiver.cores.c.block_post.laps):
* the block as netlisted ($what), mos corner $corner  VDD=$vdd V  T=$temp C.
* Bench parts (ideal, not in the block): the supply; EN rising at $t_en s; RESET_B low
* (the loop held in reset: code 16, TRIM4 high), FREEZE and SMP low.  The counter counts
* the laps of the race on tapb; the ring node n0 and the counter's bits are written.
$lib
$include
.temp $temp
Vdd VDD 0 $vdd
Ven EN 0 pulse(0 $vdd $t_en 20p 20p 1 2)
Vrb RESET_B 0 0
Vfz FREEZE 0 0
Vsm SMP 0 0
Xb $conn rival_c_block
.control
tran $tmax $tstop 0 $tmax
wrdata lap.dat v($n0) $qs
.endc
.end
