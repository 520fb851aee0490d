v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=clk}
C {opin.sym} -400 -170 0 0 {name=p2 lab=ph1}
C {opin.sym} -400 -140 0 0 {name=p3 lab=ph1b}
C {opin.sym} -400 -110 0 0 {name=p4 lab=ph1e}
C {opin.sym} -400 -80 0 0 {name=p5 lab=ph2}
C {opin.sym} -400 -50 0 0 {name=p6 lab=ph2b}
C {opin.sym} -400 -20 0 0 {name=p7 lab=ph2e}
C {opin.sym} -400 10 0 0 {name=p8 lab=st1}
C {opin.sym} -400 40 0 0 {name=p9 lab=st2}
C {iopin.sym} -400 70 0 1 {name=p10 lab=vdd}
C {iopin.sym} -400 100 0 1 {name=p11 lab=vss}
T {clock inverter} -20 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mip l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 -30 0 1 {name=lMip_0 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=lMip_1 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=lMip_2 lab=clkb}
C {lab_pin.sym} 20 0 0 1 {name=lMip_3 lab=vdd}
T {twice the NMOS} 60 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Min l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 -30 0 1 {name=lMin_0 lab=clkb}
C {lab_pin.sym} 380 0 0 0 {name=lMin_1 lab=clk}
C {lab_pin.sym} 420 30 0 1 {name=lMin_2 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=lMin_3 lab=vss}
T {drives one NOR} 460 30 0 0 0.2 0.2 {}
T {ph1 non-overlap NOR: on while clkb is low and ph2 has fallen} -20 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=Mno1a l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 20 470 0 1 {name=lMno1a_0 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=lMno1a_1 lab=clkb}
C {lab_pin.sym} 20 530 0 1 {name=lMno1a_2 lab=nor1}
C {lab_pin.sym} 20 500 0 1 {name=lMno1a_3 lab=vdd}
T {series pair, its rise sets the non-overlap} 60 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=Mno1b l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 420 470 0 1 {name=lMno1b_0 lab=nor1}
C {lab_pin.sym} 380 500 0 0 {name=lMno1b_1 lab=ph2}
C {lab_pin.sym} 420 530 0 1 {name=lMno1b_2 lab=en1}
C {lab_pin.sym} 420 500 0 1 {name=lMno1b_3 lab=vdd}
T {ph2 last to arrive, next to the output} 460 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=Mno1c l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 820 470 0 1 {name=lMno1c_0 lab=en1}
C {lab_pin.sym} 780 500 0 0 {name=lMno1c_1 lab=clkb}
C {lab_pin.sym} 820 530 0 1 {name=lMno1c_2 lab=vss}
C {lab_pin.sym} 820 500 0 1 {name=lMno1c_3 lab=vss}
T {light, the PMOS pair sets the edge} 860 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=Mno1d l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 470 0 1 {name=lMno1d_0 lab=en1}
C {lab_pin.sym} 1180 500 0 0 {name=lMno1d_1 lab=ph2}
C {lab_pin.sym} 1220 530 0 1 {name=lMno1d_2 lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=lMno1d_3 lab=vss}
T {light} 1260 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=Men1p l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=33.36u pd=33.36u}
C {lab_pin.sym} 1620 470 0 1 {name=lMen1p_0 lab=vdd}
C {lab_pin.sym} 1580 500 0 0 {name=lMen1p_1 lab=en1}
C {lab_pin.sym} 1620 530 0 1 {name=lMen1p_2 lab=en1b}
C {lab_pin.sym} 1620 500 0 1 {name=lMen1p_3 lab=vdd}
T {drives the ph, early and strobe gates} 1660 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=Men1n l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 2020 470 0 1 {name=lMen1n_0 lab=en1b}
C {lab_pin.sym} 1980 500 0 0 {name=lMen1n_1 lab=en1}
C {lab_pin.sym} 2020 530 0 1 {name=lMen1n_2 lab=vss}
C {lab_pin.sym} 2020 500 0 1 {name=lMen1n_3 lab=vss}
T {as the PMOS} 2060 530 0 0 0.2 0.2 {}
T {ph1e and the hold node: ph1 falls one stage after ph1e} -20 920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=Me1p l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=18u l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.12p ad=6.12p ps=38.72u pd=38.72u}
C {lab_pin.sym} 20 970 0 1 {name=lMe1p_0 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=lMe1p_1 lab=en1b}
C {lab_pin.sym} 20 1030 0 1 {name=lMe1p_2 lab=ph1e}
C {lab_pin.sym} 20 1000 0 1 {name=lMe1p_3 lab=vdd}
T {about 0.18 ns into 0.4 pF, no sharper} 60 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=Me1n l=0.13u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=9u l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.06p ad=3.06p ps=19.36u pd=19.36u}
C {lab_pin.sym} 420 970 0 1 {name=lMe1n_0 lab=ph1e}
C {lab_pin.sym} 380 1000 0 0 {name=lMe1n_1 lab=en1b}
C {lab_pin.sym} 420 1030 0 1 {name=lMe1n_2 lab=vss}
C {lab_pin.sym} 420 1000 0 1 {name=lMe1n_3 lab=vss}
T {sharp falling edge, the sampling instant} 460 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=Mh1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=2u l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 970 0 1 {name=lMh1p_0 lab=vdd}
C {lab_pin.sym} 780 1000 0 0 {name=lMh1p_1 lab=ph1e}
C {lab_pin.sym} 820 1030 0 1 {name=lMh1p_2 lab=hold1b}
C {lab_pin.sym} 820 1000 0 1 {name=lMh1p_3 lab=vdd}
T {its rise sets the early lead} 860 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=Mh1n l=0.9u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=0.9u ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 970 0 1 {name=lMh1n_0 lab=hold1b}
C {lab_pin.sym} 1180 1000 0 0 {name=lMh1n_1 lab=ph1e}
C {lab_pin.sym} 1220 1030 0 1 {name=lMh1n_2 lab=vss}
C {lab_pin.sym} 1220 1000 0 1 {name=lMh1n_3 lab=vss}
T {slow fall sets the strobe delay} 1260 1030 0 0 0.2 0.2 {}
T {ph1 = NAND(en1b, hold1b), ph1b = NOR(en1, ph1)} -20 1420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=Mp1a l=0.13u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=40u l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=13.6p ad=13.6p ps=83.4u pd=83.4u}
C {lab_pin.sym} 20 1470 0 1 {name=lMp1a_0 lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=lMp1a_1 lab=en1b}
C {lab_pin.sym} 20 1530 0 1 {name=lMp1a_2 lab=ph1}
C {lab_pin.sym} 20 1500 0 1 {name=lMp1a_3 lab=vdd}
T {rises with ph1e into 1.2 pF, narrow enough for ph1b to fall first} 60 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=Mp1b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 420 1470 0 1 {name=lMp1b_0 lab=vdd}
C {lab_pin.sym} 380 1500 0 0 {name=lMp1b_1 lab=hold1b}
C {lab_pin.sym} 420 1530 0 1 {name=lMp1b_2 lab=ph1}
C {lab_pin.sym} 420 1500 0 1 {name=lMp1b_3 lab=vdd}
T {only holds ph1 during the lead} 460 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=Mp1c l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.88p ad=10.88p ps=66.72u pd=66.72u}
C {lab_pin.sym} 820 1470 0 1 {name=lMp1c_0 lab=stack1}
C {lab_pin.sym} 780 1500 0 0 {name=lMp1c_1 lab=hold1b}
C {lab_pin.sym} 820 1530 0 1 {name=lMp1c_2 lab=vss}
C {lab_pin.sym} 820 1500 0 1 {name=lMp1c_3 lab=vss}
T {hold gate on the vss side, where the ph1 edge cannot reach it} 860 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=Mp1d l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.88p ad=10.88p ps=66.72u pd=66.72u}
C {lab_pin.sym} 1220 1470 0 1 {name=lMp1d_0 lab=ph1}
C {lab_pin.sym} 1180 1500 0 0 {name=lMp1d_1 lab=en1b}
C {lab_pin.sym} 1220 1530 0 1 {name=lMp1d_2 lab=stack1}
C {lab_pin.sym} 1220 1500 0 1 {name=lMp1d_3 lab=vss}
T {series pair, next to the output} 1260 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1500 0 0 {name=Mb1a l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.88p ad=10.88p ps=66.72u pd=66.72u}
C {lab_pin.sym} 1620 1470 0 1 {name=lMb1a_0 lab=vdd}
C {lab_pin.sym} 1580 1500 0 0 {name=lMb1a_1 lab=en1}
C {lab_pin.sym} 1620 1530 0 1 {name=lMb1a_2 lab=stackb1}
C {lab_pin.sym} 1620 1500 0 1 {name=lMb1a_3 lab=vdd}
T {series pair for 0.6 pF} 1660 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=Mb1b l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.88p ad=10.88p ps=66.72u pd=66.72u}
C {lab_pin.sym} 2020 1470 0 1 {name=lMb1b_0 lab=stackb1}
C {lab_pin.sym} 1980 1500 0 0 {name=lMb1b_1 lab=ph1e}
C {lab_pin.sym} 2020 1530 0 1 {name=lMb1b_2 lab=ph1b}
C {lab_pin.sym} 2020 1500 0 1 {name=lMb1b_3 lab=vdd}
T {ph1 last, next to the output} 2060 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=Mb1c l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=8u l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 20 1670 0 1 {name=lMb1c_0 lab=ph1b}
C {lab_pin.sym} -20 1700 0 0 {name=lMb1c_1 lab=en1}
C {lab_pin.sym} 20 1730 0 1 {name=lMb1c_2 lab=vss}
C {lab_pin.sym} 20 1700 0 1 {name=lMb1c_3 lab=vss}
T {falls with en1, ahead of ph1} 60 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1700 0 0 {name=Mb1d l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 420 1670 0 1 {name=lMb1d_0 lab=ph1b}
C {lab_pin.sym} 380 1700 0 0 {name=lMb1d_1 lab=ph1e}
C {lab_pin.sym} 420 1730 0 1 {name=lMb1d_2 lab=vss}
C {lab_pin.sym} 420 1700 0 1 {name=lMb1d_3 lab=vss}
T {as the other NMOS} 460 1730 0 0 0.2 0.2 {}
T {st2 = NOR(en1b, hold1b): high once hold1b has fallen, low with ph1e} -20 2120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=Ms1a l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 20 2170 0 1 {name=lMs1a_0 lab=stacks1}
C {lab_pin.sym} -20 2200 0 0 {name=lMs1a_1 lab=en1b}
C {lab_pin.sym} 20 2230 0 1 {name=lMs1a_2 lab=st2}
C {lab_pin.sym} 20 2200 0 1 {name=lMs1a_3 lab=vdd}
T {next to the output, cuts the strobe first} 60 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2200 0 0 {name=Ms1b l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=6u l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 420 2170 0 1 {name=lMs1b_0 lab=vdd}
C {lab_pin.sym} 380 2200 0 0 {name=lMs1b_1 lab=hold1b}
C {lab_pin.sym} 420 2230 0 1 {name=lMs1b_2 lab=stacks1}
C {lab_pin.sym} 420 2200 0 1 {name=lMs1b_3 lab=vdd}
T {hold gate on the vdd side, an inverter with Ms1e} 460 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2200 0 0 {name=Ms1c l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 2170 0 1 {name=lMs1c_0 lab=st2}
C {lab_pin.sym} 780 2200 0 0 {name=lMs1c_1 lab=en1b}
C {lab_pin.sym} 820 2230 0 1 {name=lMs1c_2 lab=vss}
C {lab_pin.sym} 820 2200 0 1 {name=lMs1c_3 lab=vss}
T {falls with ph1e} 860 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2200 0 0 {name=Ms1d l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 2170 0 1 {name=lMs1d_0 lab=st2}
C {lab_pin.sym} 1180 2200 0 0 {name=lMs1d_1 lab=hold1b}
C {lab_pin.sym} 1220 2230 0 1 {name=lMs1d_2 lab=vss}
C {lab_pin.sym} 1220 2200 0 1 {name=lMs1d_3 lab=vss}
T {light load on the hold node} 1260 2230 0 0 0.2 0.2 {}
T {ph2 non-overlap NOR: on while clk is low and ph1 has fallen} -20 2620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=Mno2a l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 20 2670 0 1 {name=lMno2a_0 lab=vdd}
C {lab_pin.sym} -20 2700 0 0 {name=lMno2a_1 lab=clk}
C {lab_pin.sym} 20 2730 0 1 {name=lMno2a_2 lab=nor2}
C {lab_pin.sym} 20 2700 0 1 {name=lMno2a_3 lab=vdd}
T {series pair, its rise sets the non-overlap} 60 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2700 0 0 {name=Mno2b l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 420 2670 0 1 {name=lMno2b_0 lab=nor2}
C {lab_pin.sym} 380 2700 0 0 {name=lMno2b_1 lab=ph1}
C {lab_pin.sym} 420 2730 0 1 {name=lMno2b_2 lab=en2}
C {lab_pin.sym} 420 2700 0 1 {name=lMno2b_3 lab=vdd}
T {ph1 last to arrive, next to the output} 460 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2700 0 0 {name=Mno2c l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 820 2670 0 1 {name=lMno2c_0 lab=en2}
C {lab_pin.sym} 780 2700 0 0 {name=lMno2c_1 lab=clk}
C {lab_pin.sym} 820 2730 0 1 {name=lMno2c_2 lab=vss}
C {lab_pin.sym} 820 2700 0 1 {name=lMno2c_3 lab=vss}
T {light, the PMOS pair sets the edge} 860 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2700 0 0 {name=Mno2d l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 2670 0 1 {name=lMno2d_0 lab=en2}
C {lab_pin.sym} 1180 2700 0 0 {name=lMno2d_1 lab=ph1}
C {lab_pin.sym} 1220 2730 0 1 {name=lMno2d_2 lab=vss}
C {lab_pin.sym} 1220 2700 0 1 {name=lMno2d_3 lab=vss}
T {light} 1260 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2700 0 0 {name=Men2p l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=33.36u pd=33.36u}
C {lab_pin.sym} 1620 2670 0 1 {name=lMen2p_0 lab=vdd}
C {lab_pin.sym} 1580 2700 0 0 {name=lMen2p_1 lab=en2}
C {lab_pin.sym} 1620 2730 0 1 {name=lMen2p_2 lab=en2b}
C {lab_pin.sym} 1620 2700 0 1 {name=lMen2p_3 lab=vdd}
T {drives the ph, early and strobe gates} 1660 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2700 0 0 {name=Men2n l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 2020 2670 0 1 {name=lMen2n_0 lab=en2b}
C {lab_pin.sym} 1980 2700 0 0 {name=lMen2n_1 lab=en2}
C {lab_pin.sym} 2020 2730 0 1 {name=lMen2n_2 lab=vss}
C {lab_pin.sym} 2020 2700 0 1 {name=lMen2n_3 lab=vss}
T {as the PMOS} 2060 2730 0 0 0.2 0.2 {}
T {ph2e and the hold node: ph2 falls one stage after ph2e} -20 3120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=Me2p l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=18u l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.12p ad=6.12p ps=38.72u pd=38.72u}
C {lab_pin.sym} 20 3170 0 1 {name=lMe2p_0 lab=vdd}
C {lab_pin.sym} -20 3200 0 0 {name=lMe2p_1 lab=en2b}
C {lab_pin.sym} 20 3230 0 1 {name=lMe2p_2 lab=ph2e}
C {lab_pin.sym} 20 3200 0 1 {name=lMe2p_3 lab=vdd}
T {about 0.18 ns into 0.4 pF, no sharper} 60 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3200 0 0 {name=Me2n l=0.13u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=9u l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.06p ad=3.06p ps=19.36u pd=19.36u}
C {lab_pin.sym} 420 3170 0 1 {name=lMe2n_0 lab=ph2e}
C {lab_pin.sym} 380 3200 0 0 {name=lMe2n_1 lab=en2b}
C {lab_pin.sym} 420 3230 0 1 {name=lMe2n_2 lab=vss}
C {lab_pin.sym} 420 3200 0 1 {name=lMe2n_3 lab=vss}
T {sharp falling edge, the sampling instant} 460 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3200 0 0 {name=Mh2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=2u l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 3170 0 1 {name=lMh2p_0 lab=vdd}
C {lab_pin.sym} 780 3200 0 0 {name=lMh2p_1 lab=ph2e}
C {lab_pin.sym} 820 3230 0 1 {name=lMh2p_2 lab=hold2b}
C {lab_pin.sym} 820 3200 0 1 {name=lMh2p_3 lab=vdd}
T {its rise sets the early lead} 860 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3200 0 0 {name=Mh2n l=0.9u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=0.9u ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 3170 0 1 {name=lMh2n_0 lab=hold2b}
C {lab_pin.sym} 1180 3200 0 0 {name=lMh2n_1 lab=ph2e}
C {lab_pin.sym} 1220 3230 0 1 {name=lMh2n_2 lab=vss}
C {lab_pin.sym} 1220 3200 0 1 {name=lMh2n_3 lab=vss}
T {slow fall sets the strobe delay} 1260 3230 0 0 0.2 0.2 {}
T {ph2 = NAND(en2b, hold2b), ph2b = NOR(en2, ph2)} -20 3620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3700 0 0 {name=Mp2a l=0.13u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=40u l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=13.6p ad=13.6p ps=83.4u pd=83.4u}
C {lab_pin.sym} 20 3670 0 1 {name=lMp2a_0 lab=vdd}
C {lab_pin.sym} -20 3700 0 0 {name=lMp2a_1 lab=en2b}
C {lab_pin.sym} 20 3730 0 1 {name=lMp2a_2 lab=ph2}
C {lab_pin.sym} 20 3700 0 1 {name=lMp2a_3 lab=vdd}
T {rises with ph2e into 1.2 pF, narrow enough for ph2b to fall first} 60 3730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3700 0 0 {name=Mp2b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 420 3670 0 1 {name=lMp2b_0 lab=vdd}
C {lab_pin.sym} 380 3700 0 0 {name=lMp2b_1 lab=hold2b}
C {lab_pin.sym} 420 3730 0 1 {name=lMp2b_2 lab=ph2}
C {lab_pin.sym} 420 3700 0 1 {name=lMp2b_3 lab=vdd}
T {only holds ph2 during the lead} 460 3730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3700 0 0 {name=Mp2c l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.88p ad=10.88p ps=66.72u pd=66.72u}
C {lab_pin.sym} 820 3670 0 1 {name=lMp2c_0 lab=stack2}
C {lab_pin.sym} 780 3700 0 0 {name=lMp2c_1 lab=hold2b}
C {lab_pin.sym} 820 3730 0 1 {name=lMp2c_2 lab=vss}
C {lab_pin.sym} 820 3700 0 1 {name=lMp2c_3 lab=vss}
T {hold gate on the vss side, where the ph2 edge cannot reach it} 860 3730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3700 0 0 {name=Mp2d l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.88p ad=10.88p ps=66.72u pd=66.72u}
C {lab_pin.sym} 1220 3670 0 1 {name=lMp2d_0 lab=ph2}
C {lab_pin.sym} 1180 3700 0 0 {name=lMp2d_1 lab=en2b}
C {lab_pin.sym} 1220 3730 0 1 {name=lMp2d_2 lab=stack2}
C {lab_pin.sym} 1220 3700 0 1 {name=lMp2d_3 lab=vss}
T {series pair, next to the output} 1260 3730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3700 0 0 {name=Mb2a l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.88p ad=10.88p ps=66.72u pd=66.72u}
C {lab_pin.sym} 1620 3670 0 1 {name=lMb2a_0 lab=vdd}
C {lab_pin.sym} 1580 3700 0 0 {name=lMb2a_1 lab=en2}
C {lab_pin.sym} 1620 3730 0 1 {name=lMb2a_2 lab=stackb2}
C {lab_pin.sym} 1620 3700 0 1 {name=lMb2a_3 lab=vdd}
T {series pair for 0.6 pF} 1660 3730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3700 0 0 {name=Mb2b l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.88p ad=10.88p ps=66.72u pd=66.72u}
C {lab_pin.sym} 2020 3670 0 1 {name=lMb2b_0 lab=stackb2}
C {lab_pin.sym} 1980 3700 0 0 {name=lMb2b_1 lab=ph2e}
C {lab_pin.sym} 2020 3730 0 1 {name=lMb2b_2 lab=ph2b}
C {lab_pin.sym} 2020 3700 0 1 {name=lMb2b_3 lab=vdd}
T {ph2 last, next to the output} 2060 3730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=Mb2c l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=8u l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 20 3870 0 1 {name=lMb2c_0 lab=ph2b}
C {lab_pin.sym} -20 3900 0 0 {name=lMb2c_1 lab=en2}
C {lab_pin.sym} 20 3930 0 1 {name=lMb2c_2 lab=vss}
C {lab_pin.sym} 20 3900 0 1 {name=lMb2c_3 lab=vss}
T {falls with en2, ahead of ph2} 60 3930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3900 0 0 {name=Mb2d l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 420 3870 0 1 {name=lMb2d_0 lab=ph2b}
C {lab_pin.sym} 380 3900 0 0 {name=lMb2d_1 lab=ph2e}
C {lab_pin.sym} 420 3930 0 1 {name=lMb2d_2 lab=vss}
C {lab_pin.sym} 420 3900 0 1 {name=lMb2d_3 lab=vss}
T {as the other NMOS} 460 3930 0 0 0.2 0.2 {}
T {st1 = NOR(en2b, hold2b): high once hold2b has fallen, low with ph2e} -20 4320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4400 0 0 {name=Ms2a l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 20 4370 0 1 {name=lMs2a_0 lab=stacks2}
C {lab_pin.sym} -20 4400 0 0 {name=lMs2a_1 lab=en2b}
C {lab_pin.sym} 20 4430 0 1 {name=lMs2a_2 lab=st1}
C {lab_pin.sym} 20 4400 0 1 {name=lMs2a_3 lab=vdd}
T {next to the output, cuts the strobe first} 60 4430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4400 0 0 {name=Ms2b l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=6u l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 420 4370 0 1 {name=lMs2b_0 lab=vdd}
C {lab_pin.sym} 380 4400 0 0 {name=lMs2b_1 lab=hold2b}
C {lab_pin.sym} 420 4430 0 1 {name=lMs2b_2 lab=stacks2}
C {lab_pin.sym} 420 4400 0 1 {name=lMs2b_3 lab=vdd}
T {hold gate on the vdd side, an inverter with Ms2e} 460 4430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4400 0 0 {name=Ms2c l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 4370 0 1 {name=lMs2c_0 lab=st1}
C {lab_pin.sym} 780 4400 0 0 {name=lMs2c_1 lab=en2b}
C {lab_pin.sym} 820 4430 0 1 {name=lMs2c_2 lab=vss}
C {lab_pin.sym} 820 4400 0 1 {name=lMs2c_3 lab=vss}
T {falls with ph2e} 860 4430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4400 0 0 {name=Ms2d l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 4370 0 1 {name=lMs2d_0 lab=st1}
C {lab_pin.sym} 1180 4400 0 0 {name=lMs2d_1 lab=hold2b}
C {lab_pin.sym} 1220 4430 0 1 {name=lMs2d_2 lab=vss}
C {lab_pin.sym} 1220 4400 0 1 {name=lMs2d_3 lab=vss}
T {light load on the hold node} 1260 4430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2200 0 0 {name=Ms1e l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=0.5u l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1620 2170 0 1 {name=lMs1e_0 lab=stacks1}
C {lab_pin.sym} 1580 2200 0 0 {name=lMs1e_1 lab=hold1b}
C {lab_pin.sym} 1620 2230 0 1 {name=lMs1e_2 lab=vss}
C {lab_pin.sym} 1620 2200 0 1 {name=lMs1e_3 lab=vss}
T {keeps stacks1 from floating above vdd} 1660 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 4400 0 0 {name=Ms2e l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=0.5u l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1620 4370 0 1 {name=lMs2e_0 lab=stacks2}
C {lab_pin.sym} 1580 4400 0 0 {name=lMs2e_1 lab=hold2b}
C {lab_pin.sym} 1620 4430 0 1 {name=lMs2e_2 lab=vss}
C {lab_pin.sym} 1620 4400 0 1 {name=lMs2e_3 lab=vss}
T {keeps stacks2 from floating above vdd} 1660 4430 0 0 0.2 0.2 {}
