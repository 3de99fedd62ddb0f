* supplies and references
vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda 0.5
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 10
vvrefp vrefp_src 0 1.2
rvrefp vrefp_src vrefp 10
vvrefn vrefn_src 0 0.6
rvrefn vrefn_src vrefn 10
vinp inp_src 0 dc 0.65 PWL(0n 1.15 1605n 1.15 1605.2n 0.65)
rinp inp_src inp 100
vinn inn_src 0 dc 1.15 PWL(0n 0.65 1605n 0.65 1605.2n 1.15)
rinn inn_src inn 100

* phases, 200 ps edges, then held for the ac runs
* In the wake phi2 and DACZ come between the phi1 pulses, as the controller
* makes them, so the CMFB refresh charge reaches the sense capacitors.
* Two amplifications follow, to +0.4 V (d = +1) and to -0.4 V (d = -1), in
* the residue testbench's order; the second is held for the ac runs.
vphi1 phi1_src 0 dc 0 PWL(0n {vdd} 25n {vdd} 25.2n 0 50n 0 50.2n {vdd} 75n {vdd} 75.2n 0 100n 0 100.2n {vdd} 125n {vdd} 125.2n 0 150n 0 150.2n {vdd} 175n {vdd} 175.2n 0 200n 0 200.2n {vdd} 225n {vdd} 225.2n 0 250n 0 250.2n {vdd} 275n {vdd} 275.2n 0 300n 0 300.2n {vdd} 325n {vdd} 325.2n 0 350n 0 350.2n {vdd} 375n {vdd} 375.2n 0 400n 0 400.2n {vdd} 425n {vdd} 425.2n 0 450n 0 450.2n {vdd} 475n {vdd} 475.2n 0 500n 0 500.2n {vdd} 525n {vdd} 525.2n 0 550n 0 550.2n {vdd} 575n {vdd} 575.2n 0 600n 0 600.2n {vdd} 625n {vdd} 625.2n 0 650n 0 650.2n {vdd} 675n {vdd} 675.2n 0 700n 0 700.2n {vdd} 725n {vdd} 725.2n 0 750n 0 750.2n {vdd} 775n {vdd} 775.2n 0 812.5n 0 812.7n {vdd} 1200n {vdd} 1200.2n 0 1612.5n 0 1612.7n {vdd} 2000n {vdd} 2000.2n 0 2412.5n 0 2412.7n {vdd})
rphi1 phi1_src phi1 100
vphi1e phi1e_src 0 dc 0 PWL(0n {vdd} 1187.5n {vdd} 1187.7n 0 1612.5n 0 1612.7n {vdd} 1987.5n {vdd} 1987.7n 0 2412.5n 0 2412.7n {vdd})
rphi1e phi1e_src phi1e 100
vphi2 phi2_src 0 dc 0 PWL(0n 0 30n 0 30.2n {vdd} 45n {vdd} 45.2n 0 80n 0 80.2n {vdd} 95n {vdd} 95.2n 0 130n 0 130.2n {vdd} 145n {vdd} 145.2n 0 180n 0 180.2n {vdd} 195n {vdd} 195.2n 0 230n 0 230.2n {vdd} 245n {vdd} 245.2n 0 280n 0 280.2n {vdd} 295n {vdd} 295.2n 0 330n 0 330.2n {vdd} 345n {vdd} 345.2n 0 380n 0 380.2n {vdd} 395n {vdd} 395.2n 0 430n 0 430.2n {vdd} 445n {vdd} 445.2n 0 480n 0 480.2n {vdd} 495n {vdd} 495.2n 0 530n 0 530.2n {vdd} 545n {vdd} 545.2n 0 580n 0 580.2n {vdd} 595n {vdd} 595.2n 0 630n 0 630.2n {vdd} 645n {vdd} 645.2n 0 680n 0 680.2n {vdd} 695n {vdd} 695.2n 0 730n 0 730.2n {vdd} 745n {vdd} 745.2n 0 780n 0 780.2n {vdd} 795n {vdd} 795.2n 0 1212.5n 0 1212.7n {vdd} 1600n {vdd} 1600.2n 0 2012.5n 0 2012.7n {vdd} 2400n {vdd} 2400.2n 0)
rphi2 phi2_src phi2 100
vphia phia_src 0 dc 0 PWL(0n {vdd} 1400n {vdd} 1400.2n 0 1612.5n 0 1612.7n {vdd} 2200n {vdd} 2200.2n 0 2412.5n 0 2412.7n {vdd})
rphia phia_src phia 100
vphib phib_src 0 dc 0 PWL(0n 0 1412.5n 0 1412.7n {vdd} 1500n {vdd} 1500.2n 0 2212.5n 0 2212.7n {vdd} 2300n {vdd} 2300.2n 0)
rphib phib_src phib 100
vphic phic_src 0 dc 0 PWL(0n 0 1512.5n 0 1512.7n {vdd} 1600n {vdd} 1600.2n 0 2312.5n 0 2312.7n {vdd} 2400n {vdd} 2400.2n 0)
rphic phic_src phic 100
vphir phir_src 0 dc 0 PWL(0n {vdd} 1200n {vdd} 1200.2n 0 1412.5n 0 1412.7n {vdd} 1425n {vdd} 1425.2n 0 1512.5n 0 1512.7n {vdd} 1525n {vdd} 1525.2n 0 1612.5n 0 1612.7n {vdd} 2000n {vdd} 2000.2n 0 2212.5n 0 2212.7n {vdd} 2225n {vdd} 2225.2n 0 2312.5n 0 2312.7n {vdd} 2325n {vdd} 2325.2n 0 2412.5n 0 2412.7n {vdd})
rphir phir_src phir 100
vdacp dacp_src 0 dc 0 PWL(0n 0 1212.5n 0 1212.7n {vdd} 1600n {vdd} 1600.2n 0)
rdacp dacp_src dacp 100
vnphi1e nphi1e_src 0 dc 0 PWL(0n {vdd} 1587.5n {vdd} 1587.7n 0 2012.5n 0 2012.7n {vdd} 2387.5n {vdd} 2387.7n 0)
rnphi1e nphi1e_src nphi1e 100
vnphi2 nphi2_src 0 dc 0 PWL(0n {vdd} 1200n {vdd} 1200.2n 0 1612.5n 0 1612.7n {vdd} 2000n {vdd} 2000.2n 0)
rnphi2 nphi2_src nphi2 100
vdacn dacn_src 0 dc 0 PWL(0n 0 2012.5n 0 2012.7n {vdd} 2400n {vdd} 2400.2n 0)
rdacn dacn_src dacn 100
vdacz dacz_src 0 dc 0 PWL(0n 0 30n 0 30.2n {vdd} 45n {vdd} 45.2n 0 80n 0 80.2n {vdd} 95n {vdd} 95.2n 0 130n 0 130.2n {vdd} 145n {vdd} 145.2n 0 180n 0 180.2n {vdd} 195n {vdd} 195.2n 0 230n 0 230.2n {vdd} 245n {vdd} 245.2n 0 280n 0 280.2n {vdd} 295n {vdd} 295.2n 0 330n 0 330.2n {vdd} 345n {vdd} 345.2n 0 380n 0 380.2n {vdd} 395n {vdd} 395.2n 0 430n 0 430.2n {vdd} 445n {vdd} 445.2n 0 480n 0 480.2n {vdd} 495n {vdd} 495.2n 0 530n 0 530.2n {vdd} 545n {vdd} 545.2n 0 580n 0 580.2n {vdd} 595n {vdd} 595.2n 0 630n 0 630.2n {vdd} 645n {vdd} 645.2n 0 680n 0 680.2n {vdd} 695n {vdd} 695.2n 0 730n 0 730.2n {vdd} 745n {vdd} 745.2n 0 780n 0 780.2n {vdd} 795n {vdd} 795.2n 0)
rdacz dacz_src dacz 100
rpd pd 0 100
rndac ndac 0 100

* bias block as in the converter, its second sink ib2 for the next op-amp
xbias vdda 0 pd ibias ib2 vcmi whiga_bias
