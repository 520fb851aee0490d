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
L 4 -70 -80 -90 -80 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=q dir=in}
T {q} -65 -85 0 0 0.15 0.15 {}
L 4 -70 -60 -90 -60 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=qb dir=in}
T {qb} -65 -65 0 0 0.15 0.15 {}
L 4 -70 -40 -90 -40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=pha dir=in}
T {pha} -65 -45 0 0 0.15 0.15 {}
L 4 70 -80 90 -80 {}
B 5 87.5 -82.5 92.5 -77.5 {name=gpp dir=out}
T {gpp} 40 -85 0 0 0.15 0.15 {}
L 4 70 -60 90 -60 {}
B 5 87.5 -62.5 92.5 -57.5 {name=gnp dir=out}
T {gnp} 40 -65 0 0 0.15 0.15 {}
L 4 70 -40 90 -40 {}
B 5 87.5 -42.5 92.5 -37.5 {name=gpn dir=out}
T {gpn} 40 -45 0 0 0.15 0.15 {}
L 4 70 -20 90 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=gnn dir=out}
T {gnn} 40 -25 0 0 0.15 0.15 {}
L 4 -70 60 -90 60 {}
B 5 -92.5 57.5 -87.5 62.5 {name=vdd dir=inout}
T {vdd} -65 55 0 0 0.15 0.15 {}
L 4 -70 80 -90 80 {}
B 5 -92.5 77.5 -87.5 82.5 {name=vss dir=inout}
T {vss} -65 75 0 0 0.15 0.15 {}
T {@symname} -50 -105 0 0 0.25 0.25 {}
T {@name} -50 90 0 0 0.2 0.2 {}
