v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 7 -100 -90 -80 -90 {}
L 7 -100 -60 -80 -60 {}
L 7 100 -90 80 -90 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 10 -80 10 {}
L 7 -100 40 -80 40 {}
L 7 -100 60 -80 60 {}
L 7 -100 80 -80 80 {}
L 7 -100 100 -80 100 {}
L 7 0 -140 0 -120 {}
L 7 0 120 0 140 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=outp dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=outn dir=inout}
B 5 97.5 -92.5 102.5 -87.5 {name=cmctl dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vcm dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=vbcm dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=phs dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=phsb dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=pha dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=phab dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {outp} -75 -96 0 0 0.2 0.2 {}
T {outn} -75 -66 0 0 0.2 0.2 {}
T {cmctl} 75 -96 0 1 0.2 0.2 {}
T {vcm} -75 -26 0 0 0.2 0.2 {}
T {vbcm} -75 4 0 0 0.2 0.2 {}
T {phs} -75 34 0 0 0.2 0.2 {}
T {phsb} -75 54 0 0 0.2 0.2 {}
T {pha} -75 74 0 0 0.2 0.2 {}
T {phab} -75 94 0 0 0.2 0.2 {}
T {vdd} 5 -116 0 0 0.2 0.2 {}
T {vss} 5 104 0 0 0.2 0.2 {}
T {@symname} 10 -20 0 0 0.3 0.3 {}
T {@name} -80 -136 0 0 0.2 0.2 {}
