whiga noise: held residue noise of one stage and input-referred noise estimate

* An estimate: ngspice has no periodic noise analysis. The op-amp and the
* switch resistances of its phi2 network are taken from .noise in the phiC
* configuration, held as in the loop testbench, with the next stage's op-amp
* in its phi1 on the next summing nodes. The figure is the charge that the
* next stage holds when its phi1e opens, and a known-answer sampling network
* in the same run gives the first sample's kT/C at the corner temperature.
* The post script refers both to the input.
* The holds are noiseless and open in ac, since they stand in for charge.

.include $ROOT/bench/stage_sources.inc
.include $ROOT/bench/stage_amplifier.inc
.include $ROOT/bench/stage_holds.inc
.include $ROOT/bench/next_opamp.inc
.include $ROOT/bench/held_charge.inc

.control
set num_threads=1
set next_opamp
* a 1 ns step cap moved no margin by more than 0.002 deg against 0.1 ns
option reltol=1e-5 method=gear klu
save vdda_src vamp#branch outp outn sump sumn xamp.xp xamp.xn xamp.vb3 xamp.tail xamp.gap xamp.gan xamp.gbp xamp.gbn xamp.vctl
tran 0.1n 2390n 0 1n
set tran_plot = $curplot
meas tran vdd_level find v(vdda_src) at=1n
set vdd_level = "$&vdd_level"
let vxcm = (v(xamp.xp) + v(xamp.xn))/2 - v(xamp.vb3)

set refused = 0
set phase = 3
.include $ROOT/bench/held_point.inc
if $refused eq 1
  echo "Error: the held operating point of phiC is off the transient, no noise printed"
  quit 1
end

.include $ROOT/bench/noise_phic.inc
shell sh $ROOT/bench/cpu_seconds.sh
.endc

.end
