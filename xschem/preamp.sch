v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 1 {name=p1 lab=VCM}
C {iopin.sym} -300 -360 0 1 {name=p2 lab=TOP}
C {iopin.sym} -300 -320 0 1 {name=p3 lab=OUT}
C {iopin.sym} -300 -280 0 1 {name=p4 lab=FB}
C {iopin.sym} -300 -240 0 1 {name=p5 lab=CA}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=AZ}
C {iopin.sym} -300 -160 0 1 {name=p7 lab=PB}
C {iopin.sym} -300 -120 0 1 {name=p8 lab=VDD}
C {iopin.sym} -300 -80 0 1 {name=p9 lab=VSS}
T {bias diode and tail} 0 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB0 l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=PB}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=PB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {IBC in, 10 uA, wide for a low drop at ss -40 C} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=CPB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=PB}
C {lab_pin.sym} 260 30 0 0 {name=l6 lab=VDD}
T {keeps the diode's noise off the tail} 290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MT l=0.5u w=20u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l7 lab=PB}
C {lab_pin.sym} 540 -30 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 540 30 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 540 0 0 1 {name=l10 lab=VDD}
T {40 uA, about 0.1 V across at ss -40 C} 580 40 0 0 0.2 0.2 {}
T {input pair} 0 90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M1 l=0.3u w=10u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l11 lab=VCM}
C {lab_pin.sym} 20 130 0 1 {name=l12 lab=TAIL}
C {lab_pin.sym} 20 190 0 1 {name=l13 lab=X}
C {lab_pin.sym} 20 160 0 1 {name=l14 lab=TAIL}
T {weak inversion, bulk at source: 0.43 V at ss -40 C leaves the tail 0.1 V} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 160 0 0 {name=M2 l=0.3u w=10u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 160 0 0 {name=l15 lab=TOP}
C {lab_pin.sym} 280 130 0 1 {name=l16 lab=TAIL}
C {lab_pin.sym} 280 190 0 1 {name=l17 lab=OUT}
C {lab_pin.sym} 280 160 0 1 {name=l18 lab=TAIL}
T {mirror load} 0 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 320 0 0 {name=l19 lab=X}
C {lab_pin.sym} 20 290 0 1 {name=l20 lab=X}
C {lab_pin.sym} 20 350 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 20 320 0 1 {name=l22 lab=VSS}
T {long for low gm against the pair, gain near 60} 60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 320 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 320 0 0 {name=l23 lab=X}
C {lab_pin.sym} 280 290 0 1 {name=l24 lab=OUT}
C {lab_pin.sym} 280 350 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 280 320 0 1 {name=l26 lab=VSS}
T {low clamp} 0 410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MCB l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 480 0 0 {name=l27 lab=PB}
C {lab_pin.sym} 20 450 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 20 510 0 1 {name=l29 lab=VLO}
C {lab_pin.sym} 20 480 0 1 {name=l30 lab=VDD}
T {1 uA} 60 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 480 0 0 {name=MD1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 480 0 0 {name=l31 lab=VLO}
C {lab_pin.sym} 280 450 0 1 {name=l32 lab=VLO}
C {lab_pin.sym} 280 510 0 1 {name=l33 lab=VL2}
C {lab_pin.sym} 280 480 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 480 0 0 {name=MD2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 480 0 0 {name=l35 lab=VL2}
C {lab_pin.sym} 540 450 0 1 {name=l36 lab=VL2}
C {lab_pin.sym} 540 510 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 540 480 0 1 {name=l38 lab=VSS}
T {sets the floor of OUT near 0.3 V} 580 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 480 0 0 {name=MC l=0.5u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 480 0 0 {name=l39 lab=VLO}
C {lab_pin.sym} 800 450 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 800 510 0 1 {name=l41 lab=OUT}
C {lab_pin.sym} 800 480 0 1 {name=l42 lab=VSS}
T {follower, off by 0.25 V at balance} 840 520 0 0 0.2 0.2 {}
T {autozero switch driver} 0 570 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 640 0 0 {name=l43 lab=AZ}
C {lab_pin.sym} 20 610 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 20 670 0 1 {name=l45 lab=AZB}
C {lab_pin.sym} 20 640 0 1 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 640 0 0 {name=MA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 640 0 0 {name=l47 lab=AZ}
C {lab_pin.sym} 280 610 0 1 {name=l48 lab=AZB}
C {lab_pin.sym} 280 670 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 280 640 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 640 0 0 {name=MA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 640 0 0 {name=l51 lab=AZB}
C {lab_pin.sym} 540 610 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 540 670 0 1 {name=l53 lab=AZN}
C {lab_pin.sym} 540 640 0 1 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 640 0 0 {name=MA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 640 0 0 {name=l55 lab=AZB}
C {lab_pin.sym} 800 610 0 1 {name=l56 lab=AZN}
C {lab_pin.sym} 800 670 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 800 640 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 640 0 0 {name=MA5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 640 0 0 {name=l59 lab=AZN}
C {lab_pin.sym} 1060 610 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 1060 670 0 1 {name=l61 lab=AZD}
C {lab_pin.sym} 1060 640 0 1 {name=l62 lab=VDD}
T {slow stage: the middle clamp closes only after the halves have opened} 1100 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MA6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l63 lab=AZN}
C {lab_pin.sym} 20 770 0 1 {name=l64 lab=AZD}
C {lab_pin.sym} 20 830 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l66 lab=VSS}
T {autozero switch} 0 890 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MSN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 960 0 0 {name=l67 lab=AZN}
C {lab_pin.sym} 20 930 0 1 {name=l68 lab=FB}
C {lab_pin.sym} 20 990 0 1 {name=l69 lab=MZ}
C {lab_pin.sym} 20 960 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 960 0 0 {name=MSP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 960 0 0 {name=l71 lab=AZB}
C {lab_pin.sym} 280 930 0 1 {name=l72 lab=FB}
C {lab_pin.sym} 280 990 0 1 {name=l73 lab=MZ}
C {lab_pin.sym} 280 960 0 1 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 960 0 0 {name=MTN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 960 0 0 {name=l75 lab=AZN}
C {lab_pin.sym} 540 930 0 1 {name=l76 lab=MZ}
C {lab_pin.sym} 540 990 0 1 {name=l77 lab=TOP}
C {lab_pin.sym} 540 960 0 1 {name=l78 lab=VSS}
T {equal halves so that their charges cancel on TOP} 580 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 960 0 0 {name=MTP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 960 0 0 {name=l79 lab=AZB}
C {lab_pin.sym} 800 930 0 1 {name=l80 lab=MZ}
C {lab_pin.sym} 800 990 0 1 {name=l81 lab=TOP}
C {lab_pin.sym} 800 960 0 1 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 960 0 0 {name=MZC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 960 0 0 {name=l83 lab=AZD}
C {lab_pin.sym} 1060 930 0 1 {name=l84 lab=MZ}
C {lab_pin.sym} 1060 990 0 1 {name=l85 lab=VCM}
C {lab_pin.sym} 1060 960 0 1 {name=l86 lab=VSS}
T {holds the middle at VCM while open, so no open end on TOP sees a rail} 1100 1000 0 0 0.2 0.2 {}
T {acquisition capacitor} 0 1050 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1120 0 0 {name=CA model=cap_cmim w=30e-6 l=30e-6 m=60 spiceprefix=X}
C {lab_pin.sym} 0 1090 0 0 {name=l87 lab=CA}
C {lab_pin.sym} 0 1150 0 0 {name=l88 lab=VSS}
T {82 pF, on OUT through the ACQ switch until clock 15} 30 1160 0 0 0.2 0.2 {}
T {gate current balance} 0 1210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=MK l=1.7u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1280 0 0 {name=l89 lab=TOP}
C {lab_pin.sym} 20 1250 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 20 1310 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 20 1280 0 1 {name=l92 lab=VSS}
T {draws from TOP what the pair's gates push into it} 60 1320 0 0 0.2 0.2 {}
