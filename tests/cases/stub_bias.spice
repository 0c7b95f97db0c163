* Test stand-in for gd_bias: NR steps to vnr at tnr and BIASOK to the supply at tok, and the bias
* lines sit at set voltages. Its parameters are written by the test.

.subckt gd_bias VDD VSS EN PB NB PCAS BIASOK
bnr NR VSS v = time > tnr ? vnr : 0
rnr NR VSS 1meg
bok BIASOK VSS v = time > tok ? v(VDD) : 0
vpb VDD PB 0.67
vnb NB VSS 0.4
vpcas VDD PCAS 0.9
.ends gd_bias
