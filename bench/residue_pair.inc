* The 0.4 V pair: a wake, then residues of +0.4 V and -0.4 V.

* input: +0.5 V differential, then -0.5 V from the second phi2 on
iinp 0 inp PWL(0 {1.15/100} 350n {1.15/100} 350.2n {0.65/100})
rinp inp 0 100
iinn 0 inn PWL(0 {0.65/100} 350n {0.65/100} 350.2n {1.15/100})
rinn inn 0 100

* phases, 200 ps edges
* A short wake with two CMFB refreshes (phi1, then phi2 with DACZ, as the
* controller makes them), then two amplifications. The outputs
* and vctl start from .ic values, since vctl has no DC path.
iphi1 0 phi1 PWL(0n {vdd/100} 40n {vdd/100} 40.2n 0 50n 0 50.2n {vdd/100} 90n {vdd/100} 90.2n 0 112.5n 0 112.7n {vdd/100} 300n {vdd/100} 300.2n 0 712.5n 0 712.7n {vdd/100} 900n {vdd/100} 900.2n 0)
rphi1 phi1 0 100
iphi1e 0 phi1e PWL(0n {vdd/100} 287.5n {vdd/100} 287.7n 0 712.5n 0 712.7n {vdd/100} 887.5n {vdd/100} 887.7n 0)
rphi1e phi1e 0 100
iphi2 0 phi2 PWL(0n 0 42.5n 0 42.7n {vdd/100} 47.5n {vdd/100} 47.7n 0 95n 0 95.2n {vdd/100} 107.5n {vdd/100} 107.7n 0 312.5n 0 312.7n {vdd/100} 700n {vdd/100} 700.2n 0 912.5n 0 912.7n {vdd/100} 1300n {vdd/100} 1300.2n 0)
rphi2 phi2 0 100
iphia 0 phia PWL(0n {vdd/100} 500n {vdd/100} 500.2n 0 712.5n 0 712.7n {vdd/100} 1100n {vdd/100} 1100.2n 0)
rphia phia 0 100
iphib 0 phib PWL(0n 0 512.5n 0 512.7n {vdd/100} 600n {vdd/100} 600.2n 0 1112.5n 0 1112.7n {vdd/100} 1200n {vdd/100} 1200.2n 0)
rphib phib 0 100
iphic 0 phic PWL(0n 0 612.5n 0 612.7n {vdd/100} 700n {vdd/100} 700.2n 0 1212.5n 0 1212.7n {vdd/100} 1300n {vdd/100} 1300.2n 0)
rphic phic 0 100
iphir 0 phir PWL(0n {vdd/100} 300n {vdd/100} 300.2n 0 512.5n 0 512.7n {vdd/100} 525n {vdd/100} 525.2n 0 612.5n 0 612.7n {vdd/100} 625n {vdd/100} 625.2n 0 712.5n 0 712.7n {vdd/100} 900n {vdd/100} 900.2n 0 1112.5n 0 1112.7n {vdd/100} 1125n {vdd/100} 1125.2n 0 1212.5n 0 1212.7n {vdd/100} 1225n {vdd/100} 1225.2n 0)
rphir phir 0 100
idacp 0 dacp PWL(0n 0 312.5n 0 312.7n {vdd/100} 700n {vdd/100} 700.2n 0)
rdacp dacp 0 100
idacn 0 dacn PWL(0n 0 912.5n 0 912.7n {vdd/100} 1300n {vdd/100} 1300.2n 0)
rdacn dacn 0 100
idacz 0 dacz PWL(0n 0 42.5n 0 42.7n {vdd/100} 47.5n {vdd/100} 47.7n 0 95n 0 95.2n {vdd/100} 107.5n {vdd/100} 107.7n 0)
rdacz dacz 0 100
rpd pd 0 100
rndacp ndacp 0 100
rndacn ndacn 0 100
inphi1e 0 nphi1e PWL(0n {vdd/100} 100n {vdd/100} 100.2n 0 112.5n 0 112.7n {vdd/100} 687.5n {vdd/100} 687.7n 0 912.5n 0 912.7n {vdd/100} 1287.5n {vdd/100} 1287.7n 0)
rnphi1e nphi1e 0 100
inphi2 0 nphi2 PWL(0n {vdd/100} 300n {vdd/100} 300.2n 0 712.5n 0 712.7n {vdd/100} 900n {vdd/100} 900.2n 0)
rnphi2 nphi2 0 100
