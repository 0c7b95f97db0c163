v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gd_ea: first cut, to be redrawn} -600 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=INP}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=INN}
C {opin.sym} -400 0 0 0 {name=p6 lab=OUT}
C {ipin.sym} -400 40 0 0 {name=p7 lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1 w=1u l=0.13u ng=1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {1u/0.13u: logic inverter} 120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MI2 w=0.5u l=0.13u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {0.5u/0.13u: logic inverter} 720 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MT1 w=2u l=2u ng=1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l9 sig_type=std_logic lab=common}
C {lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {2u/2u: PB unit, 5 uA} 1320 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MT2 w=2u l=2u ng=1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l13 sig_type=std_logic lab=common}
C {lab_pin.sym} 1780 0 0 0 {name=l14 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1820 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {2u/2u: PB unit, 5 uA} 1920 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP1 w=80u l=1u ng=16 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 sig_type=std_logic lab=first}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 170 0 1 {name=l19 sig_type=std_logic lab=common}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=common}
T {80u/1u ng=16: weak inversion, Vsg 0.43 V at ss_cold leaves the tail 0.25 V} 120 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MP2 w=80u l=1u ng=16 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l21 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 580 200 0 0 {name=l22 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 170 0 1 {name=l23 sig_type=std_logic lab=common}
C {lab_pin.sym} 620 200 0 1 {name=l24 sig_type=std_logic lab=common}
T {80u/1u ng=16: matches MP1} 720 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN1 w=4.8u l=8u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l25 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1180 200 0 0 {name=l26 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1220 230 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {4.8u/8u: Vov 0.22 V at 5 uA (tt), long L for gain} 1320 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MN2 w=4.8u l=8u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l29 sig_type=std_logic lab=first}
C {lab_pin.sym} 1780 200 0 0 {name=l30 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1820 230 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {4.8u/8u: matches MN1} 1920 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN3 w=4.8u l=8u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=first}
C {lab_pin.sym} 20 430 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {4.8u/8u: MN1 density, three in parallel for 15 uA} 120 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MN4 w=4.8u l=8u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l37 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 580 400 0 0 {name=l38 sig_type=std_logic lab=first}
C {lab_pin.sym} 620 430 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {4.8u/8u: MN1 density} 720 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MN5 w=4.8u l=8u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l41 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1180 400 0 0 {name=l42 sig_type=std_logic lab=first}
C {lab_pin.sym} 1220 430 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {4.8u/8u: MN1 density} 1320 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=ML1 w=36u l=4u ng=1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 430 0 1 {name=l45 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1780 400 0 0 {name=l46 sig_type=std_logic lab=pload}
C {lab_pin.sym} 1820 370 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 400 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {36u/4u: MR2 density, low Vdsat so OUT swings near VDD at ff_hot, where 12u/4u gave 65 dB} 1920 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=ML2 w=36u l=4u ng=1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l49 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=pload}
C {lab_pin.sym} 20 570 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {36u/4u: MR2 density} 120 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=ML3 w=36u l=4u ng=1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l53 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 580 600 0 0 {name=l54 sig_type=std_logic lab=pload}
C {lab_pin.sym} 620 570 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 600 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {36u/4u: MR2 density} 720 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MR1 w=4.8u l=8u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l57 sig_type=std_logic lab=pload}
C {lab_pin.sym} 1180 600 0 0 {name=l58 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1220 630 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {4.8u/8u: copies the 5 uA of MN1} 1320 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MR2 w=36u l=4u ng=1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l61 sig_type=std_logic lab=pload}
C {lab_pin.sym} 1780 600 0 0 {name=l62 sig_type=std_logic lab=pload}
C {lab_pin.sym} 1820 570 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 600 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {36u/4u: low Vov diode for the load gate} 1920 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MU3 w=1u l=0.13u ng=1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l65 sig_type=std_logic lab=pload}
C {lab_pin.sym} -20 800 0 0 {name=l66 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 770 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 800 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {1u/0.13u: load gate to VDD when off} 120 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=RZ w=2u l=115u b=0 body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 600 770 0 1 {name=l69 sig_type=std_logic lab=first}
C {lab_pin.sym} 600 830 0 1 {name=l70 sig_type=std_logic lab=zero}
T {2u/115u: 15 kohm, above 1/gm of the second stage for a left half plane zero} 720 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=CC w=30u l=30u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 770 0 1 {name=l71 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1200 830 0 1 {name=l72 sig_type=std_logic lab=OUT}
T {30u x 30u: 1.35 pF, crossover 1.5 MHz in the high range} 1320 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=MQ w=4u l=1u ng=1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 830 0 1 {name=l73 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1780 800 0 0 {name=l74 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1820 770 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 800 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {4u/1u: pass device replica} 1920 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MK w=0.3u l=8u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l77 sig_type=std_logic lab=sense}
C {lab_pin.sym} -20 1000 0 0 {name=l78 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 1030 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {0.3u/8u: about 0.3 uA trip current} 120 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MJ1 w=0.5u l=0.5u ng=1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1030 0 1 {name=l81 sig_type=std_logic lab=boosten}
C {lab_pin.sym} 580 1000 0 0 {name=l82 sig_type=std_logic lab=sense}
C {lab_pin.sym} 620 970 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1000 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {0.5u/0.5u: inverter, keeps OUT from reaching first through the switch} 720 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MJ2 w=0.5u l=0.5u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l85 sig_type=std_logic lab=boosten}
C {lab_pin.sym} 1180 1000 0 0 {name=l86 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1220 1030 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1000 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {0.5u/0.5u: inverter} 1320 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=MH w=1u l=2u ng=1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 1 {name=l89 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1780 1000 0 0 {name=l90 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1820 970 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1000 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {1u/2u: half PB unit, 2.5 uA, larger values overshoot in the low range} 1920 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MW w=1u l=0.5u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l93 sig_type=std_logic lab=boost}
C {lab_pin.sym} -20 1200 0 0 {name=l94 sig_type=std_logic lab=boosten}
C {lab_pin.sym} 20 1230 0 1 {name=l95 sig_type=std_logic lab=first}
C {lab_pin.sym} 20 1200 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {1u/0.5u: Vgs -0.4 V in normal operation, no leakage into first} 120 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MU2 w=2u l=0.13u ng=1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1230 0 1 {name=l97 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 580 1200 0 0 {name=l98 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 1170 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1200 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {2u/0.13u: OUT and the pass gate to VDD} 720 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MD1 w=0.5u l=1u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l101 sig_type=std_logic lab=first}
C {lab_pin.sym} 1180 1200 0 0 {name=l102 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 1230 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {0.5u/1u: long L for low leakage on the high impedance node} 1320 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MD2 w=0.5u l=1u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l105 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1780 1200 0 0 {name=l106 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1820 1230 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1200 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {0.5u/1u: low leakage} 1920 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MD3 w=0.5u l=1u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l109 sig_type=std_logic lab=common}
C {lab_pin.sym} -20 1400 0 0 {name=l110 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1430 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {0.5u/1u: low leakage} 120 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MD4 w=0.5u l=1u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l113 sig_type=std_logic lab=sense}
C {lab_pin.sym} 580 1400 0 0 {name=l114 sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 1430 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1400 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {0.5u/1u: arms the boost while off} 720 1380 0 0 0.2 0.2 {}
