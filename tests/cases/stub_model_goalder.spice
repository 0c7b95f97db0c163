* Test stand-in for goalder in the model bench's whole-circuit deck: outputs step at set times.
* Its parameters are written by the test that uses it.

.subckt goalder VDD VSS VREF EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 IOUT1 IOUT2 IOUT3 IOUT4
i1 IOUT1 VSS pwl(0 0 {0.1u + de} 0 {0.1u + de + 1n} {h1} {4u + dd} {h1} {4u + dd + 1n} {l1} {8u + du} {l1} {8u + du + 1n} {h1})
i2 IOUT2 VSS pwl(0 0 0.1u 0 0.1001u {h2} 4u {h2} 4.001u {l2} 8u {l2} 8.001u {h2})
i3 IOUT3 VSS pwl(0 0 0.1u 0 0.1001u {h3} 4u {h3} 4.001u {l3} 8u {l3} 8.001u {h3})
i4 IOUT4 VSS pwl(0 0 0.1u 0 0.1001u {h4} 4u {h4} 4.001u {l4} 8u {l4} 8.001u {h4})
.ends goalder
