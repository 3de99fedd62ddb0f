whiga residue_check: effective loop gain of the 0.4 V pair against a run at ten times tighter tolerances

.include $ROOT/bench/residue_circuit.inc
.include $ROOT/bench/residue_pair.inc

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
set residue_file = residue.txt
.include $ROOT/bench/residue_waves.inc

* every tolerance and the step cap a tenth of the run above
let reltol_tight = reltol_run / 10
let vntol_tight = vntol_run / 10
let abstol_tight = abstol_run / 10
let chgtol_tight = chgtol_run / 10
let step_tight = step_run / 10
option reltol=$&reltol_tight vntol=$&vntol_tight abstol=$&abstol_tight chgtol=$&chgtol_tight method=gear klu
tran $&step_tight 1310n
set residue_file = residue_tight.txt
.include $ROOT/bench/residue_waves.inc
shell sh $ROOT/bench/cpu_seconds.sh
.endc

.end
