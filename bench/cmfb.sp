whiga cmfb: common-mode recovery of a stage from a drifted CMFB node during idle frames

.include $ROOT/spice/whiga_stage.spice

.option reltol=1e-4

* supplies and references through their source impedance
vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda 0.5
vvrefp vrefp_src 0 1.2
rvrefp vrefp_src vrefp 20
vvrefn vrefn_src 0 0.6
rvrefn vrefn_src vrefn 20
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 20
vinp_src vinp_src 0 0.9
rinp vinp_src inp 100
vinn_src vinn_src 0 0.9
rinn vinn_src inn 100
vpd pd_src 0 0
rpd pd_src pd 50

* idle frame of the stage: a sampling slot, then an amplifying slot with DACZ
* 800 ns repeat, 200 ps edges
vphi1 phi1_src 0 pwl(0 0 12.5n 0 12.7n {vdd} 399.8n {vdd} 400n 0 800n 0) r=0
vphi1e phi1e_src 0 pwl(0 0 12.5n 0 12.7n {vdd} 387.3n {vdd} 387.5n 0 800n 0) r=0
vphi2 phi2_src 0 pwl(0 0 412.5n 0 412.7n {vdd} 799.8n {vdd} 800n 0) r=0
vphia phia_src 0 pwl(0 0 12.5n 0 12.7n {vdd} 399.8n {vdd} 400n 0 412.5n 0 412.7n {vdd} 599.8n {vdd} 600n 0 800n 0) r=0
vphib phib_src 0 pwl(0 0 612.5n 0 612.7n {vdd} 699.8n {vdd} 700n 0 800n 0) r=0
vphic phic_src 0 pwl(0 0 712.5n 0 712.7n {vdd} 799.8n {vdd} 800n 0) r=0
vphir phir_src 0 pwl(0 0 12.5n 0 12.7n {vdd} 399.8n {vdd} 400n 0 612.5n 0 612.7n {vdd} 624.8n {vdd} 625n 0
+ 712.5n 0 712.7n {vdd} 724.8n {vdd} 725n 0 800n 0) r=0
vdacz dacz_src 0 pwl(0 0 412.5n 0 412.7n {vdd} 799.8n {vdd} 800n 0) r=0
rphi1 phi1_src phi1 50
rphi1e phi1e_src phi1e 50
rphi2 phi2_src phi2 50
rphia phia_src phia 50
rphib phib_src phib 50
rphic phic_src phic 50
rphir phir_src phir 50
rdacz dacz_src dacz 50
vlow low 0 0

* next stage samples while this one amplifies
vnphi1 nphi1_src 0 pwl(0 0 412.5n 0 412.7n {vdd} 799.8n {vdd} 800n 0) r=0
vnphi1e nphi1e_src 0 pwl(0 0 412.5n 0 412.7n {vdd} 787.3n {vdd} 787.5n 0 800n 0) r=0
rnphi1 nphi1_src nphi1 50
rnphi1e nphi1e_src nphi1e 50

xbias vdda 0 pd ib1 ib2 vcmi whiga_bias
xladder vrefp vrefn vdda 0 pd tapp tapn whiga_ladder
xstage vdda 0 inp inn outp outn vrefp vrefn vcm vcmi ib1 tapp tapn pd
+ phi1 phi1e phi2 phia phib phic phir low low dacz low cmph cmpl whiga_stage
xnext vdda 0 outp outn nsump nsumn nout1 nout2 vrefp vrefn vcm vcmi nphi1 nphi1e low low low low whiga_mdac
xnextcmph vdda 0 outp outn tapp tapn low ncmph ncmphb whiga_comparator
xnextcmpl vdda 0 outp outn tapn tapp low ncmpl ncmplb whiga_comparator
* second op-amp's bias reference
xib2 ib2 ib2 vdda vdda sky130_fd_pr__pfet_01v8 W=14.5 L=1 ad=4.205 as=4.205 pd=29.58 ps=29.58

* the CMFB node starts 0.5 V low, as after a long wait with no refresh
.ic v(xstage.xamp.vctl)=0.5

.control
set num_threads=1
tran 1n 8u
let outcm = (v(outp)+v(outn))/2
meas tran cm_start find outcm at=799n
meas tran cm_frame2 find outcm at=1599n
meas tran cm_frame4 find outcm at=3199n
meas tran cm_frame6 find outcm at=4799n
meas tran cm_end find outcm at=7999n
let cm_error_mv = 1e3*abs(cm_end-0.9)
let cm_start_error_mv = 1e3*abs(cm_start-0.9)
echo "cm_start_error_mv = $&cm_start_error_mv"
echo "cm_error_mv = $&cm_error_mv"
shell sh $ROOT/bench/cpu_seconds.sh
.endc
.end
