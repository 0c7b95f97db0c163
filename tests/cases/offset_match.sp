* run at tt, 1.2 V, 27 C
.option seed=1 reltol=1e-4
.temp 27
.param vdd=1.2
.include cells.spice
.subckt lane PIN VDD
vsense load PIN 0
xload load load VDD VDD sg13_lv_pmos w=100u l=0.5u ng=4 m=1
.ends lane
vdd vdd 0 {vdd}
xdut vdd 0 vref en range o1 o2 o3 o4 goalder
xl1 o1 vdd lane
.control
save i(v.xl1.vsense)
tran 5n 8u 0 10n
meas tran hall avg i(v.xl1.vsense) from=3.5u to=4u
let abs_err_hi = (hall / 12e-6 - 1) * 100
echo abs_err_hi_pct = $&abs_err_hi
.endc
.end
