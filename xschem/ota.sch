v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outp - outn = A (inp - inn)} -400 -560 0 0 0.3 0.3 {}
T {The NMOS cascodes are gain-boosted: each boost amplifier holds its fold node at vbnc,
so vbnc is the fold-node reference (0.13 to 0.18 V), not a cascode gate.} -400 -520 0 0 0.25 0.25 {}
T {Multiples are fingers (ng), never m: an instance m on this cell would override a device m.} -400 -460 0 0 0.25 0.25 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=inn}
C {opin.sym} -340 -340 0 0 {name=p3 lab=outp}
C {opin.sym} -340 -310 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=cmctl}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=vbp}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=vbpc}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=vbnc}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=vbn}
C {iopin.sym} -340 -130 0 0 {name=p10 lab=vdd}
C {iopin.sym} -340 -100 0 0 {name=p11 lab=vss}

T {tail} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mt l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=18.72u pd=18.72u}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {4 fingers of the 2u/1u vbp diode: 40 uA} 40 10 0 0 0.2 0.2 {}

T {input pair} 0 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=42.72u pd=42.72u}
C {lab_pin.sym} 20 230 0 0 {name=l5 lab=foldn}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 170 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=tail}
T {near weak inversion at 20 uA for gm, well tied to source to keep the tail above 0.2 V at slow_cold} 40 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=M2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=42.72u pd=42.72u}
C {lab_pin.sym} 320 230 0 0 {name=l9 lab=foldp}
C {lab_pin.sym} 280 200 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 320 170 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 320 200 0 0 {name=l12 lab=tail}
T {matches M1} 340 210 0 0 0.2 0.2 {}

T {fold sinks} 0 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M3 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=42.72u pd=42.72u}
C {lab_pin.sym} 20 370 0 0 {name=l13 lab=foldp}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 20 430 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l16 lab=vss}
T {40 uA at 2 uA/sq, saturated near 0.15 V; 5u fingers match the bias diode, because NMOS current density here depends on finger width.
L = 1u, not longer: the Early voltage hardly grows with L, and the smaller gate lets vbn settle within two clock cycles of power-up} 40 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M4 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=42.72u pd=42.72u}
C {lab_pin.sym} 320 370 0 0 {name=l17 lab=foldn}
C {lab_pin.sym} 280 400 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 320 430 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l20 lab=vss}
T {matches M3} 340 410 0 0 0.2 0.2 {}

T {NMOS cascodes} 0 540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M7 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=34.72u pd=34.72u}
C {lab_pin.sym} 20 570 0 0 {name=l21 lab=outp}
C {lab_pin.sym} -20 600 0 0 {name=l22 lab=cgp}
C {lab_pin.sym} 20 630 0 0 {name=l23 lab=foldp}
C {lab_pin.sym} 20 600 0 0 {name=l24 lab=vss}
T {low density for 0.15 V of headroom at vcm - 0.2 V; short for a fast fold pole} 40 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M8 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=34.72u pd=34.72u}
C {lab_pin.sym} 320 570 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 280 600 0 0 {name=l26 lab=cgn}
C {lab_pin.sym} 320 630 0 0 {name=l27 lab=foldn}
C {lab_pin.sym} 320 600 0 0 {name=l28 lab=vss}
T {matches M7} 340 610 0 0 0.2 0.2 {}

T {PMOS cascodes} 800 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M9 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.88p ad=10.88p ps=69.44u pd=69.44u}
C {lab_pin.sym} 820 30 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 780 0 0 0 {name=l30 lab=vbpc}
C {lab_pin.sym} 820 -30 0 0 {name=l31 lab=srcp}
C {lab_pin.sym} 820 0 0 0 {name=l32 lab=vdd}
T {wide so that 0.13 V keeps it saturated at vcm + 0.2 V, slow_hot} 840 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M10 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.88p ad=10.88p ps=69.44u pd=69.44u}
C {lab_pin.sym} 1120 30 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 1080 0 0 0 {name=l34 lab=vbpc}
C {lab_pin.sym} 1120 -30 0 0 {name=l35 lab=srcn}
C {lab_pin.sym} 1120 0 0 0 {name=l36 lab=vdd}
T {matches M9} 1140 10 0 0 0.2 0.2 {}

T {PMOS sources, common-mode control} 800 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M11 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=13.6p ad=13.6p ps=85.44u pd=85.44u}
C {lab_pin.sym} 820 230 0 0 {name=l37 lab=srcp}
C {lab_pin.sym} 780 200 0 0 {name=l38 lab=cmctl}
C {lab_pin.sym} 820 170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 820 200 0 0 {name=l40 lab=vdd}
T {20 uA at 0.5 uA/sq. The CMFB drives these rather than the NMOS sinks because a source
at the vbp density needs 0.25 V and the stack has only 0.34 V at vcm + 0.2 V.
L = 0.5u would cut the gate on cmctl to a quarter but costs 1.4 dB of gain at slow_hot} 840 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=M12 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=13.6p ad=13.6p ps=85.44u pd=85.44u}
C {lab_pin.sym} 1120 230 0 0 {name=l41 lab=srcn}
C {lab_pin.sym} 1080 200 0 0 {name=l42 lab=cmctl}
C {lab_pin.sym} 1120 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1120 200 0 0 {name=l44 lab=vdd}
T {matches M11} 1140 210 0 0 0.2 0.2 {}

T {boost amplifier, outp side} 800 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=Map l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 430 0 0 {name=l45 lab=tap}
C {lab_pin.sym} 780 400 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 820 370 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 820 400 0 0 {name=l48 lab=vdd}
T {about 2.5 uA, so the boost loop crosses below the OTA's second pole (ota-boost-margin)} 840 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 540 0 0 {name=Mbp1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 820 570 0 0 {name=l49 lab=dap}
C {lab_pin.sym} 780 540 0 0 {name=l50 lab=vbnc}
C {lab_pin.sym} 820 510 0 0 {name=l51 lab=tap}
C {lab_pin.sym} 820 540 0 0 {name=l52 lab=tap}
T {p input for a 0.15 V reference} 840 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 540 0 0 {name=Mbp2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1120 570 0 0 {name=l53 lab=cgp}
C {lab_pin.sym} 1080 540 0 0 {name=l54 lab=foldp}
C {lab_pin.sym} 1120 510 0 0 {name=l55 lab=tap}
C {lab_pin.sym} 1120 540 0 0 {name=l56 lab=tap}
T {matches Mbp1} 1140 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=Mbp3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 670 0 0 {name=l57 lab=dap}
C {lab_pin.sym} 780 700 0 0 {name=l58 lab=dap}
C {lab_pin.sym} 820 730 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 700 0 0 {name=l60 lab=vss}
T {mirror load} 840 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 700 0 0 {name=Mbp4 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1120 670 0 0 {name=l61 lab=cgp}
C {lab_pin.sym} 1080 700 0 0 {name=l62 lab=dap}
C {lab_pin.sym} 1120 730 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1120 700 0 0 {name=l64 lab=vss}
T {matches Mbp3} 1140 710 0 0 0.2 0.2 {}

T {boost amplifier, outn side} 1600 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=Man l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 430 0 0 {name=l65 lab=tan}
C {lab_pin.sym} 1580 400 0 0 {name=l66 lab=vbp}
C {lab_pin.sym} 1620 370 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1620 400 0 0 {name=l68 lab=vdd}
T {matches Map} 1640 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 540 0 0 {name=Mbn1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1620 570 0 0 {name=l69 lab=dan}
C {lab_pin.sym} 1580 540 0 0 {name=l70 lab=vbnc}
C {lab_pin.sym} 1620 510 0 0 {name=l71 lab=tan}
C {lab_pin.sym} 1620 540 0 0 {name=l72 lab=tan}
T {matches Mbp1} 1640 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 540 0 0 {name=Mbn2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1920 570 0 0 {name=l73 lab=cgn}
C {lab_pin.sym} 1880 540 0 0 {name=l74 lab=foldn}
C {lab_pin.sym} 1920 510 0 0 {name=l75 lab=tan}
C {lab_pin.sym} 1920 540 0 0 {name=l76 lab=tan}
T {matches Mbp1} 1940 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=Mbn3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 670 0 0 {name=l77 lab=dan}
C {lab_pin.sym} 1580 700 0 0 {name=l78 lab=dan}
C {lab_pin.sym} 1620 730 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1620 700 0 0 {name=l80 lab=vss}
T {matches Mbp3} 1640 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 700 0 0 {name=Mbn4 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1920 670 0 0 {name=l81 lab=cgn}
C {lab_pin.sym} 1880 700 0 0 {name=l82 lab=dan}
C {lab_pin.sym} 1920 730 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1920 700 0 0 {name=l84 lab=vss}
T {matches Mbp3} 1940 710 0 0 0.2 0.2 {}
