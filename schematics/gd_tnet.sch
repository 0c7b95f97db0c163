v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gd_tnet: first cut, to be redrawn} -600 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=D}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VCF}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=VCS}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=BF}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=BS}
C {iopin.sym} -400 0 0 0 {name=p6 lab=CF}
C {iopin.sym} -400 40 0 0 {name=p7 lab=CS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RU1 w=2u l=10.466u b=0 body=D b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=s1}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=D}
T {2u/10.466u: 1.3875 kohm unit with heads, precision width} 120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RU2 w=2u l=10.466u b=0 body=D b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l3 sig_type=std_logic lab=s2}
C {lab_pin.sym} 600 30 0 1 {name=l4 sig_type=std_logic lab=s1}
T {unit} 720 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RU3 w=2u l=10.466u b=0 body=D b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l5 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1200 30 0 1 {name=l6 sig_type=std_logic lab=s2}
T {unit} 1320 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RU4 w=2u l=10.466u b=0 body=D b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 1800 30 0 1 {name=l8 sig_type=std_logic lab=s3}
T {unit} 1920 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RU5 w=2u l=10.466u b=0 body=D b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l9 sig_type=std_logic lab=s5}
C {lab_pin.sym} 0 230 0 1 {name=l10 sig_type=std_logic lab=a}
T {unit} 120 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RU6 w=2u l=10.466u b=0 body=D b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 600 170 0 1 {name=l11 sig_type=std_logic lab=s6}
C {lab_pin.sym} 600 230 0 1 {name=l12 sig_type=std_logic lab=s5}
T {unit} 720 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RU7 w=2u l=10.466u b=0 body=D b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l13 sig_type=std_logic lab=s7}
C {lab_pin.sym} 1200 230 0 1 {name=l14 sig_type=std_logic lab=s6}
T {unit} 1320 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=RU8 w=2u l=10.466u b=0 body=D b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1800 170 0 1 {name=l15 sig_type=std_logic lab=b}
C {lab_pin.sym} 1800 230 0 1 {name=l16 sig_type=std_logic lab=s7}
T {unit} 1920 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RU9 w=2u l=10.466u b=0 body=D b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l17 sig_type=std_logic lab=s9}
C {lab_pin.sym} 0 430 0 1 {name=l18 sig_type=std_logic lab=b}
T {unit} 120 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RU10 w=2u l=10.466u b=0 body=D b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 600 370 0 1 {name=l19 sig_type=std_logic lab=s10}
C {lab_pin.sym} 600 430 0 1 {name=l20 sig_type=std_logic lab=s9}
T {unit} 720 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RU11 w=2u l=10.466u b=0 body=D b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1200 370 0 1 {name=l21 sig_type=std_logic lab=s11}
C {lab_pin.sym} 1200 430 0 1 {name=l22 sig_type=std_logic lab=s10}
T {unit} 1320 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=RU12 w=2u l=10.466u b=0 body=D b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1800 370 0 1 {name=l23 sig_type=std_logic lab=c}
C {lab_pin.sym} 1800 430 0 1 {name=l24 sig_type=std_logic lab=s11}
T {unit} 1920 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RU13 w=2u l=10.466u b=0 body=D b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l25 sig_type=std_logic lab=vc}
C {lab_pin.sym} 0 630 0 1 {name=l26 sig_type=std_logic lab=a}
T {unit, shunt A-VC} 120 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RU14 w=2u l=10.466u b=0 body=D b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 600 570 0 1 {name=l27 sig_type=std_logic lab=vc}
C {lab_pin.sym} 600 630 0 1 {name=l28 sig_type=std_logic lab=b}
T {unit, shunt B-VC} 720 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RD1 w=2u l=10.466u b=0 body=D b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l29 sig_type=std_logic lab=D}
C {lab_pin.sym} 1200 630 0 1 {name=l30 sig_type=std_logic lab=D}
T {end dummy, same etch as units} 1320 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 600 0 0 {name=RD2 w=2u l=10.466u b=0 body=D b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1800 570 0 1 {name=l31 sig_type=std_logic lab=D}
C {lab_pin.sym} 1800 630 0 1 {name=l32 sig_type=std_logic lab=D}
T {end dummy} 1920 580 0 0 0.2 0.2 {}
C {res.sym} 0 800 0 0 {name=RWVCF value=0.5 m=1}
C {lab_pin.sym} 0 770 0 1 {name=l33 sig_type=std_logic lab=vc}
C {lab_pin.sym} 0 830 0 1 {name=l34 sig_type=std_logic lab=VCF}
T {force link, carries 48 to 58 uA} 120 780 0 0 0.2 0.2 {}
C {res.sym} 600 800 0 0 {name=RWVCS value=0.5 m=1}
C {lab_pin.sym} 600 770 0 1 {name=l35 sig_type=std_logic lab=vc}
C {lab_pin.sym} 600 830 0 1 {name=l36 sig_type=std_logic lab=VCS}
T {sense link, gate current only} 720 780 0 0 0.2 0.2 {}
C {res.sym} 1200 800 0 0 {name=RWBF value=0.5 m=1}
C {lab_pin.sym} 1200 770 0 1 {name=l37 sig_type=std_logic lab=b}
C {lab_pin.sym} 1200 830 0 1 {name=l38 sig_type=std_logic lab=BF}
T {force link} 1320 780 0 0 0.2 0.2 {}
C {res.sym} 1800 800 0 0 {name=RWBS value=0.5 m=1}
C {lab_pin.sym} 1800 770 0 1 {name=l39 sig_type=std_logic lab=b}
C {lab_pin.sym} 1800 830 0 1 {name=l40 sig_type=std_logic lab=BS}
T {sense link} 1920 780 0 0 0.2 0.2 {}
C {res.sym} 0 1000 0 0 {name=RWCF value=0.5 m=1}
C {lab_pin.sym} 0 970 0 1 {name=l41 sig_type=std_logic lab=c}
C {lab_pin.sym} 0 1030 0 1 {name=l42 sig_type=std_logic lab=CF}
T {force link} 120 980 0 0 0.2 0.2 {}
C {res.sym} 600 1000 0 0 {name=RWCS value=0.5 m=1}
C {lab_pin.sym} 600 970 0 1 {name=l43 sig_type=std_logic lab=c}
C {lab_pin.sym} 600 1030 0 1 {name=l44 sig_type=std_logic lab=CS}
T {sense link} 720 980 0 0 0.2 0.2 {}
