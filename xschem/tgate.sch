v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driver} 0 -300 0 0 0.3 0.3 {}
T {switch} 400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=EN}
C {iopin.sym} -200 -160 0 1 {name=p2 lab=A}
C {iopin.sym} -200 -120 0 1 {name=p3 lab=B}
C {iopin.sym} -200 -80 0 1 {name=p4 lab=VDD}
C {iopin.sym} -200 -40 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=EN}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -170 0 1 {name=l4 lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -80 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 20 -110 0 1 {name=l6 lab=ENB}
C {lab_pin.sym} 20 -80 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -50 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l9 lab=ENB}
C {lab_pin.sym} 220 -230 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 220 -200 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 220 -170 0 1 {name=l12 lab=ENN}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -80 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -80 0 0 {name=l13 lab=ENB}
C {lab_pin.sym} 220 -110 0 1 {name=l14 lab=ENN}
C {lab_pin.sym} 220 -80 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 -50 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -80 0 0 {name=M5 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -80 0 0 {name=l17 lab=ENN}
C {lab_pin.sym} 440 -110 0 1 {name=l18 lab=A}
C {lab_pin.sym} 440 -80 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 440 -50 0 1 {name=l20 lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -200 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -200 0 0 {name=l21 lab=ENB}
C {lab_pin.sym} 440 -230 0 1 {name=l22 lab=A}
C {lab_pin.sym} 440 -200 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 440 -170 0 1 {name=l24 lab=B}
T {minimum length, driver only} 40 -140 0 0 0.2 0.2 {}
T {NMOS half wide: at VCM, ss -40 C, 1.08 V
it alone conducts (9.6k at 8u, 30k at 4u)} 470 -100 0 0 0.2 0.2 {}
T {PMOS half carries VRP} 470 -220 0 0 0.2 0.2 {}
