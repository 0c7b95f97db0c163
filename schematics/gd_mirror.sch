v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gd_mirror: first cut, to be redrawn} -600 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=ICOPY}
C {opin.sym} -400 -40 0 0 {name=p5 lab=IOUT1}
C {opin.sym} -400 0 0 0 {name=p6 lab=IOUT2}
C {opin.sym} -400 40 0 0 {name=p7 lab=IOUT3}
C {opin.sym} -400 80 0 0 {name=p8 lab=IOUT4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MI1 w=9.2u l=9.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=input1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=input1}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {85 um2 unit for 0.6% output sigma; W/L 1 keeps low range out of deep weak inversion} 120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MI2 w=9.2u l=9.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 sig_type=std_logic lab=input1}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=input1}
C {lab_pin.sym} 620 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {input unit} 720 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MCI1 w=26u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 sig_type=std_logic lab=ICOPY}
C {lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=ICOPY}
C {lab_pin.sym} 1220 30 0 1 {name=l11 sig_type=std_logic lab=input1}
C {lab_pin.sym} 1220 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {cascode unit; long L keeps Vgs near the long-channel Vth for copy headroom} 1320 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MCI2 w=26u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l13 sig_type=std_logic lab=ICOPY}
C {lab_pin.sym} 1780 0 0 0 {name=l14 sig_type=std_logic lab=ICOPY}
C {lab_pin.sym} 1820 30 0 1 {name=l15 sig_type=std_logic lab=input1}
C {lab_pin.sym} 1820 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {cascode unit} 1920 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MO1 w=9.2u l=9.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=drain1}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=input1}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {output unit, drain held at the input's Vgs} 120 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MC1 w=26u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l21 sig_type=std_logic lab=IOUT1}
C {lab_pin.sym} 580 200 0 0 {name=l22 sig_type=std_logic lab=ICOPY}
C {lab_pin.sym} 620 230 0 1 {name=l23 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 620 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {output cascode} 720 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MO2 w=9.2u l=9.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l25 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 1180 200 0 0 {name=l26 sig_type=std_logic lab=input1}
C {lab_pin.sym} 1220 230 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {output unit} 1320 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MC2 w=26u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l29 sig_type=std_logic lab=IOUT2}
C {lab_pin.sym} 1780 200 0 0 {name=l30 sig_type=std_logic lab=ICOPY}
C {lab_pin.sym} 1820 230 0 1 {name=l31 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 1820 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {output cascode} 1920 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MO3 w=9.2u l=9.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 sig_type=std_logic lab=drain3}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=input1}
C {lab_pin.sym} 20 430 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {output unit} 120 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MC3 w=26u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l37 sig_type=std_logic lab=IOUT3}
C {lab_pin.sym} 580 400 0 0 {name=l38 sig_type=std_logic lab=ICOPY}
C {lab_pin.sym} 620 430 0 1 {name=l39 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 620 400 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {output cascode} 720 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MO4 w=9.2u l=9.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l41 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 1180 400 0 0 {name=l42 sig_type=std_logic lab=input1}
C {lab_pin.sym} 1220 430 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {output unit} 1320 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MC4 w=26u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l45 sig_type=std_logic lab=IOUT4}
C {lab_pin.sym} 1780 400 0 0 {name=l46 sig_type=std_logic lab=ICOPY}
C {lab_pin.sym} 1820 430 0 1 {name=l47 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 1820 400 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {output cascode} 1920 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MEN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 630 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {enable inverter} 120 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MEP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l53 sig_type=std_logic lab=enb}
C {lab_pin.sym} 580 600 0 0 {name=l54 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 570 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 600 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {enable inverter} 720 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MOFF1 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l57 sig_type=std_logic lab=ICOPY}
C {lab_pin.sym} 1180 600 0 0 {name=l58 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 630 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {cascode gate clamp, small for low leakage when on} 1320 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MOFF2 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l61 sig_type=std_logic lab=input1}
C {lab_pin.sym} 1780 600 0 0 {name=l62 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1820 630 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 600 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {mirror gate clamp} 1920 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CWGATE C=50f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l65 sig_type=std_logic lab=input1}
C {lab_pin.sym} 0 830 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {gate line along the four outputs} 120 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 800 0 0 {name=CWCAS C=50f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 600 770 0 1 {name=l67 sig_type=std_logic lab=ICOPY}
C {lab_pin.sym} 600 830 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {cascode gate line} 720 780 0 0 0.2 0.2 {}
