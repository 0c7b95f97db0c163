v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gd_pass: pass device and three cascoded copies of it for the output mirror} -300 -540 0 0 0.4 0.4 {}
T {pass} 60 -470 0 0 0.25 0.25 {}
T {mirror input, two units} 410 -470 0 0 0.25 0.25 {}
T {cascode bias, one unit} 1010 -470 0 0 0.25 0.25 {}
C {iopin.sym} -300 -400 0 1 {name=p1 lab=VDD}
C {ipin.sym} -300 -200 0 0 {name=p2 lab=G}
C {ipin.sym} -300 -40 0 0 {name=p3 lab=PCAS}
C {iopin.sym} 120 80 1 0 {name=p4 lab=DRV}
C {opin.sym} 720 80 1 0 {name=p5 lab=ICOPY}
C {opin.sym} 1070 80 1 0 {name=p6 lab=IBIAS}
N -300 -400 1250 -400 {lab=VDD}
N -300 -200 80 -200 {lab=G}
N 80 -200 430 -200 {lab=G}
N 430 -200 680 -200 {lab=G}
N 680 -200 1030 -200 {lab=G}
N -300 -40 80 -40 {lab=PCAS}
N 80 -40 430 -40 {lab=PCAS}
N 430 -40 680 -40 {lab=PCAS}
N 680 -40 1030 -40 {lab=PCAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -280 0 0 {name=MP0 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4u/1u: strong inversion,
about 0.2 V of overdrive
at 12 uA, so G stays
0.2 V below VDD at ff_hot} 200 -300 0 0 0.15 0.15 {}
N 120 -310 120 -400 {}
N 120 -280 150 -280 {}
N 150 -280 150 -400 {}
N 80 -280 80 -200 {}
N 120 -250 120 -225 {}
N 120 -225 120 -150 {}
C {lab_wire.sym} 120 -225 0 0 {name=l1 lab=pass}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -120 0 0 {name=MC0 w=16u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {16u/0.5u: low Vsg, and
enough gm*ro that the pass
sees one Vsd in both ranges} 200 -140 0 0 0.15 0.15 {}
N 120 -120 150 -120 {}
N 150 -120 150 -280 {}
N 80 -120 80 -40 {}
N 120 -90 120 80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -280 0 0 {name=MP1A w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy unit, same size
and orientation as MP0} 550 -300 0 0 0.15 0.15 {}
N 470 -310 470 -400 {}
N 470 -280 500 -280 {}
N 500 -280 500 -400 {}
N 430 -280 430 -200 {}
N 470 -250 470 -225 {}
N 470 -225 470 -150 {}
C {lab_wire.sym} 470 -225 0 0 {name=l2 lab=copya}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -120 0 0 {name=MC1A w=16u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MC0} 550 -130 0 0 0.15 0.15 {}
N 470 -120 500 -120 {}
N 500 -120 500 -280 {}
N 430 -120 430 -40 {}
N 470 -90 470 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -280 0 0 {name=MP1B w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy unit} 800 -300 0 0 0.15 0.15 {}
N 720 -310 720 -400 {}
N 720 -280 750 -280 {}
N 750 -280 750 -400 {}
N 680 -280 680 -200 {}
N 720 -250 720 -225 {}
N 720 -225 720 -150 {}
C {lab_wire.sym} 720 -225 0 0 {name=l3 lab=copyb}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -120 0 0 {name=MC1B w=16u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MC0} 800 -130 0 0 0.15 0.15 {}
N 720 -120 750 -120 {}
N 750 -120 750 -280 {}
N 680 -120 680 -40 {}
N 720 -90 720 0 {}
N 470 0 720 0 {}
N 720 0 720 80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -280 0 0 {name=MP2 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy unit: the cascode
bias follows the range} 1150 -300 0 0 0.15 0.15 {}
N 1070 -310 1070 -400 {}
N 1070 -280 1100 -280 {}
N 1100 -280 1100 -400 {}
N 1030 -280 1030 -200 {}
N 1070 -250 1070 -225 {}
N 1070 -225 1070 -150 {}
C {lab_wire.sym} 1070 -225 0 0 {name=l5 lab=bias}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -120 0 0 {name=MC2 w=16u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MC0} 1150 -130 0 0 0.15 0.15 {}
N 1070 -120 1100 -120 {}
N 1100 -120 1100 -280 {}
N 1030 -120 1030 -40 {}
N 1070 -90 1070 80 {}
