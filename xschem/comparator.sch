v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=vcm}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=vcmi}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=strobe}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=reset}
C {opin.sym} -400 -20 0 0 {name=p7 lab=q}
C {opin.sym} -400 10 0 0 {name=p8 lab=qb}
C {ipin.sym} -400 40 0 0 {name=p9 lab=vbp}
C {iopin.sym} -400 70 0 1 {name=p10 lab=vdd}
C {iopin.sym} -400 100 0 1 {name=p11 lab=vss}
T {level shift} -20 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=7.3e-6 l=7.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=gatep}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=shiftp}
T {80 fF against about 34 fF on the preamp side: 70% of the signal is kept and each input sees about 25 fF} 40 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=7.3e-6 l=7.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l3 lab=gaten}
C {lab_pin.sym} 400 30 0 1 {name=l4 lab=shiftn}
T {matches C1} 440 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 -30 0 1 {name=l5 lab=gatep}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=reset}
C {lab_pin.sym} 820 30 0 1 {name=l7 lab=vcmi}
C {lab_pin.sym} 820 0 0 1 {name=l8 lab=vss}
T {small, so its charge injection stays a fraction of a millivolt} 860 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 lab=gaten}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=reset}
C {lab_pin.sym} 1220 30 0 1 {name=l11 lab=vcmi}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=vss}
T {matches M1} 1260 30 0 0 0.2 0.2 {}
T {input and vcm switches} -20 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=shiftp}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=boostip}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=inp}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=vss}
T {bootstrapped, about 2 kOhm at slow_cold, about 50 ps with the shift load} 60 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 270 0 1 {name=l17 lab=shiftn}
C {lab_pin.sym} 380 300 0 0 {name=l18 lab=boostin}
C {lab_pin.sym} 420 330 0 1 {name=l19 lab=inn}
C {lab_pin.sym} 420 300 0 1 {name=l20 lab=vss}
T {matches M3} 460 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 270 0 1 {name=l21 lab=shiftp}
C {lab_pin.sym} 780 300 0 0 {name=l22 lab=boostcm}
C {lab_pin.sym} 820 330 0 1 {name=l23 lab=vcm}
C {lab_pin.sym} 820 300 0 1 {name=l24 lab=vss}
T {as M3, resets the input side to vcm} 860 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 270 0 1 {name=l25 lab=shiftn}
C {lab_pin.sym} 1180 300 0 0 {name=l26 lab=boostcm}
C {lab_pin.sym} 1220 330 0 1 {name=l27 lab=vcm}
C {lab_pin.sym} 1220 300 0 1 {name=l28 lab=vss}
T {matches M5} 1260 330 0 0 0.2 0.2 {}
T {switch phases} -20 520 0 0 0.3 0.3 {}
T {The input switches close three gate delays after reset falls, once the vcm switches have opened.} -20 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 570 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l30 lab=reset}
C {lab_pin.sym} 20 630 0 1 {name=l31 lab=delay1}
C {lab_pin.sym} 20 600 0 1 {name=l32 lab=vdd}
T {small inverter} 60 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 770 0 1 {name=l33 lab=delay1}
C {lab_pin.sym} -20 800 0 0 {name=l34 lab=reset}
C {lab_pin.sym} 20 830 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l36 lab=vss}
T {small inverter} 60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 570 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l38 lab=delay1}
C {lab_pin.sym} 420 630 0 1 {name=l39 lab=delay2}
C {lab_pin.sym} 420 600 0 1 {name=l40 lab=vdd}
T {small inverter} 460 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 770 0 1 {name=l41 lab=delay2}
C {lab_pin.sym} 380 800 0 0 {name=l42 lab=delay1}
C {lab_pin.sym} 420 830 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=l44 lab=vss}
T {small inverter} 460 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 570 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l46 lab=delay2}
C {lab_pin.sym} 820 630 0 1 {name=l47 lab=delay3}
C {lab_pin.sym} 820 600 0 1 {name=l48 lab=vdd}
T {small inverter} 860 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 770 0 1 {name=l49 lab=delay3}
C {lab_pin.sym} 780 800 0 0 {name=l50 lab=delay2}
C {lab_pin.sym} 820 830 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 820 800 0 1 {name=l52 lab=vss}
T {small inverter} 860 830 0 0 0.2 0.2 {}
T {vcm switch boost, on with delay2 and off with delay1} -20 1020 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 1070 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l54 lab=boostcm}
C {lab_pin.sym} 20 1130 0 1 {name=l55 lab=topcm}
C {lab_pin.sym} 20 1100 0 1 {name=l56 lab=topcm}
T {precharge, well on the top plate} 60 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 1070 0 1 {name=l57 lab=bottomcm}
C {lab_pin.sym} 380 1100 0 0 {name=l58 lab=delay1}
C {lab_pin.sym} 420 1130 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 420 1100 0 1 {name=l60 lab=vss}
T {precharge} 460 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1100 0 0 {name=C3 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1070 0 1 {name=l61 lab=topcm}
C {lab_pin.sym} 800 1130 0 1 {name=l62 lab=bottomcm}
T {38 fF, about eight times the load of two switch gates} 840 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 1070 0 1 {name=l63 lab=bottomcm}
C {lab_pin.sym} 1180 1100 0 0 {name=l64 lab=boostcm}
C {lab_pin.sym} 1220 1130 0 1 {name=l65 lab=vcm}
C {lab_pin.sym} 1220 1100 0 1 {name=l66 lab=vss}
T {bottom plate to vcm} 1260 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1270 0 1 {name=l67 lab=topcm}
C {lab_pin.sym} -20 1300 0 0 {name=l68 lab=midcm}
C {lab_pin.sym} 20 1330 0 1 {name=l69 lab=boostcm}
C {lab_pin.sym} 20 1300 0 1 {name=l70 lab=topcm}
T {top plate to the gates} 60 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 420 1270 0 1 {name=l71 lab=midcm}
C {lab_pin.sym} 380 1300 0 0 {name=l72 lab=delay2}
C {lab_pin.sym} 420 1330 0 1 {name=l73 lab=bottomcm}
C {lab_pin.sym} 420 1300 0 1 {name=l74 lab=vss}
T {minimum size} 460 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1300 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 1270 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 780 1300 0 0 {name=l76 lab=delay2}
C {lab_pin.sym} 820 1330 0 1 {name=l77 lab=midcm}
C {lab_pin.sym} 820 1300 0 1 {name=l78 lab=vdd}
T {minimum size} 860 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 1270 0 1 {name=l79 lab=boostcm}
C {lab_pin.sym} 1180 1300 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 1220 1330 0 1 {name=l81 lab=cascodecm}
C {lab_pin.sym} 1220 1300 0 1 {name=l82 lab=vss}
T {cascode for the discharge} 1260 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1620 1270 0 1 {name=l83 lab=cascodecm}
C {lab_pin.sym} 1580 1300 0 0 {name=l84 lab=delay1}
C {lab_pin.sym} 1620 1330 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1620 1300 0 1 {name=l86 lab=vss}
T {discharge in tens of ps} 1660 1330 0 0 0.2 0.2 {}
T {inp switch boost, on with delay3 and off with delay2} -20 1520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 1570 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l88 lab=boostip}
C {lab_pin.sym} 20 1630 0 1 {name=l89 lab=topip}
C {lab_pin.sym} 20 1600 0 1 {name=l90 lab=topip}
T {precharge, well on the top plate} 60 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 1570 0 1 {name=l91 lab=bottomip}
C {lab_pin.sym} 380 1600 0 0 {name=l92 lab=delay2}
C {lab_pin.sym} 420 1630 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 420 1600 0 1 {name=l94 lab=vss}
T {precharge} 460 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1600 0 0 {name=C4 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1570 0 1 {name=l95 lab=topip}
C {lab_pin.sym} 800 1630 0 1 {name=l96 lab=bottomip}
T {25 fF, about eight times the switch gate load} 840 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 1570 0 1 {name=l97 lab=bottomip}
C {lab_pin.sym} 1180 1600 0 0 {name=l98 lab=boostip}
C {lab_pin.sym} 1220 1630 0 1 {name=l99 lab=inp}
C {lab_pin.sym} 1220 1600 0 1 {name=l100 lab=vss}
T {bottom plate to inp} 1260 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1770 0 1 {name=l101 lab=topip}
C {lab_pin.sym} -20 1800 0 0 {name=l102 lab=midip}
C {lab_pin.sym} 20 1830 0 1 {name=l103 lab=boostip}
C {lab_pin.sym} 20 1800 0 1 {name=l104 lab=topip}
T {top plate to the gate} 60 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 420 1770 0 1 {name=l105 lab=midip}
C {lab_pin.sym} 380 1800 0 0 {name=l106 lab=delay3}
C {lab_pin.sym} 420 1830 0 1 {name=l107 lab=bottomip}
C {lab_pin.sym} 420 1800 0 1 {name=l108 lab=vss}
T {minimum size} 460 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 1770 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 780 1800 0 0 {name=l110 lab=delay3}
C {lab_pin.sym} 820 1830 0 1 {name=l111 lab=midip}
C {lab_pin.sym} 820 1800 0 1 {name=l112 lab=vdd}
T {minimum size} 860 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 1770 0 1 {name=l113 lab=boostip}
C {lab_pin.sym} 1180 1800 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 1220 1830 0 1 {name=l115 lab=cascodeip}
C {lab_pin.sym} 1220 1800 0 1 {name=l116 lab=vss}
T {cascode for the discharge} 1260 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1620 1770 0 1 {name=l117 lab=cascodeip}
C {lab_pin.sym} 1580 1800 0 0 {name=l118 lab=delay2}
C {lab_pin.sym} 1620 1830 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1620 1800 0 1 {name=l120 lab=vss}
T {discharge in tens of ps} 1660 1830 0 0 0.2 0.2 {}
T {inn switch boost, as for inp} -20 2020 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 2070 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} -20 2100 0 0 {name=l122 lab=boostin}
C {lab_pin.sym} 20 2130 0 1 {name=l123 lab=topin}
C {lab_pin.sym} 20 2100 0 1 {name=l124 lab=topin}
T {as M21} 60 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 2070 0 1 {name=l125 lab=bottomin}
C {lab_pin.sym} 380 2100 0 0 {name=l126 lab=delay2}
C {lab_pin.sym} 420 2130 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 420 2100 0 1 {name=l128 lab=vss}
T {as M22} 460 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 2100 0 0 {name=C5 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 2070 0 1 {name=l129 lab=topin}
C {lab_pin.sym} 800 2130 0 1 {name=l130 lab=bottomin}
T {as C4} 840 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 2070 0 1 {name=l131 lab=bottomin}
C {lab_pin.sym} 1180 2100 0 0 {name=l132 lab=boostin}
C {lab_pin.sym} 1220 2130 0 1 {name=l133 lab=inn}
C {lab_pin.sym} 1220 2100 0 1 {name=l134 lab=vss}
T {as M23} 1260 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2300 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 2270 0 1 {name=l135 lab=topin}
C {lab_pin.sym} -20 2300 0 0 {name=l136 lab=midin}
C {lab_pin.sym} 20 2330 0 1 {name=l137 lab=boostin}
C {lab_pin.sym} 20 2300 0 1 {name=l138 lab=topin}
T {as M24} 60 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2300 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 420 2270 0 1 {name=l139 lab=midin}
C {lab_pin.sym} 380 2300 0 0 {name=l140 lab=delay3}
C {lab_pin.sym} 420 2330 0 1 {name=l141 lab=bottomin}
C {lab_pin.sym} 420 2300 0 1 {name=l142 lab=vss}
T {minimum size} 460 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2300 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 2270 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 780 2300 0 0 {name=l144 lab=delay3}
C {lab_pin.sym} 820 2330 0 1 {name=l145 lab=midin}
C {lab_pin.sym} 820 2300 0 1 {name=l146 lab=vdd}
T {minimum size} 860 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2300 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 2270 0 1 {name=l147 lab=boostin}
C {lab_pin.sym} 1180 2300 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 1220 2330 0 1 {name=l149 lab=cascodein}
C {lab_pin.sym} 1220 2300 0 1 {name=l150 lab=vss}
T {as M27} 1260 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2300 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1620 2270 0 1 {name=l151 lab=cascodein}
C {lab_pin.sym} 1580 2300 0 0 {name=l152 lab=delay2}
C {lab_pin.sym} 1620 2330 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 1620 2300 0 1 {name=l154 lab=vss}
T {as M28} 1660 2330 0 0 0.2 0.2 {}
T {preamplifier} 1980 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M37 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2020 -30 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l156 lab=vbp}
C {lab_pin.sym} 2020 30 0 1 {name=l157 lab=tail}
C {lab_pin.sym} 2020 0 0 1 {name=l158 lab=vdd}
T {twice the 2u/1u bias diode, 20 uA} 2060 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=M38 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 2020 270 0 1 {name=l159 lab=tail}
C {lab_pin.sym} 1980 300 0 0 {name=l160 lab=gatep}
C {lab_pin.sym} 2020 330 0 1 {name=l161 lab=preampn}
C {lab_pin.sym} 2020 300 0 1 {name=l162 lab=tail}
T {3 um2 for 1.8 mV pair sigma; larger gates lose more in the capacitive divider than they gain} 2060 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=M39 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 2420 270 0 1 {name=l163 lab=tail}
C {lab_pin.sym} 2380 300 0 0 {name=l164 lab=gaten}
C {lab_pin.sym} 2420 330 0 1 {name=l165 lab=preampp}
C {lab_pin.sym} 2420 300 0 1 {name=l166 lab=tail}
T {matches M38} 2460 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M40 l=3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2020 570 0 1 {name=l167 lab=preampn}
C {lab_pin.sym} 1980 600 0 0 {name=l168 lab=vdd}
C {lab_pin.sym} 2020 630 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l170 lab=vss}
T {triode load near 30 kOhm: preamp gain near 4 and outputs near 0.3 V, low enough for the PMOS latch} 2060 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=M41 l=3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2420 570 0 1 {name=l171 lab=preampp}
C {lab_pin.sym} 2380 600 0 0 {name=l172 lab=vdd}
C {lab_pin.sym} 2420 630 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 2420 600 0 1 {name=l174 lab=vss}
T {matches M40} 2460 630 0 0 0.2 0.2 {}
T {strobed latch, reset while strobe is high} 1980 820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=M42 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2020 870 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1980 900 0 0 {name=l176 lab=strobe}
C {lab_pin.sym} 2020 930 0 1 {name=l177 lab=latchtail}
C {lab_pin.sym} 2020 900 0 1 {name=l178 lab=vdd}
T {clocked tail, wide for a fast start} 2060 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=M43 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2020 1170 0 1 {name=l179 lab=latchtail}
C {lab_pin.sym} 1980 1200 0 0 {name=l180 lab=preampn}
C {lab_pin.sym} 2020 1230 0 1 {name=l181 lab=sidep}
C {lab_pin.sym} 2020 1200 0 1 {name=l182 lab=vdd}
T {2 um2; with the preamp gain of about 4 it adds 1.2 mV sigma at the input} 2060 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=M44 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2420 1170 0 1 {name=l183 lab=latchtail}
C {lab_pin.sym} 2380 1200 0 0 {name=l184 lab=preampp}
C {lab_pin.sym} 2420 1230 0 1 {name=l185 lab=siden}
C {lab_pin.sym} 2420 1200 0 1 {name=l186 lab=vdd}
T {matches M43} 2460 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=M45 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 2020 1470 0 1 {name=l187 lab=sidep}
C {lab_pin.sym} 1980 1500 0 0 {name=l188 lab=latchn}
C {lab_pin.sym} 2020 1530 0 1 {name=l189 lab=latchp}
C {lab_pin.sym} 2020 1500 0 1 {name=l190 lab=vdd}
T {0.6 um2: at minimum size the latch pairs alone gave 3.5 mV sigma at the input} 2060 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1500 0 0 {name=M46 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 2420 1470 0 1 {name=l191 lab=siden}
C {lab_pin.sym} 2380 1500 0 0 {name=l192 lab=latchp}
C {lab_pin.sym} 2420 1530 0 1 {name=l193 lab=latchn}
C {lab_pin.sym} 2420 1500 0 1 {name=l194 lab=vdd}
T {matches M45} 2460 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=M47 l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2020 1770 0 1 {name=l195 lab=latchp}
C {lab_pin.sym} 1980 1800 0 0 {name=l196 lab=latchn}
C {lab_pin.sym} 2020 1830 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 2020 1800 0 1 {name=l198 lab=vss}
T {1.6 um2: this pair sets most of the latch offset, since it decides once the outputs pass its threshold} 2060 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1800 0 0 {name=M48 l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2420 1770 0 1 {name=l199 lab=latchn}
C {lab_pin.sym} 2380 1800 0 0 {name=l200 lab=latchp}
C {lab_pin.sym} 2420 1830 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 2420 1800 0 1 {name=l202 lab=vss}
T {matches M47} 2460 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 900 0 0 {name=M49 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2820 870 0 1 {name=l203 lab=latchp}
C {lab_pin.sym} 2780 900 0 0 {name=l204 lab=strobe}
C {lab_pin.sym} 2820 930 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 2820 900 0 1 {name=l206 lab=vss}
T {reset} 2860 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 900 0 0 {name=M50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3220 870 0 1 {name=l207 lab=latchn}
C {lab_pin.sym} 3180 900 0 0 {name=l208 lab=strobe}
C {lab_pin.sym} 3220 930 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 3220 900 0 1 {name=l210 lab=vss}
T {reset} 3260 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=M51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2820 1170 0 1 {name=l211 lab=sidep}
C {lab_pin.sym} 2780 1200 0 0 {name=l212 lab=strobe}
C {lab_pin.sym} 2820 1230 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 2820 1200 0 1 {name=l214 lab=vss}
T {reset} 2860 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1200 0 0 {name=M52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3220 1170 0 1 {name=l215 lab=siden}
C {lab_pin.sym} 3180 1200 0 0 {name=l216 lab=strobe}
C {lab_pin.sym} 3220 1230 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 3220 1200 0 1 {name=l218 lab=vss}
T {reset} 3260 1230 0 0 0.2 0.2 {}
T {SR latch, set by latchp and cleared by latchn} 2780 1420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1500 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2820 1470 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 2780 1500 0 0 {name=l220 lab=latchp}
C {lab_pin.sym} 2820 1530 0 1 {name=l221 lab=setb}
C {lab_pin.sym} 2820 1500 0 1 {name=l222 lab=vdd}
T {small inverter} 2860 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1800 0 0 {name=M54 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2820 1770 0 1 {name=l223 lab=setb}
C {lab_pin.sym} 2780 1800 0 0 {name=l224 lab=latchp}
C {lab_pin.sym} 2820 1830 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 2820 1800 0 1 {name=l226 lab=vss}
T {small inverter} 2860 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1500 0 0 {name=M55 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3220 1470 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 3180 1500 0 0 {name=l228 lab=latchn}
C {lab_pin.sym} 3220 1530 0 1 {name=l229 lab=resetb}
C {lab_pin.sym} 3220 1500 0 1 {name=l230 lab=vdd}
T {matches M53} 3260 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1800 0 0 {name=M56 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3220 1770 0 1 {name=l231 lab=resetb}
C {lab_pin.sym} 3180 1800 0 0 {name=l232 lab=latchn}
C {lab_pin.sym} 3220 1830 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 3220 1800 0 1 {name=l234 lab=vss}
T {matches M54} 3260 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2100 0 0 {name=M57 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2820 2070 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 2780 2100 0 0 {name=l236 lab=setb}
C {lab_pin.sym} 2820 2130 0 1 {name=l237 lab=q}
C {lab_pin.sym} 2820 2100 0 1 {name=l238 lab=vdd}
T {NAND, drives the DAC logic} 2860 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 2100 0 0 {name=M58 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3220 2070 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 3180 2100 0 0 {name=l240 lab=qb}
C {lab_pin.sym} 3220 2130 0 1 {name=l241 lab=q}
C {lab_pin.sym} 3220 2100 0 1 {name=l242 lab=vdd}
T {NAND} 3260 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2400 0 0 {name=M59 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2820 2370 0 1 {name=l243 lab=q}
C {lab_pin.sym} 2780 2400 0 0 {name=l244 lab=setb}
C {lab_pin.sym} 2820 2430 0 1 {name=l245 lab=stackq}
C {lab_pin.sym} 2820 2400 0 1 {name=l246 lab=vss}
T {NAND} 2860 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 2400 0 0 {name=M60 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3220 2370 0 1 {name=l247 lab=stackq}
C {lab_pin.sym} 3180 2400 0 0 {name=l248 lab=qb}
C {lab_pin.sym} 3220 2430 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 3220 2400 0 1 {name=l250 lab=vss}
T {NAND} 3260 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2700 0 0 {name=M61 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2820 2670 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 2780 2700 0 0 {name=l252 lab=resetb}
C {lab_pin.sym} 2820 2730 0 1 {name=l253 lab=qb}
C {lab_pin.sym} 2820 2700 0 1 {name=l254 lab=vdd}
T {NAND} 2860 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 2700 0 0 {name=M62 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3220 2670 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 3180 2700 0 0 {name=l256 lab=q}
C {lab_pin.sym} 3220 2730 0 1 {name=l257 lab=qb}
C {lab_pin.sym} 3220 2700 0 1 {name=l258 lab=vdd}
T {NAND} 3260 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3000 0 0 {name=M63 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2820 2970 0 1 {name=l259 lab=qb}
C {lab_pin.sym} 2780 3000 0 0 {name=l260 lab=resetb}
C {lab_pin.sym} 2820 3030 0 1 {name=l261 lab=stackqb}
C {lab_pin.sym} 2820 3000 0 1 {name=l262 lab=vss}
T {NAND} 2860 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 3000 0 0 {name=M64 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3220 2970 0 1 {name=l263 lab=stackqb}
C {lab_pin.sym} 3180 3000 0 0 {name=l264 lab=q}
C {lab_pin.sym} 3220 3030 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 3220 3000 0 1 {name=l266 lab=vss}
T {NAND} 3260 3030 0 0 0.2 0.2 {}
