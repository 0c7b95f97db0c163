* Trim inputs at the middle code 1000000 (TRIM6 alone high), which leaves the network
* untrimmed. Each input comes from a 1.2 V source through 1 kohm, as RANGE does.
.subckt trim_mid TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
vlow low 0 0
vhigh high 0 1.2
r0 low TRIM0 1k
r1 low TRIM1 1k
r2 low TRIM2 1k
r3 low TRIM3 1k
r4 low TRIM4 1k
r5 low TRIM5 1k
r6 high TRIM6 1k
.ends trim_mid
