* The worst residue step alone: the wake of the residue testbench, then a
* 0.5 V residue amplified as +v, -v, +v. Amplification k holds phi1 from
* 112.5 + 600k ns and phi2 from 312.5 + 600k ns, so the second and third
* amplifications each follow the opposite residue.

* input
* A +v residue takes d = +1 and a differential input of 0.55 V, a -v residue
* d = -1 and the negative input. Each input is set during the phi2 before the
* phi1 that samples it.
iinp 0 inp PWL(0 {1.175/100} 350n {1.175/100} 350.2n {0.625/100} 950n {0.625/100} 950.2n {1.175/100})
rinp inp 0 100
iinn 0 inn PWL(0 {0.625/100} 350n {0.625/100} 350.2n {1.175/100} 950n {1.175/100} 950.2n {0.625/100})
rinn inn 0 100

* wake
iphi1w 0 phi1 PWL(0n {vdd/100} 40n {vdd/100} 40.2n 0 50n 0 50.2n {vdd/100} 90n {vdd/100} 90.2n 0)
iphi1ew 0 phi1e PWL(0n {vdd/100} 112.5n {vdd/100} 112.7n 0)
iphi2w 0 phi2 PWL(0n 0 42.5n 0 42.7n {vdd/100} 47.5n {vdd/100} 47.7n 0 95n 0 95.2n {vdd/100} 107.5n {vdd/100} 107.7n 0)
iphiaw 0 phia PWL(0n {vdd/100} 112.5n {vdd/100} 112.7n 0)
iphirw 0 phir PWL(0n {vdd/100} 112.5n {vdd/100} 112.7n 0)
idacz 0 dacz PWL(0n 0 42.5n 0 42.7n {vdd/100} 47.5n {vdd/100} 47.7n 0 95n 0 95.2n {vdd/100} 107.5n {vdd/100} 107.7n 0)
inphi1ew 0 nphi1e PWL(0n {vdd/100} 100n {vdd/100} 100.2n 0 112.5n 0 112.7n {vdd/100} 312.5n {vdd/100} 312.7n 0)
inphi2w 0 nphi2 PWL(0n {vdd/100} 112.5n {vdd/100} 112.7n 0)

* phases, 200 ps edges, period 600 ns
iphi1 0 phi1 PULSE(0 {vdd/100} 112.5n 0.2n 0.2n 187.3n 600n)
iphi1e 0 phi1e PULSE(0 {vdd/100} 112.5n 0.2n 0.2n 174.8n 600n)
iphi2 0 phi2 PULSE(0 {vdd/100} 312.5n 0.2n 0.2n 387.3n 600n)
iphia 0 phia PULSE(0 {vdd/100} 112.5n 0.2n 0.2n 387.3n 600n)
iphib 0 phib PULSE(0 {vdd/100} 512.5n 0.2n 0.2n 87.3n 600n)
iphic 0 phic PULSE(0 {vdd/100} 612.5n 0.2n 0.2n 87.3n 600n)
iphir1 0 phir PULSE(0 {vdd/100} 112.5n 0.2n 0.2n 187.3n 600n)
iphirb 0 phir PULSE(0 {vdd/100} 512.5n 0.2n 0.2n 12.3n 600n)
iphirc 0 phir PULSE(0 {vdd/100} 612.5n 0.2n 0.2n 12.3n 600n)
inphi1e 0 nphi1e PULSE(0 {vdd/100} 312.5n 0.2n 0.2n 374.8n 600n)
inphi2 0 nphi2 PULSE(0 {vdd/100} 112.5n 0.2n 0.2n 187.3n 600n)
rphi1 phi1 0 100
rphi1e phi1e 0 100
rphi2 phi2 0 100
rphia phia 0 100
rphib phib 0 100
rphic phic 0 100
rphir phir 0 100
rdacz dacz 0 100
rnphi1e nphi1e 0 100
rnphi2 nphi2 0 100

* digits: d = +1 for the +v amplifications, -1 for the -v one
idacp 0 dacp PWL(0n 0 312.5n 0 312.7n {vdd/100} 700n {vdd/100} 700.2n 0
+ 1512.5n 0 1512.7n {vdd/100} 1900n {vdd/100} 1900.2n 0)
rdacp dacp 0 100
idacn 0 dacn PWL(0n 0 912.5n 0 912.7n {vdd/100} 1300n {vdd/100} 1300.2n 0)
rdacn dacn 0 100
rpd pd 0 100
rndacp ndacp 0 100
rndacn ndacn 0 100

* tolerances and step cap of the slew run
* The step stays capped at 1 ns. In one mismatch sample at ss_cold the phiA
* tail undershoots to 0.94 mV, and a 2 ns cap took it past 1 mV and the
* settling time 13 ns later.
.control
let reltol_slew = 1e-3
let vntol_slew = 1e-6
let abstol_slew = 1e-12
let chgtol_slew = 1e-14
let step_slew = 1n
.endc
