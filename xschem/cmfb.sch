v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Steady state: cmctl - vbcm = output common mode - vcm, so vbcm must be the cmctl that balances the OTA.
Each amplify phase removes Cs/(Cs + Cc) = 3/4 of the common-mode error, so a start from zero settles in a few cycles.} -400 -460 0 0 0.25 0.25 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=outn}
C {opin.sym} -340 -340 0 0 {name=p3 lab=cmctl}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=vcm}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=vbcm}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=phs}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=phsb}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=pha}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=phab}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=vss}

T {sense capacitors Cc, always connected} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCP[1:0] model=cap_cmim w=2.26e-6 l=2.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=cmctl}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=CCN[1:0] model=cap_cmim w=2.26e-6 l=2.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -30 0 0 {name=l3 lab=cmctl}
C {lab_pin.sym} 160 30 0 0 {name=l4 lab=outn}
T {2 units (16 fF) a side. Against about 0.3 pF of source gates on cmctl this still closes the loop while sampling} 200 0 0 0 0.2 0.2 {}

T {refreshed capacitors Cs} 0 100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=CSP[5:0] model=cap_cmim w=2.26e-6 l=2.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l5 lab=top}
C {lab_pin.sym} 0 190 0 0 {name=l6 lab=botp}
C {sg13g2_pr/cap_cmim.sym} 160 160 0 0 {name=CSN[5:0] model=cap_cmim w=2.26e-6 l=2.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 130 0 0 {name=l7 lab=top}
C {lab_pin.sym} 160 190 0 0 {name=l8 lab=botn}
T {6 units a side, three times Cc. The top plates of both sides always meet the same node, so they share one node and one pair of switches} 200 160 0 0 0.2 0.2 {}

T {top plates: vbcm while sampling, cmctl while amplifying} 0 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=Ss l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=top}
C {lab_pin.sym} -20 340 0 0 {name=l10 lab=phsb}
C {lab_pin.sym} 20 310 0 0 {name=l11 lab=vbcm}
C {lab_pin.sym} 20 340 0 0 {name=l12 lab=vdd}
T {PMOS alone: vbcm and cmctl sit 0.45 to 0.55 V below vdd at every corner, where an NMOS has no overdrive} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 340 0 0 {name=Sa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 320 370 0 0 {name=l13 lab=top}
C {lab_pin.sym} 280 340 0 0 {name=l14 lab=phab}
C {lab_pin.sym} 320 310 0 0 {name=l15 lab=cmctl}
C {lab_pin.sym} 320 340 0 0 {name=l16 lab=vdd}
T {matches Ss} 340 350 0 0 0.2 0.2 {}

T {Bottom plates sit near mid-rail, so each switch is a transmission gate. On-resistance at slow_cold (1.08 V, -20 C),
n 1u/0.13u with p 2u/0.13u: 79 kohm at 0.54 V, 15 kohm at 0.45 V, 10 kohm at 0.66 V. With 48 fF the worst time constant is 3.8 ns.} 0 440 0 0 0.2 0.2 {}
T {bottom plates to vcm (phs)} 0 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=S1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 550 0 0 {name=lS1nd lab=botp}
C {lab_pin.sym} 20 610 0 0 {name=lS1ns lab=vcm}
C {lab_pin.sym} -20 580 0 0 {name=lS1ng lab=phs}
C {lab_pin.sym} 20 580 0 0 {name=lS1nb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 580 0 0 {name=S1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 220 610 0 0 {name=lS1pd lab=botp}
C {lab_pin.sym} 220 550 0 0 {name=lS1ps lab=vcm}
C {lab_pin.sym} 180 580 0 0 {name=lS1pg lab=phsb}
C {lab_pin.sym} 220 580 0 0 {name=lS1pb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 580 0 0 {name=S2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 550 0 0 {name=lS2nd lab=botn}
C {lab_pin.sym} 420 610 0 0 {name=lS2ns lab=vcm}
C {lab_pin.sym} 380 580 0 0 {name=lS2ng lab=phs}
C {lab_pin.sym} 420 580 0 0 {name=lS2nb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 580 0 0 {name=S2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 610 0 0 {name=lS2pd lab=botn}
C {lab_pin.sym} 620 550 0 0 {name=lS2ps lab=vcm}
C {lab_pin.sym} 580 580 0 0 {name=lS2pg lab=phsb}
C {lab_pin.sym} 620 580 0 0 {name=lS2pb lab=vdd}

T {bottom plates to the outputs (pha)} 0 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=S3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 750 0 0 {name=lS3nd lab=botp}
C {lab_pin.sym} 20 810 0 0 {name=lS3ns lab=outp}
C {lab_pin.sym} -20 780 0 0 {name=lS3ng lab=pha}
C {lab_pin.sym} 20 780 0 0 {name=lS3nb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 780 0 0 {name=S3p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 220 810 0 0 {name=lS3pd lab=botp}
C {lab_pin.sym} 220 750 0 0 {name=lS3ps lab=outp}
C {lab_pin.sym} 180 780 0 0 {name=lS3pg lab=phab}
C {lab_pin.sym} 220 780 0 0 {name=lS3pb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 780 0 0 {name=S4n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 750 0 0 {name=lS4nd lab=botn}
C {lab_pin.sym} 420 810 0 0 {name=lS4ns lab=outn}
C {lab_pin.sym} 380 780 0 0 {name=lS4ng lab=pha}
C {lab_pin.sym} 420 780 0 0 {name=lS4nb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 780 0 0 {name=S4p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 810 0 0 {name=lS4pd lab=botn}
C {lab_pin.sym} 620 750 0 0 {name=lS4ps lab=outn}
C {lab_pin.sym} 580 780 0 0 {name=lS4pg lab=phab}
C {lab_pin.sym} 620 780 0 0 {name=lS4pb lab=vdd}
