v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 80 -160 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -160 {}
L 4 -80 -140 -100 -140 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=vdd dir=inout}
T {vdd} -75 -146 0 0 0.15 0.15 {}
L 4 -80 -120 -100 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=vss dir=inout}
T {vss} -75 -126 0 0 0.15 0.15 {}
L 4 -80 -100 -100 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=dvdd dir=inout}
T {dvdd} -75 -106 0 0 0.15 0.15 {}
L 4 -80 -80 -100 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=pbias dir=inout}
T {pbias} -75 -86 0 0 0.15 0.15 {}
L 4 -80 -60 -100 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=pcas dir=inout}
T {pcas} -75 -66 0 0 0.15 0.15 {}
L 4 -80 -40 -100 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vin dir=inout}
T {vin} -75 -46 0 0 0.15 0.15 {}
L 4 80 -140 100 -140 {}
B 5 97.5 -142.5 102.5 -137.5 {name=vout dir=inout}
T {vout} 35 -146 0 0 0.15 0.15 {}
L 4 -80 -20 -100 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=fb dir=inout}
T {fb} -75 -26 0 0 0.15 0.15 {}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=trim4 dir=inout}
T {trim4} -75 -6 0 0 0.15 0.15 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=trim3 dir=inout}
T {trim3} -75 14 0 0 0.15 0.15 {}
L 4 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=trim2 dir=inout}
T {trim2} -75 34 0 0 0.15 0.15 {}
L 4 -80 60 -100 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=trim1 dir=inout}
T {trim1} -75 54 0 0 0.15 0.15 {}
L 4 -80 80 -100 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=trim0 dir=inout}
T {trim0} -75 74 0 0 0.15 0.15 {}
L 4 -80 100 -100 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=half dir=inout}
T {half} -75 94 0 0 0.15 0.15 {}
L 4 -80 120 -100 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=kick dir=inout}
T {kick} -75 114 0 0 0.15 0.15 {}
T {@symname} -40 -180 0 0 0.25 0.25 {}
T {@name} -40 165 0 0 0.2 0.2 {}
