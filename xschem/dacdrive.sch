v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=q}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=qb}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=pha}
C {opin.sym} -400 -110 0 0 {name=p4 lab=gpp}
C {opin.sym} -400 -80 0 0 {name=p5 lab=gnp}
C {opin.sym} -400 -50 0 0 {name=p6 lab=gpn}
C {opin.sym} -400 -20 0 0 {name=p7 lab=gnn}
C {iopin.sym} -400 10 0 1 {name=p8 lab=vdd}
C {iopin.sym} -400 40 0 1 {name=p9 lab=vss}
T {gpp = NAND(q, pha), gnn = AND(q, pha)} -20 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=q}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=gpp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {turns the vrefp switch off in well under 1 ns} 60 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=pha}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=gpp}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {as M1} 460 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=gpp}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=pha}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=stackp}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=vss}
T {series pair, pha on top because it arrives last} 60 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 270 0 1 {name=l13 lab=stackp}
C {lab_pin.sym} 380 300 0 0 {name=l14 lab=q}
C {lab_pin.sym} 420 330 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l16 lab=vss}
T {series pair} 460 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=gpp}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=gnn}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vdd}
T {inverter for the vrefn switch gate} 860 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 270 0 1 {name=l21 lab=gnn}
C {lab_pin.sym} 780 300 0 0 {name=l22 lab=gpp}
C {lab_pin.sym} 820 330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l24 lab=vss}
T {inverter} 860 330 0 0 0.2 0.2 {}
T {gpn = NAND(qb, pha), gnp = AND(qb, pha)} -20 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 570 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=qb}
C {lab_pin.sym} 20 630 0 1 {name=l27 lab=gpn}
C {lab_pin.sym} 20 600 0 1 {name=l28 lab=vdd}
T {as M1} 60 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 570 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l30 lab=pha}
C {lab_pin.sym} 420 630 0 1 {name=l31 lab=gpn}
C {lab_pin.sym} 420 600 0 1 {name=l32 lab=vdd}
T {as M1} 460 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 870 0 1 {name=l33 lab=gpn}
C {lab_pin.sym} -20 900 0 0 {name=l34 lab=pha}
C {lab_pin.sym} 20 930 0 1 {name=l35 lab=stackn}
C {lab_pin.sym} 20 900 0 1 {name=l36 lab=vss}
T {as M3} 60 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 870 0 1 {name=l37 lab=stackn}
C {lab_pin.sym} 380 900 0 0 {name=l38 lab=qb}
C {lab_pin.sym} 420 930 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 420 900 0 1 {name=l40 lab=vss}
T {as M4} 460 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 570 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l42 lab=gpn}
C {lab_pin.sym} 820 630 0 1 {name=l43 lab=gnp}
C {lab_pin.sym} 820 600 0 1 {name=l44 lab=vdd}
T {as M5} 860 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 870 0 1 {name=l45 lab=gnp}
C {lab_pin.sym} 780 900 0 0 {name=l46 lab=gpn}
C {lab_pin.sym} 820 930 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 820 900 0 1 {name=l48 lab=vss}
T {as M6} 860 930 0 0 0.2 0.2 {}
