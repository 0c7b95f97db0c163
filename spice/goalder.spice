* goalder: analog top

.subckt goalder VDD VSS VREF EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
+ IOUT1 IOUT2 IOUT3 IOUT4
xbias VDD VSS EN pb nb pcas biasok gd_bias
xfvf VDD VSS EN VREF vc vc pb nb gd_fvf
xcore VDD VSS biasok EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 pb pcas vc icopy ibias
+ goalder_core
xmirror VDD VSS EN icopy ibias IOUT1 IOUT2 IOUT3 IOUT4 gd_mirror

* WIRE LOADS
* Estimates at 0.1 fF per um of route between the blocks.
* pb: bias block to the buffer and the amplifier, about 500 um
xcwpb pb VDD cparasitic C=50f
* nb and pcas: bias block to one neighbour each, about 300 um
xcwnb nb VSS cparasitic C=30f
xcwpcas pcas VDD cparasitic C=30f
* vc: buffer to the network and the amplifier's sense input, about 500 um
xcwvc vc VSS cparasitic C=50f
.ends goalder
