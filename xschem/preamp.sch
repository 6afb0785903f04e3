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
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=CPB model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=PB}
C {lab_pin.sym} 260 30 0 0 {name=l6 lab=VDD}
T {keeps the diode's noise off the tail} 290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MT l=0.5u w=20u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l7 lab=PB}
C {lab_pin.sym} 540 -30 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 540 30 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 540 0 0 1 {name=l10 lab=VDD}
T {60 uA: the output recovers from its clamp within the resolve time on 70 pF} 580 40 0 0 0.2 0.2 {}
T {input pair} 0 90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M1 l=0.3u w=10u ng=1 m=128 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l11 lab=VCM}
C {lab_pin.sym} 20 130 0 1 {name=l12 lab=TAIL}
C {lab_pin.sym} 20 190 0 1 {name=l13 lab=X}
C {lab_pin.sym} 20 160 0 1 {name=l14 lab=TAIL}
T {weak inversion, bulk at source, so that the tail keeps about 0.1 V at ss -40 C} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 160 0 0 {name=M2 l=0.3u w=10u ng=1 m=128 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 160 0 0 {name=l15 lab=TOP}
C {lab_pin.sym} 280 130 0 1 {name=l16 lab=TAIL}
C {lab_pin.sym} 280 190 0 1 {name=l17 lab=OUT}
C {lab_pin.sym} 280 160 0 1 {name=l18 lab=TAIL}
T {mirror load} 0 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M3 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 320 0 0 {name=l19 lab=X}
C {lab_pin.sym} 20 290 0 1 {name=l20 lab=X}
C {lab_pin.sym} 20 350 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 20 320 0 1 {name=l22 lab=VSS}
T {long and wide: low gm and flicker against the pair} 60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 320 0 0 {name=M4 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 320 0 0 {name=l23 lab=X}
C {lab_pin.sym} 280 290 0 1 {name=l24 lab=OUT}
C {lab_pin.sym} 280 350 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 280 320 0 1 {name=l26 lab=VSS}
T {output capacitor} 0 410 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=CO model=cap_cmim w=44e-6 l=44e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l27 lab=OUT}
C {lab_pin.sym} 0 510 0 0 {name=l28 lab=VSS}
T {2.9 pF, narrows the compare-phase noise band} 30 520 0 0 0.2 0.2 {}
T {low clamp} 0 570 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MCB l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 640 0 0 {name=l29 lab=PB}
C {lab_pin.sym} 20 610 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 20 670 0 1 {name=l31 lab=VLO}
C {lab_pin.sym} 20 640 0 1 {name=l32 lab=VDD}
T {1 uA} 60 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 640 0 0 {name=MD1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 640 0 0 {name=l33 lab=VLO}
C {lab_pin.sym} 280 610 0 1 {name=l34 lab=VLO}
C {lab_pin.sym} 280 670 0 1 {name=l35 lab=VL2}
C {lab_pin.sym} 280 640 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 640 0 0 {name=MD2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 640 0 0 {name=l37 lab=VL2}
C {lab_pin.sym} 540 610 0 1 {name=l38 lab=VL2}
C {lab_pin.sym} 540 670 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 540 640 0 1 {name=l40 lab=VSS}
T {sets the floor of OUT near 0.3 V} 580 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 640 0 0 {name=MC l=0.5u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 640 0 0 {name=l41 lab=VLO}
C {lab_pin.sym} 800 610 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 800 670 0 1 {name=l43 lab=OUT}
C {lab_pin.sym} 800 640 0 1 {name=l44 lab=VSS}
T {follower, off by 0.25 V at balance} 840 680 0 0 0.2 0.2 {}
T {autozero switch driver} 0 730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l45 lab=AZ}
C {lab_pin.sym} 20 770 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 20 830 0 1 {name=l47 lab=AZB}
C {lab_pin.sym} 20 800 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=MA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 800 0 0 {name=l49 lab=AZ}
C {lab_pin.sym} 280 770 0 1 {name=l50 lab=AZB}
C {lab_pin.sym} 280 830 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 280 800 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 800 0 0 {name=MA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 800 0 0 {name=l53 lab=AZB}
C {lab_pin.sym} 540 770 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 540 830 0 1 {name=l55 lab=AZN}
C {lab_pin.sym} 540 800 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 800 0 0 {name=MA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 800 0 0 {name=l57 lab=AZB}
C {lab_pin.sym} 800 770 0 1 {name=l58 lab=AZN}
C {lab_pin.sym} 800 830 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 800 800 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=MA5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 800 0 0 {name=l61 lab=AZN}
C {lab_pin.sym} 1060 770 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 1060 830 0 1 {name=l63 lab=AZD}
C {lab_pin.sym} 1060 800 0 1 {name=l64 lab=VDD}
T {slow stage: the middle clamp closes only after the halves have opened} 1100 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MA6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 960 0 0 {name=l65 lab=AZN}
C {lab_pin.sym} 20 930 0 1 {name=l66 lab=AZD}
C {lab_pin.sym} 20 990 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 960 0 1 {name=l68 lab=VSS}
T {autozero switch} 0 1050 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=MSN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1120 0 0 {name=l69 lab=AZN}
C {lab_pin.sym} 20 1090 0 1 {name=l70 lab=FB}
C {lab_pin.sym} 20 1150 0 1 {name=l71 lab=MZ}
C {lab_pin.sym} 20 1120 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1120 0 0 {name=MSP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1120 0 0 {name=l73 lab=AZB}
C {lab_pin.sym} 280 1090 0 1 {name=l74 lab=FB}
C {lab_pin.sym} 280 1150 0 1 {name=l75 lab=MZ}
C {lab_pin.sym} 280 1120 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1120 0 0 {name=MTN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1120 0 0 {name=l77 lab=AZN}
C {lab_pin.sym} 540 1090 0 1 {name=l78 lab=MZ}
C {lab_pin.sym} 540 1150 0 1 {name=l79 lab=TOP}
C {lab_pin.sym} 540 1120 0 1 {name=l80 lab=VSS}
T {8u halves, so that the 70 pF on TOP settles well within the acquisition. MTP is 5u so that the charges of MTN and MTP nearly cancel on TOP. At 8u the release lifted TOP by 36 uV at ff 85 C, 1.08 V} 580 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1120 0 0 {name=MTP l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 1120 0 0 {name=l81 lab=AZB}
C {lab_pin.sym} 800 1090 0 1 {name=l82 lab=MZ}
C {lab_pin.sym} 800 1150 0 1 {name=l83 lab=TOP}
C {lab_pin.sym} 800 1120 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1120 0 0 {name=MZC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1120 0 0 {name=l85 lab=AZD}
C {lab_pin.sym} 1060 1090 0 1 {name=l86 lab=MZ}
C {lab_pin.sym} 1060 1150 0 1 {name=l87 lab=VCM}
C {lab_pin.sym} 1060 1120 0 1 {name=l88 lab=VSS}
T {holds the middle at VCM while open, so no open end on TOP sees a rail} 1100 1160 0 0 0.2 0.2 {}
T {acquisition capacitor} 0 1210 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1280 0 0 {name=CA model=cap_cmim w=30e-6 l=30e-6 m=100 spiceprefix=X}
C {lab_pin.sym} 0 1250 0 0 {name=l89 lab=CA}
C {lab_pin.sym} 0 1310 0 0 {name=l90 lab=VSS}
T {137 pF, about 2 Ct, on OUT through the ACQ switches until clock 15} 30 1320 0 0 0.2 0.2 {}
T {gate current balance} 0 1370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MK l=3.2u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1440 0 0 {name=l91 lab=TOP}
C {lab_pin.sym} 20 1410 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 20 1470 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 20 1440 0 1 {name=l94 lab=VSS}
T {sized in the first circuit to draw from TOP what the pair's gates pushed into it at ff 85 C} 60 1480 0 0 0.2 0.2 {}
