gd_bias alone: start from enable and the reference current, with the bias lines' gate and wire loads

* ENABLE AT 0.1 US
vdd vdd 0 {vdd}
ven en_in 0 pwl(0 0 0.1u 0 0.1001u {vdd})
ren en_in en 1k
xbias vdd 0 en pb nb pcas biasok gd_bias

* LOADS
* Gates on each line in gd_ea, gd_fvf and gd_pass, as one device of their total size with drain
* and source on its rail, and the wire estimates of the level above.
xgpb vdd pb vdd vdd sg13_lv_pmos w=8.4u l=2u ng=1 m=1
xgnb 0 nb 0 0 sg13_lv_nmos w=18u l=2u ng=1 m=1
xgpcas vdd pcas vdd vdd sg13_lv_pmos w=64u l=0.5u ng=1 m=1
xcwpb pb vdd cparasitic C=50f
xcwnb nb 0 cparasitic C=30f
xcwpcas pcas vdd cparasitic C=30f

.options method=gear
.control
save v(xbias.nr) v(biasok) v(pb) v(nb) v(pcas) v(vdd)
tran 1n 5u 0 5n

meas tran fnr avg v(xbias.nr) from=4.5u to=5u
meas tran fpb avg v(pb) from=4.5u to=5u
meas tran fnb avg v(nb) from=4.5u to=5u
meas tran fpcas avg v(pcas) from=4.5u to=5u
meas tran fok avg v(biasok) from=4.5u to=5u
meas tran fvdd avg v(vdd) from=4.5u to=5u
meas tran tok when v(biasok)=0.5 rise=1

* The beta multiplier must have left its zero state and raised BIASOK, or no time means anything.
if fnr < 0.02 or fok < 0.9 * fvdd
  echo error: the core did not start or BIASOK stayed low
  quit 1
end

* LAST TIME OUTSIDE THE BAND, FROM ENABLE AT 0.1 US
let tb = vecmax(time * (abs(v(xbias.nr) - fnr) gt 0.05 * fnr))
let start = (tb - 0.1u) * 1e6
let biasok = (tok - 0.1u) * 1e6
let nr_mv = fnr * 1000
let vsg_pb = (fvdd - fpb) * 1000
let nb_mv = fnb * 1000
let vsg_pcas = (fvdd - fpcas) * 1000
echo start_us = $&start
echo biasok_us = $&biasok
echo nr_mv = $&nr_mv
echo pb_vsg_mv = $&vsg_pb
echo nb_mv = $&nb_mv
echo pcas_vsg_mv = $&vsg_pcas
.endc
.end
