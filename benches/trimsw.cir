gd_trim alone: each switch's on-resistance against its branch and the leakage of the open switches

* SWITCHES CLOSED
* A at its 0.333 V and each branch end fed with its branch's current at the middle code,
* 0.067 V across the branch.
vdd vdd 0 {vdd}
von hi 0 1.2
va a 0 0.333
xon vdd 0 hi hi hi hi hi hi hi a t0 t1 t2 t3 t4 t5 t6 gd_trim
i0 0 t0 {0.067 / (160 * 1387.5)}
i1 0 t1 {0.067 / (80 * 1387.5)}
i2 0 t2 {0.067 / (40 * 1387.5)}
i3 0 t3 {0.067 / (20 * 1387.5)}
i4 0 t4 {0.067 / (10 * 1387.5)}
i5 0 t5 {0.067 / (5 * 1387.5)}
i6 0 t6 {0.067 / (2.5 * 1387.5)}

* SWITCHES OPEN
* Branch ends at VC, A at its 0.333 V.
vlo lo 0 0
vao ao 0 0.333
xoff vdd 0 lo lo lo lo lo lo lo ao u0 u1 u2 u3 u4 u5 u6 gd_trim
vu0 u0 0 0.4
vu1 u1 0 0.4
vu2 u2 0 0.4
vu3 u3 0 0.4
vu4 u4 0 0.4
vu5 u5 0 0.4
vu6 u6 0 0.4

.control
op
let branch = vector(7)
let ron = vector(7)
let ratio = vector(7)
let k = 0
while k lt 7
  let branch[k] = 160 * 1387.5 / 2 ^ k
  let k = k + 1
end
let ron[0] = (v(t0) - v(a)) / (0.067 / branch[0])
let ron[1] = (v(t1) - v(a)) / (0.067 / branch[1])
let ron[2] = (v(t2) - v(a)) / (0.067 / branch[2])
let ron[3] = (v(t3) - v(a)) / (0.067 / branch[3])
let ron[4] = (v(t4) - v(a)) / (0.067 / branch[4])
let ron[5] = (v(t5) - v(a)) / (0.067 / branch[5])
let ron[6] = (v(t6) - v(a)) / (0.067 / branch[6])
let ratio = ron / branch * 100
let ron_msb = ron[6]
let ron_lsb = ron[0]
let ron_max_pct = vecmax(ratio)
let leak = -(i(vu0) + i(vu1) + i(vu2) + i(vu3) + i(vu4) + i(vu5) + i(vu6)) * 1e9
echo ron_msb_ohm = $&ron_msb
echo ron_lsb_ohm = $&ron_lsb
echo ron_max_pct = $&ron_max_pct
echo leak_open_na = $&leak
.endc
.end
