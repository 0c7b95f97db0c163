* Test stand-in for goalder: each output sinks a set waveform and the probed inner nets are sources.
* Its parameters are written by the test that uses it.

.subckt stub_bias
vnr nr 0 pwl(0 0 {tnr} 0 {tnr+1n} {vnr})
.ends stub_bias

.subckt stub_pass
vpass pass 0 {vpass}
vcopy copya 0 {vcopy}
vbias bias 0 {vbiasp}
.ends stub_pass

.subckt stub_core VDD
vb b 0 {vb}
vc c 0 {vcn}
vg g VDD {-vgh}
xpass stub_pass
.ends stub_core

.subckt goalder VDD VSS VREF EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 IOUT1 IOUT2 IOUT3 IOUT4
xbias stub_bias
xcore VDD stub_core
vvc vc 0 {vvc}
vicopy icopy 0 {vicopy}
vibias ibias 0 {vibias}
rown VDD VSS {rown}
i1 IOUT1 VSS pwl(0 0 0.1u 0 0.1001u {i1a} {t1} {i1a} {t1+1n} {i1b} {tstep} {i1b} {tstep+1n} {i1c})
i2 IOUT2 VSS pwl(0 0 0.1u 0 0.1001u {i2a} {t2} {i2a} {t2+1n} {i2b} {tstep} {i2b} {tstep+1n} {i2c})
i3 IOUT3 VSS pwl(0 0 0.1u 0 0.1001u {i3a} {t3} {i3a} {t3+1n} {i3b} {tstep} {i3b} {tstep+1n} {i3c})
i4 IOUT4 VSS pwl(0 0 0.1u 0 0.1001u {i4a} {t4} {i4a} {t4+1n} {i4b} {tstep} {i4b} {tstep+1n} {i4c})
.ends goalder
