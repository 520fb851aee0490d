v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=vcmi}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=gsp}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=gsn}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=gshort}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=phe}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=strobe}
C {opin.sym} -400 -160 0 0 {name=p9 lab=q}
C {opin.sym} -400 -130 0 0 {name=p10 lab=qb}
C {opin.sym} -400 -100 0 0 {name=p11 lab=gpp}
C {opin.sym} -400 -70 0 0 {name=p12 lab=gnp}
C {opin.sym} -400 -40 0 0 {name=p13 lab=gpn}
C {opin.sym} -400 -10 0 0 {name=p14 lab=gnn}
C {ipin.sym} -400 20 0 0 {name=p15 lab=vbp}
C {iopin.sym} -400 50 0 1 {name=p16 lab=vdd}
C {iopin.sym} -400 80 0 1 {name=p17 lab=vss}
T {level shift, preamp side to vcmi on the early phase} -20 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=gatep}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=phe}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vcmi}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {same kind, level and gate as the MDAC top-plate switch, sized with M3 and C1 to match its time constant} 60 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=gaten}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=phe}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vcmi}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {matches M1} 460 30 0 0 0.2 0.2 {}
T {level shift, input side} -20 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M3 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=sidep}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=gsp}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=inp}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=vss}
T {on the gate of the sampling bootstrap, so its RC follows the bottom-plate switch} 60 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M4 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 420 270 0 1 {name=l13 lab=siden}
C {lab_pin.sym} 380 300 0 0 {name=l14 lab=gsn}
C {lab_pin.sym} 420 330 0 1 {name=l15 lab=inn}
C {lab_pin.sym} 420 300 0 1 {name=l16 lab=vss}
T {matches M3} 460 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 270 0 1 {name=l17 lab=sidep}
C {lab_pin.sym} 780 300 0 0 {name=l18 lab=gshort}
C {lab_pin.sym} 820 330 0 1 {name=l19 lab=siden}
C {lab_pin.sym} 820 300 0 1 {name=l20 lab=vss}
T {settles the short in about 0.3 ns, well before the strobe} 860 330 0 0 0.2 0.2 {}
T {preamplifier} -20 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M6 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 20 570 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 20 630 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 20 600 0 1 {name=l24 lab=vdd}
T {30 uA from the OTA tail line (5 uA/um at L = 1 um)} 60 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M7 l=0.3u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 420 570 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 380 600 0 0 {name=l26 lab=gatep}
C {lab_pin.sym} 420 630 0 1 {name=l27 lab=drainp}
C {lab_pin.sym} 420 600 0 1 {name=l28 lab=tail}
T {near weak inversion for gm/I, with a gate capacitance a third of C1} 460 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M8 l=0.3u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 820 570 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 780 600 0 0 {name=l30 lab=gaten}
C {lab_pin.sym} 820 630 0 1 {name=l31 lab=drainn}
C {lab_pin.sym} 820 600 0 1 {name=l32 lab=tail}
T {matches M7} 860 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M9 l=4.4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 570 0 1 {name=l33 lab=drainp}
C {lab_pin.sym} 1180 600 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1220 630 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l36 lab=vss}
T {triode load of about 14 kOhm, output near 0.2 V at tt and below 0.4 V at slow_hot} 1260 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=M10 l=4.4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 570 0 1 {name=l37 lab=drainn}
C {lab_pin.sym} 1580 600 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1620 630 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l40 lab=vss}
T {matches M9} 1660 630 0 0 0.2 0.2 {}
T {strobed latch, outputs low in reset} -20 820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 870 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l42 lab=strobe}
C {lab_pin.sym} 20 930 0 1 {name=l43 lab=strobeb}
C {lab_pin.sym} 20 900 0 1 {name=l44 lab=vdd}
T {strobe inverter for the tail and the resets} 60 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 870 0 1 {name=l45 lab=strobeb}
C {lab_pin.sym} 380 900 0 0 {name=l46 lab=strobe}
C {lab_pin.sym} 420 930 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 420 900 0 1 {name=l48 lab=vss}
T {strobe inverter} 460 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=M13 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 820 870 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 780 900 0 0 {name=l50 lab=strobeb}
C {lab_pin.sym} 820 930 0 1 {name=l51 lab=ltail}
C {lab_pin.sym} 820 900 0 1 {name=l52 lab=vdd}
T {tail switch, a few mV of drop at the peak current} 860 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M14 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 870 0 1 {name=l53 lab=ltail}
C {lab_pin.sym} 1180 900 0 0 {name=l54 lab=drainn}
C {lab_pin.sym} 1220 930 0 1 {name=l55 lab=sx}
C {lab_pin.sym} 1220 900 0 1 {name=l56 lab=ltail}
T {input pair, L = 0.3 um keeps the 2 nm length mismatch small} 1260 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=M15 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1620 870 0 1 {name=l57 lab=ltail}
C {lab_pin.sym} 1580 900 0 0 {name=l58 lab=drainp}
C {lab_pin.sym} 1620 930 0 1 {name=l59 lab=sy}
C {lab_pin.sym} 1620 900 0 1 {name=l60 lab=ltail}
T {matches M14} 1660 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=M16 l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2020 870 0 1 {name=l61 lab=sx}
C {lab_pin.sym} 1980 900 0 0 {name=l62 lab=gnp}
C {lab_pin.sym} 2020 930 0 1 {name=l63 lab=gnn}
C {lab_pin.sym} 2020 900 0 1 {name=l64 lab=sx}
T {cross-coupled, in its own well against the body effect} 2060 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1050 0 0 {name=M17 l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 1020 0 1 {name=l65 lab=sy}
C {lab_pin.sym} -20 1050 0 0 {name=l66 lab=gnn}
C {lab_pin.sym} 20 1080 0 1 {name=l67 lab=gnp}
C {lab_pin.sym} 20 1050 0 1 {name=l68 lab=sy}
T {matches M16} 60 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1050 0 0 {name=M18 l=0.4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 1020 0 1 {name=l69 lab=gnn}
C {lab_pin.sym} 380 1050 0 0 {name=l70 lab=gnp}
C {lab_pin.sym} 420 1080 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 420 1050 0 1 {name=l72 lab=vss}
T {cross-coupled, long enough to match within about 4 mV} 460 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1050 0 0 {name=M19 l=0.4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 1020 0 1 {name=l73 lab=gnp}
C {lab_pin.sym} 780 1050 0 0 {name=l74 lab=gnn}
C {lab_pin.sym} 820 1080 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 820 1050 0 1 {name=l76 lab=vss}
T {matches M18} 860 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1050 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 1020 0 1 {name=l77 lab=gnn}
C {lab_pin.sym} 1180 1050 0 0 {name=l78 lab=strobeb}
C {lab_pin.sym} 1220 1080 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1220 1050 0 1 {name=l80 lab=vss}
T {reset, so both NMOS drives sit at 0 while the strobe is low} 1260 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1050 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1620 1020 0 1 {name=l81 lab=gnp}
C {lab_pin.sym} 1580 1050 0 0 {name=l82 lab=strobeb}
C {lab_pin.sym} 1620 1080 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1620 1050 0 1 {name=l84 lab=vss}
T {matches M20} 1660 1080 0 0 0.2 0.2 {}
T {PMOS DAC drives} -20 1420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 1470 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l86 lab=gnn}
C {lab_pin.sym} 20 1530 0 1 {name=l87 lab=gpp}
C {lab_pin.sym} 20 1500 0 1 {name=l88 lab=vdd}
T {strong against M23, so gpp falls only once gnn is past about 0.65 V} 60 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=M23 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.238p ad=0.238p ps=2.08u pd=2.08u}
C {lab_pin.sym} 420 1470 0 1 {name=l89 lab=gpp}
C {lab_pin.sym} 380 1500 0 0 {name=l90 lab=gnn}
C {lab_pin.sym} 420 1530 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 420 1500 0 1 {name=l92 lab=vss}
T {pulls a stage 1 switch_p gate low in about 0.15 ns} 460 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 1470 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 780 1500 0 0 {name=l94 lab=gnp}
C {lab_pin.sym} 820 1530 0 1 {name=l95 lab=gpn}
C {lab_pin.sym} 820 1500 0 1 {name=l96 lab=vdd}
T {matches M22} 860 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=M25 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.238p ad=0.238p ps=2.08u pd=2.08u}
C {lab_pin.sym} 1220 1470 0 1 {name=l97 lab=gpn}
C {lab_pin.sym} 1180 1500 0 0 {name=l98 lab=gnp}
C {lab_pin.sym} 1220 1530 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1220 1500 0 1 {name=l100 lab=vss}
T {matches M23} 1260 1530 0 0 0.2 0.2 {}
T {capture for the logic} -20 1720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 1770 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l102 lab=gpp}
C {lab_pin.sym} 20 1830 0 1 {name=l103 lab=q}
C {lab_pin.sym} 20 1800 0 1 {name=l104 lab=vdd}
T {sets q on an active gpp, overriding M27; 0.5u, since its overlap lifted q past the supply as gpp rose} 60 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=M27 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 420 1770 0 1 {name=l105 lab=q}
C {lab_pin.sym} 380 1800 0 0 {name=l106 lab=qb}
C {lab_pin.sym} 420 1830 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 420 1800 0 1 {name=l108 lab=vss}
T {weak keeper of a low q, overridden by M26} 460 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 1770 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 780 1800 0 0 {name=l110 lab=gpn}
C {lab_pin.sym} 820 1830 0 1 {name=l111 lab=qb}
C {lab_pin.sym} 820 1800 0 1 {name=l112 lab=vdd}
T {matches M26} 860 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=M29 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 1770 0 1 {name=l113 lab=qb}
C {lab_pin.sym} 1180 1800 0 0 {name=l114 lab=q}
C {lab_pin.sym} 1220 1830 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1220 1800 0 1 {name=l116 lab=vss}
T {matches M27} 1260 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=M30 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1620 1770 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 1580 1800 0 0 {name=l202 lab=qb}
C {lab_pin.sym} 1620 1830 0 1 {name=l203 lab=q}
C {lab_pin.sym} 1620 1800 0 1 {name=l204 lab=vdd}
T {weak keeper of a high q, overridden by M27} 1660 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=M31 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2020 1770 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 1980 1800 0 0 {name=l206 lab=q}
C {lab_pin.sym} 2020 1830 0 1 {name=l207 lab=qb}
C {lab_pin.sym} 2020 1800 0 1 {name=l208 lab=vdd}
T {matches M30} 2060 1830 0 0 0.2 0.2 {}
T {level-shift capacitors} -20 2020 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=C1 model=cap_cmim w=7.3e-6 l=7.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 1 {name=l117 lab=gatep}
C {lab_pin.sym} 0 2130 0 1 {name=l118 lab=sidep}
T {80 fF, the comparator load the stages were sized for; about 45% of the input reaches the pair} 40 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 2100 0 0 {name=C2 model=cap_cmim w=7.3e-6 l=7.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 2070 0 1 {name=l119 lab=gaten}
C {lab_pin.sym} 400 2130 0 1 {name=l120 lab=siden}
T {matches C1} 440 2130 0 0 0.2 0.2 {}
