bias start-up after power-down release and on a supply ramp with power-down low

* supplies through the same 0.5 Ohm as the converter's benches
vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda 0.5

* power-down released at t = 0
vpd pd_drive 0 pwl(0 {vdd} 200p 0)
rpd pd_drive pd 1k

xbias vdda 0 pd ib1 ib2 vcmi whiga_bias

* op-amp bias diodes
vib1 ib1_load ib1 0
xload1 ib1_load ib1_load vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload2 ib2 ib2 vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vcmi load of two stages, top-plate switches closed
vtop top_drive 0 {vdd}
rtop top_drive top_gate 1k
xtop1 sum1 top_gate vcmi 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop2 sum2 top_gate vcmi 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap1 sum1 0 sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2
xcap2 sum2 0 sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2

* supply ramps of 10 us and 100 ns with power-down held low
* the vcmi load is the two sampling capacitors with their switches taken as closed
vramp_slow vdda_slow_src 0 pwl(0 0 10u {vdd})
rramp_slow vdda_slow_src vdda_slow 0.5
vpd_slow pd_slow_drive 0 0
rpd_slow pd_slow_drive pd_slow 1k
xbias_slow vdda_slow 0 pd_slow ib1_slow ib2_slow vcmi_slow whiga_bias
vib1_slow ib1_slow_load ib1_slow 0
xload1_slow ib1_slow_load ib1_slow_load vdda_slow vdda_slow sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload2_slow ib2_slow ib2_slow vdda_slow vdda_slow sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcap1_slow vcmi_slow 0 sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2
xcap2_slow vcmi_slow 0 sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2

vramp_fast vdda_fast_src 0 pwl(0 0 100n {vdd})
rramp_fast vdda_fast_src vdda_fast 0.5
vpd_fast pd_fast_drive 0 0
rpd_fast pd_fast_drive pd_fast 1k
xbias_fast vdda_fast 0 pd_fast ib1_fast ib2_fast vcmi_fast whiga_bias
vib1_fast ib1_fast_load ib1_fast 0
xload1_fast ib1_fast_load ib1_fast_load vdda_fast vdda_fast sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload2_fast ib2_fast ib2_fast vdda_fast vdda_fast sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcap1_fast vcmi_fast 0 sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2
xcap2_fast vcmi_fast 0 sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2

.save i(vib1) v(vcmi) i(vib1_slow) i(vib1_fast)

* trapezoidal ringing on the ammeter current reads as a 7% error that never settles
.options method=gear

.control
set num_threads=1
tran 2n 15u

let ib1_a = i(vib1)
meas tran ib1_final avg ib1_a from=4.5u to=5u
let settle_error = abs(ib1_a/ib1_final - 1)
meas tran settle_time when settle_error=0.05 cross=last
meas tran vcmi_final avg v(vcmi) from=4.5u to=5u

let settle_us = settle_time*1e6
let ib1_ua = ib1_final*1e6
echo "settle_us = $&settle_us"
echo "ib1_ua = $&ib1_ua"
echo "vcmi_v = $&vcmi_final"

* supply ramp cases, timed from the end of each ramp
* a current already inside the band before the ramp ends reads as zero
let ib1_slow_a = i(vib1_slow)
meas tran ib1_slow_final avg ib1_slow_a from=14.5u to=15u
let slow_error = abs(ib1_slow_a/ib1_slow_final - 1)
meas tran slow_settle_time when slow_error=0.05 cross=last
let ramp_settle_us = (slow_settle_time - 10u)*1e6
if ramp_settle_us < 0
  let ramp_settle_us = 0
end
let ib1_slow_ua = ib1_slow_final*1e6
echo "ramp_settle_us = $&ramp_settle_us"
echo "ramp_ib1_ua = $&ib1_slow_ua"

let ib1_fast_a = i(vib1_fast)
meas tran ib1_fast_final avg ib1_fast_a from=14.5u to=15u
let fast_error = abs(ib1_fast_a/ib1_fast_final - 1)
meas tran fast_settle_time when fast_error=0.05 cross=last
let ramp_fast_settle_us = (fast_settle_time - 100n)*1e6
if ramp_fast_settle_us < 0
  let ramp_fast_settle_us = 0
end
let ib1_fast_ua = ib1_fast_final*1e6
echo "ramp_fast_settle_us = $&ramp_fast_settle_us"
echo "ramp_fast_ib1_ua = $&ib1_fast_ua"
shell sh $ROOT/bench/cpu_seconds.sh
.endc

.end
