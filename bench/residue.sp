whiga residue: one stage in phi2 between its input and the next stage, three residue steps in both orders

.include $ROOT/bench/residue_circuit.inc
.include $ROOT/bench/residue_steps.inc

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
tran $&step_run 5510n
set residue_file = residue.txt
.include $ROOT/bench/residue_waves.inc
shell sh $ROOT/bench/cpu_seconds.sh
.endc

.end
