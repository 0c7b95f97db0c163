Goalder model: the whole circuit on transistors through enable and both range changes

.include $ROOT/spice/goalder_core.spice
.include $ROOT/spice/goalder.spice
.include $ROOT/benches/lanes.inc
.include $ROOT/benches/trim.inc

xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim_in

* ENABLE AT 0.1 US, RANGE 1 FROM 4 US TO 8 US
vdd vdd 0 {vdd}
vref ref 0 {vref}
rref ref vref 10k
ven ens 0 pwl(0 0 0.1u 0 0.1001u 1.2)
ren ens en 1k
vrange rgs 0 pwl(0 0 4u 0 4.0001u 1.2 8u 1.2 8.0001u 0)
rrange rgs range 1k
xdut vdd 0 vref en range trim0 trim1 trim2 trim3 trim4 trim5 trim6 o1 o2 o3 o4 goalder
xl1 o1 vdd lane
xl2 o2 vdd lane
xl3 o3 vdd lane
xl4 o4 vdd lane

.options method=gear
.control
save i(v.xl1.vsense) i(v.xl2.vsense) i(v.xl3.vsense) i(v.xl4.vsense)
tran 2n 12u 0 5n

* SETTLED WINDOWS
meas tran hi_1 avg i(v.xl1.vsense) from=3.5u to=4u
meas tran hi_2 avg i(v.xl2.vsense) from=3.5u to=4u
meas tran hi_3 avg i(v.xl3.vsense) from=3.5u to=4u
meas tran hi_4 avg i(v.xl4.vsense) from=3.5u to=4u
meas tran lo_1 avg i(v.xl1.vsense) from=7.5u to=8u
meas tran lo_2 avg i(v.xl2.vsense) from=7.5u to=8u
meas tran lo_3 avg i(v.xl3.vsense) from=7.5u to=8u
meas tran lo_4 avg i(v.xl4.vsense) from=7.5u to=8u
meas tran back_1 avg i(v.xl1.vsense) from=11.5u to=12u
meas tran back_2 avg i(v.xl2.vsense) from=11.5u to=12u
meas tran back_3 avg i(v.xl3.vsense) from=11.5u to=12u
meas tran back_4 avg i(v.xl4.vsense) from=11.5u to=12u

* LAST TIME OUTSIDE 1% OF THE VALUE EACH STEP SETTLES TO
let enabled = time lt 4u
let down = (time gt 4u) and (time lt 8u)
let up = time gt 8u
let out_hi = (abs(i(v.xl1.vsense) - hi_1) gt 0.01 * hi_1) or (abs(i(v.xl2.vsense) - hi_2) gt 0.01 * hi_2) or (abs(i(v.xl3.vsense) - hi_3) gt 0.01 * hi_3) or (abs(i(v.xl4.vsense) - hi_4) gt 0.01 * hi_4)
let out_lo = (abs(i(v.xl1.vsense) - lo_1) gt 0.01 * lo_1) or (abs(i(v.xl2.vsense) - lo_2) gt 0.01 * lo_2) or (abs(i(v.xl3.vsense) - lo_3) gt 0.01 * lo_3) or (abs(i(v.xl4.vsense) - lo_4) gt 0.01 * lo_4)
let out_back = (abs(i(v.xl1.vsense) - back_1) gt 0.01 * back_1) or (abs(i(v.xl2.vsense) - back_2) gt 0.01 * back_2) or (abs(i(v.xl3.vsense) - back_3) gt 0.01 * back_3) or (abs(i(v.xl4.vsense) - back_4) gt 0.01 * back_4)
let settle_en = vecmax(time * (enabled and out_hi)) - 0.1u
let settle_down = vecmax(time * (down and out_lo)) - 4u
let settle_up = vecmax(time * (up and out_back)) - 8u
echo hi_1 = $&hi_1
echo hi_2 = $&hi_2
echo hi_3 = $&hi_3
echo hi_4 = $&hi_4
echo lo_1 = $&lo_1
echo lo_2 = $&lo_2
echo lo_3 = $&lo_3
echo lo_4 = $&lo_4
echo settle_en_s = $&settle_en
echo settle_down_s = $&settle_down
echo settle_up_s = $&settle_up
.endc
.end
