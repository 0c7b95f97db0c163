Goalder rangestep: output settling after RANGE steps from high to low and back

.include ../spice/goalder_core.spice
.include ../spice/goalder.spice
.include lanes.inc
.include trim.inc

xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim_in

* RANGE 0 UNTIL 4 US, 1 UNTIL 8 US, THEN 0
vdd vdd 0 {vdd}
vref ref 0 0.4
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

meas tran lo1 avg i(v.xl1.vsense) from=7.5u to=8u
meas tran lo2 avg i(v.xl2.vsense) from=7.5u to=8u
meas tran lo3 avg i(v.xl3.vsense) from=7.5u to=8u
meas tran lo4 avg i(v.xl4.vsense) from=7.5u to=8u
meas tran hi1 avg i(v.xl1.vsense) from=11.5u to=12u
meas tran hi2 avg i(v.xl2.vsense) from=11.5u to=12u
meas tran hi3 avg i(v.xl3.vsense) from=11.5u to=12u
meas tran hi4 avg i(v.xl4.vsense) from=11.5u to=12u

* LAST TIME OUTSIDE 1% OF THE NEW VALUE, WITHIN EACH STEP'S INTERVAL
let down = (time gt 4u) and (time lt 8u)
let up = time gt 8u
let bad_lo = (abs(i(v.xl1.vsense) - lo1) gt 0.01 * lo1) or (abs(i(v.xl2.vsense) - lo2) gt 0.01 * lo2) or (abs(i(v.xl3.vsense) - lo3) gt 0.01 * lo3) or (abs(i(v.xl4.vsense) - lo4) gt 0.01 * lo4)
let bad_hi = (abs(i(v.xl1.vsense) - hi1) gt 0.01 * hi1) or (abs(i(v.xl2.vsense) - hi2) gt 0.01 * hi2) or (abs(i(v.xl3.vsense) - hi3) gt 0.01 * hi3) or (abs(i(v.xl4.vsense) - hi4) gt 0.01 * hi4)
let settle_down = (vecmax(time * (down and bad_lo)) - 4u) * 1e6
let settle_up = (vecmax(time * (up and bad_hi)) - 8u) * 1e6
echo settle_down_us = $&settle_down
echo settle_up_us = $&settle_up

* CURVES FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata rangestep.data i(v.xl1.vsense) i(v.xl2.vsense) i(v.xl3.vsense) i(v.xl4.vsense)
.endc
.end
