Goalder dc: settled output currents, loop error and supply current in both ranges, with the controller in the loop

.include ../spice/goalder_core.spice
.include ../spice/goalder.spice
.include lanes.inc
.include trim.inc

xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim_in

* HIGH RANGE
vddh vddh 0 {vdd}
vrefh refh 0 0.4
rrefh refh vrefh 10k
venh enh 0 pulse(0 1.2 0.1u 100p 100p 1 2)
renh enh pin_en_h 1k
vrgh rgh 0 0
rrgh rgh pin_range_h 1k
rah ctrl_en_h en_h 1k
rarh ctrl_range_h range_h 1k
rath0 ctrl_trim_h0 th0 1k
rath1 ctrl_trim_h1 th1 1k
rath2 ctrl_trim_h2 th2 1k
rath3 ctrl_trim_h3 th3 1k
rath4 ctrl_trim_h4 th4 1k
rath5 ctrl_trim_h5 th5 1k
rath6 ctrl_trim_h6 th6 1k
xhi vddh 0 vrefh en_h range_h th0 th1 th2 th3 th4 th5 th6 oh1 oh2 oh3 oh4 goalder
xlh1 oh1 vddh lane
xlh2 oh2 vddh lane
xlh3 oh3 vddh lane
xlh4 oh4 vddh lane

* LOW RANGE
vddl vddl 0 {vdd}
vrefl refl 0 0.4
rrefl refl vrefl 10k
venl enl 0 pulse(0 1.2 0.1u 100p 100p 1 2)
renl enl pin_en_l 1k
vrgl rgl 0 1.2
rrgl rgl pin_range_l 1k
ral ctrl_en_l en_l 1k
rarl ctrl_range_l range_l 1k
ratl0 ctrl_trim_l0 tl0 1k
ratl1 ctrl_trim_l1 tl1 1k
ratl2 ctrl_trim_l2 tl2 1k
ratl3 ctrl_trim_l3 tl3 1k
ratl4 ctrl_trim_l4 tl4 1k
ratl5 ctrl_trim_l5 tl5 1k
ratl6 ctrl_trim_l6 tl6 1k
xlo vddl 0 vrefl en_l range_l tl0 tl1 tl2 tl3 tl4 tl5 tl6 ol1 ol2 ol3 ol4 goalder
xll1 ol1 vddl lane
xll2 ol2 vddl lane
xll3 ol3 vddl lane
xll4 ol4 vddl lane

* CONTROLLER
* One co-simulation holds the controllers of both instances, because a compiled Icarus
* simulation can serve only one d_cosim instance. Both take the trim pins' code.
vclk clks 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
rclk clks clk 100
vrst rsts 0 pwl(0 0 50n 0 50.1n {vdd})
rrst rsts rst_n 1k
actrlin [clk rst_n pin_en_h pin_range_h trim6 trim5 trim4 trim3 trim2 trim1 trim0 pin_en_l
+ pin_range_l trim6 trim5 trim4 trim3 trim2 trim1 trim0]
+ [d_clk d_rst_n d_en_h d_range_h d_trim_h6 d_trim_h5 d_trim_h4 d_trim_h3 d_trim_h2 d_trim_h1
+ d_trim_h0 d_en_l d_range_l d_trim_l6 d_trim_l5 d_trim_l4 d_trim_l3 d_trim_l2 d_trim_l1 d_trim_l0]
+ ctrl_in
actrl [d_clk d_rst_n d_en_h d_range_h d_trim_h6 d_trim_h5 d_trim_h4 d_trim_h3 d_trim_h2 d_trim_h1
+ d_trim_h0 d_en_l d_range_l d_trim_l6 d_trim_l5 d_trim_l4 d_trim_l3 d_trim_l2 d_trim_l1 d_trim_l0]
+ [d_en_a_h d_range_a_h d_trim_a_h6 d_trim_a_h5 d_trim_a_h4 d_trim_a_h3 d_trim_a_h2 d_trim_a_h1
+ d_trim_a_h0 d_ready_h d_en_a_l d_range_a_l d_trim_a_l6 d_trim_a_l5 d_trim_a_l4 d_trim_a_l3
+ d_trim_a_l2 d_trim_a_l1 d_trim_a_l0 d_ready_l] null ctrl
actrlout [d_en_a_h d_range_a_h d_trim_a_h6 d_trim_a_h5 d_trim_a_h4 d_trim_a_h3 d_trim_a_h2
+ d_trim_a_h1 d_trim_a_h0 d_ready_h d_en_a_l d_range_a_l d_trim_a_l6 d_trim_a_l5 d_trim_a_l4
+ d_trim_a_l3 d_trim_a_l2 d_trim_a_l1 d_trim_a_l0 d_ready_l]
+ [ctrl_en_h ctrl_range_h ctrl_trim_h6 ctrl_trim_h5 ctrl_trim_h4 ctrl_trim_h3 ctrl_trim_h2
+ ctrl_trim_h1 ctrl_trim_h0 ready_h ctrl_en_l ctrl_range_l ctrl_trim_l6 ctrl_trim_l5 ctrl_trim_l4
+ ctrl_trim_l3 ctrl_trim_l2 ctrl_trim_l1 ctrl_trim_l0 ready_l] ctrl_out
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/gd_ctrl_cosim.vvp"]
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.options method=gear
.control
save vddh vddl v(xhi.xcore.b) v(xhi.vc) v(xlo.xcore.c) v(xlo.vc)
+ v(xhi.xcore.g) v(xlo.xcore.g) i(vddh)
+ v(xhi.xcore.xpass.pass) v(xlo.xcore.xpass.pass) v(xhi.xcore.xpass.copya) v(xlo.xcore.xpass.copya)
+ v(xhi.xcore.xpass.bias) v(xlo.xcore.xpass.bias) v(xhi.icopy) v(xlo.icopy) v(xhi.ibias) v(xlo.ibias)
+ i(v.xlh1.vsense) i(v.xlh2.vsense) i(v.xlh3.vsense) i(v.xlh4.vsense)
+ i(v.xll1.vsense) i(v.xll2.vsense) i(v.xll3.vsense) i(v.xll4.vsense) v(ready_h) v(ready_l)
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

* READY AGAINST THE LAST TIME OUTSIDE 1% OF THE SETTLED VALUE
* The first rise counts. A co-simulation that sees no ports leaves READY low, so its measure fails.
let bad_h = (abs(i(v.xlh1.vsense) - ih1) gt 0.01 * abs(ih1)) or (abs(i(v.xlh2.vsense) - ih2) gt 0.01 * abs(ih2)) or (abs(i(v.xlh3.vsense) - ih3) gt 0.01 * abs(ih3)) or (abs(i(v.xlh4.vsense) - ih4) gt 0.01 * abs(ih4))
let bad_l = (abs(i(v.xll1.vsense) - il1) gt 0.01 * abs(il1)) or (abs(i(v.xll2.vsense) - il2) gt 0.01 * abs(il2)) or (abs(i(v.xll3.vsense) - il3) gt 0.01 * abs(il3)) or (abs(i(v.xll4.vsense) - il4) gt 0.01 * abs(il4))
let last_bad_h = vecmax(time * bad_h)
let last_bad_l = vecmax(time * bad_l)
meas tran ready_rise_h when v(ready_h)=0.6 rise=1
meas tran ready_rise_l when v(ready_l)=0.6 rise=1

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
let ready_margin_hi = (ready_rise_h - last_bad_h) * 1e6
let ready_margin_lo = (ready_rise_l - last_bad_l) * 1e6
let ready_hi = (ready_rise_h - 0.1u) * 1e6
let ready_lo = (ready_rise_l - 0.1u) * 1e6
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
echo ready_margin_hi_us = $&ready_margin_hi
echo ready_margin_lo_us = $&ready_margin_lo
echo ready_hi_us = $&ready_hi
echo ready_lo_us = $&ready_lo
.endc
.end
