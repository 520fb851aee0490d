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
L 7 100 -60 80 -60 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 10 -80 10 {}
L 7 -100 30 -80 30 {}
L 7 -100 50 -80 50 {}
L 7 -100 70 -80 70 {}
L 7 0 -140 0 -120 {}
L 7 0 120 0 140 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=inp dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inn dir=in}
B 5 97.5 -92.5 102.5 -87.5 {name=outp dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=outn dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=cmctl dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=vbp dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=vbpc dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=vbnc dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=vbn dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {inp} -75 -96 0 0 0.2 0.2 {}
T {inn} -75 -66 0 0 0.2 0.2 {}
T {outp} 75 -96 0 1 0.2 0.2 {}
T {outn} 75 -66 0 1 0.2 0.2 {}
T {cmctl} -75 -26 0 0 0.2 0.2 {}
T {vbp} -75 4 0 0 0.2 0.2 {}
T {vbpc} -75 24 0 0 0.2 0.2 {}
T {vbnc} -75 44 0 0 0.2 0.2 {}
T {vbn} -75 64 0 0 0.2 0.2 {}
T {vdd} 5 -116 0 0 0.2 0.2 {}
T {vss} 5 104 0 0 0.2 0.2 {}
T {@symname} 10 -20 0 0 0.3 0.3 {}
T {@name} -80 -136 0 0 0.2 0.2 {}
