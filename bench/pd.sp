whiga pd: analog current in power-down with the clock stopped

.include $ROOT/bench/whiga_ctrl.inc

.option reltol=1e-4 abstol=1e-15

* supplies and references through their source impedance
vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda 0.5
vvrefp vrefp_src 0 1.2
rvrefp vrefp_src vrefp 20
vvrefn vrefn_src 0 0.6
rvrefn vrefn_src vrefn 20
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 20
vinp_src vinp_src 0 1.1
rinp vinp_src vinp 100
vinn_src vinn_src 0 0.7
rinn vinn_src vinn 100

* clock stopped low, power-down held, start high; the held clock reaches the
* controller's digital clock node through a bridge
vclk clk_src 0 0
rclk clk_src clk_a 50
aclk [clk_a] [clk] clock_held
.model clock_held adc_bridge in_low={vddd/2} in_high={vddd/2}
vstart start_src 0 {vddd}
rstart start_src start 50
vpd pd_src 0 {vddd}
rpd pd_src pd 50

xctrl clk pd start cmp3 cmp2 cmp1 cmp0
+ s1_phi1 s1_phi1e s1_phi2 s1_phia s1_phib s1_phic s1_phir s1_dacp s1_dacn s1_dacz s1_strobe
+ s2_phi1 s2_phi1e s2_phi2 s2_phia s2_phib s2_phic s2_phir s2_dacp s2_dacn s2_dacz s2_strobe
+ sela pd_a ready valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ whiga_ctrl_cosim vdd={vddd}

* the converter wired block by block, each supply pin through its own ammeter
vamux vdda vdd_mux 0
vas1mdac vdda vdd_s1mdac 0
vas1amp vdda vdd_s1amp 0
vas1cmp vdda vdd_s1cmp 0
vas2mdac vdda vdd_s2mdac 0
vas2amp vdda vdd_s2amp 0
vas2cmp vdda vdd_s2cmp 0
valadder vdda vdd_ladder 0
vabias vdda vdd_bias 0

xmux vdd_mux 0 vinp vinn r2p r2n s1p s1n sela whiga_inmux

xs1mdac vdd_s1mdac 0 s1p s1n s1sump s1sumn r1p r1n vrefp vrefn vcm vcmi
+ s1_phi1 s1_phi1e s1_phi2 s1_dacp s1_dacn s1_dacz whiga_mdac
xs1amp vdd_s1amp 0 s1sumn s1sump r1p r1n vcm vcmi ib1
+ s1_pd_buf s1_pd_b s1_phi1_buf s1_phi1_b s1_phi2_buf s1_phi2_b s1_phia_buf s1_phia_dc s1_phib_buf s1_phib_dc s1_phic_buf s1_phic_dc s1_phir_buf whiga_opamp
xs1drv vdd_s1amp 0 pd_a s1_phi1 s1_phi2 s1_phia s1_phib s1_phic s1_phir
+ s1_pd_buf s1_pd_b s1_phi1_buf s1_phi1_b s1_phi2_buf s1_phi2_b s1_phia_buf s1_phia_dc s1_phib_buf s1_phib_dc s1_phic_buf s1_phic_dc s1_phir_buf whiga_opdrv
xs1high vdd_s1cmp 0 s1p s1n tapp tapn s1_strobe cmp1 cmp1b whiga_comparator
xs1low vdd_s1cmp 0 s1p s1n tapn tapp s1_strobe cmp0 cmp0b whiga_comparator

xs2mdac vdd_s2mdac 0 r1p r1n s2sump s2sumn r2p r2n vrefp vrefn vcm vcmi
+ s2_phi1 s2_phi1e s2_phi2 s2_dacp s2_dacn s2_dacz whiga_mdac
xs2amp vdd_s2amp 0 s2sumn s2sump r2p r2n vcm vcmi ib2
+ s2_pd_buf s2_pd_b s2_phi1_buf s2_phi1_b s2_phi2_buf s2_phi2_b s2_phia_buf s2_phia_dc s2_phib_buf s2_phib_dc s2_phic_buf s2_phic_dc s2_phir_buf whiga_opamp
xs2drv vdd_s2amp 0 pd_a s2_phi1 s2_phi2 s2_phia s2_phib s2_phic s2_phir
+ s2_pd_buf s2_pd_b s2_phi1_buf s2_phi1_b s2_phi2_buf s2_phi2_b s2_phia_buf s2_phia_dc s2_phib_buf s2_phib_dc s2_phic_buf s2_phic_dc s2_phir_buf whiga_opdrv
xs2high vdd_s2cmp 0 r1p r1n tapp tapn s2_strobe cmp3 cmp3b whiga_comparator
xs2low vdd_s2cmp 0 r1p r1n tapn tapp s2_strobe cmp2 cmp2b whiga_comparator

xladder vrefp vrefn vdd_ladder 0 pd_a tapp tapn whiga_ladder
xbias vdd_bias 0 pd_a ib1 ib2 vcmi whiga_bias

.control
set num_threads=1
tran 1n 3u

* average from 2 to 3 us. The blocks start from operation, because pd_a is low
* in the operating point and rises a few nanoseconds into the run, so charge
* they held still decays through leakage in this window and the settled current
* is lower.
let from = 2u
let to = 3u
meas tran i_vdda avg i(vvdda) from=$&from to=$&to
meas tran i_vrefp avg i(vvrefp) from=$&from to=$&to
meas tran i_vrefn avg i(vvrefn) from=$&from to=$&to
meas tran i_vcm avg i(vvcm) from=$&from to=$&to
meas tran i_vinp avg i(vinp_src) from=$&from to=$&to
meas tran i_vinn avg i(vinn_src) from=$&from to=$&to
let idd_na = 1e9*(abs(i_vdda)+abs(i_vrefp)+abs(i_vrefn)+abs(i_vcm)+abs(i_vinp)+abs(i_vinn))
echo "idd_na = $&idd_na"

* breakdown, nA
let vdda_na = 1e9*abs(i_vdda)
let refs_na = 1e9*(abs(i_vrefp)+abs(i_vrefn)+abs(i_vcm))
let inputs_na = 1e9*(abs(i_vinp)+abs(i_vinn))
echo "vdda_na = $&vdda_na"
echo "references_na = $&refs_na"
echo "inputs_na = $&inputs_na"
foreach block mux s1mdac s1amp s1cmp s2mdac s2amp s2cmp ladder bias
  meas tran i_$block avg i(va$block) from=$&from to=$&to
  let block_na = 1e9*i_$block
  echo $block[0]_na = $&block_na
end
shell sh $ROOT/bench/cpu_seconds.sh
.endc
.end
