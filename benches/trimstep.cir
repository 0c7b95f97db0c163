Goalder trimstep: READY against the outputs' settling after the trim code steps from one extreme to the other

.include ../spice/goalder_core.spice
.include ../spice/goalder.spice
.include lanes.inc

* TRIM PINS
* Every bit moves at step_time, from code 0 to 127 (up = 1) or from 127 to 0, through 1 kohm as
* RANGE. The measures below take the step at 3 us.
.param step_time=3u
.subckt trim_step TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 up=1
.param from={127 * (1 - up)} to={127 * up}
vb0 b0 0 pwl(0 {1.2 * (floor(from / 1) - 2 * floor(from / 2))} {step_time} {1.2 * (floor(from / 1) - 2 * floor(from / 2))} {step_time + 100p} {1.2 * (floor(to / 1) - 2 * floor(to / 2))})
vb1 b1 0 pwl(0 {1.2 * (floor(from / 2) - 2 * floor(from / 4))} {step_time} {1.2 * (floor(from / 2) - 2 * floor(from / 4))} {step_time + 100p} {1.2 * (floor(to / 2) - 2 * floor(to / 4))})
vb2 b2 0 pwl(0 {1.2 * (floor(from / 4) - 2 * floor(from / 8))} {step_time} {1.2 * (floor(from / 4) - 2 * floor(from / 8))} {step_time + 100p} {1.2 * (floor(to / 4) - 2 * floor(to / 8))})
vb3 b3 0 pwl(0 {1.2 * (floor(from / 8) - 2 * floor(from / 16))} {step_time} {1.2 * (floor(from / 8) - 2 * floor(from / 16))} {step_time + 100p} {1.2 * (floor(to / 8) - 2 * floor(to / 16))})
vb4 b4 0 pwl(0 {1.2 * (floor(from / 16) - 2 * floor(from / 32))} {step_time} {1.2 * (floor(from / 16) - 2 * floor(from / 32))} {step_time + 100p} {1.2 * (floor(to / 16) - 2 * floor(to / 32))})
vb5 b5 0 pwl(0 {1.2 * (floor(from / 32) - 2 * floor(from / 64))} {step_time} {1.2 * (floor(from / 32) - 2 * floor(from / 64))} {step_time + 100p} {1.2 * (floor(to / 32) - 2 * floor(to / 64))})
vb6 b6 0 pwl(0 {1.2 * (floor(from / 64) - 2 * floor(from / 128))} {step_time} {1.2 * (floor(from / 64) - 2 * floor(from / 128))} {step_time + 100p} {1.2 * (floor(to / 64) - 2 * floor(to / 128))})
r0 b0 TRIM0 1k
r1 b1 TRIM1 1k
r2 b2 TRIM2 1k
r3 b3 TRIM3 1k
r4 b4 TRIM4 1k
r5 b5 TRIM5 1k
r6 b6 TRIM6 1k
.ends trim_step

* STEP DIRECTION
* code_up = 1 steps the high range's code from 0 to 127 and the low range's from 127 to 0, and
* code_up = 0 the reverse, so the two runs take each range both ways.
.param code_up=1

* HIGH RANGE
vddh vddh 0 {vdd}
vrefh refh 0 0.4
rrefh refh vrefh 10k
venh enh 0 pulse(0 1.2 0.1u 100p 100p 1 2)
renh enh pin_en_h 1k
vrgh rgh 0 0
rrgh rgh pin_range_h 1k
xph ph0 ph1 ph2 ph3 ph4 ph5 ph6 trim_step up={code_up}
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
xpl pl0 pl1 pl2 pl3 pl4 pl5 pl6 trim_step up={1 - code_up}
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
* simulation can serve only one d_cosim instance. Each takes its own trim pins.
vclk clks 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
rclk clks clk 100
vrst rsts 0 pwl(0 0 50n 0 50.1n {vdd})
rrst rsts rst_n 1k
actrlin [clk rst_n pin_en_h pin_range_h ph6 ph5 ph4 ph3 ph2 ph1 ph0 pin_en_l
+ pin_range_l pl6 pl5 pl4 pl3 pl2 pl1 pl0]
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
save i(v.xlh1.vsense) i(v.xlh2.vsense) i(v.xlh3.vsense) i(v.xlh4.vsense)
+ i(v.xll1.vsense) i(v.xll2.vsense) i(v.xll3.vsense) i(v.xll4.vsense)
+ v(ready_h) v(ready_l) v(ctrl_trim_h6) v(ctrl_trim_l6)
tran 5n 6u 0 10n

* SETTLED WINDOWS BEFORE THE STEP AND AT THE END
meas tran bh1 avg i(v.xlh1.vsense) from=2.5u to=3u
meas tran bl1 avg i(v.xll1.vsense) from=2.5u to=3u
meas tran ih1 avg i(v.xlh1.vsense) from=5.5u to=6u
meas tran ih2 avg i(v.xlh2.vsense) from=5.5u to=6u
meas tran ih3 avg i(v.xlh3.vsense) from=5.5u to=6u
meas tran ih4 avg i(v.xlh4.vsense) from=5.5u to=6u
meas tran il1 avg i(v.xll1.vsense) from=5.5u to=6u
meas tran il2 avg i(v.xll2.vsense) from=5.5u to=6u
meas tran il3 avg i(v.xll3.vsense) from=5.5u to=6u
meas tran il4 avg i(v.xll4.vsense) from=5.5u to=6u

* READY AGAINST THE LAST TIME OUTSIDE 1% OF THE NEW VALUE
* READY must have risen before the step, fall on the edge that moves trim_a and rise again.
* A READY that never falls after the step leaves no rise to measure, so its rows fail.
meas tran ready_before_h find v(ready_h) at=2.95u
meas tran ready_before_l find v(ready_l) at=2.95u
meas tran trim_a_h when v(ctrl_trim_h6)=0.6 cross=1 td=3u
meas tran trim_a_l when v(ctrl_trim_l6)=0.6 cross=1 td=3u
meas tran ready_fall_h when v(ready_h)=0.6 fall=1 td=3u
meas tran ready_fall_l when v(ready_l)=0.6 fall=1 td=3u
meas tran ready_rise_h when v(ready_h)=0.6 rise=1 td=3u
meas tran ready_rise_l when v(ready_l)=0.6 rise=1 td=3u
let bad_h = (abs(i(v.xlh1.vsense) - ih1) gt 0.01 * abs(ih1)) or (abs(i(v.xlh2.vsense) - ih2) gt 0.01 * abs(ih2)) or (abs(i(v.xlh3.vsense) - ih3) gt 0.01 * abs(ih3)) or (abs(i(v.xlh4.vsense) - ih4) gt 0.01 * abs(ih4))
let bad_l = (abs(i(v.xll1.vsense) - il1) gt 0.01 * abs(il1)) or (abs(i(v.xll2.vsense) - il2) gt 0.01 * abs(il2)) or (abs(i(v.xll3.vsense) - il3) gt 0.01 * abs(il3)) or (abs(i(v.xll4.vsense) - il4) gt 0.01 * abs(il4))
let last_bad_h = vecmax(time * bad_h)
let last_bad_l = vecmax(time * bad_l)

* FIGURES
let step_hi = (ih1 / bh1 - 1) * 100
let step_lo = (il1 / bl1 - 1) * 100
let ready_before_hi = ready_before_h
let ready_before_lo = ready_before_l
let trim_settle_hi = (last_bad_h - trim_a_h) * 1e6
let trim_settle_lo = (last_bad_l - trim_a_l) * 1e6
let ready_fall_hi = (ready_fall_h - trim_a_h) * 1e9
let ready_fall_lo = (ready_fall_l - trim_a_l) * 1e9
let ready_margin_hi = (ready_rise_h - last_bad_h) * 1e6
let ready_margin_lo = (ready_rise_l - last_bad_l) * 1e6
echo step_hi_pct = $&step_hi
echo step_lo_pct = $&step_lo
echo ready_before_hi_v = $&ready_before_hi
echo ready_before_lo_v = $&ready_before_lo
echo trim_settle_hi_us = $&trim_settle_hi
echo trim_settle_lo_us = $&trim_settle_lo
echo ready_fall_hi_ns = $&ready_fall_hi
echo ready_fall_lo_ns = $&ready_fall_lo
echo ready_margin_hi_us = $&ready_margin_hi
echo ready_margin_lo_us = $&ready_margin_lo
.endc
.end
