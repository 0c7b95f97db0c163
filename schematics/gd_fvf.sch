v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gd_fvf: first cut, to be redrawn} -600 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=VREF}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=VCF}
C {iopin.sym} -400 0 0 0 {name=p6 lab=VCS}
C {ipin.sym} -400 40 0 0 {name=p7 lab=PB}
C {ipin.sym} -400 80 0 0 {name=p8 lab=NB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPT1 w=2u l=2u ng=1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=common}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {2u/2u: one PB unit, 5 uA tail} 120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPA w=40u l=1u ng=4 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l5 sig_type=std_logic lab=folda}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 620 -30 0 1 {name=l7 sig_type=std_logic lab=common}
C {lab_pin.sym} 620 0 0 1 {name=l8 sig_type=std_logic lab=common}
T {40u/1u: weak inversion, Vsg 0.43 V at ss_cold leaves the tail 0.25 V} 720 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPB w=40u l=1u ng=4 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l9 sig_type=std_logic lab=foldb}
C {lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 sig_type=std_logic lab=common}
C {lab_pin.sym} 1220 0 0 1 {name=l12 sig_type=std_logic lab=common}
T {40u/1u: matches MPA} 1320 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNFA w=2u l=2u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l13 sig_type=std_logic lab=folda}
C {lab_pin.sym} 1780 0 0 0 {name=l14 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1820 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {2u/2u: NB unit, 2.5 uA pair plus 2.5 uA branch} 1920 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNFB w=2u l=2u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=foldb}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {2u/2u: matches MNFA} 120 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNCA w=4u l=2u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l21 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 580 200 0 0 {name=l22 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 620 230 0 1 {name=l23 sig_type=std_logic lab=folda}
C {lab_pin.sym} 620 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {4u/2u: long L for output resistance at 125 C} 720 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNCB w=4u l=2u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l25 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1180 200 0 0 {name=l26 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1220 230 0 1 {name=l27 sig_type=std_logic lab=foldb}
C {lab_pin.sym} 1220 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {4u/2u: matches MNCA} 1320 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MPMA w=5u l=1u ng=1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l29 sig_type=std_logic lab=topa}
C {lab_pin.sym} 1780 200 0 0 {name=l30 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1820 170 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 200 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {5u/1u: moderate inversion, Vsg low enough for the cascode below} 1920 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPMB w=5u l=1u ng=1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l33 sig_type=std_logic lab=topb}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 370 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {5u/1u: matches MPMA} 120 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPCA w=5u l=0.5u ng=1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l37 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 580 400 0 0 {name=l38 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 620 370 0 1 {name=l39 sig_type=std_logic lab=topa}
C {lab_pin.sym} 620 400 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {5u/0.5u: weak inversion cascode, lets the gate rise to VDD - 0.3 V} 720 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPCB w=5u l=0.5u ng=1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=l41 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1180 400 0 0 {name=l42 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1220 370 0 1 {name=l43 sig_type=std_logic lab=topb}
C {lab_pin.sym} 1220 400 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {5u/0.5u: matches MPCA} 1320 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=RB w=0.5u l=150u b=0 body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1800 370 0 1 {name=l45 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1800 430 0 1 {name=l46 sig_type=std_logic lab=pcas}
T {78 kohm: 0.17 V at 2.3 uA holds MPMA and MPMB in saturation} 1920 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPN w=1u l=2u ng=1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l47 sig_type=std_logic lab=ncas}
C {lab_pin.sym} -20 600 0 0 {name=l48 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {1u/2u: half PB unit, 2.5 uA} 120 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNN w=1u l=8u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l51 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 580 600 0 0 {name=l52 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 620 630 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {1u/8u: ncas near 0.56 V, fold nodes 0.2 to 0.34 V over corners} 720 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPS w=30u l=0.5u ng=6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l55 sig_type=std_logic lab=VCF}
C {lab_pin.sym} 1180 600 0 0 {name=l56 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1220 570 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 600 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {30u/0.5u: 63 to 73 uA at Vsg 0.42 to 0.60 V} 1320 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MNPULL1 w=2u l=2u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l59 sig_type=std_logic lab=VCF}
C {lab_pin.sym} 1780 600 0 0 {name=l60 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1820 630 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 600 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {2u/2u: NB unit, three give the 15 uA pull-down} 1920 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNPULL2 w=2u l=2u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l63 sig_type=std_logic lab=VCF}
C {lab_pin.sym} -20 800 0 0 {name=l64 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 830 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {2u/2u: NB unit, three give the 15 uA pull-down} 120 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MNPULL3 w=2u l=2u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l67 sig_type=std_logic lab=VCF}
C {lab_pin.sym} 580 800 0 0 {name=l68 sig_type=std_logic lab=NB}
C {lab_pin.sym} 620 830 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 800 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {2u/2u: NB unit, three give the 15 uA pull-down} 720 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=RZ w=2u l=46u b=0 body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1200 770 0 1 {name=l71 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1200 830 0 1 {name=l72 sig_type=std_logic lab=zero}
T {6 kohm: zero near 5 MHz, below the VC pole with 5 pF} 1320 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=CC w=57.7u l=57.7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 770 0 1 {name=l73 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1800 830 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {5 pF: dominant pole at the shunt gate, tied to VDD for supply rejection} 1920 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CREF w=36.5u l=36.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l75 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 0 1030 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {2 pF: low pass with the 10 kohm VREF feed} 120 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MNDET w=2u l=1u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l77 sig_type=std_logic lab=det}
C {lab_pin.sym} 580 1000 0 0 {name=l78 sig_type=std_logic lab=VCF}
C {lab_pin.sym} 620 1030 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1000 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {2u/1u: holds det below 30 mV at VCF = 0.4 V in every corner} 720 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MPDET w=0.4u l=2u ng=1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 1 {name=l81 sig_type=std_logic lab=det}
C {lab_pin.sym} 1180 1000 0 0 {name=l82 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1220 970 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1000 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {0.4u/2u: 1 uA from PB} 1320 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MNBST w=0.3u l=0.13u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l85 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1780 1000 0 0 {name=l86 sig_type=std_logic lab=det}
C {lab_pin.sym} 1820 1030 0 1 {name=l87 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1820 1000 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {0.3u/0.13u: short channel, low leakage onto the gate at 125 C} 1920 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNBI w=8u l=2u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l89 sig_type=std_logic lab=boost}
C {lab_pin.sym} -20 1200 0 0 {name=l90 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 1230 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {8u/2u: limits the boost to 20 uA to avoid chatter} 120 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MPI w=1u l=0.13u ng=1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1230 0 1 {name=l93 sig_type=std_logic lab=enb}
C {lab_pin.sym} 580 1200 0 0 {name=l94 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 1170 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1200 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {1u/0.13u: inverter} 720 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MNI w=0.5u l=0.13u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l97 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1180 1200 0 0 {name=l98 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 1230 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {0.5u/0.13u: inverter} 1320 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MPEG w=1u l=0.13u ng=1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 1 {name=l101 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1780 1200 0 0 {name=l102 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1820 1170 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1200 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {1u/0.13u: shunt off} 1920 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPEM w=1u l=0.13u ng=1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l105 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -20 1400 0 0 {name=l106 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 1370 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1400 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {1u/0.13u: mirror to VDD} 120 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MNEC w=1u l=0.13u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l109 sig_type=std_logic lab=common}
C {lab_pin.sym} 580 1400 0 0 {name=l110 sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 1430 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1400 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {1u/0.13u: pair source and well to VSS} 720 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MNEFA w=0.5u l=0.13u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l113 sig_type=std_logic lab=folda}
C {lab_pin.sym} 1180 1400 0 0 {name=l114 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 1430 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1400 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {0.5u/0.13u: fold node to VSS} 1320 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=MNEFB w=0.5u l=0.13u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l117 sig_type=std_logic lab=foldb}
C {lab_pin.sym} 1780 1400 0 0 {name=l118 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1820 1430 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1400 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {0.5u/0.13u: fold node to VSS} 1920 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNEN w=1u l=0.13u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l121 sig_type=std_logic lab=ncas}
C {lab_pin.sym} -20 1600 0 0 {name=l122 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1630 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {1u/0.13u: cascode bias to VSS} 120 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MNED w=1u l=0.13u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l125 sig_type=std_logic lab=det}
C {lab_pin.sym} 580 1600 0 0 {name=l126 sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 1630 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1600 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {1u/0.13u: detector off} 720 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MNEV w=1u l=0.5u ng=1 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l129 sig_type=std_logic lab=VCF}
C {lab_pin.sym} 1180 1600 0 0 {name=l130 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 1630 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1600 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {1u/0.5u: VCF to VSS, longer L for low leakage on VC} 1320 1580 0 0 0.2 0.2 {}
