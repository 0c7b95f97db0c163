v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gd_bias: beta multiplier with start-up, PB/NB/PCAS bias and a BIASOK flag} -500 -860 0 0 0.4 0.4 {}
T {beta multiplier, K = 8} 0 -800 0 0 0.25 0.25 {}
T {NB and PCAS} 2000 -800 0 0 0.25 0.25 {}
T {current sense against a replica} 2600 -800 0 0 0.25 0.25 {}
T {start-up kick} 3900 -800 0 0 0.25 0.25 {}
T {BIASOK} 4400 -800 0 0 0.25 0.25 {}
T {power-down} 4900 -800 0 0 0.25 0.25 {}
C {iopin.sym} -500 -700 0 1 {name=p1 lab=VDD}
C {iopin.sym} -500 700 0 1 {name=p2 lab=VSS}
C {ipin.sym} 4800 -200 0 0 {name=p3 lab=EN}
C {opin.sym} 460 -300 0 0 {name=p4 lab=PB}
C {opin.sym} 2080 0 0 0 {name=p5 lab=NB}
C {opin.sym} 2380 0 0 0 {name=p6 lab=PCAS}
C {opin.sym} 4700 0 0 0 {name=p7 lab=BIASOK}
N -500 -700 5900 -700 {lab=VDD}
N -500 700 5900 700 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -560 0 0 {name=M12 w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {unit, mirrors
PB into top} 60 -640 0 0 0.15 0.15 {}
N 20 -590 20 -700 {}
N 20 -560 50 -560 {}
N 50 -560 50 -700 {}
C {lab_pin.sym} -60 -560 0 0 {name=l1 lab=PB}
N -60 -560 -20 -560 {}
N 20 -530 20 -200 {}
N 20 -200 20 -30 {}
N 20 -200 160 -200 {}
N 160 -200 220 -200 {}
N 220 -200 300 -200 {}
C {lab_wire.sym} 160 -200 0 0 {name=l2 lab=top}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M10 w=10u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode diode,
top one Vgs above core} 60 40 0 0 0.15 0.15 {}
N -20 0 -20 -60 {}
N -20 -60 20 -60 {}
N 20 0 50 0 {}
N 50 0 50 700 {}
N 20 30 20 150 {}
N 20 150 20 270 {}
C {lab_wire.sym} 20 150 0 0 {name=l3 lab=core}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 w=20u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak inversion at 5 uA,
long L against DIBL} 60 340 0 0 0.15 0.15 {}
N -20 300 -20 240 {}
N -20 240 20 240 {}
N 20 300 50 300 {}
N 20 330 20 700 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=M25 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {kick kept below the core
current, limits overshoot} 230 -380 0 0 0.15 0.15 {}
N 220 -330 220 -700 {}
N 220 -270 220 -200 {}
C {lab_pin.sym} 140 -300 0 0 {name=l4 lab=kick}
N 140 -300 180 -300 {}
N 220 -300 250 -300 {}
N 250 -300 250 -240 {}
C {lab_pin.sym} 250 -240 0 1 {name=l5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -560 0 0 {name=M13 w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PB diode, the
5 uA unit itself} 460 -640 0 0 0.15 0.15 {}
N 420 -590 420 -700 {}
N 420 -560 450 -560 {}
N 450 -560 450 -700 {}
N 380 -560 380 -480 {}
N 380 -480 420 -480 {}
N 420 -530 420 -480 {}
N 420 -480 420 -300 {}
N 420 -300 420 -30 {}
N 420 -300 460 -300 {}
N 300 -200 300 0 {}
N 300 0 380 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M11 w=10u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M10,
so foot sits at V(core)} 460 40 0 0 0.15 0.15 {}
N 420 0 450 0 {}
N 450 0 450 700 {}
N 420 30 420 200 {}
N 420 200 1540 200 {}
C {lab_wire.sym} 1000 200 0 0 {name=l6 lab=foot}
N 420 400 1540 400 {}
N 1540 400 1620 400 {}
N 1620 400 1700 400 {}
C {lab_wire.sym} 1620 400 0 0 {name=l7 lab=NR}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M2 w=20u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 270 420 200 {}
N 420 330 420 400 {}
N 420 300 450 300 {}
C {lab_pin.sym} 380 300 0 0 {name=l8 lab=core}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 300 0 0 {name=M3 w=20u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 270 580 200 {}
N 580 330 580 400 {}
N 580 300 610 300 {}
N 610 300 610 700 {}
C {lab_pin.sym} 540 300 0 0 {name=l9 lab=core}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 300 0 0 {name=M4 w=20u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 270 740 200 {}
N 740 330 740 400 {}
N 740 300 770 300 {}
N 770 300 770 700 {}
C {lab_pin.sym} 700 300 0 0 {name=l10 lab=core}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 300 0 0 {name=M5 w=20u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 900 270 900 200 {}
N 900 330 900 400 {}
N 900 300 930 300 {}
N 930 300 930 700 {}
C {lab_pin.sym} 860 300 0 0 {name=l11 lab=core}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 300 0 0 {name=M6 w=20u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1060 270 1060 200 {}
N 1060 330 1060 400 {}
N 1060 300 1090 300 {}
N 1090 300 1090 700 {}
C {lab_pin.sym} 1020 300 0 0 {name=l12 lab=core}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M7 w=20u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 270 1220 200 {}
N 1220 330 1220 400 {}
N 1220 300 1250 300 {}
N 1250 300 1250 700 {}
C {lab_pin.sym} 1180 300 0 0 {name=l13 lab=core}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 300 0 0 {name=M8 w=20u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1380 270 1380 200 {}
N 1380 330 1380 400 {}
N 1380 300 1410 300 {}
N 1410 300 1410 700 {}
C {lab_pin.sym} 1340 300 0 0 {name=l14 lab=core}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 300 0 0 {name=M9 w=20u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1540 270 1540 200 {}
N 1540 330 1540 400 {}
N 1540 300 1570 300 {}
N 1570 300 1570 700 {}
C {lab_pin.sym} 1500 300 0 0 {name=l15 lab=core}
T {M2 to M9: eight copies of M1 (20u/2u), K = 8} 420 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1700 480 0 0 {name=R1 w=2u l=52u b=0 body=VSS m=1 model=rppd spiceprefix=X value=6.75k}
C {sg13g2_pr/rppd.sym} 1700 600 0 0 {name=R2 w=2u l=52u b=0 body=VSS m=1 model=rppd spiceprefix=X value=6.75k}
T {2u/52u each: 13.5 kohm
in all, 68 mV at 5 uA} 1730 420 0 0 0.15 0.15 {}
N 1700 400 1700 450 {}
N 1700 510 1700 540 {}
N 1700 540 1700 570 {}
C {lab_wire.sym} 1700 540 0 0 {name=l16 lab=tap}
N 1700 630 1700 700 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -560 0 0 {name=M14 w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one unit
into NB} 2060 -640 0 0 0.15 0.15 {}
N 2020 -590 2020 -700 {}
N 2020 -560 2050 -560 {}
N 2050 -560 2050 -700 {}
C {lab_pin.sym} 1940 -560 0 0 {name=l17 lab=PB}
N 1940 -560 1980 -560 {}
N 2020 -530 2020 0 {}
N 2020 0 2020 100 {}
N 2020 100 2020 240 {}
N 2020 240 2020 270 {}
N 2020 0 2080 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M15 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NB unit diode} 2060 340 0 0 0.15 0.15 {}
N 1980 300 1980 240 {}
N 1980 240 2020 240 {}
N 2020 330 2020 700 {}
N 2020 300 2050 300 {}
N 2050 300 2050 700 {}
N 2020 100 2200 100 {}
N 2200 100 2200 300 {}
N 2200 300 2280 300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -560 0 0 {name=M17 w=1u l=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {VDD - PCAS = 0.90 V at 2.5 uA:
P0 and P1 keep 0.23 V of Vsd at ss_cold
with the trim's code 0 in high range} 2360 -640 0 0 0.15 0.15 {}
N 2320 -590 2320 -700 {}
N 2320 -560 2350 -560 {}
N 2350 -560 2350 -700 {}
N 2280 -560 2280 -480 {}
N 2280 -480 2320 -480 {}
N 2320 -530 2320 -480 {}
N 2320 -480 2320 0 {}
N 2320 0 2320 270 {}
N 2320 0 2380 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 300 0 0 {name=M16 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half unit,
2.5 uA} 2360 340 0 0 0.15 0.15 {}
N 2320 330 2320 700 {}
N 2320 300 2350 300 {}
N 2350 300 2350 700 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -560 0 0 {name=M20 w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half unit,
2.5 uA} 2660 -640 0 0 0.15 0.15 {}
N 2620 -590 2620 -700 {}
N 2620 -560 2650 -560 {}
N 2650 -560 2650 -700 {}
C {lab_pin.sym} 2540 -560 0 0 {name=l18 lab=PB}
N 2540 -560 2580 -560 {}
N 2620 -530 2620 0 {}
N 2620 0 2620 200 {}
C {lab_wire.sym} 2620 0 0 0 {name=l19 lab=sense}
N 2620 200 3100 200 {}
N 2620 400 3100 400 {}
N 3100 400 3160 400 {}
N 3160 400 3230 400 {}
C {lab_wire.sym} 3160 400 0 0 {name=l20 lab=replica}
N 3230 400 3230 550 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 300 0 0 {name=M21 w=20u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2620 270 2620 200 {}
N 2620 330 2620 400 {}
N 2620 300 2650 300 {}
N 2650 300 2650 700 {}
C {lab_pin.sym} 2580 300 0 0 {name=l21 lab=core}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 300 0 0 {name=M22 w=20u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2780 270 2780 200 {}
N 2780 330 2780 400 {}
N 2780 300 2810 300 {}
N 2810 300 2810 700 {}
C {lab_pin.sym} 2740 300 0 0 {name=l22 lab=core}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 300 0 0 {name=M23 w=20u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2940 270 2940 200 {}
N 2940 330 2940 400 {}
N 2940 300 2970 300 {}
N 2970 300 2970 700 {}
C {lab_pin.sym} 2900 300 0 0 {name=l23 lab=core}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 300 0 0 {name=M24 w=20u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3100 270 3100 200 {}
N 3100 330 3100 400 {}
N 3100 300 3130 300 {}
N 3130 300 3130 700 {}
C {lab_pin.sym} 3060 300 0 0 {name=l24 lab=core}
T {M21 to M24: replica of half of M2 to M9, so sense
rises only once the core carries its current} 2620 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3260 550 3 0 {name=R3 w=2u l=52u b=0 body=VSS m=1 model=rppd spiceprefix=X value=6.75k}
N 3290 550 3330 550 {}
C {lab_wire.sym} 3290 550 2 0 {name=l25 lab=chain1}
C {sg13g2_pr/rppd.sym} 3360 550 3 0 {name=R4 w=2u l=52u b=0 body=VSS m=1 model=rppd spiceprefix=X value=6.75k}
N 3390 550 3430 550 {}
C {lab_wire.sym} 3390 550 2 0 {name=l26 lab=chain2}
C {sg13g2_pr/rppd.sym} 3460 550 3 0 {name=R5 w=2u l=52u b=0 body=VSS m=1 model=rppd spiceprefix=X value=6.75k}
N 3490 550 3530 550 {}
C {lab_wire.sym} 3490 550 2 0 {name=l27 lab=chain3}
C {sg13g2_pr/rppd.sym} 3560 550 3 0 {name=R6 w=2u l=52u b=0 body=VSS m=1 model=rppd spiceprefix=X value=6.75k}
N 3590 550 3630 550 {}
C {lab_wire.sym} 3590 550 2 0 {name=l28 lab=chain4}
C {sg13g2_pr/rppd.sym} 3660 550 3 0 {name=R7 w=2u l=52u b=0 body=VSS m=1 model=rppd spiceprefix=X value=6.75k}
N 3690 550 3730 550 {}
C {lab_wire.sym} 3690 550 2 0 {name=l29 lab=chain5}
C {sg13g2_pr/rppd.sym} 3760 550 3 0 {name=R8 w=2u l=52u b=0 body=VSS m=1 model=rppd spiceprefix=X value=6.75k}
N 3790 550 3790 700 {}
T {R3 to R8: six R1 segments, 1.5 times the core's resistor} 3230 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -560 0 0 {name=M26 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -400 0 0 {name=M27 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 300 0 0 {name=M28 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 300 0 0 {name=M29 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR of sense and off:
kick while the core is idle} 4060 -300 0 0 0.15 0.15 {}
N 4020 -590 4020 -700 {}
N 4020 -560 4050 -560 {}
N 4050 -560 4050 -700 {}
C {lab_pin.sym} 3940 -560 0 0 {name=l30 lab=sense}
N 3940 -560 3980 -560 {}
N 4020 -530 4020 -480 {}
N 4020 -480 4020 -430 {}
C {lab_wire.sym} 4020 -480 0 0 {name=l31 lab=either}
C {lab_pin.sym} 3940 -400 0 0 {name=l32 lab=off}
N 3940 -400 3980 -400 {}
N 4020 -400 4050 -400 {}
N 4050 -400 4050 -560 {}
N 4020 -370 4020 100 {}
N 4020 100 4020 200 {}
C {lab_wire.sym} 4020 100 0 0 {name=l33 lab=kick}
N 3940 200 4120 200 {}
N 3940 270 3940 200 {}
N 4120 270 4120 200 {}
C {lab_pin.sym} 3860 300 0 0 {name=l34 lab=sense}
N 3860 300 3900 300 {}
N 3940 330 3940 700 {}
N 3940 300 3970 300 {}
N 3970 300 3970 700 {}
C {lab_pin.sym} 4040 300 0 0 {name=l35 lab=off}
N 4040 300 4080 300 {}
N 4120 330 4120 700 {}
N 4120 300 4150 300 {}
N 4150 300 4150 700 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -560 0 0 {name=M30 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 300 0 0 {name=M31 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small inverter
on sense} 4440 -100 0 0 0.15 0.15 {}
N 4420 -590 4420 -700 {}
N 4420 -560 4450 -560 {}
N 4450 -560 4450 -700 {}
N 4420 330 4420 700 {}
N 4420 300 4450 300 {}
N 4450 300 4450 700 {}
N 4380 -560 4380 300 {}
C {lab_pin.sym} 4340 0 0 0 {name=l36 lab=sense}
N 4340 0 4380 0 {}
N 4420 -530 4420 0 {}
N 4420 0 4420 270 {}
N 4420 0 4500 0 {}
N 4500 0 4580 0 {}
C {lab_wire.sym} 4500 0 0 0 {name=l37 lab=wait}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -560 0 0 {name=M32 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 300 0 0 {name=M33 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output inverter,
drives about 10 fF} 4640 -100 0 0 0.15 0.15 {}
N 4620 -590 4620 -700 {}
N 4620 -560 4650 -560 {}
N 4650 -560 4650 -700 {}
N 4620 330 4620 700 {}
N 4620 300 4650 300 {}
N 4650 300 4650 700 {}
N 4580 -560 4580 300 {}
N 4620 -530 4620 0 {}
N 4620 0 4620 270 {}
N 4620 0 4700 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -560 0 0 {name=M34 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 300 0 0 {name=M35 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {EN inverter} 4940 -100 0 0 0.15 0.15 {}
N 4920 -590 4920 -700 {}
N 4920 -560 4950 -560 {}
N 4950 -560 4950 -700 {}
N 4920 330 4920 700 {}
N 4920 300 4950 300 {}
N 4950 300 4950 700 {}
N 4880 -560 4880 300 {}
N 4800 -200 4880 -200 {}
N 4920 -530 4920 0 {}
N 4920 0 4920 270 {}
N 4920 0 5000 0 {}
C {lab_pin.sym} 5000 0 0 1 {name=l38 lab=off}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -560 0 0 {name=M36 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PB pull-up, about
15 ns on 1 pF} 5240 -460 0 0 0.15 0.15 {}
N 5220 -590 5220 -700 {}
N 5220 -560 5250 -560 {}
N 5250 -560 5250 -700 {}
C {lab_pin.sym} 5140 -560 0 0 {name=l39 lab=EN}
N 5140 -560 5180 -560 {}
N 5220 -530 5220 -480 {}
C {lab_pin.sym} 5220 -480 0 1 {name=l40 lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -560 0 0 {name=M37 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PCAS pull-up} 5440 -460 0 0 0.15 0.15 {}
N 5420 -590 5420 -700 {}
N 5420 -560 5450 -560 {}
N 5450 -560 5450 -700 {}
C {lab_pin.sym} 5340 -560 0 0 {name=l41 lab=EN}
N 5340 -560 5380 -560 {}
N 5420 -530 5420 -480 {}
C {lab_pin.sym} 5420 -480 0 1 {name=l42 lab=PCAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 300 0 0 {name=M38 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {core} 5240 360 0 0 0.15 0.15 {}
N 5220 270 5220 220 {}
C {lab_pin.sym} 5220 220 0 1 {name=l43 lab=core}
C {lab_pin.sym} 5140 300 0 0 {name=l44 lab=off}
N 5140 300 5180 300 {}
N 5220 330 5220 700 {}
N 5220 300 5250 300 {}
N 5250 300 5250 700 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5380 300 0 0 {name=M39 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {top} 5420 360 0 0 0.15 0.15 {}
N 5400 270 5400 220 {}
C {lab_pin.sym} 5400 220 0 1 {name=l45 lab=top}
C {lab_pin.sym} 5320 300 0 0 {name=l46 lab=off}
N 5320 300 5360 300 {}
N 5400 330 5400 700 {}
N 5400 300 5430 300 {}
N 5430 300 5430 700 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5560 300 0 0 {name=M40 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NB} 5600 360 0 0 0.15 0.15 {}
N 5580 270 5580 220 {}
C {lab_pin.sym} 5580 220 0 1 {name=l47 lab=NB}
C {lab_pin.sym} 5500 300 0 0 {name=l48 lab=off}
N 5500 300 5540 300 {}
N 5580 330 5580 700 {}
N 5580 300 5610 300 {}
N 5610 300 5610 700 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5740 300 0 0 {name=M42 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sense} 5780 360 0 0 0.15 0.15 {}
N 5760 270 5760 220 {}
C {lab_pin.sym} 5760 220 0 1 {name=l49 lab=sense}
C {lab_pin.sym} 5680 300 0 0 {name=l50 lab=off}
N 5680 300 5720 300 {}
N 5760 330 5760 700 {}
N 5760 300 5790 300 {}
N 5790 300 5790 700 {}
T {pull-downs, minimum-size switches} 5200 460 0 0 0.15 0.15 {}
