Goalder dc: settled output currents, loop error and supply current in both ranges

.include ../spice/goalder_core.spice
.include ../spice/goalder.spice
.include lanes.inc

* HIGH RANGE
vddh vddh 0 {vdd}
vrefh refh 0 0.4
rrefh refh vrefh 10k
venh enh 0 pulse(0 1.2 0.1u 100p 100p 1 2)
renh enh en_h 1k
vrgh rgh 0 0
rrgh rgh range_h 1k
xhi vddh 0 vrefh en_h range_h oh1 oh2 oh3 oh4 goalder
xlh1 oh1 vddh lane
xlh2 oh2 vddh lane
xlh3 oh3 vddh lane
xlh4 oh4 vddh lane

* LOW RANGE
vddl vddl 0 {vdd}
vrefl refl 0 0.4
rrefl refl vrefl 10k
venl enl 0 pulse(0 1.2 0.1u 100p 100p 1 2)
renl enl en_l 1k
vrgl rgl 0 1.2
rrgl rgl range_l 1k
xlo vddl 0 vrefl en_l range_l ol1 ol2 ol3 ol4 goalder
xll1 ol1 vddl lane
xll2 ol2 vddl lane
xll3 ol3 vddl lane
xll4 ol4 vddl lane

.options method=gear
.control
save vddh vddl v(xhi.xcore.b) v(xhi.vc) v(xlo.xcore.c) v(xlo.vc)
+ v(xhi.xcore.g) v(xlo.xcore.g) i(vddh)
+ v(xhi.xcore.xpass.pass) v(xlo.xcore.xpass.pass) v(xhi.xcore.xpass.copya) v(xlo.xcore.xpass.copya)
+ v(xhi.xcore.xpass.bias) v(xlo.xcore.xpass.bias) v(xhi.icopy) v(xlo.icopy) v(xhi.ibias) v(xlo.ibias)
+ i(v.xlh1.vsense) i(v.xlh2.vsense) i(v.xlh3.vsense) i(v.xlh4.vsense)
+ i(v.xll1.vsense) i(v.xll2.vsense) i(v.xll3.vsense) i(v.xll4.vsense)
tran 5n 5u 0 10n

* SETTLED WINDOW
meas tran ih1 avg i(v.xlh1.vsense) from=4.5u to=5u
meas tran ih2 avg i(v.xlh2.vsense) from=4.5u to=5u
meas tran ih3 avg i(v.xlh3.vsense) from=4.5u to=5u
meas tran ih4 avg i(v.xlh4.vsense) from=4.5u to=5u
meas tran il1 avg i(v.xll1.vsense) from=4.5u to=5u
meas tran il2 avg i(v.xll2.vsense) from=4.5u to=5u
meas tran il3 avg i(v.xll3.vsense) from=4.5u to=5u
meas tran il4 avg i(v.xll4.vsense) from=4.5u to=5u
let err_h = v(xhi.xcore.b) - v(xhi.vc)
let err_l = v(xlo.xcore.c) - v(xlo.vc)
let head_h = v(vddh) - v(xhi.xcore.g)
let head_l = v(vddl) - v(xlo.xcore.g)
meas tran eh avg err_h from=4.5u to=5u
meas tran el avg err_l from=4.5u to=5u
meas tran gh avg head_h from=4.5u to=5u
meas tran gl avg head_l from=4.5u to=5u
meas tran iddh avg i(vddh) from=4.5u to=5u

* COPY HEADROOM
let copy_cas_h = v(xhi.xcore.xpass.copya) - v(xhi.icopy)
let copy_cas_l = v(xlo.xcore.xpass.copya) - v(xlo.icopy)
let bias_cas_h = v(xhi.xcore.xpass.bias) - v(xhi.ibias)
let bias_cas_l = v(xlo.xcore.xpass.bias) - v(xlo.ibias)
let copy_pass_h = v(xhi.xcore.xpass.pass) - v(xhi.xcore.xpass.copya)
let copy_pass_l = v(xlo.xcore.xpass.pass) - v(xlo.xcore.xpass.copya)
meas tran cch avg copy_cas_h from=4.5u to=5u
meas tran ccl avg copy_cas_l from=4.5u to=5u
meas tran bch avg bias_cas_h from=4.5u to=5u
meas tran bcl avg bias_cas_l from=4.5u to=5u
meas tran cph avg copy_pass_h from=4.5u to=5u
meas tran cpl avg copy_pass_l from=4.5u to=5u

* FIGURES
let iout_hi = (ih1 + ih2 + ih3 + ih4) / 4 * 1e6
let iout_lo = (il1 + il2 + il3 + il4) / 4 * 1e6
let ratio = iout_hi / iout_lo
let verr_hi = abs(eh) * 1e3
let verr_lo = abs(el) * 1e3
let idd_hi = -iddh * 1e6
let ghead_hi = gh * 1e3
let ghead_lo = gl * 1e3
let dvsd_copy_hi = cph * 1e3
let dvsd_copy_lo = cpl * 1e3
echo iout_hi_ua = $&iout_hi
echo iout_lo_ua = $&iout_lo
echo ratio = $&ratio
echo verr_hi_mv = $&verr_hi
echo verr_lo_mv = $&verr_lo
echo idd_hi_ua = $&idd_hi
echo ghead_hi_mv = $&ghead_hi
echo ghead_lo_mv = $&ghead_lo
echo vsd_copy_cas_hi = $&cch
echo vsd_copy_cas_lo = $&ccl
echo vsd_bias_cas_hi = $&bch
echo vsd_bias_cas_lo = $&bcl
echo dvsd_copy_hi_mv = $&dvsd_copy_hi
echo dvsd_copy_lo_mv = $&dvsd_copy_lo
.endc
.end
