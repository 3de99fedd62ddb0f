whiga noise: input-referred noise estimate of one stage

* An estimate: ngspice has no periodic noise analysis. The op-amp and the
* switch resistances of its phi2 network are taken from .noise in the phiC
* configuration, held as in the loop testbench, and integrated to 100 GHz on
* the next stage's sampling capacitors, which also carries that stage's
* switch noise. The stage's own sampled kT/C comes from two bench RC pairs of
* the sampling capacitance (CS + CF = 0.6 pF a side), so it follows the corner
* temperature. The sampled output is referred to the input by the stage gain
* of 2.
* The holds are noiseless and open in ac, since they stand in for charge.

.include $ROOT/bench/stage_loop_circuit.inc

* kT/C references, isolated from the circuit
rktcp ktcp 0 1k
cktcp ktcp 0 0.6p
rktcn ktcn 0 1k
cktcn ktcn 0 0.6p

.control
set num_threads=1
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
