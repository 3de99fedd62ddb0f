whiga residue: one stage in phi2 between its input and the next stage

.include $ROOT/bench/residue_circuit.inc

* blocks around the op-amp, from their schematics where a configuration
* does not supply them
.include $ROOT/spice/whiga_opdrv.spice
.include $ROOT/spice/whiga_mdac.spice
.include $ROOT/spice/whiga_comparator.spice
.include $ROOT/spice/whiga_ladder.spice
.include $ROOT/spice/whiga_bias.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save phi2 phia phib phic phir nphi1e outp outn sump sumn

option reltol=$&reltol_run vntol=$&vntol_run abstol=$&abstol_run chgtol=$&chgtol_run method=gear klu
tran $&step_run 1310n
* PHIA also covers phi1; the sub-phase phiA is its part inside phi2
let phia = v(phia)*v(phi2)/vecmax(v(phi2))
let phib = v(phib)
let phic = v(phic)
let phir = v(phir)
let phi1e_next = v(nphi1e)
let vo = v(outp) - v(outn)
let ve = v(sump) - v(sumn)
wrdata residue.txt phia phib phic phir phi1e_next vo ve
meas tran vo_a find vo at=499n
meas tran vo_c find vo at=687n
echo "vo_end_a = $&vo_a"
echo "vo_end_c = $&vo_c"
shell sh $ROOT/bench/cpu_seconds.sh
.endc

.end
