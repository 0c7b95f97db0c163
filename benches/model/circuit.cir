Goalder model: the whole circuit on transistors through enable, both range changes and a trim step

.include $ROOT/spice/goalder_core.spice
.include $ROOT/spice/goalder.spice
.include $ROOT/benches/lanes.inc

* TRIM CODE FROM TRIM_CODE TO TRIM_TO AT 12 US
* The bench gives both codes; the deck has no default, so that a code left out stops the run.
.func trim_bit(code, weight) {1.2 * (floor(code / weight) - 2 * floor(code / (2 * weight)))}
.subckt trim_step TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
vb0 b0 0 pwl(0 {trim_bit(trim_code, 1)} 12u {trim_bit(trim_code, 1)} 12.0001u {trim_bit(trim_to, 1)})
vb1 b1 0 pwl(0 {trim_bit(trim_code, 2)} 12u {trim_bit(trim_code, 2)} 12.0001u {trim_bit(trim_to, 2)})
vb2 b2 0 pwl(0 {trim_bit(trim_code, 4)} 12u {trim_bit(trim_code, 4)} 12.0001u {trim_bit(trim_to, 4)})
vb3 b3 0 pwl(0 {trim_bit(trim_code, 8)} 12u {trim_bit(trim_code, 8)} 12.0001u {trim_bit(trim_to, 8)})
vb4 b4 0 pwl(0 {trim_bit(trim_code, 16)} 12u {trim_bit(trim_code, 16)} 12.0001u {trim_bit(trim_to, 16)})
vb5 b5 0 pwl(0 {trim_bit(trim_code, 32)} 12u {trim_bit(trim_code, 32)} 12.0001u {trim_bit(trim_to, 32)})
vb6 b6 0 pwl(0 {trim_bit(trim_code, 64)} 12u {trim_bit(trim_code, 64)} 12.0001u {trim_bit(trim_to, 64)})
r0 b0 TRIM0 1k
r1 b1 TRIM1 1k
r2 b2 TRIM2 1k
r3 b3 TRIM3 1k
r4 b4 TRIM4 1k
r5 b5 TRIM5 1k
r6 b6 TRIM6 1k
.ends trim_step
xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim_step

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
tran 2n 16u 0 5n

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
meas tran trim_1 avg i(v.xl1.vsense) from=15.5u to=16u
meas tran trim_2 avg i(v.xl2.vsense) from=15.5u to=16u
meas tran trim_3 avg i(v.xl3.vsense) from=15.5u to=16u
meas tran trim_4 avg i(v.xl4.vsense) from=15.5u to=16u

* LAST TIME OUTSIDE 1% OF THE VALUE EACH STEP SETTLES TO
let enabled = time lt 4u
let down = (time gt 4u) and (time lt 8u)
let up = (time gt 8u) and (time lt 12u)
let stepped = time gt 12u
let out_hi = (abs(i(v.xl1.vsense) - hi_1) gt 0.01 * hi_1) or (abs(i(v.xl2.vsense) - hi_2) gt 0.01 * hi_2) or (abs(i(v.xl3.vsense) - hi_3) gt 0.01 * hi_3) or (abs(i(v.xl4.vsense) - hi_4) gt 0.01 * hi_4)
let out_lo = (abs(i(v.xl1.vsense) - lo_1) gt 0.01 * lo_1) or (abs(i(v.xl2.vsense) - lo_2) gt 0.01 * lo_2) or (abs(i(v.xl3.vsense) - lo_3) gt 0.01 * lo_3) or (abs(i(v.xl4.vsense) - lo_4) gt 0.01 * lo_4)
let out_back = (abs(i(v.xl1.vsense) - back_1) gt 0.01 * back_1) or (abs(i(v.xl2.vsense) - back_2) gt 0.01 * back_2) or (abs(i(v.xl3.vsense) - back_3) gt 0.01 * back_3) or (abs(i(v.xl4.vsense) - back_4) gt 0.01 * back_4)
let out_trim = (abs(i(v.xl1.vsense) - trim_1) gt 0.01 * trim_1) or (abs(i(v.xl2.vsense) - trim_2) gt 0.01 * trim_2) or (abs(i(v.xl3.vsense) - trim_3) gt 0.01 * trim_3) or (abs(i(v.xl4.vsense) - trim_4) gt 0.01 * trim_4)
let settle_en = vecmax(time * (enabled and out_hi)) - 0.1u
let settle_down = vecmax(time * (down and out_lo)) - 4u
let settle_up = vecmax(time * (up and out_back)) - 8u
let settle_trim = vecmax(time * (stepped and out_trim)) - 12u
echo hi_1 = $&hi_1
echo hi_2 = $&hi_2
echo hi_3 = $&hi_3
echo hi_4 = $&hi_4
echo lo_1 = $&lo_1
echo lo_2 = $&lo_2
echo lo_3 = $&lo_3
echo lo_4 = $&lo_4
echo trim_1 = $&trim_1
echo trim_2 = $&trim_2
echo trim_3 = $&trim_3
echo trim_4 = $&trim_4
echo settle_en_s = $&settle_en
echo settle_down_s = $&settle_down
echo settle_up_s = $&settle_up
echo settle_trim_s = $&settle_trim
.endc
.end
