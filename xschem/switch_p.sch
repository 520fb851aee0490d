v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 1 {name=p1 lab=a}
C {iopin.sym} -200 -70 0 1 {name=p2 lab=b}
C {ipin.sym} -200 -40 0 0 {name=p3 lab=en}
C {ipin.sym} -200 -10 0 0 {name=p4 lab=enb}
C {iopin.sym} -200 20 0 1 {name=p5 lab=vdd}
C {iopin.sym} -200 50 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=enb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {about 1.5 kOhm at vrefp (0.74 V) at slow_cold, twice the NMOS width for the weaker holes} 60 -20 0 0 0.2 0.2 {}
