gd_ea alone: DC gain, systematic offset and unity-gain frequency with the pass pair as its load

* BIAS AND ENABLE
vdd vdd 0 {vdd}
ven ens 0 1.2
ren ens en 1k
xbias vdd 0 en pb nb pcas biasok gd_bias

* AMPLIFIER INTO THE PASS PAIR AT 12 UA
* The network's high-range Thevenin equivalent at B (1.15 kohm from 0.3862 V) closes the loop, so
* OUT sits at the pass gate's level for 12 uA with the inputs near 0.4 V and the loop keeps the
* plant gain of the circuit. The gain is the amplifier's own output over its own input.
xea vdd 0 biasok inp inn out pb gd_ea
xpass vdd out pcas drv copy cbias gd_pass
vcopy copy 0 0.5
vcbias cbias 0 0.5
rnet drv net 1.15k
vnet net 0 0.3862
vinject inp drv dc 0 ac 1
vinn inn 0 0.4

.nodeset v(pb)={vdd-0.685} v(nb)=0.4
.options method=gear

.control
* The operating point comes from a 20 us transient start, as in the loop bench.
optran 0 0 0 50n 20u 0
op
let offset = (v(inp) - v(inn)) * 1e3
let ipass = (v(drv) - v(net)) / 1.15k * 1e6
echo offset_mv = $&offset
echo ipass_ua = $&ipass
* A gain taken away from 12 uA belongs to another operating point.
if abs(ipass - 12) gt 1.2
  echo error: the pass pair carries $&ipass uA instead of 12 uA
  quit 1
end

ac dec 20 0.1 1g
let gain = v(out) / (v(inp) - v(inn))
let dc_gain = real(gain[0])
* OUT must follow INP: a negative gain is an inverted input pair, not a small one.
if dc_gain le 0
  echo error: the gain from INP to OUT is not positive
  quit 1
end
let gain_dc_db = db(dc_gain)
echo gain_db = $&gain_dc_db
let gain_mag_db = db(gain)
meas ac ugf when gain_mag_db=0 fall=1
let ugf_mhz = ugf / 1e6
echo ugf_mhz = $&ugf_mhz
.endc
.end
