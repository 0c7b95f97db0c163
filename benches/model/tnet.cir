Goalder model: gd_tnet transresistance and output resistance in both ranges

* OUTPUT NODE AT VC AND 1 MV ABOVE, D GROUNDED
vvc vc 0 {vref}
xhi 0 vc b_hi c_hi gd_tnet
vhi b_hi 0 {vref}
xhi2 0 vc b_hi2 c_hi2 gd_tnet
vhi2 b_hi2 0 {vref + 1m}
xlo 0 vc b_lo c_lo gd_tnet
vlo c_lo 0 {vref}
xlo2 0 vc b_lo2 c_lo2 gd_tnet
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
