v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -110 70 -110 {}
L 4 -70 110 70 110 {}
L 4 -70 -110 -70 110 {}
L 4 70 -110 70 110 {}
L 4 -90 -80 -70 -80 {}
L 4 -90 -60 -70 -60 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 0 -70 0 {}
L 4 -90 20 -70 20 {}
L 4 -90 40 -70 40 {}
L 4 -90 60 -70 60 {}
L 4 -90 80 -70 80 {}
L 4 70 -80 90 -80 {}
L 4 70 -60 90 -60 {}
L 4 70 -40 90 -40 {}
L 4 70 -20 90 -20 {}
L 4 70 0 90 0 {}
L 4 70 20 90 20 {}
L 4 70 40 90 40 {}
L 4 70 60 90 60 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=inp dir=in}
B 5 -92.5 -62.5 -87.5 -57.5 {name=inn dir=in}
B 5 -92.5 -42.5 -87.5 -37.5 {name=vcmi dir=in}
B 5 -92.5 -22.5 -87.5 -17.5 {name=gsp dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=gsn dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=gshort dir=in}
B 5 -92.5 37.5 -87.5 42.5 {name=phe dir=in}
B 5 -92.5 57.5 -87.5 62.5 {name=strobe dir=in}
B 5 87.5 -82.5 92.5 -77.5 {name=q dir=out}
B 5 87.5 -62.5 92.5 -57.5 {name=qb dir=out}
B 5 87.5 -42.5 92.5 -37.5 {name=gpp dir=out}
B 5 87.5 -22.5 92.5 -17.5 {name=gnp dir=out}
B 5 87.5 -2.5 92.5 2.5 {name=gpn dir=out}
B 5 87.5 17.5 92.5 22.5 {name=gnn dir=out}
B 5 -92.5 77.5 -87.5 82.5 {name=vbp dir=in}
B 5 87.5 37.5 92.5 42.5 {name=vdd dir=inout}
B 5 87.5 57.5 92.5 62.5 {name=vss dir=inout}
T {@symname} -50 -105 0 0 0.25 0.25 {}
T {@name} -50 115 0 0 0.2 0.2 {}
T {inp} -65 -85 0 0 0.15 0.15 {}
T {inn} -65 -65 0 0 0.15 0.15 {}
T {vcmi} -65 -45 0 0 0.15 0.15 {}
T {gsp} -65 -25 0 0 0.15 0.15 {}
T {gsn} -65 -5 0 0 0.15 0.15 {}
T {gshort} -65 15 0 0 0.15 0.15 {}
T {phe} -65 35 0 0 0.15 0.15 {}
T {strobe} -65 55 0 0 0.15 0.15 {}
T {vbp} -65 75 0 0 0.15 0.15 {}
T {q} 57 -85 0 0 0.15 0.15 {}
T {qb} 49 -65 0 0 0.15 0.15 {}
T {gpp} 41 -45 0 0 0.15 0.15 {}
T {gnp} 41 -25 0 0 0.15 0.15 {}
T {gpn} 41 -5 0 0 0.15 0.15 {}
T {gnn} 41 15 0 0 0.15 0.15 {}
T {vdd} 41 35 0 0 0.15 0.15 {}
T {vss} 41 55 0 0 0.15 0.15 {}
