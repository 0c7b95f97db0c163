* goalder_core: error amplifier, T-network, range switches and pass pair

.subckt goalder_core VDD VSS BIASOK EN RANGE PB PCAS VC ICOPY IBIAS
xea VDD VSS BIASOK sns VC g PB gd_ea
xpass VDD g PCAS drv ICOPY IBIAS gd_pass
xrsw VDD VSS EN RANGE sns drv b b c c gd_rsw
xtnet VSS VC b c gd_tnet

* WIRE LOADS
* Estimates at 0.1 fF per um of route between the blocks.
* g: amplifier output to the pass pair, about 300 um
xcwg g VDD cparasitic C=30f
* sns and drv: range switches beside the network and the pass pair, about 200 um each
xcwsns sns VSS cparasitic C=20f
xcwdrv drv VSS cparasitic C=20f
.ends goalder_core
