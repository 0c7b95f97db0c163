* Test stand-in for goalder in the model bench's whole-circuit deck: outputs step at set times.
* Its parameters are written by the test that uses it. Every current is scaled by 3 / (1 + 2 G)
* at the deck's trim_code, and at trim_to once the trim step has settled, dtr after 12 us; the
* first output alone carries the set settling times.
.func scale(code) {3 / (1 + 2 * (0.6 + code / 160))}

.subckt goalder VDD VSS VREF EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 IOUT1 IOUT2 IOUT3 IOUT4
i1 IOUT1 VSS pwl(0 0 {0.1u + de} 0 {0.1u + de + 1n} {h1 * scale(trim_code)} {4u + dd} {h1 * scale(trim_code)} {4u + dd + 1n} {l1 * scale(trim_code)} {8u + du} {l1 * scale(trim_code)} {8u + du + 1n} {h1 * scale(trim_code)} {12u + dtr} {h1 * scale(trim_code)} {12u + dtr + 1n} {h1 * scale(trim_to)})
i2 IOUT2 VSS pwl(0 0 0.1u 0 0.1001u {h2 * scale(trim_code)} 4u {h2 * scale(trim_code)} 4.001u {l2 * scale(trim_code)} 8u {l2 * scale(trim_code)} 8.001u {h2 * scale(trim_code)} 12u {h2 * scale(trim_code)} 12.001u {h2 * scale(trim_to)})
i3 IOUT3 VSS pwl(0 0 0.1u 0 0.1001u {h3 * scale(trim_code)} 4u {h3 * scale(trim_code)} 4.001u {l3 * scale(trim_code)} 8u {l3 * scale(trim_code)} 8.001u {h3 * scale(trim_code)} 12u {h3 * scale(trim_code)} 12.001u {h3 * scale(trim_to)})
i4 IOUT4 VSS pwl(0 0 0.1u 0 0.1001u {h4 * scale(trim_code)} 4u {h4 * scale(trim_code)} 4.001u {l4 * scale(trim_code)} 8u {l4 * scale(trim_code)} 8.001u {h4 * scale(trim_code)} 12u {h4 * scale(trim_code)} 12.001u {h4 * scale(trim_to)})
.ends goalder
