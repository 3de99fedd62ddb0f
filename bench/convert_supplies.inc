* default tolerances, KLU
.option reltol=1e-3 vntol=1e-6 abstol=1e-12 klu

* supplies and references through their source impedance
vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda 0.5
vvrefp vrefp_src 0 1.2
rvrefp vrefp_src vrefp 20
vvrefn vrefn_src 0 0.6
rvrefn vrefn_src vrefn 20
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 20

* start held high, power-down released at 1 ns
vstart start_src 0 {vddd}
rstart start_src start 50
vpd pd_src 0 pwl(0 {vddd} 1n {vddd} 1.2n 0)
rpd pd_src pd 50
