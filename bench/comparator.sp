comparator thresholds against the reference ladder

vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda 0.5

* references through the ladder, as in the converter
vrefp vrefp_source 0 1.2
vrefn vrefn_source 0 0.6
rrefp vrefp_source vrefp 10
rrefn vrefn_source vrefn 10
vpd pd_src 0 0
rpd pd_src pd 50
xladder vrefp vrefn vdda 0 pd tapp tapn whiga_ladder

* residue ramps, one decision every 50 ns from 0.5 us, 2.5 mV apart
* the high comparator sees +100 to +200 mV, the low one -100 to -200 mV
vhp high_p_source 0 pwl(0 0.95 0.5u 0.95 2.5u 1.0)
vhn high_n_source 0 pwl(0 0.85 0.5u 0.85 2.5u 0.8)
vlp low_p_source 0 pwl(0 0.85 0.5u 0.85 2.5u 0.8)
vln low_n_source 0 pwl(0 0.95 0.5u 0.95 2.5u 1.0)

* op-amp output impedance and load
rhp high_p_source high_p 1k
rhn high_n_source high_n 1k
rlp low_p_source low_p 1k
rln low_n_source low_n 1k
chp high_p 0 0.5p
chn high_n 0 0.5p
clp low_p 0 0.5p
cln low_n 0 0.5p

vclk clk_source 0 pulse(0 {vdd} 0.5u 200p 200p 24.6n 50n)
rclk clk_source clk 100

* the pair of one stage: the low comparator has its references swapped
xhigh vdda 0 high_p high_n tapp tapn clk high_outp high_outn whiga_comparator
xlow vdda 0 low_p low_n tapn tapp clk low_outp low_outn whiga_comparator

.save v(high_outp) v(low_outp) v(high_p) v(tapp) v(tapn)
* at the default reltol the integration error alone moved the ss_cold threshold by 10 mV
.options method=gear reltol=1e-4 vntol=1e-7

.control
set num_threads=1
tran 0.2n 2.5u

meas tran high_flip when v(high_outp)=0.8 td=0.55u rise=1
meas tran low_flip when v(low_outp)=0.8 td=0.55u fall=1
let tap_difference = v(tapp)-v(tapn)
meas tran tap_mv find tap_difference at=0.4u
meas tran kick_pp pp v(high_p) from=1.5u to=1.55u

let threshold_high_mv = 1e3*(0.1 + (high_flip-0.5u)/2u*0.1)
let threshold_low_mv = -1e3*(0.1 + (low_flip-0.5u)/2u*0.1)
let reference_mv = 1e3*tap_mv
let kickback_mv = 1e3*kick_pp
echo "threshold_high_mv = $&threshold_high_mv"
echo "threshold_low_mv = $&threshold_low_mv"
echo "reference_mv = $&reference_mv"
echo "kickback_mv = $&kickback_mv"
shell sh $ROOT/bench/cpu_seconds.sh
.endc

.end
