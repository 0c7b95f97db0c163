Goalder line: settled output current at 1.08 V and 1.32 V supply in both ranges

.include ../spice/goalder_core.spice
.include ../spice/goalder.spice
.include lanes.inc
.include trim.inc

xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim_in

* SUPPLY AT THE CORNER'S VDD UNTIL 4 US, AT 1.08 V UNTIL 8 US, THEN AT 1.32 V
* The change is taken relative to the current at the corner's own supply.
.param vlow=1.08 vhigh=1.32

* HIGH RANGE
vddh vddh 0 pwl(0 {vdd} 4u {vdd} 4.5u {vlow} 8u {vlow} 8.5u {vhigh})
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
vddl vddl 0 pwl(0 {vdd} 4u {vdd} 4.5u {vlow} 8u {vlow} 8.5u {vhigh})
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
tran 5n 12u 0 10n

meas tran ih1a avg i(v.xlh1.vsense) from=7.5u to=8u
meas tran ih2a avg i(v.xlh2.vsense) from=7.5u to=8u
meas tran ih3a avg i(v.xlh3.vsense) from=7.5u to=8u
meas tran ih4a avg i(v.xlh4.vsense) from=7.5u to=8u
meas tran ih1b avg i(v.xlh1.vsense) from=11.5u to=12u
meas tran ih2b avg i(v.xlh2.vsense) from=11.5u to=12u
meas tran ih3b avg i(v.xlh3.vsense) from=11.5u to=12u
meas tran ih4b avg i(v.xlh4.vsense) from=11.5u to=12u
meas tran il1a avg i(v.xll1.vsense) from=7.5u to=8u
meas tran il2a avg i(v.xll2.vsense) from=7.5u to=8u
meas tran il3a avg i(v.xll3.vsense) from=7.5u to=8u
meas tran il4a avg i(v.xll4.vsense) from=7.5u to=8u
meas tran il1b avg i(v.xll1.vsense) from=11.5u to=12u
meas tran il2b avg i(v.xll2.vsense) from=11.5u to=12u
meas tran il3b avg i(v.xll3.vsense) from=11.5u to=12u
meas tran il4b avg i(v.xll4.vsense) from=11.5u to=12u

meas tran ih1n avg i(v.xlh1.vsense) from=3.5u to=4u
meas tran ih2n avg i(v.xlh2.vsense) from=3.5u to=4u
meas tran ih3n avg i(v.xlh3.vsense) from=3.5u to=4u
meas tran ih4n avg i(v.xlh4.vsense) from=3.5u to=4u
meas tran il1n avg i(v.xll1.vsense) from=3.5u to=4u
meas tran il2n avg i(v.xll2.vsense) from=3.5u to=4u
meas tran il3n avg i(v.xll3.vsense) from=3.5u to=4u
meas tran il4n avg i(v.xll4.vsense) from=3.5u to=4u

* WORST OUTPUT OF FOUR
let hi_nom = vector(4)
let lo_nom = vector(4)
let hi_low = vector(4)
let hi_high = vector(4)
let lo_low = vector(4)
let lo_high = vector(4)
let hi_nom[0] = ih1n
let lo_nom[0] = il1n
let hi_nom[1] = ih2n
let lo_nom[1] = il2n
let hi_nom[2] = ih3n
let lo_nom[2] = il3n
let hi_nom[3] = ih4n
let lo_nom[3] = il4n
let hi_low[0] = ih1a
let hi_low[1] = ih2a
let hi_low[2] = ih3a
let hi_low[3] = ih4a
let hi_high[0] = ih1b
let hi_high[1] = ih2b
let hi_high[2] = ih3b
let hi_high[3] = ih4b
let lo_low[0] = il1a
let lo_low[1] = il2a
let lo_low[2] = il3a
let lo_low[3] = il4a
let lo_high[0] = il1b
let lo_high[1] = il2b
let lo_high[2] = il3b
let lo_high[3] = il4b
let line_hi = vecmax(abs(hi_high - hi_low) / hi_nom) * 100
let line_lo = vecmax(abs(lo_high - lo_low) / lo_nom) * 100
echo line_hi_pct = $&line_hi
echo line_lo_pct = $&line_lo
.endc
.end
