v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=vin}
C {opin.sym} -300 -70 0 0 {name=p2 lab=vout}
C {opin.sym} -300 80 0 0 {name=p7 lab=gate}
C {ipin.sym} -300 -40 0 0 {name=p3 lab=en}
C {ipin.sym} -300 -10 0 0 {name=p4 lab=enb}
C {iopin.sym} -300 20 0 1 {name=p5 lab=vdd}
C {iopin.sym} -300 50 0 1 {name=p6 lab=vss}
T {switch} -20 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vout}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vin}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {about 0.4 kOhm at vcm + 0.2 V at slow_cold; gate and junction load kept under a tenth of the boost capacitor} 60 30 0 0 0.2 0.2 {}
T {boost capacitor and precharge} 280 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=top}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=top}
T {well on the top plate, which never falls below vdd once charged} 360 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=bottom}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {precharge in far less than a phase} 660 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C1 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l13 lab=top}
C {lab_pin.sym} 900 30 0 1 {name=l14 lab=bottom}
T {about 400 fF, so the switch keeps about 0.84 vdd of gate drive after sharing with the gate load and C2} 940 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l39 lab=bottom}
C {lab_pin.sym} 1500 30 0 1 {name=l40 lab=gate}
T {about 54 fF, near the gate load: as the gate rises it gives back to the bottom plate the charge that the top plate lends it, so the bottom plate stays near vss until M4 turns on} 1540 30 0 0 0.2 0.2 {}
T {Not to vss or to vin: a capacitor to vss loads vin (the OTA output for a flip switch) and slows settling, and an NMOS clamp to vin on en lifts the bottom plate ahead of the gate and overstresses M2 and M5.} 1540 60 0 0 0.2 0.2 {}
T {boost path} -20 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 270 0 1 {name=l15 lab=bottom}
C {lab_pin.sym} -20 300 0 0 {name=l16 lab=gate}
C {lab_pin.sym} 20 330 0 1 {name=l17 lab=vin}
C {lab_pin.sym} 20 300 0 1 {name=l18 lab=vss}
T {lifts the bottom plate to vin within about 0.2 ns} 60 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 320 270 0 1 {name=l19 lab=top}
C {lab_pin.sym} 280 300 0 0 {name=l20 lab=mid}
C {lab_pin.sym} 320 330 0 1 {name=l21 lab=gate}
C {lab_pin.sym} 320 300 0 1 {name=l22 lab=top}
T {passes the top plate to the gate} 360 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 270 0 1 {name=l23 lab=mid}
C {lab_pin.sym} 580 300 0 0 {name=l24 lab=en}
C {lab_pin.sym} 620 330 0 1 {name=l25 lab=bottom}
C {lab_pin.sym} 620 300 0 1 {name=l26 lab=vss}
T {holds M5 on with a full vdd of gate drive} 660 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 920 270 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 880 300 0 0 {name=l28 lab=en}
C {lab_pin.sym} 920 330 0 1 {name=l29 lab=mid}
C {lab_pin.sym} 920 300 0 1 {name=l30 lab=vdd}
T {minimum size} 960 330 0 0 0.2 0.2 {}
T {gate discharge} -20 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 570 0 1 {name=l31 lab=gate}
C {lab_pin.sym} -20 600 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l33 lab=cascode}
C {lab_pin.sym} 20 600 0 1 {name=l34 lab=vss}
T {cascode keeps M9 below vdd while the gate sits at vdd + vin} 60 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 570 0 1 {name=l35 lab=cascode}
C {lab_pin.sym} 280 600 0 0 {name=l36 lab=enb}
C {lab_pin.sym} 320 630 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l38 lab=vss}
T {turns the switch off in about 0.1 ns} 360 630 0 0 0.2 0.2 {}
