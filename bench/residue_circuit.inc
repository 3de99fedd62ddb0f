
* The next stage's op-amp outputs are held at VCM through 10 kOhm, as in its phi1.

* supplies, references and controls
* Sources other than VDDA are Norton equivalents: a voltage source's branch
* current cannot converge to abstol 1e-18 behind a small resistor.
vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda 0.5
ivcm 0 vcm {0.9/10}
rvcm vcm 0 10
ivrefp 0 vrefp {1.2/10}
rvrefp vrefp 0 10
ivrefn 0 vrefn {0.6/10}
rvrefn vrefn 0 10

* bias block as in the converter, its second sink into the other op-amp's reference
xbias vdda 0 pd ibias ib2 vcmi whiga_bias
xib2 ib2 ib2 vdda vdda sky130_fd_pr__pfet_01v8 W=14.5 L=1 ad=4.205 as=4.205 pd=29.58 ps=29.58

* stage under test
xmdac vdda 0 inp inn sump sumn outp outn vrefp vrefn vcm vcmi phi1 phi1e phi2 dacp dacn dacz whiga_mdac
xamp vdda 0 sumn sump outp outn vcm vcmi ibias pd_buf pd_b phi1_buf phi1_b phi2_buf phi2_b phia_buf phia_dc phib_buf phib_dc phic_buf phic_dc phir_buf whiga_opamp
xdrv vdda 0 pd phi1 phi2 phia phib phic phir pd_buf pd_b phi1_buf phi1_b phi2_buf phi2_b phia_buf phia_dc phib_buf phib_dc phic_buf phic_dc phir_buf whiga_opdrv
csump sump 0 10f
csumn sumn 0 10f
coutp outp 0 15f
coutn outn 0 15f

* next stage sampling the residue
* Outside its phi1 the next stage holds its plates on VCM through its own phi2 and DACZ.
* Its phi1e drops once in the wake so that the post script sees a whole pulse.
xnext vdda 0 outp outn nsump nsumn noutp noutn vrefp vrefn vcm vcmi phi2 nphi1e nphi2 ndacp ndacn nphi2 whiga_mdac
rnoutp noutp vcm 10k
rnoutn noutn vcm 10k
xladder vrefp vrefn vdda 0 pd tapp tapn whiga_ladder
xnhigh vdda 0 outp outn tapp tapn pd ncmph ncmphb whiga_comparator
xnlow vdda 0 outp outn tapn tapp pd ncmpl ncmplb whiga_comparator

.ic v(outp)=0.9 v(outn)=0.9 v(xamp.vctl)={vdd-1.14}


* tolerances and step cap of the residue run
* residue_check runs again at exactly a tenth of each. Values stay literal here,
* because ngspice reads a dollar sign in an included file as a comment.
.control
let reltol_run = 1e-5
let vntol_run = 1e-11
let abstol_run = 1e-17
let chgtol_run = 1e-17
let step_run = 1n
.endc
