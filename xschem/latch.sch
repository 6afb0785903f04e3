v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 1 {name=p1 lab=INP}
C {iopin.sym} -300 -360 0 1 {name=p2 lab=INM}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=STROBE}
C {opin.sym} -300 -280 0 1 {name=p4 lab=DEC}
C {iopin.sym} -300 -240 0 1 {name=p5 lab=PB}
C {iopin.sym} -300 -200 0 1 {name=p6 lab=VDD}
C {iopin.sym} -300 -160 0 1 {name=p7 lab=VSS}
T {level shift} 0 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MNB l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=PB}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=NB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {5 uA} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MND l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=NB}
C {lab_pin.sym} 280 -30 0 1 {name=l6 lab=NB}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MF1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 540 -30 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=LP}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=VSS}
T {followers keep the latch's kick off the gain stage and move its inputs down} 580 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MF2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l13 lab=NB}
C {lab_pin.sym} 800 -30 0 1 {name=l14 lab=LP}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MF3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l17 lab=INM}
C {lab_pin.sym} 1060 -30 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=LM}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MF4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l21 lab=NB}
C {lab_pin.sym} 20 130 0 1 {name=l22 lab=LM}
C {lab_pin.sym} 20 190 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l24 lab=VSS}
T {strobe driver} 0 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MK1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 320 0 0 {name=l25 lab=STROBE}
C {lab_pin.sym} 20 290 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 20 350 0 1 {name=l27 lab=SB}
C {lab_pin.sym} 20 320 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 320 0 0 {name=MK2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 320 0 0 {name=l29 lab=STROBE}
C {lab_pin.sym} 280 290 0 1 {name=l30 lab=SB}
C {lab_pin.sym} 280 350 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 280 320 0 1 {name=l32 lab=VSS}
T {regenerative latch} 0 410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MT l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 480 0 0 {name=l33 lab=SB}
C {lab_pin.sym} 20 450 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 20 510 0 1 {name=l35 lab=T}
C {lab_pin.sym} 20 480 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 480 0 0 {name=MA l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 480 0 0 {name=l37 lab=LP}
C {lab_pin.sym} 280 450 0 1 {name=l38 lab=T}
C {lab_pin.sym} 280 510 0 1 {name=l39 lab=PA}
C {lab_pin.sym} 280 480 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 480 0 0 {name=MB l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 480 0 0 {name=l41 lab=LM}
C {lab_pin.sym} 540 450 0 1 {name=l42 lab=T}
C {lab_pin.sym} 540 510 0 1 {name=l43 lab=PB2}
C {lab_pin.sym} 540 480 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 480 0 0 {name=MC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 480 0 0 {name=l45 lab=OB}
C {lab_pin.sym} 800 450 0 1 {name=l46 lab=PA}
C {lab_pin.sym} 800 510 0 1 {name=l47 lab=OA}
C {lab_pin.sym} 800 480 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 480 0 0 {name=MD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 480 0 0 {name=l49 lab=OA}
C {lab_pin.sym} 1060 450 0 1 {name=l50 lab=PB2}
C {lab_pin.sym} 1060 510 0 1 {name=l51 lab=OB}
C {lab_pin.sym} 1060 480 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=ME l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 640 0 0 {name=l53 lab=OB}
C {lab_pin.sym} 20 610 0 1 {name=l54 lab=OA}
C {lab_pin.sym} 20 670 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 20 640 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 640 0 0 {name=MF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 640 0 0 {name=l57 lab=OA}
C {lab_pin.sym} 280 610 0 1 {name=l58 lab=OB}
C {lab_pin.sym} 280 670 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 280 640 0 1 {name=l60 lab=VSS}
T {reset} 0 730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=R1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l61 lab=SB}
C {lab_pin.sym} 20 770 0 1 {name=l62 lab=OA}
C {lab_pin.sym} 20 830 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=R2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 800 0 0 {name=l65 lab=SB}
C {lab_pin.sym} 280 770 0 1 {name=l66 lab=OB}
C {lab_pin.sym} 280 830 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 280 800 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=R3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 800 0 0 {name=l69 lab=SB}
C {lab_pin.sym} 540 770 0 1 {name=l70 lab=PA}
C {lab_pin.sym} 540 830 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 540 800 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 800 0 0 {name=R4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 800 0 0 {name=l73 lab=SB}
C {lab_pin.sym} 800 770 0 1 {name=l74 lab=PB2}
C {lab_pin.sym} 800 830 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 800 800 0 1 {name=l76 lab=VSS}
T {output} 0 890 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MO1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 960 0 0 {name=l77 lab=OB}
C {lab_pin.sym} 20 930 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 20 990 0 1 {name=l79 lab=DEC}
C {lab_pin.sym} 20 960 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 960 0 0 {name=MO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 960 0 0 {name=l81 lab=OB}
C {lab_pin.sym} 280 930 0 1 {name=l82 lab=DEC}
C {lab_pin.sym} 280 990 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 280 960 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 960 0 0 {name=MO3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 960 0 0 {name=l85 lab=OA}
C {lab_pin.sym} 540 930 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 540 990 0 1 {name=l87 lab=DUM}
C {lab_pin.sym} 540 960 0 1 {name=l88 lab=VDD}
T {dummy load, so that OA and OB see equal capacitance} 580 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 960 0 0 {name=MO4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 960 0 0 {name=l89 lab=OA}
C {lab_pin.sym} 800 930 0 1 {name=l90 lab=DUM}
C {lab_pin.sym} 800 990 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 800 960 0 1 {name=l92 lab=VSS}
