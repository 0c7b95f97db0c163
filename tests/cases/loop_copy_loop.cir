stand-in loop deck for the loop copy tests

.subckt goalder_open VDD VSS VREF EN RANGE IOUT1 IOUT2 IOUT3 IOUT4 GX GY VX VY
xbuf VDD VSS VREF VX buffer
xea VDD VSS VX sns GX amplifier
xpass VDD GY IOUT1 pass
xtnet VSS VY sns network
xcwg GY VDD cparasitic C=30f
xcw VY VSS cparasitic C=50f
.ends goalder_open

.subckt bench GX GY
vdd vdd 0 1.2
xdut vdd 0 vref en 0 o1 o2 o3 o4 GX GY vx vx goalder_open
.ends bench
.end
