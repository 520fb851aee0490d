v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 7 -80 -50 -60 -50 {}
L 7 -80 -30 -60 -30 {}
L 7 -80 30 -60 30 {}
L 7 -80 50 -60 50 {}
L 7 60 -40 80 -40 {}
L 7 60 40 80 40 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=c1p dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=c2p dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=c1n dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=c2n dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=topp dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=topn dir=inout}
T {c1p} -55 -56 0 0 0.2 0.2 {}
T {c2p} -55 -36 0 0 0.2 0.2 {}
T {c1n} -55 24 0 0 0.2 0.2 {}
T {c2n} -55 44 0 0 0.2 0.2 {}
T {topp} 55 -46 0 1 0.2 0.2 {}
T {topn} 55 34 0 1 0.2 0.2 {}
T {@symname} -30 -6 0 0 0.25 0.25 {}
T {@name} -60 -96 0 0 0.2 0.2 {}
