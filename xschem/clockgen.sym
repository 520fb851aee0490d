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
L 4 70 -100 90 -100 {}
L 4 70 -80 90 -80 {}
L 4 70 -60 90 -60 {}
L 4 70 -40 90 -40 {}
L 4 70 -20 90 -20 {}
L 4 70 0 90 0 {}
L 4 70 20 90 20 {}
L 4 70 40 90 40 {}
L 4 -90 80 -70 80 {}
L 4 -90 100 -70 100 {}
B 5 -92.5 -102.5 -87.5 -97.5 {name=clk dir=in}
B 5 87.5 -102.5 92.5 -97.5 {name=ph1 dir=out}
B 5 87.5 -82.5 92.5 -77.5 {name=ph1b dir=out}
B 5 87.5 -62.5 92.5 -57.5 {name=ph1e dir=out}
B 5 87.5 -42.5 92.5 -37.5 {name=ph2 dir=out}
B 5 87.5 -22.5 92.5 -17.5 {name=ph2b dir=out}
B 5 87.5 -2.5 92.5 2.5 {name=ph2e dir=out}
B 5 87.5 17.5 92.5 22.5 {name=st1 dir=out}
B 5 87.5 37.5 92.5 42.5 {name=st2 dir=out}
B 5 -92.5 77.5 -87.5 82.5 {name=vdd dir=inout}
B 5 -92.5 97.5 -87.5 102.5 {name=vss dir=inout}
T {@symname} -50 -125 0 0 0.25 0.25 {}
T {@name} -50 105 0 0 0.2 0.2 {}
T {clk} -65 -105 0 0 0.15 0.15 {}
T {ph1} 45 -105 0 0 0.15 0.15 {}
T {ph1b} 40 -85 0 0 0.15 0.15 {}
T {ph1e} 40 -65 0 0 0.15 0.15 {}
T {ph2} 45 -45 0 0 0.15 0.15 {}
T {ph2b} 40 -25 0 0 0.15 0.15 {}
T {ph2e} 40 -5 0 0 0.15 0.15 {}
T {st1} 45 15 0 0 0.15 0.15 {}
T {st2} 45 35 0 0 0.15 0.15 {}
T {vdd} -65 75 0 0 0.15 0.15 {}
T {vss} -65 95 0 0 0.15 0.15 {}
