v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -150 80 -150 {}
L 4 80 -150 80 150 {}
L 4 80 150 -80 150 {}
L 4 -80 150 -80 -150 {}
L 4 -80 -130 -100 -130 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=vdd dir=inout}
T {vdd} -75 -136 0 0 0.15 0.15 {}
L 4 -80 -110 -100 -110 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=vss dir=inout}
T {vss} -75 -116 0 0 0.15 0.15 {}
L 4 -80 -90 -100 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=dvdd dir=inout}
T {dvdd} -75 -96 0 0 0.15 0.15 {}
L 4 -80 -70 -100 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=pbias dir=inout}
T {pbias} -75 -76 0 0 0.15 0.15 {}
L 4 -80 -50 -100 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=pcas dir=inout}
T {pcas} -75 -56 0 0 0.15 0.15 {}
L 4 -80 -30 -100 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vin dir=inout}
T {vin} -75 -36 0 0 0.15 0.15 {}
L 4 80 -130 100 -130 {}
B 5 97.5 -132.5 102.5 -127.5 {name=vout dir=inout}
T {vout} 35 -136 0 0 0.15 0.15 {}
L 4 -80 -10 -100 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=fb dir=inout}
T {fb} -75 -16 0 0 0.15 0.15 {}
L 4 -80 10 -100 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=trim4 dir=inout}
T {trim4} -75 4 0 0 0.15 0.15 {}
L 4 -80 30 -100 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=trim3 dir=inout}
T {trim3} -75 24 0 0 0.15 0.15 {}
L 4 -80 50 -100 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=trim2 dir=inout}
T {trim2} -75 44 0 0 0.15 0.15 {}
L 4 -80 70 -100 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=trim1 dir=inout}
T {trim1} -75 64 0 0 0.15 0.15 {}
L 4 -80 90 -100 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=trim0 dir=inout}
T {trim0} -75 84 0 0 0.15 0.15 {}
L 4 -80 110 -100 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=half dir=inout}
T {half} -75 104 0 0 0.15 0.15 {}
T {@symname} -40 -170 0 0 0.25 0.25 {}
T {@name} -40 155 0 0 0.2 0.2 {}
