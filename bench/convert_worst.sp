whiga convert_worst: power-down release, wake conversion, the largest residue steps of both op-amps in both signs, wake input again

.include $ROOT/spice/whiga_stage.spice
.include $ROOT/spice/whiga_adc.spice
.include $ROOT/bench/whiga_ctrl.inc

* clock 40 MHz as controller events, first rising edge at 12.5 ns (see
* whiga_ctrl.inc)
aclk [clk] clock_40mhz
.model clock_40mhz d_source input_file="$ROOT/build/clock_40mhz.txt"
.include $ROOT/bench/convert_supplies.inc

* input: the wake input, six dc inputs, the wake input again
* An op-amp enters phi2 loaded by the other stage's capacitors, which still
* hold the mean of that stage's last sample: the op-amp's previous residue,
* the input ahead of r2, and zero ahead of r1, since stage 2 amplifies stage
* 1's shorted output with d = 0 in slot 0. Each residue thus steps from the
* previous one, by at most 0.675 V with decisions at +-Vref/4, where a
* stored 0.375 V gives 0.15 V and then -0.3 V.
* -+0.498047 V (512 -+ 425 LSB) step stage 1 from r1 = -+0.396 V to
* r3 = +-0.216 V, and -+0.396094 V (512 -+ 338 LSB) step stage 2 from the
* input to r2 = +-0.216 V, 0.612 V each. The voltage whose decision reverses
* the residue lies 42 mV past its threshold, four comparator offset sigmas.
* +-0.57 V are the fit's endpoints and give stage 1's largest r1, +-0.54 V.
* Each follows an input whose r7 is -+0.3 V, the largest step from one
* conversion to the next, should anything outlast slot 0.
* each step lands 1 us before the frame that tracks it (frames every 4 us from ready)
vinp_src vinp_src 0 pwl(
+ 0u 1.00685 4.95u 1.00685 4.96u 0.650977 8.95u 0.650977
+ 8.96u 1.098047 12.95u 1.098047 12.96u 0.61500 16.95u 0.61500
+ 16.96u 1.149023 20.95u 1.149023 20.96u 0.701953 24.95u 0.701953
+ 24.96u 1.18500 28.95u 1.18500 28.96u 1.00685 )
vinn_src vinn_src 0 pwl(
+ 0u 0.79315 4.95u 0.79315 4.96u 1.149023 8.95u 1.149023
+ 8.96u 0.701953 12.95u 0.701953 12.96u 1.18500 16.95u 1.18500
+ 16.96u 0.650977 20.95u 0.650977 20.96u 1.098047 24.95u 1.098047
+ 24.96u 0.61500 28.95u 0.61500 28.96u 0.79315 )
rinp vinp_src vinp 100
rinn vinn_src vinn 100

.include $ROOT/bench/convert_adc.inc

.control
set num_threads=1
* XSPICE devices cut trtol to 1; 2 costs a third less at tt and ff_hot with
* the codes kept but for inputs near a code edge, while 7 moved codes by one at
* ss_cold (doc/notes/convert_cpu_time.rst).
set xtrtol=2
* The step cap of 2.5 ns is also the d_cosim delay in whiga_ctrl.inc.
tran 2.5n 34.2u

.include $ROOT/bench/convert_waves.inc
shell sh $ROOT/bench/cpu_seconds.sh
.endc
.end
