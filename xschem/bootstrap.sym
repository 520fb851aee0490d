v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 60 40 80 40 {}
L 4 60 60 80 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vin dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=vout dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=gate dir=out}
B 5 -82.5 -22.5 -77.5 -17.5 {name=en dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=enb dir=in}
B 5 77.5 37.5 82.5 42.5 {name=vdd dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=vss dir=inout}
T {@symname} -40 -60 0 0 0.25 0.25 {}
T {@name} -40 45 0 0 0.2 0.2 {}
T {vin} -55 -45 0 0 0.15 0.15 {}
T {vout} 45 -45 0 0 0.15 0.15 {}
T {gate} 45 -25 0 0 0.15 0.15 {}
T {en} -55 -25 0 0 0.15 0.15 {}
T {enb} -55 -5 0 0 0.15 0.15 {}
T {vdd} 35 35 0 0 0.15 0.15 {}
T {vss} 35 55 0 0 0.15 0.15 {}
