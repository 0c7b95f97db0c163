* Trim inputs from 1.2 V sources through 1 kohm, as RANGE. The code defaults to the middle code
* 64 (TRIM6 alone high), which leaves the network untrimmed; a row's at = {trim_code = ...} or
* alterparam changes it.
.param trim_code=64
.subckt trim_in TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
vb0 b0 0 {1.2 * (floor(trim_code / 1) - 2 * floor(trim_code / 2))}
vb1 b1 0 {1.2 * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vb2 b2 0 {1.2 * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vb3 b3 0 {1.2 * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vb4 b4 0 {1.2 * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
vb5 b5 0 {1.2 * (floor(trim_code / 32) - 2 * floor(trim_code / 64))}
vb6 b6 0 {1.2 * (floor(trim_code / 64) - 2 * floor(trim_code / 128))}
r0 b0 TRIM0 1k
r1 b1 TRIM1 1k
r2 b2 TRIM2 1k
r3 b3 TRIM3 1k
r4 b4 TRIM4 1k
r5 b5 TRIM5 1k
r6 b6 TRIM6 1k
.ends trim_in
