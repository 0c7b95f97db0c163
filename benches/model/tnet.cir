Goalder model: gd_tnet transresistance and output resistance in both ranges

.include $ROOT/benches/trim.inc

* TRIM AT THE RUN'S CODE, THROUGH THE SWITCHES
vdd vdd 0 {vdd}
xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim_in

* OUTPUT NODE AT VC AND 1 MV ABOVE, D GROUNDED
vvc vc 0 {vref}
xhi 0 vc b_hi c_hi a_hi t0_hi t1_hi t2_hi t3_hi t4_hi t5_hi t6_hi gd_tnet
xtrim_hi vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 a_hi t0_hi t1_hi t2_hi t3_hi t4_hi t5_hi t6_hi gd_trim
vhi b_hi 0 {vref}
xhi2 0 vc b_hi2 c_hi2 a_hi2 t0_hi2 t1_hi2 t2_hi2 t3_hi2 t4_hi2 t5_hi2 t6_hi2 gd_tnet
xtrim_hi2 vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 a_hi2 t0_hi2 t1_hi2 t2_hi2 t3_hi2 t4_hi2 t5_hi2 t6_hi2 gd_trim
vhi2 b_hi2 0 {vref + 1m}
xlo 0 vc b_lo c_lo a_lo t0_lo t1_lo t2_lo t3_lo t4_lo t5_lo t6_lo gd_tnet
xtrim_lo vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 a_lo t0_lo t1_lo t2_lo t3_lo t4_lo t5_lo t6_lo gd_trim
vlo c_lo 0 {vref}
xlo2 0 vc b_lo2 c_lo2 a_lo2 t0_lo2 t1_lo2 t2_lo2 t3_lo2 t4_lo2 t5_lo2 t6_lo2 gd_tnet
xtrim_lo2 vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 a_lo2 t0_lo2 t1_lo2 t2_lo2 t3_lo2 t4_lo2 t5_lo2 t6_lo2 gd_trim
vlo2 c_lo2 0 {vref + 1m}

.control
op
let rt_hi = v(vc) / (-i(vhi))
let rt_lo = v(vc) / (-i(vlo))
let rout_hi = 1m / (i(vhi) - i(vhi2))
let rout_lo = 1m / (i(vlo) - i(vlo2))
echo rt_hi_ohm = $&rt_hi
echo rt_lo_ohm = $&rt_lo
echo rout_hi_ohm = $&rout_hi
echo rout_lo_ohm = $&rout_lo
.endc
.end
