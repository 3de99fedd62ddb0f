whiga loop: phase margins and loop gains of the residue amplifier in each sub-phase

* The differential loop is broken at the op-amp inputs by Middlebrook's
* method: a series voltage and a shunt current injection in two ac runs, both
* zero at DC, so the operating point is kept. The common-mode loop closes
* inside the op-amp, so its gain is the product of two closed-loop runs: the
* forward gain vout/vctl with a current injected into vctl, and the sense
* ratio vctl/vout with a current injected into the outputs.

.include $ROOT/bench/stage_loop_circuit.inc

.control
set num_threads=1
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

set refused = 0
foreach phase 1 2 3
.include $ROOT/bench/held_point.inc
  if $refused eq 1
    echo "Error: the held operating point of sub-phase $tag is off the transient, no margin printed"
    quit 1
  end

  * differential loop: voltage injection, then current injection
  * A failed meas keeps the value it had, so each crossing starts at 0.
  alter vinjp ac=0.5
  alter vinjn ac=-0.5
  ac dec 20 1k 10g
  let tv = -(v(sump) - v(sumn))/(v(injp) - v(injn))
  set voltage_plot = $curplot
  alter vinjp ac=0
  alter vinjn ac=0
  alter iinjp ac=0.5
  alter iinjn ac=-0.5
  ac dec 20 1k 10g
  let ti = -(i(vinjp) - i(vinjn))/(i(vsensp) - i(vsensn))
  let tv = {$voltage_plot}.tv
  let tdm = (tv*ti - 1)/(tv + ti + 2)
  let mag = db(tdm)
  let ph = 180/pi*cph(tdm)
  let ph = ph - 360*floor((ph[0] + 180)/360)
  let fc_$tag = 0
  meas ac fc_$tag when mag=0 fall=1
  let crossing = fc_$tag
  if crossing eq 0
    echo "Error: the loop gain of sub-phase $tag does not cross 0 dB"
    quit 1
  end
  meas ac phc_$tag find ph at=$&crossing
  let pm = 180 + phc_$tag
  let gain = mag[0]
  let ugf = crossing/1e6
  echo "pm_{$tag}_deg = $&pm"
  echo "t_{$tag}_db = $&gain"
  echo "ugf_{$tag}_mhz = $&ugf"
  alter iinjp ac=0
  alter iinjn ac=0

  * common-mode loop: sense ratio, then forward gain from a current into vctl
  * The input pair's tail closes a weak positive common-mode loop through the
  * summing nodes, so the phase at low frequency is not zero at every corner.
  * The margin takes the phase at crossover wrapped into -360..0 degrees.
  alter icmp ac=1
  alter icmn ac=1
  ac dec 20 1k 10g
  let sense = v(xamp.vctl)/((v(outp) + v(outn))/2)
  set sense_plot = $curplot
  alter icmp ac=0
  alter icmn ac=0
  alter icmv ac=1
  ac dec 20 1k 10g
  let tcm = -{$sense_plot}.sense*((v(outp) + v(outn))/2)/v(xamp.vctl)
  alter icmv ac=0
  let cmag = db(tcm)
  let cph = 180/pi*cph(tcm)
  let cfc_$tag = 0
  meas ac cfc_$tag when cmag=0 fall=1
  let crossing = cfc_$tag
  if crossing eq 0
    echo "Error: the common-mode loop gain of sub-phase $tag does not cross 0 dB"
    quit 1
  end
  meas ac cphc_$tag find cph at=$&crossing
  let cm_pm = 180 + cphc_$tag - 360*ceil(cphc_$tag/360)
  let cm_gain = cmag[0]
  echo "cm_pm_{$tag}_deg = $&cm_pm"
  echo "cm_t_{$tag}_db = $&cm_gain"
  set cm_pm_$tag = "$&cm_pm"
end

* the common-mode row takes the worst sub-phase
let cm_pm_deg = $cm_pm_a
if $cm_pm_b < cm_pm_deg
  let cm_pm_deg = $cm_pm_b
end
if $cm_pm_c < cm_pm_deg
  let cm_pm_deg = $cm_pm_c
end
echo "cm_pm_deg = $&cm_pm_deg"
shell sh $ROOT/bench/cpu_seconds.sh
.endc

.end
