whiga slew_record: currents of the rising output's second stage in the worst residue step

* python3 -m whiga.slew_record runs this deck on the simulated netlist and
* writes slew_save.inc and slew_currents.inc beside it, with the devices
* found by their terminals

.include $ROOT/bench/residue_circuit.inc
.include $ROOT/bench/slew_steps.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save phi2 phia phib phic phir nphi1e outp outn xamp.gap xamp.gan xamp.vb3
.include slew_save.inc

option reltol=$&reltol_slew vntol=$&vntol_slew abstol=$&abstol_slew chgtol=$&chgtol_slew method=gear klu
tran $&step_slew 1910n
set slew_file = slew.txt
.include $ROOT/bench/slew_waves.inc
.include slew_currents.inc

* the second amplification (-v) raises OUTN, the third (+v) OUTP
meas tran ma_second min ma_n from=912.5n to=1100n
meas tran ma_third min ma_p from=1512.5n to=1700n
meas tran slew_second min slew_n from=912.5n to=1100n
meas tran slew_third min slew_p from=1512.5n to=1700n
echo "ma_second = $&ma_second"
echo "ma_third = $&ma_third"
echo "slew_second = $&slew_second"
echo "slew_third = $&slew_third"
shell sh $ROOT/bench/cpu_seconds.sh
.endc

.end
