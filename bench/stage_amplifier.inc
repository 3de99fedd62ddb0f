* stage under test, with the loop-break sources at the op-amp inputs
xmdac vdda 0 inp inn sump sumn outp outn vrefp vrefn vcm vcmi phi1 phi1e phi2 dacp dacn dacz whiga_mdac
vinjp sump injp dc 0 ac 0
vsensp injp ainn dc 0
iinjp 0 injp dc 0 ac 0
vinjn sumn injn dc 0 ac 0
vsensn injn ainp dc 0
iinjn 0 injn dc 0 ac 0
* op-amp supply through its own source, read by the held-point check
vamp vdda vdda_amp dc 0
xamp vdda_amp 0 ainp ainn outp outn vcm vcmi ibias pd_buf pd_b phi1_buf phi1_b phi2_buf phi2_b phia_buf phia_dc phib_buf phib_dc phic_buf phic_dc phir_buf whiga_opamp
xdrv vdda 0 pd phi1 phi2 phia phib phic phir pd_buf pd_b phi1_buf phi1_b phi2_buf phi2_b phia_buf phia_dc phib_buf phib_dc phic_buf phic_dc phir_buf whiga_opdrv
csump sump 0 10f
csumn sumn 0 10f
coutp outp 0 15f
coutn outn 0 15f
icmp 0 outp dc 0 ac 0
icmn 0 outn dc 0 ac 0

* next stage sampling the residue
xnext vdda 0 outp outn nsump nsumn noutp noutn vrefp vrefn vcm vcmi phi2 nphi1e nphi2 ndac ndac nphi2 whiga_mdac
