* Trim stand-in for goalder: the outputs sink a set function of trim_code and range_in, and the probed nets are sources.
* Its parameters are written by the test that uses it. Like the seven trim inputs, it reads code 128 as code 0.

* NETWORK AND PASS GATE
* The arm voltages are those of 0.4 V / R_T(code) through 4 units of 1387.5 ohm, times pass_high or
* pass_low. B to C stays at zero in high range and A to B keeps its high-range value in low range, so
* a reading of the wrong arm fails.
.subckt stub_trim_core VDD
.param code = {trim_code - 128 * floor(trim_code / 128)}
.param shunt = {0.6 + code / 160}
va a 0 0.1
vb b a {0.2 / (1 + 2 * shunt) * (range_in ? 1 : pass_high)}
vc c b {range_in ? 0.4 / (24 * shunt + 11) * pass_low : 0}
vg g VDD {-head}
.ends stub_trim_core

* OUTPUTS
* The law meets 12 uA at code = crossing and falls as 1 / (176 + code), as 1 / R_T does. Two steps
* (jump1, jump2) scale every code from theirs up and a bump scales one code. The four shares
* average to exactly one.
.subckt goalder VDD VSS VREF EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 IOUT1 IOUT2 IOUT3 IOUT4
.param code = {trim_code - 128 * floor(trim_code / 128)}
xcore VDD stub_trim_core
bvc vc 0 v = {0.4 + vc_offset + (code >= move_code ? vc_move : 0)} + {vc_drift} * (temper - 27)
blaw law 0 v = {12 * (176 + crossing) / (176 + code)
+ * (code >= jump1_code ? jump1_factor : 1) * (code >= jump2_code ? jump2_factor : 1)
+ * (code == bump_code ? bump_factor : 1) * (range_in ? 6 / 35 * (1 + low_error) : 1)}
+ * (1 + {supply_coefficient} * (v(VDD) - 1.2)) * (1 + {temperature_coefficient} * (temper - 27))
rlaw law 0 1meg
g1 IOUT1 VSS law 0 1.02u
g2 IOUT2 VSS law 0 0.98u
g3 IOUT3 VSS law 0 1.01u
g4 IOUT4 VSS law 0 0.99u
.ends goalder
