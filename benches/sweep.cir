Goalder sweep: output current against supply in both ranges, and against output voltage in low range

.include ../spice/goalder_core.spice
.include ../spice/goalder.spice
.include lanes.inc
.include trim.inc

xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim_in

* SUPPLY STAIRCASE, 1.0 V TO 1.4 V IN 20 MV STEPS
* A ramp reads about 0.5% high at 10 mV/us, because G must slew with VDD and the amplifier needs
* an input error to drive the Miller capacitor. So the supply is stepped, and each level is
* averaged over the last 0.5 us of its 2 us. Level k ends at 8 us + k 2 us.
vsupply vdds 0 pwl(
+ 0 {vdd} 4u {vdd} 4.05u 1.0 8u 1.00 8.05u 1.02 10u 1.02 10.05u 1.04 12u 1.04 12.05u 1.06
+ 14u 1.06 14.05u 1.08 16u 1.08 16.05u 1.10 18u 1.10 18.05u 1.12 20u 1.12 20.05u 1.14 22u 1.14
+ 22.05u 1.16 24u 1.16 24.05u 1.18 26u 1.18 26.05u 1.20 28u 1.20 28.05u 1.22 30u 1.22
+ 30.05u 1.24 32u 1.24 32.05u 1.26 34u 1.26 34.05u 1.28 36u 1.28 36.05u 1.30 38u 1.30
+ 38.05u 1.32 40u 1.32 40.05u 1.34 42u 1.34 42.05u 1.36 44u 1.36 44.05u 1.38 46u 1.38
+ 46.05u 1.40 48u 1.40)

* HIGH RANGE
vrefh refh 0 0.4
rrefh refh vrefh 10k
venh enh 0 pwl(0 0 0.1u 0 0.1001u 1.2)
renh enh en_h 1k
vrgh rgh 0 0
rrgh rgh range_h 1k
xhi vdds 0 vrefh en_h range_h trim0 trim1 trim2 trim3 trim4 trim5 trim6 oh1 oh2 oh3 oh4 goalder
xlh1 oh1 vdds lane
xlh2 oh2 vdds lane
xlh3 oh3 vdds lane
xlh4 oh4 vdds lane

* LOW RANGE
vrefl refl 0 0.4
rrefl refl vrefl 10k
venl enl 0 pwl(0 0 0.1u 0 0.1001u 1.2)
renl enl en_l 1k
vrgl rgl 0 1.2
rrgl rgl range_l 1k
xlo vdds 0 vrefl en_l range_l trim0 trim1 trim2 trim3 trim4 trim5 trim6 ol1 ol2 ol3 ol4 goalder
xll1 ol1 vdds lane
xll2 ol2 vdds lane
xll3 ol3 vdds lane
xll4 ol4 vdds lane

* LOW RANGE AT THE CORNER'S SUPPLY, IOUT1 AT 0.65 V WHILE SETTLING, THEN 0.3 V TO 1.0 V
* The ramp of 17.5 mV/us charges only the output's own capacitance, as in the compliance bench.
vddc vddc 0 {vdd}
vrefc refc 0 0.4
rrefc refc vrefc 10k
venc enc 0 pwl(0 0 0.1u 0 0.1001u 1.2)
renc enc en_c 1k
vrgc rgc 0 1.2
rrgc rgc range_c 1k
xcomp vddc 0 vrefc en_c range_c trim0 trim1 trim2 trim3 trim4 trim5 trim6 oc1 oc2 oc3 oc4 goalder
vout oc1 0 pwl(0 0.65 4u 0.65 5u 0.3 8u 0.3 48u 1.0)
xlc2 oc2 vddc lane
xlc3 oc3 vddc lane
xlc4 oc4 vddc lane

.options method=gear
.control
save v(vdds) i(v.xlh1.vsense) i(v.xll1.vsense) v(oc1) i(vout)
tran 10n 48u 0 50n

* REFERENCES AT THE CORNER'S SUPPLY AND AT 0.65 V
meas tran ref_hi avg i(v.xlh1.vsense) from=3.5u to=4u
meas tran ref_lo avg i(v.xll1.vsense) from=3.5u to=4u
meas tran ref_comp avg i(vout) from=3.5u to=4u

* LEVELS OF THE STAIRCASE
let levels = 21
let supply = vector(levels)
let iout_hi = vector(levels)
let iout_lo = vector(levels)
let k = 0
while k < levels
  let t_end = 8u + k * 2u
  let t_start = t_end - 0.5u
  meas tran level_v avg v(vdds) from=$&t_start to=$&t_end
  meas tran level_hi avg i(v.xlh1.vsense) from=$&t_start to=$&t_end
  meas tran level_lo avg i(v.xll1.vsense) from=$&t_start to=$&t_end
  let supply[k] = level_v
  let iout_hi[k] = level_hi
  let iout_lo[k] = level_lo
  let k = k + 1
end

* SPREAD OVER 1.08 V TO 1.32 V, LEVELS 4 TO 16
let inside = (supply gt 1.079) and (supply lt 1.321)
let big = 1
let supply_hi = (vecmax(inside * iout_hi) + vecmax(-inside * iout_hi - (1 - inside) * big)) / ref_hi * 100
let supply_lo = (vecmax(inside * iout_lo) + vecmax(-inside * iout_lo - (1 - inside) * big)) / ref_lo * 100
echo supply_hi_pct = $&supply_hi
echo supply_lo_pct = $&supply_lo

* LOW-RANGE COMPLIANCE, 0.3 V TO 1.0 V
let comp = time gt 8u
let comp_lo = vecmax(comp * abs(i(vout) - ref_comp)) / abs(ref_comp) * 100
echo compliance_lo_pct = $&comp_lo

* CURVES FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata compliance_lo.data v(oc1) i(vout)
setplot new
let vdd_level = tran1.supply
let iout_hi = tran1.iout_hi
let iout_lo = tran1.iout_lo
setscale vdd_level
wrdata supply.data iout_hi iout_lo
.endc
.end
