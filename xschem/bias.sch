v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=ibias}
C {opin.sym} -340 -270 0 0 {name=p2 lab=vbp}
C {opin.sym} -340 -240 0 0 {name=p3 lab=vbpc}
C {opin.sym} -340 -210 0 0 {name=p4 lab=vbnc}
C {opin.sym} -340 -180 0 0 {name=p5 lab=vbn}
C {opin.sym} -340 -150 0 0 {name=p6 lab=vbcm}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=vss}

T {reference} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mr0 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=vbr}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbr}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {takes the 10 uA bench current; only small gates hang on vbr, so it settles within nanoseconds of power-up} 40 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=Mi l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=vbr}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 20 190 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=vss}
T {fully on, drops about 20 mV; keeps the bench source and its wiring off vbr} 40 170 0 0 0.2 0.2 {}

T {vbp, shared with the comparator preamp tails} 0 260 0 0 0.3 0.3 {}
T {The tails of every OTA and comparator hang on vbp, about 1 pF in the front end and 2.5 pF in the converter.
A 10 uA diode took 100 ns to bring it down after power-up, so vbp is driven with 40 uA from vbn.} 0 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=Mr l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=18.72u pd=18.72u}
C {lab_pin.sym} 20 430 0 0 {name=l1v lab=vbp}
C {lab_pin.sym} -20 400 0 0 {name=l2v lab=vbp}
C {lab_pin.sym} 20 370 0 0 {name=l3v lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l4v lab=vdd}
T {four 2u/1u fingers at 10 uA each, the density the tails and preamps are sized for} 40 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=Mnv l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=42.72u pd=42.72u}
C {lab_pin.sym} 20 530 0 0 {name=l5v lab=vbp}
C {lab_pin.sym} -20 560 0 0 {name=l6v lab=vbn}
C {lab_pin.sym} 20 590 0 0 {name=l7v lab=vss}
C {lab_pin.sym} 20 560 0 0 {name=l8v lab=vss}
T {one OTA sink: 40 uA} 40 570 0 0 0.2 0.2 {}

T {sink bias} 600 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mp1 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=9.36u pd=9.36u}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vbr}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {20 uA, two fingers of the reference diode: vbn carries every sink gate and must settle within a clock cycle} 640 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=Mn1 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=21.36u pd=21.36u}
C {lab_pin.sym} 620 130 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 580 160 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 620 190 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 160 0 0 {name=l16 lab=vss}
T {two 5u/1u fingers of the OTA sink (four fingers, 40 uA)} 640 170 0 0 0.2 0.2 {}

T {fold reference vbnc} 1200 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mp3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=ncg}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=vbr}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {10 uA} 1240 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 160 0 0 {name=Mn3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 130 0 0 {name=l21 lab=ncg}
C {lab_pin.sym} 1180 160 0 0 {name=l22 lab=ncg}
C {lab_pin.sym} 1220 190 0 0 {name=l23 lab=vbnc}
C {lab_pin.sym} 1220 160 0 0 {name=l24 lab=vss}
T {cascode replica at the OTA cascode density} 1240 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 320 0 0 {name=Mn5 l=1.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 290 0 0 {name=l25 lab=vbnc}
C {lab_pin.sym} 1180 320 0 0 {name=l26 lab=ncg}
C {lab_pin.sym} 1220 350 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1220 320 0 0 {name=l28 lab=vss}
T {triode bottom of the self-cascode: vbnc is 0.13 V at slow_cold, 0.18 V at slow_hot} 1240 330 0 0 0.2 0.2 {}

T {PMOS cascode bias vbpc} 1800 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=Mp4 l=1u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=13.36u pd=13.36u}
C {lab_pin.sym} 1820 30 0 0 {name=l29 lab=vbpc}
C {lab_pin.sym} 1780 0 0 0 {name=l30 lab=vbpc}
C {lab_pin.sym} 1820 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l32 lab=vdd}
T {sized so the OTA sources keep about 0.2 V and the cascodes 0.13 V at vcm + 0.2 V} 1840 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 160 0 0 {name=Mn4 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=21.36u pd=21.36u}
C {lab_pin.sym} 1820 130 0 0 {name=l33 lab=vbpc}
C {lab_pin.sym} 1780 160 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 1820 190 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1820 160 0 0 {name=l36 lab=vss}
T {20 uA, for the same reason as vbn: vbpc carries every PMOS cascode gate} 1840 170 0 0 0.2 0.2 {}

T {CMFB reference vbcm: half-scale replica of one OTA side} 0 460 0 0 0.3 0.3 {}
T {A plain diode missed the output common mode by up to 90 mV. The replica copies the fold current
(sink minus half the tail) through a cascode at the fold voltage into a diode of source fingers.} 0 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mp5 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=42.72u pd=42.72u}
C {lab_pin.sym} 20 630 0 0 {name=l37 lab=vbcm}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=vbcm}
C {lab_pin.sym} 20 570 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l40 lab=vdd}
T {four of the eight source fingers: 10 uA} 40 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 760 0 0 {name=Mn6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 730 0 0 {name=l41 lab=vbcm}
C {lab_pin.sym} -20 760 0 0 {name=l42 lab=ncg}
C {lab_pin.sym} 20 790 0 0 {name=l43 lab=rep}
C {lab_pin.sym} 20 760 0 0 {name=l44 lab=vss}
T {holds rep at the fold voltage} 40 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 920 0 0 {name=Mn2 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=21.36u pd=21.36u}
C {lab_pin.sym} 20 890 0 0 {name=l45 lab=rep}
C {lab_pin.sym} -20 920 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 20 950 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 20 920 0 0 {name=l48 lab=vss}
T {two sink fingers: 20 uA} 40 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 760 0 0 {name=Mp2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 790 0 0 {name=l49 lab=rep}
C {lab_pin.sym} 580 760 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 620 730 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 620 760 0 0 {name=l52 lab=vdd}
T {one tail finger: half of the 20 uA each input carries} 640 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 760 0 0 {name=Cd model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 730 0 0 {name=l53 lab=vbcm}
C {lab_pin.sym} 1200 790 0 0 {name=l54 lab=vdd}
T {0.5 pF against vdd, the diode source: every CMFB refresh kicks vbcm} 1220 760 0 0 0.2 0.2 {}
