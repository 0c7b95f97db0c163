* goalder_core: error amplifier, T-network with its trim, range switches and pass pair

.subckt goalder_core VDD VSS BIASOK EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
+ PB PCAS VC ICOPY IBIAS
xea VDD VSS BIASOK sns VC g PB gd_ea
xpass VDD g PCAS drv ICOPY IBIAS gd_pass
xrsw VDD VSS EN RANGE sns drv b b c c gd_rsw
xtnet VSS VC b c a t0 t1 t2 t3 t4 t5 t6 gd_tnet
xtrim VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 a t0 t1 t2 t3 t4 t5 t6 gd_trim

* WIRE LOADS
* Estimates at 0.1 fF per um of route between the blocks.
* g: amplifier output to the pass pair, about 300 um
xcwg g VDD cparasitic C=30f
* sns and drv: range switches beside the network and the pass pair, about 200 um each
xcwsns sns VSS cparasitic C=20f
xcwdrv drv VSS cparasitic C=20f
* a: trim switches beside the network, about 100 um
xcwa a VSS cparasitic C=10f
.ends goalder_core
