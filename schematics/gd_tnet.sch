v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -80 0 0 1 {name=p1 lab=D}
C {iopin.sym} -80 -300 0 1 {name=p2 lab=VC}
C {iopin.sym} 980 160 1 0 {name=p3 lab=B}
C {iopin.sym} 1520 0 0 0 {name=p4 lab=C}
C {iopin.sym} 500 -100 3 0 {name=p5 lab=A}
C {iopin.sym} 3400 700 0 0 {name=p6 lab=T0}
C {iopin.sym} 3400 550 0 0 {name=p7 lab=T1}
C {iopin.sym} 3400 400 0 0 {name=p8 lab=T2}
C {iopin.sym} 3400 250 0 0 {name=p9 lab=T3}
C {iopin.sym} 3400 100 0 0 {name=p10 lab=T4}
C {iopin.sym} 3400 -160 0 0 {name=p11 lab=T5}
C {iopin.sym} 3400 -460 0 0 {name=p12 lab=T6}
T {gd_tnet: rppd T-network, D driven end, A and B shunted to VC, A-VC shunt trimmed} -120 -520 0 0 0.4 0.4 {}
T {Every unit is rppd w=2u l=10.466u, 1.3875 kohm with its two heads.
2 um is the kit's precision width (matching 15 nm); the length gives
R_T = 24 R_u = 33.3 kohm (12.01 uA at 0.4 V) and 140 R_u = 194.25 kohm (2.059 uA).
Bodies on D; the substrate ring of the array is D.} -120 -460 0 0 0.25 0.25 {}
T {VC, B and C: force and sense straps leave the unit's terminal separately in the layout,
both labelled with the node name; the level above makes the split.} -120 380 0 0 0.25 0.25 {}
N -80 -300 980 -300 {lab=VC}
N -80 0 50 0 {lab=D}
C {sg13g2_pr/rppd.sym} 80 0 1 0 {name=RU1 w=2u l=10.466u b=0 body=D m=1 value=1.3875k model=rppd spiceprefix=X}
N 110 0 170 0 {lab=s1}
C {sg13g2_pr/rppd.sym} 200 0 1 0 {name=RU2 w=2u l=10.466u b=0 body=D m=1 value=1.3875k model=rppd spiceprefix=X}
N 230 0 290 0 {lab=s2}
C {sg13g2_pr/rppd.sym} 320 0 1 0 {name=RU3 w=2u l=10.466u b=0 body=D m=1 value=1.3875k model=rppd spiceprefix=X}
N 350 0 410 0 {lab=s3}
C {sg13g2_pr/rppd.sym} 440 0 1 0 {name=RU4 w=2u l=10.466u b=0 body=D m=1 value=1.3875k model=rppd spiceprefix=X}
T {arm D-A: 4 units (a = 4)} 60 -70 0 0 0.25 0.25 {}
N 470 0 530 0 {lab=A}
C {sg13g2_pr/rppd.sym} 560 0 1 0 {name=RU5 w=2u l=10.466u b=0 body=D m=1 value=1.3875k model=rppd spiceprefix=X}
N 590 0 650 0 {lab=s5}
C {sg13g2_pr/rppd.sym} 680 0 1 0 {name=RU6 w=2u l=10.466u b=0 body=D m=1 value=1.3875k model=rppd spiceprefix=X}
N 710 0 770 0 {lab=s6}
C {sg13g2_pr/rppd.sym} 800 0 1 0 {name=RU7 w=2u l=10.466u b=0 body=D m=1 value=1.3875k model=rppd spiceprefix=X}
N 830 0 890 0 {lab=s7}
C {sg13g2_pr/rppd.sym} 920 0 1 0 {name=RU8 w=2u l=10.466u b=0 body=D m=1 value=1.3875k model=rppd spiceprefix=X}
T {arm A-B: 4 units} 560 -70 0 0 0.25 0.25 {}
N 950 0 1010 0 {lab=B}
C {sg13g2_pr/rppd.sym} 1040 0 1 0 {name=RU9 w=2u l=10.466u b=0 body=D m=1 value=1.3875k model=rppd spiceprefix=X}
N 1070 0 1130 0 {lab=s9}
C {sg13g2_pr/rppd.sym} 1160 0 1 0 {name=RU10 w=2u l=10.466u b=0 body=D m=1 value=1.3875k model=rppd spiceprefix=X}
N 1190 0 1250 0 {lab=s10}
C {sg13g2_pr/rppd.sym} 1280 0 1 0 {name=RU11 w=2u l=10.466u b=0 body=D m=1 value=1.3875k model=rppd spiceprefix=X}
N 1310 0 1370 0 {lab=s11}
C {sg13g2_pr/rppd.sym} 1400 0 1 0 {name=RU12 w=2u l=10.466u b=0 body=D m=1 value=1.3875k model=rppd spiceprefix=X}
T {arm B-C: 4 units} 1040 -70 0 0 0.25 0.25 {}
N 1430 0 1520 0 {lab=C}
N 500 -100 500 0 {lab=A}
T {shunt A-VC: the trim bank at the right} 520 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 980 -150 0 0 {name=RU14 w=2u l=10.466u b=0 body=D m=1 value=1.3875k model=rppd spiceprefix=X}
N 980 -300 980 -180 {lab=VC}
N 980 -120 980 0 {lab=B}
T {shunt B-VC: 1 unit} 1080 -180 0 0 0.25 0.25 {}
N 980 0 980 160 {lab=B}
N 0 0 0 290 {lab=D}
N 0 290 400 290 {lab=D}
C {sg13g2_pr/rppd.sym} 240 220 0 0 {name=RD1 w=2u l=10.466u b=0 body=D m=1 value=1.3875k model=rppd spiceprefix=X}
N 240 250 240 290 {lab=D}
N 200 190 240 190 {lab=D}
N 200 190 200 290 {lab=D}
C {sg13g2_pr/rppd.sym} 400 220 0 0 {name=RD2 w=2u l=10.466u b=0 body=D m=1 value=1.3875k model=rppd spiceprefix=X}
N 400 250 400 290 {lab=D}
N 360 190 400 190 {lab=D}
N 360 190 360 290 {lab=D}
T {end dummies of the array, same unit, shorted to D} 460 200 0 0 0.25 0.25 {}
T {TRIM BANK, SHUNT A-VC} 1640 -1100 0 0 0.3 0.3 {}
T {A fixed 5/3 R_u (G = 0.6 / R_u) and seven branches that gd_trim switches from T6..T0 to A.
Weights are binary in conductance: 0.4, 0.2, 0.1 ... 0.00625 / R_u, steps of 1/160.
The middle code (T6 alone) gives G = 1 / R_u, the untrimmed network; the ends give t = 1/G = 1.67 and 0.72.
T6, T5 and the fixed part are whole units of the common-centroid array; T4..T0 are strips of 10 R_u.} 1640 -1050 0 0 0.22 0.22 {}
C {lab_pin.sym} 1650 -760 0 0 {name=l1 lab=VC}
N 1650 -760 1700 -760 {lab=VC}
N 1700 -760 1700 700 {lab=VC}
T {fixed: 1 + 1 || 2 units} 2250 -800 0 0 0.22 0.22 {}
N 1700 -760 1730 -760 {lab=VC}
C {sg13g2_pr/rppd.sym} 1760 -760 1 0 {name=RF1 w=2u l=10.466u b=0 body=D m=1 value=1.3875k model=rppd spiceprefix=X}
N 1790 -760 1880 -760 {}
N 1880 -840 1880 -680 {}
N 1880 -840 1910 -840 {}
C {sg13g2_pr/rppd.sym} 1940 -840 1 0 {name=RF2 w=2u l=10.466u b=0 body=D m=1 value=1.3875k model=rppd spiceprefix=X}
N 1970 -840 2120 -840 {}
N 1880 -680 1910 -680 {}
C {sg13g2_pr/rppd.sym} 1940 -680 1 0 {name=RF3 w=2u l=10.466u b=0 body=D m=1 value=1.3875k model=rppd spiceprefix=X}
N 1970 -680 2030 -680 {}
C {sg13g2_pr/rppd.sym} 2060 -680 1 0 {name=RF4 w=2u l=10.466u b=0 body=D m=1 value=1.3875k model=rppd spiceprefix=X}
N 2090 -680 2120 -680 {}
N 2120 -840 2120 -680 {}
N 2120 -760 2200 -760 {lab=A}
C {lab_pin.sym} 2200 -760 0 1 {name=l2 lab=A}
T {T6, MSB 0.4 / R_u: 1 + 1 + 1 || 1 units} 2150 -500 0 0 0.22 0.22 {}
N 1700 -460 1730 -460 {lab=VC}
C {sg13g2_pr/rppd.sym} 1760 -460 1 0 {name=RM1 w=2u l=10.466u b=0 body=D m=1 value=1.3875k model=rppd spiceprefix=X}
N 1790 -460 1850 -460 {}
C {sg13g2_pr/rppd.sym} 1880 -460 1 0 {name=RM2 w=2u l=10.466u b=0 body=D m=1 value=1.3875k model=rppd spiceprefix=X}
N 1910 -460 1940 -460 {}
N 1940 -540 1940 -380 {}
N 1940 -540 1970 -540 {}
C {sg13g2_pr/rppd.sym} 2000 -540 1 0 {name=RM3 w=2u l=10.466u b=0 body=D m=1 value=1.3875k model=rppd spiceprefix=X}
N 1940 -380 1970 -380 {}
C {sg13g2_pr/rppd.sym} 2000 -380 1 0 {name=RM4 w=2u l=10.466u b=0 body=D m=1 value=1.3875k model=rppd spiceprefix=X}
N 2030 -540 2060 -540 {}
N 2030 -380 2060 -380 {}
N 2060 -540 2060 -380 {}
N 2060 -460 3400 -460 {lab=T6}
T {T5, 0.2 / R_u: two MSB sections in series} 2500 -200 0 0 0.22 0.22 {}
N 1700 -160 1730 -160 {lab=VC}
C {sg13g2_pr/rppd.sym} 1760 -160 1 0 {name=RN1 w=2u l=10.466u b=0 body=D m=1 value=1.3875k model=rppd spiceprefix=X}
N 1790 -160 1850 -160 {}
C {sg13g2_pr/rppd.sym} 1880 -160 1 0 {name=RN2 w=2u l=10.466u b=0 body=D m=1 value=1.3875k model=rppd spiceprefix=X}
N 1910 -160 1940 -160 {}
N 1940 -240 1940 -80 {}
N 1940 -240 1970 -240 {}
C {sg13g2_pr/rppd.sym} 2000 -240 1 0 {name=RN3 w=2u l=10.466u b=0 body=D m=1 value=1.3875k model=rppd spiceprefix=X}
N 1940 -80 1970 -80 {}
C {sg13g2_pr/rppd.sym} 2000 -80 1 0 {name=RN4 w=2u l=10.466u b=0 body=D m=1 value=1.3875k model=rppd spiceprefix=X}
N 2030 -240 2060 -240 {}
N 2030 -80 2060 -80 {}
N 2060 -240 2060 -80 {}
N 2060 -160 2120 -160 {}
C {sg13g2_pr/rppd.sym} 2150 -160 1 0 {name=RN5 w=2u l=10.466u b=0 body=D m=1 value=1.3875k model=rppd spiceprefix=X}
N 2180 -160 2240 -160 {}
C {sg13g2_pr/rppd.sym} 2270 -160 1 0 {name=RN6 w=2u l=10.466u b=0 body=D m=1 value=1.3875k model=rppd spiceprefix=X}
N 2300 -160 2330 -160 {}
N 2330 -240 2330 -80 {}
N 2330 -240 2360 -240 {}
C {sg13g2_pr/rppd.sym} 2390 -240 1 0 {name=RN7 w=2u l=10.466u b=0 body=D m=1 value=1.3875k model=rppd spiceprefix=X}
N 2330 -80 2360 -80 {}
C {sg13g2_pr/rppd.sym} 2390 -80 1 0 {name=RN8 w=2u l=10.466u b=0 body=D m=1 value=1.3875k model=rppd spiceprefix=X}
N 2420 -240 2450 -240 {}
N 2420 -80 2450 -80 {}
N 2450 -240 2450 -80 {}
N 2450 -160 3400 -160 {lab=T5}
T {T4..T0: strips of rppd w=0.5u l=27.05u, 13.875 kohm = 10 R_u with heads (model at tt, 27 C).
Minimum width for area; 0.57% sigma a strip, and a weight error moves only its own bit.
Each bit is 1, 2, 4, 8 or 16 strips in series, so the heads scale with the weight.} 2500 20 0 0 0.22 0.22 {}
N 1700 100 1730 100 {lab=VC}
C {sg13g2_pr/rppd.sym} 1760 100 1 0 {name=RS4A w=0.5u l=27.05u b=0 body=D m=1 value=13.875k model=rppd spiceprefix=X}
N 1790 100 3400 100 {lab=T4}
N 1700 250 1730 250 {lab=VC}
C {sg13g2_pr/rppd.sym} 1760 250 1 0 {name=RS3A w=0.5u l=27.05u b=0 body=D m=1 value=13.875k model=rppd spiceprefix=X}
N 1790 250 1830 250 {}
C {sg13g2_pr/rppd.sym} 1860 250 1 0 {name=RS3B w=0.5u l=27.05u b=0 body=D m=1 value=13.875k model=rppd spiceprefix=X}
N 1890 250 3400 250 {lab=T3}
N 1700 400 1730 400 {lab=VC}
C {sg13g2_pr/rppd.sym} 1760 400 1 0 {name=RS2A w=0.5u l=27.05u b=0 body=D m=1 value=13.875k model=rppd spiceprefix=X}
N 1790 400 1830 400 {}
C {sg13g2_pr/rppd.sym} 1860 400 1 0 {name=RS2B w=0.5u l=27.05u b=0 body=D m=1 value=13.875k model=rppd spiceprefix=X}
N 1890 400 1930 400 {}
C {sg13g2_pr/rppd.sym} 1960 400 1 0 {name=RS2C w=0.5u l=27.05u b=0 body=D m=1 value=13.875k model=rppd spiceprefix=X}
N 1990 400 2030 400 {}
C {sg13g2_pr/rppd.sym} 2060 400 1 0 {name=RS2D w=0.5u l=27.05u b=0 body=D m=1 value=13.875k model=rppd spiceprefix=X}
N 2090 400 3400 400 {lab=T2}
N 1700 550 1730 550 {lab=VC}
C {sg13g2_pr/rppd.sym} 1760 550 1 0 {name=RS1A w=0.5u l=27.05u b=0 body=D m=1 value=13.875k model=rppd spiceprefix=X}
N 1790 550 1830 550 {}
C {sg13g2_pr/rppd.sym} 1860 550 1 0 {name=RS1B w=0.5u l=27.05u b=0 body=D m=1 value=13.875k model=rppd spiceprefix=X}
N 1890 550 1930 550 {}
C {sg13g2_pr/rppd.sym} 1960 550 1 0 {name=RS1C w=0.5u l=27.05u b=0 body=D m=1 value=13.875k model=rppd spiceprefix=X}
N 1990 550 2030 550 {}
C {sg13g2_pr/rppd.sym} 2060 550 1 0 {name=RS1D w=0.5u l=27.05u b=0 body=D m=1 value=13.875k model=rppd spiceprefix=X}
N 2090 550 2130 550 {}
C {sg13g2_pr/rppd.sym} 2160 550 1 0 {name=RS1E w=0.5u l=27.05u b=0 body=D m=1 value=13.875k model=rppd spiceprefix=X}
N 2190 550 2230 550 {}
C {sg13g2_pr/rppd.sym} 2260 550 1 0 {name=RS1F w=0.5u l=27.05u b=0 body=D m=1 value=13.875k model=rppd spiceprefix=X}
N 2290 550 2330 550 {}
C {sg13g2_pr/rppd.sym} 2360 550 1 0 {name=RS1G w=0.5u l=27.05u b=0 body=D m=1 value=13.875k model=rppd spiceprefix=X}
N 2390 550 2430 550 {}
C {sg13g2_pr/rppd.sym} 2460 550 1 0 {name=RS1H w=0.5u l=27.05u b=0 body=D m=1 value=13.875k model=rppd spiceprefix=X}
N 2490 550 3400 550 {lab=T1}
N 1700 700 1730 700 {lab=VC}
C {sg13g2_pr/rppd.sym} 1760 700 1 0 {name=RS0A w=0.5u l=27.05u b=0 body=D m=1 value=13.875k model=rppd spiceprefix=X}
N 1790 700 1830 700 {}
C {sg13g2_pr/rppd.sym} 1860 700 1 0 {name=RS0B w=0.5u l=27.05u b=0 body=D m=1 value=13.875k model=rppd spiceprefix=X}
N 1890 700 1930 700 {}
C {sg13g2_pr/rppd.sym} 1960 700 1 0 {name=RS0C w=0.5u l=27.05u b=0 body=D m=1 value=13.875k model=rppd spiceprefix=X}
N 1990 700 2030 700 {}
C {sg13g2_pr/rppd.sym} 2060 700 1 0 {name=RS0D w=0.5u l=27.05u b=0 body=D m=1 value=13.875k model=rppd spiceprefix=X}
N 2090 700 2130 700 {}
C {sg13g2_pr/rppd.sym} 2160 700 1 0 {name=RS0E w=0.5u l=27.05u b=0 body=D m=1 value=13.875k model=rppd spiceprefix=X}
N 2190 700 2230 700 {}
C {sg13g2_pr/rppd.sym} 2260 700 1 0 {name=RS0F w=0.5u l=27.05u b=0 body=D m=1 value=13.875k model=rppd spiceprefix=X}
N 2290 700 2330 700 {}
C {sg13g2_pr/rppd.sym} 2360 700 1 0 {name=RS0G w=0.5u l=27.05u b=0 body=D m=1 value=13.875k model=rppd spiceprefix=X}
N 2390 700 2430 700 {}
C {sg13g2_pr/rppd.sym} 2460 700 1 0 {name=RS0H w=0.5u l=27.05u b=0 body=D m=1 value=13.875k model=rppd spiceprefix=X}
N 2490 700 2530 700 {}
C {sg13g2_pr/rppd.sym} 2560 700 1 0 {name=RS0I w=0.5u l=27.05u b=0 body=D m=1 value=13.875k model=rppd spiceprefix=X}
N 2590 700 2630 700 {}
C {sg13g2_pr/rppd.sym} 2660 700 1 0 {name=RS0J w=0.5u l=27.05u b=0 body=D m=1 value=13.875k model=rppd spiceprefix=X}
N 2690 700 2730 700 {}
C {sg13g2_pr/rppd.sym} 2760 700 1 0 {name=RS0K w=0.5u l=27.05u b=0 body=D m=1 value=13.875k model=rppd spiceprefix=X}
N 2790 700 2830 700 {}
C {sg13g2_pr/rppd.sym} 2860 700 1 0 {name=RS0L w=0.5u l=27.05u b=0 body=D m=1 value=13.875k model=rppd spiceprefix=X}
N 2890 700 2930 700 {}
C {sg13g2_pr/rppd.sym} 2960 700 1 0 {name=RS0M w=0.5u l=27.05u b=0 body=D m=1 value=13.875k model=rppd spiceprefix=X}
N 2990 700 3030 700 {}
C {sg13g2_pr/rppd.sym} 3060 700 1 0 {name=RS0N w=0.5u l=27.05u b=0 body=D m=1 value=13.875k model=rppd spiceprefix=X}
N 3090 700 3130 700 {}
C {sg13g2_pr/rppd.sym} 3160 700 1 0 {name=RS0O w=0.5u l=27.05u b=0 body=D m=1 value=13.875k model=rppd spiceprefix=X}
N 3190 700 3230 700 {}
C {sg13g2_pr/rppd.sym} 3260 700 1 0 {name=RS0P w=0.5u l=27.05u b=0 body=D m=1 value=13.875k model=rppd spiceprefix=X}
N 3290 700 3400 700 {lab=T0}
T {end dummies of the strip array, shorted to D} 1980 820 0 0 0.22 0.22 {}
C {lab_pin.sym} 1650 880 0 0 {name=l3 lab=D}
N 1650 880 1930 880 {lab=D}
N 1650 880 1650 960 {lab=D}
N 1650 960 1930 960 {lab=D}
N 1930 880 1930 960 {lab=D}
C {sg13g2_pr/rppd.sym} 1760 880 1 0 {name=RDS1 w=0.5u l=27.05u b=0 body=D m=1 value=13.875k model=rppd spiceprefix=X}
N 1730 880 1790 880 {lab=D}
C {sg13g2_pr/rppd.sym} 1860 960 1 0 {name=RDS2 w=0.5u l=27.05u b=0 body=D m=1 value=13.875k model=rppd spiceprefix=X}
N 1830 960 1890 960 {lab=D}
