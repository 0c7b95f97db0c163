Goalder off: output and supply currents with EN low, in both ranges

.include ../spice/goalder_core.spice
.include ../spice/goalder.spice
.include lanes.inc
.include trim.inc

xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim_in

* DISABLED, HIGH RANGE
vddh vddh 0 {vdd}
vrefh refh 0 0.4
rrefh refh vrefh 10k
venh enh 0 0
renh enh en_h 1k
vrgh rgh 0 0
rrgh rgh range_h 1k
xhi vddh 0 vrefh en_h range_h trim0 trim1 trim2 trim3 trim4 trim5 trim6 oh1 oh2 oh3 oh4 goalder
xlh1 oh1 vddh lane
xlh2 oh2 vddh lane
xlh3 oh3 vddh lane
xlh4 oh4 vddh lane

* DISABLED, LOW RANGE
vddl vddl 0 {vdd}
vrefl refl 0 0.4
rrefl refl vrefl 10k
venl enl 0 0
renl enl en_l 1k
vrgl rgl 0 1.2
rrgl rgl range_l 1k
xlo vddl 0 vrefl en_l range_l trim0 trim1 trim2 trim3 trim4 trim5 trim6 ol1 ol2 ol3 ol4 goalder
xll1 ol1 vddl lane
xll2 ol2 vddl lane
xll3 ol3 vddl lane
xll4 ol4 vddl lane

.control
op

* LARGEST OUTPUT AND SUPPLY CURRENT
let ih = vector(4)
let il = vector(4)
let ih[0] = abs(i(v.xlh1.vsense))
let ih[1] = abs(i(v.xlh2.vsense))
let ih[2] = abs(i(v.xlh3.vsense))
let ih[3] = abs(i(v.xlh4.vsense))
let il[0] = abs(i(v.xll1.vsense))
let il[1] = abs(i(v.xll2.vsense))
let il[2] = abs(i(v.xll3.vsense))
let il[3] = abs(i(v.xll4.vsense))
let off_iout_hi_na = vecmax(ih) * 1e9
let off_iout_lo_na = vecmax(il) * 1e9
let off_idd_hi_na = abs(i(vddh)) * 1e9
let off_idd_lo_na = abs(i(vddl)) * 1e9
echo off_iout_hi_na = $&off_iout_hi_na
echo off_iout_lo_na = $&off_iout_lo_na
echo off_idd_hi_na = $&off_idd_hi_na
echo off_idd_lo_na = $&off_idd_lo_na
.endc
.end
