v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 1 {name=p1 lab=SUM}
C {iopin.sym} -300 -360 0 1 {name=p2 lab=BY1}
C {iopin.sym} -300 -320 0 1 {name=p3 lab=BY2}
C {iopin.sym} -300 -280 0 1 {name=p4 lab=BY4}
C {iopin.sym} -300 -240 0 1 {name=p5 lab=BY8}
C {iopin.sym} -300 -200 0 1 {name=p6 lab=BYT}
C {iopin.sym} -300 -160 0 1 {name=p7 lab=BUFO}
T {Cu = 13.4 um square, 271.5 fF at typical
(1.5 fF/um2 and 0.04 fF/um of edge)} -300 -500 0 0 0.2 0.2 {}
T {CY1} 0 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=CY1_0 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 0 {name=l8 lab=SUM}
C {lab_pin.sym} 0 -370 0 0 {name=l9 lab=BY1}
T {CY2} 60 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 60 -400 0 0 {name=CY2_0 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 -430 0 0 {name=l10 lab=SUM}
C {lab_pin.sym} 60 -370 0 0 {name=l11 lab=BY2}
C {sg13g2_pr/cap_cmim.sym} 120 -400 0 0 {name=CY2_1 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -430 0 0 {name=l12 lab=SUM}
C {lab_pin.sym} 120 -370 0 0 {name=l13 lab=BY2}
T {CY4} 180 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 180 -400 0 0 {name=CY4_0 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 -430 0 0 {name=l14 lab=SUM}
C {lab_pin.sym} 180 -370 0 0 {name=l15 lab=BY4}
C {sg13g2_pr/cap_cmim.sym} 240 -400 0 0 {name=CY4_1 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -430 0 0 {name=l16 lab=SUM}
C {lab_pin.sym} 240 -370 0 0 {name=l17 lab=BY4}
C {sg13g2_pr/cap_cmim.sym} 300 -400 0 0 {name=CY4_2 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -430 0 0 {name=l18 lab=SUM}
C {lab_pin.sym} 300 -370 0 0 {name=l19 lab=BY4}
C {sg13g2_pr/cap_cmim.sym} 360 -400 0 0 {name=CY4_3 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -430 0 0 {name=l20 lab=SUM}
C {lab_pin.sym} 360 -370 0 0 {name=l21 lab=BY4}
T {CY8} 420 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 -400 0 0 {name=CY8_0 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l22 lab=SUM}
C {lab_pin.sym} 420 -370 0 0 {name=l23 lab=BY8}
C {sg13g2_pr/cap_cmim.sym} 480 -400 0 0 {name=CY8_1 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -430 0 0 {name=l24 lab=SUM}
C {lab_pin.sym} 480 -370 0 0 {name=l25 lab=BY8}
C {sg13g2_pr/cap_cmim.sym} 540 -400 0 0 {name=CY8_2 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 -430 0 0 {name=l26 lab=SUM}
C {lab_pin.sym} 540 -370 0 0 {name=l27 lab=BY8}
C {sg13g2_pr/cap_cmim.sym} 600 -400 0 0 {name=CY8_3 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -430 0 0 {name=l28 lab=SUM}
C {lab_pin.sym} 600 -370 0 0 {name=l29 lab=BY8}
C {sg13g2_pr/cap_cmim.sym} 660 -400 0 0 {name=CY8_4 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 660 -430 0 0 {name=l30 lab=SUM}
C {lab_pin.sym} 660 -370 0 0 {name=l31 lab=BY8}
C {sg13g2_pr/cap_cmim.sym} 720 -400 0 0 {name=CY8_5 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -430 0 0 {name=l32 lab=SUM}
C {lab_pin.sym} 720 -370 0 0 {name=l33 lab=BY8}
C {sg13g2_pr/cap_cmim.sym} 780 -400 0 0 {name=CY8_6 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -430 0 0 {name=l34 lab=SUM}
C {lab_pin.sym} 780 -370 0 0 {name=l35 lab=BY8}
C {sg13g2_pr/cap_cmim.sym} 840 -400 0 0 {name=CY8_7 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -430 0 0 {name=l36 lab=SUM}
C {lab_pin.sym} 840 -370 0 0 {name=l37 lab=BY8}
T {CYT} 900 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -400 0 0 {name=CYT_0 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -430 0 0 {name=l38 lab=SUM}
C {lab_pin.sym} 900 -370 0 0 {name=l39 lab=BYT}
T {CF} 960 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=CF_0 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l40 lab=SUM}
C {lab_pin.sym} 0 -170 0 0 {name=l41 lab=BUFO}
C {sg13g2_pr/cap_cmim.sym} 60 -200 0 0 {name=CF_1 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 -230 0 0 {name=l42 lab=SUM}
C {lab_pin.sym} 60 -170 0 0 {name=l43 lab=BUFO}
C {sg13g2_pr/cap_cmim.sym} 120 -200 0 0 {name=CF_2 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l44 lab=SUM}
C {lab_pin.sym} 120 -170 0 0 {name=l45 lab=BUFO}
C {sg13g2_pr/cap_cmim.sym} 180 -200 0 0 {name=CF_3 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 -230 0 0 {name=l46 lab=SUM}
C {lab_pin.sym} 180 -170 0 0 {name=l47 lab=BUFO}
C {sg13g2_pr/cap_cmim.sym} 240 -200 0 0 {name=CF_4 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -230 0 0 {name=l48 lab=SUM}
C {lab_pin.sym} 240 -170 0 0 {name=l49 lab=BUFO}
C {sg13g2_pr/cap_cmim.sym} 300 -200 0 0 {name=CF_5 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=l50 lab=SUM}
C {lab_pin.sym} 300 -170 0 0 {name=l51 lab=BUFO}
C {sg13g2_pr/cap_cmim.sym} 360 -200 0 0 {name=CF_6 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -230 0 0 {name=l52 lab=SUM}
C {lab_pin.sym} 360 -170 0 0 {name=l53 lab=BUFO}
C {sg13g2_pr/cap_cmim.sym} 420 -200 0 0 {name=CF_7 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l54 lab=SUM}
C {lab_pin.sym} 420 -170 0 0 {name=l55 lab=BUFO}
C {sg13g2_pr/cap_cmim.sym} 480 -200 0 0 {name=CF_8 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -230 0 0 {name=l56 lab=SUM}
C {lab_pin.sym} 480 -170 0 0 {name=l57 lab=BUFO}
C {sg13g2_pr/cap_cmim.sym} 540 -200 0 0 {name=CF_9 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 -230 0 0 {name=l58 lab=SUM}
C {lab_pin.sym} 540 -170 0 0 {name=l59 lab=BUFO}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=CF_10 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -230 0 0 {name=l60 lab=SUM}
C {lab_pin.sym} 600 -170 0 0 {name=l61 lab=BUFO}
C {sg13g2_pr/cap_cmim.sym} 660 -200 0 0 {name=CF_11 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 660 -230 0 0 {name=l62 lab=SUM}
C {lab_pin.sym} 660 -170 0 0 {name=l63 lab=BUFO}
C {sg13g2_pr/cap_cmim.sym} 720 -200 0 0 {name=CF_12 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l64 lab=SUM}
C {lab_pin.sym} 720 -170 0 0 {name=l65 lab=BUFO}
C {sg13g2_pr/cap_cmim.sym} 780 -200 0 0 {name=CF_13 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -230 0 0 {name=l66 lab=SUM}
C {lab_pin.sym} 780 -170 0 0 {name=l67 lab=BUFO}
C {sg13g2_pr/cap_cmim.sym} 840 -200 0 0 {name=CF_14 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -230 0 0 {name=l68 lab=SUM}
C {lab_pin.sym} 840 -170 0 0 {name=l69 lab=BUFO}
C {sg13g2_pr/cap_cmim.sym} 900 -200 0 0 {name=CF_15 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -230 0 0 {name=l70 lab=SUM}
C {lab_pin.sym} 900 -170 0 0 {name=l71 lab=BUFO}
T {CF is drawn in the same array as the CY bank,
so that CF/(CY1 + ... + CYT) holds to the matching of 16 units} 0 -130 0 0 0.2 0.2 {}
