* Test stand-in for the blocks of the model bench: linear blocks with set values.
* Its parameters are written by the test that uses it.

* NETWORK: R_T = ra at the middle code, scaled by (1 + 2 G) / 3 as the real network's high range,
* output resistance R_T || rs; likewise C. The code is read from the deck's trim_code.
.subckt gd_tnet D VC B C A T0 T1 T2 T3 T4 T5 T6
rb B D {ra * (1 + 2 * (0.6 + trim_code / 160)) / 3}
rbs VC B {rs}
rc C D {rc * (1 + 2 * (0.6 + trim_code / 160)) / 3}
rcs VC C {rcs}
.ends gd_tnet

* TRIM: a load on its most significant input only
.subckt gd_trim VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 A T0 T1 T2 T3 T4 T5 T6
rtrim TRIM6 VSS 1meg
.ends gd_trim

.subckt gd_bias VDD VSS EN PB NB PCAS BIASOK
vpb PB VSS 0.5
vnb NB VSS 0.4
vpcas PCAS VSS {pcas_stub}
vok BIASOK VSS 1.2
.ends gd_bias

* BUFFER: VC = VREF + fvf_os
.subckt gd_fvf VDD VSS EN VREF VCF VCS PB NB
vos shifted VREF {fvf_os}
efvf VCF VSS shifted VSS 1
.ends gd_fvf

* AMPLIFIER: OUT = gain (INP - INN - ea_os)
.subckt gd_ea VDD VSS EN INP INN OUT PB
vos inp_shifted INP {-ea_os}
eea OUT VSS inp_shifted INN {ea_a}
.ends gd_ea

* PASS PAIR: square-law-free copies of a set ratio
.subckt gd_pass VDD G PCAS DRV ICOPY IBIAS
bpass VDD DRV I = {gm} * max(V(VDD) - V(G) - 0.3, 0)
bcopy VDD ICOPY I = {copy} * {gm} * max(V(VDD) - V(G) - 0.3, 0)
bbias VDD IBIAS I = {bias} * {gm} * max(V(VDD) - V(G) - 0.3, 0)
.ends gd_pass

* MIRROR: each output a set share of one copy unit
.subckt gd_mirror VDD VSS EN ICOPY IBIAS IOUT1 IOUT2 IOUT3 IOUT4
vin ICOPY sink 0
rin sink VSS 10k
rbias IBIAS VSS 20k
f1 IOUT1 VSS vin {s1 / 2}
f2 IOUT2 VSS vin {s2 / 2}
f3 IOUT3 VSS vin {s3 / 2}
f4 IOUT4 VSS vin {s4 / 2}
.ends gd_mirror

.subckt gd_rsw VDD VSS EN RANGE SNS DRV BF BS CF CS
.ends gd_rsw
