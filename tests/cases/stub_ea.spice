* Stand-ins for the ea bench: fixed biases, a one-pole amplifier and a linear pass device.
* Parameters: aea (gain, signed), fpea (pole, Hz), vosea (input offset, V), gpass (S).
.subckt gd_bias VDD VSS EN PB NB PCAS BIASOK
vpb PB VSS {vdd-0.685}
vnb NB VSS 0.4
vpcas PCAS VSS 0.4
vok BIASOK VSS {vdd}
.ends gd_bias

.subckt gd_ea VDD VSS EN INP INN OUT PB
eraw raw VSS value={aea*(v(INP)-v(INN)-vosea)}
rpole raw slow 1k
cpole slow VSS {1/(6.283185307*1k*fpea)}
eout OUT VSS value={0.6+v(slow)}
.ends gd_ea

.subckt gd_pass VDD G PCAS DRV ICOPY IBIAS
gpass VDD DRV value={gpass*(v(VDD)-v(G)-0.48)}
rcopy ICOPY VDD 1meg
rbias IBIAS VDD 1meg
.ends gd_pass
