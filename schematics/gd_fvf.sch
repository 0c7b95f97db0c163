v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gd_fvf: VC buffer, folded-cascode error stage driving a PMOS shunt source} -500 -860 0 0 0.4 0.4 {}
T {input pair} 200 -800 0 0 0.25 0.25 {}
T {fold and cascode mirror} 600 -800 0 0 0.25 0.25 {}
T {compensation and shunt} 1000 -800 0 0 0.25 0.25 {}
T {start-up boost} 1700 -800 0 0 0.25 0.25 {}
T {cascode bias} 2100 -800 0 0 0.25 0.25 {}
T {power-down} 2300 -800 0 0 0.25 0.25 {}
C {iopin.sym} -500 -700 0 1 {name=p1 lab=VDD}
C {iopin.sym} -500 700 0 1 {name=p2 lab=VSS}
C {ipin.sym} -500 100 0 0 {name=p3 lab=EN}
C {ipin.sym} -500 -200 0 0 {name=p4 lab=VREF}
C {iopin.sym} 1620 -100 0 0 {name=p5 lab=VCF}
C {iopin.sym} -500 -300 0 1 {name=p6 lab=VCS}
C {ipin.sym} -500 200 0 0 {name=p7 lab=PB}
C {ipin.sym} -500 300 0 0 {name=p8 lab=NB}
N -500 -700 3500 -700 {lab=VDD}
N -500 700 3500 700 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -560 0 0 {name=MPT1 w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one PB unit,
5 uA tail} 340 -520 0 0 0.15 0.15 {}
N 320 -590 320 -700 {}
N 320 -560 350 -560 {}
N 350 -560 350 -700 {}
C {lab_pin.sym} 240 -560 0 0 {name=l1 lab=PB}
N 240 -560 280 -560 {}
N 320 -530 320 -470 {}
N 320 -470 320 -420 {}
C {lab_wire.sym} 320 -470 0 0 {name=l2 lab=common}
N 220 -420 490 -420 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MPA w=40u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak inversion: Vsg 0.43 V
at ss_cold leaves the tail 0.25 V} 60 -250 0 0 0.15 0.15 {}
N 220 -420 220 -330 {}
N 220 -300 250 -300 {}
N 250 -300 250 -420 {}
N -500 -300 180 -300 {}
N 220 -270 220 400 {}
N 220 400 420 400 {}
N 420 400 620 400 {}
C {lab_wire.sym} 420 400 0 0 {name=l3 lab=folda}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -300 0 0 {name=MPB w=40u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MPA} 480 -250 0 0 0.15 0.15 {}
N 460 -420 460 -330 {}
N 460 -300 490 -300 {}
N 490 -300 490 -420 {}
N -500 -200 400 -200 {}
N 400 -200 400 -300 {}
N 400 -300 420 -300 {}
N 460 -270 460 380 {}
N 460 380 700 380 {}
N 700 380 820 380 {}
C {lab_wire.sym} 700 380 0 0 {name=l4 lab=foldb}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=CREF1 w=25.75u l=25.75u m=1 model=cap_cmim spiceprefix=X}
T {2 pF in two units: low pass
with the 10 kohm VREF feed} 30 -60 0 0 0.15 0.15 {}
N 0 -200 0 -130 {}
N 0 -70 0 700 {}
C {sg13g2_pr/cap_cmim.sym} -100 -100 0 0 {name=CREF2 w=25.75u l=25.75u m=1 model=cap_cmim spiceprefix=X}
N -100 -200 -100 -130 {}
N -100 -70 -100 700 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNCA w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long L for output
resistance at 125 C} 660 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MNFA w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NB unit: 2.5 uA pair
plus 2.5 uA branch} 660 540 0 0 0.15 0.15 {}
N 620 330 620 470 {}
N 620 530 620 700 {}
N 620 300 650 300 {}
N 650 300 650 700 {}
N 620 500 650 500 {}
C {lab_pin.sym} 540 300 0 0 {name=l5 lab=ncas}
N 540 300 580 300 {}
C {lab_pin.sym} 540 500 0 0 {name=l6 lab=NB}
N 540 500 580 500 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MNCB w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MNCA} 860 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MNFB w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MNFA} 860 540 0 0 0.15 0.15 {}
N 820 330 820 470 {}
N 820 530 820 700 {}
N 820 300 850 300 {}
N 850 300 850 700 {}
N 820 500 850 500 {}
C {lab_pin.sym} 740 300 0 0 {name=l7 lab=ncas}
N 740 300 780 300 {}
C {lab_pin.sym} 740 500 0 0 {name=l8 lab=NB}
N 740 500 780 500 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -560 0 0 {name=MPMA w=5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {moderate inversion, Vsg low
enough for the cascode below} 660 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -420 0 0 {name=MPCA w=5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak-inversion cascode, lets
the gate rise to VDD - 0.3 V} 640 -370 0 0 0.15 0.15 {}
N 620 -590 620 -700 {}
N 620 -560 650 -560 {}
N 650 -560 650 -700 {}
N 620 -420 650 -420 {}
N 650 -420 650 -560 {}
N 620 -530 620 -490 {}
N 620 -490 620 -450 {}
C {lab_wire.sym} 620 -490 0 0 {name=l9 lab=topa}
N 620 -390 620 -300 {}
N 620 -300 620 -130 {}
C {sg13g2_pr/rppd.sym} 620 -100 0 0 {name=RB w=0.5u l=150u b=0 body=VSS m=1 model=rppd spiceprefix=X value=76.3k}
T {76 kohm: 0.17 V at 2.3 uA holds
MPMA and MPMB in saturation} 650 -160 0 0 0.15 0.15 {}
N 620 -70 620 100 {}
N 620 100 620 270 {}
C {lab_wire.sym} 620 100 0 0 {name=l10 lab=pcas}
N 620 -300 570 -300 {}
N 570 -300 520 -300 {}
C {lab_wire.sym} 570 -300 0 0 {name=l11 lab=mirror}
N 520 -300 520 -560 {}
N 520 -560 580 -560 {}
C {lab_pin.sym} 550 -420 0 0 {name=l12 lab=pcas}
N 550 -420 580 -420 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -560 0 0 {name=MPMB w=5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MPMA} 860 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -420 0 0 {name=MPCB w=5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MPCA} 840 -370 0 0 0.15 0.15 {}
N 820 -590 820 -700 {}
N 820 -560 850 -560 {}
N 850 -560 850 -700 {}
N 820 -420 850 -420 {}
N 850 -420 850 -560 {}
N 820 -530 820 -490 {}
N 820 -490 820 -450 {}
C {lab_wire.sym} 820 -490 0 0 {name=l13 lab=topb}
C {lab_pin.sym} 760 -560 0 0 {name=l14 lab=mirror}
N 760 -560 780 -560 {}
C {lab_pin.sym} 760 -420 0 0 {name=l15 lab=pcas}
N 760 -420 780 -420 {}
N 820 -390 820 -200 {}
N 820 -200 820 270 {}
N 820 -200 1000 -200 {}
N 1000 -200 1050 -200 {}
N 1050 -200 1100 -200 {}
C {lab_wire.sym} 1050 -200 0 0 {name=l16 lab=gate}
C {sg13g2_pr/rppd.sym} 1000 -330 2 0 {name=RZ w=2u l=16u b=0 body=VSS m=1 model=rppd spiceprefix=X value=2.12k}
T {2.1 kohm: zero near 15 MHz, gain
above it under unity, so the crossover
stays below the amplifier loop's peak} 1030 -320 0 0 0.15 0.15 {}
N 1000 -300 1000 -200 {}
N 1000 -360 1000 -400 {}
N 1000 -400 1000 -440 {}
C {lab_wire.sym} 1000 -400 0 0 {name=l17 lab=zero}
C {sg13g2_pr/cap_cmim.sym} 1000 -470 2 0 {name=CC1 w=28.75u l=28.75u m=1 model=cap_cmim spiceprefix=X}
T {5 pF in four units: dominant pole at the
shunt gate, to VDD for supply rejection} 1030 -520 0 0 0.15 0.15 {}
N 1000 -500 1000 -700 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -560 0 0 {name=MPS w=30u l=0.5u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {63 to 73 uA at
Vsg 0.42 to 0.60 V} 1260 -640 0 0 0.15 0.15 {}
N 1100 -200 1100 -560 {}
N 1100 -560 1180 -560 {}
N 1220 -590 1220 -700 {}
N 1220 -560 1250 -560 {}
N 1250 -560 1250 -700 {}
N 1220 -530 1220 -100 {}
N 1220 -100 1220 300 {}
N 1220 300 1220 370 {}
N 1220 -100 1620 -100 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNPULL1 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 400 0 0 {name=MNPULL2 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 400 0 0 {name=MNPULL3 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NB units: three give
the 15 uA pull-down} 1260 470 0 0 0.15 0.15 {}
N 1220 430 1220 700 {}
N 1220 400 1250 400 {}
N 1250 400 1250 700 {}
C {lab_pin.sym} 1140 400 0 0 {name=l18 lab=NB}
N 1140 400 1180 400 {}
N 1380 370 1380 300 {}
N 1380 300 1220 300 {}
N 1380 430 1380 700 {}
N 1380 400 1410 400 {}
N 1410 400 1410 700 {}
C {lab_pin.sym} 1300 400 0 0 {name=l19 lab=NB}
N 1300 400 1340 400 {}
N 1540 370 1540 300 {}
N 1540 300 1380 300 {}
N 1540 430 1540 700 {}
N 1540 400 1570 400 {}
N 1570 400 1570 700 {}
C {lab_pin.sym} 1460 400 0 0 {name=l20 lab=NB}
N 1460 400 1500 400 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -560 0 0 {name=MPDET w=0.4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1 uA from PB} 1760 -640 0 0 0.15 0.15 {}
N 1720 -590 1720 -700 {}
N 1720 -560 1750 -560 {}
N 1750 -560 1750 -700 {}
C {lab_pin.sym} 1640 -560 0 0 {name=l21 lab=PB}
N 1640 -560 1680 -560 {}
N 1720 -530 1720 -300 {}
N 1720 -300 1720 -100 {}
N 1720 -100 1720 370 {}
C {lab_wire.sym} 1720 -300 0 0 {name=l22 lab=det}
N 1620 -100 1620 400 {}
N 1620 400 1680 400 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=MNDET w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds det below 30 mV
at VCF = 0.4 V} 1760 470 0 0 0.15 0.15 {}
N 1720 430 1720 700 {}
N 1720 400 1750 400 {}
N 1750 400 1750 700 {}
N 1720 -100 1880 -100 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -100 0 0 {name=MNBST w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {short channel: low leakage
onto the gate at 125 C} 1960 -60 0 0 0.15 0.15 {}
N 1920 -100 1950 -100 {}
N 1950 -100 1950 700 {}
N 1920 -130 1920 -200 {}
C {lab_pin.sym} 1920 -200 0 1 {name=l23 lab=gate}
N 1920 -70 1920 150 {}
N 1920 150 1920 370 {}
C {lab_wire.sym} 1920 150 0 0 {name=l24 lab=boost}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 400 0 0 {name=MNBI w=8u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {limits the boost to
20 uA against chatter} 1960 470 0 0 0.15 0.15 {}
N 1920 430 1920 700 {}
N 1920 400 1950 400 {}
C {lab_pin.sym} 1840 400 0 0 {name=l25 lab=NB}
N 1840 400 1880 400 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -560 0 0 {name=MPN w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half PB unit,
2.5 uA} 2160 -640 0 0 0.15 0.15 {}
N 2120 -590 2120 -700 {}
N 2120 -560 2150 -560 {}
N 2150 -560 2150 -700 {}
C {lab_pin.sym} 2040 -560 0 0 {name=l26 lab=PB}
N 2040 -560 2080 -560 {}
N 2120 -530 2120 0 {}
N 2120 0 2120 370 {}
C {lab_wire.sym} 2120 0 0 0 {name=l27 lab=ncas}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=MNN w=1u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ncas near 0.56 V, fold
nodes 0.2 to 0.34 V} 2160 470 0 0 0.15 0.15 {}
N 2120 430 2120 700 {}
N 2120 400 2150 400 {}
N 2150 400 2150 700 {}
N 2080 400 2080 340 {}
N 2080 340 2120 340 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -560 0 0 {name=MPI w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 400 0 0 {name=MNI w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {EN inverter} 2340 -100 0 0 0.15 0.15 {}
N 2320 -590 2320 -700 {}
N 2320 430 2320 700 {}
N 2320 -560 2350 -560 {}
N 2350 -560 2350 -700 {}
N 2320 400 2350 400 {}
N 2350 400 2350 700 {}
N 2280 -560 2280 400 {}
C {lab_pin.sym} 2240 0 0 0 {name=l28 lab=EN}
N 2240 0 2280 0 {}
N 2320 -530 2320 0 {}
N 2320 0 2320 370 {}
N 2320 0 2380 0 {}
C {lab_pin.sym} 2380 0 0 1 {name=l29 lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -560 0 0 {name=MPEG w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {shunt off} 2540 -460 0 0 0.15 0.15 {}
N 2520 -590 2520 -700 {}
N 2520 -560 2550 -560 {}
N 2550 -560 2550 -700 {}
C {lab_pin.sym} 2440 -560 0 0 {name=l30 lab=EN}
N 2440 -560 2480 -560 {}
N 2520 -530 2520 -480 {}
C {lab_pin.sym} 2520 -480 0 1 {name=l31 lab=gate}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -560 0 0 {name=MPEM w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror to VDD} 2740 -460 0 0 0.15 0.15 {}
N 2720 -590 2720 -700 {}
N 2720 -560 2750 -560 {}
N 2750 -560 2750 -700 {}
C {lab_pin.sym} 2640 -560 0 0 {name=l32 lab=EN}
N 2640 -560 2680 -560 {}
N 2720 -530 2720 -480 {}
C {lab_pin.sym} 2720 -480 0 1 {name=l33 lab=mirror}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 400 0 0 {name=MNEC w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair source
and well} 2540 460 0 0 0.15 0.15 {}
N 2520 370 2520 320 {}
C {lab_pin.sym} 2520 320 0 1 {name=l34 lab=common}
C {lab_pin.sym} 2440 400 0 0 {name=l35 lab=enb}
N 2440 400 2480 400 {}
N 2520 430 2520 700 {}
N 2520 400 2550 400 {}
N 2550 400 2550 700 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 400 0 0 {name=MNEFA w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fold node} 2720 460 0 0 0.15 0.15 {}
N 2700 370 2700 320 {}
C {lab_pin.sym} 2700 320 0 1 {name=l36 lab=folda}
C {lab_pin.sym} 2620 400 0 0 {name=l37 lab=enb}
N 2620 400 2660 400 {}
N 2700 430 2700 700 {}
N 2700 400 2730 400 {}
N 2730 400 2730 700 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 400 0 0 {name=MNEFB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fold node} 2900 460 0 0 0.15 0.15 {}
N 2880 370 2880 320 {}
C {lab_pin.sym} 2880 320 0 1 {name=l38 lab=foldb}
C {lab_pin.sym} 2800 400 0 0 {name=l39 lab=enb}
N 2800 400 2840 400 {}
N 2880 430 2880 700 {}
N 2880 400 2910 400 {}
N 2910 400 2910 700 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 400 0 0 {name=MNEN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode bias} 3080 460 0 0 0.15 0.15 {}
N 3060 370 3060 320 {}
C {lab_pin.sym} 3060 320 0 1 {name=l40 lab=ncas}
C {lab_pin.sym} 2980 400 0 0 {name=l41 lab=enb}
N 2980 400 3020 400 {}
N 3060 430 3060 700 {}
N 3060 400 3090 400 {}
N 3090 400 3090 700 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 400 0 0 {name=MNED w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {detector} 3260 460 0 0 0.15 0.15 {}
N 3240 370 3240 320 {}
C {lab_pin.sym} 3240 320 0 1 {name=l42 lab=det}
C {lab_pin.sym} 3160 400 0 0 {name=l43 lab=enb}
N 3160 400 3200 400 {}
N 3240 430 3240 700 {}
N 3240 400 3270 400 {}
N 3270 400 3270 700 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 400 0 0 {name=MNEV w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {longer L: low
leakage on VC} 3440 460 0 0 0.15 0.15 {}
N 3420 370 3420 320 {}
C {lab_pin.sym} 3420 320 0 1 {name=l44 lab=VCF}
C {lab_pin.sym} 3340 400 0 0 {name=l45 lab=enb}
N 3340 400 3380 400 {}
N 3420 430 3420 700 {}
N 3420 400 3450 400 {}
N 3450 400 3450 700 {}
C {sg13g2_pr/cap_cmim.sym} 1350 -470 2 0 {name=CC2 w=28.75u l=28.75u m=1 model=cap_cmim spiceprefix=X}
N 1350 -500 1350 -530 {}
C {lab_pin.sym} 1350 -530 0 1 {name=lc2v lab=VDD}
N 1350 -440 1350 -410 {}
C {lab_pin.sym} 1350 -410 0 1 {name=lc2z lab=zero}
C {sg13g2_pr/cap_cmim.sym} 1450 -470 2 0 {name=CC3 w=28.75u l=28.75u m=1 model=cap_cmim spiceprefix=X}
N 1450 -500 1450 -530 {}
C {lab_pin.sym} 1450 -530 0 1 {name=lc3v lab=VDD}
N 1450 -440 1450 -410 {}
C {lab_pin.sym} 1450 -410 0 1 {name=lc3z lab=zero}
C {sg13g2_pr/cap_cmim.sym} 1550 -470 2 0 {name=CC4 w=28.75u l=28.75u m=1 model=cap_cmim spiceprefix=X}
N 1550 -500 1550 -530 {}
C {lab_pin.sym} 1550 -530 0 1 {name=lc4v lab=VDD}
N 1550 -440 1550 -410 {}
C {lab_pin.sym} 1550 -410 0 1 {name=lc4z lab=zero}
T {CC units} 1350 -380 0 0 0.15 0.15 {}
