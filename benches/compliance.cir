Goalder compliance: one output held by a source swept from 0.3 V to 1.0 V, high range

.include ../spice/goalder_core.spice
.include ../spice/goalder.spice
.include lanes.inc
.include trim.inc

xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim_in

vdd vdd 0 {vdd}
vref ref 0 0.4
rref ref vref 10k
ven ens 0 pwl(0 0 0.1u 0 0.1001u 1.2)
ren ens en 1k
vrange rgs 0 0
rrange rgs range 1k
xdut vdd 0 vref en range trim0 trim1 trim2 trim3 trim4 trim5 trim6 o1 o2 o3 o4 goalder

* IOUT1 AT 0.65 V WHILE SETTLING, HELD AT 0.3 V, THEN 0.3 V TO 1.0 V IN 14 US
vout o1 0 pwl(0 0.65 4u 0.65 5u 0.3 6u 0.3 20u 1.0)
xl2 o2 vdd lane
xl3 o3 vdd lane
xl4 o4 vdd lane

.options method=gear
.control
save i(vout) v(o1)
tran 5n 20u 0 20n

meas tran iref avg i(vout) from=3.5u to=4u
let sweep = time ge 6u
let dev = vecmax(sweep * abs(i(vout) - iref)) / abs(iref) * 100
echo dev_pct = $&dev

* CURVES FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata compliance.data v(o1) i(vout)
.endc
.end
