Goalder model: gd_mirror share of each output in both ranges, fed from ideal copies

.include $ROOT/benches/lanes.inc

* RANGE CURRENTS AS NODE VOLTAGES FOR THE CONTROL SECTION
vunit_hi unit_hi 0 {i_hi}
vunit_lo unit_lo 0 {i_lo}

* HIGH RANGE: TWO UNITS INTO ICOPY, ONE INTO IBIAS
vddh vddh 0 {vdd}
venh enh 0 1.2
renh enh en_h 1k
icopyh vddh icopy_h {2 * i_hi}
ibiash vddh ibias_h {i_hi}
xhi vddh 0 en_h icopy_h ibias_h oh1 oh2 oh3 oh4 gd_mirror
xlh1 oh1 vddh lane
xlh2 oh2 vddh lane
xlh3 oh3 vddh lane
xlh4 oh4 vddh lane

* LOW RANGE
vddl vddl 0 {vdd}
venl enl 0 1.2
renl enl en_l 1k
icopyl vddl icopy_l {2 * i_lo}
ibiasl vddl ibias_l {i_lo}
xlo vddl 0 en_l icopy_l ibias_l ol1 ol2 ol3 ol4 gd_mirror
xll1 ol1 vddl lane
xll2 ol2 vddl lane
xll3 ol3 vddl lane
xll4 ol4 vddl lane

.control
op
let share_hi_1 = i(v.xlh1.vsense) / v(unit_hi)
let share_hi_2 = i(v.xlh2.vsense) / v(unit_hi)
let share_hi_3 = i(v.xlh3.vsense) / v(unit_hi)
let share_hi_4 = i(v.xlh4.vsense) / v(unit_hi)
let share_lo_1 = i(v.xll1.vsense) / v(unit_lo)
let share_lo_2 = i(v.xll2.vsense) / v(unit_lo)
let share_lo_3 = i(v.xll3.vsense) / v(unit_lo)
let share_lo_4 = i(v.xll4.vsense) / v(unit_lo)
let icopy_hi = v(icopy_h)
let icopy_lo = v(icopy_l)
let ibias_hi = v(ibias_h)
let ibias_lo = v(ibias_l)
echo share_hi_1 = $&share_hi_1
echo share_hi_2 = $&share_hi_2
echo share_hi_3 = $&share_hi_3
echo share_hi_4 = $&share_hi_4
echo share_lo_1 = $&share_lo_1
echo share_lo_2 = $&share_lo_2
echo share_lo_3 = $&share_lo_3
echo share_lo_4 = $&share_lo_4
echo icopy_hi_v = $&icopy_hi
echo icopy_lo_v = $&icopy_lo
echo ibias_hi_v = $&ibias_hi
echo ibias_lo_v = $&ibias_lo
.endc
.end
