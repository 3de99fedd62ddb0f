whiga stage_caps: sampling and feedback capacitance of one stage in phi2

* The summing nodes sit at VCMI's level behind ammeters. A 1 V ac step on
* VCM reaches them through the sampling capacitors (DACZ), one on the outputs
* through the feedback capacitors, so each current is that capacitance at the
* corner, with its wiring and switches. Supplies, references and controls
* come through the source impedances of the other testbenches. The 0 V
* ammeters on the summing nodes are the measurement, and no next stage is
* loaded because the capacitances are read at a node held still.

vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda 0.5
vvcm vcm_src 0 dc 0.9 ac 0
rvcm vcm_src vcm 10
vvrefp vrefp_src 0 1.2
rvrefp vrefp_src vrefp 10
vvrefn vrefn_src 0 0.6
rvrefn vrefn_src vrefn 10
vvcmi vcmi_src 0 0.2
rvcmi vcmi_src vcmi 10
vinp inp_src 0 0.9
rinp inp_src inp 100
vinn inn_src 0 0.9
rinn inn_src inn 100
vsump sump 0 dc 0.2
vsumn sumn 0 dc 0.2
* op-amp outputs, at about the op-amp's closed-loop output resistance
voutp outp_src 0 dc 0.9 ac 0
routp outp_src outp 100
voutn outn_src 0 dc 0.9 ac 0
routn outn_src outn 100
vphi2 phi2_src 0 {vdd}
rphi2 phi2_src phi2 100
vdacz dacz_src 0 {vdd}
rdacz dacz_src dacz 100
vlow low_src 0 0
rlow low_src low 100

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
