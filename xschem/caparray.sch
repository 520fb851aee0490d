v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MIM top plates on the OTA inputs, bottom plates on the driven nodes} -280 -400 0 0 0.3 0.3 {}
T {8 fF unit, 2.26 um square (8.03 fF typical in the kit model)} -280 -370 0 0 0.3 0.3 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=c1p}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=c2p}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=c1n}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=c2n}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=topp}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=topn}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1P[10:0] model=cap_cmim w=2.26e-6 l=2.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=topp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=c1p}
T {C1, 11 units} 20 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=C2P[13:0] model=cap_cmim w=2.26e-6 l=2.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -30 0 0 {name=l3 lab=topp}
C {lab_pin.sym} 160 30 0 0 {name=l4 lab=c2p}
T {C2, 14 units} 180 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=C1N[10:0] model=cap_cmim w=2.26e-6 l=2.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=topn}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=c1n}
T {C1, 11 units} 340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C2N[13:0] model=cap_cmim w=2.26e-6 l=2.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l7 lab=topn}
C {lab_pin.sym} 480 30 0 0 {name=l8 lab=c2n}
T {C2, 14 units} 500 -10 0 0 0.2 0.2 {}
