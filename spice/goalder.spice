* goalder: analog top

.subckt goalder VDD VSS VREF EN RANGE IOUT1 IOUT2 IOUT3 IOUT4
xbias VDD VSS EN pb nb pcas biasok gd_bias
xfvf VDD VSS EN VREF vc vc pb nb gd_fvf
xcore VDD VSS biasok EN RANGE pb pcas vc icopy ibias goalder_core
xmirror VDD VSS EN icopy ibias IOUT1 IOUT2 IOUT3 IOUT4 gd_mirror

* WIRE LOADS
xcwpb pb VDD cparasitic C=50f
xcwnb nb VSS cparasitic C=30f
xcwpcas pcas VDD cparasitic C=30f
xcwvc vc VSS cparasitic C=50f
.ends goalder
