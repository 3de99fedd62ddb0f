.subckt whiga_stage VDDA VSSA INP INN OUTP OUTN VREFP VREFN VCM VCMI IBIAS TAPP TAPN PD
+ PHI1 PHI1E PHI2 PHIA PHIB PHIC PHIR DACP DACN DACZ STROBE CMPH CMPL

* residue amplifier
xmdac VDDA VSSA INP INN SUMP SUMN OUTP OUTN VREFP VREFN VCM VCMI PHI1 PHI1E PHI2 DACP DACN DACZ whiga_mdac
* SUMP falls as OUTP rises, so it takes the inverting input
xamp VDDA VSSA SUMN SUMP OUTP OUTN VCM VCMI IBIAS
+ PD_BUF PD_B PHI1_BUF PHI1_B PHI2_BUF PHI2_B PHIA_BUF PHIA_DC PHIB_BUF PHIB_DC PHIC_BUF PHIC_DC PHIR_BUF whiga_opamp
xdrv VDDA VSSA PD PHI1 PHI2 PHIA PHIB PHIC PHIR
+ PD_BUF PD_B PHI1_BUF PHI1_B PHI2_BUF PHI2_B PHIA_BUF PHIA_DC PHIB_BUF PHIB_DC PHIC_BUF PHIC_DC PHIR_BUF whiga_opdrv

* 1.5-bit sub-converter on the voltage being sampled
xhigh VDDA VSSA INP INN TAPP TAPN STROBE CMPH CMPHB whiga_comparator
xlow VDDA VSSA INP INN TAPN TAPP STROBE CMPL CMPLB whiga_comparator

* wire estimates
csump SUMP VSSA 10f
csumn SUMN VSSA 10f
coutp OUTP VSSA 15f
coutn OUTN VSSA 15f
cinp INP VSSA 15f
cinn INN VSSA 15f
ccmph CMPH VSSA 2f
ccmpl CMPL VSSA 2f
.ends
