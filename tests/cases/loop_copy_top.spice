* stand-in top for the loop copy tests
.subckt goalder VDD VSS VREF EN RANGE IOUT1 IOUT2 IOUT3 IOUT4
xbuf VDD VSS VREF vc buffer
xcore VDD VSS vc RANGE IOUT1 goalder_core
xcw vc VSS cparasitic C=50f
.ends goalder
