v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gd_bias: first cut, to be redrawn} -600 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=EN}
C {opin.sym} -400 -80 0 0 {name=p4 lab=PB}
C {opin.sym} -400 -40 0 0 {name=p5 lab=NB}
C {opin.sym} -400 0 0 0 {name=p6 lab=PCAS}
C {opin.sym} -400 40 0 0 {name=p7 lab=BIASOK}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=20u l=2u ng=2 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=core}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=core}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {20u/2u: weak inversion at 5 uA, long L against DIBL} 120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2 w=20u l=2u ng=2 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 sig_type=std_logic lab=foot}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=core}
C {lab_pin.sym} 620 30 0 1 {name=l7 sig_type=std_logic lab=NR}
C {lab_pin.sym} 620 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {20u/2u: one of eight copies of M1, K = 8} 720 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 w=20u l=2u ng=2 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 sig_type=std_logic lab=foot}
C {lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=core}
C {lab_pin.sym} 1220 30 0 1 {name=l11 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1220 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {20u/2u: copy of M1} 1320 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M4 w=20u l=2u ng=2 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l13 sig_type=std_logic lab=foot}
C {lab_pin.sym} 1780 0 0 0 {name=l14 sig_type=std_logic lab=core}
C {lab_pin.sym} 1820 30 0 1 {name=l15 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1820 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {20u/2u: copy of M1} 1920 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M5 w=20u l=2u ng=2 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=foot}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=core}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=NR}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {20u/2u: copy of M1} 120 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M6 w=20u l=2u ng=2 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l21 sig_type=std_logic lab=foot}
C {lab_pin.sym} 580 200 0 0 {name=l22 sig_type=std_logic lab=core}
C {lab_pin.sym} 620 230 0 1 {name=l23 sig_type=std_logic lab=NR}
C {lab_pin.sym} 620 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {20u/2u: copy of M1} 720 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M7 w=20u l=2u ng=2 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l25 sig_type=std_logic lab=foot}
C {lab_pin.sym} 1180 200 0 0 {name=l26 sig_type=std_logic lab=core}
C {lab_pin.sym} 1220 230 0 1 {name=l27 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1220 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {20u/2u: copy of M1} 1320 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M8 w=20u l=2u ng=2 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l29 sig_type=std_logic lab=foot}
C {lab_pin.sym} 1780 200 0 0 {name=l30 sig_type=std_logic lab=core}
C {lab_pin.sym} 1820 230 0 1 {name=l31 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1820 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {20u/2u: copy of M1} 1920 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M9 w=20u l=2u ng=2 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 sig_type=std_logic lab=foot}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=core}
C {lab_pin.sym} 20 430 0 1 {name=l35 sig_type=std_logic lab=NR}
C {lab_pin.sym} 20 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {20u/2u: copy of M1} 120 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M10 w=10u l=1u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l37 sig_type=std_logic lab=top}
C {lab_pin.sym} 580 400 0 0 {name=l38 sig_type=std_logic lab=top}
C {lab_pin.sym} 620 430 0 1 {name=l39 sig_type=std_logic lab=core}
C {lab_pin.sym} 620 400 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {10u/1u: cascode diode, top one Vgs above core} 720 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M11 w=10u l=1u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l41 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1180 400 0 0 {name=l42 sig_type=std_logic lab=top}
C {lab_pin.sym} 1220 430 0 1 {name=l43 sig_type=std_logic lab=foot}
C {lab_pin.sym} 1220 400 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {10u/1u: same as M10, so foot sits at V(core)} 1320 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=R1 w=2u l=52u b=0 body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1800 370 0 1 {name=l45 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1800 430 0 1 {name=l46 sig_type=std_logic lab=tap}
T {2u/52u: with R2 13.6 kohm, 68 mV at 5 uA} 1920 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R2 w=2u l=52u b=0 body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l47 sig_type=std_logic lab=tap}
C {lab_pin.sym} 0 630 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {2u/52u: same segment as R1} 120 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M12 w=2u l=2u ng=1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l49 sig_type=std_logic lab=top}
C {lab_pin.sym} 580 600 0 0 {name=l50 sig_type=std_logic lab=PB}
C {lab_pin.sym} 620 570 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 600 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {2u/2u: unit, mirrors PB into top} 720 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M13 w=2u l=2u ng=1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l53 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1180 600 0 0 {name=l54 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1220 570 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 600 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {2u/2u: PB diode, the 5 uA unit itself} 1320 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=M14 w=2u l=2u ng=1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l57 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1780 600 0 0 {name=l58 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1820 570 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 600 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {2u/2u: one unit into NB} 1920 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M15 w=2u l=2u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l61 sig_type=std_logic lab=NB}
C {lab_pin.sym} -20 800 0 0 {name=l62 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 830 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {2u/2u: NB unit diode} 120 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M16 w=1u l=2u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l65 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 580 800 0 0 {name=l66 sig_type=std_logic lab=NB}
C {lab_pin.sym} 620 830 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 800 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {1u/2u: half unit, 2.5 uA} 720 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=M17 w=1u l=4u ng=1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 1 {name=l69 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 1180 800 0 0 {name=l70 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 1220 770 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 800 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {1u/4u: VDD - PCAS = 0.81 V at 2.5 uA} 1320 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=M20 w=1u l=2u ng=1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 830 0 1 {name=l73 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1780 800 0 0 {name=l74 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1820 770 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 800 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {1u/2u: half unit, 2.5 uA} 1920 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M21 w=20u l=2u ng=2 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l77 sig_type=std_logic lab=sense}
C {lab_pin.sym} -20 1000 0 0 {name=l78 sig_type=std_logic lab=core}
C {lab_pin.sym} 20 1030 0 1 {name=l79 sig_type=std_logic lab=replica}
C {lab_pin.sym} 20 1000 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {20u/2u: replica of M2} 120 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=M22 w=20u l=2u ng=2 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l81 sig_type=std_logic lab=sense}
C {lab_pin.sym} 580 1000 0 0 {name=l82 sig_type=std_logic lab=core}
C {lab_pin.sym} 620 1030 0 1 {name=l83 sig_type=std_logic lab=replica}
C {lab_pin.sym} 620 1000 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {20u/2u: replica of M2} 720 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=M23 w=20u l=2u ng=2 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l85 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1180 1000 0 0 {name=l86 sig_type=std_logic lab=core}
C {lab_pin.sym} 1220 1030 0 1 {name=l87 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1220 1000 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {20u/2u: replica of M2} 1320 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=M24 w=20u l=2u ng=2 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l89 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1780 1000 0 0 {name=l90 sig_type=std_logic lab=core}
C {lab_pin.sym} 1820 1030 0 1 {name=l91 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1820 1000 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {20u/2u: replica of M2} 1920 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R3 w=2u l=52u b=0 body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l93 sig_type=std_logic lab=replica}
C {lab_pin.sym} 0 1230 0 1 {name=l94 sig_type=std_logic lab=chain1}
T {2u/52u: R1 segment} 120 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1200 0 0 {name=R4 w=2u l=52u b=0 body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 600 1170 0 1 {name=l95 sig_type=std_logic lab=chain1}
C {lab_pin.sym} 600 1230 0 1 {name=l96 sig_type=std_logic lab=chain2}
T {2u/52u: R1 segment} 720 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=R5 w=2u l=52u b=0 body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 1 {name=l97 sig_type=std_logic lab=chain2}
C {lab_pin.sym} 1200 1230 0 1 {name=l98 sig_type=std_logic lab=chain3}
T {2u/52u: R1 segment} 1320 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1200 0 0 {name=R6 w=2u l=52u b=0 body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 1 {name=l99 sig_type=std_logic lab=chain3}
C {lab_pin.sym} 1800 1230 0 1 {name=l100 sig_type=std_logic lab=chain4}
T {2u/52u: R1 segment} 1920 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=R7 w=2u l=52u b=0 body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 0 1370 0 1 {name=l101 sig_type=std_logic lab=chain4}
C {lab_pin.sym} 0 1430 0 1 {name=l102 sig_type=std_logic lab=chain5}
T {2u/52u: R1 segment} 120 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1400 0 0 {name=R8 w=2u l=52u b=0 body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 600 1370 0 1 {name=l103 sig_type=std_logic lab=chain5}
C {lab_pin.sym} 600 1430 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {2u/52u: R1 segment} 720 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=M25 w=0.5u l=8u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 1400 0 0 {name=l106 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1220 1430 0 1 {name=l107 sig_type=std_logic lab=top}
C {lab_pin.sym} 1220 1400 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {0.5u/8u: kick kept below the core current, limits overshoot} 1320 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=M26 w=1u l=0.5u ng=1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1430 0 1 {name=l109 sig_type=std_logic lab=either}
C {lab_pin.sym} 1780 1400 0 0 {name=l110 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1820 1370 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1400 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {1u/0.5u: NOR of sense and off} 1920 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M27 w=1u l=0.5u ng=1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l113 sig_type=std_logic lab=kick}
C {lab_pin.sym} -20 1600 0 0 {name=l114 sig_type=std_logic lab=off}
C {lab_pin.sym} 20 1570 0 1 {name=l115 sig_type=std_logic lab=either}
C {lab_pin.sym} 20 1600 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {1u/0.5u: NOR of sense and off} 120 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=M28 w=0.5u l=0.5u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l117 sig_type=std_logic lab=kick}
C {lab_pin.sym} 580 1600 0 0 {name=l118 sig_type=std_logic lab=sense}
C {lab_pin.sym} 620 1630 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1600 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {0.5u/0.5u: NOR of sense and off} 720 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=M29 w=0.5u l=0.5u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l121 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1180 1600 0 0 {name=l122 sig_type=std_logic lab=off}
C {lab_pin.sym} 1220 1630 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1600 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {0.5u/0.5u: NOR of sense and off} 1320 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=M30 w=1u l=0.5u ng=1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1630 0 1 {name=l125 sig_type=std_logic lab=wait}
C {lab_pin.sym} 1780 1600 0 0 {name=l126 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1820 1570 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1600 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {1u/0.5u: small inverter on sense} 1920 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M31 w=0.5u l=0.5u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l129 sig_type=std_logic lab=wait}
C {lab_pin.sym} -20 1800 0 0 {name=l130 sig_type=std_logic lab=sense}
C {lab_pin.sym} 20 1830 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1800 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {0.5u/0.5u: small inverter on sense} 120 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1800 0 0 {name=M32 w=2u l=0.5u ng=1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1830 0 1 {name=l133 sig_type=std_logic lab=BIASOK}
C {lab_pin.sym} 580 1800 0 0 {name=l134 sig_type=std_logic lab=wait}
C {lab_pin.sym} 620 1770 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1800 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {2u/0.5u: output inverter, drives about 10 fF} 720 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=M33 w=1u l=0.5u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l137 sig_type=std_logic lab=BIASOK}
C {lab_pin.sym} 1180 1800 0 0 {name=l138 sig_type=std_logic lab=wait}
C {lab_pin.sym} 1220 1830 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1800 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {1u/0.5u: output inverter} 1320 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1800 0 0 {name=M34 w=1u l=0.5u ng=1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1830 0 1 {name=l141 sig_type=std_logic lab=off}
C {lab_pin.sym} 1780 1800 0 0 {name=l142 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1820 1770 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1800 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {1u/0.5u: EN inverter} 1920 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=M35 w=0.5u l=0.5u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l145 sig_type=std_logic lab=off}
C {lab_pin.sym} -20 2000 0 0 {name=l146 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 2030 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2000 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {0.5u/0.5u: EN inverter} 120 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2000 0 0 {name=M36 w=1u l=0.5u ng=1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2030 0 1 {name=l149 sig_type=std_logic lab=PB}
C {lab_pin.sym} 580 2000 0 0 {name=l150 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 1970 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 2000 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {1u/0.5u: PB pull-up, about 15 ns on 1 pF} 720 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2000 0 0 {name=M37 w=1u l=0.5u ng=1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2030 0 1 {name=l153 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 1180 2000 0 0 {name=l154 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 1970 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2000 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {1u/0.5u: PCAS pull-up} 1320 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2000 0 0 {name=M38 w=0.5u l=0.5u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 1 {name=l157 sig_type=std_logic lab=core}
C {lab_pin.sym} 1780 2000 0 0 {name=l158 sig_type=std_logic lab=off}
C {lab_pin.sym} 1820 2030 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 2000 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {0.5u/0.5u: core pull-down} 1920 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=M39 w=0.5u l=0.5u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l161 sig_type=std_logic lab=top}
C {lab_pin.sym} -20 2200 0 0 {name=l162 sig_type=std_logic lab=off}
C {lab_pin.sym} 20 2230 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2200 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {0.5u/0.5u: top pull-down} 120 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2200 0 0 {name=M40 w=0.5u l=0.5u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2170 0 1 {name=l165 sig_type=std_logic lab=NB}
C {lab_pin.sym} 580 2200 0 0 {name=l166 sig_type=std_logic lab=off}
C {lab_pin.sym} 620 2230 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2200 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {0.5u/0.5u: NB pull-down} 720 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2200 0 0 {name=M42 w=0.5u l=0.5u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 1 {name=l169 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1180 2200 0 0 {name=l170 sig_type=std_logic lab=off}
C {lab_pin.sym} 1220 2230 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2200 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {0.5u/0.5u: sense pull-down} 1320 2180 0 0 0.2 0.2 {}
