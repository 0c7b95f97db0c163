* stand-in core for the loop copy tests
.subckt goalder_core VDD VSS VC RANGE ICOPY
xea VDD VSS VC sns g amplifier
xpass VDD g ICOPY
+ pass
xtnet VSS VC sns network
xcwg g VDD cparasitic C=30f
.ends goalder_core
