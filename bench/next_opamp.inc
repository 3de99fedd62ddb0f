* next stage's op-amp on the next summing nodes, its bias from ib2

* its own controls, 200 ps edges
* The wake refreshes its CMFB in every cycle, phi1 and phi2 alternating as in
* this stage's wake. From 812.5 ns on it sits in phi1 (outputs shorted, phiR
* and phiA high), and the sources' DC values are that state, so the held point
* leaves them as they are.
vnext_phi1 next_phi1_src 0 dc {vdd} PWL(0n {vdd} 25n {vdd} 25.2n 0 50n 0 50.2n {vdd} 75n {vdd} 75.2n 0 100n 0 100.2n {vdd} 125n {vdd} 125.2n 0 150n 0 150.2n {vdd} 175n {vdd} 175.2n 0 200n 0 200.2n {vdd} 225n {vdd} 225.2n 0 250n 0 250.2n {vdd} 275n {vdd} 275.2n 0 300n 0 300.2n {vdd} 325n {vdd} 325.2n 0 350n 0 350.2n {vdd} 375n {vdd} 375.2n 0 400n 0 400.2n {vdd} 425n {vdd} 425.2n 0 450n 0 450.2n {vdd} 475n {vdd} 475.2n 0 500n 0 500.2n {vdd} 525n {vdd} 525.2n 0 550n 0 550.2n {vdd} 575n {vdd} 575.2n 0 600n 0 600.2n {vdd} 625n {vdd} 625.2n 0 650n 0 650.2n {vdd} 675n {vdd} 675.2n 0 700n 0 700.2n {vdd} 725n {vdd} 725.2n 0 750n 0 750.2n {vdd} 775n {vdd} 775.2n 0 812.5n 0 812.7n {vdd})
rnext_phi1 next_phi1_src next_phi1 100
vnext_phi2 next_phi2_src 0 dc 0 PWL(0n 0 30n 0 30.2n {vdd} 45n {vdd} 45.2n 0 80n 0 80.2n {vdd} 95n {vdd} 95.2n 0 130n 0 130.2n {vdd} 145n {vdd} 145.2n 0 180n 0 180.2n {vdd} 195n {vdd} 195.2n 0 230n 0 230.2n {vdd} 245n {vdd} 245.2n 0 280n 0 280.2n {vdd} 295n {vdd} 295.2n 0 330n 0 330.2n {vdd} 345n {vdd} 345.2n 0 380n 0 380.2n {vdd} 395n {vdd} 395.2n 0 430n 0 430.2n {vdd} 445n {vdd} 445.2n 0 480n 0 480.2n {vdd} 495n {vdd} 495.2n 0 530n 0 530.2n {vdd} 545n {vdd} 545.2n 0 580n 0 580.2n {vdd} 595n {vdd} 595.2n 0 630n 0 630.2n {vdd} 645n {vdd} 645.2n 0 680n 0 680.2n {vdd} 695n {vdd} 695.2n 0 730n 0 730.2n {vdd} 745n {vdd} 745.2n 0 780n 0 780.2n {vdd} 795n {vdd} 795.2n 0)
rnext_phi2 next_phi2_src next_phi2 100
vnext_phia next_phia_src 0 dc {vdd}
rnext_phia next_phia_src next_phia 100
vnext_phib next_phib_src 0 dc 0
rnext_phib next_phib_src next_phib 100
vnext_phic next_phic_src 0 dc 0
rnext_phic next_phic_src next_phic 100
vnext_phir next_phir_src 0 dc {vdd}
rnext_phir next_phir_src next_phir 100

* op-amp, its supply through its own source for the held-point check
vnext_amp vdda vdda_next dc 0
xnamp vdda_next 0 nsumn nsump noutp noutn vcm vcmi ib2 next_pd_buf next_pd_b next_phi1_buf next_phi1_b next_phi2_buf next_phi2_b next_phia_buf next_phia_dc next_phib_buf next_phib_dc next_phic_buf next_phic_dc next_phir_buf whiga_opamp
xndrv vdda 0 pd next_phi1 next_phi2 next_phia next_phib next_phic next_phir next_pd_buf next_pd_b next_phi1_buf next_phi1_b next_phi2_buf next_phi2_b next_phia_buf next_phia_dc next_phib_buf next_phib_dc next_phic_buf next_phic_dc next_phir_buf whiga_opdrv

* wire estimates of the next stage
cnsump nsump 0 10f
cnsumn nsumn 0 10f
cnoutp noutp 0 15f
cnoutn noutn 0 15f

* hold on its CMFB node, which is set by charge in phi1
* As rhvctl, it follows the output common mode and is open in ac and noise runs.
ehncmp hncmp 0 noutp 0 0.5
ehncm hncm hncmp noutn 0 0.5
vhnvctl hnvctl hncm dc 0
rhnvctl xnamp.vctl hnvctl 1e15 ac=1e15 noisy=0

* vectors that the held point reads
.save i(vnext_amp) v(noutp) v(noutn) v(xnamp.xp) v(xnamp.xn) v(xnamp.vctl)
