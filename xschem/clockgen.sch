v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=clk}
C {opin.sym} -400 -170 0 0 {name=p2 lab=ph1}
C {opin.sym} -400 -140 0 0 {name=p3 lab=ph1e}
C {opin.sym} -400 -110 0 0 {name=p4 lab=ph2}
C {opin.sym} -400 -80 0 0 {name=p5 lab=ph2e}
C {opin.sym} -400 -50 0 0 {name=p6 lab=ph1b}
C {opin.sym} -400 -20 0 0 {name=p7 lab=ph1eb}
C {opin.sym} -400 10 0 0 {name=p8 lab=ph2b}
C {opin.sym} -400 40 0 0 {name=p9 lab=ph2eb}
C {iopin.sym} -400 70 0 1 {name=p10 lab=vdd}
C {iopin.sym} -400 100 0 1 {name=p11 lab=vss}
T {clock input} -20 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=clkb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {input inverter} 60 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {input inverter} 60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=clkd}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
T {as M1} 460 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 170 0 1 {name=l13 lab=clkd}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} 420 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l16 lab=vss}
T {as M2} 460 230 0 0 0.2 0.2 {}
T {non-overlap NOR gates, each held off by the other phase's output} -20 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 470 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l18 lab=clkb}
C {lab_pin.sym} 20 530 0 1 {name=l19 lab=stack1}
C {lab_pin.sym} 20 500 0 1 {name=l20 lab=vdd}
T {series pair, four times the NMOS} 60 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 670 0 1 {name=l21 lab=stack1}
C {lab_pin.sym} -20 700 0 0 {name=l22 lab=ph2}
C {lab_pin.sym} 20 730 0 1 {name=l23 lab=line1_0}
C {lab_pin.sym} 20 700 0 1 {name=l24 lab=vdd}
T {series pair} 60 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 870 0 1 {name=l25 lab=line1_0}
C {lab_pin.sym} -20 900 0 0 {name=l26 lab=clkb}
C {lab_pin.sym} 20 930 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l28 lab=vss}
T {small NOR} 60 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 870 0 1 {name=l29 lab=line1_0}
C {lab_pin.sym} 380 900 0 0 {name=l30 lab=ph2}
C {lab_pin.sym} 420 930 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 900 0 1 {name=l32 lab=vss}
T {small NOR} 460 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 820 470 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 780 500 0 0 {name=l34 lab=clkd}
C {lab_pin.sym} 820 530 0 1 {name=l35 lab=stack2}
C {lab_pin.sym} 820 500 0 1 {name=l36 lab=vdd}
T {as M5} 860 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 820 670 0 1 {name=l37 lab=stack2}
C {lab_pin.sym} 780 700 0 0 {name=l38 lab=ph1}
C {lab_pin.sym} 820 730 0 1 {name=l39 lab=line2_0}
C {lab_pin.sym} 820 700 0 1 {name=l40 lab=vdd}
T {as M6} 860 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 870 0 1 {name=l41 lab=line2_0}
C {lab_pin.sym} 780 900 0 0 {name=l42 lab=clkd}
C {lab_pin.sym} 820 930 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 820 900 0 1 {name=l44 lab=vss}
T {as M7} 860 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 870 0 1 {name=l45 lab=line2_0}
C {lab_pin.sym} 1180 900 0 0 {name=l46 lab=ph1}
C {lab_pin.sym} 1220 930 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l48 lab=vss}
T {as M8} 1260 930 0 0 0.2 0.2 {}
T {ph1 delay line; taps 0 and 4 set the early lead} -20 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 1170 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l50 lab=line1_0}
C {lab_pin.sym} 20 1230 0 1 {name=l51 lab=line1_1}
C {lab_pin.sym} 20 1200 0 1 {name=l52 lab=vdd}
T {fast first stage, so the complements lead by little} 60 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1370 0 1 {name=l53 lab=line1_1}
C {lab_pin.sym} -20 1400 0 0 {name=l54 lab=line1_0}
C {lab_pin.sym} 20 1430 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l56 lab=vss}
T {fast first stage} 60 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M15 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 1170 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 380 1200 0 0 {name=l58 lab=line1_1}
C {lab_pin.sym} 420 1230 0 1 {name=l59 lab=line1_2}
C {lab_pin.sym} 420 1200 0 1 {name=l60 lab=vdd}
T {long channel for delay} 460 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=M16 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 1370 0 1 {name=l61 lab=line1_2}
C {lab_pin.sym} 380 1400 0 0 {name=l62 lab=line1_1}
C {lab_pin.sym} 420 1430 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 420 1400 0 1 {name=l64 lab=vss}
T {long channel for delay} 460 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=M17 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 1170 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l66 lab=line1_2}
C {lab_pin.sym} 820 1230 0 1 {name=l67 lab=line1_3}
C {lab_pin.sym} 820 1200 0 1 {name=l68 lab=vdd}
T {as M13} 860 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=M18 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 1370 0 1 {name=l69 lab=line1_3}
C {lab_pin.sym} 780 1400 0 0 {name=l70 lab=line1_2}
C {lab_pin.sym} 820 1430 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 820 1400 0 1 {name=l72 lab=vss}
T {as M14} 860 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=M19 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 1170 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l74 lab=line1_3}
C {lab_pin.sym} 1220 1230 0 1 {name=l75 lab=line1_4}
C {lab_pin.sym} 1220 1200 0 1 {name=l76 lab=vdd}
T {as M13} 1260 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=M20 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 1370 0 1 {name=l77 lab=line1_4}
C {lab_pin.sym} 1180 1400 0 0 {name=l78 lab=line1_3}
C {lab_pin.sym} 1220 1430 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1220 1400 0 1 {name=l80 lab=vss}
T {as M14} 1260 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=M21 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 1170 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1580 1200 0 0 {name=l82 lab=line1_4}
C {lab_pin.sym} 1620 1230 0 1 {name=l83 lab=line1_5}
C {lab_pin.sym} 1620 1200 0 1 {name=l84 lab=vdd}
T {as M13} 1660 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=M22 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1620 1370 0 1 {name=l85 lab=line1_5}
C {lab_pin.sym} 1580 1400 0 0 {name=l86 lab=line1_4}
C {lab_pin.sym} 1620 1430 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1620 1400 0 1 {name=l88 lab=vss}
T {as M14} 1660 1430 0 0 0.2 0.2 {}
T {ph1 output gates: ph1 = NAND(tap 1, tap 5) and ph1e from tap 1 rise together, ph1 falls with tap 5} -20 1620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 1670 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} -20 1700 0 0 {name=l90 lab=line1_1}
C {lab_pin.sym} 20 1730 0 1 {name=l91 lab=drive_ph1}
C {lab_pin.sym} 20 1700 0 1 {name=l92 lab=vdd}
T {NAND with one input tied high, to match the delay of the early gates} 60 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 1870 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} -20 1900 0 0 {name=l94 lab=line1_5}
C {lab_pin.sym} 20 1930 0 1 {name=l95 lab=drive_ph1}
C {lab_pin.sym} 20 1900 0 1 {name=l96 lab=vdd}
T {held off} 60 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 2070 0 1 {name=l97 lab=drive_ph1}
C {lab_pin.sym} -20 2100 0 0 {name=l98 lab=line1_5}
C {lab_pin.sym} 20 2130 0 1 {name=l99 lab=stack_ph1}
C {lab_pin.sym} 20 2100 0 1 {name=l100 lab=vss}
T {series pair} 60 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2300 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 2270 0 1 {name=l101 lab=stack_ph1}
C {lab_pin.sym} -20 2300 0 0 {name=l102 lab=line1_1}
C {lab_pin.sym} 20 2330 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 20 2300 0 1 {name=l104 lab=vss}
T {series pair} 60 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1700 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 1670 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 380 1700 0 0 {name=l106 lab=line1_1}
C {lab_pin.sym} 420 1730 0 1 {name=l107 lab=drive_ph1e}
C {lab_pin.sym} 420 1700 0 1 {name=l108 lab=vdd}
T {as M23} 460 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1900 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 1870 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 380 1900 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 420 1930 0 1 {name=l111 lab=drive_ph1e}
C {lab_pin.sym} 420 1900 0 1 {name=l112 lab=vdd}
T {input tied high, to match the ph1 NAND} 460 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 2070 0 1 {name=l113 lab=drive_ph1e}
C {lab_pin.sym} 380 2100 0 0 {name=l114 lab=line1_1}
C {lab_pin.sym} 420 2130 0 1 {name=l115 lab=stack_ph1e}
C {lab_pin.sym} 420 2100 0 1 {name=l116 lab=vss}
T {series pair} 460 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2300 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 2270 0 1 {name=l117 lab=stack_ph1e}
C {lab_pin.sym} 380 2300 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 420 2330 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 420 2300 0 1 {name=l120 lab=vss}
T {series pair} 460 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1700 0 0 {name=M31 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 820 1670 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 780 1700 0 0 {name=l122 lab=line1_0}
C {lab_pin.sym} 820 1730 0 1 {name=l123 lab=stack_ph1b}
C {lab_pin.sym} 820 1700 0 1 {name=l124 lab=vdd}
T {series pair, sized so the complements cross with their phases} 860 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1900 0 0 {name=M32 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 820 1870 0 1 {name=l125 lab=stack_ph1b}
C {lab_pin.sym} 780 1900 0 0 {name=l126 lab=line1_4}
C {lab_pin.sym} 820 1930 0 1 {name=l127 lab=drive_ph1b}
C {lab_pin.sym} 820 1900 0 1 {name=l128 lab=vdd}
T {series pair} 860 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=M33 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 820 2070 0 1 {name=l129 lab=drive_ph1b}
C {lab_pin.sym} 780 2100 0 0 {name=l130 lab=line1_0}
C {lab_pin.sym} 820 2130 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 820 2100 0 1 {name=l132 lab=vss}
T {weak, so the complements cross with their phases} 860 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2300 0 0 {name=M34 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 820 2270 0 1 {name=l133 lab=drive_ph1b}
C {lab_pin.sym} 780 2300 0 0 {name=l134 lab=line1_4}
C {lab_pin.sym} 820 2330 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 820 2300 0 1 {name=l136 lab=vss}
T {weak, so the complements cross with their phases} 860 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1700 0 0 {name=M35 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 1220 1670 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1180 1700 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 1220 1730 0 1 {name=l139 lab=stack_ph1eb}
C {lab_pin.sym} 1220 1700 0 1 {name=l140 lab=vdd}
T {input tied low, to match the ph1b NOR} 1260 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1900 0 0 {name=M36 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 1220 1870 0 1 {name=l141 lab=stack_ph1eb}
C {lab_pin.sym} 1180 1900 0 0 {name=l142 lab=line1_0}
C {lab_pin.sym} 1220 1930 0 1 {name=l143 lab=drive_ph1eb}
C {lab_pin.sym} 1220 1900 0 1 {name=l144 lab=vdd}
T {as M32} 1260 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=M37 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 1220 2070 0 1 {name=l145 lab=drive_ph1eb}
C {lab_pin.sym} 1180 2100 0 0 {name=l146 lab=line1_0}
C {lab_pin.sym} 1220 2130 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1220 2100 0 1 {name=l148 lab=vss}
T {as M33} 1260 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2300 0 0 {name=M38 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 1220 2270 0 1 {name=l149 lab=drive_ph1eb}
C {lab_pin.sym} 1180 2300 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 1220 2330 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1220 2300 0 1 {name=l152 lab=vss}
T {held off} 1260 2330 0 0 0.2 0.2 {}
T {ph1 output buffers for about 1 pF of phase lines} -20 2520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=M39 l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 20 2570 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} -20 2600 0 0 {name=l154 lab=drive_ph1}
C {lab_pin.sym} 20 2630 0 1 {name=l155 lab=buffer_ph1}
C {lab_pin.sym} 20 2600 0 1 {name=l156 lab=vdd}
T {fan-out of four} 60 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=M40 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 20 2770 0 1 {name=l157 lab=buffer_ph1}
C {lab_pin.sym} -20 2800 0 0 {name=l158 lab=drive_ph1}
C {lab_pin.sym} 20 2830 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 20 2800 0 1 {name=l160 lab=vss}
T {fan-out of four} 60 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=M41 l=0.13u w=128u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=43.52p ad=43.52p ps=256.68u pd=256.68u}
C {lab_pin.sym} 20 2970 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} -20 3000 0 0 {name=l162 lab=buffer_ph1}
C {lab_pin.sym} 20 3030 0 1 {name=l163 lab=ph1}
C {lab_pin.sym} 20 3000 0 1 {name=l164 lab=vdd}
T {PMOS eight times the NMOS, so rising and falling edges cross mid-rail together} 60 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=M42 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 20 3170 0 1 {name=l165 lab=ph1}
C {lab_pin.sym} -20 3200 0 0 {name=l166 lab=buffer_ph1}
C {lab_pin.sym} 20 3230 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 20 3200 0 1 {name=l168 lab=vss}
T {about 150 ps edges into 1 pF} 60 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2600 0 0 {name=M43 l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 420 2570 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 380 2600 0 0 {name=l170 lab=drive_ph1b}
C {lab_pin.sym} 420 2630 0 1 {name=l171 lab=buffer_ph1b}
C {lab_pin.sym} 420 2600 0 1 {name=l172 lab=vdd}
T {as M39} 460 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2800 0 0 {name=M44 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 420 2770 0 1 {name=l173 lab=buffer_ph1b}
C {lab_pin.sym} 380 2800 0 0 {name=l174 lab=drive_ph1b}
C {lab_pin.sym} 420 2830 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 420 2800 0 1 {name=l176 lab=vss}
T {as M40} 460 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3000 0 0 {name=M45 l=0.13u w=128u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=43.52p ad=43.52p ps=256.68u pd=256.68u}
C {lab_pin.sym} 420 2970 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 380 3000 0 0 {name=l178 lab=buffer_ph1b}
C {lab_pin.sym} 420 3030 0 1 {name=l179 lab=ph1b}
C {lab_pin.sym} 420 3000 0 1 {name=l180 lab=vdd}
T {as M41} 460 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3200 0 0 {name=M46 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 420 3170 0 1 {name=l181 lab=ph1b}
C {lab_pin.sym} 380 3200 0 0 {name=l182 lab=buffer_ph1b}
C {lab_pin.sym} 420 3230 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 420 3200 0 1 {name=l184 lab=vss}
T {as M42} 460 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2600 0 0 {name=M47 l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 820 2570 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 780 2600 0 0 {name=l186 lab=drive_ph1e}
C {lab_pin.sym} 820 2630 0 1 {name=l187 lab=buffer_ph1e}
C {lab_pin.sym} 820 2600 0 1 {name=l188 lab=vdd}
T {as M39} 860 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2800 0 0 {name=M48 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 820 2770 0 1 {name=l189 lab=buffer_ph1e}
C {lab_pin.sym} 780 2800 0 0 {name=l190 lab=drive_ph1e}
C {lab_pin.sym} 820 2830 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 820 2800 0 1 {name=l192 lab=vss}
T {as M40} 860 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3000 0 0 {name=M49 l=0.13u w=128u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=43.52p ad=43.52p ps=256.68u pd=256.68u}
C {lab_pin.sym} 820 2970 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 780 3000 0 0 {name=l194 lab=buffer_ph1e}
C {lab_pin.sym} 820 3030 0 1 {name=l195 lab=ph1e}
C {lab_pin.sym} 820 3000 0 1 {name=l196 lab=vdd}
T {as M41} 860 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3200 0 0 {name=M50 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 820 3170 0 1 {name=l197 lab=ph1e}
C {lab_pin.sym} 780 3200 0 0 {name=l198 lab=buffer_ph1e}
C {lab_pin.sym} 820 3230 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 820 3200 0 1 {name=l200 lab=vss}
T {as M42} 860 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2600 0 0 {name=M51 l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 1220 2570 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 1180 2600 0 0 {name=l202 lab=drive_ph1eb}
C {lab_pin.sym} 1220 2630 0 1 {name=l203 lab=buffer_ph1eb}
C {lab_pin.sym} 1220 2600 0 1 {name=l204 lab=vdd}
T {as M39} 1260 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2800 0 0 {name=M52 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 1220 2770 0 1 {name=l205 lab=buffer_ph1eb}
C {lab_pin.sym} 1180 2800 0 0 {name=l206 lab=drive_ph1eb}
C {lab_pin.sym} 1220 2830 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1220 2800 0 1 {name=l208 lab=vss}
T {as M40} 1260 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3000 0 0 {name=M53 l=0.13u w=128u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=43.52p ad=43.52p ps=256.68u pd=256.68u}
C {lab_pin.sym} 1220 2970 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 1180 3000 0 0 {name=l210 lab=buffer_ph1eb}
C {lab_pin.sym} 1220 3030 0 1 {name=l211 lab=ph1eb}
C {lab_pin.sym} 1220 3000 0 1 {name=l212 lab=vdd}
T {as M41} 1260 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3200 0 0 {name=M54 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 1220 3170 0 1 {name=l213 lab=ph1eb}
C {lab_pin.sym} 1180 3200 0 0 {name=l214 lab=buffer_ph1eb}
C {lab_pin.sym} 1220 3230 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1220 3200 0 1 {name=l216 lab=vss}
T {as M42} 1260 3230 0 0 0.2 0.2 {}
T {ph2 delay line} 1980 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=M55 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2020 1170 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 1980 1200 0 0 {name=l218 lab=line2_0}
C {lab_pin.sym} 2020 1230 0 1 {name=l219 lab=line2_1}
C {lab_pin.sym} 2020 1200 0 1 {name=l220 lab=vdd}
T {fast first stage, so the complements lead by little} 2060 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1400 0 0 {name=M56 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 1370 0 1 {name=l221 lab=line2_1}
C {lab_pin.sym} 1980 1400 0 0 {name=l222 lab=line2_0}
C {lab_pin.sym} 2020 1430 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 2020 1400 0 1 {name=l224 lab=vss}
T {fast first stage} 2060 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=M57 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 1170 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 2380 1200 0 0 {name=l226 lab=line2_1}
C {lab_pin.sym} 2420 1230 0 1 {name=l227 lab=line2_2}
C {lab_pin.sym} 2420 1200 0 1 {name=l228 lab=vdd}
T {long channel for delay} 2460 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1400 0 0 {name=M58 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2420 1370 0 1 {name=l229 lab=line2_2}
C {lab_pin.sym} 2380 1400 0 0 {name=l230 lab=line2_1}
C {lab_pin.sym} 2420 1430 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 2420 1400 0 1 {name=l232 lab=vss}
T {long channel for delay} 2460 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=M59 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2820 1170 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 2780 1200 0 0 {name=l234 lab=line2_2}
C {lab_pin.sym} 2820 1230 0 1 {name=l235 lab=line2_3}
C {lab_pin.sym} 2820 1200 0 1 {name=l236 lab=vdd}
T {as M55} 2860 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1400 0 0 {name=M60 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2820 1370 0 1 {name=l237 lab=line2_3}
C {lab_pin.sym} 2780 1400 0 0 {name=l238 lab=line2_2}
C {lab_pin.sym} 2820 1430 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 2820 1400 0 1 {name=l240 lab=vss}
T {as M56} 2860 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1200 0 0 {name=M61 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3220 1170 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 3180 1200 0 0 {name=l242 lab=line2_3}
C {lab_pin.sym} 3220 1230 0 1 {name=l243 lab=line2_4}
C {lab_pin.sym} 3220 1200 0 1 {name=l244 lab=vdd}
T {as M55} 3260 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1400 0 0 {name=M62 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3220 1370 0 1 {name=l245 lab=line2_4}
C {lab_pin.sym} 3180 1400 0 0 {name=l246 lab=line2_3}
C {lab_pin.sym} 3220 1430 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 3220 1400 0 1 {name=l248 lab=vss}
T {as M56} 3260 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1200 0 0 {name=M63 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3620 1170 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 3580 1200 0 0 {name=l250 lab=line2_4}
C {lab_pin.sym} 3620 1230 0 1 {name=l251 lab=line2_5}
C {lab_pin.sym} 3620 1200 0 1 {name=l252 lab=vdd}
T {as M55} 3660 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1400 0 0 {name=M64 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3620 1370 0 1 {name=l253 lab=line2_5}
C {lab_pin.sym} 3580 1400 0 0 {name=l254 lab=line2_4}
C {lab_pin.sym} 3620 1430 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 3620 1400 0 1 {name=l256 lab=vss}
T {as M56} 3660 1430 0 0 0.2 0.2 {}
T {ph2 output gates, as for ph1} 1980 1620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1700 0 0 {name=M65 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2020 1670 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 1980 1700 0 0 {name=l258 lab=line2_1}
C {lab_pin.sym} 2020 1730 0 1 {name=l259 lab=drive_ph2}
C {lab_pin.sym} 2020 1700 0 1 {name=l260 lab=vdd}
T {NAND with one input tied high, to match the delay of the early gates} 2060 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1900 0 0 {name=M66 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2020 1870 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 1980 1900 0 0 {name=l262 lab=line2_5}
C {lab_pin.sym} 2020 1930 0 1 {name=l263 lab=drive_ph2}
C {lab_pin.sym} 2020 1900 0 1 {name=l264 lab=vdd}
T {held off} 2060 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2100 0 0 {name=M67 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2020 2070 0 1 {name=l265 lab=drive_ph2}
C {lab_pin.sym} 1980 2100 0 0 {name=l266 lab=line2_5}
C {lab_pin.sym} 2020 2130 0 1 {name=l267 lab=stack_ph2}
C {lab_pin.sym} 2020 2100 0 1 {name=l268 lab=vss}
T {series pair} 2060 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2300 0 0 {name=M68 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2020 2270 0 1 {name=l269 lab=stack_ph2}
C {lab_pin.sym} 1980 2300 0 0 {name=l270 lab=line2_1}
C {lab_pin.sym} 2020 2330 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 2020 2300 0 1 {name=l272 lab=vss}
T {series pair} 2060 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1700 0 0 {name=M69 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2420 1670 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 2380 1700 0 0 {name=l274 lab=line2_1}
C {lab_pin.sym} 2420 1730 0 1 {name=l275 lab=drive_ph2e}
C {lab_pin.sym} 2420 1700 0 1 {name=l276 lab=vdd}
T {as M65} 2460 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1900 0 0 {name=M70 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2420 1870 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 2380 1900 0 0 {name=l278 lab=vdd}
C {lab_pin.sym} 2420 1930 0 1 {name=l279 lab=drive_ph2e}
C {lab_pin.sym} 2420 1900 0 1 {name=l280 lab=vdd}
T {input tied high, to match the ph1 NAND} 2460 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2100 0 0 {name=M71 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2420 2070 0 1 {name=l281 lab=drive_ph2e}
C {lab_pin.sym} 2380 2100 0 0 {name=l282 lab=line2_1}
C {lab_pin.sym} 2420 2130 0 1 {name=l283 lab=stack_ph2e}
C {lab_pin.sym} 2420 2100 0 1 {name=l284 lab=vss}
T {series pair} 2460 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2300 0 0 {name=M72 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2420 2270 0 1 {name=l285 lab=stack_ph2e}
C {lab_pin.sym} 2380 2300 0 0 {name=l286 lab=vdd}
C {lab_pin.sym} 2420 2330 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 2420 2300 0 1 {name=l288 lab=vss}
T {series pair} 2460 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1700 0 0 {name=M73 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 2820 1670 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 2780 1700 0 0 {name=l290 lab=line2_0}
C {lab_pin.sym} 2820 1730 0 1 {name=l291 lab=stack_ph2b}
C {lab_pin.sym} 2820 1700 0 1 {name=l292 lab=vdd}
T {series pair, sized so the complements cross with their phases} 2860 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1900 0 0 {name=M74 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 2820 1870 0 1 {name=l293 lab=stack_ph2b}
C {lab_pin.sym} 2780 1900 0 0 {name=l294 lab=line2_4}
C {lab_pin.sym} 2820 1930 0 1 {name=l295 lab=drive_ph2b}
C {lab_pin.sym} 2820 1900 0 1 {name=l296 lab=vdd}
T {series pair} 2860 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2100 0 0 {name=M75 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 2820 2070 0 1 {name=l297 lab=drive_ph2b}
C {lab_pin.sym} 2780 2100 0 0 {name=l298 lab=line2_0}
C {lab_pin.sym} 2820 2130 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 2820 2100 0 1 {name=l300 lab=vss}
T {weak, so the complements cross with their phases} 2860 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2300 0 0 {name=M76 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 2820 2270 0 1 {name=l301 lab=drive_ph2b}
C {lab_pin.sym} 2780 2300 0 0 {name=l302 lab=line2_4}
C {lab_pin.sym} 2820 2330 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 2820 2300 0 1 {name=l304 lab=vss}
T {weak, so the complements cross with their phases} 2860 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1700 0 0 {name=M77 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 3220 1670 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} 3180 1700 0 0 {name=l306 lab=vss}
C {lab_pin.sym} 3220 1730 0 1 {name=l307 lab=stack_ph2eb}
C {lab_pin.sym} 3220 1700 0 1 {name=l308 lab=vdd}
T {input tied low, to match the ph1b NOR} 3260 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1900 0 0 {name=M78 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 3220 1870 0 1 {name=l309 lab=stack_ph2eb}
C {lab_pin.sym} 3180 1900 0 0 {name=l310 lab=line2_0}
C {lab_pin.sym} 3220 1930 0 1 {name=l311 lab=drive_ph2eb}
C {lab_pin.sym} 3220 1900 0 1 {name=l312 lab=vdd}
T {as M74} 3260 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 2100 0 0 {name=M79 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 3220 2070 0 1 {name=l313 lab=drive_ph2eb}
C {lab_pin.sym} 3180 2100 0 0 {name=l314 lab=line2_0}
C {lab_pin.sym} 3220 2130 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 3220 2100 0 1 {name=l316 lab=vss}
T {as M75} 3260 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 2300 0 0 {name=M80 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 3220 2270 0 1 {name=l317 lab=drive_ph2eb}
C {lab_pin.sym} 3180 2300 0 0 {name=l318 lab=vss}
C {lab_pin.sym} 3220 2330 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 3220 2300 0 1 {name=l320 lab=vss}
T {held off} 3260 2330 0 0 0.2 0.2 {}
T {ph2 output buffers for about 1 pF of phase lines} 1980 2520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2600 0 0 {name=M81 l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 2020 2570 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 1980 2600 0 0 {name=l322 lab=drive_ph2}
C {lab_pin.sym} 2020 2630 0 1 {name=l323 lab=buffer_ph2}
C {lab_pin.sym} 2020 2600 0 1 {name=l324 lab=vdd}
T {fan-out of four} 2060 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2800 0 0 {name=M82 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 2020 2770 0 1 {name=l325 lab=buffer_ph2}
C {lab_pin.sym} 1980 2800 0 0 {name=l326 lab=drive_ph2}
C {lab_pin.sym} 2020 2830 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 2020 2800 0 1 {name=l328 lab=vss}
T {fan-out of four} 2060 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3000 0 0 {name=M83 l=0.13u w=128u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=43.52p ad=43.52p ps=256.68u pd=256.68u}
C {lab_pin.sym} 2020 2970 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} 1980 3000 0 0 {name=l330 lab=buffer_ph2}
C {lab_pin.sym} 2020 3030 0 1 {name=l331 lab=ph2}
C {lab_pin.sym} 2020 3000 0 1 {name=l332 lab=vdd}
T {PMOS eight times the NMOS, so rising and falling edges cross mid-rail together} 2060 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3200 0 0 {name=M84 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 2020 3170 0 1 {name=l333 lab=ph2}
C {lab_pin.sym} 1980 3200 0 0 {name=l334 lab=buffer_ph2}
C {lab_pin.sym} 2020 3230 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 2020 3200 0 1 {name=l336 lab=vss}
T {about 150 ps edges into 1 pF} 2060 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2600 0 0 {name=M85 l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 2420 2570 0 1 {name=l337 lab=vdd}
C {lab_pin.sym} 2380 2600 0 0 {name=l338 lab=drive_ph2b}
C {lab_pin.sym} 2420 2630 0 1 {name=l339 lab=buffer_ph2b}
C {lab_pin.sym} 2420 2600 0 1 {name=l340 lab=vdd}
T {as M81} 2460 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2800 0 0 {name=M86 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 2420 2770 0 1 {name=l341 lab=buffer_ph2b}
C {lab_pin.sym} 2380 2800 0 0 {name=l342 lab=drive_ph2b}
C {lab_pin.sym} 2420 2830 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 2420 2800 0 1 {name=l344 lab=vss}
T {as M82} 2460 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 3000 0 0 {name=M87 l=0.13u w=128u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=43.52p ad=43.52p ps=256.68u pd=256.68u}
C {lab_pin.sym} 2420 2970 0 1 {name=l345 lab=vdd}
C {lab_pin.sym} 2380 3000 0 0 {name=l346 lab=buffer_ph2b}
C {lab_pin.sym} 2420 3030 0 1 {name=l347 lab=ph2b}
C {lab_pin.sym} 2420 3000 0 1 {name=l348 lab=vdd}
T {as M83} 2460 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3200 0 0 {name=M88 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 2420 3170 0 1 {name=l349 lab=ph2b}
C {lab_pin.sym} 2380 3200 0 0 {name=l350 lab=buffer_ph2b}
C {lab_pin.sym} 2420 3230 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 2420 3200 0 1 {name=l352 lab=vss}
T {as M84} 2460 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2600 0 0 {name=M89 l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 2820 2570 0 1 {name=l353 lab=vdd}
C {lab_pin.sym} 2780 2600 0 0 {name=l354 lab=drive_ph2e}
C {lab_pin.sym} 2820 2630 0 1 {name=l355 lab=buffer_ph2e}
C {lab_pin.sym} 2820 2600 0 1 {name=l356 lab=vdd}
T {as M81} 2860 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2800 0 0 {name=M90 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 2820 2770 0 1 {name=l357 lab=buffer_ph2e}
C {lab_pin.sym} 2780 2800 0 0 {name=l358 lab=drive_ph2e}
C {lab_pin.sym} 2820 2830 0 1 {name=l359 lab=vss}
C {lab_pin.sym} 2820 2800 0 1 {name=l360 lab=vss}
T {as M82} 2860 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 3000 0 0 {name=M91 l=0.13u w=128u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=43.52p ad=43.52p ps=256.68u pd=256.68u}
C {lab_pin.sym} 2820 2970 0 1 {name=l361 lab=vdd}
C {lab_pin.sym} 2780 3000 0 0 {name=l362 lab=buffer_ph2e}
C {lab_pin.sym} 2820 3030 0 1 {name=l363 lab=ph2e}
C {lab_pin.sym} 2820 3000 0 1 {name=l364 lab=vdd}
T {as M83} 2860 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3200 0 0 {name=M92 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 2820 3170 0 1 {name=l365 lab=ph2e}
C {lab_pin.sym} 2780 3200 0 0 {name=l366 lab=buffer_ph2e}
C {lab_pin.sym} 2820 3230 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 2820 3200 0 1 {name=l368 lab=vss}
T {as M84} 2860 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 2600 0 0 {name=M93 l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 3220 2570 0 1 {name=l369 lab=vdd}
C {lab_pin.sym} 3180 2600 0 0 {name=l370 lab=drive_ph2eb}
C {lab_pin.sym} 3220 2630 0 1 {name=l371 lab=buffer_ph2eb}
C {lab_pin.sym} 3220 2600 0 1 {name=l372 lab=vdd}
T {as M81} 3260 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 2800 0 0 {name=M94 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 3220 2770 0 1 {name=l373 lab=buffer_ph2eb}
C {lab_pin.sym} 3180 2800 0 0 {name=l374 lab=drive_ph2eb}
C {lab_pin.sym} 3220 2830 0 1 {name=l375 lab=vss}
C {lab_pin.sym} 3220 2800 0 1 {name=l376 lab=vss}
T {as M82} 3260 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 3000 0 0 {name=M95 l=0.13u w=128u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=43.52p ad=43.52p ps=256.68u pd=256.68u}
C {lab_pin.sym} 3220 2970 0 1 {name=l377 lab=vdd}
C {lab_pin.sym} 3180 3000 0 0 {name=l378 lab=buffer_ph2eb}
C {lab_pin.sym} 3220 3030 0 1 {name=l379 lab=ph2eb}
C {lab_pin.sym} 3220 3000 0 1 {name=l380 lab=vdd}
T {as M83} 3260 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 3200 0 0 {name=M96 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 3220 3170 0 1 {name=l381 lab=ph2eb}
C {lab_pin.sym} 3180 3200 0 0 {name=l382 lab=buffer_ph2eb}
C {lab_pin.sym} 3220 3230 0 1 {name=l383 lab=vss}
C {lab_pin.sym} 3220 3200 0 1 {name=l384 lab=vss}
T {as M84} 3260 3230 0 0 0.2 0.2 {}
