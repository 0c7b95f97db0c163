Goalder noise: output current noise density of one output into its lane in both ranges, from .noise

.include ../spice/goalder_core.spice
.include ../spice/goalder.spice
.include lanes.inc
.include trim.inc

xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim_in

* HIGH RANGE, IOUT1 INTO ITS LANE THROUGH A SENSE SOURCE
* The 1 ohm transresistance turns the lane current into a voltage that .noise can take.
vddh vddh 0 {vdd}
vrefh refh 0 dc 0.4 ac 1
rrefh refh vrefh 10k
venh enh 0 1.2
renh enh en_h 1k
vrgh rgh 0 0
rrgh rgh range_h 1k
xhi vddh 0 vrefh en_h range_h trim0 trim1 trim2 trim3 trim4 trim5 trim6 oh1 oh2 oh3 oh4 goalder
vnh lh1 oh1 0
hnh nh 0 vnh 1
xlh1 lh1 vddh lane
xlh2 oh2 vddh lane
xlh3 oh3 vddh lane
xlh4 oh4 vddh lane

* LOW RANGE
vddl vddl 0 {vdd}
vrefl refl 0 dc 0.4 ac 1
rrefl refl vrefl 10k
venl enl 0 1.2
renl enl en_l 1k
vrgl rgl 0 1.2
rrgl rgl range_l 1k
xlo vddl 0 vrefl en_l range_l trim0 trim1 trim2 trim3 trim4 trim5 trim6 ol1 ol2 ol3 ol4 goalder
vnl ll1 ol1 0
hnl nl 0 vnl 1
xll1 ll1 vddl lane
xll2 ol2 vddl lane
xll3 ol3 vddl lane
xll4 ol4 vddl lane

* RPPD NOISE CHECK
* One network unit and an ideal resistor, each fed by a noiseless current source, so that the
* unit's noise power per ohm can be compared with thermal noise at the same temperature.
iru 0 ru dc 1u ac 1
xru ru 0 0 rppd w=2u l=10.466u m=1 b=0
iri 0 ri dc 1u ac 1
rri ri 0 1.4k

.nodeset v(xhi.pb)={vdd-0.685} v(xhi.nb)=0.4
.nodeset v(xlo.pb)={vdd-0.685} v(xlo.nb)=0.4
.options method=gear
* KLU has no noise analysis, so the deck keeps Sparse.
.options sparse

.control
optran 0 0 0 50n 20u 0
op
let iop_hi = i(vnh) * 1e6
let iop_lo = i(vnl) * 1e6
let r_unit = v(ru) / 1u
let r_ideal = v(ri) / 1u
echo iop_hi_ua = $&iop_hi
echo iop_lo_ua = $&iop_lo
set opplot = $curplot

* OUTPUT CURRENT DENSITY, A/SQRT(HZ) AS V/SQRT(HZ) OVER 1 OHM
* .noise has no measure, so the figures are read at the grid points of 1 kHz and 1 MHz.
noise v(nh) vrefh dec 10 10 1g
setplot noise1
let in_hi = onoise_spectrum
let k1k = length(frequency) - length(frequency) * mean(frequency gt 1.001e3)
let k1m = length(frequency) - length(frequency) * mean(frequency gt 1.001e6)
let noise_hi_1k = in_hi[k1k - 1] * 1e12
let noise_hi_1m = in_hi[k1m - 1] * 1e12
let f_check = abs(frequency[k1m - 1] / 1e6 - 1) + abs(frequency[k1k - 1] / 1e3 - 1)
if f_check gt 1e-6
  echo error: the noise grid has no point at 1 kHz or 1 MHz
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata noise_hi.data in_hi

noise v(nl) vrefl dec 10 10 1g
setplot noise3
let in_lo = onoise_spectrum
let noise_lo_1k = in_lo[noise1.k1k - 1] * 1e12
let noise_lo_1m = in_lo[noise1.k1m - 1] * 1e12
wrdata noise_lo.data in_lo
echo noise_hi_1k_pa = $&noise1.noise_hi_1k
echo noise_hi_1m_pa = $&noise1.noise_hi_1m
echo noise_lo_1k_pa = $&noise_lo_1k
echo noise_lo_1m_pa = $&noise_lo_1m

* UNIT AGAINST IDEAL RESISTOR AT 1 MHZ
noise v(ru) iru dec 10 1e5 1e7
setplot noise5
let vn_unit = onoise_spectrum[10]
noise v(ri) iri dec 10 1e5 1e7
setplot noise7
let vn_ideal = onoise_spectrum[10]
let ratio = (noise5.vn_unit^2 / {$opplot}.r_unit) / (vn_ideal^2 / {$opplot}.r_ideal)
let vn_unit_nv = noise5.vn_unit * 1e9
let r_unit_kohm = {$opplot}.r_unit / 1e3
echo rppd_unit_kohm = $&r_unit_kohm
echo rppd_unit_nv = $&vn_unit_nv
echo rppd_noise_ratio = $&ratio
.endc
.end
