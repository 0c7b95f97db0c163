Goalder model: gd_ea gain and input error at the high-range operating point

* BIAS AND ENABLE
vdd vdd 0 {vdd}
ven ens 0 1.2
ren ens en 1k
xbias vdd 0 en pb nb pcas biasok gd_bias

* AMPLIFIER INTO THE PASS PAIR AND THE NETWORK'S THEVENIN EQUIVALENT AT B
xea vdd 0 biasok inp inn out pb gd_ea
xpass vdd out pcas drv copy cbias gd_pass
vcopy copy 0 0.5
vcbias cbias 0 0.5
rnet drv net {rth}
vnet net 0 {vth}
vinject inp drv dc 0 ac 1
vinn inn 0 {vref}

.nodeset v(pb)={vdd-0.685} v(nb)=0.4
.options method=gear

.control
optran 0 0 0 50n 20u 0
op
let error = v(inp) - v(inn)
let ipass = i(vnet)
let vout = v(out)
echo ea_error_v = $&error
echo ea_out_v = $&vout
echo ea_ipass_a = $&ipass

ac dec 5 0.1 10
let gain = real(v(out)[0] / (v(inp)[0] - v(inn)[0]))
echo ea_gain = $&gain
.endc
.end
