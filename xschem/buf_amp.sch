v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 1 {name=p1 lab=INP}
C {ipin.sym} -300 -360 0 1 {name=p2 lab=INN}
C {opin.sym} -300 -320 0 0 {name=p3 lab=OUT}
C {iopin.sym} -300 -280 0 1 {name=p4 lab=IBB}
C {iopin.sym} -300 -240 0 1 {name=p5 lab=VDD}
C {iopin.sym} -300 -200 0 1 {name=p6 lab=VSS}
T {bias} 0 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M1 l=2u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l7 lab=IBB}
C {lab_pin.sym} 20 -430 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 20 -370 0 1 {name=l10 lab=IBB}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=M2 l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -400 0 0 {name=l11 lab=IBB}
C {lab_pin.sym} 220 -430 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 220 -400 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 220 -370 0 1 {name=l14 lab=NB}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M3 l=8u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l15 lab=NB}
C {lab_pin.sym} 220 -230 0 1 {name=l16 lab=NB}
C {lab_pin.sym} 220 -200 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 220 -170 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M4 l=8u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l19 lab=NB}
C {lab_pin.sym} 420 -230 0 1 {name=l20 lab=TAIL}
C {lab_pin.sym} 420 -200 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 420 -170 0 1 {name=l22 lab=VSS}
T {diode for the 10 uA of IBB,
in 2 um fingers as M2} 0 -340 0 0 0.2 0.2 {}
T {4 uA each from 4 um x 8 um fingers,
long for output resistance} 200 -140 0 0 0.2 0.2 {}
T {input stage} 600 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M5 l=8u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l23 lab=INP}
C {lab_pin.sym} 620 -230 0 1 {name=l24 lab=Y}
C {lab_pin.sym} 620 -200 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 620 -170 0 1 {name=l26 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=M6 l=8u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l27 lab=INN}
C {lab_pin.sym} 820 -230 0 1 {name=l28 lab=X}
C {lab_pin.sym} 820 -200 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 820 -170 0 1 {name=l30 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M7 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l31 lab=X}
C {lab_pin.sym} 620 -430 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 620 -400 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 620 -370 0 1 {name=l34 lab=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=M8 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=l35 lab=X}
C {lab_pin.sym} 820 -430 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 820 -400 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 820 -370 0 1 {name=l38 lab=Y}
T {weak inversion at 2 uA, 128 um2 each
for 0.5 mV offset sigma, L = 8u for gain} 600 -140 0 0 0.2 0.2 {}
T {W/L = 4 keeps X high, so the pair
stays saturated at ss 85 C} 600 -460 0 0 0.2 0.2 {}
T {output stage} 1000 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=M9 l=0.5u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -400 0 0 {name=l39 lab=Y}
C {lab_pin.sym} 1020 -430 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 1020 -400 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1020 -370 0 1 {name=l42 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=M10 l=8u w=192u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l43 lab=NB}
C {lab_pin.sym} 1020 -230 0 1 {name=l44 lab=OUT}
C {lab_pin.sym} 1020 -200 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1020 -170 0 1 {name=l46 lab=VSS}
T {96 uA for the load pole of CX128,
sized so that Y sits at X} 1040 -460 0 0 0.2 0.2 {}
T {24 tail units, 96 uA} 1040 -140 0 0 0.2 0.2 {}
T {compensation} 1300 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -400 0 0 {name=R1 w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -430 0 0 {name=l47 lab=Y}
C {lab_pin.sym} 1300 -370 0 0 {name=l48 lab=YC}
C {sg13g2_pr/cap_cmim.sym} 1300 -250 0 0 {name=C1 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -280 0 0 {name=l49 lab=YC}
C {lab_pin.sym} 1300 -220 0 0 {name=l50 lab=OUT}
T {10k puts the Miller zero in the left
half plane, near 7 MHz} 1340 -430 0 0 0.2 0.2 {}
T {2.5 pF for a GBW near 1.5 MHz at ss 85 C} 1340 -270 0 0 0.2 0.2 {}
T {wires} 0 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 100 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l51 lab=Y}
C {lab_pin.sym} 0 130 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 100 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 100 70 0 0 {name=l53 lab=X}
C {lab_pin.sym} 100 130 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 100 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 70 0 0 {name=l55 lab=TAIL}
C {lab_pin.sym} 200 130 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 100 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 70 0 0 {name=l57 lab=NB}
C {lab_pin.sym} 300 130 0 0 {name=l58 lab=VSS}
