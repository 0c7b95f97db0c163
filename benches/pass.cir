gd_pass alone: copy ratio ICOPY over the pass current in both ranges, into the network and the mirror

.include lanes.inc

* The gate is swept where the amplifier would hold it, and each range is read where its output
* node equals VC. T6 is tied to A, the middle code without its switch.

* HIGH RANGE: PASS INTO B
vddh vddh 0 {vdd}
venh enh 0 1.2
renh enh en_h 1k
xbiash vddh 0 en_h pbh nbh pcash okh gd_bias
vgh vddh gh 0.6
xpassh vddh gh pcash drvh copyh biash gd_pass
vdrvh drvh bh 0
xneth 0 vch bh ch ah t0h t1h t2h t3h t4h t5h ah gd_tnet
vvch vch 0 0.4
vcopyh copyh mcopyh 0
xmirh vddh 0 en_h mcopyh biash oh1 oh2 oh3 oh4 gd_mirror
xlh1 oh1 vddh lane
xlh2 oh2 vddh lane
xlh3 oh3 vddh lane
xlh4 oh4 vddh lane

* LOW RANGE: PASS INTO C
vddl vddl 0 {vdd}
venl enl 0 1.2
renl enl en_l 1k
xbiasl vddl 0 en_l pbl nbl pcasl okl gd_bias
vgl vddl gl 0.5
xpassl vddl gl pcasl drvl copyl biasl gd_pass
vdrvl drvl cl 0
xnetl 0 vcl bl cl al t0l t1l t2l t3l t4l t5l al gd_tnet
vvcl vcl 0 0.4
vcopyl copyl mcopyl 0
xmirl vddl 0 en_l mcopyl biasl ol1 ol2 ol3 ol4 gd_mirror
xll1 ol1 vddl lane
xll2 ol2 vddl lane
xll3 ol3 vddl lane
xll4 ol4 vddl lane

.nodeset v(pbh)={vdd-0.685} v(nbh)=0.4 v(pbl)={vdd-0.685} v(nbl)=0.4
.options method=gear

.control
* HIGH RANGE
dc vgh 0.25 0.95 1m
let miss = v(bh) - v(vch)
let points = length(miss)
let k = points * mean(miss lt 0)
if k lt 1 or k gt points - 1
  echo error: the high-range sweep does not bring B to VC
  quit 1
end
let f = -miss[k - 1] / (miss[k] - miss[k - 1])
let ipass = i(vdrvh)
let icopy = i(vcopyh)
let ipass_hi = ipass[k - 1] + f * (ipass[k] - ipass[k - 1])
let icopy_hi = icopy[k - 1] + f * (icopy[k] - icopy[k - 1])
let vsg = v(vddh) - v(gh)
let vsg_hi = vsg[k - 1] + f * (vsg[k] - vsg[k - 1])
set hiplot = $curplot

* LOW RANGE
dc vgl 0.25 0.95 1m
let miss = v(cl) - v(vcl)
let points = length(miss)
let k = points * mean(miss lt 0)
if k lt 1 or k gt points - 1
  echo error: the low-range sweep does not bring C to VC
  quit 1
end
let f = -miss[k - 1] / (miss[k] - miss[k - 1])
let ipass = i(vdrvl)
let icopy = i(vcopyl)
let ipass_lo = ipass[k - 1] + f * (ipass[k] - ipass[k - 1])
let icopy_lo = icopy[k - 1] + f * (icopy[k] - icopy[k - 1])
let vsg = v(vddl) - v(gl)
let vsg_lo = vsg[k - 1] + f * (vsg[k] - vsg[k - 1])

* A ratio taken away from the range currents belongs to another operating point.
* The high-range figures stay in the first sweep's plot.
let ipass_hi = {$hiplot}.ipass_hi
let icopy_hi = {$hiplot}.icopy_hi
let vsg_hi = {$hiplot}.vsg_hi
if abs(ipass_hi / 12.01u - 1) gt 0.1 or abs(ipass_lo / 2.059u - 1) gt 0.1
  echo error: the pass currents are not the range currents
  quit 1
end

let ipass_hi_ua = ipass_hi * 1e6
let ipass_lo_ua = ipass_lo * 1e6
let copy_hi = icopy_hi / ipass_hi
let copy_lo = icopy_lo / ipass_lo
let copy_shift = (copy_lo / copy_hi - 1) * 100
echo ipass_hi_ua = $&ipass_hi_ua
echo ipass_lo_ua = $&ipass_lo_ua
echo vsg_hi_v = $&vsg_hi
echo vsg_lo_v = $&vsg_lo
echo copy_hi = $&copy_hi
echo copy_lo = $&copy_lo
echo copy_shift_pct = $&copy_shift
.endc
.end
