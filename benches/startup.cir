Goalder startup: enable to settled outputs in both ranges, bias start, and start after a supply ramp

.include ../spice/goalder_core.spice
.include ../spice/goalder.spice
.include lanes.inc
.include trim.inc

xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim_in

* ENABLE AT 0.1 US, HIGH RANGE
vddh vddh 0 {vdd}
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

* ENABLE AT 0.1 US, LOW RANGE
vddl vddl 0 {vdd}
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

* SUPPLY RAMPED 0 TO VDD IN 10 US, ENABLE TIED TO THE SUPPLY
vddr vddr 0 pwl(0 0 10u {vdd})
vrefr refr 0 0.4
rrefr refr vrefr 10k
renr vddr en_r 1k
vrgr rgr 0 0
rrgr rgr range_r 1k
xramp vddr 0 vrefr en_r range_r trim0 trim1 trim2 trim3 trim4 trim5 trim6 or1 or2 or3 or4 goalder
xlr1 or1 vddr lane
xlr2 or2 vddr lane
xlr3 or3 vddr lane
xlr4 or4 vddr lane

.options method=gear
.control
save v(xhi.xbias.nr)
+ i(v.xlh1.vsense) i(v.xlh2.vsense) i(v.xlh3.vsense) i(v.xlh4.vsense)
+ i(v.xll1.vsense) i(v.xll2.vsense) i(v.xll3.vsense) i(v.xll4.vsense)
+ i(v.xlr1.vsense) i(v.xlr2.vsense) i(v.xlr3.vsense) i(v.xlr4.vsense)
tran 2n 16u 0 5n

* FINAL VALUES
meas tran fh1 avg i(v.xlh1.vsense) from=15.5u to=16u
meas tran fh2 avg i(v.xlh2.vsense) from=15.5u to=16u
meas tran fh3 avg i(v.xlh3.vsense) from=15.5u to=16u
meas tran fh4 avg i(v.xlh4.vsense) from=15.5u to=16u
meas tran fl1 avg i(v.xll1.vsense) from=15.5u to=16u
meas tran fl2 avg i(v.xll2.vsense) from=15.5u to=16u
meas tran fl3 avg i(v.xll3.vsense) from=15.5u to=16u
meas tran fl4 avg i(v.xll4.vsense) from=15.5u to=16u
meas tran fr1 avg i(v.xlr1.vsense) from=15.5u to=16u
meas tran fr2 avg i(v.xlr2.vsense) from=15.5u to=16u
meas tran fr3 avg i(v.xlr3.vsense) from=15.5u to=16u
meas tran fr4 avg i(v.xlr4.vsense) from=15.5u to=16u
meas tran fnr avg v(xhi.xbias.nr) from=15.5u to=16u

* LAST TIME OUTSIDE THE BAND
let th = vecmax(time * ((abs(i(v.xlh1.vsense) - fh1) gt 0.01 * fh1) or (abs(i(v.xlh2.vsense) - fh2) gt 0.01 * fh2) or (abs(i(v.xlh3.vsense) - fh3) gt 0.01 * fh3) or (abs(i(v.xlh4.vsense) - fh4) gt 0.01 * fh4)))
let tl = vecmax(time * ((abs(i(v.xll1.vsense) - fl1) gt 0.01 * fl1) or (abs(i(v.xll2.vsense) - fl2) gt 0.01 * fl2) or (abs(i(v.xll3.vsense) - fl3) gt 0.01 * fl3) or (abs(i(v.xll4.vsense) - fl4) gt 0.01 * fl4)))
let tr = vecmax(time * ((abs(i(v.xlr1.vsense) - fr1) gt 0.01 * fr1) or (abs(i(v.xlr2.vsense) - fr2) gt 0.01 * fr2) or (abs(i(v.xlr3.vsense) - fr3) gt 0.01 * fr3) or (abs(i(v.xlr4.vsense) - fr4) gt 0.01 * fr4)))
let tb = vecmax(time * (abs(v(xhi.xbias.nr) - fnr) gt 0.05 * fnr))

* FROM ENABLE AT 0.1 US AND FROM THE RAMP'S END AT 10 US
let settle_hi = (th - 0.1u) * 1e6
let settle_lo = (tl - 0.1u) * 1e6
let bias_en = (tb - 0.1u) * 1e6
let ramp_settle = (tr - 10u) * 1e6
if ramp_settle < 0
  let ramp_settle = 0
end
echo settle_hi_us = $&settle_hi
echo settle_lo_us = $&settle_lo
echo bias_en_us = $&bias_en
echo ramp_settle_us = $&ramp_settle

* CURVES FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata startup.data i(v.xlh1.vsense) i(v.xll1.vsense) i(v.xlr1.vsense) v(xhi.xbias.nr)
.endc
.end
