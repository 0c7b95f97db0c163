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
T {gd_tnet: rppd T-network, D driven end, A and B shunted to VC} -120 -520 0 0 0.4 0.4 {}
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
N 470 0 530 0 {lab=a}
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
C {sg13g2_pr/rppd.sym} 500 -150 0 0 {name=RU13 w=2u l=10.466u b=0 body=D m=1 value=1.3875k model=rppd spiceprefix=X}
N 500 -300 500 -180 {lab=VC}
N 500 -120 500 0 {lab=a}
T {shunt A-VC: 1 unit} 600 -180 0 0 0.25 0.25 {}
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
