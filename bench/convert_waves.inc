* running energy delivered by each source, integrated before resampling
let energy_vdda = integ(v(vdda_src)*(-i(vvdda)))
let energy_vrefp = integ(v(vrefp_src)*(-i(vvrefp)))
let energy_vrefn = integ(v(vrefn_src)*(-i(vvrefn)))
let energy_vcm = integ(v(vcm_src)*(-i(vvcm)))

* samples for the code read-out
let vind = v(vinp)-v(vinn)
let s1_phi1e = v(s1_phi1e)
let valid = v(valid)
let code9 = v(code9)
let code8 = v(code8)
let code7 = v(code7)
let code6 = v(code6)
let code5 = v(code5)
let code4 = v(code4)
let code3 = v(code3)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
let vdda = v(vdda)
linearize vind s1_phi1e valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 energy_vdda energy_vrefp energy_vrefn energy_vcm vdda
set wr_singlescale
set wr_vecnames
wrdata convert.txt vind s1_phi1e valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 energy_vdda energy_vrefp energy_vrefn energy_vcm vdda
