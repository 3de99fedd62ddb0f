* Three residue steps of 0.3, 0.4 and 0.5 V, each amplified as +v, -v, +v,
* so that every step gives a pair in both orders. The wake is that of the
* 0.4 V pair. Amplification k holds phi1 from 112.5 + 600k ns and phi2 from
* 312.5 + 600k ns, so the periodic phases are pulse trains added to the wake's
* own pulses.

* input
* A +v residue takes d = +1 and a differential input of (v + 0.6)/2, a -v
* residue d = -1 and the negative input. Each input is set during the phi2
* before the phi1 that samples it.
iinp 0 inp PWL(0 {1.125/100} 350n {1.125/100} 350.2n {0.675/100} 950n {0.675/100} 950.2n {1.125/100}
+ 1550n {1.125/100} 1550.2n {1.15/100} 2150n {1.15/100} 2150.2n {0.65/100} 2750n {0.65/100} 2750.2n {1.15/100}
+ 3350n {1.15/100} 3350.2n {1.175/100} 3950n {1.175/100} 3950.2n {0.625/100} 4550n {0.625/100} 4550.2n {1.175/100})
rinp inp 0 100
iinn 0 inn PWL(0 {0.675/100} 350n {0.675/100} 350.2n {1.125/100} 950n {1.125/100} 950.2n {0.675/100}
+ 1550n {0.675/100} 1550.2n {0.65/100} 2150n {0.65/100} 2150.2n {1.15/100} 2750n {1.15/100} 2750.2n {0.65/100}
+ 3350n {0.65/100} 3350.2n {0.625/100} 3950n {0.625/100} 3950.2n {1.175/100} 4550n {1.175/100} 4550.2n {0.625/100})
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

* digits: d = +1 for the +v amplifications, -1 for the -v ones
idacp 0 dacp PWL(0n 0 312.5n 0 312.7n {vdd/100} 700n {vdd/100} 700.2n 0
+ 1512.5n 0 1512.7n {vdd/100} 1900n {vdd/100} 1900.2n 0 2112.5n 0 2112.7n {vdd/100} 2500n {vdd/100} 2500.2n 0
+ 3312.5n 0 3312.7n {vdd/100} 3700n {vdd/100} 3700.2n 0 3912.5n 0 3912.7n {vdd/100} 4300n {vdd/100} 4300.2n 0
+ 5112.5n 0 5112.7n {vdd/100} 5500n {vdd/100} 5500.2n 0)
rdacp dacp 0 100
idacn 0 dacn PWL(0n 0 912.5n 0 912.7n {vdd/100} 1300n {vdd/100} 1300.2n 0
+ 2712.5n 0 2712.7n {vdd/100} 3100n {vdd/100} 3100.2n 0 4512.5n 0 4512.7n {vdd/100} 4900n {vdd/100} 4900.2n 0)
rdacn dacn 0 100
rpd pd 0 100
rndacp ndacp 0 100
rndacn ndacn 0 100
