v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gd_ea: two-stage Miller error amplifier with self-cascode pair and mirror} -200 -960 0 0 0.4 0.4 {}
T {tail and input pair} 60 -890 0 0 0.25 0.25 {}
T {self-cascode mirror load} -160 90 0 0 0.25 0.25 {}
T {Miller compensation} 620 -890 0 0 0.25 0.25 {}
T {second stage and its load bias} 900 -890 0 0 0.25 0.25 {}
T {slew boost at enable} 1560 -890 0 0 0.25 0.25 {}
T {enable and power-down} 2260 -890 0 0 0.25 0.25 {}
C {iopin.sym} -200 -800 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 800 0 1 {name=p2 lab=VSS}
C {ipin.sym} 2260 -150 0 0 {name=p3 lab=EN}
C {ipin.sym} 330 -370 0 0 {name=p4 lab=INP}
C {ipin.sym} -200 -370 0 0 {name=p5 lab=INN}
C {opin.sym} 1060 -400 0 0 {name=p6 lab=OUT}
C {ipin.sym} -200 -640 0 0 {name=p7 lab=PB}
N -200 -800 3200 -800 {lab=VDD}
N -200 800 3200 800 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -640 0 0 {name=MT w=4u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {two PB fingers, 10 uA} 350 -690 0 0 0.15 0.15 {}
N 300 -670 300 -800 {}
N 300 -640 330 -640 {}
N 330 -640 330 -800 {}
N -200 -640 260 -640 {}
N 300 -610 300 -520 {}
N 180 -520 510 -520 {}
C {lab_wire.sym} 400 -520 0 0 {name=l1 lab=common}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -440 0 0 {name=MP2S w=60u l=1.5u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {source half, 90 um2 in weak
inversion: 0.22 mV of offset
sigma; Vsg 0.45 V at ss_cold
leaves the tail 0.23 V} -160 -500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -300 0 0 {name=MP2D w=120u l=0.75u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drain half, four times the W/L:
raises the pair's output resistance;
90 um2 for 0.1 mV of offset sigma} -160 -290 0 0 0.15 0.15 {}
N 180 -520 180 -470 {}
N 180 -410 180 -330 {}
C {lab_wire.sym} 180 -370 0 0 {name=l22 lab=p2}
N 180 -440 210 -440 {}
N 180 -300 210 -300 {}
N 210 -520 210 -300 {}
N 140 -440 100 -440 {}
N 140 -300 100 -300 {}
N 100 -440 100 -300 {}
N -200 -370 100 -370 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -440 0 0 {name=MP1S w=60u l=1.5u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MP2S} 530 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -300 0 0 {name=MP1D w=120u l=0.75u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MP2D} 530 -330 0 0 0.15 0.15 {}
N 480 -520 480 -470 {}
N 480 -410 480 -330 {}
C {lab_wire.sym} 480 -370 0 0 {name=l23 lab=p1}
N 480 -440 510 -440 {}
N 480 -300 510 -300 {}
N 510 -520 510 -300 {}
N 440 -440 400 -440 {}
N 440 -300 400 -300 {}
N 400 -440 400 -300 {}
N 330 -370 400 -370 {}
N 180 -270 180 170 {}
C {lab_wire.sym} 180 0 0 0 {name=l2 lab=mirror}
N 480 -270 480 170 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 1 {name=MN1D w=19.2u l=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {twelve times the W/L of
MN1S: self-cascode; 3 um
long for 0.05 mV of offset} -140 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 340 0 1 {name=MN1S w=6.4u l=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {12 um long: its offset, 0.2 mV
sigma, falls as 1/L; the W/L sets
Vov near 0.25 V and leaves the
pair 0.22 V at ff_hot} -140 320 0 0 0.15 0.15 {}
N 180 230 180 310 {}
C {lab_wire.sym} 180 270 0 0 {name=l24 lab=n1}
N 180 370 180 800 {}
N 180 200 150 200 {}
N 180 340 150 340 {}
N 150 200 150 800 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 200 0 0 {name=MN2D w=19.2u l=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MN1D} 530 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 340 0 0 {name=MN2S w=6.4u l=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MN1S} 530 320 0 0 0.15 0.15 {}
N 480 230 480 310 {}
C {lab_wire.sym} 480 270 0 0 {name=l25 lab=n2}
N 480 370 480 800 {}
N 480 200 510 200 {}
N 480 340 510 340 {}
N 510 200 510 800 {}
N 220 200 440 200 {}
N 220 340 440 340 {}
N 330 200 330 340 {}
N 180 120 330 120 {}
N 330 120 330 200 {}
N 480 -220 900 -220 {}
C {lab_wire.sym} 600 -220 0 0 {name=l3 lab=first}
C {sg13g2_pr/rppd.sym} 700 -160 0 0 {name=RZ w=2u l=400u b=0 body=VSS m=1 model=rppd spiceprefix=X value=52.0k}
T {52 kohm: the left-half-plane
zero near 4 MHz returns the
phase that the larger pair
and load take in low range} 550 -195 0 0 0.15 0.15 {}
N 700 -220 700 -190 {}
N 700 -130 700 -70 {}
C {lab_wire.sym} 700 -100 0 0 {name=l4 lab=zero}
C {sg13g2_pr/cap_cmim.sym} 700 -40 0 0 {name=CC w=22u l=22u m=1 model=cap_cmim spiceprefix=X}
T {0.73 pF: crossover near
2 MHz in high range and
5 MHz in low range} 760 -20 0 0 0.15 0.15 {}
N 700 -10 700 40 {}
N 700 40 980 40 {}
N 900 -220 900 340 {}
N 900 200 940 200 {}
N 900 340 940 340 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MN3D w=38.4u l=1u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three MR1D units} 1030 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 340 0 0 {name=MN3S w=9.6u l=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three MR1S fingers: 20 uA,
Vov 0.2 V at tt, 0.12 V
at ss_cold} 1030 380 0 0 0.15 0.15 {}
N 980 230 980 310 {}
C {lab_wire.sym} 980 270 0 0 {name=l26 lab=n3}
N 980 370 980 800 {}
N 980 200 1010 200 {}
N 980 340 1010 340 {}
N 1010 200 1010 800 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -640 0 1 {name=ML w=108u l=4u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {three MR2 fingers: low Vdsat,
OUT swings near VDD at ff_hot} 740 -560 0 0 0.15 0.15 {}
N 980 -670 980 -800 {}
N 980 -640 950 -640 {}
N 950 -640 950 -800 {}
N 980 -610 980 170 {}
N 980 -400 1060 -400 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -640 0 0 {name=MR2 w=36u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load diode} 1270 -690 0 0 0.15 0.15 {}
N 1220 -670 1220 -800 {}
N 1220 -640 1250 -640 {}
N 1250 -640 1250 -800 {}
N 1020 -640 1180 -640 {}
N 1220 -610 1220 170 {}
C {lab_wire.sym} 1220 0 0 0 {name=l5 lab=pload}
N 1100 -570 1220 -570 {}
N 1100 -570 1100 -640 {}
N 1220 -570 1420 -570 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MR1D w=12.8u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 340 0 0 {name=MR1S w=3.2u l=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit of MN3, so first sits at
mirror at balance; 3 um long
to keep first light: 7 uA
into the load diode} 1270 260 0 0 0.15 0.15 {}
N 1220 230 1220 310 {}
C {lab_wire.sym} 1220 270 0 0 {name=l27 lab=r1}
N 1220 370 1220 800 {}
N 1220 200 1250 200 {}
N 1220 340 1250 340 {}
N 1250 200 1250 800 {}
N 1180 200 1140 200 {}
N 1180 340 1140 340 {}
N 1140 200 1140 340 {}
C {lab_pin.sym} 1100 270 0 0 {name=l6 lab=mirror}
N 1100 270 1140 270 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -640 0 0 {name=MU3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load gate to VDD when off} 1440 -560 0 0 0.15 0.15 {}
N 1420 -670 1420 -800 {}
N 1420 -640 1450 -640 {}
N 1450 -640 1450 -800 {}
N 1420 -610 1420 -570 {}
C {lab_pin.sym} 1340 -640 0 0 {name=l7 lab=EN}
N 1340 -640 1380 -640 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -640 0 0 {name=MQ w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica of the
pass device} 1680 -700 0 0 0.15 0.15 {}
N 1640 -670 1640 -800 {}
N 1640 -640 1670 -640 {}
N 1670 -640 1670 -800 {}
C {lab_pin.sym} 1560 -640 0 0 {name=l8 lab=OUT}
N 1560 -640 1600 -640 {}
N 1640 -610 1640 310 {}
C {lab_wire.sym} 1640 100 0 0 {name=l9 lab=sense}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 340 0 0 {name=MK w=0.3u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.3 uA trip current} 1680 400 0 0 0.15 0.15 {}
N 1640 370 1640 800 {}
N 1640 340 1670 340 {}
N 1670 340 1670 800 {}
C {lab_pin.sym} 1560 340 0 0 {name=l10 lab=mirror}
N 1560 340 1600 340 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -640 0 0 {name=MJ1 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 340 0 0 {name=MJ2 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter: a gate on sense
would leak OUT into first} 1880 -560 0 0 0.15 0.15 {}
N 1840 -670 1840 -800 {}
N 1840 -640 1870 -640 {}
N 1870 -640 1870 -800 {}
N 1840 370 1840 800 {}
N 1840 340 1870 340 {}
N 1870 340 1870 800 {}
N 1800 -640 1760 -640 {}
N 1800 340 1760 340 {}
N 1760 -640 1760 340 {}
N 1640 -100 1760 -100 {}
N 1840 -610 1840 310 {}
C {lab_wire.sym} 1840 200 0 0 {name=l11 lab=boosten}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -640 0 0 {name=MH w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half a PB unit, 2.5 uA:
more overshoots in low range} 2080 -700 0 0 0.15 0.15 {}
N 2040 -670 2040 -800 {}
N 2040 -640 2070 -640 {}
N 2070 -640 2070 -800 {}
C {lab_pin.sym} 1960 -640 0 0 {name=l12 lab=PB}
N 1960 -640 2000 -640 {}
N 2040 -610 2040 -30 {}
C {lab_wire.sym} 2040 -300 0 0 {name=l13 lab=boost}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 0 0 0 {name=MW w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Vgs -0.4 V in normal
operation: no leak into first} 2080 40 0 0 0.15 0.15 {}
N 1840 0 2000 0 {}
N 2040 0 2070 0 {}
N 2070 0 2070 800 {}
N 2040 30 2040 100 {}
C {lab_pin.sym} 2040 100 0 0 {name=l14 lab=first}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 -640 0 0 {name=MI1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 340 0 0 {name=MI2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {logic inverter} 2480 -560 0 0 0.15 0.15 {}
N 2440 -670 2440 -800 {}
N 2440 -640 2470 -640 {}
N 2470 -640 2470 -800 {}
N 2440 370 2440 800 {}
N 2440 340 2470 340 {}
N 2470 340 2470 800 {}
N 2400 -640 2360 -640 {}
N 2400 340 2360 340 {}
N 2360 -640 2360 340 {}
N 2260 -150 2360 -150 {}
N 2440 -610 2440 310 {}
C {lab_wire.sym} 2440 -100 0 0 {name=l15 lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 -640 0 0 {name=MU2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {OUT and the pass
gates to VDD when off} 2680 -700 0 0 0.15 0.15 {}
N 2640 -670 2640 -800 {}
N 2640 -640 2670 -640 {}
N 2670 -640 2670 -800 {}
C {lab_pin.sym} 2560 -640 0 0 {name=l16 lab=EN}
N 2560 -640 2600 -640 {}
N 2640 -610 2640 -540 {}
C {lab_pin.sym} 2640 -540 0 1 {name=l17 lab=OUT}
N 2440 200 3060 200 {}
T {long L for low leakage: MD1 and MD2
leak alike, so the mirror cancels it} 2620 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 340 0 0 {name=MD1 w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2600 340 2580 340 {}
N 2580 340 2580 200 {}
N 2640 310 2640 250 {}
C {lab_pin.sym} 2640 250 0 1 {name=l18 lab=first}
N 2640 370 2640 800 {}
N 2640 340 2670 340 {}
N 2670 340 2670 800 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 340 0 0 {name=MD2 w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2760 340 2740 340 {}
N 2740 340 2740 200 {}
N 2800 310 2800 250 {}
C {lab_pin.sym} 2800 250 0 1 {name=l19 lab=mirror}
N 2800 370 2800 800 {}
N 2800 340 2830 340 {}
N 2830 340 2830 800 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 340 0 0 {name=MD3 w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2920 340 2900 340 {}
N 2900 340 2900 200 {}
N 2960 310 2960 250 {}
C {lab_pin.sym} 2960 250 0 1 {name=l20 lab=common}
N 2960 370 2960 800 {}
N 2960 340 2990 340 {}
N 2990 340 2990 800 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 340 0 0 {name=MD4 w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3080 340 3060 340 {}
N 3060 340 3060 200 {}
N 3120 310 3120 250 {}
C {lab_pin.sym} 3120 250 0 1 {name=l21 lab=sense}
N 3120 370 3120 800 {}
N 3120 340 3150 340 {}
N 3150 340 3150 800 {}
