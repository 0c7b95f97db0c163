v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gd_mirror: wide-swing cascoded mirror, 3 units in, four 1-unit outputs, cascode bias from its own copy} -300 -880 0 0 0.4 0.4 {}
T {input: level-shift resistor and three bottom units} -280 -800 0 0 0.25 0.25 {}
T {cascode diode} 600 -800 0 0 0.25 0.25 {}
T {outputs} 1230 -800 0 0 0.25 0.25 {}
T {power-down} 2150 -800 0 0 0.25 0.25 {}
C {iopin.sym} -300 -700 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 300 0 1 {name=p2 lab=VSS}
C {ipin.sym} 2150 -50 0 0 {name=p3 lab=EN}
C {iopin.sym} -300 -280 0 1 {name=p4 lab=ICOPY}
C {iopin.sym} -300 -600 0 1 {name=p5 lab=IBIAS}
C {opin.sym} 1270 -640 3 0 {name=p6 lab=IOUT1}
C {opin.sym} 1470 -640 3 0 {name=p7 lab=IOUT2}
C {opin.sym} 1670 -640 3 0 {name=p8 lab=IOUT3}
C {opin.sym} 1870 -640 3 0 {name=p9 lab=IOUT4}
N -300 -700 2800 -700 {lab=VDD}
N -300 300 2800 300 {lab=VSS}
N -300 -280 -20 -280 {lab=ICOPY}
N -20 -280 20 -280 {lab=ICOPY}
C {sg13g2_pr/rppd.sym} 20 -250 0 0 {name=R1 w=1u l=34u b=0 body=VSS m=1 model=rppd spiceprefix=X value=8.81k}
T {8.8 kohm: 24 uA sets the bottoms 0.21 V
below their gate in high range and only
37 mV in low range, where Vgs is small} 60 -370 0 0 0.15 0.15 {}
N 20 -220 20 -200 {}
N 20 -200 220 -200 {}
N 220 -200 420 -200 {}
N 420 -200 550 -200 {}
N 550 -200 670 -200 {}
C {lab_wire.sym} 550 -200 0 0 {name=l1 lab=base}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=MBA1 w=9.2u l=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MBA2 w=9.2u l=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MBA3 w=9.2u l=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MBA4 w=9.2u l=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -200 20 -170 {}
N 20 -110 20 -90 {}
N 20 -30 20 -10 {}
N 20 50 20 70 {}
N 20 130 20 300 {}
N -20 -280 -20 -140 {}
N -20 -140 -20 -60 {}
N -20 -60 -20 20 {}
N -20 20 -20 100 {}
N 20 -140 50 -140 {}
N 20 -60 50 -60 {}
N 20 20 50 20 {}
N 20 100 50 100 {}
N 50 -140 50 300 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -140 0 0 {name=MBB1 w=9.2u l=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 0 0 {name=MBB2 w=9.2u l=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 20 0 0 {name=MBB3 w=9.2u l=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MBB4 w=9.2u l=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 -200 220 -170 {}
N 220 -110 220 -90 {}
N 220 -30 220 -10 {}
N 220 50 220 70 {}
N 220 130 220 300 {}
C {lab_pin.sym} 180 -140 0 0 {name=l2 lab=ICOPY}
N 180 -140 180 -60 {}
N 180 -60 180 20 {}
N 180 20 180 100 {}
N 220 -140 250 -140 {}
N 220 -60 250 -60 {}
N 220 20 250 20 {}
N 220 100 250 100 {}
N 250 -140 250 300 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -140 0 0 {name=MBC1 w=9.2u l=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=MBC2 w=9.2u l=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 20 0 0 {name=MBC3 w=9.2u l=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MBC4 w=9.2u l=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 -200 420 -170 {}
N 420 -110 420 -90 {}
N 420 -30 420 -10 {}
N 420 50 420 70 {}
N 420 130 420 300 {}
C {lab_pin.sym} 380 -140 0 0 {name=l3 lab=ICOPY}
N 380 -140 380 -60 {}
N 380 -60 380 20 {}
N 380 20 380 100 {}
N 420 -140 450 -140 {}
N 420 -60 450 -60 {}
N 420 20 450 20 {}
N 420 100 450 100 {}
N 450 -140 450 300 {}
T {MBA to MBC: three units, each
4 x 9.2u/2.3u in series, as every
output. The copies into ICOPY and
IBIAS both return here, so each
output carries a third of the sum.
The top segment shields the rest,
which halves the drain-voltage
error of one 9.2u/9.2u device.} 80 -575 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -540 0 0 {name=MD1 w=20.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -460 0 0 {name=MD2 w=20.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -380 0 0 {name=MD3 w=20.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -300 0 0 {name=MD4 w=20.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode diode, 4 x 20.5u/1u.
Its source sits at base, so each
output bottom is held at the Vds
of MBA to MBC. 2.5% wider than
the output cascodes, whose drains
sit 0.5 V to 0.8 V higher and so
lower their gate voltage; without
it the outputs ran 0.2% apart
between ranges at ff_hot.} 790 -500 0 0 0.15 0.15 {}
N -300 -600 630 -600 {lab=IBIAS}
N 630 -600 670 -600 {lab=IBIAS}
N 670 -600 670 -570 {}
N 670 -510 670 -490 {}
N 670 -430 670 -410 {}
N 670 -350 670 -330 {}
N 670 -270 670 -200 {}
N 630 -600 630 -540 {}
N 630 -540 630 -460 {}
N 630 -460 630 -380 {}
N 630 -380 630 -300 {}
N 670 -540 700 -540 {}
N 670 -460 700 -460 {}
N 670 -380 700 -380 {}
N 670 -300 700 -300 {}
N 700 -540 700 300 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -540 0 0 {name=MC11 w=20u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -460 0 0 {name=MC12 w=20u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -380 0 0 {name=MC13 w=20u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -300 0 0 {name=MC14 w=20u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -140 0 0 {name=MO11 w=9.2u l=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -60 0 0 {name=MO12 w=9.2u l=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 20 0 0 {name=MO13 w=9.2u l=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 100 0 0 {name=MO14 w=9.2u l=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1270 -640 1270 -570 {}
N 1270 -510 1270 -490 {}
N 1270 -430 1270 -410 {}
N 1270 -350 1270 -330 {}
N 1270 -270 1270 -220 {}
N 1270 -220 1270 -170 {}
C {lab_wire.sym} 1270 -220 0 0 {name=l4 lab=drain1}
N 1270 -110 1270 -90 {}
N 1270 -30 1270 -10 {}
N 1270 50 1270 70 {}
N 1270 130 1270 300 {}
C {lab_pin.sym} 1230 -540 0 0 {name=l5 lab=IBIAS}
N 1230 -540 1230 -460 {}
N 1230 -460 1230 -380 {}
N 1230 -380 1230 -300 {}
C {lab_pin.sym} 1230 -140 0 0 {name=l6 lab=ICOPY}
N 1230 -140 1230 -60 {}
N 1230 -60 1230 20 {}
N 1230 20 1230 100 {}
N 1270 -540 1300 -540 {}
N 1270 -460 1300 -460 {}
N 1270 -380 1300 -380 {}
N 1270 -300 1300 -300 {}
N 1270 -140 1300 -140 {}
N 1270 -60 1300 -60 {}
N 1270 20 1300 20 {}
N 1270 100 1300 100 {}
N 1300 -540 1300 300 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -540 0 0 {name=MC21 w=20u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -460 0 0 {name=MC22 w=20u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -380 0 0 {name=MC23 w=20u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -300 0 0 {name=MC24 w=20u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -140 0 0 {name=MO21 w=9.2u l=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -60 0 0 {name=MO22 w=9.2u l=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 20 0 0 {name=MO23 w=9.2u l=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 100 0 0 {name=MO24 w=9.2u l=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1470 -640 1470 -570 {}
N 1470 -510 1470 -490 {}
N 1470 -430 1470 -410 {}
N 1470 -350 1470 -330 {}
N 1470 -270 1470 -220 {}
N 1470 -220 1470 -170 {}
C {lab_wire.sym} 1470 -220 0 0 {name=l7 lab=drain2}
N 1470 -110 1470 -90 {}
N 1470 -30 1470 -10 {}
N 1470 50 1470 70 {}
N 1470 130 1470 300 {}
C {lab_pin.sym} 1430 -540 0 0 {name=l8 lab=IBIAS}
N 1430 -540 1430 -460 {}
N 1430 -460 1430 -380 {}
N 1430 -380 1430 -300 {}
C {lab_pin.sym} 1430 -140 0 0 {name=l9 lab=ICOPY}
N 1430 -140 1430 -60 {}
N 1430 -60 1430 20 {}
N 1430 20 1430 100 {}
N 1470 -540 1500 -540 {}
N 1470 -460 1500 -460 {}
N 1470 -380 1500 -380 {}
N 1470 -300 1500 -300 {}
N 1470 -140 1500 -140 {}
N 1470 -60 1500 -60 {}
N 1470 20 1500 20 {}
N 1470 100 1500 100 {}
N 1500 -540 1500 300 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -540 0 0 {name=MC31 w=20u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -460 0 0 {name=MC32 w=20u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -380 0 0 {name=MC33 w=20u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -300 0 0 {name=MC34 w=20u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -140 0 0 {name=MO31 w=9.2u l=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -60 0 0 {name=MO32 w=9.2u l=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 20 0 0 {name=MO33 w=9.2u l=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 100 0 0 {name=MO34 w=9.2u l=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1670 -640 1670 -570 {}
N 1670 -510 1670 -490 {}
N 1670 -430 1670 -410 {}
N 1670 -350 1670 -330 {}
N 1670 -270 1670 -220 {}
N 1670 -220 1670 -170 {}
C {lab_wire.sym} 1670 -220 0 0 {name=l10 lab=drain3}
N 1670 -110 1670 -90 {}
N 1670 -30 1670 -10 {}
N 1670 50 1670 70 {}
N 1670 130 1670 300 {}
C {lab_pin.sym} 1630 -540 0 0 {name=l11 lab=IBIAS}
N 1630 -540 1630 -460 {}
N 1630 -460 1630 -380 {}
N 1630 -380 1630 -300 {}
C {lab_pin.sym} 1630 -140 0 0 {name=l12 lab=ICOPY}
N 1630 -140 1630 -60 {}
N 1630 -60 1630 20 {}
N 1630 20 1630 100 {}
N 1670 -540 1700 -540 {}
N 1670 -460 1700 -460 {}
N 1670 -380 1700 -380 {}
N 1670 -300 1700 -300 {}
N 1670 -140 1700 -140 {}
N 1670 -60 1700 -60 {}
N 1670 20 1700 20 {}
N 1670 100 1700 100 {}
N 1700 -540 1700 300 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 -540 0 0 {name=MC41 w=20u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 -460 0 0 {name=MC42 w=20u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 -380 0 0 {name=MC43 w=20u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 -300 0 0 {name=MC44 w=20u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 -140 0 0 {name=MO41 w=9.2u l=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 -60 0 0 {name=MO42 w=9.2u l=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 20 0 0 {name=MO43 w=9.2u l=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 100 0 0 {name=MO44 w=9.2u l=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1870 -640 1870 -570 {}
N 1870 -510 1870 -490 {}
N 1870 -430 1870 -410 {}
N 1870 -350 1870 -330 {}
N 1870 -270 1870 -220 {}
N 1870 -220 1870 -170 {}
C {lab_wire.sym} 1870 -220 0 0 {name=l13 lab=drain4}
N 1870 -110 1870 -90 {}
N 1870 -30 1870 -10 {}
N 1870 50 1870 70 {}
N 1870 130 1870 300 {}
C {lab_pin.sym} 1830 -540 0 0 {name=l14 lab=IBIAS}
N 1830 -540 1830 -460 {}
N 1830 -460 1830 -380 {}
N 1830 -380 1830 -300 {}
C {lab_pin.sym} 1830 -140 0 0 {name=l15 lab=ICOPY}
N 1830 -140 1830 -60 {}
N 1830 -60 1830 20 {}
N 1830 20 1830 100 {}
N 1870 -540 1900 -540 {}
N 1870 -460 1900 -460 {}
N 1870 -380 1900 -380 {}
N 1870 -300 1900 -300 {}
N 1870 -140 1900 -140 {}
N 1870 -60 1900 -60 {}
N 1870 20 1900 20 {}
N 1870 100 1900 100 {}
N 1900 -540 1900 300 {}
T {every output: cascode MCk1 to MCk4,
4 x 20u/1u in series, low Vgs for the
swing, and the stack cuts the cascode's
drain-voltage shift 2.5 times against
one 26u/2u device. Bottom MOk1 to MOk4,
4 x 9.2u/2.3u in series, 85 um2 for
an output sigma under 0.6%.} 2000 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -200 0 0 {name=MEP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 100 0 0 {name=MEN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {EN inverter} 2300 -290 0 0 0.15 0.15 {}
N 2270 -230 2270 -700 {}
N 2270 -200 2300 -200 {}
N 2300 -200 2300 -700 {}
N 2270 -170 2270 -50 {}
N 2270 -50 2270 70 {}
N 2270 130 2270 300 {}
N 2270 100 2300 100 {}
N 2300 100 2300 300 {}
N 2150 -50 2230 -50 {}
N 2230 -200 2230 -50 {}
N 2230 -50 2230 100 {}
N 2270 -50 2350 -50 {}
N 2350 -50 2400 -50 {}
N 2400 -50 2600 -50 {}
C {lab_wire.sym} 2350 -50 0 0 {name=l16 lab=enb}
N 2400 -50 2400 100 {}
N 2400 100 2430 100 {}
N 2600 -50 2600 100 {}
N 2600 100 2630 100 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 100 0 0 {name=MOFF1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 0 0 1 {name=l17 lab=IBIAS}
N 2470 0 2470 70 {}
N 2470 130 2470 300 {}
N 2470 100 2500 100 {}
N 2500 100 2500 300 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 100 0 0 {name=MOFF2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2670 0 0 1 {name=l18 lab=ICOPY}
N 2670 0 2670 70 {}
N 2670 130 2670 300 {}
N 2670 100 2700 100 {}
N 2700 100 2700 300 {}
T {gate clamps, 0.3u/0.13u: short channel for
a high Vth, about 1 nA off at ff_hot where a
1u/0.5u clamp took 28 nA from low range} 2450 160 0 0 0.15 0.15 {}
