Goalder ripple: mean output current with 50 mV of 100 MHz square-wave supply ripple

.include ../spice/goalder_core.spice
.include ../spice/goalder.spice
.include lanes.inc
.include trim.inc

xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim_in

* SUPPLY: FLAT UNTIL 3.5 US, THEN +-25 MV SQUARE, 0.5 NS EDGES
.subckt rippled OUT
vdc base 0 {vdd}
vsquare mid base pulse(-25m 25m 3.5u 0.5n 0.5n 4.5n 10n)
vcentre OUT mid pulse(25m 0 3.5u 0.5n 0.5n 1 2)
.ends rippled

* HIGH RANGE
xsuph vddh rippled
vrefh refh 0 0.4
rrefh refh vrefh 10k
venh enh 0 pwl(0 0 0.1u 0 0.1001u 1.2)
renh enh en_h 1k
vrgh rgh 0 0
rrgh rgh range_h 1k
xhi vddh 0 vrefh en_h range_h trim0 trim1 trim2 trim3 trim4 trim5 trim6 oh1 oh2 oh3 oh4 goalder
xlh1 oh1 vddh lane
xlh2 oh2 vddh lane
xlh3 oh3 vddh lane
xlh4 oh4 vddh lane

* LOW RANGE
xsupl vddl rippled
vrefl refl 0 0.4
rrefl refl vrefl 10k
venl enl 0 pwl(0 0 0.1u 0 0.1001u 1.2)
renl enl en_l 1k
vrgl rgl 0 1.2
rrgl rgl range_l 1k
xlo vddl 0 vrefl en_l range_l trim0 trim1 trim2 trim3 trim4 trim5 trim6 ol1 ol2 ol3 ol4 goalder
xll1 ol1 vddl lane
xll2 ol2 vddl lane
xll3 ol3 vddl lane
xll4 ol4 vddl lane

.options method=gear
.control
save i(v.xlh1.vsense) i(v.xlh2.vsense) i(v.xlh3.vsense) i(v.xlh4.vsense)
+ i(v.xll1.vsense) i(v.xll2.vsense) i(v.xll3.vsense) i(v.xll4.vsense)
tran 0.25n 5u 0 0.5n

* FLAT WINDOW 3.0-3.5 US, RIPPLE WINDOW 4.5-5.0 US (50 PERIODS)
let sum_h = i(v.xlh1.vsense) + i(v.xlh2.vsense) + i(v.xlh3.vsense) + i(v.xlh4.vsense)
let sum_l = i(v.xll1.vsense) + i(v.xll2.vsense) + i(v.xll3.vsense) + i(v.xll4.vsense)
meas tran hflat avg sum_h from=3u to=3.5u
meas tran hrip avg sum_h from=4.5u to=5u
meas tran lflat avg sum_l from=3u to=3.5u
meas tran lrip avg sum_l from=4.5u to=5u
let shift_hi = abs(hrip - hflat) / hflat * 100
let shift_lo = abs(lrip - lflat) / lflat * 100
echo shift_hi_pct = $&shift_hi
echo shift_lo_pct = $&shift_lo
.endc
.end
