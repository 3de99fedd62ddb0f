* transient of the loop circuit to the held amplification, and its figures
* a 1 ns step cap moved no margin by more than 0.002 deg against 0.1 ns
option reltol=1e-5 method=gear klu
save vdda_src vamp#branch injp injn vinjp#branch vinjn#branch vsensp#branch vsensn#branch outp outn sump sumn xamp.xp xamp.xn xamp.vb3 xamp.tail xamp.gap xamp.gan xamp.gbp xamp.gbn xamp.gcp xamp.gcn xamp.vctl
tran 0.1n 2390n 0 1n
set tran_plot = $curplot
meas tran vdd_level find v(vdda_src) at=1n
set vdd_level = "$&vdd_level"
let vxcm = (v(xamp.xp) + v(xamp.xn))/2 - v(xamp.vb3)
let vocm = (v(outp) + v(outn))/2

* output common mode from the railed start through the wake
meas tran cm_start_v find vocm at=2n
meas tran cm_wake_v find vocm at=790n
echo "cm_start_v = $&cm_start_v"
echo "cm_wake_v = $&cm_wake_v"

* second-stage gate drives at the sub-phase ends of both amplifications
* The difference of the two takes the part that is odd in the signal, the
* one that acts as a gain error. Each drive is referred to MA's at the end of
* phiA, so it is the share of the output that the device still has to supply.
let gate_a = v(xamp.gap) - v(xamp.gan)
let gate_b = v(xamp.gbp) - v(xamp.gbn)
let gate_c = v(xamp.gcp) - v(xamp.gcn)
meas tran gate_a_first find gate_a at=1399n
meas tran gate_b_first find gate_b at=1499n
meas tran gate_c_first find gate_c at=1585n
meas tran gate_a_second find gate_a at=2199n
meas tran gate_b_second find gate_b at=2299n
meas tran gate_c_second find gate_c at=2385n
let drive_b = (gate_b_first - gate_b_second)/(gate_a_first - gate_a_second)
let drive_c = (gate_c_first - gate_c_second)/(gate_a_first - gate_a_second)
echo "drive_b_ratio = $&drive_b"
echo "drive_c_ratio = $&drive_c"

* summing-node difference at the end of phiA and 10 ns after each phiR pulse,
* referred to the end of phiA, where the deficit is 1/(1 + TA)
let sum_diff = v(sump) - v(sumn)
meas tran sum_a_first find sum_diff at=1399n
meas tran sum_b_first find sum_diff at=1435n
meas tran sum_c_first find sum_diff at=1535n
meas tran sum_a_second find sum_diff at=2199n
meas tran sum_b_second find sum_diff at=2235n
meas tran sum_c_second find sum_diff at=2335n
let start_b = (sum_b_first - sum_b_second)/(sum_a_first - sum_a_second)
let start_c = (sum_c_first - sum_c_second)/(sum_a_first - sum_a_second)
echo "start_b_ratio = $&start_b"
echo "start_c_ratio = $&start_c"
