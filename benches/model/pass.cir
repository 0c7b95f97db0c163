Goalder model: gd_pass gate voltage and copy ratios at each range current

* RANGE CURRENTS AS NODE VOLTAGES FOR THE CONTROL SECTION
vunit_hi unit_hi 0 {i_hi}
vunit_lo unit_lo 0 {i_lo}

* DRAIN AT VC, COPIES AT THE MIRROR'S INPUT LEVELS
vdd vdd 0 {vdd}
vov vdd g 0.6
vpcas pcas 0 {pcas}
vdrv drv 0 {vref}
xhi vdd g pcas drv copy_hi bias_hi gd_pass
vcopyh copy_hi 0 {icopy_hi_v}
vbiash bias_hi 0 {ibias_hi_v}
xlo vdd g pcas drvl copy_lo bias_lo gd_pass
vdrvl drvl 0 {vref}
vcopyl copy_lo 0 {icopy_lo_v}
vbiasl bias_lo 0 {ibias_lo_v}

.control
dc vov 0.2 0.9 0.2m
let miss_hi = i(vdrv) - v(unit_hi)
let miss_lo = i(vdrvl) - v(unit_lo)
meas dc g_hi find v(g) when miss_hi=0
meas dc g_lo find v(g) when miss_lo=0
meas dc icopy_hi find i(vcopyh) when miss_hi=0
meas dc icopy_lo find i(vcopyl) when miss_lo=0
meas dc ibias_hi find i(vbiash) when miss_hi=0
meas dc ibias_lo find i(vbiasl) when miss_lo=0
let k_copy_hi = icopy_hi / v(unit_hi)[0]
let k_copy_lo = icopy_lo / v(unit_lo)[0]
let k_bias_hi = ibias_hi / v(unit_hi)[0]
let k_bias_lo = ibias_lo / v(unit_lo)[0]
echo g_hi_v = $&g_hi
echo g_lo_v = $&g_lo
echo copy_hi = $&k_copy_hi
echo copy_lo = $&k_copy_lo
echo bias_hi = $&k_bias_hi
echo bias_lo = $&k_bias_lo
.endc
.end
