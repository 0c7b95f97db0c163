gd_tnet alone: transresistance and output resistance in both ranges, trim at the middle code

* T6 is tied to A, the middle code without its switch; T5 to T0 stay open.

* OUTPUT NODE AND VC HELD AT 0.4 V, D GROUNDED
xhi 0 vc_hi b_hi c_hi a_hi t0_hi t1_hi t2_hi t3_hi t4_hi t5_hi a_hi gd_tnet
vvc_hi vc_hi 0 0.4
vout_hi b_hi 0 0.4
xlo 0 vc_lo b_lo c_lo a_lo t0_lo t1_lo t2_lo t3_lo t4_lo t5_lo a_lo gd_tnet
vvc_lo vc_lo 0 0.4
vout_lo c_lo 0 0.4

* OUTPUT NODE FED BY ITS RANGE CURRENT
xrhi 0 vr_hi br_hi cr_hi a_rhi t0_rhi t1_rhi t2_rhi t3_rhi t4_rhi t5_rhi a_rhi gd_tnet
vvr_hi vr_hi 0 0.4
ir_hi 0 br_hi dc 12u ac 1
xrlo 0 vr_lo br_lo cr_lo a_rlo t0_rlo t1_rlo t2_rlo t3_rlo t4_rlo t5_rlo a_rlo gd_tnet
vvr_lo vr_lo 0 0.4
ir_lo 0 cr_lo dc 2.06u ac 1

* LONE UNIT AT A MEAN UNIT VOLTAGE
xunit u 0 0 rppd w=2u l=10.466u b=0 m=1
vunit u 0 0.1

.control
op
let ru = 0.1 / (-i(vunit)) / 1000
let rt_hi = 0.4 / (-i(vout_hi)) / 1000
let rt_lo = 0.4 / (-i(vout_lo)) / 1000
let rt_hi_calc = 24 * ru
let rt_lo_calc = 140 * ru
let rout_hi_calc = ru * 4.8 / 5.8
let rout_lo_calc = 4 * ru + ru * 4.8 / 5.8
let rt_ratio = rt_lo / rt_hi
let rt_ratio_err = (rt_ratio / (35 / 6) - 1) * 100
echo ru_kohm = $&ru
echo rt_hi_kohm = $&rt_hi
echo rt_hi_calc_kohm = $&rt_hi_calc
echo rt_lo_kohm = $&rt_lo
echo rt_lo_calc_kohm = $&rt_lo_calc
echo rout_hi_calc_kohm = $&rout_hi_calc
echo rout_lo_calc_kohm = $&rout_lo_calc
echo rt_ratio = $&rt_ratio
echo rt_ratio_err_pct = $&rt_ratio_err

ac lin 1 1 1
let rout_hi = mag(v(br_hi)) / 1000
let rout_lo = mag(v(cr_lo)) / 1000
echo rout_hi_kohm = $&rout_hi
echo rout_lo_kohm = $&rout_lo
.endc
.end
