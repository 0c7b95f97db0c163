v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gd_rsw: range select with make-before-break, sense and drive muxes} -200 -520 0 0 0.4 0.4 {}
T {RANGE and EN} -200 -470 0 0 0.25 0.25 {}
T {select} 500 -470 0 0 0.25 0.25 {}
T {overlap delay} 740 -470 0 0 0.25 0.25 {}
T {B on unless select and selectd} 1240 -470 0 0 0.25 0.25 {}
T {C on if select or selectd} 1600 -470 0 0 0.25 0.25 {}
T {sense mux (no network current)} 2260 -470 0 0 0.25 0.25 {}
T {drive mux} 2660 -470 0 0 0.25 0.25 {}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 400 0 1 {name=p2 lab=VSS}
C {ipin.sym} -200 200 0 0 {name=p3 lab=EN}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=RANGE}
C {opin.sym} 2420 -160 0 0 {name=p5 lab=SNS}
C {iopin.sym} 2820 -160 0 0 {name=p6 lab=DRV}
C {iopin.sym} 2660 100 0 1 {name=p7 lab=BF}
C {iopin.sym} 2260 100 0 1 {name=p8 lab=BS}
C {iopin.sym} 2860 100 0 1 {name=p9 lab=CF}
C {iopin.sym} 2460 100 0 1 {name=p10 lab=CS}
N -200 -400 3000 -400 {lab=VDD}
N -200 400 3000 400 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MLP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -240 0 0 {name=MLP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=MLN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MLN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NAND: minimum L,
edges of a few ns} -190 80 0 0 0.2 0.2 {}
N 20 -270 20 -400 {}
N 220 -270 220 -400 {}
N 20 -240 50 -240 {}
N 50 -240 50 -400 {}
N 220 -240 250 -240 {}
N 250 -240 250 -400 {}
N 20 -210 20 -160 {}
N 20 -160 220 -160 {}
N 220 -160 220 -210 {}
N 120 -160 120 10 {}
N 120 70 120 120 {}
N 120 120 120 170 {}
C {lab_wire.sym} 120 120 0 0 {name=l1 lab=stack1}
N 120 230 120 400 {}
N 120 40 150 40 {}
N 150 40 150 400 {}
N 120 200 150 200 {}
N -200 -240 -20 -240 {}
N -80 -240 -80 40 {}
N -80 40 80 40 {}
N -200 200 80 200 {}
C {lab_pin.sym} 140 -240 0 0 {name=l2 lab=EN}
N 140 -240 180 -240 {}
N 220 -160 340 -160 {}
N 340 -160 480 -160 {}
C {lab_wire.sym} 340 -160 0 0 {name=l3 lab=rangen}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -240 0 0 {name=MLP3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MLN3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter, PMOS
twice for even edges} 560 -320 0 0 0.2 0.2 {}
N 520 -270 520 -400 {}
N 520 230 520 400 {}
N 520 -240 550 -240 {}
N 550 -240 550 -400 {}
N 520 200 550 200 {}
N 550 200 550 400 {}
N 480 -240 480 200 {}
N 520 -210 520 170 {}
N 520 0 620 0 {}
N 620 0 720 0 {}
C {lab_wire.sym} 620 0 0 0 {name=l4 lab=select}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -240 0 0 {name=MDP1 w=0.5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 200 0 0 {name=MDN1 w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long L for
a slow stage} 800 -320 0 0 0.2 0.2 {}
N 760 -270 760 -400 {}
N 760 230 760 400 {}
N 760 -240 790 -240 {}
N 790 -240 790 -400 {}
N 760 200 790 200 {}
N 790 200 790 400 {}
N 720 -240 720 200 {}
N 760 -210 760 170 {}
N 760 0 820 0 {}
N 820 0 880 0 {}
C {lab_wire.sym} 820 0 0 0 {name=l5 lab=delay1}
N 880 0 960 0 {}
N 880 0 880 170 {}
N 880 230 880 400 {}
C {sg13g2_pr/cap_cmim.sym} 880 200 0 0 {name=CD1 w=6u l=6u m=1 model=cap_cmim spiceprefix=X}
T {54 fF: about
10 ns of overlap} 900 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -240 0 0 {name=MDP2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 200 0 0 {name=MDN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {restores
the edge} 1040 -320 0 0 0.2 0.2 {}
N 1000 -270 1000 -400 {}
N 1000 230 1000 400 {}
N 1000 -240 1030 -240 {}
N 1030 -240 1030 -400 {}
N 1000 200 1030 200 {}
N 1030 200 1030 400 {}
N 960 -240 960 200 {}
N 1000 -210 1000 170 {}
N 1000 0 1100 0 {}
C {lab_pin.sym} 1100 0 0 1 {name=l6 lab=selectd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -240 0 0 {name=MBP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -240 0 0 {name=MBP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 40 0 0 {name=MBN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 200 0 0 {name=MBN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NAND: minimum L} 1410 100 0 0 0.2 0.2 {}
N 1260 -270 1260 -400 {}
N 1460 -270 1460 -400 {}
N 1260 -240 1290 -240 {}
N 1290 -240 1290 -400 {}
N 1460 -240 1490 -240 {}
N 1490 -240 1490 -400 {}
N 1260 -210 1260 -160 {}
N 1260 -160 1460 -160 {}
N 1460 -160 1460 -210 {}
N 1360 -160 1360 10 {}
N 1360 70 1360 120 {}
N 1360 120 1360 170 {}
C {lab_wire.sym} 1360 120 0 0 {name=l7 lab=stack2}
N 1360 230 1360 400 {}
N 1360 40 1390 40 {}
N 1390 40 1390 400 {}
N 1360 200 1390 200 {}
C {lab_pin.sym} 1180 -240 0 0 {name=l8 lab=select}
N 1180 -240 1220 -240 {}
C {lab_pin.sym} 1380 -240 0 0 {name=l9 lab=selectd}
N 1380 -240 1420 -240 {}
C {lab_pin.sym} 1280 40 0 0 {name=l10 lab=select}
N 1280 40 1320 40 {}
C {lab_pin.sym} 1280 200 0 0 {name=l11 lab=selectd}
N 1280 200 1320 200 {}
N 1460 -160 1540 -160 {}
C {lab_pin.sym} 1540 -160 0 1 {name=l12 lab=gateb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -300 0 0 {name=MCP2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -140 0 0 {name=MCP1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 160 0 0 {name=MCN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 160 0 0 {name=MCN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR: stacked PMOS
twice as wide} 1760 -200 0 0 0.2 0.2 {}
N 1700 -330 1700 -400 {}
N 1700 -270 1700 -220 {}
N 1700 -220 1700 -170 {}
C {lab_wire.sym} 1700 -220 0 0 {name=l13 lab=stack3}
N 1700 -300 1730 -300 {}
N 1730 -300 1730 -400 {}
N 1700 -140 1730 -140 {}
N 1730 -140 1730 -300 {}
N 1700 -110 1700 40 {}
N 1620 130 1620 40 {}
N 1620 40 1760 40 {}
N 1760 40 1820 40 {}
C {lab_wire.sym} 1760 40 0 0 {name=l14 lab=gatecn}
N 1820 40 1820 130 {}
N 1620 190 1620 400 {}
N 1820 190 1820 400 {}
N 1620 160 1650 160 {}
N 1650 160 1650 400 {}
N 1820 160 1850 160 {}
N 1850 160 1850 400 {}
C {lab_pin.sym} 1620 -300 0 0 {name=l15 lab=selectd}
N 1620 -300 1660 -300 {}
C {lab_pin.sym} 1620 -140 0 0 {name=l16 lab=select}
N 1620 -140 1660 -140 {}
C {lab_pin.sym} 1540 160 0 0 {name=l17 lab=select}
N 1540 160 1580 160 {}
C {lab_pin.sym} 1740 160 0 0 {name=l18 lab=selectd}
N 1740 160 1780 160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -240 0 0 {name=MCP3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 200 0 0 {name=MCN3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter} 2040 -320 0 0 0.2 0.2 {}
N 2000 -270 2000 -400 {}
N 2000 230 2000 400 {}
N 2000 -240 2030 -240 {}
N 2030 -240 2030 -400 {}
N 2000 200 2030 200 {}
N 2030 200 2030 400 {}
N 1960 -240 1960 200 {}
N 1820 40 1960 40 {}
N 2000 -210 2000 170 {}
N 2000 0 2080 0 {}
C {lab_pin.sym} 2080 0 0 1 {name=l19 lab=gatec}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MSB w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=MSC w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gate current only,
long L for the low Vth} 2300 -260 0 0 0.2 0.2 {}
N 2320 -30 2320 -100 {}
N 2320 -100 2520 -100 {}
N 2520 -100 2520 -30 {}
N 2420 -100 2420 -160 {}
N 2320 30 2320 100 {}
N 2320 100 2260 100 {}
N 2520 30 2520 100 {}
N 2520 100 2460 100 {}
N 2320 0 2350 0 {}
N 2350 0 2350 400 {}
N 2520 0 2550 0 {}
N 2550 0 2550 400 {}
C {lab_pin.sym} 2240 0 0 0 {name=l20 lab=gateb}
N 2240 0 2280 0 {}
C {lab_pin.sym} 2440 0 0 0 {name=l21 lab=gatec}
N 2440 0 2480 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=MXB w=8u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 0 0 0 {name=MXC w=8u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {12 uA with about
10 mV drop at tt} 2700 -260 0 0 0.2 0.2 {}
N 2720 -30 2720 -100 {}
N 2720 -100 2920 -100 {}
N 2920 -100 2920 -30 {}
N 2820 -100 2820 -160 {}
N 2720 30 2720 100 {}
N 2720 100 2660 100 {}
N 2920 30 2920 100 {}
N 2920 100 2860 100 {}
N 2720 0 2750 0 {}
N 2750 0 2750 400 {}
N 2920 0 2950 0 {}
N 2950 0 2950 400 {}
C {lab_pin.sym} 2640 0 0 0 {name=l22 lab=gateb}
N 2640 0 2680 0 {}
C {lab_pin.sym} 2840 0 0 0 {name=l23 lab=gatec}
N 2840 0 2880 0 {}
