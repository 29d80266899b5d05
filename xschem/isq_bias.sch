v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=pbias}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=pcas}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=kick}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=pbias_cmp}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=pcas_cmp}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MPDS l=24u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l1 lab=md}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=pcore}
C {lab_pin.sym} 20 -630 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
T {S 0.1 at 58 um2: sized for matching, the loop current sets every step} 60 -620 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -480 0 0 {name=MPDC l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=l5 lab=pcore}
C {lab_pin.sym} -20 -480 0 0 {name=l6 lab=pcas}
C {lab_pin.sym} 20 -510 0 1 {name=l7 lab=md}
C {lab_pin.sym} 20 -480 0 1 {name=l8 lab=vdd}
T {low-voltage cascode diode} 60 -500 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -600 0 0 {name=MPAS l=24u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -570 0 1 {name=l9 lab=ma}
C {lab_pin.sym} 480 -600 0 0 {name=l10 lab=pcore}
C {lab_pin.sym} 520 -630 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 520 -600 0 1 {name=l12 lab=vdd}
T {same as MPDS} 560 -620 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -480 0 0 {name=MPAC l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -450 0 1 {name=l13 lab=vg}
C {lab_pin.sym} 480 -480 0 0 {name=l14 lab=pcas}
C {lab_pin.sym} 520 -510 0 1 {name=l15 lab=ma}
C {lab_pin.sym} 520 -480 0 1 {name=l16 lab=vdd}
T {same as MPDC} 560 -500 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -600 0 0 {name=MPBS l=24u w=9.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -570 0 1 {name=l17 lab=mb}
C {lab_pin.sym} 980 -600 0 0 {name=l18 lab=pcore}
C {lab_pin.sym} 1020 -630 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1020 -600 0 1 {name=l20 lab=vdd}
T {4 x MPDS: four times the current into vn, whose gates load it with about 3 pF} 1060 -620 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -480 0 0 {name=MPBC l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -450 0 1 {name=l21 lab=vn}
C {lab_pin.sym} 980 -480 0 0 {name=l22 lab=pcas}
C {lab_pin.sym} 1020 -510 0 1 {name=l23 lab=mb}
C {lab_pin.sym} 1020 -480 0 1 {name=l24 lab=vdd}
T {4 x MPDC} 1060 -500 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -200 0 0 {name=MN4 l=4u w=160u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l25 lab=vn}
C {lab_pin.sym} 980 -200 0 0 {name=l26 lab=vn}
C {lab_pin.sym} 1020 -170 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1020 -200 0 1 {name=l28 lab=vss}
T {S 40 at 4 I: weak inversion diode, 640 um2 against vx offset, ng 8} 1060 -220 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MN5 l=4u w=320u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l29 lab=dn5}
C {lab_pin.sym} -20 -200 0 0 {name=l30 lab=vn}
C {lab_pin.sym} 20 -170 0 1 {name=l31 lab=vx}
C {lab_pin.sym} 20 -200 0 1 {name=l32 lab=vss}
T {S 80 at I = 2 x MN4 at a quarter of its current: vx = phi_t ln 8, ng 16} 60 -220 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -360 0 0 {name=MN5C l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=l33 lab=pcore}
C {lab_pin.sym} -20 -360 0 0 {name=l34 lab=vcb}
C {lab_pin.sym} 20 -330 0 1 {name=l35 lab=dn5}
C {lab_pin.sym} 20 -360 0 1 {name=l36 lab=vss}
T {cascode: holds MN5's drain near vn. With the drain on pcore, DIBL moved I by 15 % over the supply range. L 4u for gain} 60 -380 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -200 0 0 {name=MN2 l=14u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l37 lab=vg}
C {lab_pin.sym} 480 -200 0 0 {name=l38 lab=vg}
C {lab_pin.sym} 520 -170 0 1 {name=l39 lab=vx}
C {lab_pin.sym} 520 -200 0 1 {name=l40 lab=vss}
T {S 0.57 at 112 um2: moderate inversion sets 100 nA at tt; the area holds the current's mismatch near 1%} 560 -220 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MN3 l=14u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l41 lab=vx}
C {lab_pin.sym} 480 0 0 0 {name=l42 lab=vg}
C {lab_pin.sym} 520 30 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l44 lab=vss}
T {triode under MN2, carries 2 I; S equal to MN2} 560 -20 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -600 0 0 {name=MPOS l=20u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -570 0 1 {name=l45 lab=mo}
C {lab_pin.sym} 1480 -600 0 0 {name=l46 lab=pbias_diode}
C {lab_pin.sym} 1520 -630 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1520 -600 0 1 {name=l48 lab=vdd}
T {8 unit legs as one: the output diode slews about 25 pF at power-up} 1560 -620 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -480 0 0 {name=MPOC l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -450 0 1 {name=l49 lab=pbias_diode}
C {lab_pin.sym} 1480 -480 0 0 {name=l50 lab=pcas}
C {lab_pin.sym} 1520 -510 0 1 {name=l51 lab=mo}
C {lab_pin.sym} 1520 -480 0 1 {name=l52 lab=vdd}
T {cascode of the output diode, as in a unit leg} 1560 -500 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -200 0 0 {name=MNO l=4u w=320u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l53 lab=dno}
C {lab_pin.sym} 1480 -200 0 0 {name=l54 lab=vn}
C {lab_pin.sym} 1520 -170 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1520 -200 0 1 {name=l56 lab=vss}
T {twice MN4: sinks 8 units from the output diode} 1560 -220 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -360 0 0 {name=MNOC l=2u w=32u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -390 0 1 {name=l57 lab=pbias_diode}
C {lab_pin.sym} 1480 -360 0 0 {name=l58 lab=vcb}
C {lab_pin.sym} 1520 -330 0 1 {name=l59 lab=dno}
C {lab_pin.sym} 1520 -360 0 1 {name=l60 lab=vss}
T {cascode at the density of MN5C: MNO's drain sits near vn, as MN4's does} 1560 -380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 1500 200 0 0 {name=CPD model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1500 230 0 0 {name=l62 lab=pbias_diode}
T {about 15 pF: the routes put about 2%% of pbias's capacitance on vss, which a 1.4 V edge turned into 30 mV on the tails and a 5.6%% VREF peak at slow_cold} 1530 180 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 2000 200 0 0 {name=CPC model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2000 230 0 0 {name=l64 lab=pcas}
T {about 2.4 pF: without it a third of pcas's capacitance sat on vss, 0.5% more VREF peak on a step} 2030 180 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -600 0 0 {name=MPP l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -570 0 1 {name=l65 lab=pcas}
C {lab_pin.sym} 1980 -600 0 0 {name=l66 lab=pcas}
C {lab_pin.sym} 2020 -630 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2020 -600 0 1 {name=l68 lab=vdd}
T {S 1/40: VSG about 0.3 V above the unit source, keeps it saturated} 2060 -620 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -200 0 0 {name=MNC l=4u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l69 lab=dnc}
C {lab_pin.sym} 1980 -200 0 0 {name=l70 lab=vn}
C {lab_pin.sym} 2020 -170 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2020 -200 0 1 {name=l72 lab=vss}
T {quarter of MN4: one unit into MPP} 2060 -220 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -360 0 0 {name=MNCC l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -390 0 1 {name=l73 lab=pcas}
C {lab_pin.sym} 1980 -360 0 0 {name=l74 lab=vcb}
C {lab_pin.sym} 2020 -330 0 1 {name=l75 lab=dnc}
C {lab_pin.sym} 2020 -360 0 1 {name=l76 lab=vss}
T {cascode: keeps the MPP current, and so pcas, off the supply} 2060 -380 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -600 0 0 {name=MPES l=24u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -570 0 1 {name=l77 lab=me}
C {lab_pin.sym} 3480 -600 0 0 {name=l78 lab=pcore}
C {lab_pin.sym} 3520 -630 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 3520 -600 0 1 {name=l80 lab=vdd}
T {same as MPDS: one loop current into the cascode bias} 3560 -620 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -480 0 0 {name=MPEC l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -450 0 1 {name=l81 lab=vcb}
C {lab_pin.sym} 3480 -480 0 0 {name=l82 lab=pcas}
C {lab_pin.sym} 3520 -510 0 1 {name=l83 lab=me}
C {lab_pin.sym} 3520 -480 0 1 {name=l84 lab=vdd}
T {same as MPDC} 3560 -500 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 -360 0 0 {name=MNE1 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -390 0 1 {name=l85 lab=vcb}
C {lab_pin.sym} 3480 -360 0 0 {name=l86 lab=vcb}
C {lab_pin.sym} 3520 -330 0 1 {name=l87 lab=vc1}
C {lab_pin.sym} 3520 -360 0 1 {name=l88 lab=vss}
T {same size and current as MN5C: the cascodes' VGS cancels} 3560 -380 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 -200 0 0 {name=MNE2 l=4u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -230 0 1 {name=l89 lab=vc1}
C {lab_pin.sym} 3480 -200 0 0 {name=l90 lab=vc1}
C {lab_pin.sym} 3520 -170 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 3520 -200 0 1 {name=l92 lab=vss}
T {density of MN4: the cascoded drains sit at vn} 3560 -220 0 0 0.20 0.20 {}
T {Keep a whole loop current here: with a quarter, ngspice found no operating point at slow_cold} 3560 -120 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -600 0 0 {name=MPU1 l=200u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -570 0 1 {name=l93 lab=su1}
C {lab_pin.sym} 2480 -600 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 2520 -630 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2520 -600 0 1 {name=l96 lab=vdd}
T {stack of 3, L 200u each: always-on pull-up of st, under MNK's 2 I at 3.6 V and slow_cold} 2560 -620 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -480 0 0 {name=MPU2 l=200u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -450 0 1 {name=l97 lab=su2}
C {lab_pin.sym} 2480 -480 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 2520 -510 0 1 {name=l99 lab=su1}
C {lab_pin.sym} 2520 -480 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -360 0 0 {name=MPU3 l=200u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -330 0 1 {name=l101 lab=st}
C {lab_pin.sym} 2480 -360 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 2520 -390 0 1 {name=l103 lab=su2}
C {lab_pin.sym} 2520 -360 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 0 0 0 {name=MNK l=4u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l105 lab=st}
C {lab_pin.sym} 2480 0 0 0 {name=l106 lab=vn}
C {lab_pin.sym} 2520 30 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2520 0 0 1 {name=l108 lab=vss}
T {half of MN4: sinks 2 I, releases st once the loop runs above about a quarter of its current} 2560 -20 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 2500 200 0 0 {name=CST model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 170 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 2500 230 0 0 {name=l110 lab=st}
T {about 50 fF: lifts st during a fast ramp; a larger kick overshoots the loop} 2530 180 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -600 0 0 {name=MNS1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -630 0 1 {name=l111 lab=pcore}
C {lab_pin.sym} 2980 -600 0 0 {name=l112 lab=st}
C {lab_pin.sym} 3020 -570 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 3020 -600 0 1 {name=l114 lab=vss}
T {start-up: pulls pcore low while the loop is off} 3060 -620 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -400 0 0 {name=MNS2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -430 0 1 {name=l115 lab=pcas}
C {lab_pin.sym} 2980 -400 0 0 {name=l116 lab=st}
C {lab_pin.sym} 3020 -370 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 3020 -400 0 1 {name=l118 lab=vss}
T {start-up: pulls pcas low, the cascodes block otherwise} 3060 -420 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -200 0 0 {name=MNS3 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -230 0 1 {name=l119 lab=pbias_diode}
C {lab_pin.sym} 2980 -200 0 0 {name=l120 lab=st}
C {lab_pin.sym} 3020 -170 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 3020 -200 0 1 {name=l122 lab=vss}
T {start-up: pulls pbias low, MNO alone slews it for 20 us at slow_cold} 3060 -220 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 0 0 0 {name=MNKR l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l123 lab=kick}
C {lab_pin.sym} 2980 0 0 0 {name=l124 lab=st}
C {lab_pin.sym} 3020 30 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 3020 0 0 1 {name=l126 lab=vss}
T {resets kick while the start-up branch is active} 3060 -20 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -600 0 0 {name=MPKS l=20u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -570 0 1 {name=l127 lab=mk}
C {lab_pin.sym} 3980 -600 0 0 {name=l128 lab=pbias_diode}
C {lab_pin.sym} 4020 -630 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 4020 -600 0 1 {name=l130 lab=vdd}
T {2 unit legs charge kick: the stages start about 35 us after the bias at slow_cold. One leg took 107 us once CPD held pbias_diode from overshooting} 4060 -620 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -480 0 0 {name=MPKC l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -450 0 1 {name=l131 lab=kick}
C {lab_pin.sym} 3980 -480 0 0 {name=l132 lab=pcas}
C {lab_pin.sym} 4020 -510 0 1 {name=l133 lab=mk}
C {lab_pin.sym} 4020 -480 0 1 {name=l134 lab=vdd}
T {unit leg cascode} 4060 -500 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 4000 0 0 0 {name=CKICK model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 -30 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 4000 30 0 0 {name=l136 lab=kick}
T {about 2 pF on vdd: kick follows a supply step, so the precharge fires only after a reset} 4030 -20 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5500 -600 0 0 {name=MPF l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 -570 0 1 {name=l137 lab=pbias}
C {lab_pin.sym} 5480 -600 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 5520 -630 0 1 {name=l139 lab=pbias_diode}
C {lab_pin.sym} 5520 -600 0 1 {name=l140 lab=pbias_diode}
T {triode, gate on vss: about 4.4 Mohm at tt and 11 Mohm at 2.2 V} 5560 -620 0 0 0.20 0.20 {}
T {Keep this resistor small. ngspice's gmin draws about 70 pA from pbias at 3.3 V, and a 70 Mohm stack turned that into a 6 mV pbias error and a trim code two steps off} 5560 -560 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 -600 0 0 {name=MPFB l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 -570 0 1 {name=l141 lab=pbias}
C {lab_pin.sym} 5980 -600 0 0 {name=l142 lab=bypass_gate}
C {lab_pin.sym} 6020 -630 0 1 {name=l143 lab=pbias_diode}
C {lab_pin.sym} 6020 -600 0 1 {name=l144 lab=pbias_diode}
T {bypass of the filter while bypass_gate is low} 6060 -620 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 -200 0 0 {name=MNFB l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 -230 0 1 {name=l145 lab=pbias}
C {lab_pin.sym} 5980 -200 0 0 {name=l146 lab=bypass}
C {lab_pin.sym} 6020 -170 0 1 {name=l147 lab=pbias_diode}
C {lab_pin.sym} 6020 -200 0 1 {name=l148 lab=vss}
T {NMOS half of the bypass: it empties the filter when vdd dips, so kick times the restart as before. The PMOS alone let pbias sit at -0.36 V and VREF peaked at 108% after a dip at 2.2 V} 6060 -220 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 6500 0 0 0 {name=CF1 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 6500 -30 0 0 {name=l149 lab=pbias}
C {lab_pin.sym} 6500 30 0 0 {name=l150 lab=vdd}
T {about 7 pF, bottom plate on vdd} 6530 -20 0 0 0.20 0.20 {}
T {The filter wells sit on pbias_diode, so no junction on pbias is reverse biased} 5500 440 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 0 0 0 {name=MNRL l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 -30 0 1 {name=l151 lab=release}
C {lab_pin.sym} 6980 0 0 0 {name=l152 lab=st}
C {lab_pin.sym} 7020 30 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 7020 0 0 1 {name=l154 lab=vss}
T {resets release while the start-up branch is active} 7060 -20 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7000 -600 0 0 {name=MPLS l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 -570 0 1 {name=l155 lab=ml}
C {lab_pin.sym} 6980 -600 0 0 {name=l156 lab=pbias_diode}
C {lab_pin.sym} 7020 -630 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 7020 -600 0 1 {name=l158 lab=vdd}
T {quarter unit leg: the bypass opens 168 to 573 us after VDD starts to rise, over the corners at 2.2 and 3.6 V} 7060 -620 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7000 -480 0 0 {name=MPLC l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 -450 0 1 {name=l159 lab=release}
C {lab_pin.sym} 6980 -480 0 0 {name=l160 lab=pcas}
C {lab_pin.sym} 7020 -510 0 1 {name=l161 lab=ml}
C {lab_pin.sym} 7020 -480 0 1 {name=l162 lab=vdd}
T {unit leg cascode} 7060 -500 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 7000 200 0 0 {name=CREL model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 7000 170 0 0 {name=l163 lab=release}
C {lab_pin.sym} 7000 230 0 0 {name=l164 lab=vss}
T {about 2.4 pF on vss: release lags a fast supply rise, so the bypass recloses and resets the filter} 7030 180 0 0 0.20 0.20 {}
T {The bypass must stay closed until the stages have settled, because the filter keeps any pbias error at release for a long time at slow_cold} 7060 300 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7500 -600 0 0 {name=MPB1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7520 -570 0 1 {name=l165 lab=bypass}
C {lab_pin.sym} 7480 -600 0 0 {name=l166 lab=release}
C {lab_pin.sym} 7520 -630 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 7520 -600 0 1 {name=l168 lab=vdd}
T {switches at release = vdd - |Vt|: a threshold near pbias_diode missed the bypass after a dip at 2.2 V} 7560 -620 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7500 -200 0 0 {name=MNB1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7520 -230 0 1 {name=l169 lab=bypass}
C {lab_pin.sym} 7480 -200 0 0 {name=l170 lab=vn}
C {lab_pin.sym} 7520 -170 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 7520 -200 0 1 {name=l172 lab=vss}
T {about 2.5 nA, a copy of MN4 at 1/160} 7560 -220 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8000 -760 0 0 {name=MPBL l=200u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8020 -730 0 1 {name=l173 lab=mbl}
C {lab_pin.sym} 7980 -760 0 0 {name=l174 lab=pbias_diode}
C {lab_pin.sym} 8020 -790 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 8020 -760 0 1 {name=l176 lab=vdd}
T {about 1.5 nA: bypass_gate rises over tens of us, so the switches open slowly. A fast edge put 1.3 mV of charge into pbias at tt, this one 0.2 mV} 8060 -780 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8000 -600 0 0 {name=MPB2 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8020 -570 0 1 {name=l177 lab=bypass_gate}
C {lab_pin.sym} 7980 -600 0 0 {name=l178 lab=bypass}
C {lab_pin.sym} 8020 -630 0 1 {name=l179 lab=mbl}
C {lab_pin.sym} 8020 -600 0 1 {name=l180 lab=vdd}
T {L 20u slows the edge: at 1u the transient operating point stopped with timestep too small} 8060 -620 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8000 -200 0 0 {name=MNB2 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8020 -230 0 1 {name=l181 lab=bypass_gate}
C {lab_pin.sym} 7980 -200 0 0 {name=l182 lab=bypass}
C {lab_pin.sym} 8020 -170 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 8020 -200 0 1 {name=l184 lab=vss}
T {plain inverter: it pulls bypass_gate low after a dip before vn has returned} 8060 -220 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 9000 -600 0 0 {name=MPHR l=200u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9020 -570 0 1 {name=l185 lab=hold}
C {lab_pin.sym} 8980 -600 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 9020 -630 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 9020 -600 0 1 {name=l188 lab=hold}
T {about 15 Mohm both ways: hold trails vdd by a few us} 9060 -620 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 9000 -300 0 0 {name=CHOLD model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 9000 -330 0 0 {name=l189 lab=hold}
C {lab_pin.sym} 9000 -270 0 0 {name=l190 lab=vss}
T {about 0.5 pF: falls slower than about 5 mV/us never fire} 9030 -320 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 9500 -600 0 0 {name=MPFD l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9520 -570 0 1 {name=l191 lab=fall}
C {lab_pin.sym} 9480 -600 0 0 {name=l192 lab=vdd}
C {lab_pin.sym} 9520 -630 0 1 {name=l193 lab=hold}
C {lab_pin.sym} 9520 -600 0 1 {name=l194 lab=hold}
T {conducts once vdd falls more than a threshold below hold; well on hold, so no junction clamps it} 9560 -620 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 9500 -200 0 0 {name=MNFL l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9520 -230 0 1 {name=l195 lab=fall}
C {lab_pin.sym} 9480 -200 0 0 {name=l196 lab=vn}
C {lab_pin.sym} 9520 -170 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 9520 -200 0 1 {name=l198 lab=vss}
T {about 2.5 nA: holds fall low between events} 9560 -220 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 9500 0 0 0 {name=MNRF l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9520 -30 0 1 {name=l199 lab=release}
C {lab_pin.sym} 9480 0 0 0 {name=l200 lab=fall}
C {lab_pin.sym} 9520 30 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 9520 0 0 1 {name=l202 lab=vss}
T {resets release on a fast fall: the bypass recloses and the filter starts again from pbias_diode} 9560 -20 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 9000 200 0 0 {name=MPDP l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9020 230 0 1 {name=l203 lab=deep}
C {lab_pin.sym} 8980 200 0 0 {name=l204 lab=vdd}
C {lab_pin.sym} 9020 170 0 1 {name=l205 lab=hold}
C {lab_pin.sym} 9020 200 0 1 {name=l206 lab=hold}
T {S 0.075, powered from hold: deep rises once vdd falls below about a threshold while hold still holds the supply before the dip} 9060 180 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 9500 200 0 0 {name=MNDP1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9520 170 0 1 {name=l207 lab=deep}
C {lab_pin.sym} 9480 200 0 0 {name=l208 lab=vdd}
C {lab_pin.sym} 9520 230 0 1 {name=l209 lab=dd}
C {lab_pin.sym} 9520 200 0 1 {name=l210 lab=vss}
T {stack of two, S 1 each: outpulls MPDP by about 40 times for any vdd in the range, even just after a fast fall} 9560 180 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 9500 360 0 0 {name=MNDP2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9520 330 0 1 {name=l211 lab=dd}
C {lab_pin.sym} 9480 360 0 0 {name=l212 lab=vdd}
C {lab_pin.sym} 9520 390 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 9520 360 0 1 {name=l214 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 10000 200 0 0 {name=MNDV l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10020 170 0 1 {name=l215 lab=vn}
C {lab_pin.sym} 9980 200 0 0 {name=l216 lab=deep}
C {lab_pin.sym} 10020 230 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 10020 200 0 1 {name=l218 lab=vss}
T {empties vn in a deep dip, so st rises on the return and the start-up runs as at power-up} 10060 180 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 10500 200 0 0 {name=MNDD l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10520 170 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 10480 200 0 0 {name=l220 lab=deep}
C {lab_pin.sym} 10520 230 0 1 {name=l221 lab=pbias_diode}
C {lab_pin.sym} 10520 200 0 1 {name=l222 lab=vss}
T {lifts pbias_diode to vdd in a deep dip: CPD no longer holds the mirrors' drive through it} 10560 180 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 10000 -600 0 0 {name=MPVS l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 10020 -570 0 1 {name=l223 lab=mv}
C {lab_pin.sym} 9980 -600 0 0 {name=l224 lab=pbias_diode}
C {lab_pin.sym} 10020 -630 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 10020 -600 0 1 {name=l226 lab=vdd}
T {one unit leg, as in a stage tail} 10060 -620 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 10000 -480 0 0 {name=MPVC l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 10020 -450 0 1 {name=l227 lab=rc}
C {lab_pin.sym} 9980 -480 0 0 {name=l228 lab=pcas}
C {lab_pin.sym} 10020 -510 0 1 {name=l229 lab=mv}
C {lab_pin.sym} 10020 -480 0 1 {name=l230 lab=vdd}
T {unit leg cascode} 10060 -500 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 10000 -360 0 0 {name=MPVR l=13u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 10020 -330 0 1 {name=l231 lab=rn}
C {lab_pin.sym} 9980 -360 0 0 {name=l232 lab=rn}
C {lab_pin.sym} 10020 -390 0 1 {name=l233 lab=rc}
C {lab_pin.sym} 10020 -360 0 1 {name=l234 lab=rc}
T {M12 at its current density, in its own well as in the pairs} 10060 -380 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 10000 -200 0 0 {name=MNVR l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10020 -230 0 1 {name=l235 lab=rn}
C {lab_pin.sym} 9980 -200 0 0 {name=l236 lab=rn}
C {lab_pin.sym} 10020 -170 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 10020 -200 0 1 {name=l238 lab=vss}
T {near its zero-TC current density: stands in for VREF under M12 and spreads little over the corners} 10060 -220 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 10500 -200 0 0 {name=MNVM l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10520 -230 0 1 {name=l239 lab=supply_low}
C {lab_pin.sym} 10480 -200 0 0 {name=l240 lab=rn}
C {lab_pin.sym} 10520 -170 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 10520 -200 0 1 {name=l242 lab=vss}
T {copies the replica current onto supply_low} 10560 -220 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 10500 -600 0 0 {name=MPWS l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 10520 -570 0 1 {name=l243 lab=mw}
C {lab_pin.sym} 10480 -600 0 0 {name=l244 lab=pbias_diode}
C {lab_pin.sym} 10520 -630 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 10520 -600 0 1 {name=l246 lab=vdd}
T {half unit leg: supply_low rises once the replica carries less than half its current} 10560 -620 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 10500 -480 0 0 {name=MPWC l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 10520 -450 0 1 {name=l247 lab=supply_low}
C {lab_pin.sym} 10480 -480 0 0 {name=l248 lab=pcas}
C {lab_pin.sym} 10520 -510 0 1 {name=l249 lab=mw}
C {lab_pin.sym} 10520 -480 0 1 {name=l250 lab=vdd}
T {unit leg cascode} 10560 -500 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 11000 -600 0 0 {name=MPYS l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 11020 -570 0 1 {name=l251 lab=my}
C {lab_pin.sym} 10980 -600 0 0 {name=l252 lab=pbias_diode}
C {lab_pin.sym} 11020 -630 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 11020 -600 0 1 {name=l254 lab=vdd}
T {eighth of a unit: hysteresis, the replica must carry five eighths to release} 11060 -620 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 11000 -480 0 0 {name=MPYC l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 11020 -450 0 1 {name=l255 lab=hy}
C {lab_pin.sym} 10980 -480 0 0 {name=l256 lab=pcas}
C {lab_pin.sym} 11020 -510 0 1 {name=l257 lab=my}
C {lab_pin.sym} 11020 -480 0 1 {name=l258 lab=vdd}
T {unit leg cascode} 11060 -500 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 11000 -240 0 0 {name=MPYW l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 11020 -210 0 1 {name=l259 lab=supply_low}
C {lab_pin.sym} 10980 -240 0 0 {name=l260 lab=supply_ok}
C {lab_pin.sym} 11020 -270 0 1 {name=l261 lab=hy}
C {lab_pin.sym} 11020 -240 0 1 {name=l262 lab=vdd}
T {steers the eighth into supply_low while it is high} 11060 -260 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 11250 -240 0 0 {name=MPYX l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 11270 -210 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 11230 -240 0 0 {name=l264 lab=supply_low}
C {lab_pin.sym} 11270 -270 0 1 {name=l265 lab=hy}
C {lab_pin.sym} 11270 -240 0 1 {name=l266 lab=vdd}
T {and into vss otherwise: hy never floats, which stopped ngspice with timestep too small at the switch-over} 11310 -260 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 11500 -600 0 0 {name=MPI l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 11520 -570 0 1 {name=l267 lab=supply_ok}
C {lab_pin.sym} 11480 -600 0 0 {name=l268 lab=supply_low}
C {lab_pin.sym} 11520 -630 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 11520 -600 0 1 {name=l270 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 11500 -200 0 0 {name=MNI l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 11520 -230 0 1 {name=l271 lab=supply_ok}
C {lab_pin.sym} 11480 -200 0 0 {name=l272 lab=supply_low}
C {lab_pin.sym} 11520 -170 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 11520 -200 0 1 {name=l274 lab=vss}
T {inverter: supply_ok drives the hysteresis switch} 11560 -220 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 11500 200 0 0 {name=CLOW model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 11500 170 0 0 {name=l275 lab=supply_low}
C {lab_pin.sym} 11500 230 0 0 {name=l276 lab=vss}
T {about 0.1 pF: slows the switch-over to about 1 V/us; at 10 fF ngspice stopped there with timestep too small} 11530 180 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 12000 0 0 0 {name=MNKL l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 12020 -30 0 1 {name=l277 lab=kick}
C {lab_pin.sym} 11980 0 0 0 {name=l278 lab=supply_low}
C {lab_pin.sym} 12020 30 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 12020 0 0 1 {name=l280 lab=vss}
T {resets kick within a few us while the supply is below the stages' headroom} 12060 -20 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 12500 0 0 0 {name=MNRLL l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 12520 -30 0 1 {name=l281 lab=release}
C {lab_pin.sym} 12480 0 0 0 {name=l282 lab=supply_low}
C {lab_pin.sym} 12520 30 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 12520 0 0 1 {name=l284 lab=vss}
T {resets release, so the bypass holds pbias on pbias_diode through the dip} 12560 -20 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 -600 0 0 {name=MPQS l=20u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -570 0 1 {name=l285 lab=mq}
C {lab_pin.sym} 4480 -600 0 0 {name=l286 lab=pbias_cmp}
C {lab_pin.sym} 4520 -630 0 1 {name=l287 lab=vdd}
C {lab_pin.sym} 4520 -600 0 1 {name=l288 lab=vdd}
T {2 unit legs: the comparator's own pbias diode, so its power-down switches load only this line} 4560 -620 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 -480 0 0 {name=MPQC l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -450 0 1 {name=l289 lab=pbias_cmp}
C {lab_pin.sym} 4480 -480 0 0 {name=l290 lab=pcas}
C {lab_pin.sym} 4520 -510 0 1 {name=l291 lab=mq}
C {lab_pin.sym} 4520 -480 0 1 {name=l292 lab=vdd}
T {unit leg cascode} 4560 -500 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 -200 0 0 {name=MNQ l=4u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -230 0 1 {name=l293 lab=dnq}
C {lab_pin.sym} 4480 -200 0 0 {name=l294 lab=vn}
C {lab_pin.sym} 4520 -170 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 4520 -200 0 1 {name=l296 lab=vss}
T {half of MN4: sinks 2 units from the comparator diode} 4560 -220 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 -360 0 0 {name=MNQC l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -390 0 1 {name=l297 lab=pbias_cmp}
C {lab_pin.sym} 4480 -360 0 0 {name=l298 lab=vcb}
C {lab_pin.sym} 4520 -330 0 1 {name=l299 lab=dnq}
C {lab_pin.sym} 4520 -360 0 1 {name=l300 lab=vss}
T {cascode at the density of MNOC} 4560 -380 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -600 0 0 {name=MPR l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -570 0 1 {name=l301 lab=pcas_cmp}
C {lab_pin.sym} 4980 -600 0 0 {name=l302 lab=pcas_cmp}
C {lab_pin.sym} 5020 -630 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 5020 -600 0 1 {name=l304 lab=vdd}
T {same as MPP: the comparator's own cascode bias} 5060 -620 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 -200 0 0 {name=MNR l=4u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 -230 0 1 {name=l305 lab=dnr}
C {lab_pin.sym} 4980 -200 0 0 {name=l306 lab=vn}
C {lab_pin.sym} 5020 -170 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 5020 -200 0 1 {name=l308 lab=vss}
T {same as MNC} 5060 -220 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 -360 0 0 {name=MNRC l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 -390 0 1 {name=l309 lab=pcas_cmp}
C {lab_pin.sym} 4980 -360 0 0 {name=l310 lab=vcb}
C {lab_pin.sym} 5020 -330 0 1 {name=l311 lab=dnr}
C {lab_pin.sym} 5020 -360 0 1 {name=l312 lab=vss}
T {same as MNCC} 5060 -380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l313 lab=pbias}
C {lab_pin.sym} 0 430 0 0 {name=l314 lab=vss}
T {estimated wire load} 30 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 150 400 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 150 370 0 0 {name=l315 lab=pcas}
C {lab_pin.sym} 150 430 0 0 {name=l316 lab=vss}
T {estimated wire load} 180 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 300 400 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l317 lab=pcore}
C {lab_pin.sym} 300 430 0 0 {name=l318 lab=vss}
T {estimated wire load} 330 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 450 400 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 450 370 0 0 {name=l319 lab=vg}
C {lab_pin.sym} 450 430 0 0 {name=l320 lab=vss}
T {estimated wire load} 480 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 600 400 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l321 lab=vx}
C {lab_pin.sym} 600 430 0 0 {name=l322 lab=vss}
T {estimated wire load} 630 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 750 400 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 750 370 0 0 {name=l323 lab=vn}
C {lab_pin.sym} 750 430 0 0 {name=l324 lab=vss}
T {estimated wire load} 780 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 900 400 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l325 lab=st}
C {lab_pin.sym} 900 430 0 0 {name=l326 lab=vss}
T {estimated wire load} 930 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 1050 400 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1050 370 0 0 {name=l327 lab=md}
C {lab_pin.sym} 1050 430 0 0 {name=l328 lab=vss}
T {estimated wire load} 1080 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l329 lab=ma}
C {lab_pin.sym} 1200 430 0 0 {name=l330 lab=vss}
T {estimated wire load} 1230 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 1350 400 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1350 370 0 0 {name=l331 lab=mb}
C {lab_pin.sym} 1350 430 0 0 {name=l332 lab=vss}
T {estimated wire load} 1380 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 1500 400 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=l333 lab=mo}
C {lab_pin.sym} 1500 430 0 0 {name=l334 lab=vss}
T {estimated wire load} 1530 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 1650 400 0 0 {name=CW12 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1650 370 0 0 {name=l335 lab=vcb}
C {lab_pin.sym} 1650 430 0 0 {name=l336 lab=vss}
T {estimated wire load} 1680 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 1800 400 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 370 0 0 {name=l337 lab=vc1}
C {lab_pin.sym} 1800 430 0 0 {name=l338 lab=vss}
T {estimated wire load} 1830 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 1950 400 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1950 370 0 0 {name=l339 lab=me}
C {lab_pin.sym} 1950 430 0 0 {name=l340 lab=vss}
T {estimated wire load} 1980 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 2100 400 0 0 {name=CW15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 370 0 0 {name=l341 lab=dn5}
C {lab_pin.sym} 2100 430 0 0 {name=l342 lab=vss}
T {estimated wire load} 2130 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 2250 400 0 0 {name=CW16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2250 370 0 0 {name=l343 lab=dno}
C {lab_pin.sym} 2250 430 0 0 {name=l344 lab=vss}
T {estimated wire load} 2280 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 2400 400 0 0 {name=CW17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 370 0 0 {name=l345 lab=dnc}
C {lab_pin.sym} 2400 430 0 0 {name=l346 lab=vss}
T {estimated wire load} 2430 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 2550 400 0 0 {name=CW18 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2550 370 0 0 {name=l347 lab=kick}
C {lab_pin.sym} 2550 430 0 0 {name=l348 lab=vss}
T {estimated wire load} 2580 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 2700 400 0 0 {name=CW19 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2700 370 0 0 {name=l349 lab=mk}
C {lab_pin.sym} 2700 430 0 0 {name=l350 lab=vss}
T {estimated wire load} 2730 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 2850 400 0 0 {name=CW20 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2850 370 0 0 {name=l351 lab=pbias_cmp}
C {lab_pin.sym} 2850 430 0 0 {name=l352 lab=vss}
T {estimated wire load} 2880 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 3000 400 0 0 {name=CW21 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3000 370 0 0 {name=l353 lab=pcas_cmp}
C {lab_pin.sym} 3000 430 0 0 {name=l354 lab=vss}
T {estimated wire load} 3030 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 3150 400 0 0 {name=CW22 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3150 370 0 0 {name=l355 lab=mq}
C {lab_pin.sym} 3150 430 0 0 {name=l356 lab=vss}
T {estimated wire load} 3180 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 3300 400 0 0 {name=CW23 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3300 370 0 0 {name=l357 lab=dnq}
C {lab_pin.sym} 3300 430 0 0 {name=l358 lab=vss}
T {estimated wire load} 3330 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 3450 400 0 0 {name=CW24 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3450 370 0 0 {name=l359 lab=dnr}
C {lab_pin.sym} 3450 430 0 0 {name=l360 lab=vss}
T {estimated wire load} 3480 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 3600 400 0 0 {name=CW25 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3600 370 0 0 {name=l361 lab=pbias_diode}
C {lab_pin.sym} 3600 430 0 0 {name=l362 lab=vss}
T {estimated wire load} 3630 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 3750 400 0 0 {name=CW26 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3750 370 0 0 {name=l363 lab=release}
C {lab_pin.sym} 3750 430 0 0 {name=l364 lab=vss}
T {estimated wire load} 3780 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 3900 400 0 0 {name=CW27 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3900 370 0 0 {name=l365 lab=ml}
C {lab_pin.sym} 3900 430 0 0 {name=l366 lab=vss}
T {estimated wire load} 3930 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 4050 400 0 0 {name=CW28 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4050 370 0 0 {name=l367 lab=bypass}
C {lab_pin.sym} 4050 430 0 0 {name=l368 lab=vss}
T {estimated wire load} 4080 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 4200 400 0 0 {name=CW29 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4200 370 0 0 {name=l369 lab=bypass_gate}
C {lab_pin.sym} 4200 430 0 0 {name=l370 lab=vss}
T {estimated wire load} 4230 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 4350 400 0 0 {name=CW30 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4350 370 0 0 {name=l371 lab=mbl}
C {lab_pin.sym} 4350 430 0 0 {name=l372 lab=vss}
T {estimated wire load} 4380 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 4500 400 0 0 {name=CW31 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4500 370 0 0 {name=l373 lab=hold}
C {lab_pin.sym} 4500 430 0 0 {name=l374 lab=vss}
T {estimated wire load} 4530 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 4650 400 0 0 {name=CW32 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4650 370 0 0 {name=l375 lab=fall}
C {lab_pin.sym} 4650 430 0 0 {name=l376 lab=vss}
T {estimated wire load} 4680 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 4800 400 0 0 {name=CW33 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4800 370 0 0 {name=l377 lab=rc}
C {lab_pin.sym} 4800 430 0 0 {name=l378 lab=vss}
T {estimated wire load} 4830 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 4950 400 0 0 {name=CW34 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4950 370 0 0 {name=l379 lab=rn}
C {lab_pin.sym} 4950 430 0 0 {name=l380 lab=vss}
T {estimated wire load} 4980 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 5100 400 0 0 {name=CW35 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5100 370 0 0 {name=l381 lab=mv}
C {lab_pin.sym} 5100 430 0 0 {name=l382 lab=vss}
T {estimated wire load} 5130 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 5250 400 0 0 {name=CW36 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 5250 370 0 0 {name=l383 lab=supply_low}
C {lab_pin.sym} 5250 430 0 0 {name=l384 lab=vss}
T {estimated wire load} 5280 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 5400 400 0 0 {name=CW37 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 5400 370 0 0 {name=l385 lab=supply_ok}
C {lab_pin.sym} 5400 430 0 0 {name=l386 lab=vss}
T {estimated wire load} 5430 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 5550 400 0 0 {name=CW38 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5550 370 0 0 {name=l387 lab=mw}
C {lab_pin.sym} 5550 430 0 0 {name=l388 lab=vss}
T {estimated wire load} 5580 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 5700 400 0 0 {name=CW39 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5700 370 0 0 {name=l389 lab=my}
C {lab_pin.sym} 5700 430 0 0 {name=l390 lab=vss}
T {estimated wire load} 5730 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 5850 400 0 0 {name=CW40 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5850 370 0 0 {name=l391 lab=hy}
C {lab_pin.sym} 5850 430 0 0 {name=l392 lab=vss}
T {estimated wire load} 5880 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 6000 400 0 0 {name=CW41 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 6000 370 0 0 {name=l393 lab=deep}
C {lab_pin.sym} 6000 430 0 0 {name=l394 lab=vss}
T {estimated wire load} 6030 380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 6150 400 0 0 {name=CW42 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 6150 370 0 0 {name=l395 lab=dd}
C {lab_pin.sym} 6150 430 0 0 {name=l396 lab=vss}
T {estimated wire load} 6180 380 0 0 0.20 0.20 {}
T {CW8 on md is taken at the top of its routing estimate: at 2 fF, ngspice stopped with timestep too small on md during the 1 ms ramp at slow_cold} 0 520 0 0 0.20 0.20 {}
T {Generated by xschem/generate_bias_cells.py} -400 -520 0 0 0.30 0.30 {}
