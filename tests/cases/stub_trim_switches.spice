* Test stand-in for gd_trim: each switch is a set resistance from its branch end to A while its
* input is high, and a set off resistance while it is low. Its parameters are written by the test.

.subckt gd_trim VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 A T0 T1 T2 T3 T4 T5 T6
b0 T0 A i = v(T0, A) / (v(TRIM0) > 0.6 ? r0 : roff)
b1 T1 A i = v(T1, A) / (v(TRIM1) > 0.6 ? r1 : roff)
b2 T2 A i = v(T2, A) / (v(TRIM2) > 0.6 ? r2 : roff)
b3 T3 A i = v(T3, A) / (v(TRIM3) > 0.6 ? r3 : roff)
b4 T4 A i = v(T4, A) / (v(TRIM4) > 0.6 ? r4 : roff)
b5 T5 A i = v(T5, A) / (v(TRIM5) > 0.6 ? r5 : roff)
b6 T6 A i = v(T6, A) / (v(TRIM6) > 0.6 ? r6 : roff)
.ends gd_trim
