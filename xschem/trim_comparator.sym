v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
L 4 60 0 80 0 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vdd dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vss dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=dvdd dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=pbias dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=pcas dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=inp dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=inn dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=clk dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=en dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=inout}
T {@symname} -45 -120 0 0 0.25 0.25 {}
T {@name} -30 105 0 0 0.2 0.2 {}
T {vdd} -55 -86 0 0 0.15 0.15 {}
T {vss} -55 -66 0 0 0.15 0.15 {}
T {dvdd} -55 -46 0 0 0.15 0.15 {}
T {pbias} -55 -26 0 0 0.15 0.15 {}
T {pcas} -55 -6 0 0 0.15 0.15 {}
T {inp} -55 14 0 0 0.15 0.15 {}
T {inn} -55 34 0 0 0.15 0.15 {}
T {clk} -55 54 0 0 0.15 0.15 {}
T {en} -55 74 0 0 0.15 0.15 {}
T {out} 35 -6 0 0 0.15 0.15 {}
