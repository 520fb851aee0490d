v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 7 -100 -50 -80 -50 {}
L 7 100 -70 80 -70 {}
L 7 100 -40 80 -40 {}
L 7 100 -10 80 -10 {}
L 7 100 20 80 20 {}
L 7 100 50 80 50 {}
L 7 0 -120 0 -100 {}
L 7 0 100 0 120 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=ibias dir=inout}
B 5 97.5 -72.5 102.5 -67.5 {name=vbp dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=vbpc dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=vbnc dir=out}
B 5 97.5 17.5 102.5 22.5 {name=vbn dir=out}
B 5 97.5 47.5 102.5 52.5 {name=vbcm dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {ibias} -75 -56 0 0 0.2 0.2 {}
T {vbp} 75 -76 0 1 0.2 0.2 {}
T {vbpc} 75 -46 0 1 0.2 0.2 {}
T {vbnc} 75 -16 0 1 0.2 0.2 {}
T {vbn} 75 14 0 1 0.2 0.2 {}
T {vbcm} 75 44 0 1 0.2 0.2 {}
T {vdd} 5 -96 0 0 0.2 0.2 {}
T {vss} 5 84 0 0 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} -80 -116 0 0 0.2 0.2 {}
