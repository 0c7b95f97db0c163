v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gd_rsw: first cut, to be redrawn} -600 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=RANGE}
C {opin.sym} -400 -40 0 0 {name=p5 lab=SNS}
C {iopin.sym} -400 0 0 0 {name=p6 lab=DRV}
C {iopin.sym} -400 40 0 0 {name=p7 lab=BF}
C {iopin.sym} -400 80 0 0 {name=p8 lab=BS}
C {iopin.sym} -400 120 0 0 {name=p9 lab=CF}
C {iopin.sym} -400 160 0 0 {name=p10 lab=CS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MLN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=rangen}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {logic NAND, sizes for a few ns edges} 120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MLN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {logic} 720 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MLP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l9 sig_type=std_logic lab=rangen}
C {lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {logic} 1320 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MLP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l13 sig_type=std_logic lab=rangen}
C {lab_pin.sym} 1780 0 0 0 {name=l14 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1820 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {logic} 1920 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MLN3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=select}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=rangen}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {inverter} 120 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MLP3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l21 sig_type=std_logic lab=select}
C {lab_pin.sym} 580 200 0 0 {name=l22 sig_type=std_logic lab=rangen}
C {lab_pin.sym} 620 170 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 200 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {inverter} 720 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MDN1 w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l25 sig_type=std_logic lab=delay1}
C {lab_pin.sym} 1180 200 0 0 {name=l26 sig_type=std_logic lab=select}
C {lab_pin.sym} 1220 230 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {long L for a slow stage} 1320 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MDP1 w=0.5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l29 sig_type=std_logic lab=delay1}
C {lab_pin.sym} 1780 200 0 0 {name=l30 sig_type=std_logic lab=select}
C {lab_pin.sym} 1820 170 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 200 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {long L for a slow stage} 1920 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CD1 w=6u l=6u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l33 sig_type=std_logic lab=delay1}
C {lab_pin.sym} 0 430 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {54 fF, about 10 ns of overlap} 120 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MDN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l35 sig_type=std_logic lab=selectd}
C {lab_pin.sym} 580 400 0 0 {name=l36 sig_type=std_logic lab=delay1}
C {lab_pin.sym} 620 430 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {restores the edge} 720 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MDP2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=l39 sig_type=std_logic lab=selectd}
C {lab_pin.sym} 1180 400 0 0 {name=l40 sig_type=std_logic lab=delay1}
C {lab_pin.sym} 1220 370 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 400 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {restores the edge} 1320 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MBN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l43 sig_type=std_logic lab=gateb}
C {lab_pin.sym} 1780 400 0 0 {name=l44 sig_type=std_logic lab=select}
C {lab_pin.sym} 1820 430 0 1 {name=l45 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 1820 400 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {NAND} 1920 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MBN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l47 sig_type=std_logic lab=stack2}
C {lab_pin.sym} -20 600 0 0 {name=l48 sig_type=std_logic lab=selectd}
C {lab_pin.sym} 20 630 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {NAND} 120 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MBP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l51 sig_type=std_logic lab=gateb}
C {lab_pin.sym} 580 600 0 0 {name=l52 sig_type=std_logic lab=select}
C {lab_pin.sym} 620 570 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 600 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {NAND} 720 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MBP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l55 sig_type=std_logic lab=gateb}
C {lab_pin.sym} 1180 600 0 0 {name=l56 sig_type=std_logic lab=selectd}
C {lab_pin.sym} 1220 570 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 600 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {NAND} 1320 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MCN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l59 sig_type=std_logic lab=gatecn}
C {lab_pin.sym} 1780 600 0 0 {name=l60 sig_type=std_logic lab=select}
C {lab_pin.sym} 1820 630 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 600 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {NOR} 1920 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MCN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l63 sig_type=std_logic lab=gatecn}
C {lab_pin.sym} -20 800 0 0 {name=l64 sig_type=std_logic lab=selectd}
C {lab_pin.sym} 20 830 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {NOR} 120 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MCP1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 1 {name=l67 sig_type=std_logic lab=gatecn}
C {lab_pin.sym} 580 800 0 0 {name=l68 sig_type=std_logic lab=select}
C {lab_pin.sym} 620 770 0 1 {name=l69 sig_type=std_logic lab=stack3}
C {lab_pin.sym} 620 800 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {NOR} 720 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MCP2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 1 {name=l71 sig_type=std_logic lab=stack3}
C {lab_pin.sym} 1180 800 0 0 {name=l72 sig_type=std_logic lab=selectd}
C {lab_pin.sym} 1220 770 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 800 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {NOR} 1320 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MCN3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l75 sig_type=std_logic lab=gatec}
C {lab_pin.sym} 1780 800 0 0 {name=l76 sig_type=std_logic lab=gatecn}
C {lab_pin.sym} 1820 830 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 800 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {inverter} 1920 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MCP3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l79 sig_type=std_logic lab=gatec}
C {lab_pin.sym} -20 1000 0 0 {name=l80 sig_type=std_logic lab=gatecn}
C {lab_pin.sym} 20 970 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1000 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {inverter} 120 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MSB w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l83 sig_type=std_logic lab=SNS}
C {lab_pin.sym} 580 1000 0 0 {name=l84 sig_type=std_logic lab=gateb}
C {lab_pin.sym} 620 1030 0 1 {name=l85 sig_type=std_logic lab=BS}
C {lab_pin.sym} 620 1000 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {gate current only; long L for the low Vth} 720 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MSC w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l87 sig_type=std_logic lab=SNS}
C {lab_pin.sym} 1180 1000 0 0 {name=l88 sig_type=std_logic lab=gatec}
C {lab_pin.sym} 1220 1030 0 1 {name=l89 sig_type=std_logic lab=CS}
C {lab_pin.sym} 1220 1000 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {gate current only; long L for the low Vth} 1320 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MXB w=8u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l91 sig_type=std_logic lab=DRV}
C {lab_pin.sym} 1780 1000 0 0 {name=l92 sig_type=std_logic lab=gateb}
C {lab_pin.sym} 1820 1030 0 1 {name=l93 sig_type=std_logic lab=BF}
C {lab_pin.sym} 1820 1000 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {12 uA with about 10 mV drop at tt} 1920 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MXC w=8u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l95 sig_type=std_logic lab=DRV}
C {lab_pin.sym} -20 1200 0 0 {name=l96 sig_type=std_logic lab=gatec}
C {lab_pin.sym} 20 1230 0 1 {name=l97 sig_type=std_logic lab=CF}
C {lab_pin.sym} 20 1200 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {same as the B switch} 120 1180 0 0 0.2 0.2 {}
