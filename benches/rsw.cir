gd_rsw alone: drop across the closed drive switch at the range current, the network as its load

* HIGH RANGE
* The pass cascode is a current source into DRV, and the network holds B near VC.
vdd vdd 0 {vdd}
ven en 0 {vdd}
vrange_hi range_hi 0 0
vvc_hi vc_hi 0 0.4
idrv_hi 0 drv_hi 12u
xrsw_hi vdd 0 en range_hi sns_hi drv_hi b_hi b_hi c_hi c_hi gd_rsw
xtnet_hi 0 vc_hi b_hi c_hi a_hi t0_hi t1_hi t2_hi t3_hi t4_hi t5_hi a_hi gd_tnet

* LOW RANGE
vrange_lo range_lo 0 {vdd}
vvc_lo vc_lo 0 0.4
idrv_lo 0 drv_lo 2.06u
xrsw_lo vdd 0 en range_lo sns_lo drv_lo b_lo b_lo c_lo c_lo gd_rsw
xtnet_lo 0 vc_lo b_lo c_lo a_lo t0_lo t1_lo t2_lo t3_lo t4_lo t5_lo a_lo gd_tnet

.control
op
let drop_hi = (v(drv_hi) - v(b_hi)) * 1000
let drop_lo = (v(drv_lo) - v(c_lo)) * 1000
let sense_hi = (v(sns_hi) - v(b_hi)) * 1000
let sense_lo = (v(sns_lo) - v(c_lo)) * 1000
let node_hi = (v(b_hi) - 0.4) * 1000
let node_lo = (v(c_lo) - 0.4) * 1000
let arm_hi = (v(c_hi) - v(b_hi)) * 1000
let arm_lo = (v(c_lo) - v(b_lo)) * 1000
* The open arm B-C carries current only if the low range's node C is driven, about 11 mV at 2 uA.
if abs(arm_hi) > 1 or arm_lo < 5
  echo error: the range current did not reach the node of its range
  quit 1
end
echo drop_hi_mv = $&drop_hi
echo drop_lo_mv = $&drop_lo
echo sense_hi_mv = $&sense_hi
echo sense_lo_mv = $&sense_lo
echo node_hi_mv = $&node_hi
echo node_lo_mv = $&node_lo
.endc
.end
