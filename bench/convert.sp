whiga convert: power-down release, wake conversion, 16 dc inputs, wake input again

.include $ROOT/spice/whiga_stage.spice
.include $ROOT/spice/whiga_adc.spice
.include $ROOT/bench/whiga_ctrl.inc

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

* clock 40 MHz as controller events, first rising edge at 12.5 ns (see
* whiga_ctrl.inc); start held high, power-down released at 1 ns
aclk [clk] clock_40mhz
.model clock_40mhz d_source input_file="$ROOT/build/clock_40mhz.txt"
vstart start_src 0 {vddd}
rstart start_src start 50
vpd pd_src 0 pwl(0 {vddd} 1n {vddd} 1.2n 0)
rpd pd_src pd 50

* input: the wake input, 16 dc inputs over +-0.95 of full scale, the wake input again
* each step lands 1 us before the frame that tracks it (frames every 4 us from ready)
vinp_src vinp_src 0 pwl(
+ 0u 1.00685 4.95u 1.00685 4.96u 0.61500 8.95u 0.61500
+ 8.96u 0.65300 12.95u 0.65300 12.96u 0.69100 16.95u 0.69100
+ 16.96u 0.72900 20.95u 0.72900 20.96u 0.76700 24.95u 0.76700
+ 24.96u 0.80500 28.95u 0.80500 28.96u 0.84300 32.95u 0.84300
+ 32.96u 0.88100 36.95u 0.88100 36.96u 0.91900 40.95u 0.91900
+ 40.96u 0.95700 44.95u 0.95700 44.96u 0.99500 48.95u 0.99500
+ 48.96u 1.03300 52.95u 1.03300 52.96u 1.07100 56.95u 1.07100
+ 56.96u 1.10900 60.95u 1.10900 60.96u 1.14700 64.95u 1.14700
+ 64.96u 1.18500 68.95u 1.18500 68.96u 1.00685 )
vinn_src vinn_src 0 pwl(
+ 0u 0.79315 4.95u 0.79315 4.96u 1.18500 8.95u 1.18500
+ 8.96u 1.14700 12.95u 1.14700 12.96u 1.10900 16.95u 1.10900
+ 16.96u 1.07100 20.95u 1.07100 20.96u 1.03300 24.95u 1.03300
+ 24.96u 0.99500 28.95u 0.99500 28.96u 0.95700 32.95u 0.95700
+ 32.96u 0.91900 36.95u 0.91900 36.96u 0.88100 40.95u 0.88100
+ 40.96u 0.84300 44.95u 0.84300 44.96u 0.80500 48.95u 0.80500
+ 48.96u 0.76700 52.95u 0.76700 52.96u 0.72900 56.95u 0.72900
+ 56.96u 0.69100 60.95u 0.69100 60.96u 0.65300 64.95u 0.65300
+ 64.96u 0.61500 68.95u 0.61500 68.96u 0.79315 )
rinp vinp_src vinp 100
rinn vinn_src vinn 100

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

.control
set num_threads=1
* XSPICE devices cut trtol to 1; 2 costs a third less at tt and ff_hot with
* the codes kept but for inputs near a code edge, while 7 moved codes by one at
* ss_cold (doc/notes/convert_cpu_time.rst).
set xtrtol=2
* The step cap of 2.5 ns is also the d_cosim delay in whiga_ctrl.inc.
tran 2.5n 74.2u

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
shell sh $ROOT/bench/cpu_seconds.sh
.endc
.end
