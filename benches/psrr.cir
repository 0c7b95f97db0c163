Goalder psrr: supply rejection of the output current in both ranges, from an ac run after a transient start

.include ../spice/goalder_core.spice
.include ../spice/goalder.spice
.include lanes.inc
.include trim.inc

xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim_in

* HIGH RANGE
vddh vddh 0 dc {vdd} ac 0
vrefh refh 0 0.4
rrefh refh vrefh 10k
venh enh 0 1.2
renh enh en_h 1k
vrgh rgh 0 0
rrgh rgh range_h 1k
xhi vddh 0 vrefh en_h range_h trim0 trim1 trim2 trim3 trim4 trim5 trim6 oh1 oh2 oh3 oh4 goalder
xlh1 oh1 vddh lane
xlh2 oh2 vddh lane
xlh3 oh3 vddh lane
xlh4 oh4 vddh lane

* LOW RANGE
vddl vddl 0 dc {vdd} ac 0
vrefl refl 0 0.4
rrefl refl vrefl 10k
venl enl 0 1.2
renl enl en_l 1k
vrgl rgl 0 1.2
rrgl rgl range_l 1k
xlo vddl 0 vrefl en_l range_l trim0 trim1 trim2 trim3 trim4 trim5 trim6 ol1 ol2 ol3 ol4 goalder
xll1 ol1 vddl lane
xll2 ol2 vddl lane
xll3 ol3 vddl lane
xll4 ol4 vddl lane

* Guesses from a settled tt transient, as in the loop bench, keep the operating point off the
* bias block's zero-current solution.
.nodeset v(xhi.pb)={vdd-0.685} v(xhi.nb)=0.4
.nodeset v(xlo.pb)={vdd-0.685} v(xlo.nb)=0.4
.options method=gear

.control
optran 0 0 0 50n 20u 0
op
let idc_hi = i(v.xlh1.vsense)
let idc_lo = i(v.xll1.vsense)
set opplot = $curplot
let iop_hi = idc_hi * 1e6
let iop_lo = idc_lo * 1e6
echo iop_hi_ua = $&iop_hi
echo iop_lo_ua = $&iop_lo

* The lanes hang from the same supply, so the figure includes their part, as in the product.
alter vddh acmag = 1
alter vddl acmag = 1
ac dec 20 1 1g

* REJECTION OF THE RELATIVE OUTPUT CHANGE, DB RE 1 PER VOLT
let rej_hi = -db(i(v.xlh1.vsense) / {$opplot}.idc_hi)
let rej_lo = -db(i(v.xll1.vsense) / {$opplot}.idc_lo)
meas ac psrr_hi_1k_db find rej_hi at=1e3
meas ac psrr_lo_1k_db find rej_lo at=1e3
meas ac psrr_hi_1m_db find rej_hi at=1e6
meas ac psrr_lo_1m_db find rej_lo at=1e6

set wr_singlescale
set wr_vecnames
wrdata psrr.data rej_hi rej_lo
.endc
.end
