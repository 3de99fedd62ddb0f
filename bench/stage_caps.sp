whiga stage_caps: sampling and feedback capacitance of one stage in phi2

* The summing nodes sit at VCMI's level behind ammeters. A 1 V ac step on
* VCM reaches them through the sampling capacitors (DACZ), one on the outputs
* through the feedback capacitors, so each current is that capacitance at the
* corner, with its wiring and switches.

vvdda vdda 0 {vdd}
vvcm vcm 0 dc 0.9 ac 0
vvrefp vrefp 0 1.2
vvrefn vrefn 0 0.6
vvcmi vcmi 0 0.2
vinp inp 0 0.9
vinn inn 0 0.9
vsump sump 0 dc 0.2
vsumn sumn 0 dc 0.2
voutp outp 0 dc 0.9 ac 0
voutn outn 0 dc 0.9 ac 0
vphi2 phi2 0 {vdd}
vdacz dacz 0 {vdd}
vlow low 0 0

xmdac vdda 0 inp inn sump sumn outp outn vrefp vrefn vcm vcmi low low phi2 low low dacz whiga_mdac

.control
set num_threads=1
alter vvcm ac=1
ac lin 1 1meg 1meg
let cs_ff = 1e15*(mag(i(vsump)) + mag(i(vsumn)))/2/(2*pi*1e6)
set cs_ff = "$&cs_ff"
alter vvcm ac=0
alter voutp ac=1
alter voutn ac=1
ac lin 1 1meg 1meg
let cf_ff = 1e15*(mag(i(vsump)) + mag(i(vsumn)))/2/(2*pi*1e6)
echo "cs_ff = $cs_ff"
echo "cf_ff = $&cf_ff"
echo
shell sh $ROOT/bench/cpu_seconds.sh
.endc

.end
