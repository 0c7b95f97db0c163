Goalder match: high-range current, output-to-output difference at 12 uA and range ratio of one mismatched sample

.include ../spice/goalder_core.spice
.include ../spice/goalder.spice
.include lanes.inc
.include trim.inc

xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim_in

* HIGH RANGE UNTIL 4 US, THEN LOW RANGE ON THE SAME SAMPLE
vdd vdd 0 {vdd}
vref ref 0 0.4
rref ref vref 10k
ven ens 0 pwl(0 0 0.1u 0 0.1001u 1.2)
ren ens en 1k
vrange rgs 0 pwl(0 0 4u 0 4.0001u 1.2)
rrange rgs range 1k
xdut vdd 0 vref en range trim0 trim1 trim2 trim3 trim4 trim5 trim6 o1 o2 o3 o4 goalder
xl1 o1 vdd lane
xl2 o2 vdd lane
xl3 o3 vdd lane
xl4 o4 vdd lane

.options method=gear
.control
save i(v.xl1.vsense) i(v.xl2.vsense) i(v.xl3.vsense) i(v.xl4.vsense)
tran 5n 8u 0 10n

meas tran h1 avg i(v.xl1.vsense) from=3.5u to=4u
meas tran h2 avg i(v.xl2.vsense) from=3.5u to=4u
let sum = i(v.xl1.vsense) + i(v.xl2.vsense) + i(v.xl3.vsense) + i(v.xl4.vsense)
meas tran hall avg sum from=3.5u to=4u
meas tran lall avg sum from=7.5u to=8u
let dout = (h1 - h2) / ((h1 + h2) / 2) * 100
let ratio_err = (hall / lall / (35 / 6) - 1) * 100
let iout_hi = hall / 4 * 1e6
let abs_err_hi = (iout_hi / 12 - 1) * 100
echo iout_hi_ua = $&iout_hi
echo abs_err_hi_pct = $&abs_err_hi
echo dout_pct = $&dout
echo ratio_err_pct = $&ratio_err
.endc
.end
