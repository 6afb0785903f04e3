v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 1 {name=p1 lab=IN}
C {iopin.sym} -300 -360 0 1 {name=p2 lab=OUT}
C {iopin.sym} -300 -320 0 1 {name=p3 lab=FB}
C {iopin.sym} -300 -280 0 1 {name=p4 lab=REF}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=GSR}
C {iopin.sym} -300 -200 0 1 {name=p6 lab=PB}
C {iopin.sym} -300 -160 0 1 {name=p7 lab=VDD}
C {iopin.sym} -300 -120 0 1 {name=p8 lab=VSS}
T {reset switch driver} 0 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=GSR}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=GB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MG2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=GSR}
C {lab_pin.sym} 280 -30 0 1 {name=l6 lab=GB}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MG3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=GB}
C {lab_pin.sym} 540 -30 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=GN}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MG4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l13 lab=GB}
C {lab_pin.sym} 800 -30 0 1 {name=l14 lab=GN}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MG5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l65 lab=GN}
C {lab_pin.sym} 1060 -30 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1060 30 0 1 {name=l67 lab=GD}
C {lab_pin.sym} 1060 0 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MG6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l69 lab=GN}
C {lab_pin.sym} 1320 -30 0 1 {name=l70 lab=GD}
C {lab_pin.sym} 1320 30 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l72 lab=VSS}
T {GD rises one gate after GN falls} 1340 40 0 0 0.2 0.2 {}
T {coupling and divider} 0 90 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=CC model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l17 lab=G}
C {lab_pin.sym} 0 190 0 0 {name=l18 lab=IN}
T {1.2 pF} 30 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 160 0 0 {name=CG model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 130 0 0 {name=l19 lab=G}
C {lab_pin.sym} 260 190 0 0 {name=l20 lab=VSS}
T {0.8 pF: G moves 0.6 of IN, so a clamped IN keeps G 0.2 V off the rails} 290 200 0 0 0.2 0.2 {}
T {cascode stage} 0 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 320 0 0 {name=l21 lab=G}
C {lab_pin.sym} 20 290 0 1 {name=l22 lab=Y}
C {lab_pin.sym} 20 350 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 320 0 1 {name=l24 lab=VSS}
T {small gate, so that its tunnelling current barely moves G in a frame} 60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 320 0 0 {name=MN2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 320 0 0 {name=l25 lab=VCN}
C {lab_pin.sym} 280 290 0 1 {name=l26 lab=OUT}
C {lab_pin.sym} 280 350 0 1 {name=l27 lab=Y}
C {lab_pin.sym} 280 320 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 320 0 0 {name=MP1 l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 320 0 0 {name=l29 lab=PB}
C {lab_pin.sym} 540 290 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 540 350 0 1 {name=l31 lab=OUT}
C {lab_pin.sym} 540 320 0 1 {name=l32 lab=VDD}
T {10 uA} 580 360 0 0 0.2 0.2 {}
T {trip-point replica} 0 410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MR1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 480 0 0 {name=l33 lab=REF}
C {lab_pin.sym} 20 450 0 1 {name=l34 lab=YR}
C {lab_pin.sym} 20 510 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 480 0 0 {name=MR2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 480 0 0 {name=l37 lab=VCN}
C {lab_pin.sym} 280 450 0 1 {name=l38 lab=REF}
C {lab_pin.sym} 280 510 0 1 {name=l39 lab=YR}
C {lab_pin.sym} 280 480 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 480 0 0 {name=MRP l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 480 0 0 {name=l41 lab=PB}
C {lab_pin.sym} 540 450 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 540 510 0 1 {name=l43 lab=REF}
C {lab_pin.sym} 540 480 0 1 {name=l44 lab=VDD}
T {cascode bias} 0 570 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MV1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 640 0 0 {name=l45 lab=VCN}
C {lab_pin.sym} 20 610 0 1 {name=l46 lab=VCN}
C {lab_pin.sym} 20 670 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 640 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 640 0 0 {name=MVP l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 640 0 0 {name=l49 lab=PB}
C {lab_pin.sym} 280 610 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 280 670 0 1 {name=l51 lab=VCN}
C {lab_pin.sym} 280 640 0 1 {name=l52 lab=VDD}
T {2.5 uA} 320 680 0 0 0.2 0.2 {}
T {reset switch} 0 730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=S1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l53 lab=GN}
C {lab_pin.sym} 20 770 0 1 {name=l54 lab=G}
C {lab_pin.sym} 20 830 0 1 {name=l55 lab=M}
C {lab_pin.sym} 20 800 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=S2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 800 0 0 {name=l57 lab=GN}
C {lab_pin.sym} 280 770 0 1 {name=l58 lab=M}
C {lab_pin.sym} 280 830 0 1 {name=l59 lab=FB}
C {lab_pin.sym} 280 800 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=S3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 800 0 0 {name=l61 lab=GB}
C {lab_pin.sym} 540 770 0 1 {name=l62 lab=M}
C {lab_pin.sym} 540 830 0 1 {name=l63 lab=REF}
C {lab_pin.sym} 540 800 0 1 {name=l64 lab=VSS}
T {holds the middle at the trip point while open, so S1 sees no voltage} 580 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 800 0 0 {name=SD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 800 0 0 {name=l73 lab=GD}
C {lab_pin.sym} 800 770 0 1 {name=l74 lab=G}
C {lab_pin.sym} 800 830 0 1 {name=l75 lab=G}
C {lab_pin.sym} 800 800 0 1 {name=l76 lab=VSS}
T {dummy, half of S1: turns on after S1 opens and takes back the charge that S1 left on G} 840 840 0 0 0.2 0.2 {}
