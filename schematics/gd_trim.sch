v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gd_trim: trim switches of the A-VC shunt and their drivers} -200 -620 0 0 0.4 0.4 {}
T {Each TRIMk closes the branch Tk of gd_tnet onto A. NMOS switches, because A sits near 0.33 V where a
PMOS gated to VSS is barely on; the A end gives them 70 mV more Vgs than the VC end. Two inverters
restore the pin's edge and drive the gate to the rails. Widths scale with the branch conductance,
so every switch is the same fraction of its branch and the binary weights keep their ratio.} -200 -570 0 0 0.22 0.22 {}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 400 0 1 {name=p2 lab=VSS}
C {ipin.sym} 4200 0 0 0 {name=p3 lab=TRIM0}
C {ipin.sym} 3500 0 0 0 {name=p4 lab=TRIM1}
C {ipin.sym} 2800 0 0 0 {name=p5 lab=TRIM2}
C {ipin.sym} 2100 0 0 0 {name=p6 lab=TRIM3}
C {ipin.sym} 1400 0 0 0 {name=p7 lab=TRIM4}
C {ipin.sym} 700 0 0 0 {name=p8 lab=TRIM5}
C {ipin.sym} 0 0 0 0 {name=p9 lab=TRIM6}
C {iopin.sym} -200 120 0 1 {name=p10 lab=A}
C {iopin.sym} 4620 -120 3 0 {name=p11 lab=T0}
C {iopin.sym} 3920 -120 3 0 {name=p12 lab=T1}
C {iopin.sym} 3220 -120 3 0 {name=p13 lab=T2}
C {iopin.sym} 2520 -120 3 0 {name=p14 lab=T3}
C {iopin.sym} 1820 -120 3 0 {name=p15 lab=T4}
C {iopin.sym} 1120 -120 3 0 {name=p16 lab=T5}
C {iopin.sym} 420 -120 3 0 {name=p17 lab=T6}
N -200 -400 4700 -400 {lab=VDD}
N -200 400 4700 400 {lab=VSS}
N -200 120 -100 120 {lab=A}
C {lab_pin.sym} -100 120 0 1 {name=l1 lab=A}
T {drivers: minimum L, PMOS twice the NMOS;
edges of about 1 ns into the largest gate} -180 220 0 0 0.2 0.2 {}
T {TRIM6} 20 -470 0 0 0.25 0.25 {}
N 0 0 80 0 {lab=TRIM6}
N 80 -200 80 200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MIP6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MIN6 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 -230 120 -400 {}
N 120 -200 150 -200 {}
N 150 -200 150 -400 {}
N 120 230 120 400 {}
N 120 200 150 200 {}
N 150 200 150 400 {}
N 120 -170 120 170 {}
N 120 0 200 0 {}
C {lab_wire.sym} 160 0 0 0 {name=lb6 lab=trimb6}
N 200 -200 200 200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -200 0 0 {name=MGP6 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 200 0 0 {name=MGN6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 240 -230 240 -400 {}
N 240 -200 270 -200 {}
N 270 -200 270 -400 {}
N 240 230 240 400 {}
N 240 200 270 200 {}
N 270 200 270 400 {}
N 240 -170 240 170 {}
N 240 0 380 0 {}
C {lab_wire.sym} 320 0 0 0 {name=lg6 lab=gate6}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MT6 w=80u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 -30 420 -120 {lab=T6}
N 420 30 420 120 {lab=A}
C {lab_pin.sym} 420 120 0 1 {name=la6 lab=A}
N 420 0 450 0 {}
N 450 0 450 400 {}
T {switch to a 2.5 R_u branch} 460 -90 0 0 0.2 0.2 {}
T {TRIM5} 720 -470 0 0 0.25 0.25 {}
N 700 0 780 0 {lab=TRIM5}
N 780 -200 780 200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MIP5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MIN5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 -230 820 -400 {}
N 820 -200 850 -200 {}
N 850 -200 850 -400 {}
N 820 230 820 400 {}
N 820 200 850 200 {}
N 850 200 850 400 {}
N 820 -170 820 170 {}
N 820 0 900 0 {}
C {lab_wire.sym} 860 0 0 0 {name=lb5 lab=trimb5}
N 900 -200 900 200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -200 0 0 {name=MGP5 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 200 0 0 {name=MGN5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 940 -230 940 -400 {}
N 940 -200 970 -200 {}
N 970 -200 970 -400 {}
N 940 230 940 400 {}
N 940 200 970 200 {}
N 970 200 970 400 {}
N 940 -170 940 170 {}
N 940 0 1080 0 {}
C {lab_wire.sym} 1020 0 0 0 {name=lg5 lab=gate5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MT5 w=40u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 -30 1120 -120 {lab=T5}
N 1120 30 1120 120 {lab=A}
C {lab_pin.sym} 1120 120 0 1 {name=la5 lab=A}
N 1120 0 1150 0 {}
N 1150 0 1150 400 {}
T {switch to a 5 R_u branch} 1160 -90 0 0 0.2 0.2 {}
T {TRIM4} 1420 -470 0 0 0.25 0.25 {}
N 1400 0 1480 0 {lab=TRIM4}
N 1480 -200 1480 200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MIP4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MIN4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1520 -230 1520 -400 {}
N 1520 -200 1550 -200 {}
N 1550 -200 1550 -400 {}
N 1520 230 1520 400 {}
N 1520 200 1550 200 {}
N 1550 200 1550 400 {}
N 1520 -170 1520 170 {}
N 1520 0 1600 0 {}
C {lab_wire.sym} 1560 0 0 0 {name=lb4 lab=trimb4}
N 1600 -200 1600 200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -200 0 0 {name=MGP4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 200 0 0 {name=MGN4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1640 -230 1640 -400 {}
N 1640 -200 1670 -200 {}
N 1670 -200 1670 -400 {}
N 1640 230 1640 400 {}
N 1640 200 1670 200 {}
N 1670 200 1670 400 {}
N 1640 -170 1640 170 {}
N 1640 0 1780 0 {}
C {lab_wire.sym} 1720 0 0 0 {name=lg4 lab=gate4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MT4 w=20u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1820 -30 1820 -120 {lab=T4}
N 1820 30 1820 120 {lab=A}
C {lab_pin.sym} 1820 120 0 1 {name=la4 lab=A}
N 1820 0 1850 0 {}
N 1850 0 1850 400 {}
T {switch to a 10 R_u branch} 1860 -90 0 0 0.2 0.2 {}
T {TRIM3} 2120 -470 0 0 0.25 0.25 {}
N 2100 0 2180 0 {lab=TRIM3}
N 2180 -200 2180 200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -200 0 0 {name=MIP3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=MIN3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2220 -230 2220 -400 {}
N 2220 -200 2250 -200 {}
N 2250 -200 2250 -400 {}
N 2220 230 2220 400 {}
N 2220 200 2250 200 {}
N 2250 200 2250 400 {}
N 2220 -170 2220 170 {}
N 2220 0 2300 0 {}
C {lab_wire.sym} 2260 0 0 0 {name=lb3 lab=trimb3}
N 2300 -200 2300 200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 -200 0 0 {name=MGP3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 200 0 0 {name=MGN3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2340 -230 2340 -400 {}
N 2340 -200 2370 -200 {}
N 2370 -200 2370 -400 {}
N 2340 230 2340 400 {}
N 2340 200 2370 200 {}
N 2370 200 2370 400 {}
N 2340 -170 2340 170 {}
N 2340 0 2480 0 {}
C {lab_wire.sym} 2420 0 0 0 {name=lg3 lab=gate3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=MT3 w=10u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2520 -30 2520 -120 {lab=T3}
N 2520 30 2520 120 {lab=A}
C {lab_pin.sym} 2520 120 0 1 {name=la3 lab=A}
N 2520 0 2550 0 {}
N 2550 0 2550 400 {}
T {switch to a 20 R_u branch} 2560 -90 0 0 0.2 0.2 {}
T {TRIM2} 2820 -470 0 0 0.25 0.25 {}
N 2800 0 2880 0 {lab=TRIM2}
N 2880 -200 2880 200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -200 0 0 {name=MIP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 200 0 0 {name=MIN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2920 -230 2920 -400 {}
N 2920 -200 2950 -200 {}
N 2950 -200 2950 -400 {}
N 2920 230 2920 400 {}
N 2920 200 2950 200 {}
N 2950 200 2950 400 {}
N 2920 -170 2920 170 {}
N 2920 0 3000 0 {}
C {lab_wire.sym} 2960 0 0 0 {name=lb2 lab=trimb2}
N 3000 -200 3000 200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 -200 0 0 {name=MGP2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 200 0 0 {name=MGN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3040 -230 3040 -400 {}
N 3040 -200 3070 -200 {}
N 3070 -200 3070 -400 {}
N 3040 230 3040 400 {}
N 3040 200 3070 200 {}
N 3070 200 3070 400 {}
N 3040 -170 3040 170 {}
N 3040 0 3180 0 {}
C {lab_wire.sym} 3120 0 0 0 {name=lg2 lab=gate2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MT2 w=5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3220 -30 3220 -120 {lab=T2}
N 3220 30 3220 120 {lab=A}
C {lab_pin.sym} 3220 120 0 1 {name=la2 lab=A}
N 3220 0 3250 0 {}
N 3250 0 3250 400 {}
T {switch to a 40 R_u branch} 3260 -90 0 0 0.2 0.2 {}
T {TRIM1} 3520 -470 0 0 0.25 0.25 {}
N 3500 0 3580 0 {lab=TRIM1}
N 3580 -200 3580 200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -200 0 0 {name=MIP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 200 0 0 {name=MIN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3620 -230 3620 -400 {}
N 3620 -200 3650 -200 {}
N 3650 -200 3650 -400 {}
N 3620 230 3620 400 {}
N 3620 200 3650 200 {}
N 3650 200 3650 400 {}
N 3620 -170 3620 170 {}
N 3620 0 3700 0 {}
C {lab_wire.sym} 3660 0 0 0 {name=lb1 lab=trimb1}
N 3700 -200 3700 200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 -200 0 0 {name=MGP1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 200 0 0 {name=MGN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3740 -230 3740 -400 {}
N 3740 -200 3770 -200 {}
N 3770 -200 3770 -400 {}
N 3740 230 3740 400 {}
N 3740 200 3770 200 {}
N 3770 200 3770 400 {}
N 3740 -170 3740 170 {}
N 3740 0 3880 0 {}
C {lab_wire.sym} 3820 0 0 0 {name=lg1 lab=gate1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 0 0 0 {name=MT1 w=2.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3920 -30 3920 -120 {lab=T1}
N 3920 30 3920 120 {lab=A}
C {lab_pin.sym} 3920 120 0 1 {name=la1 lab=A}
N 3920 0 3950 0 {}
N 3950 0 3950 400 {}
T {switch to a 80 R_u branch} 3960 -90 0 0 0.2 0.2 {}
T {TRIM0} 4220 -470 0 0 0.25 0.25 {}
N 4200 0 4280 0 {lab=TRIM0}
N 4280 -200 4280 200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -200 0 0 {name=MIP0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 200 0 0 {name=MIN0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4320 -230 4320 -400 {}
N 4320 -200 4350 -200 {}
N 4350 -200 4350 -400 {}
N 4320 230 4320 400 {}
N 4320 200 4350 200 {}
N 4350 200 4350 400 {}
N 4320 -170 4320 170 {}
N 4320 0 4400 0 {}
C {lab_wire.sym} 4360 0 0 0 {name=lb0 lab=trimb0}
N 4400 -200 4400 200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4420 -200 0 0 {name=MGP0 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 200 0 0 {name=MGN0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4440 -230 4440 -400 {}
N 4440 -200 4470 -200 {}
N 4470 -200 4470 -400 {}
N 4440 230 4440 400 {}
N 4440 200 4470 200 {}
N 4470 200 4470 400 {}
N 4440 -170 4440 170 {}
N 4440 0 4580 0 {}
C {lab_wire.sym} 4520 0 0 0 {name=lg0 lab=gate0}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 0 0 0 {name=MT0 w=1.25u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4620 -30 4620 -120 {lab=T0}
N 4620 30 4620 120 {lab=A}
C {lab_pin.sym} 4620 120 0 1 {name=la0 lab=A}
N 4620 0 4650 0 {}
N 4650 0 4650 400 {}
T {switch to a 160 R_u branch} 4660 -90 0 0 0.2 0.2 {}
T {MT6 80u/0.13u: about 32 ohm at ss, -40 C and 1.08 V,
0.9% of its branch; short L because a long
channel gains no Vgs at -40 C} 400 150 0 0 0.2 0.2 {}
