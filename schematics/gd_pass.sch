v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gd_pass: first cut, to be redrawn} -600 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=G}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=PCAS}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=DRV}
C {opin.sym} -400 -40 0 0 {name=p5 lab=ICOPY}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=pass}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {4u/1u: strong inversion, Vsg 0.62 V at 12 uA tt} 120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MC0 w=16u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l5 sig_type=std_logic lab=DRV}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 620 -30 0 1 {name=l7 sig_type=std_logic lab=pass}
C {lab_pin.sym} 620 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {cascode, 16u/0.5u: high gm*ro so the pass sees the same Vsd in both ranges (range ratio)} 720 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP1A w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l9 sig_type=std_logic lab=copy}
C {lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=G}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {copy unit, same size and orientation as the pass} 1320 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP1B w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l13 sig_type=std_logic lab=copy}
C {lab_pin.sym} 1780 0 0 0 {name=l14 sig_type=std_logic lab=G}
C {lab_pin.sym} 1820 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {copy unit; k = 2 charges the mirror gates in low range} 1920 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MC1A w=16u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 sig_type=std_logic lab=ICOPY}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 20 170 0 1 {name=l19 sig_type=std_logic lab=copy}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {cascode unit, same size as the pass cascode} 120 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MC1B w=16u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l21 sig_type=std_logic lab=ICOPY}
C {lab_pin.sym} 580 200 0 0 {name=l22 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 620 170 0 1 {name=l23 sig_type=std_logic lab=copy}
C {lab_pin.sym} 620 200 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {cascode unit} 720 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=CWG C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l25 sig_type=std_logic lab=G}
C {lab_pin.sym} 1200 230 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {gate route to the copy} 1320 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 200 0 0 {name=CWC C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1800 170 0 1 {name=l27 sig_type=std_logic lab=ICOPY}
C {lab_pin.sym} 1800 230 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {route to the mirror} 1920 180 0 0 0.2 0.2 {}
