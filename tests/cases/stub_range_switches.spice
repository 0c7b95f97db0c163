* Test stand-in for gd_rsw and gd_tnet. The drive switch is a set resistance from DRV to the
* force node of the range (B while RANGE is low, C while it is high), or of the other range with
* swap = 1; the sense switch joins SNS to the sense node through 1 ohm. The network holds B at VC
* through 100 ohm, and C hangs from B through the open arm's 5.55 kohm. Its parameters are
* written by the test.

.subckt gd_rsw VDD VSS EN RANGE SNS DRV BF BS CF CS
bb DRV BF i = v(DRV, BF) / (abs((v(RANGE) > 0.6) - (swap > 0.5)) < 0.5 ? rdrv : 1e12)
bc DRV CF i = v(DRV, CF) / (abs((v(RANGE) > 0.6) - (swap > 0.5)) < 0.5 ? 1e12 : rdrv)
bsb SNS BS i = v(SNS, BS) / (v(RANGE) > 0.6 ? 1e12 : 1)
bsc SNS CS i = v(SNS, CS) / (v(RANGE) > 0.6 ? 1 : 1e12)
.ends gd_rsw

.subckt gd_tnet D VC B C A T0 T1 T2 T3 T4 T5 T6
rb B VC 100
rarm B C 5.55k
ra A VC 1k
.ends gd_tnet
