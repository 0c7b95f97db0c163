* The cells of bench match
* gd_ea
.subckt gd_ea VDD VSS EN INP INN OUT PB
XMT common PB VDD VDD sg13_lv_pmos w=4u l=2u ng=2 m=1
XMP2S p2 INN common common sg13_lv_pmos w=40u l=1u ng=8 m=1
XMP2D mirror INN p2 common sg13_lv_pmos w=80u l=0.5u ng=16 m=1
XMP1S p1 INP common common sg13_lv_pmos w=40u l=1u ng=8 m=1
XMP1D first INP p1 common sg13_lv_pmos w=80u l=0.5u ng=16 m=1
XMN1D mirror mirror n1 VSS sg13_lv_nmos w=9.6u l=1u ng=1 m=1
XMN1S n1 mirror VSS VSS sg13_lv_nmos w=2.4u l=3u ng=1 m=1
XMN2D first mirror n2 VSS sg13_lv_nmos w=9.6u l=1u ng=1 m=1
XMN2S n2 mirror VSS VSS sg13_lv_nmos w=2.4u l=3u ng=1 m=1
XCC zero OUT cap_cmim w=22u l=22u m=1
.ends gd_ea

* gd_pass
.subckt gd_pass VDD G PCAS DRV ICOPY IBIAS
XCWG VDD G cparasitic C=20f
XMP0 pass G VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
XMC0 DRV PCAS pass VDD sg13_lv_pmos w=16u l=0.5u ng=1 m=1
XMP1A copya G VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
XMP1B copyb G VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
XMP2 bias G VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
.ends gd_pass

* gd_mirror
.subckt gd_mirror VDD VSS EN ICOPY IBIAS IOUT1 IOUT2 IOUT3 IOUT4
XMO11 drain1 ICOPY VSS VSS sg13_lv_nmos w=9.2u l=2.3u ng=1 m=1
.ends gd_mirror

* gd_fvf
.subckt gd_fvf VDD VSS EN VREF VCF VCS PB NB
XMPA folda VCS common common sg13_lv_pmos w=40u l=1u ng=4 m=1
XMPB foldb VREF common common sg13_lv_pmos w=40u l=1u ng=4 m=1
XMNFA folda NB VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
.ends gd_fvf

* gd_bias
.subckt gd_bias VDD VSS EN PB NB PCAS BIASOK
XM1 core core VSS VSS sg13_lv_nmos w=20u l=2u ng=2 m=1
.ends gd_bias

* gd_rsw
.subckt gd_rsw VDD VSS EN RANGE SNS DRV BF BS CF CS
XMSB SNS sb BS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
.ends gd_rsw

* gd_tnet
.subckt gd_tnet D VC B C
XRU1 a D VSS rppd w=2u l=10u m=1 b=0
.ends gd_tnet
