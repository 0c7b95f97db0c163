gd_mirror alone: output error with ideal copy currents in both ranges

.include lanes.inc

* HIGH RANGE: TWO UNITS INTO ICOPY, ONE INTO IBIAS
vddh vddh 0 {vdd}
venh enh 0 1.2
renh enh en_h 1k
icopyh vddh icopy_h 24.02u
ibiash vddh ibias_h 12.01u
xhi vddh 0 en_h icopy_h ibias_h oh1 oh2 oh3 oh4 gd_mirror
xlh1 oh1 vddh lane
xlh2 oh2 vddh lane
xlh3 oh3 vddh lane
xlh4 oh4 vddh lane

* LOW RANGE
vddl vddl 0 {vdd}
venl enl 0 1.2
renl enl en_l 1k
icopyl vddl icopy_l 4.118u
ibiasl vddl ibias_l 2.059u
xlo vddl 0 en_l icopy_l ibias_l ol1 ol2 ol3 ol4 gd_mirror
xll1 ol1 vddl lane
xll2 ol2 vddl lane
xll3 ol3 vddl lane
xll4 ol4 vddl lane

.control
op
let out_h = (i(v.xlh1.vsense) + i(v.xlh2.vsense) + i(v.xlh3.vsense) + i(v.xlh4.vsense)) / 4
let out_l = (i(v.xll1.vsense) + i(v.xll2.vsense) + i(v.xll3.vsense) + i(v.xll4.vsense)) / 4
let err_hi = (out_h / 12.01u - 1) * 100
let err_lo = (out_l / 2.059u - 1) * 100
let ratio_err = ((out_h / out_l) / (12.01 / 2.059) - 1) * 100
let icopy_hi = v(icopy_h)
let icopy_lo = v(icopy_l)
let ibias_hi = v(ibias_h)
let ibias_lo = v(ibias_l)
echo err_hi_pct = $&err_hi
echo err_lo_pct = $&err_lo
echo ratio_err_pct = $&ratio_err
echo icopy_hi_v = $&icopy_hi
echo icopy_lo_v = $&icopy_lo
echo ibias_hi_v = $&ibias_hi
echo ibias_lo_v = $&ibias_lo
.endc
.end
