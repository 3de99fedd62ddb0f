whiga convert: power-down release, wake conversion, 16 dc inputs, wake input again

.include $ROOT/spice/whiga_stage.spice
.include $ROOT/spice/whiga_adc.spice
.include $ROOT/bench/whiga_ctrl.inc

* clock 40 MHz as controller events, first rising edge at 12.5 ns (see
* whiga_ctrl.inc)
aclk [clk] clock_40mhz
.model clock_40mhz d_source input_file="$ROOT/build/clock_40mhz.txt"
.include $ROOT/bench/convert_supplies.inc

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

.include $ROOT/bench/convert_adc.inc

.control
set num_threads=1
* XSPICE devices cut trtol to 1; 2 costs a third less at tt and ff_hot with
* the codes kept but for inputs near a code edge, while 7 moved codes by one at
* ss_cold (doc/notes/convert_cpu_time.rst).
set xtrtol=2
* The step cap of 2.5 ns is also the d_cosim delay in whiga_ctrl.inc.
tran 2.5n 74.2u

.include $ROOT/bench/convert_waves.inc
shell sh $ROOT/bench/cpu_seconds.sh
.endc
.end
