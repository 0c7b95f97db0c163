* goalder_core: error amplifier, T-network, range switches and pass pair

.subckt goalder_core VDD VSS BIASOK EN RANGE PB PCAS VC ICOPY IBIAS
xea VDD VSS BIASOK sns VC g PB gd_ea
xpass VDD g PCAS drv ICOPY IBIAS gd_pass
xrsw VDD VSS EN RANGE sns drv b b c c gd_rsw
xtnet VSS VC b c gd_tnet

* WIRE LOADS
xcwg g VDD cparasitic C=30f
xcwsns sns VSS cparasitic C=20f
xcwdrv drv VSS cparasitic C=20f
.ends goalder_core
