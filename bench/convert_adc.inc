* controller
xctrl clk pd start cmp3 cmp2 cmp1 cmp0
+ s1_phi1 s1_phi1e s1_phi2 s1_phia s1_phib s1_phic s1_phir s1_dacp s1_dacn s1_dacz s1_strobe
+ s2_phi1 s2_phi1e s2_phi2 s2_phia s2_phib s2_phic s2_phir s2_dacp s2_dacn s2_dacz s2_strobe
+ sela pd_a ready valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ whiga_ctrl_cosim vdd={vddd}

* converter
xadc vdda 0 vinp vinn vrefp vrefn vcm pd_a sela
+ s1_phi1 s1_phi1e s1_phi2 s1_phia s1_phib s1_phic s1_phir s1_dacp s1_dacn s1_dacz s1_strobe
+ s2_phi1 s2_phi1e s2_phi2 s2_phia s2_phib s2_phic s2_phir s2_dacp s2_dacn s2_dacz s2_strobe
+ cmp3 cmp2 cmp1 cmp0 whiga_adc

.save v(vdda) v(vdda_src) i(vvdda) i(vvrefp) i(vvrefn) i(vvcm) v(vrefp_src) v(vrefn_src) v(vcm_src) v(vinp) v(vinn) v(s1_phi1e) v(valid)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
