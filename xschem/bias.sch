v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 1 {name=p1 lab=IBIAS}
C {iopin.sym} -200 -160 0 1 {name=p2 lab=IBC}
C {iopin.sym} -200 -120 0 1 {name=p3 lab=IBB}
C {iopin.sym} -200 -80 0 1 {name=p4 lab=VDD}
C {iopin.sym} -200 -40 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 20 -130 0 1 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 -100 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -70 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 220 -130 0 1 {name=l6 lab=IBC}
C {lab_pin.sym} 220 -100 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 -70 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l9 lab=IBIAS}
C {lab_pin.sym} 420 -130 0 1 {name=l10 lab=IBB}
C {lab_pin.sym} 420 -100 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 -70 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 -300 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l13 lab=IBIAS}
C {lab_pin.sym} 0 -270 0 0 {name=l14 lab=VSS}
T {IBIAS 10 uA in, one to one out; L = 2u for
matching and output resistance, 0.2 V at the drains
leaves the PMOS diodes above them room at 1.08 V} 0 -60 0 0 0.2 0.2 {}
T {gate line} 30 -310 0 0 0.2 0.2 {}
