Goalder loop: loop gain of the error-amplifier loop and of the VC buffer loop in both ranges

.include lanes.inc
.include trim.inc

* GOALDER WITH ITS TWO LOOPS OPENED FOR INJECTION
* Same blocks and connections as goalder and goalder_core. GX and GY are the amplifier output and
* the pass gates. VX is the network's VC node with the buffer's output, VY the buffer's sense input.
.subckt goalder_open VDD VSS VREF EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
+ IOUT1 IOUT2 IOUT3 IOUT4 GX GY VX VY
xbias VDD VSS EN pb nb pcas biasok gd_bias
xfvf VDD VSS EN VREF VX VY pb nb gd_fvf
xea VDD VSS biasok sns VX GX pb gd_ea
xpass VDD GY pcas drv icopy ibias gd_pass
xrsw VDD VSS EN RANGE sns drv b b c c gd_rsw
xtnet VSS VX b c a t0 t1 t2 t3 t4 t5 t6 gd_tnet
xtrim VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 a t0 t1 t2 t3 t4 t5 t6 gd_trim
xmirror VDD VSS EN icopy ibias IOUT1 IOUT2 IOUT3 IOUT4 gd_mirror
xcwg GY VDD cparasitic C=30f
xcwsns sns VSS cparasitic C=20f
xcwdrv drv VSS cparasitic C=20f
xcwa a VSS cparasitic C=10f
xcwpb pb VDD cparasitic C=50f
xcwnb nb VSS cparasitic C=30f
xcwpcas pcas VDD cparasitic C=30f
xcwvc VX VSS cparasitic C=50f
.ends goalder_open

.subckt bench RANGE GX GY VX VY
vdd vdd 0 {vdd}
vref ref 0 0.4
rref ref vref 10k
ven ens 0 1.2
ren ens en 1k
xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim_in
xdut vdd 0 vref en RANGE trim0 trim1 trim2 trim3 trim4 trim5 trim6 o1 o2 o3 o4 GX GY VX VY
+ goalder_open
xl1 o1 vdd lane
xl2 o2 vdd lane
xl3 o3 vdd lane
xl4 o4 vdd lane
.ends bench

* AMPLIFIER LOOP, HIGH AND LOW RANGE
vrgeh rgeh 0 0
xeh rgeh geh_x geh_y veh_x veh_x bench
vieh geh_y geh_x dc 0 ac 0
iieh 0 geh_x dc 0 ac 0
vrgel rgel 0 1.2
xel rgel gel_x gel_y vel_x vel_x bench
viel gel_y gel_x dc 0 ac 0
iiel 0 gel_x dc 0 ac 0

* BUFFER LOOP, HIGH AND LOW RANGE
vrgfh rgfh 0 0
xfh rgfh gfh_x gfh_x vfh_x vfh_y bench
vifh vfh_y vfh_x dc 0 ac 0
iifh 0 vfh_x dc 0 ac 0
vrgfl rgfl 0 1.2
xfl rgfl gfl_x gfl_x vfl_x vfl_y bench
vifl vfl_y vfl_x dc 0 ac 0
iifl 0 vfl_x dc 0 ac 0

* POINTS PER DECADE
* The buffer's phase falls 40 degrees within a quarter decade near its crossover at fast and
* cold corners, so the sweep takes 100 points a decade. The source carries the number into the
* control section, where a run can double it (--at loop_points=200) to check the grid.
.param loop_points=100
vpoints points 0 {loop_points}

* The self-biased loops also have a zero-current solution, which the operating point finds
* from a cold start. These guesses from a settled tt transient lead it to the live one.
.nodeset v(xeh.xdut.pb)={vdd-0.685} v(xeh.xdut.nb)=0.4
.nodeset v(xel.xdut.pb)={vdd-0.685} v(xel.xdut.nb)=0.4
.nodeset v(xfh.xdut.pb)={vdd-0.685} v(xfh.xdut.nb)=0.4
.nodeset v(xfl.xdut.pb)={vdd-0.685} v(xfl.xdut.nb)=0.4
.options method=gear

.control
* The operating point comes from a 20 us transient start, as in the startup bench, without the gmin and
* source stepping that fail on the four copies at ss_cold and leave NaN in the bias block.
optran 0 0 0 50n 20u 0
op
let op_points = v(points)
set points = $&op_points
let iop_eh = i(v.xeh.xl1.vsense) * 1e6
let iop_el = i(v.xel.xl1.vsense) * 1e6
let iop_fh = i(v.xfh.xl1.vsense) * 1e6
let iop_fl = i(v.xfl.xl1.vsense) * 1e6
echo iop_ea_hi_ua = $&iop_eh
echo iop_ea_lo_ua = $&iop_el
echo iop_fvf_hi_ua = $&iop_fh
echo iop_fvf_lo_ua = $&iop_fl

* VOLTAGE INJECTION
alter vieh acmag = 1
alter viel acmag = 1
alter vifh acmag = 1
alter vifl acmag = 1
ac dec $points 1 1g
let tv_eh = -v(geh_x) / v(geh_y)
let tv_el = -v(gel_x) / v(gel_y)
let tv_fh = -v(vfh_x) / v(vfh_y)
let tv_fl = -v(vfl_x) / v(vfl_y)
let a_eh = abs(v(geh_x)[0] / (v(xeh.xdut.sns)[0] - v(veh_x)[0]))
let a_el = abs(v(gel_x)[0] / (v(xel.xdut.sns)[0] - v(vel_x)[0]))

* CURRENT INJECTION
alter vieh acmag = 0
alter viel acmag = 0
alter vifh acmag = 0
alter vifl acmag = 0
alter iieh acmag = 1
alter iiel acmag = 1
alter iifh acmag = 1
alter iifl acmag = 1
ac dec $points 1 1g
let ii_eh = i(vieh)
let ii_el = i(viel)
let ii_fh = i(vifh)
let ii_fl = i(vifl)

* MIDDLEBROOK'S COMBINATION
* Written without dividing by the injected current's share, which is zero into a gate.
let t_eh = (ac1.tv_eh * (1 + ii_eh) + ii_eh) / (1 - ii_eh - ac1.tv_eh * ii_eh)
let t_el = (ac1.tv_el * (1 + ii_el) + ii_el) / (1 - ii_el - ac1.tv_el * ii_el)
let t_fh = (ac1.tv_fh * (1 + ii_fh) + ii_fh) / (1 - ii_fh - ac1.tv_fh * ii_fh)
let t_fl = (ac1.tv_fl * (1 + ii_fl) + ii_fl) / (1 - ii_fl - ac1.tv_fl * ii_fl)
let db_eh = db(t_eh)
let db_el = db(t_el)
let db_fh = db(t_fh)
let db_fl = db(t_fl)
let ph_eh = cph(t_eh) * 180 / pi
let ph_el = cph(t_el) * 180 / pi
let ph_fh = cph(t_fh) * 180 / pi
let ph_fl = cph(t_fl) * 180 / pi
meas ac fc_eh when db_eh=0 fall=1
meas ac fc_el when db_el=0 fall=1
meas ac fc_fh when db_fh=0 fall=1
meas ac fc_fl when db_fl=0 fall=1
meas ac p_eh find ph_eh at=fc_eh
meas ac p_el find ph_el at=fc_el
meas ac p_fh find ph_fh at=fc_fh
meas ac p_fl find ph_fl at=fc_fl

let pm_ea_hi = 180 + p_eh
let pm_ea_lo = 180 + p_el
let pm_fvf_hi = 180 + p_fh
let pm_fvf_lo = 180 + p_fl
let gain_ea_hi = db(ac1.a_eh)
let gain_ea_lo = db(ac1.a_el)
let fc_ea_hi = fc_eh / 1e6
let fc_ea_lo = fc_el / 1e6
let fc_fvf_hi = fc_fh / 1e6
let fc_fvf_lo = fc_fl / 1e6
echo pm_ea_hi_deg = $&pm_ea_hi
echo pm_ea_lo_deg = $&pm_ea_lo
echo pm_fvf_hi_deg = $&pm_fvf_hi
echo pm_fvf_lo_deg = $&pm_fvf_lo
echo gain_ea_hi_db = $&gain_ea_hi
echo gain_ea_lo_db = $&gain_ea_lo
echo fc_ea_hi_mhz = $&fc_ea_hi
echo fc_ea_lo_mhz = $&fc_ea_lo
echo fc_fvf_hi_mhz = $&fc_fvf_hi
echo fc_fvf_lo_mhz = $&fc_fvf_lo

* CURVES FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata loop.data db_eh ph_eh db_el ph_el db_fh ph_fh db_fl ph_fl
.endc
.end
