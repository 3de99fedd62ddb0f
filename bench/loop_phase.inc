* ac loop gains and margins of sub-phase $tag at its held point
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
