whiga slew: the worst residue step alone, phiA settling after the opposite residue

.include $ROOT/bench/residue_circuit.inc
.include $ROOT/bench/slew_steps.inc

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
save phi2 phia phib phic phir nphi1e outp outn xamp.gap xamp.gan xamp.vb3

option reltol=$&reltol_slew vntol=$&vntol_slew abstol=$&abstol_slew chgtol=$&chgtol_slew method=gear klu
tran $&step_slew 1910n
set slew_file = slew.txt
.include $ROOT/bench/slew_waves.inc
shell sh $ROOT/bench/cpu_seconds.sh
.endc

.end
