v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -130 70 -130 {}
L 4 -70 130 70 130 {}
L 4 -70 -130 -70 130 {}
L 4 70 -130 70 130 {}
L 4 -90 -100 -70 -100 {}
L 4 -90 -80 -70 -80 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 20 -70 20 {}
L 4 -90 40 -70 40 {}
L 4 70 -100 90 -100 {}
L 4 70 -80 90 -80 {}
L 4 -90 80 -70 80 {}
L 4 70 80 90 80 {}
L 4 70 100 90 100 {}
B 5 -92.5 -102.5 -87.5 -97.5 {name=inp dir=in}
B 5 -92.5 -82.5 -87.5 -77.5 {name=inn dir=in}
B 5 -92.5 -42.5 -87.5 -37.5 {name=vcm dir=in}
B 5 -92.5 -22.5 -87.5 -17.5 {name=vcmi dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=strobe dir=in}
B 5 -92.5 37.5 -87.5 42.5 {name=reset dir=in}
B 5 87.5 -102.5 92.5 -97.5 {name=q dir=out}
B 5 87.5 -82.5 92.5 -77.5 {name=qb dir=out}
B 5 -92.5 77.5 -87.5 82.5 {name=vbp dir=in}
B 5 87.5 77.5 92.5 82.5 {name=vdd dir=inout}
B 5 87.5 97.5 92.5 102.5 {name=vss dir=inout}
T {@symname} -50 -125 0 0 0.25 0.25 {}
T {@name} -50 105 0 0 0.2 0.2 {}
T {inp} -65 -105 0 0 0.15 0.15 {}
T {inn} -65 -85 0 0 0.15 0.15 {}
T {vcm} -65 -45 0 0 0.15 0.15 {}
T {vcmi} -65 -25 0 0 0.15 0.15 {}
T {strobe} -65 15 0 0 0.15 0.15 {}
T {reset} -65 35 0 0 0.15 0.15 {}
T {vbp} -65 75 0 0 0.15 0.15 {}
T {q} 55 -105 0 0 0.15 0.15 {}
T {qb} 50 -85 0 0 0.15 0.15 {}
T {vdd} 45 75 0 0 0.15 0.15 {}
T {vss} 45 95 0 0 0.15 0.15 {}
