v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 1 {name=p1 lab=TOP}
C {iopin.sym} -400 -360 0 1 {name=p2 lab=B1}
C {iopin.sym} -400 -320 0 1 {name=p3 lab=B2}
C {iopin.sym} -400 -280 0 1 {name=p4 lab=B4}
C {iopin.sym} -400 -240 0 1 {name=p5 lab=B8}
C {iopin.sym} -400 -200 0 1 {name=p6 lab=B16}
C {iopin.sym} -400 -160 0 1 {name=p7 lab=B32}
C {iopin.sym} -400 -120 0 1 {name=p8 lab=B64}
C {iopin.sym} -400 -80 0 1 {name=p9 lab=B128}
C {iopin.sym} -400 -40 0 1 {name=p10 lab=BH}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=C1 model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=TOP}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=B1}
C {sg13g2_pr/cap_cmim.sym} 100 -300 0 0 {name=C2[1:0] model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -330 0 0 {name=l3 lab=TOP}
C {lab_pin.sym} 100 -270 0 0 {name=l4 lab=B2}
C {sg13g2_pr/cap_cmim.sym} 200 -300 0 0 {name=C4[3:0] model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -330 0 0 {name=l5 lab=TOP}
C {lab_pin.sym} 200 -270 0 0 {name=l6 lab=B4}
C {sg13g2_pr/cap_cmim.sym} 300 -300 0 0 {name=C8[7:0] model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 0 {name=l7 lab=TOP}
C {lab_pin.sym} 300 -270 0 0 {name=l8 lab=B8}
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=C16[15:0] model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 0 {name=l9 lab=TOP}
C {lab_pin.sym} 400 -270 0 0 {name=l10 lab=B16}
C {sg13g2_pr/cap_cmim.sym} 0 -150 0 0 {name=C32[31:0] model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -180 0 0 {name=l11 lab=TOP}
C {lab_pin.sym} 0 -120 0 0 {name=l12 lab=B32}
C {sg13g2_pr/cap_cmim.sym} 100 -150 0 0 {name=C64[63:0] model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -180 0 0 {name=l13 lab=TOP}
C {lab_pin.sym} 100 -120 0 0 {name=l14 lab=B64}
C {sg13g2_pr/cap_cmim.sym} 200 -150 0 0 {name=C128[127:0] model=cap_cmim w=13.4e-6 l=13.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -180 0 0 {name=l15 lab=TOP}
C {lab_pin.sym} 200 -120 0 0 {name=l16 lab=B128}
C {sg13g2_pr/cap_cmim.sym} 300 -150 0 0 {name=CH model=cap_cmim w=2.325e-6 l=2.325e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -180 0 0 {name=l17 lab=TOP}
C {lab_pin.sym} 300 -120 0 0 {name=l18 lab=BH}
T {Cu 13.4 um square, 271.5 fF: Ct near 70 pF sets the kT/C floor and the drift on TOP} 0 -450 0 0 0.2 0.2 {}
T {CXH 2.325 um square, 8.48 fF = Cu/32, the zero shift} 300 -100 0 0 0.2 0.2 {}
T {one unit a device, so that each draws its own mismatch} 0 -60 0 0 0.2 0.2 {}
